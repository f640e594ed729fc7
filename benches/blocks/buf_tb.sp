ingrot_buf testbench: summing-node drive, 50 fF load
* ---------------------------------------------------------------------------
* buf_tb.sp : ingrot_buf swing, delay, harmonics and current
* ---------------------------------------------------------------------------

.include $ROOT/build/xschem/ingrot_buf.sub
.option method=gear reltol=1e-4

.param amp=0.4 vos=0 cm=0.2
.param step={amp/(2*0.80)}

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vsup   vdd  0  {vdd}
vbias  vb   0  {vdd}
iib    vb   ib 40u

* ---------------------------------------------------------------------------
* Summing-node source
* ---------------------------------------------------------------------------
* A square wave with 30 ps edges through one 80 ps pole. The 0.80 factor is
* the settled peak of that waveform, so amp is the differential peak at inp/inn.
* The PWL steps put the operating point at the mean of the square wave, so the
* coupling capacitors start charged and need no settling time.
vsqp   sqp  ap  pulse({vdd-cm-step+vos/2} {vdd-cm+step+vos/2} 0 30p 30p 170p 400p)
vsqn   sqn  an  pulse({vdd-cm+step-vos/2} {vdd-cm-step-vos/2} 0 30p 30p 170p 400p)
vstp   ap   0   pwl(0 {step} 1p 0)
vstn   an   0   pwl(0 {-step} 1p 0)
rsp    sqp  inp  300
rsn    sqn  inn  300
csp    inp  0  267f
csn    inn  0  267f

* ---------------------------------------------------------------------------
* Block and load
* ---------------------------------------------------------------------------
xbuf   vdd 0 inp inn ib out ingrot_buf
cload  out 0 50f

* Differential probes
bvd    vd   0  v=v(inp)-v(inn)
bvl    vl   0  v=v(xbuf.gp)-v(xbuf.gn)
bvc    vc   0  v=v(xbuf.l5p)-v(xbuf.l5n)

.save v(vdd) v(out) v(vd) v(vl) v(vc) i(vsup)

.control
tran 0.5p 10n 6n

* Supply and swing
meas tran isup avg i(vsup) from=6n to=10n
let supply_ma = -isup*1e3
print supply_ma
let half = mean(v(vdd))/2
meas tran out_high max v(out) from=6n to=10n
meas tran out_low min v(out) from=6n to=10n
let swing_share = (out_high-out_low)/(2*half)
print swing_share

* Delay and duty cycle over eight periods
let cycles = 8
let delays = vector(cycles)*0
let duties = vector(cycles)*0
let k = 1
while k <= cycles
  meas tran t_in when v(vd)=0 rise=$&k from=6n
  meas tran t_up when v(out)=$&half rise=1 from=$&t_in
  meas tran t_down when v(out)=$&half fall=1 from=$&t_up
  meas tran t_next when v(out)=$&half rise=1 from=$&t_down
  let delays[k-1] = t_up-t_in
  let duties[k-1] = (t_down-t_up)/(t_next-t_up)
  let k = k+1
end
let delay_ps = mean(delays)*1e12
let delay_spread_ps = (vecmax(delays)-vecmin(delays))*1e12
let duty = mean(duties)
print delay_ps
print delay_spread_ps
print duty

* Harmonics over ten periods
linearize v(vd) v(vl) v(vc)
let phase = 2*pi*2.5e9*time
let input_h1 = 2*sqrt(mean(v(vd)*cos(phase))^2+mean(v(vd)*sin(phase))^2)
let h1 = 2*sqrt(mean(v(vl)*cos(phase))^2+mean(v(vl)*sin(phase))^2)
let h3 = 2*sqrt(mean(v(vl)*cos(3*phase))^2+mean(v(vl)*sin(3*phase))^2)
let h3_share = h3/h1
let limiter_out = (vecmax(v(vc))-vecmin(v(vc)))/2
print input_h1
print h1
print h3_share
print limiter_out
.endc
.end
