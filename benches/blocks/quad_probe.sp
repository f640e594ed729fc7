ingrot IP under mismatch: inner nodes at the quadrature codes
* ---------------------------------------------------------------------------
* quad_probe.sp : quadrature codes under mismatch with inner nodes saved
* ---------------------------------------------------------------------------

.param code=0 trim=4
.param stop=3.5n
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

.save v(vdd) v(out) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
+ v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn)
+ v(xdut.xinterp.gap) v(xdut.xinterp.gan) v(xdut.xinterp.gbp) v(xdut.xinterp.gbn)
+ v(xdut.sum_p) v(xdut.sum_n) v(xdut.xbuf.o1p) v(xdut.xbuf.o1n) v(xdut.xbuf.gp) v(xdut.xbuf.gn)
+ v(xdut.xbuf.l1p) v(xdut.xbuf.l1n) v(xdut.xbuf.l2p) v(xdut.xbuf.l2n)
+ v(xdut.xbuf.l3p) v(xdut.xbuf.l3n) v(xdut.xbuf.l4p) v(xdut.xbuf.l4n)
+ v(xdut.xbuf.ya) v(xdut.xbuf.z1) v(xdut.xbuf.z2)
.tran 2p {stop} 0 4p

* Each code is a plot of its own, written to its own file.
.control
set wr_singlescale
set wr_vecnames
foreach value 0 32 64 96
  alterparam code = $value
  reset
  run
  wrdata probe_{$value}.txt all
end
quit
.endc
.end
