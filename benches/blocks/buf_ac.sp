ingrot_buf small-signal gain and poles
* ---------------------------------------------------------------------------
* buf_ac.sp : ingrot_buf stage gains and linear poles
* ---------------------------------------------------------------------------

.include $ROOT/build/xschem/ingrot_buf.sub
.option method=gear reltol=1e-4

.param cm=0.2

vsup   vdd  0  {vdd}
iib    vdd  ib 40u
vinp   inp  0  dc {vdd-cm} ac 0.5
vinn   inn  0  dc {vdd-cm} ac 0.5 180
xbuf   vdd 0 inp inn ib out ingrot_buf
cload  out 0 50f

* A small-signal check of the stages alone, with the summing node's common
* mode at the input. The whole-IP figures come from buf_code.sp.
.control
ac dec 40 10meg 40g

* Transfer of each stage
let stage1   = (v(xbuf.o1p)-v(xbuf.o1n))/(v(inp)-v(inn))
let stage2   = (v(xbuf.gp)-v(xbuf.gn))/(v(xbuf.o1p)-v(xbuf.o1n))
let limiter1 = (v(xbuf.l1p)-v(xbuf.l1n))/(v(xbuf.gp)-v(xbuf.gn))
let limiter2 = (v(xbuf.l2p)-v(xbuf.l2n))/(v(xbuf.l1p)-v(xbuf.l1n))
let limiter3 = (v(xbuf.l3p)-v(xbuf.l3n))/(v(xbuf.l2p)-v(xbuf.l2n))
let limiter4 = (v(xbuf.l4p)-v(xbuf.l4n))/(v(xbuf.l3p)-v(xbuf.l3n))

* Linear stages: gain at 10 MHz and 2.5 GHz, single pole from the phase at 2.5 GHz
let stage1_mag   = mag(stage1)
let stage2_mag   = mag(stage2)
let stage1_phase = cph(stage1)
let stage2_phase = cph(stage2)
meas ac stage1_low find stage1_mag at=10meg
meas ac stage1_carrier find stage1_mag at=2.5g
meas ac stage1_lag find stage1_phase at=2.5g
meas ac stage2_low find stage2_mag at=10meg
meas ac stage2_carrier find stage2_mag at=2.5g
meas ac stage2_lag find stage2_phase at=2.5g
let stage1_pole_ps = 1e12*tan(-stage1_lag)/(2*pi*2.5e9)
let stage2_pole_ps = 1e12*tan(-stage2_lag)/(2*pi*2.5e9)
print stage1_pole_ps stage2_pole_ps

* Limiting stages at the carrier
let limiter1_mag = mag(limiter1)
let limiter2_mag = mag(limiter2)
let limiter3_mag = mag(limiter3)
let limiter4_mag = mag(limiter4)
meas ac limiter1_carrier find limiter1_mag at=2.5g
meas ac limiter2_carrier find limiter2_mag at=2.5g
meas ac limiter3_carrier find limiter3_mag at=2.5g
meas ac limiter4_carrier find limiter4_mag at=2.5g
quit
.endc
.end
