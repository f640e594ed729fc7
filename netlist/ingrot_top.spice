* ingrot_top
* ---------------------------------------------------------------------------
* ingrot_top.spice : analog top level of the phase modulator
* ---------------------------------------------------------------------------

.subckt ingrot_top vdd vss clk_p clk_n trim0 trim1 trim2 ibias sign_i sign_q out
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63

* bias
xbias vdd vss ibias ib_div ib_unit ib_buf ingrot_bias

* quadrature divider
xdiv vdd vss clk_p clk_n trim0 trim1 trim2 ib_div ip in qp qn ingrot_div2

* quadrant selector
xsel vdd vss ip in qp qn sign_i sign_q ap an bp bn ingrot_sel

* interpolator
xinterp vdd vss ap an bp bn ib_unit sum_p sum_n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ ingrot_interp

* limiting buffer
xbuf vdd vss sum_p sum_n ib_buf out ingrot_buf

.ends ingrot_top
