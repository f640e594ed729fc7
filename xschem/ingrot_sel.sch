v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ingrot_sel.sch : quadrant sign crossing switches} -600 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=ip}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=in}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=qp}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=qn}
C {ipin.sym} -600 -60 0 0 {name=p7 lab=sign_i}
C {ipin.sym} -600 -20 0 0 {name=p8 lab=sign_q}
C {opin.sym} -600 20 0 0 {name=p9 lab=ap}
C {opin.sym} -600 60 0 0 {name=p10 lab=an}
C {opin.sym} -600 100 0 0 {name=p11 lab=bp}
C {opin.sym} -600 140 0 0 {name=p12 lab=bn}
T {Sign I: break-before-make drive} -100 -50 0 0 0.2 0.2 {}
C {xschem/sym/pmos4.sym} 0 100 0 0 {name=MPI1 l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 2 0 {name=l13 sig_type=std_logic lab=sign_i_b}
C {lab_pin.sym} -20 100 0 0 {name=l14 sig_type=std_logic lab=sign_i}
C {lab_pin.sym} 20 130 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 100 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {xschem/sym/nmos4.sym} 0 300 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l17 sig_type=std_logic lab=sign_i_b}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=sign_i}
C {lab_pin.sym} 20 330 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 2 0 {name=l20 sig_type=std_logic lab=vss}
C {xschem/sym/pmos4.sym} 200 100 0 0 {name=MPI2 l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 2 0 {name=l21 sig_type=std_logic lab=sign_i_buf}
C {lab_pin.sym} 180 100 0 0 {name=l22 sig_type=std_logic lab=sign_i_b}
C {lab_pin.sym} 220 130 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 100 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {xschem/sym/nmos4.sym} 200 300 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 2 0 {name=l25 sig_type=std_logic lab=sign_i_buf}
C {lab_pin.sym} 180 300 0 0 {name=l26 sig_type=std_logic lab=sign_i_b}
C {lab_pin.sym} 220 330 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 2 0 {name=l28 sig_type=std_logic lab=vss}
C {xschem/sym/pmos4.sym} 450 100 0 0 {name=MPAIX l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 70 2 0 {name=l29 sig_type=std_logic lab=cross_i_n}
C {lab_pin.sym} 430 100 0 0 {name=l30 sig_type=std_logic lab=sign_i_buf}
C {lab_pin.sym} 470 130 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 100 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {xschem/sym/pmos4.sym} 600 100 0 0 {name=MPBIX l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 2 0 {name=l33 sig_type=std_logic lab=cross_i_n}
C {lab_pin.sym} 580 100 0 0 {name=l34 sig_type=std_logic lab=straight_i_n}
C {lab_pin.sym} 620 130 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 100 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {xschem/sym/nmos4.sym} 450 300 0 0 {name=MNAIX l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 270 2 0 {name=l37 sig_type=std_logic lab=cross_i_n}
C {lab_pin.sym} 430 300 0 0 {name=l38 sig_type=std_logic lab=sign_i_buf}
C {lab_pin.sym} 470 330 2 0 {name=l39 sig_type=std_logic lab=cross_i_n_mid}
C {lab_pin.sym} 470 300 2 0 {name=l40 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 450 500 0 0 {name=MNBIX l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 470 2 0 {name=l41 sig_type=std_logic lab=cross_i_n_mid}
C {lab_pin.sym} 430 500 0 0 {name=l42 sig_type=std_logic lab=straight_i_n}
C {lab_pin.sym} 470 530 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 500 2 0 {name=l44 sig_type=std_logic lab=vss}
C {xschem/sym/pmos4.sym} 850 100 0 0 {name=MPAIS l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 70 2 0 {name=l45 sig_type=std_logic lab=straight_i_n}
C {lab_pin.sym} 830 100 0 0 {name=l46 sig_type=std_logic lab=sign_i_b}
C {lab_pin.sym} 870 130 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 870 100 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {xschem/sym/pmos4.sym} 1000 100 0 0 {name=MPBIS l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 2 0 {name=l49 sig_type=std_logic lab=straight_i_n}
C {lab_pin.sym} 980 100 0 0 {name=l50 sig_type=std_logic lab=cross_i_n}
C {lab_pin.sym} 1020 130 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 100 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {xschem/sym/nmos4.sym} 850 300 0 0 {name=MNAIS l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 270 2 0 {name=l53 sig_type=std_logic lab=straight_i_n}
C {lab_pin.sym} 830 300 0 0 {name=l54 sig_type=std_logic lab=sign_i_b}
C {lab_pin.sym} 870 330 2 0 {name=l55 sig_type=std_logic lab=straight_i_n_mid}
C {lab_pin.sym} 870 300 2 0 {name=l56 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 850 500 0 0 {name=MNBIS l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 470 2 0 {name=l57 sig_type=std_logic lab=straight_i_n_mid}
C {lab_pin.sym} 830 500 0 0 {name=l58 sig_type=std_logic lab=cross_i_n}
C {lab_pin.sym} 870 530 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 500 2 0 {name=l60 sig_type=std_logic lab=vss}
C {xschem/sym/pmos4.sym} 1350 200 0 0 {name=MS1I l=0.13u w=6.0u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 170 2 0 {name=l61 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1330 200 0 0 {name=l62 sig_type=std_logic lab=straight_i_n}
C {lab_pin.sym} 1370 230 2 0 {name=l63 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1370 200 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {xschem/sym/pmos4.sym} 1600 200 0 0 {name=MS2I l=0.13u w=6.0u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 2 0 {name=l65 sig_type=std_logic lab=an}
C {lab_pin.sym} 1580 200 0 0 {name=l66 sig_type=std_logic lab=straight_i_n}
C {lab_pin.sym} 1620 230 2 0 {name=l67 sig_type=std_logic lab=in}
C {lab_pin.sym} 1620 200 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {xschem/sym/pmos4.sym} 1850 200 0 0 {name=MX1I l=0.13u w=6.0u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 170 2 0 {name=l69 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1830 200 0 0 {name=l70 sig_type=std_logic lab=cross_i_n}
C {lab_pin.sym} 1870 230 2 0 {name=l71 sig_type=std_logic lab=in}
C {lab_pin.sym} 1870 200 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {xschem/sym/pmos4.sym} 2100 200 0 0 {name=MX2I l=0.13u w=6.0u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 2 0 {name=l73 sig_type=std_logic lab=an}
C {lab_pin.sym} 2080 200 0 0 {name=l74 sig_type=std_logic lab=cross_i_n}
C {lab_pin.sym} 2120 230 2 0 {name=l75 sig_type=std_logic lab=ip}
C {lab_pin.sym} 2120 200 2 0 {name=l76 sig_type=std_logic lab=vdd}
T {Sign Q: break-before-make drive} -100 850 0 0 0.2 0.2 {}
C {xschem/sym/pmos4.sym} 0 1000 0 0 {name=MPQ1 l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 2 0 {name=l77 sig_type=std_logic lab=sign_q_b}
C {lab_pin.sym} -20 1000 0 0 {name=l78 sig_type=std_logic lab=sign_q}
C {lab_pin.sym} 20 1030 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {xschem/sym/nmos4.sym} 0 1200 0 0 {name=MNQ1 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 2 0 {name=l81 sig_type=std_logic lab=sign_q_b}
C {lab_pin.sym} -20 1200 0 0 {name=l82 sig_type=std_logic lab=sign_q}
C {lab_pin.sym} 20 1230 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 2 0 {name=l84 sig_type=std_logic lab=vss}
C {xschem/sym/pmos4.sym} 200 1000 0 0 {name=MPQ2 l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 2 0 {name=l85 sig_type=std_logic lab=sign_q_buf}
C {lab_pin.sym} 180 1000 0 0 {name=l86 sig_type=std_logic lab=sign_q_b}
C {lab_pin.sym} 220 1030 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1000 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {xschem/sym/nmos4.sym} 200 1200 0 0 {name=MNQ2 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 2 0 {name=l89 sig_type=std_logic lab=sign_q_buf}
C {lab_pin.sym} 180 1200 0 0 {name=l90 sig_type=std_logic lab=sign_q_b}
C {lab_pin.sym} 220 1230 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1200 2 0 {name=l92 sig_type=std_logic lab=vss}
C {xschem/sym/pmos4.sym} 450 1000 0 0 {name=MPAQX l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 970 2 0 {name=l93 sig_type=std_logic lab=cross_q_n}
C {lab_pin.sym} 430 1000 0 0 {name=l94 sig_type=std_logic lab=sign_q_buf}
C {lab_pin.sym} 470 1030 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 1000 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {xschem/sym/pmos4.sym} 600 1000 0 0 {name=MPBQX l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 2 0 {name=l97 sig_type=std_logic lab=cross_q_n}
C {lab_pin.sym} 580 1000 0 0 {name=l98 sig_type=std_logic lab=straight_q_n}
C {lab_pin.sym} 620 1030 2 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1000 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {xschem/sym/nmos4.sym} 450 1200 0 0 {name=MNAQX l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1170 2 0 {name=l101 sig_type=std_logic lab=cross_q_n}
C {lab_pin.sym} 430 1200 0 0 {name=l102 sig_type=std_logic lab=sign_q_buf}
C {lab_pin.sym} 470 1230 2 0 {name=l103 sig_type=std_logic lab=cross_q_n_mid}
C {lab_pin.sym} 470 1200 2 0 {name=l104 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 450 1400 0 0 {name=MNBQX l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1370 2 0 {name=l105 sig_type=std_logic lab=cross_q_n_mid}
C {lab_pin.sym} 430 1400 0 0 {name=l106 sig_type=std_logic lab=straight_q_n}
C {lab_pin.sym} 470 1430 2 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 1400 2 0 {name=l108 sig_type=std_logic lab=vss}
C {xschem/sym/pmos4.sym} 850 1000 0 0 {name=MPAQS l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 970 2 0 {name=l109 sig_type=std_logic lab=straight_q_n}
C {lab_pin.sym} 830 1000 0 0 {name=l110 sig_type=std_logic lab=sign_q_b}
C {lab_pin.sym} 870 1030 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 870 1000 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {xschem/sym/pmos4.sym} 1000 1000 0 0 {name=MPBQS l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 2 0 {name=l113 sig_type=std_logic lab=straight_q_n}
C {lab_pin.sym} 980 1000 0 0 {name=l114 sig_type=std_logic lab=cross_q_n}
C {lab_pin.sym} 1020 1030 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1000 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {xschem/sym/nmos4.sym} 850 1200 0 0 {name=MNAQS l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1170 2 0 {name=l117 sig_type=std_logic lab=straight_q_n}
C {lab_pin.sym} 830 1200 0 0 {name=l118 sig_type=std_logic lab=sign_q_b}
C {lab_pin.sym} 870 1230 2 0 {name=l119 sig_type=std_logic lab=straight_q_n_mid}
C {lab_pin.sym} 870 1200 2 0 {name=l120 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 850 1400 0 0 {name=MNBQS l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1370 2 0 {name=l121 sig_type=std_logic lab=straight_q_n_mid}
C {lab_pin.sym} 830 1400 0 0 {name=l122 sig_type=std_logic lab=cross_q_n}
C {lab_pin.sym} 870 1430 2 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 1400 2 0 {name=l124 sig_type=std_logic lab=vss}
C {xschem/sym/pmos4.sym} 1350 1100 0 0 {name=MS1Q l=0.13u w=6.0u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1070 2 0 {name=l125 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1330 1100 0 0 {name=l126 sig_type=std_logic lab=straight_q_n}
C {lab_pin.sym} 1370 1130 2 0 {name=l127 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1370 1100 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {xschem/sym/pmos4.sym} 1600 1100 0 0 {name=MS2Q l=0.13u w=6.0u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 2 0 {name=l129 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1580 1100 0 0 {name=l130 sig_type=std_logic lab=straight_q_n}
C {lab_pin.sym} 1620 1130 2 0 {name=l131 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1620 1100 2 0 {name=l132 sig_type=std_logic lab=vdd}
C {xschem/sym/pmos4.sym} 1850 1100 0 0 {name=MX1Q l=0.13u w=6.0u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 1070 2 0 {name=l133 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1830 1100 0 0 {name=l134 sig_type=std_logic lab=cross_q_n}
C {lab_pin.sym} 1870 1130 2 0 {name=l135 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1870 1100 2 0 {name=l136 sig_type=std_logic lab=vdd}
C {xschem/sym/pmos4.sym} 2100 1100 0 0 {name=MX2Q l=0.13u w=6.0u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 2 0 {name=l137 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2080 1100 0 0 {name=l138 sig_type=std_logic lab=cross_q_n}
C {lab_pin.sym} 2120 1130 2 0 {name=l139 sig_type=std_logic lab=qp}
C {lab_pin.sym} 2120 1100 2 0 {name=l140 sig_type=std_logic lab=vdd}
T {6 um PMOS, about 1 kohm on at ss_cold against the pair gate.\nStraight and crossed switches are identical, so both paths see the same load.} 1350 -60 0 0 0.2 0.2 {}
T {Cross-coupled NANDs. The closing gate waits for the opening one,\nso the divider outputs are never shorted during a flip.} 450 -60 0 0 0.2 0.2 {}
T {Small inverters. The sign line sees one gate only.} 0 -60 0 0 0.2 0.2 {}
