ingrot_buf small-signal gain and poles of the linear path
* ---------------------------------------------------------------------------
* buf_ac.sp : ingrot_buf linear stage gain and pole estimates
* ---------------------------------------------------------------------------

.include $ROOT/build/xschem/ingrot_buf.sub
.option method=gear reltol=1e-4

.param cm=0.2

vsup   vdd  0  {vdd}
vbias  vb   0  {vdd}
iib    vb   ib 40u
vinp   inp  0  dc {vdd-cm} ac 0.5
vinn   inn  0  dc {vdd-cm} ac 0.5 180
xbuf   vdd 0 inp inn ib out ingrot_buf
cload  out 0 50f

.control
ac dec 40 10meg 40g
let stage1 = (v(xbuf.o1p)-v(xbuf.o1n))
let stage2 = (v(xbuf.o2p)-v(xbuf.o2n))/stage1
let coupling = (v(xbuf.gp)-v(xbuf.gn))/(v(xbuf.o2p)-v(xbuf.o2n))
let limiter = (v(xbuf.l1p)-v(xbuf.l1n))/(v(xbuf.gp)-v(xbuf.gn))

* Gain at 100 MHz and at the carrier, single-pole equivalent from their ratio
let stage1_mag = mag(stage1)
let stage1_ph = cph(stage1)
let stage2_mag = mag(stage2)
let stage2_ph = cph(stage2)
let coupling_db = db(coupling)
let limiter_mag = mag(limiter)
let limiter_ph = cph(limiter)
meas ac stage1_low find stage1_mag at=100meg
meas ac stage1_carrier find stage1_mag at=2.5g
meas ac stage1_phase find stage1_ph at=2.5g
let stage1_pole_ps = sqrt((stage1_low/stage1_carrier)^2-1)/(2*pi*2.5e9)*1e12
print stage1_pole_ps
meas ac stage2_low find stage2_mag at=100meg
meas ac stage2_carrier find stage2_mag at=2.5g
meas ac stage2_phase find stage2_ph at=2.5g
let stage2_pole_ps = sqrt((stage2_low/stage2_carrier)^2-1)/(2*pi*2.5e9)*1e12
print stage2_pole_ps
meas ac coupling_carrier_db find coupling_db at=2.5g
meas ac coupling_corner when coupling_db=-3 rise=1
meas ac limiter_low find limiter_mag at=100meg
meas ac limiter_carrier find limiter_mag at=2.5g
meas ac limiter_phase find limiter_ph at=2.5g
let limiter2_mag = mag((v(xbuf.l2p)-v(xbuf.l2n))/(v(xbuf.l1p)-v(xbuf.l1n)))
meas ac limiter2_low find limiter2_mag at=100meg
meas ac limiter2_carrier find limiter2_mag at=2.5g

* Third-harmonic weight of each section (gain at 7.5 GHz over gain at 2.5 GHz)
let path_mag = mag((v(xbuf.gp)-v(xbuf.gn)))
meas ac stage1_third find stage1_mag at=7.5g
meas ac stage2_third find stage2_mag at=7.5g
meas ac path_carrier find path_mag at=2.5g
meas ac path_third find path_mag at=7.5g
let stage1_weight = stage1_third/stage1_carrier
let stage2_weight = stage2_third/stage2_carrier
let path_weight = path_third/path_carrier
print stage1_weight stage2_weight path_weight
.endc
.end
