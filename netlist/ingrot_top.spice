* ingrot_top
* ---------------------------------------------------------------------------
* ingrot_top.spice : analog top level of the phase modulator
* ---------------------------------------------------------------------------

.subckt ingrot_top vdd vss clk_p clk_n trim0 trim1 trim2 ibias sign_i sign_q out t0 t1 t2 t3 t4
+ t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29
+ t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52
+ t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11
+ tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30
+ tb31 tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49
+ tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62 tb63

* bias
xbias vdd vss ibias ib_div ib_unit ib_buf ib_drv ingrot_bias

* quadrature divider
xdiv vdd vss clk_p clk_n trim0 trim1 trim2 ib_div ip in qp qn ingrot_div2

* quadrant selector
xsel vdd vss ip in qp qn sign_i sign_q ap an bp bn ingrot_sel

* pair drivers and interpolator
xinterp vdd vss ap an bp bn ib_unit ib_drv sum_p sum_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35
+ t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58
+ t59 t60 t61 t62 t63 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34 tb35
+ tb36 tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54
+ tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62 tb63 ingrot_interp

* limiting buffer
xbuf vdd vss sum_p sum_n ib_buf out ingrot_buf

.ends ingrot_top
