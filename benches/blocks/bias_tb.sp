ingrot_bias block testbench
* ----------------------------------------------------------------------------
* bias_tb.sp : bias mirrors into local diode loads, supply start-up
* ----------------------------------------------------------------------------

.include $ROOT/build/xschem/ingrot_bias.sub
.option method=gear reltol=1e-4
.csparam supply_final={vdd}

* ----------------------------------------------------------------------------
* Supply ramp and reference current
* ----------------------------------------------------------------------------
vdd     vdd     0   pwl(0 0 10n {vdd})
vss     vss     0   0
ibias   vdd     ibias   20u
rbias   vdd     ibias   1meg
cbias   vdd     ibias   20f

xbias   vdd vss ibias ib_div ib_unit ib_buf ib_drv ingrot_bias

* ----------------------------------------------------------------------------
* Local diodes of the receiving blocks
* ----------------------------------------------------------------------------
* Divider: its own 4u/0.5u diode and about 0.6 pF of tail gates
vsense_div  ib_div  div_diode 0
xdiv_diode  div_diode div_diode vss vss sg13_lv_nmos w=4u l=0.5u ng=4 m=1 as=1.06p ad=0.76p ps=8.12u pd=5.52u
cline_div   ib_div  vss 0.6p

* Interpolator: four unit-tail devices (4u/1.25u, 15.625 uA each) as its diode
* and 3 pF for the gates of its 64 unit tails
vsense_unit ib_unit unit_diode 0
xunit_diode1 unit_diode unit_diode vss vss sg13_lv_nmos w=4u l=1.25u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit_diode2 unit_diode unit_diode vss vss sg13_lv_nmos w=4u l=1.25u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit_diode3 unit_diode unit_diode vss vss sg13_lv_nmos w=4u l=1.25u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xunit_diode4 unit_diode unit_diode vss vss sg13_lv_nmos w=4u l=1.25u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cline_unit  ib_unit vss 3p

* Pair drivers: one 8u/1u tail finger as diode, 0.45 pF for the two 224u/1u tails
vsense_drv  ib_drv  drv_diode 0
xdrv_diode  drv_diode drv_diode vss vss sg13_lv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
cline_drv   ib_drv  vss 0.45p

* Buffer: assumed like the divider's diode, with 0.2 pF of tail gates
vsense_buf  ib_buf  buf_diode 0
xbuf_diode  buf_diode buf_diode vss vss sg13_lv_nmos w=4u l=0.5u ng=4 m=1 as=1.06p ad=0.76p ps=8.12u pd=5.52u
cline_buf   ib_buf  vss 0.2p

.save v(vdd) v(ibias) v(xbias.pgate) v(ib_div) v(ib_unit) v(ib_buf)
.save v(ib_drv) i(vdd) i(vsense_div) i(vsense_unit) i(vsense_buf) i(vsense_drv)

.control
tran 20p 150n 0 50p

* settled currents
meas tran div_current  find i(vsense_div)  at=150n
meas tran unit_current find i(vsense_unit) at=150n
meas tran buf_current  find i(vsense_buf)  at=150n
meas tran drv_current  find i(vsense_drv)  at=150n
meas tran supply       find i(vdd)         at=150n
let total_current = -supply

* unit-tail line, from vdd at 90 % to within 1 % of its final voltage
meas tran supply_up when v(vdd)=$&supply_final*0.9 rise=1
meas tran line_final find v(ib_unit) at=150n
let line_error = abs(v(ib_unit)/line_final - 1)
let current_error = abs(i(vsense_unit)/unit_current - 1)
meas tran line_settle when line_error=0.01 cross=last
meas tran current_settle when current_error=0.01 cross=last
meas tran line_max max v(ib_unit) from=10n to=150n
let line_charge_ns = (line_settle - supply_up)*1e9
let current_charge_ns = (current_settle - supply_up)*1e9
let line_overshoot = line_max/line_final - 1

print div_current unit_current buf_current drv_current total_current
print line_final line_charge_ns line_overshoot current_charge_ns

* settled node voltages and mirror headroom
let pgate = v(xbias.pgate)[length(v(vdd))-1]
let vdd_final = v(vdd)[length(v(vdd))-1]
let vsd_div = vdd_final - v(ib_div)[length(v(vdd))-1]
let vsd_unit = vdd_final - line_final
let vsd_buf = vdd_final - v(ib_buf)[length(v(vdd))-1]
let vsd_drv = vdd_final - v(ib_drv)[length(v(vdd))-1]
let vsg_mirror = vdd_final - pgate
let vdsat_mirror = @n.xbias.xmp2.nsg13_lv_pmos[vdss]
let vgs_input = v(ibias)[length(v(vdd))-1]
print vgs_input pgate vsg_mirror vdsat_mirror vsd_div vsd_unit vsd_buf vsd_drv
quit
.endc
.end
