ingrot_interp in the whole IP: unit-tail line operating point
* ---------------------------------------------------------------------------
* interp_line.sp : unit current and line voltages at the operating point
* ---------------------------------------------------------------------------

.param code=16 trim=4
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

.save i(vvdd) v(xdut.ib_unit) v(xdut.xinterp.input_mid) v(xdut.xinterp.copy_mid)
+ v(xdut.xinterp.mirror_gate) v(xdut.xinterp.tail_bias) v(xdut.xinterp.tail0)
+ @n.xdut.xinterp.xmt0.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmli.nsg13_lv_nmos[ids]
+ @n.xdut.xinterp.xmlc.nsg13_lv_nmos[ids] @n.xdut.xinterp.xmld.nsg13_lv_nmos[ids]

* The operating point is the first point of a short transient, so that the
* divider state is set by its .ic as in the held-code benches.
.control
tran 1p 2p
let supply_ma   = -1e3*i(vvdd)[0]
let unit_ua     = 1e6*@n.xdut.xinterp.xmt0.nsg13_lv_nmos[ids][0]
let input_ua    = 1e6*@n.xdut.xinterp.xmli.nsg13_lv_nmos[ids][0]
let copy_ua     = 1e6*@n.xdut.xinterp.xmlc.nsg13_lv_nmos[ids][0]
let line_ua     = 1e6*@n.xdut.xinterp.xmld.nsg13_lv_nmos[ids][0]
let ib_v        = v(xdut.ib_unit)[0]
let input_mid_v = v(xdut.xinterp.input_mid)[0]
let copy_mid_v  = v(xdut.xinterp.copy_mid)[0]
let mirror_v    = v(xdut.xinterp.mirror_gate)[0]
let line_v      = v(xdut.xinterp.tail_bias)[0]
let tail_v      = v(xdut.xinterp.tail0)[0]
print supply_ma unit_ua input_ua copy_ua line_ua
print ib_v input_mid_v copy_mid_v mirror_v line_v tail_v
quit
.endc
.end
