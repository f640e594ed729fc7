ingrot_div2 trim testbench
* ----------------------------------------------------------------------------
* div2_trim.sp : quadrature skew against the trim code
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
* Register lines, 32 units on each pair and both signs low
* ----------------------------------------------------------------------------
vsign_i sign_i  0   0
vsign_q sign_q  0   0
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

.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn)

.control
let carrier = 400e-12
let skews = vector(8)
let pair_skews = vector(8)

* ----------------------------------------------------------------------------
* Skew at every trim code
* ----------------------------------------------------------------------------
* Skew is the lag of Q behind I less 90 degrees, from two rising and two
* falling differential crossings. Trap with a 4 ps maximum step gave the skew
* of every code within 0.01 degree of gear with a 1 ps step at tt.
foreach code 0 1 2 3 4 5 6 7
  let level0 = vdd_level*($code - 2*floor($code/2))
  let level1 = vdd_level*(floor($code/2) - 2*floor($code/4))
  let level2 = vdd_level*floor($code/4)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  tran 1p 2.9n 0 4p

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
  if abs(skew_deg) > 20
    echo "ERROR: no quadrature at trim $code, the divider does not divide"
    quit 1
  end
  meas tran ip_high max v(xdut.ip) from=2.1n to=2.9n
  meas tran ip_low min v(xdut.ip) from=2.1n to=2.9n
  let swing = ip_high - ip_low
  echo "skew_$code = $&skew_deg"
  echo "swing_$code = $&swing"
  set skew_$code = "$&skew_deg"
  set pair_skew_$code = "$&pair_skew_deg"
end

* ----------------------------------------------------------------------------
* Steps and monotonicity
* ----------------------------------------------------------------------------
let skews[0] = $skew_0
let skews[1] = $skew_1
let skews[2] = $skew_2
let skews[3] = $skew_3
let skews[4] = $skew_4
let skews[5] = $skew_5
let skews[6] = $skew_6
let skews[7] = $skew_7
let pair_skews[0] = $pair_skew_0
let pair_skews[1] = $pair_skew_1
let pair_skews[2] = $pair_skew_2
let pair_skews[3] = $pair_skew_3
let pair_skews[4] = $pair_skew_4
let pair_skews[5] = $pair_skew_5
let pair_skews[6] = $pair_skew_6
let pair_skews[7] = $pair_skew_7
let steps = skews[1,7] - skews[0,6]
let step_mean_deg = (skews[7] - skews[0])/7
let step_min_deg = vecmin(steps)
let step_max_deg = vecmax(steps)
let untrimmed_deg = (skews[3] + skews[4])/2
let pair_untrimmed_deg = (pair_skews[3] + pair_skews[4])/2
print skews pair_skews steps
print step_mean_deg step_min_deg step_max_deg untrimmed_deg pair_untrimmed_deg
if step_min_deg <= 0
  echo "ERROR: trim not monotonic"
  quit 1
end
quit
.endc
.end
