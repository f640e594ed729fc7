ingrot_buf small-signal gain and poles
* ---------------------------------------------------------------------------
* buf_ac.sp : ingrot_buf stage gains, poles and input load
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

* Transfer of each section
let stage1 = (v(xbuf.o1p)-v(xbuf.o1n))/(v(inp)-v(inn))
let stage2 = (v(xbuf.o2p)-v(xbuf.o2n))/(v(xbuf.o1p)-v(xbuf.o1n))
let coupling = (v(xbuf.gp)-v(xbuf.gn))/(v(xbuf.o2p)-v(xbuf.o2n))
let path = (v(xbuf.gp)-v(xbuf.gn))/(v(inp)-v(inn))
let limiter1 = (v(xbuf.l1p)-v(xbuf.l1n))/(v(xbuf.gp)-v(xbuf.gn))
let limiter2 = (v(xbuf.l2p)-v(xbuf.l2n))/(v(xbuf.l1p)-v(xbuf.l1n))
let limiter3 = (v(xbuf.l3p)-v(xbuf.l3n))/(v(xbuf.l2p)-v(xbuf.l2n))
let limiter4 = (v(xbuf.l4p)-v(xbuf.l4n))/(v(xbuf.l3p)-v(xbuf.l3n))
let limiter5 = (v(xbuf.l5p)-v(xbuf.l5n))/(v(xbuf.l4p)-v(xbuf.l4n))
let input_cap_ff = imag(-i(vinp))/(2*pi*frequency*0.5)*1e15

* Linear stages: gain at 100 MHz and 2.5 GHz, single-pole equivalent from the ratio
let stage1_mag = mag(stage1)
let stage2_mag = mag(stage2)
meas ac stage1_low find stage1_mag at=100meg
meas ac stage1_carrier find stage1_mag at=2.5g
meas ac stage2_low find stage2_mag at=100meg
meas ac stage2_carrier find stage2_mag at=2.5g
let stage1_pole_ps = sqrt((stage1_low/stage1_carrier)^2-1)/(2*pi*2.5e9)*1e12
let stage2_pole_ps = sqrt((stage2_low/stage2_carrier)^2-1)/(2*pi*2.5e9)*1e12
print stage1_pole_ps stage2_pole_ps

* Coupling and whole linear path
let coupling_db = db(coupling)
let path_mag = mag(path)
meas ac coupling_carrier_db find coupling_db at=2.5g
meas ac coupling_corner when coupling_db=-3 rise=1
meas ac path_carrier find path_mag at=2.5g
meas ac path_third find path_mag at=7.5g
let path_weight = path_third/path_carrier
print path_weight

* Limiting stages at the carrier
let limiter1_mag = mag(limiter1)
let limiter2_mag = mag(limiter2)
let limiter3_mag = mag(limiter3)
let limiter4_mag = mag(limiter4)
let limiter5_mag = mag(limiter5)
meas ac limiter1_carrier find limiter1_mag at=2.5g
meas ac limiter2_carrier find limiter2_mag at=2.5g
meas ac limiter3_carrier find limiter3_mag at=2.5g
meas ac limiter4_carrier find limiter4_mag at=2.5g
meas ac limiter5_carrier find limiter5_mag at=2.5g
meas ac limiter2_low find limiter2_mag at=100meg

* Load on the summing node, per side
meas ac input_cap find input_cap_ff at=2.5g
.endc
.end
