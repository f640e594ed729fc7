interp_pole : summing-node impedance and pole with the buffer behind it
* ---------------------------------------------------------------------------
* interp_pole.sp : summing-node impedance and pole with the buffer behind it
* ---------------------------------------------------------------------------
.param count=32 sign_i_level=0 sign_q_level=0 swing=0.3
.param units={count}
.option method=gear reltol=1e-4

.include $ROOT/build/xschem/ingrot_bias.sub
.include $ROOT/build/xschem/ingrot_interp.sub
.include $ROOT/build/xschem/ingrot_buf.sub
.include $ROOT/benches/stimulus/static_lines.inc

* ---------------------------------------------------------------------------
* Supply, bias and selector levels
* ---------------------------------------------------------------------------
* The selector outputs are held at CML levels, so the operating point is one
* half period of code 16 with both pairs switched.
vvdd   vdd   0 {vdd}
iibias vdd   ibias 20u
vap    ap    0 {vdd}
van    an    0 {vdd-swing}
vbp    bp    0 {vdd}
vbn    bn    0 {vdd-swing}

* ---------------------------------------------------------------------------
* Blocks and test current
* ---------------------------------------------------------------------------
xbias   vdd 0 ibias ib_div ib_unit ib_buf ib_drv ingrot_bias
xinterp vdd 0 ap an bp bn ib_unit ib_drv sum_p sum_n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27
+ t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52
+ t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21
+ tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41
+ tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60 tb61
+ tb62 tb63 ingrot_interp
xbuf    vdd 0 sum_p sum_n ib_buf out ingrot_buf
cload   out 0 50f
itest   sum_n sum_p dc 0 ac 1

.control
ac dec 50 100meg 100g
let z = v(sum_p) - v(sum_n)
let zmag = mag(z)
meas ac z_dc_ohm find zmag at=100meg
let corner = z_dc_ohm/sqrt(2)
meas ac f_pole when zmag=corner
let pole_ps = 1e12/(2*pi*f_pole)
let c_node_ff = 1e15*pole_ps*1e-12/(z_dc_ohm/2)
print z_dc_ohm f_pole pole_ps c_node_ff
quit
.endc
.end
