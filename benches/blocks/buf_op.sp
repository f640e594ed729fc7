ingrot_buf operating point at balanced input
* ---------------------------------------------------------------------------
* buf_op.sp : ingrot_buf stack voltages and currents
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
print v(inp) v(xbuf.s1p) v(xbuf.o1p) v(xbuf.s2p) v(xbuf.o2p) v(xbuf.vref) v(xbuf.gp) v(xbuf.s3) v(xbuf.l1p) v(xbuf.s4) v(xbuf.l2p) v(xbuf.s5) v(xbuf.dm) v(xbuf.dout) v(xbuf.x7) v(out) v(ib)

* Device tables: current, vgs, vds, saturation voltage, threshold
echo Bias
show n.xbuf.xmb0.nsg13_lv_nmos, n.xbuf.xmref.nsg13_lv_nmos : ids vgs vds vdss vth
echo Linear stage 1
show n.xbuf.xm1p.nsg13_lv_nmos, n.xbuf.xm1n.nsg13_lv_nmos, n.xbuf.xmt1p.nsg13_lv_nmos, n.xbuf.xmt1n.nsg13_lv_nmos : ids vgs vds vdss vth
echo Linear stage 2
show n.xbuf.xm2p.nsg13_lv_nmos, n.xbuf.xm2n.nsg13_lv_nmos, n.xbuf.xmt2p.nsg13_lv_nmos, n.xbuf.xmt2n.nsg13_lv_nmos : ids vgs vds vdss vth
echo Limiting stages
show n.xbuf.xm3p.nsg13_lv_nmos, n.xbuf.xm3n.nsg13_lv_nmos, n.xbuf.xmt3.nsg13_lv_nmos, n.xbuf.xm4p.nsg13_lv_nmos, n.xbuf.xm4n.nsg13_lv_nmos, n.xbuf.xmt4.nsg13_lv_nmos, n.xbuf.xm9p.nsg13_lv_nmos, n.xbuf.xm9n.nsg13_lv_nmos, n.xbuf.xmt9.nsg13_lv_nmos : ids vgs vds vdss vth
echo Differential to CMOS
show n.xbuf.xm5p.nsg13_lv_nmos, n.xbuf.xm5n.nsg13_lv_nmos, n.xbuf.xmt5.nsg13_lv_nmos, n.xbuf.xm6m.nsg13_lv_pmos, n.xbuf.xm6o.nsg13_lv_pmos : ids vgs vds vdss vth
echo Inverters
show n.xbuf.xm7n.nsg13_lv_nmos, n.xbuf.xm7p.nsg13_lv_pmos, n.xbuf.xm8n.nsg13_lv_nmos, n.xbuf.xm8p.nsg13_lv_pmos, n.xbuf.xm10n.nsg13_lv_nmos, n.xbuf.xm10p.nsg13_lv_pmos : ids vgs vds vdss vth
.endc
.end
