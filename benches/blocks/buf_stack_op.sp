ingrot_buf stack operating points
* ----------------------------------------------------------------------------
* buf_stack_op.sp : buffer tails at rest, inputs balanced at vdd-0.2 V
* ----------------------------------------------------------------------------

.include $ROOT/build/xschem/ingrot_buf.sub

vdd   vdd 0 {vdd}
vss   vss 0 0
ibias vdd ib 40u
vinp  inp 0 {vdd-0.2}
vinn  inn 0 {vdd-0.2}
xbuf  vdd vss inp inn ib out ingrot_buf
cout  out 0 50f

.control
op
let stage1_tail_vds = v(xbuf.s1p)
let stage2_tail_vds = v(xbuf.s2p)
let limiter1_tail_vds = v(xbuf.t1)
let limiter2_tail_vds = v(xbuf.t2p)
let limiter3_tail_vds = v(xbuf.t3p)
let limiter4_tail_vds = v(xbuf.t4p)
let cml_tail_vds = v(xbuf.t5)
let tail_vdsat = @n.xbuf.xmt1p.nsg13_lv_nmos[vdss]
let stage1_pair_vds = v(xbuf.o1n) - v(xbuf.s1p)
let stage2_pair_vds = v(xbuf.o2n) - v(xbuf.s2p)
print stage1_tail_vds stage2_tail_vds limiter1_tail_vds limiter2_tail_vds
print limiter3_tail_vds limiter4_tail_vds cml_tail_vds tail_vdsat
print stage1_pair_vds stage2_pair_vds
.endc
.end
