* ingrot_logic.inc
* ---------------------------------------------------------------------------
* ingrot_logic.inc : decoder and retiming register in the loop
* ---------------------------------------------------------------------------

* logic timing
* tco is the largest clock-to-output delay of sign_i, sign_q and therm,
* clock tree included, that the logic may have at its slow corner. The
* routed logic reaches 0.857 ns there, because its clock tree needs three
* levels under the fanout limit of 8.
.param tco=0.9n
.func chain_code(slot) {(37*(slot+128)) % 128}

alogic_in [rst_n upd_clk code6 code5 code4 code3 code2 code1 code0] [d_rst_n d_upd_clk
+ d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [d_rst_n d_upd_clk d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] [d_sign_i
+ d_sign_q d_t63 d_t62 d_t61 d_t60 d_t59 d_t58 d_t57 d_t56 d_t55 d_t54 d_t53 d_t52 d_t51 d_t50
+ d_t49 d_t48 d_t47 d_t46 d_t45 d_t44 d_t43 d_t42 d_t41 d_t40 d_t39 d_t38 d_t37 d_t36 d_t35
+ d_t34 d_t33 d_t32 d_t31 d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20
+ d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3
+ d_t2 d_t1 d_t0 d_tb63 d_tb62 d_tb61 d_tb60 d_tb59 d_tb58 d_tb57 d_tb56 d_tb55 d_tb54 d_tb53
+ d_tb52 d_tb51 d_tb50 d_tb49 d_tb48 d_tb47 d_tb46 d_tb45 d_tb44 d_tb43 d_tb42 d_tb41 d_tb40
+ d_tb39 d_tb38 d_tb37 d_tb36 d_tb35 d_tb34 d_tb33 d_tb32 d_tb31 d_tb30 d_tb29 d_tb28 d_tb27
+ d_tb26 d_tb25 d_tb24 d_tb23 d_tb22 d_tb21 d_tb20 d_tb19 d_tb18 d_tb17 d_tb16 d_tb15 d_tb14
+ d_tb13 d_tb12 d_tb11 d_tb10 d_tb9 d_tb8 d_tb7 d_tb6 d_tb5 d_tb4 d_tb3 d_tb2 d_tb1 d_tb0]
+ logic
.model logic d_cosim simulation="$ROOT/build/rtl/ingrot_ctrl_cosim.so" delay={tco}
alogic_out [d_sign_i d_sign_q d_t63 d_t62 d_t61 d_t60 d_t59 d_t58 d_t57 d_t56 d_t55 d_t54 d_t53
+ d_t52 d_t51 d_t50 d_t49 d_t48 d_t47 d_t46 d_t45 d_t44 d_t43 d_t42 d_t41 d_t40 d_t39 d_t38
+ d_t37 d_t36 d_t35 d_t34 d_t33 d_t32 d_t31 d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23
+ d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7
+ d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_tb63 d_tb62 d_tb61 d_tb60 d_tb59 d_tb58 d_tb57 d_tb56
+ d_tb55 d_tb54 d_tb53 d_tb52 d_tb51 d_tb50 d_tb49 d_tb48 d_tb47 d_tb46 d_tb45 d_tb44 d_tb43
+ d_tb42 d_tb41 d_tb40 d_tb39 d_tb38 d_tb37 d_tb36 d_tb35 d_tb34 d_tb33 d_tb32 d_tb31 d_tb30
+ d_tb29 d_tb28 d_tb27 d_tb26 d_tb25 d_tb24 d_tb23 d_tb22 d_tb21 d_tb20 d_tb19 d_tb18 d_tb17
+ d_tb16 d_tb15 d_tb14 d_tb13 d_tb12 d_tb11 d_tb10 d_tb9 d_tb8 d_tb7 d_tb6 d_tb5 d_tb4 d_tb3
+ d_tb2 d_tb1 d_tb0] [sign_i sign_q t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50
+ t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27
+ t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1
+ t0 tb63 tb62 tb61 tb60 tb59 tb58 tb57 tb56 tb55 tb54 tb53 tb52 tb51 tb50 tb49 tb48 tb47 tb46
+ tb45 tb44 tb43 tb42 tb41 tb40 tb39 tb38 tb37 tb36 tb35 tb34 tb33 tb32 tb31 tb30 tb29 tb28 tb27
+ tb26 tb25 tb24 tb23 tb22 tb21 tb20 tb19 tb18 tb17 tb16 tb15 tb14 tb13 tb12 tb11 tb10 tb9 tb8
+ tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p


* logic check
* Units on each pair as the bridges drive them, read by post.py to show
* that the logic acted.
bunits_b units_b 0 v=(v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7) + v(t8) +
+ v(t9) + v(t10) + v(t11) + v(t12) + v(t13) + v(t14) + v(t15) + v(t16) + v(t17) + v(t18) +
+ v(t19) + v(t20) + v(t21) + v(t22) + v(t23) + v(t24) + v(t25) + v(t26) + v(t27) + v(t28) +
+ v(t29) + v(t30) + v(t31) + v(t32) + v(t33) + v(t34) + v(t35) + v(t36) + v(t37) + v(t38) +
+ v(t39) + v(t40) + v(t41) + v(t42) + v(t43) + v(t44) + v(t45) + v(t46) + v(t47) + v(t48) +
+ v(t49) + v(t50) + v(t51) + v(t52) + v(t53) + v(t54) + v(t55) + v(t56) + v(t57) + v(t58) +
+ v(t59) + v(t60) + v(t61) + v(t62) + v(t63))/vdd
bunits_a units_a 0 v=(v(tb0) + v(tb1) + v(tb2) + v(tb3) + v(tb4) + v(tb5) + v(tb6) + v(tb7) +
+ v(tb8) + v(tb9) + v(tb10) + v(tb11) + v(tb12) + v(tb13) + v(tb14) + v(tb15) + v(tb16) +
+ v(tb17) + v(tb18) + v(tb19) + v(tb20) + v(tb21) + v(tb22) + v(tb23) + v(tb24) + v(tb25) +
+ v(tb26) + v(tb27) + v(tb28) + v(tb29) + v(tb30) + v(tb31) + v(tb32) + v(tb33) + v(tb34) +
+ v(tb35) + v(tb36) + v(tb37) + v(tb38) + v(tb39) + v(tb40) + v(tb41) + v(tb42) + v(tb43) +
+ v(tb44) + v(tb45) + v(tb46) + v(tb47) + v(tb48) + v(tb49) + v(tb50) + v(tb51) + v(tb52) +
+ v(tb53) + v(tb54) + v(tb55) + v(tb56) + v(tb57) + v(tb58) + v(tb59) + v(tb60) + v(tb61) +
+ v(tb62) + v(tb63))/vdd
