ingrot_buf current stacks in the whole IP at rest
* ---------------------------------------------------------------------------
* buf_stack_op.sp : tail and pair headroom of the buffer, balanced input
* ---------------------------------------------------------------------------

.param code=16 trim=4

.include $ROOT/build/xschem/ingrot_bias.sub
.include $ROOT/build/xschem/ingrot_div2.sub
.include $ROOT/build/xschem/ingrot_sel.sub
.include $ROOT/build/xschem/ingrot_interp.sub
.include $ROOT/build/xschem/ingrot_buf.sub
.include $ROOT/benches/ingrot_ip.inc
.include $ROOT/benches/stimulus/code_table.inc
.param units={code_units(code)} sign_i_level={code_sign_i(code)} sign_q_level={code_sign_q(code)}
.include $ROOT/benches/stimulus/static_lines.inc

vvdd   vdd   0 {vdd}
vtrim0 trim0 0 {vdd*bit(trim,0)}
vtrim1 trim1 0 {vdd*bit(trim,1)}
vtrim2 trim2 0 {vdd*bit(trim,2)}

* Without the divider's .ic the latches rest balanced, so the summing node
* and every buffer stage sit at their mid points.
.control
op
let sum_offset_mv = 1e3*(v(xdut.sum_p) - v(xdut.sum_n))
print sum_offset_mv v(xdut.sum_p) v(xdut.xbuf.gp) v(xdut.xbuf.l4p)

let stage1_tail_vds    = v(xdut.xbuf.s1p)
let stage2_tail_vds    = v(xdut.xbuf.s2p)
let limiter1_tail_vds  = v(xdut.xbuf.t1)
let limiter4_tail_vds  = v(xdut.xbuf.t4)
let converter_tail_vds = v(xdut.xbuf.tc)
let tail_vdsat         = @n.xdut.xbuf.xmt1p.nsg13_lv_nmos[vdss]
print stage1_tail_vds stage2_tail_vds limiter1_tail_vds limiter4_tail_vds
print converter_tail_vds tail_vdsat

* One line a device, as the columns of show are not in the order asked
echo "device ids vds vdss"
let ids = @n.xdut.xbuf.xmt1p.nsg13_lv_nmos[ids]
let vds = @n.xdut.xbuf.xmt1p.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xbuf.xmt1p.nsg13_lv_nmos[vdss]
echo "mt1p $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xmt2p.nsg13_lv_nmos[ids]
let vds = @n.xdut.xbuf.xmt2p.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xbuf.xmt2p.nsg13_lv_nmos[vdss]
echo "mt2p $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xmt3.nsg13_lv_nmos[ids]
let vds = @n.xdut.xbuf.xmt3.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xbuf.xmt3.nsg13_lv_nmos[vdss]
echo "mt3 $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xmt4.nsg13_lv_nmos[ids]
let vds = @n.xdut.xbuf.xmt4.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xbuf.xmt4.nsg13_lv_nmos[vdss]
echo "mt4 $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xmt5.nsg13_lv_nmos[ids]
let vds = @n.xdut.xbuf.xmt5.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xbuf.xmt5.nsg13_lv_nmos[vdss]
echo "mt5 $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xmt6.nsg13_lv_nmos[ids]
let vds = @n.xdut.xbuf.xmt6.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xbuf.xmt6.nsg13_lv_nmos[vdss]
echo "mt6 $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xmct.nsg13_lv_nmos[ids]
let vds = @n.xdut.xbuf.xmct.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xbuf.xmct.nsg13_lv_nmos[vdss]
echo "mct $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xm1p.nsg13_lv_nmos[ids]
let vds = @n.xdut.xbuf.xm1p.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xbuf.xm1p.nsg13_lv_nmos[vdss]
echo "m1p $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xm2p.nsg13_lv_nmos[ids]
let vds = @n.xdut.xbuf.xm2p.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xbuf.xm2p.nsg13_lv_nmos[vdss]
echo "m2p $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xm3p.nsg13_lv_nmos[ids]
let vds = @n.xdut.xbuf.xm3p.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xbuf.xm3p.nsg13_lv_nmos[vdss]
echo "m3p $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xm4p.nsg13_lv_nmos[ids]
let vds = @n.xdut.xbuf.xm4p.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xbuf.xm4p.nsg13_lv_nmos[vdss]
echo "m4p $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xm5p.nsg13_lv_nmos[ids]
let vds = @n.xdut.xbuf.xm5p.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xbuf.xm5p.nsg13_lv_nmos[vdss]
echo "m5p $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xm6p.nsg13_lv_nmos[ids]
let vds = @n.xdut.xbuf.xm6p.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xbuf.xm6p.nsg13_lv_nmos[vdss]
echo "m6p $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xmc1.nsg13_lv_nmos[ids]
let vds = @n.xdut.xbuf.xmc1.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xbuf.xmc1.nsg13_lv_nmos[vdss]
echo "mc1 $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xmc2.nsg13_lv_nmos[ids]
let vds = @n.xdut.xbuf.xmc2.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xbuf.xmc2.nsg13_lv_nmos[vdss]
echo "mc2 $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xmcd.nsg13_lv_pmos[ids]
let vds = @n.xdut.xbuf.xmcd.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xbuf.xmcd.nsg13_lv_pmos[vdss]
echo "mcd $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xmcm.nsg13_lv_pmos[ids]
let vds = @n.xdut.xbuf.xmcm.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xbuf.xmcm.nsg13_lv_pmos[vdss]
echo "mcm $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xmk1p.nsg13_lv_pmos[ids]
let vds = @n.xdut.xbuf.xmk1p.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xbuf.xmk1p.nsg13_lv_pmos[vdss]
echo "mk1p $&ids $&vds $&vdss"
let ids = @n.xdut.xbuf.xmk2p.nsg13_lv_pmos[ids]
let vds = @n.xdut.xbuf.xmk2p.nsg13_lv_pmos[vds]
let vdss = @n.xdut.xbuf.xmk2p.nsg13_lv_pmos[vdss]
echo "mk2p $&ids $&vds $&vdss"
quit
.endc
.end
