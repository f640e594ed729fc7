* ingrot_ip.inc
* ---------------------------------------------------------------------------
* ingrot_ip.inc : the IP with its logic, clock, bias and load
* ---------------------------------------------------------------------------

.include ../netlist/ingrot_top.spice

* logic timing
* tco is the largest clock-to-output delay of sign_i, sign_q and therm,
* clock tree included, that the logic may have at its slow corner.
.param tco=0.7n
.func bit(value, index) {floor(value/pow(2, index)) % 2}
.func chain_code(slot) {(37*(slot+128)) % 128}

* logic in the loop
alogic_in [rst_n upd_clk code6 code5 code4 code3 code2 code1 code0]
+ [d_rst_n d_upd_clk d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [d_rst_n d_upd_clk d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_sign_i d_sign_q d_t63 d_t62 d_t61 d_t60 d_t59 d_t58 d_t57 d_t56 d_t55 d_t54 d_t53 d_t52 d_t51 d_t50 d_t49
+ d_t48 d_t47 d_t46 d_t45 d_t44 d_t43 d_t42 d_t41 d_t40 d_t39 d_t38 d_t37 d_t36 d_t35 d_t34
+ d_t33 d_t32 d_t31 d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19
+ d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3
+ d_t2 d_t1 d_t0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ingrot_ctrl.vvp"] delay={tco}
alogic_out [d_sign_i d_sign_q d_t63 d_t62 d_t61 d_t60 d_t59 d_t58 d_t57 d_t56 d_t55 d_t54 d_t53 d_t52 d_t51 d_t50 d_t49
+ d_t48 d_t47 d_t46 d_t45 d_t44 d_t43 d_t42 d_t41 d_t40 d_t39 d_t38 d_t37 d_t36 d_t35 d_t34
+ d_t33 d_t32 d_t31 d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19
+ d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3
+ d_t2 d_t1 d_t0]
+ [sign_i sign_q t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41
+ t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18
+ t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p

* 5 GHz clock, 100 ohm source per side
vclk_p clk_p_source 0 sin({vdd-0.25} 0.25 5g 0 0 0)
vclk_n clk_n_source 0 sin({vdd-0.25} 0.25 5g 0 0 180)
rclk_p clk_p_source clk_p 100
rclk_n clk_n_source clk_n 100

* bias current into the IP
iibias vdd ibias 20u
ribias vdd ibias 1meg
cibias vdd ibias 20f

* the IP
xdut vdd 0 clk_p clk_n trim0 trim1 trim2 ibias sign_i sign_q out
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ ingrot_top
cload out 0 50f
