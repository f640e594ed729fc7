ingrot_buf supply current behind the real interpolator
* ---------------------------------------------------------------------------
* buf_supply.sp : buffer current at one static code, own supply branch
* ---------------------------------------------------------------------------

.param code=16 trim=4 stop=8n span=2.4n
.param held=1
.csparam window_stop={stop}
.csparam window_span={span}
.option method=gear reltol=1e-4

.include $ROOT/build/xschem/ingrot_bias.sub
.include $ROOT/build/xschem/ingrot_div2.sub
.include $ROOT/build/xschem/ingrot_sel.sub
.include $ROOT/build/xschem/ingrot_interp.sub
.include $ROOT/build/xschem/ingrot_buf.sub
.include $ROOT/benches/stimulus/code_table.inc
.param units={code_units(code)} sign_i_level={code_sign_i(code)} sign_q_level={code_sign_q(code)}
.include $ROOT/benches/stimulus/static_lines.inc
.func bit(value, index) {floor(value/pow(2, index)) % 2}

* ---------------------------------------------------------------------------
* The IP drawn out at the top level
* ---------------------------------------------------------------------------
* The blocks are placed here as in ingrot_top, so that the buffer gets its own
* zero-volt supply branch. Clock, bias and load are those of ingrot_ip.inc.
vvdd   vdd     0   {vdd}
vbuf   vdd     vdd_buf 0
vtrim0 trim0   0   {vdd*bit(trim,0)}
vtrim1 trim1   0   {vdd*bit(trim,1)}
vtrim2 trim2   0   {vdd*bit(trim,2)}

vclk_p clk_p_source 0 sin({vdd-0.25} 0.25 5g 0 0 0)
vclk_n clk_n_source 0 sin({vdd-0.25} 0.25 5g 0 0 180)
rclk_p clk_p_source clk_p 100
rclk_n clk_n_source clk_n 100
iibias vdd ibias 20u
ribias vdd ibias 1meg
cibias vdd ibias 20f

xbias vdd 0 ibias ib_div ib_unit ib_buf ib_drv ingrot_bias
xdiv vdd 0 clk_p clk_n trim0 trim1 trim2 ib_div ip in qp qn ingrot_div2
xsel vdd 0 ip in qp qn sign_i sign_q ap an bp bn ingrot_sel
xinterp vdd 0 ap an bp bn ib_unit ib_drv sum_p sum_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35
+ t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58
+ t59 t60 t61 t62 t63 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16
+ tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34 tb35
+ tb36 tb37 tb38 tb39 tb40 tb41 tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54
+ tb55 tb56 tb57 tb58 tb59 tb60 tb61 tb62 tb63 ingrot_interp
xbuf vdd_buf 0 sum_p sum_n ib_buf out ingrot_buf
cload out 0 50f

* divider state at the operating point, as in divider_state.inc
.ic v(ip)={held*vdd} v(in)={held*(vdd-0.3)} v(qp)={held*(vdd-0.3)} v(qn)={held*vdd}

.save v(out) i(vbuf) i(vvdd)
.tran 1p {stop} 0 4p

.control
run
let start = window_stop - window_span
meas tran buffer_current avg i(vbuf) from=$&start to=$&window_stop
meas tran ip_current avg i(vvdd) from=$&start to=$&window_stop
let buffer_ua = 1e6*buffer_current
let ip_ma = -1e3*ip_current
print buffer_ua ip_ma
quit
.endc
.end
