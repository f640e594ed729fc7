ingrot_interp in the whole IP: unit-tail line after a held-code start
* ---------------------------------------------------------------------------
* interp_hold.sp : held-code phase and unit-tail line against run length
* ---------------------------------------------------------------------------

.param code=16 trim=4 stop=8n
.csparam window_stop={stop}
.csparam supply={vdd}
.option method=trap reltol=1e-3

.include $ROOT/build/xschem/ingrot_bias.sub
.include $ROOT/build/xschem/ingrot_div2.sub
.include $ROOT/build/xschem/ingrot_sel.sub
.include $ROOT/build/xschem/ingrot_interp.sub
.include $ROOT/build/xschem/ingrot_buf.sub
.include $ROOT/benches/ingrot_ip.inc
.include $ROOT/benches/stimulus/code_table.inc
.param units={code_units(code)} sign_i_level={code_sign_i(code)} sign_q_level={code_sign_q(code)}
.include $ROOT/benches/stimulus/static_lines.inc
.include $ROOT/benches/divider_state.inc

* ---------------------------------------------------------------------------
* Supply and trim
* ---------------------------------------------------------------------------
vvdd   vdd   0 {vdd}
vtrim0 trim0 0 {vdd*bit(trim,0)}
vtrim1 trim1 0 {vdd*bit(trim,1)}
vtrim2 trim2 0 {vdd*bit(trim,2)}

.save v(out) v(xdut.qp) v(xdut.qn) v(xdut.sum_p) v(xdut.sum_n)
+ v(xdut.ib_unit) v(xdut.xinterp.mirror_gate) v(xdut.xinterp.tail_bias)
+ v(xdut.xinterp.tail0) v(xdut.xinterp.tail63) v(xdut.ib_drv) i(vvdd)
.tran 2p {stop} 0 4p

* A held-code run of any length up to the stop time is the start of this one,
* so the window that ends at each length stands for a run of that length.
.control
run
let period = 400p
let lsb    = period/128
let half   = supply/2

* Divider state 60 ps after the first clock edge, as set by the .ic
let q_diff = v(xdut.qp) - v(xdut.qn)
meas tran q_first find q_diff at=260p
let divider_held = q_first ge 0.05
print q_first divider_held
if divider_held eq 0
  echo "ERROR: divider state wrong at its first clock edge"
end

* Window ends
let ends    = vector(5)
let ends[0] = 3n
let ends[1] = 3.5n
let ends[2] = 4n
let ends[3] = 5n
let ends[4] = window_stop
let phases  = vector(5)*0

* Circular mean of the rising crossings in each 0.8 ns window
let w = 0
while w < 5
  let stop_time = ends[w]
  let mark = stop_time - 0.8n
  let sine = 0
  let cosine = 0
  while mark < stop_time
    let t_edge = 0
    meas tran t_edge when v(out)=$&half rise=1 from=$&mark
    if t_edge < mark
      break
    end
    if t_edge > stop_time
      break
    end
    let angle = 2*pi*t_edge/period
    let sine = sine + sin(angle)
    let cosine = cosine + cos(angle)
    let mark = t_edge + 10p
  end
  let phases[w] = period*(atan(sine/cosine) + pi*(cosine lt 0))/(2*pi)
  let w = w + 1
end

* Differences to the full run, wrapped into half a period
let offset = phases - phases[4]
let offset = offset - period*floor(offset/period + 0.5)
let phase_ps = 1e12*(phases[4] - period*floor(phases[4]/period))
let error_3_lsb   = offset[0]/lsb
let error_3p5_lsb = offset[1]/lsb
let error_4_lsb   = offset[2]/lsb
let error_5_lsb   = offset[3]/lsb
print phase_ps error_3_lsb error_3p5_lsb error_4_lsb error_5_lsb

* Supply current over the last nanosecond
let last_start = window_stop - 1n
meas tran supply_current avg i(vvdd) from=$&last_start to=$&window_stop
let supply_ma = -1e3*supply_current
print supply_ma

set wr_singlescale
set wr_vecnames
wrdata hold.txt v(out) v(xdut.qp) v(xdut.qn) v(xdut.sum_p) v(xdut.sum_n) v(xdut.ib_unit) v(xdut.xinterp.mirror_gate) v(xdut.xinterp.tail_bias) v(xdut.xinterp.tail0) v(xdut.xinterp.tail63) v(xdut.ib_drv)
quit
.endc
.end
