ingrot_div2 load testbench
* ----------------------------------------------------------------------------
* div2_load.sp : divider in the whole IP, swing, skew and state
* ----------------------------------------------------------------------------

.include $ROOT/build/xschem/ingrot_bias.sub
.include $ROOT/build/xschem/ingrot_div2.sub
.include $ROOT/build/xschem/ingrot_sel.sub
.include $ROOT/build/xschem/ingrot_interp.sub
.include $ROOT/build/xschem/ingrot_buf.sub
.include $ROOT/benches/ingrot_ip.inc
.include $ROOT/benches/divider_state.inc
.option method=trap reltol=1e-3
.param trim=3 units=32
.csparam vdd_level={vdd}

* ----------------------------------------------------------------------------
* Supply and trim
* ----------------------------------------------------------------------------
vvdd    vdd     0   {vdd}
vtrim0  trim0   0   {vdd*bit(trim,0)}
vtrim1  trim1   0   {vdd*bit(trim,1)}
vtrim2  trim2   0   {vdd*bit(trim,2)}

* ----------------------------------------------------------------------------
* Sign lines
* ----------------------------------------------------------------------------
* 32 updates of 3.9875 ns from 3 ns. The signs cycle through 00, 10, 11, 00,
* 01, 10, so each update flips sign_i, sign_q or both, and the updates walk
* once around the carrier period.
vsign_i sign_i  0   pwl(
+ 0 0  3.0000n 0 3.0500n {vdd}  10.9750n {vdd} 11.0250n 0
+ 18.9500n 0 19.0000n {vdd}  22.9375n {vdd} 22.9875n 0  26.9250n 0 26.9750n {vdd}
+ 34.9000n {vdd} 34.9500n 0  42.8750n 0 42.9250n {vdd}  46.8625n {vdd} 46.9125n 0
+ 50.8500n 0 50.9000n {vdd}  58.8250n {vdd} 58.8750n 0  66.8000n 0 66.8500n {vdd}
+ 70.7875n {vdd} 70.8375n 0  74.7750n 0 74.8250n {vdd}  82.7500n {vdd} 82.8000n 0
+ 90.7250n 0 90.7750n {vdd}  94.7125n {vdd} 94.7625n 0  98.7000n 0 98.7500n {vdd}
+ 106.6750n {vdd} 106.7250n 0  114.6500n 0 114.7000n {vdd}  118.6375n {vdd} 118.6875n 0
+ 122.6250n 0 122.6750n {vdd})
vsign_q sign_q  0   pwl(
+ 0 0  6.9875n 0 7.0375n {vdd}  10.9750n {vdd} 11.0250n 0
+ 14.9625n 0 15.0125n {vdd}  18.9500n {vdd} 19.0000n 0  30.9125n 0 30.9625n {vdd}
+ 34.9000n {vdd} 34.9500n 0  38.8875n 0 38.9375n {vdd}  42.8750n {vdd} 42.9250n 0
+ 54.8375n 0 54.8875n {vdd}  58.8250n {vdd} 58.8750n 0  62.8125n 0 62.8625n {vdd}
+ 66.8000n {vdd} 66.8500n 0  78.7625n 0 78.8125n {vdd}  82.7500n {vdd} 82.8000n 0
+ 86.7375n 0 86.7875n {vdd}  90.7250n {vdd} 90.7750n 0  102.6875n 0 102.7375n {vdd}
+ 106.6750n {vdd} 106.7250n 0  110.6625n 0 110.7125n {vdd}  114.6500n {vdd} 114.7000n 0
+ 126.6125n 0 126.6625n {vdd})

* ----------------------------------------------------------------------------
* Thermometer lines, 32 units on each pair
* ----------------------------------------------------------------------------
vt0   t0   0 {units > 0.5 ? vdd : 0}
vtb0  tb0  0 {units > 0.5 ? 0 : vdd}
vt1   t1   0 {units > 1.5 ? vdd : 0}
vtb1  tb1  0 {units > 1.5 ? 0 : vdd}
vt2   t2   0 {units > 2.5 ? vdd : 0}
vtb2  tb2  0 {units > 2.5 ? 0 : vdd}
vt3   t3   0 {units > 3.5 ? vdd : 0}
vtb3  tb3  0 {units > 3.5 ? 0 : vdd}
vt4   t4   0 {units > 4.5 ? vdd : 0}
vtb4  tb4  0 {units > 4.5 ? 0 : vdd}
vt5   t5   0 {units > 5.5 ? vdd : 0}
vtb5  tb5  0 {units > 5.5 ? 0 : vdd}
vt6   t6   0 {units > 6.5 ? vdd : 0}
vtb6  tb6  0 {units > 6.5 ? 0 : vdd}
vt7   t7   0 {units > 7.5 ? vdd : 0}
vtb7  tb7  0 {units > 7.5 ? 0 : vdd}
vt8   t8   0 {units > 8.5 ? vdd : 0}
vtb8  tb8  0 {units > 8.5 ? 0 : vdd}
vt9   t9   0 {units > 9.5 ? vdd : 0}
vtb9  tb9  0 {units > 9.5 ? 0 : vdd}
vt10  t10  0 {units > 10.5 ? vdd : 0}
vtb10 tb10 0 {units > 10.5 ? 0 : vdd}
vt11  t11  0 {units > 11.5 ? vdd : 0}
vtb11 tb11 0 {units > 11.5 ? 0 : vdd}
vt12  t12  0 {units > 12.5 ? vdd : 0}
vtb12 tb12 0 {units > 12.5 ? 0 : vdd}
vt13  t13  0 {units > 13.5 ? vdd : 0}
vtb13 tb13 0 {units > 13.5 ? 0 : vdd}
vt14  t14  0 {units > 14.5 ? vdd : 0}
vtb14 tb14 0 {units > 14.5 ? 0 : vdd}
vt15  t15  0 {units > 15.5 ? vdd : 0}
vtb15 tb15 0 {units > 15.5 ? 0 : vdd}
vt16  t16  0 {units > 16.5 ? vdd : 0}
vtb16 tb16 0 {units > 16.5 ? 0 : vdd}
vt17  t17  0 {units > 17.5 ? vdd : 0}
vtb17 tb17 0 {units > 17.5 ? 0 : vdd}
vt18  t18  0 {units > 18.5 ? vdd : 0}
vtb18 tb18 0 {units > 18.5 ? 0 : vdd}
vt19  t19  0 {units > 19.5 ? vdd : 0}
vtb19 tb19 0 {units > 19.5 ? 0 : vdd}
vt20  t20  0 {units > 20.5 ? vdd : 0}
vtb20 tb20 0 {units > 20.5 ? 0 : vdd}
vt21  t21  0 {units > 21.5 ? vdd : 0}
vtb21 tb21 0 {units > 21.5 ? 0 : vdd}
vt22  t22  0 {units > 22.5 ? vdd : 0}
vtb22 tb22 0 {units > 22.5 ? 0 : vdd}
vt23  t23  0 {units > 23.5 ? vdd : 0}
vtb23 tb23 0 {units > 23.5 ? 0 : vdd}
vt24  t24  0 {units > 24.5 ? vdd : 0}
vtb24 tb24 0 {units > 24.5 ? 0 : vdd}
vt25  t25  0 {units > 25.5 ? vdd : 0}
vtb25 tb25 0 {units > 25.5 ? 0 : vdd}
vt26  t26  0 {units > 26.5 ? vdd : 0}
vtb26 tb26 0 {units > 26.5 ? 0 : vdd}
vt27  t27  0 {units > 27.5 ? vdd : 0}
vtb27 tb27 0 {units > 27.5 ? 0 : vdd}
vt28  t28  0 {units > 28.5 ? vdd : 0}
vtb28 tb28 0 {units > 28.5 ? 0 : vdd}
vt29  t29  0 {units > 29.5 ? vdd : 0}
vtb29 tb29 0 {units > 29.5 ? 0 : vdd}
vt30  t30  0 {units > 30.5 ? vdd : 0}
vtb30 tb30 0 {units > 30.5 ? 0 : vdd}
vt31  t31  0 {units > 31.5 ? vdd : 0}
vtb31 tb31 0 {units > 31.5 ? 0 : vdd}
vt32  t32  0 {units > 32.5 ? vdd : 0}
vtb32 tb32 0 {units > 32.5 ? 0 : vdd}
vt33  t33  0 {units > 33.5 ? vdd : 0}
vtb33 tb33 0 {units > 33.5 ? 0 : vdd}
vt34  t34  0 {units > 34.5 ? vdd : 0}
vtb34 tb34 0 {units > 34.5 ? 0 : vdd}
vt35  t35  0 {units > 35.5 ? vdd : 0}
vtb35 tb35 0 {units > 35.5 ? 0 : vdd}
vt36  t36  0 {units > 36.5 ? vdd : 0}
vtb36 tb36 0 {units > 36.5 ? 0 : vdd}
vt37  t37  0 {units > 37.5 ? vdd : 0}
vtb37 tb37 0 {units > 37.5 ? 0 : vdd}
vt38  t38  0 {units > 38.5 ? vdd : 0}
vtb38 tb38 0 {units > 38.5 ? 0 : vdd}
vt39  t39  0 {units > 39.5 ? vdd : 0}
vtb39 tb39 0 {units > 39.5 ? 0 : vdd}
vt40  t40  0 {units > 40.5 ? vdd : 0}
vtb40 tb40 0 {units > 40.5 ? 0 : vdd}
vt41  t41  0 {units > 41.5 ? vdd : 0}
vtb41 tb41 0 {units > 41.5 ? 0 : vdd}
vt42  t42  0 {units > 42.5 ? vdd : 0}
vtb42 tb42 0 {units > 42.5 ? 0 : vdd}
vt43  t43  0 {units > 43.5 ? vdd : 0}
vtb43 tb43 0 {units > 43.5 ? 0 : vdd}
vt44  t44  0 {units > 44.5 ? vdd : 0}
vtb44 tb44 0 {units > 44.5 ? 0 : vdd}
vt45  t45  0 {units > 45.5 ? vdd : 0}
vtb45 tb45 0 {units > 45.5 ? 0 : vdd}
vt46  t46  0 {units > 46.5 ? vdd : 0}
vtb46 tb46 0 {units > 46.5 ? 0 : vdd}
vt47  t47  0 {units > 47.5 ? vdd : 0}
vtb47 tb47 0 {units > 47.5 ? 0 : vdd}
vt48  t48  0 {units > 48.5 ? vdd : 0}
vtb48 tb48 0 {units > 48.5 ? 0 : vdd}
vt49  t49  0 {units > 49.5 ? vdd : 0}
vtb49 tb49 0 {units > 49.5 ? 0 : vdd}
vt50  t50  0 {units > 50.5 ? vdd : 0}
vtb50 tb50 0 {units > 50.5 ? 0 : vdd}
vt51  t51  0 {units > 51.5 ? vdd : 0}
vtb51 tb51 0 {units > 51.5 ? 0 : vdd}
vt52  t52  0 {units > 52.5 ? vdd : 0}
vtb52 tb52 0 {units > 52.5 ? 0 : vdd}
vt53  t53  0 {units > 53.5 ? vdd : 0}
vtb53 tb53 0 {units > 53.5 ? 0 : vdd}
vt54  t54  0 {units > 54.5 ? vdd : 0}
vtb54 tb54 0 {units > 54.5 ? 0 : vdd}
vt55  t55  0 {units > 55.5 ? vdd : 0}
vtb55 tb55 0 {units > 55.5 ? 0 : vdd}
vt56  t56  0 {units > 56.5 ? vdd : 0}
vtb56 tb56 0 {units > 56.5 ? 0 : vdd}
vt57  t57  0 {units > 57.5 ? vdd : 0}
vtb57 tb57 0 {units > 57.5 ? 0 : vdd}
vt58  t58  0 {units > 58.5 ? vdd : 0}
vtb58 tb58 0 {units > 58.5 ? 0 : vdd}
vt59  t59  0 {units > 59.5 ? vdd : 0}
vtb59 tb59 0 {units > 59.5 ? 0 : vdd}
vt60  t60  0 {units > 60.5 ? vdd : 0}
vtb60 tb60 0 {units > 60.5 ? 0 : vdd}
vt61  t61  0 {units > 61.5 ? vdd : 0}
vtb61 tb61 0 {units > 61.5 ? 0 : vdd}
vt62  t62  0 {units > 62.5 ? vdd : 0}
vtb62 tb62 0 {units > 62.5 ? 0 : vdd}
vt63  t63  0 {units > 63.5 ? vdd : 0}
vtb63 tb63 0 {units > 63.5 ? 0 : vdd}

.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.save v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn) v(sign_i) v(sign_q) v(out)
.save v(xdut.xdiv.tail_m) v(xdut.xdiv.track_m) v(xdut.xdiv.hold_m)
.save v(xdut.xdiv.tail_s) v(xdut.xdiv.track_s) v(xdut.xdiv.hold_s)

.control
set wr_singlescale
set wr_vecnames
let carrier = 400e-12

* ----------------------------------------------------------------------------
* Stacks at the clock crossing
* ----------------------------------------------------------------------------
op
let tail_m_vds = @n.xdut.xdiv.xmtm.nsg13_lv_nmos[vds]
let tail_m_vdsat = @n.xdut.xdiv.xmtm.nsg13_lv_nmos[vdss]
let tail_m_ma = 1e3*@n.xdut.xdiv.xmtm.nsg13_lv_nmos[ids]
let tail_s_vds = @n.xdut.xdiv.xmts.nsg13_lv_nmos[vds]
let tail_s_vdsat = @n.xdut.xdiv.xmts.nsg13_lv_nmos[vdss]
let tail_s_ma = 1e3*@n.xdut.xdiv.xmts.nsg13_lv_nmos[ids]
let clock_m_vds = @n.xdut.xdiv.xmcm1.nsg13_lv_nmos[vds]
let clock_m_vdsat = @n.xdut.xdiv.xmcm1.nsg13_lv_nmos[vdss]
let clock_s_vds = @n.xdut.xdiv.xmcs1.nsg13_lv_nmos[vds]
let clock_s_vdsat = @n.xdut.xdiv.xmcs1.nsg13_lv_nmos[vdss]
print tail_m_vds tail_m_vdsat tail_m_ma clock_m_vds clock_m_vdsat
print tail_s_vds tail_s_vdsat tail_s_ma clock_s_vds clock_s_vdsat

* ----------------------------------------------------------------------------
* Swing and skew at trim codes 3 and 4
* ----------------------------------------------------------------------------
* Each run stops before the first sign flip. Skew is the lag of Q behind I
* less 90 degrees, from two rising and two falling differential crossings.
foreach code 3 4
  let level0 = vdd_level*($code - 2*floor($code/2))
  let level1 = vdd_level*(floor($code/2) - 2*floor($code/4))
  let level2 = vdd_level*floor($code/4)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  tran 1p 2.9n 0 4p
  let code_value = $code

  let i_diff = v(xdut.ip) - v(xdut.in)
  let q_diff = v(xdut.qp) - v(xdut.qn)
  let a_diff = v(xdut.ap) - v(xdut.an)
  let b_diff = v(xdut.bp) - v(xdut.bn)
  meas tran i_rise1 when i_diff=0 rise=1 td=1.6n
  meas tran i_rise2 when i_diff=0 rise=2 td=1.6n
  meas tran i_fall1 when i_diff=0 fall=1 td=1.6n
  meas tran i_fall2 when i_diff=0 fall=2 td=1.6n
  meas tran q_rise1 when q_diff=0 rise=1 td=i_rise1
  meas tran q_rise2 when q_diff=0 rise=1 td=i_rise2
  meas tran q_fall1 when q_diff=0 fall=1 td=i_fall1
  meas tran q_fall2 when q_diff=0 fall=1 td=i_fall2
  meas tran a_rise1 when a_diff=0 rise=1 td=1.6n
  meas tran a_rise2 when a_diff=0 rise=2 td=1.6n
  meas tran a_fall1 when a_diff=0 fall=1 td=1.6n
  meas tran a_fall2 when a_diff=0 fall=2 td=1.6n
  meas tran b_rise1 when b_diff=0 rise=1 td=a_rise1
  meas tran b_rise2 when b_diff=0 rise=1 td=a_rise2
  meas tran b_fall1 when b_diff=0 fall=1 td=a_fall1
  meas tran b_fall2 when b_diff=0 fall=1 td=a_fall2
  let lag = (q_rise1 - i_rise1) + (q_rise2 - i_rise2) + (q_fall1 - i_fall1) + (q_fall2 - i_fall2)
  let skew_deg = 360*lag/(4*carrier) - 90
  let lag = (b_rise1 - a_rise1) + (b_rise2 - a_rise2) + (b_fall1 - a_fall1) + (b_fall2 - a_fall2)
  let pair_skew_deg = 360*lag/(4*carrier) - 90

  meas tran ip_max max v(xdut.ip) from=1.6n to=2.8n
  meas tran ip_min min v(xdut.ip) from=1.6n to=2.8n
  meas tran in_max max v(xdut.in) from=1.6n to=2.8n
  meas tran in_min min v(xdut.in) from=1.6n to=2.8n
  meas tran qp_max max v(xdut.qp) from=1.6n to=2.8n
  meas tran qp_min min v(xdut.qp) from=1.6n to=2.8n
  meas tran qn_max max v(xdut.qn) from=1.6n to=2.8n
  meas tran qn_min min v(xdut.qn) from=1.6n to=2.8n
  meas tran ap_max max v(xdut.ap) from=1.6n to=2.8n
  meas tran ap_min min v(xdut.ap) from=1.6n to=2.8n
  let ip_swing = ip_max - ip_min
  let in_swing = in_max - in_min
  let qp_swing = qp_max - qp_min
  let qn_swing = qn_max - qn_min
  let ap_swing = ap_max - ap_min
  print code_value skew_deg pair_skew_deg ip_swing in_swing qp_swing qn_swing ap_swing
  if abs(skew_deg) > 20
    echo "ERROR: no quadrature at trim $code, the divider does not divide"
    quit 1
  end
  set skew_$code = "$&skew_deg"
  set pair_skew_$code = "$&pair_skew_deg"
  wrdata short_{$code}.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn)
end
let skew_trim3_deg = $skew_3
let skew_trim4_deg = $skew_4
let untrimmed_deg = (skew_trim3_deg + skew_trim4_deg)/2
let pair_untrimmed_deg = ($pair_skew_3 + $pair_skew_4)/2
print skew_trim3_deg skew_trim4_deg untrimmed_deg pair_untrimmed_deg

* ----------------------------------------------------------------------------
* Divider state through 32 sign flips at trim code 3
* ----------------------------------------------------------------------------
* qp - qn is sampled every 200 ps from 200 ps on and must show at least
* 50 mV of the expected sign. The 200 ps output step of tran places the
* linearized points exactly on those samples.
alter vtrim0 dc = $&vdd_level
alter vtrim1 dc = $&vdd_level
alter vtrim2 dc = 0
tran 200p 130.6n 0 4p
wrdata flips.txt v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn) v(sign_i) v(sign_q) v(out)
linearize v(xdut.qp) v(xdut.qn)
let state = v(xdut.qp) - v(xdut.qn)
let samples_checked = length(state) - 1
let position = vector(samples_checked)
let expected = 1 - 2*(position - 2*floor(position/2))
let held = state[1,samples_checked]*expected
let weakest_state_v = vecmin(held)
print samples_checked weakest_state_v
if weakest_state_v < 0.05
  let index = 0
  while held[index] >= 0.05
    let index = index + 1
  end
  let wrong_ns = 0.2*(index + 1)
  let wrong_mv = 1e3*held[index]
  echo "ERROR: divider state wrong at $&wrong_ns ns, Q holds $&wrong_mv mV of the expected sign"
  quit 1
end
echo "divider state held at all $&samples_checked samples"
quit
.endc
.end
