ingrot_buf alone, driven by a sine at two amplitudes
* ---------------------------------------------------------------------------
* buf_drive.sp : buffer swing, duty and delay from sine sources
* ---------------------------------------------------------------------------

.include $ROOT/build/xschem/ingrot_buf.sub
.option method=gear reltol=1e-4

.param amp=0.12 ibv=31u cm=0.935

vsup   vdd  0   {vdd}
iib    vdd  ib  {ibv}
vp     sp   0   sin({cm} {amp} 2.5g 0 0 0)
vn     sn   0   sin({cm} {amp} 2.5g 0 0 180)
rp     sp   inp 500
rn     sn   inn 500
xbuf   vdd 0 inp inn ib out ingrot_buf
cload  out  0   50f

.tran 1p 6n 0 4p

* A quick screen of the limiting chain only. The sources stand for the
* summing node (per-side amplitude 0.12 V and 0.707 of it), so the figures
* of record come from the whole-IP benches.
.control
foreach a 0.12 0.0849
  alterparam amp = $a
  reset
  run
  let half = mean(v(vdd))/2

  * Output edges and swing
  meas tran hi max v(out) from=4n to=6n
  meas tran lo min v(out) from=4n to=6n
  meas tran tr when v(out)=$&half rise=1 from=4n
  meas tran tf when v(out)=$&half fall=1 from=$&tr
  meas tran tn when v(out)=$&half rise=1 from=$&tf
  meas tran cur avg i(vsup) from=4n to=6n
  let duty_pct  = 100*(tf - tr)/(tn - tr)
  let phase_ps  = 1e12*(tr - 400p*floor(tr/400p))
  let swing_pct = 100*(hi - lo)/(2*half)
  let supply_ma = -1e3*cur

  * Swings inside the chain
  let limiter = v(xbuf.gp) - v(xbuf.gn)
  meas tran limiter_pp pp limiter from=4n to=6n
  meas tran ya_pp pp v(xbuf.ya) from=4n to=6n
  meas tran z1_pp pp v(xbuf.z1) from=4n to=6n
  meas tran z1_min min v(xbuf.z1) from=4n to=6n

  echo "amplitude $a"
  print duty_pct phase_ps swing_pct supply_ma
  print limiter_pp ya_pp z1_pp z1_min
end
quit
.endc
.end
