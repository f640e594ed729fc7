ingrot_buf operating point at balanced input
* ---------------------------------------------------------------------------
* buf_op.sp : ingrot_buf stack voltages and headroom
* ---------------------------------------------------------------------------

.include $ROOT/build/xschem/ingrot_buf.sub
.option method=gear reltol=1e-4

.param cm=0.2

vsup   vdd  0  {vdd}
vbias  vb   0  {vdd}
iib    vb   ib 40u
vinp   inp  0  {vdd-cm}
vinn   inn  0  {vdd-cm}
xbuf   vdd 0 inp inn ib out ingrot_buf
cload  out 0 50f

.control
op
let supply_ma = -i(vsup)*1e3
print supply_ma

* Stack nodes
print v(inp) v(xbuf.s1p) v(xbuf.o1p) v(xbuf.s2p) v(xbuf.o2p) v(xbuf.pb)
print v(xbuf.vref) v(xbuf.gp) v(xbuf.t1) v(xbuf.l1p) v(xbuf.t2p) v(xbuf.l2p) v(xbuf.t3p) v(xbuf.l3p)
print v(xbuf.t4p) v(xbuf.l4p) v(xbuf.t5) v(xbuf.l5p)
print v(xbuf.vm) v(xbuf.xp) v(xbuf.yp) v(xbuf.xn) v(xbuf.yn) v(xbuf.z1) v(out) v(ib)

* Devices: current, vgs, vds, saturation voltage, threshold
echo Bias
show n.xbuf.xmb.nsg13_lv_nmos, n.xbuf.xmref.nsg13_lv_nmos, n.xbuf.xmbr.nsg13_lv_nmos, n.xbuf.xmpd.nsg13_lv_pmos : ids vgs vds vdss vth
echo Linear stage 1
show n.xbuf.xm1p.nsg13_lv_nmos, n.xbuf.xmt1p.nsg13_lv_nmos, n.xbuf.xmk1p.nsg13_lv_pmos : ids vgs vds vdss vth
echo Linear stage 2
show n.xbuf.xm2p.nsg13_lv_nmos, n.xbuf.xmt2p.nsg13_lv_nmos, n.xbuf.xmk2p.nsg13_lv_pmos : ids vgs vds vdss vth
echo Limiting stages 1 and 2
show n.xbuf.xm3p.nsg13_lv_nmos, n.xbuf.xmt3.nsg13_lv_nmos, n.xbuf.xm4p.nsg13_lv_nmos, n.xbuf.xmt4p.nsg13_lv_nmos : ids vgs vds vdss vth
echo Limiting stages 3 to 5
show n.xbuf.xm5p.nsg13_lv_nmos, n.xbuf.xmt5p.nsg13_lv_nmos, n.xbuf.xm6p.nsg13_lv_nmos, n.xbuf.xmt6p.nsg13_lv_nmos : ids vgs vds vdss vth
show n.xbuf.xm7p.nsg13_lv_nmos, n.xbuf.xmt7.nsg13_lv_nmos : ids vgs vds vdss vth
echo Differential to CMOS
show n.xbuf.xmxnp.nsg13_lv_nmos, n.xbuf.xmxpp.nsg13_lv_pmos, n.xbuf.xmrn.nsg13_lv_nmos, n.xbuf.xmrp.nsg13_lv_pmos : ids vgs vds vdss vth
.endc
.end
