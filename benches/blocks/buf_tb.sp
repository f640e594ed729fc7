ingrot_buf testbench: summing-node drive, 50 fF load
* ---------------------------------------------------------------------------
* buf_tb.sp : ingrot_buf swing, delay, harmonics and current
* ---------------------------------------------------------------------------

.include $ROOT/build/xschem/ingrot_buf.sub
.option method=gear reltol=1e-4

.param amp=0.42 vos=0 cm=0.2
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
* The 0.80 factor is the peak of a square wave through one 80 ps pole at 2.5 GHz
* with the buffer input loading the node,
* so amp is the differential peak at inp/inn.
vsqp   sqp  0  pulse({vdd-cm-step+vos/2} {vdd-cm+step+vos/2} 0 30p 30p 170p 400p)
vsqn   sqn  0  pulse({vdd-cm+step-vos/2} {vdd-cm-step-vos/2} 0 30p 30p 170p 400p)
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

.save v(vdd) v(out) v(vd) v(vl) i(vsup)

.control
tran 0.5p 12n 8n

* Supply and swing
meas tran isup avg i(vsup) from=8n to=12n
let supply_ma = -isup*1e3
print supply_ma
let half = mean(v(vdd))/2
meas tran out_high max v(out) from=8n to=12n
meas tran out_low min v(out) from=8n to=12n
let swing_share = (out_high-out_low)/(2*half)
print swing_share

* Delay and duty cycle
meas tran amp_in max v(vd) from=8n to=12n
meas tran t_in when v(vd)=0 rise=1 from=10n
meas tran t_rise when v(out)=$&half rise=1 from=$&t_in
meas tran t_fall when v(out)=$&half fall=1 from=$&t_rise
meas tran t_next when v(out)=$&half rise=1 from=$&t_fall
let delay_ps = (t_rise-t_in)*1e12
print delay_ps
let duty = (t_fall-t_rise)/(t_next-t_rise)
print duty

* Third harmonic at the limiter input
linearize v(vl)
let phase = 2*pi*2.5e9*time
let h1 = sqrt(mean(v(vl)*cos(phase))^2+mean(v(vl)*sin(phase))^2)*2
let h3 = sqrt(mean(v(vl)*cos(3*phase))^2+mean(v(vl)*sin(3*phase))^2)*2
let h3_share = h3/h1
print h1
print h3_share
.endc
.end
