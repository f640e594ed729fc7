interp_pole : summing-node impedance and pole
* ---------------------------------------------------------------------------
* interp_pole.sp : summing-node impedance and pole
* ---------------------------------------------------------------------------
.param count=32 swing=0.3
.option method=gear reltol=1e-4
.include $ROOT/build/xschem/ingrot_interp.sub

* ---------------------------------------------------------------------------
* Supply, bias and static inputs
* ---------------------------------------------------------------------------
vdd    vdd 0  {vdd}
vss    vss 0  0
iunit  vdd ib 62.5u
vap    ap  0  {vdd}
van    an  0  {vdd-swing}
vbp    bp  0  {vdd}
vbn    bn  0  {vdd-swing}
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
* Block, buffer input load and test current
* ---------------------------------------------------------------------------
xint  vdd vss ap an bp bn ib outp outn
+ t0  t1  t2  t3  t4  t5  t6  t7  t8  t9  t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ ingrot_interp
cinp  outp 0 20f
cinn  outn 0 20f
itest outn outp dc 0 ac 1

.control
ac dec 50 100meg 100g
let z = v(outp) - v(outn)
let zmag = mag(z)
meas ac z_dc_ohm find zmag at=100meg
let corner = z_dc_ohm/sqrt(2)
meas ac f_pole when zmag=corner
let pole_ps = 1e12/(2*pi*f_pole)
let c_node_ff = 1e15*pole_ps*1e-12/(z_dc_ohm/2)
print z_dc_ohm f_pole pole_ps c_node_ff
.endc
.end
