interp_chk : selector, interpolator and buffer at one code
* ---------------------------------------------------------------------------
* interp_chk.sp : harmonics at the summing node and the first limiter
* ---------------------------------------------------------------------------
.param count=16 sign_i=0 sign_q=0
.param period=400p edge=30p swing=0.3 rsource=250
.csparam count={count}
.option method=gear reltol=1e-4
.include $ROOT/build/xschem/ingrot_sel.sub
.include $ROOT/build/xschem/ingrot_interp.sub
.include $ROOT/build/xschem/ingrot_buf.sub

* ---------------------------------------------------------------------------
* Supply, bias and signs
* ---------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vss    vss    0  0
iunit  vdd    ib 62.5u
vsi    sign_i 0  {sign_i*vdd}
vsq    sign_q 0  {sign_q*vdd}

* ---------------------------------------------------------------------------
* Divider outputs, Q a quarter period behind I
* ---------------------------------------------------------------------------
vip  sip 0 pulse({vdd}       {vdd-swing} {period/2}   {edge} {edge} {period/2-edge} {period})
vin  sin 0 pulse({vdd-swing} {vdd}       {period/2}   {edge} {edge} {period/2-edge} {period})
vqp  sqp 0 pulse({vdd}       {vdd-swing} {3*period/4} {edge} {edge} {period/2-edge} {period})
vqn  sqn 0 pulse({vdd-swing} {vdd}       {3*period/4} {edge} {edge} {period/2-edge} {period})
rip  sip ip {rsource}
rin  sin in {rsource}
rqp  sqp qp {rsource}
rqn  sqn qn {rsource}

* ---------------------------------------------------------------------------
* Thermometer lines
* ---------------------------------------------------------------------------
vt0  t0  0 {count >  0 ? vdd : 0}
vt1  t1  0 {count >  1 ? vdd : 0}
vt2  t2  0 {count >  2 ? vdd : 0}
vt3  t3  0 {count >  3 ? vdd : 0}
vt4  t4  0 {count >  4 ? vdd : 0}
vt5  t5  0 {count >  5 ? vdd : 0}
vt6  t6  0 {count >  6 ? vdd : 0}
vt7  t7  0 {count >  7 ? vdd : 0}
vt8  t8  0 {count >  8 ? vdd : 0}
vt9  t9  0 {count >  9 ? vdd : 0}
vt10 t10 0 {count > 10 ? vdd : 0}
vt11 t11 0 {count > 11 ? vdd : 0}
vt12 t12 0 {count > 12 ? vdd : 0}
vt13 t13 0 {count > 13 ? vdd : 0}
vt14 t14 0 {count > 14 ? vdd : 0}
vt15 t15 0 {count > 15 ? vdd : 0}
vt16 t16 0 {count > 16 ? vdd : 0}
vt17 t17 0 {count > 17 ? vdd : 0}
vt18 t18 0 {count > 18 ? vdd : 0}
vt19 t19 0 {count > 19 ? vdd : 0}
vt20 t20 0 {count > 20 ? vdd : 0}
vt21 t21 0 {count > 21 ? vdd : 0}
vt22 t22 0 {count > 22 ? vdd : 0}
vt23 t23 0 {count > 23 ? vdd : 0}
vt24 t24 0 {count > 24 ? vdd : 0}
vt25 t25 0 {count > 25 ? vdd : 0}
vt26 t26 0 {count > 26 ? vdd : 0}
vt27 t27 0 {count > 27 ? vdd : 0}
vt28 t28 0 {count > 28 ? vdd : 0}
vt29 t29 0 {count > 29 ? vdd : 0}
vt30 t30 0 {count > 30 ? vdd : 0}
vt31 t31 0 {count > 31 ? vdd : 0}
vt32 t32 0 {count > 32 ? vdd : 0}
vt33 t33 0 {count > 33 ? vdd : 0}
vt34 t34 0 {count > 34 ? vdd : 0}
vt35 t35 0 {count > 35 ? vdd : 0}
vt36 t36 0 {count > 36 ? vdd : 0}
vt37 t37 0 {count > 37 ? vdd : 0}
vt38 t38 0 {count > 38 ? vdd : 0}
vt39 t39 0 {count > 39 ? vdd : 0}
vt40 t40 0 {count > 40 ? vdd : 0}
vt41 t41 0 {count > 41 ? vdd : 0}
vt42 t42 0 {count > 42 ? vdd : 0}
vt43 t43 0 {count > 43 ? vdd : 0}
vt44 t44 0 {count > 44 ? vdd : 0}
vt45 t45 0 {count > 45 ? vdd : 0}
vt46 t46 0 {count > 46 ? vdd : 0}
vt47 t47 0 {count > 47 ? vdd : 0}
vt48 t48 0 {count > 48 ? vdd : 0}
vt49 t49 0 {count > 49 ? vdd : 0}
vt50 t50 0 {count > 50 ? vdd : 0}
vt51 t51 0 {count > 51 ? vdd : 0}
vt52 t52 0 {count > 52 ? vdd : 0}
vt53 t53 0 {count > 53 ? vdd : 0}
vt54 t54 0 {count > 54 ? vdd : 0}
vt55 t55 0 {count > 55 ? vdd : 0}
vt56 t56 0 {count > 56 ? vdd : 0}
vt57 t57 0 {count > 57 ? vdd : 0}
vt58 t58 0 {count > 58 ? vdd : 0}
vt59 t59 0 {count > 59 ? vdd : 0}
vt60 t60 0 {count > 60 ? vdd : 0}
vt61 t61 0 {count > 61 ? vdd : 0}
vt62 t62 0 {count > 62 ? vdd : 0}
vt63 t63 0 {count > 63 ? vdd : 0}

* ---------------------------------------------------------------------------
* Blocks and buffer input load
* ---------------------------------------------------------------------------
xsel  vdd vss ip in qp qn sign_i sign_q ap an bp bn ingrot_sel
xint  vdd vss ap an bp bn ib outp outn
+ t0  t1  t2  t3  t4  t5  t6  t7  t8  t9  t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ ingrot_interp
ibuf  vdd ibb 40u
xbuf  vdd vss outp outn ibb out ingrot_buf
cout  out 0 50f

.save v(sip) v(sin) v(outp) v(outn) v(xbuf.gp) v(xbuf.gn) v(ib) v(xint.sa) v(xint.sb) v(xint.tail0) v(xint.tail63)
.save @n.xint.xma1.nsg13_lv_nmos[ids] @n.xint.xma2.nsg13_lv_nmos[ids]
.save @n.xint.xmb1.nsg13_lv_nmos[ids] @n.xint.xmb2.nsg13_lv_nmos[ids]

.control
tran 1p 3.6n 0 2p

* ---------------------------------------------------------------------------
* Fundamental and third harmonic over whole periods
* ---------------------------------------------------------------------------
let span  = 2n
let wt    = 2*pi*2.5e9*time
let sum   = v(outp) - v(outn)
let input = v(sip) - v(sin)
let pair_a = @n.xint.xma1.nsg13_lv_nmos[ids] - @n.xint.xma2.nsg13_lv_nmos[ids]
let pair_b = @n.xint.xmb1.nsg13_lv_nmos[ids] - @n.xint.xmb2.nsg13_lv_nmos[ids]
let total_a = @n.xint.xma1.nsg13_lv_nmos[ids] + @n.xint.xma2.nsg13_lv_nmos[ids]
let total_b = @n.xint.xmb1.nsg13_lv_nmos[ids] + @n.xint.xmb2.nsg13_lv_nmos[ids]
let common = (v(outp) + v(outn))/2
let limiter = v(xbuf.gp) - v(xbuf.gn)
let prod = limiter*cos(wt)
meas tran lim_c1 integ prod from=1.6n to=3.6n
let prod = limiter*sin(wt)
meas tran lim_s1 integ prod from=1.6n to=3.6n
let prod = limiter*cos(3*wt)
meas tran lim_c3 integ prod from=1.6n to=3.6n
let prod = limiter*sin(3*wt)
meas tran lim_s3 integ prod from=1.6n to=3.6n
let prod = sum*cos(wt)
meas tran sum_c1 integ prod from=1.6n to=3.6n
let prod = sum*sin(wt)
meas tran sum_s1 integ prod from=1.6n to=3.6n
let prod = sum*cos(3*wt)
meas tran sum_c3 integ prod from=1.6n to=3.6n
let prod = sum*sin(3*wt)
meas tran sum_s3 integ prod from=1.6n to=3.6n
let prod = input*cos(wt)
meas tran in_c1 integ prod from=1.6n to=3.6n
let prod = input*sin(wt)
meas tran in_s1 integ prod from=1.6n to=3.6n
let prod = pair_a*cos(wt)
meas tran a_c1 integ prod from=1.6n to=3.6n
let prod = pair_a*sin(wt)
meas tran a_s1 integ prod from=1.6n to=3.6n
let prod = pair_a*cos(3*wt)
meas tran a_c3 integ prod from=1.6n to=3.6n
let prod = pair_a*sin(3*wt)
meas tran a_s3 integ prod from=1.6n to=3.6n
let prod = pair_b*cos(wt)
meas tran b_c1 integ prod from=1.6n to=3.6n
let prod = pair_b*sin(wt)
meas tran b_s1 integ prod from=1.6n to=3.6n
let prod = pair_b*cos(3*wt)
meas tran b_c3 integ prod from=1.6n to=3.6n
let prod = pair_b*sin(3*wt)
meas tran b_s3 integ prod from=1.6n to=3.6n
meas tran pair_a_ua avg total_a from=1.6n to=3.6n
meas tran pair_b_ua avg total_b from=1.6n to=3.6n
meas tran common_mode avg common from=1.6n to=3.6n
meas tran sum_max max v(outp) from=1.6n to=3.6n
meas tran sum_min min v(outp) from=1.6n to=3.6n

* Stack operating points, read at ss_cold for headroom
meas tran ib_op       find v(ib)          at=0
meas tran out_op      find v(outp)        at=0
meas tran source_a_op find v(xint.sa)     at=0
meas tran source_b_op find v(xint.sb)     at=0
meas tran tail0_op    find v(xint.tail0)  at=0
meas tran tail63_op   find v(xint.tail63) at=0
meas tran source_a_min min v(xint.sa)     from=1.6n to=3.6n
meas tran source_b_min min v(xint.sb)     from=1.6n to=3.6n
meas tran tail0_min   min v(xint.tail0)  from=1.6n to=3.6n
meas tran tail63_min  min v(xint.tail63) from=1.6n to=3.6n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
let sum_h1 = 2/span*sqrt(sum_c1^2 + sum_s1^2)
let sum_h3 = 2/span*sqrt(sum_c3^2 + sum_s3^2)
let third_pct = 100*sum_h3/sum_h1
let sum_third_pct = third_pct
let limiter_third_pct = 100*sqrt(lim_c3^2 + lim_s3^2)/sqrt(lim_c1^2 + lim_s1^2)
print sum_third_pct limiter_third_pct
let lag = 180/pi*(ph(sum_c1 + j(sum_s1)) - ph(in_c1 + j(in_s1)))
let phase_deg = lag - 360*floor(lag/360 + 0.5)
let law_deg = 180/pi*ph(64 - count + j(count))
let pair_a_h1_ua = 1e6*2/span*sqrt(a_c1^2 + a_s1^2)
let pair_b_h1_ua = 1e6*2/span*sqrt(b_c1^2 + b_s1^2)
let pair_a_lag = 180/pi*(ph(a_c1 + j(a_s1)) - ph(in_c1 + j(in_s1)))
let pair_b_lag = 180/pi*(ph(b_c1 + j(b_s1)) - ph(in_c1 + j(in_s1)))
let pair_a_phase_deg = pair_a_lag - 360*floor(pair_a_lag/360 + 0.5)
let pair_b_phase_deg = pair_b_lag - 360*floor(pair_b_lag/360 + 0.5)
let pair_a_third_pct = 100*sqrt(a_c3^2 + a_s3^2)/sqrt(a_c1^2 + a_s1^2 + 1e-30)
let pair_b_third_pct = 100*sqrt(b_c3^2 + b_s3^2)/sqrt(b_c1^2 + b_s1^2 + 1e-30)
let pair_a_ua = 1e6*pair_a_ua
let pair_b_ua = 1e6*pair_b_ua
let swing_se = sum_max - sum_min
* An empty pair is divided by one unit, so its leakage reads as a fraction of a unit.
let units_a = 64 - count + (count eq 64)
let units_b = count + (count eq 0)
let pair_a_ratio = pair_a_ua/(units_a*15.625)
let pair_b_ratio = pair_b_ua/(units_b*15.625)
let pair_a_h1_unit_ua = pair_a_h1_ua/units_a
let pair_b_h1_unit_ua = pair_b_h1_ua/units_b
print sum_h1 sum_h3 third_pct phase_deg
print pair_a_ua pair_b_ua pair_a_h1_ua pair_b_h1_ua pair_a_third_pct pair_b_third_pct
print pair_a_phase_deg pair_b_phase_deg law_deg
print pair_a_ratio pair_b_ratio pair_a_h1_unit_ua pair_b_h1_unit_ua
print common_mode swing_se sum_max sum_min
.endc
.end
