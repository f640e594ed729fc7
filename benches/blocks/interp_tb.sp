interp_tb : interpolator stack and driver headroom in the whole IP
* ---------------------------------------------------------------------------
* interp_tb.sp : interpolator stack and driver headroom in the whole IP
* ---------------------------------------------------------------------------
.param count=32 sign_i_level=0 sign_q_level=0 trim=3
.param units={count}
.option method=gear reltol=1e-4

.include $ROOT/build/xschem/ingrot_bias.sub
.include $ROOT/build/xschem/ingrot_div2.sub
.include $ROOT/build/xschem/ingrot_sel.sub
.include $ROOT/build/xschem/ingrot_interp.sub
.include $ROOT/build/xschem/ingrot_buf.sub
.include $ROOT/benches/ingrot_ip.inc
.include $ROOT/benches/stimulus/static_lines.inc
.include $ROOT/benches/divider_state.inc

* ---------------------------------------------------------------------------
* Supply and trim
* ---------------------------------------------------------------------------
vvdd   vdd   0 {vdd}
vtrim0 trim0 0 {vdd*bit(trim,0)}
vtrim1 trim1 0 {vdd*bit(trim,1)}
vtrim2 trim2 0 {vdd*bit(trim,2)}

.save v(xdut.sum_p) v(xdut.xinterp.gap) v(xdut.xinterp.das)
.save v(xdut.xinterp.sa7) v(xdut.xinterp.sb0) v(xdut.xinterp.tail0) v(xdut.xinterp.tail63)
.save @n.xdut.xinterp.xmdat.nsg13_lv_nmos[vds] @n.xdut.xinterp.xmdat.nsg13_lv_nmos[vdss]
.save @n.xdut.xinterp.xmdat.nsg13_lv_nmos[ids]
.save @n.xdut.xinterp.xmt0.nsg13_lv_nmos[vds] @n.xdut.xinterp.xmt0.nsg13_lv_nmos[vdss]

.control
tran 1p 2.2n 0 4p

* Unit 0 sits in group 0 (pair B once count > 0) and unit 63 in group 7 (pair A below 57).
meas tran source_a_op    find v(xdut.xinterp.sa7)    at=0
meas tran source_b_op    find v(xdut.xinterp.sb0)    at=0
meas tran tail0_op       find v(xdut.xinterp.tail0)  at=0
meas tran tail63_op      find v(xdut.xinterp.tail63) at=0
meas tran source_a_min   min  v(xdut.xinterp.sa7)    from=1n to=2.2n
meas tran source_b_min   min  v(xdut.xinterp.sb0)    from=1n to=2.2n
meas tran tail0_min      min  v(xdut.xinterp.tail0)  from=1n to=2.2n
meas tran tail63_min     min  v(xdut.xinterp.tail63) from=1n to=2.2n
meas tran tail_vdsat     find @n.xdut.xinterp.xmt0.nsg13_lv_nmos[vdss] at=0
meas tran driver_vds_min min  @n.xdut.xinterp.xmdat.nsg13_lv_nmos[vds]  from=1n to=2.2n
meas tran driver_vdsat   find @n.xdut.xinterp.xmdat.nsg13_lv_nmos[vdss] at=0
meas tran driver_tail_ua avg  @n.xdut.xinterp.xmdat.nsg13_lv_nmos[ids]  from=1n to=2.2n
meas tran gate_high      max  v(xdut.xinterp.gap)    from=1n to=2.2n
meas tran sum_op         find v(xdut.sum_p)          at=0
let driver_tail_ua = 1e6*driver_tail_ua
print source_a_op source_b_op tail0_op tail63_op tail_vdsat
print source_a_min source_b_min tail0_min tail63_min
print driver_vds_min driver_vdsat driver_tail_ua gate_high sum_op
quit
.endc
.end
