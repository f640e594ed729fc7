v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ingrot_interp.sch : current-steering I/Q interpolator} -1400 -2150 0 0 0.5 0.5 {}
C {iopin.sym} -1400 -2000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 -1970 0 0 {name=p2 lab=vss}
C {ipin.sym} -1400 -1940 0 0 {name=p3 lab=ap}
C {ipin.sym} -1400 -1910 0 0 {name=p4 lab=an}
C {ipin.sym} -1400 -1880 0 0 {name=p5 lab=bp}
C {ipin.sym} -1400 -1850 0 0 {name=p6 lab=bn}
C {ipin.sym} -1400 -1820 0 0 {name=p7 lab=ib}
C {ipin.sym} -1400 -1790 0 0 {name=p8 lab=ib_drv}
C {opin.sym} -1400 -1760 0 0 {name=p9 lab=outp}
C {opin.sym} -1400 -1730 0 0 {name=p10 lab=outn}
C {ipin.sym} -1400 -1700 0 0 {name=p11 lab=t0}
C {ipin.sym} -1400 -1670 0 0 {name=p12 lab=t1}
C {ipin.sym} -1400 -1640 0 0 {name=p13 lab=t2}
C {ipin.sym} -1400 -1610 0 0 {name=p14 lab=t3}
C {ipin.sym} -1400 -1580 0 0 {name=p15 lab=t4}
C {ipin.sym} -1400 -1550 0 0 {name=p16 lab=t5}
C {ipin.sym} -1400 -1520 0 0 {name=p17 lab=t6}
C {ipin.sym} -1400 -1490 0 0 {name=p18 lab=t7}
C {ipin.sym} -1400 -1460 0 0 {name=p19 lab=t8}
C {ipin.sym} -1400 -1430 0 0 {name=p20 lab=t9}
C {ipin.sym} -1400 -1400 0 0 {name=p21 lab=t10}
C {ipin.sym} -1400 -1370 0 0 {name=p22 lab=t11}
C {ipin.sym} -1400 -1340 0 0 {name=p23 lab=t12}
C {ipin.sym} -1400 -1310 0 0 {name=p24 lab=t13}
C {ipin.sym} -1400 -1280 0 0 {name=p25 lab=t14}
C {ipin.sym} -1400 -1250 0 0 {name=p26 lab=t15}
C {ipin.sym} -1400 -1220 0 0 {name=p27 lab=t16}
C {ipin.sym} -1400 -1190 0 0 {name=p28 lab=t17}
C {ipin.sym} -1400 -1160 0 0 {name=p29 lab=t18}
C {ipin.sym} -1400 -1130 0 0 {name=p30 lab=t19}
C {ipin.sym} -1400 -1100 0 0 {name=p31 lab=t20}
C {ipin.sym} -1400 -1070 0 0 {name=p32 lab=t21}
C {ipin.sym} -1400 -1040 0 0 {name=p33 lab=t22}
C {ipin.sym} -1400 -1010 0 0 {name=p34 lab=t23}
C {ipin.sym} -1400 -980 0 0 {name=p35 lab=t24}
C {ipin.sym} -1270 -2000 0 0 {name=p36 lab=t25}
C {ipin.sym} -1270 -1970 0 0 {name=p37 lab=t26}
C {ipin.sym} -1270 -1940 0 0 {name=p38 lab=t27}
C {ipin.sym} -1270 -1910 0 0 {name=p39 lab=t28}
C {ipin.sym} -1270 -1880 0 0 {name=p40 lab=t29}
C {ipin.sym} -1270 -1850 0 0 {name=p41 lab=t30}
C {ipin.sym} -1270 -1820 0 0 {name=p42 lab=t31}
C {ipin.sym} -1270 -1790 0 0 {name=p43 lab=t32}
C {ipin.sym} -1270 -1760 0 0 {name=p44 lab=t33}
C {ipin.sym} -1270 -1730 0 0 {name=p45 lab=t34}
C {ipin.sym} -1270 -1700 0 0 {name=p46 lab=t35}
C {ipin.sym} -1270 -1670 0 0 {name=p47 lab=t36}
C {ipin.sym} -1270 -1640 0 0 {name=p48 lab=t37}
C {ipin.sym} -1270 -1610 0 0 {name=p49 lab=t38}
C {ipin.sym} -1270 -1580 0 0 {name=p50 lab=t39}
C {ipin.sym} -1270 -1550 0 0 {name=p51 lab=t40}
C {ipin.sym} -1270 -1520 0 0 {name=p52 lab=t41}
C {ipin.sym} -1270 -1490 0 0 {name=p53 lab=t42}
C {ipin.sym} -1270 -1460 0 0 {name=p54 lab=t43}
C {ipin.sym} -1270 -1430 0 0 {name=p55 lab=t44}
C {ipin.sym} -1270 -1400 0 0 {name=p56 lab=t45}
C {ipin.sym} -1270 -1370 0 0 {name=p57 lab=t46}
C {ipin.sym} -1270 -1340 0 0 {name=p58 lab=t47}
C {ipin.sym} -1270 -1310 0 0 {name=p59 lab=t48}
C {ipin.sym} -1270 -1280 0 0 {name=p60 lab=t49}
C {ipin.sym} -1270 -1250 0 0 {name=p61 lab=t50}
C {ipin.sym} -1270 -1220 0 0 {name=p62 lab=t51}
C {ipin.sym} -1270 -1190 0 0 {name=p63 lab=t52}
C {ipin.sym} -1270 -1160 0 0 {name=p64 lab=t53}
C {ipin.sym} -1270 -1130 0 0 {name=p65 lab=t54}
C {ipin.sym} -1270 -1100 0 0 {name=p66 lab=t55}
C {ipin.sym} -1270 -1070 0 0 {name=p67 lab=t56}
C {ipin.sym} -1270 -1040 0 0 {name=p68 lab=t57}
C {ipin.sym} -1270 -1010 0 0 {name=p69 lab=t58}
C {ipin.sym} -1270 -980 0 0 {name=p70 lab=t59}
C {ipin.sym} -1140 -2000 0 0 {name=p71 lab=t60}
C {ipin.sym} -1140 -1970 0 0 {name=p72 lab=t61}
C {ipin.sym} -1140 -1940 0 0 {name=p73 lab=t62}
C {ipin.sym} -1140 -1910 0 0 {name=p74 lab=t63}
C {ipin.sym} -1140 -1880 0 0 {name=p75 lab=tb0}
C {ipin.sym} -1140 -1850 0 0 {name=p76 lab=tb1}
C {ipin.sym} -1140 -1820 0 0 {name=p77 lab=tb2}
C {ipin.sym} -1140 -1790 0 0 {name=p78 lab=tb3}
C {ipin.sym} -1140 -1760 0 0 {name=p79 lab=tb4}
C {ipin.sym} -1140 -1730 0 0 {name=p80 lab=tb5}
C {ipin.sym} -1140 -1700 0 0 {name=p81 lab=tb6}
C {ipin.sym} -1140 -1670 0 0 {name=p82 lab=tb7}
C {ipin.sym} -1140 -1640 0 0 {name=p83 lab=tb8}
C {ipin.sym} -1140 -1610 0 0 {name=p84 lab=tb9}
C {ipin.sym} -1140 -1580 0 0 {name=p85 lab=tb10}
C {ipin.sym} -1140 -1550 0 0 {name=p86 lab=tb11}
C {ipin.sym} -1140 -1520 0 0 {name=p87 lab=tb12}
C {ipin.sym} -1140 -1490 0 0 {name=p88 lab=tb13}
C {ipin.sym} -1140 -1460 0 0 {name=p89 lab=tb14}
C {ipin.sym} -1140 -1430 0 0 {name=p90 lab=tb15}
C {ipin.sym} -1140 -1400 0 0 {name=p91 lab=tb16}
C {ipin.sym} -1140 -1370 0 0 {name=p92 lab=tb17}
C {ipin.sym} -1140 -1340 0 0 {name=p93 lab=tb18}
C {ipin.sym} -1140 -1310 0 0 {name=p94 lab=tb19}
C {ipin.sym} -1140 -1280 0 0 {name=p95 lab=tb20}
C {ipin.sym} -1140 -1250 0 0 {name=p96 lab=tb21}
C {ipin.sym} -1140 -1220 0 0 {name=p97 lab=tb22}
C {ipin.sym} -1140 -1190 0 0 {name=p98 lab=tb23}
C {ipin.sym} -1140 -1160 0 0 {name=p99 lab=tb24}
C {ipin.sym} -1140 -1130 0 0 {name=p100 lab=tb25}
C {ipin.sym} -1140 -1100 0 0 {name=p101 lab=tb26}
C {ipin.sym} -1140 -1070 0 0 {name=p102 lab=tb27}
C {ipin.sym} -1140 -1040 0 0 {name=p103 lab=tb28}
C {ipin.sym} -1140 -1010 0 0 {name=p104 lab=tb29}
C {ipin.sym} -1140 -980 0 0 {name=p105 lab=tb30}
C {ipin.sym} -1010 -2000 0 0 {name=p106 lab=tb31}
C {ipin.sym} -1010 -1970 0 0 {name=p107 lab=tb32}
C {ipin.sym} -1010 -1940 0 0 {name=p108 lab=tb33}
C {ipin.sym} -1010 -1910 0 0 {name=p109 lab=tb34}
C {ipin.sym} -1010 -1880 0 0 {name=p110 lab=tb35}
C {ipin.sym} -1010 -1850 0 0 {name=p111 lab=tb36}
C {ipin.sym} -1010 -1820 0 0 {name=p112 lab=tb37}
C {ipin.sym} -1010 -1790 0 0 {name=p113 lab=tb38}
C {ipin.sym} -1010 -1760 0 0 {name=p114 lab=tb39}
C {ipin.sym} -1010 -1730 0 0 {name=p115 lab=tb40}
C {ipin.sym} -1010 -1700 0 0 {name=p116 lab=tb41}
C {ipin.sym} -1010 -1670 0 0 {name=p117 lab=tb42}
C {ipin.sym} -1010 -1640 0 0 {name=p118 lab=tb43}
C {ipin.sym} -1010 -1610 0 0 {name=p119 lab=tb44}
C {ipin.sym} -1010 -1580 0 0 {name=p120 lab=tb45}
C {ipin.sym} -1010 -1550 0 0 {name=p121 lab=tb46}
C {ipin.sym} -1010 -1520 0 0 {name=p122 lab=tb47}
C {ipin.sym} -1010 -1490 0 0 {name=p123 lab=tb48}
C {ipin.sym} -1010 -1460 0 0 {name=p124 lab=tb49}
C {ipin.sym} -1010 -1430 0 0 {name=p125 lab=tb50}
C {ipin.sym} -1010 -1400 0 0 {name=p126 lab=tb51}
C {ipin.sym} -1010 -1370 0 0 {name=p127 lab=tb52}
C {ipin.sym} -1010 -1340 0 0 {name=p128 lab=tb53}
C {ipin.sym} -1010 -1310 0 0 {name=p129 lab=tb54}
C {ipin.sym} -1010 -1280 0 0 {name=p130 lab=tb55}
C {ipin.sym} -1010 -1250 0 0 {name=p131 lab=tb56}
C {ipin.sym} -1010 -1220 0 0 {name=p132 lab=tb57}
C {ipin.sym} -1010 -1190 0 0 {name=p133 lab=tb58}
C {ipin.sym} -1010 -1160 0 0 {name=p134 lab=tb59}
C {ipin.sym} -1010 -1130 0 0 {name=p135 lab=tb60}
C {ipin.sym} -1010 -1100 0 0 {name=p136 lab=tb61}
C {ipin.sym} -1010 -1070 0 0 {name=p137 lab=tb62}
C {ipin.sym} -1010 -1040 0 0 {name=p138 lab=tb63}
T {Pair drivers} 0 -2150 0 0 0.4 0.4 {}
C {xschem/sym/nmos4.sym} 0 -1700 0 0 {name=MDR l=1.0u w=32.0u ng=2 m=1 as=10.88p ad=6.08p ps=65.36u pd=32.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1730 2 0 {name=l139 sig_type=std_logic lab=ib_drv}
C {lab_pin.sym} -20 -1700 0 0 {name=l140 sig_type=std_logic lab=ib_drv}
C {lab_pin.sym} 20 -1670 2 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -1700 2 0 {name=l142 sig_type=std_logic lab=vss}
T {Two fingers of the tail's 16 um, 100 uA.} 40 -1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -1950 0 0 {name=RDAN w=2.0e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -1980 3 0 {name=l143 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 620 -1950 0 0 {name=RDAP w=2.0e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -1980 3 0 {name=l144 sig_type=std_logic lab=vdd}
T {1 kohm gives 0.36 V at ss_hot from 0.23 V at the selector.} 660 -1970 0 0 0.2 0.2 {}
C {xschem/sym/nmos4.sym} 400 -1800 0 0 {name=MDA1 l=0.13u w=8.0u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -1800 0 0 {name=l145 sig_type=std_logic lab=ap}
C {lab_pin.sym} 420 -1800 2 0 {name=l146 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 600 -1800 0 0 {name=MDA2 l=0.13u w=8.0u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -1800 0 0 {name=l147 sig_type=std_logic lab=an}
C {lab_pin.sym} 620 -1800 2 0 {name=l148 sig_type=std_logic lab=vss}
T {8 um, because the divider latch sees these gates. Gain is only about 1.3.} 660 -1860 0 0 0.2 0.2 {}
N 420 -1830 420 -1920 {lab=gan}
C {lab_pin.sym} 420 -1875 2 0 {name=l149 sig_type=std_logic lab=gan}
N 620 -1830 620 -1920 {lab=gap}
C {lab_pin.sym} 620 -1875 2 0 {name=l150 sig_type=std_logic lab=gap}
N 420 -1770 420 -1740 {lab=das}
N 420 -1740 620 -1740 {lab=das}
N 620 -1740 620 -1770 {lab=das}
N 520 -1740 520 -1680 {lab=das}
C {lab_pin.sym} 520 -1740 1 0 {name=l151 sig_type=std_logic lab=das}
C {xschem/sym/nmos4.sym} 500 -1650 0 0 {name=MDAT l=1.0u w=224.0u ng=14 m=1 as=47.36p ad=42.56p ps=261.9u pd=229.3u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -1650 0 0 {name=l152 sig_type=std_logic lab=ib_drv}
C {lab_pin.sym} 520 -1620 2 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -1650 2 0 {name=l154 sig_type=std_logic lab=vss}
T {0.7 mA. L = 1u, because the tail sits near 0.15 V at ss_cold.} 560 -1630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 -1950 0 0 {name=RDBN w=2.0e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -1980 3 0 {name=l155 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1620 -1950 0 0 {name=RDBP w=2.0e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -1980 3 0 {name=l156 sig_type=std_logic lab=vdd}
C {xschem/sym/nmos4.sym} 1400 -1800 0 0 {name=MDB1 l=0.13u w=8.0u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -1800 0 0 {name=l157 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1420 -1800 2 0 {name=l158 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 1600 -1800 0 0 {name=MDB2 l=0.13u w=8.0u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -1800 0 0 {name=l159 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1620 -1800 2 0 {name=l160 sig_type=std_logic lab=vss}
N 1420 -1830 1420 -1920 {lab=gbn}
C {lab_pin.sym} 1420 -1875 2 0 {name=l161 sig_type=std_logic lab=gbn}
N 1620 -1830 1620 -1920 {lab=gbp}
C {lab_pin.sym} 1620 -1875 2 0 {name=l162 sig_type=std_logic lab=gbp}
N 1420 -1770 1420 -1740 {lab=dbs}
N 1420 -1740 1620 -1740 {lab=dbs}
N 1620 -1740 1620 -1770 {lab=dbs}
N 1520 -1740 1520 -1680 {lab=dbs}
C {lab_pin.sym} 1520 -1740 1 0 {name=l163 sig_type=std_logic lab=dbs}
C {xschem/sym/nmos4.sym} 1500 -1650 0 0 {name=MDBT l=1.0u w=224.0u ng=14 m=1 as=47.36p ad=42.56p ps=261.9u pd=229.3u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -1650 0 0 {name=l164 sig_type=std_logic lab=ib_drv}
C {lab_pin.sym} 1520 -1620 2 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -1650 2 0 {name=l166 sig_type=std_logic lab=vss}
T {Summing node} 2400 -2150 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2400 -1850 0 0 {name=RLP w=2.0e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -1880 3 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 -1820 1 0 {name=l168 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 2600 -1850 0 0 {name=RLN w=2.0e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -1880 3 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 -1820 1 0 {name=l170 sig_type=std_logic lab=outn}
T {Loads near 400 ohm put the summing node 0.2 V below vdd at 1 mA.} 2400 -1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 -1850 0 0 {name=CFP model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 -1880 3 0 {name=l171 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2900 -1820 1 0 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 3100 -1850 0 0 {name=CFN model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 -1880 3 0 {name=l173 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3100 -1820 1 0 {name=l174 sig_type=std_logic lab=vdd}
T {MIM to vdd sets the first pole near 80 ps with the buffer's 20 fF.} 2900 -1950 0 0 0.2 0.2 {}
T {Interpolating pairs, one A and one B pair per group of eight units} 0 -1450 0 0 0.4 0.4 {}
C {xschem/sym/nmos4.sym} 0 -1250 0 0 {name=MAP0 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1280 2 0 {name=l175 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -1250 0 0 {name=l176 sig_type=std_logic lab=gap}
C {lab_pin.sym} 20 -1250 2 0 {name=l177 sig_type=std_logic lab=vss}
T {One pair per eight units, so every conducting pair runs at one current density.} 0 -1160 0 0 0.2 0.2 {}
C {xschem/sym/nmos4.sym} 200 -1250 0 0 {name=MAN0 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1280 2 0 {name=l178 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 -1250 0 0 {name=l179 sig_type=std_logic lab=gan}
C {lab_pin.sym} 220 -1250 2 0 {name=l180 sig_type=std_logic lab=vss}
N 20 -1220 20 -1190 {lab=sa0}
N 20 -1190 220 -1190 {lab=sa0}
N 220 -1190 220 -1220 {lab=sa0}
C {lab_pin.sym} 120 -1190 1 0 {name=l181 sig_type=std_logic lab=sa0}
C {xschem/sym/nmos4.sym} 450 -1250 0 0 {name=MBP0 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -1280 2 0 {name=l182 sig_type=std_logic lab=outn}
C {lab_pin.sym} 430 -1250 0 0 {name=l183 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 470 -1250 2 0 {name=l184 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 650 -1250 0 0 {name=MBN0 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -1280 2 0 {name=l185 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 -1250 0 0 {name=l186 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 670 -1250 2 0 {name=l187 sig_type=std_logic lab=vss}
N 470 -1220 470 -1190 {lab=sb0}
N 470 -1190 670 -1190 {lab=sb0}
N 670 -1190 670 -1220 {lab=sb0}
C {lab_pin.sym} 570 -1190 1 0 {name=l188 sig_type=std_logic lab=sb0}
C {xschem/sym/nmos4.sym} 1000 -1250 0 0 {name=MAP1 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1280 2 0 {name=l189 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 -1250 0 0 {name=l190 sig_type=std_logic lab=gap}
C {lab_pin.sym} 1020 -1250 2 0 {name=l191 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 1200 -1250 0 0 {name=MAN1 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1280 2 0 {name=l192 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 -1250 0 0 {name=l193 sig_type=std_logic lab=gan}
C {lab_pin.sym} 1220 -1250 2 0 {name=l194 sig_type=std_logic lab=vss}
N 1020 -1220 1020 -1190 {lab=sa1}
N 1020 -1190 1220 -1190 {lab=sa1}
N 1220 -1190 1220 -1220 {lab=sa1}
C {lab_pin.sym} 1120 -1190 1 0 {name=l195 sig_type=std_logic lab=sa1}
C {xschem/sym/nmos4.sym} 1450 -1250 0 0 {name=MBP1 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -1280 2 0 {name=l196 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1430 -1250 0 0 {name=l197 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 1470 -1250 2 0 {name=l198 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 1650 -1250 0 0 {name=MBN1 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -1280 2 0 {name=l199 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1630 -1250 0 0 {name=l200 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 1670 -1250 2 0 {name=l201 sig_type=std_logic lab=vss}
N 1470 -1220 1470 -1190 {lab=sb1}
N 1470 -1190 1670 -1190 {lab=sb1}
N 1670 -1190 1670 -1220 {lab=sb1}
C {lab_pin.sym} 1570 -1190 1 0 {name=l202 sig_type=std_logic lab=sb1}
C {xschem/sym/nmos4.sym} 2000 -1250 0 0 {name=MAP2 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -1280 2 0 {name=l203 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 -1250 0 0 {name=l204 sig_type=std_logic lab=gap}
C {lab_pin.sym} 2020 -1250 2 0 {name=l205 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 2200 -1250 0 0 {name=MAN2 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -1280 2 0 {name=l206 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2180 -1250 0 0 {name=l207 sig_type=std_logic lab=gan}
C {lab_pin.sym} 2220 -1250 2 0 {name=l208 sig_type=std_logic lab=vss}
N 2020 -1220 2020 -1190 {lab=sa2}
N 2020 -1190 2220 -1190 {lab=sa2}
N 2220 -1190 2220 -1220 {lab=sa2}
C {lab_pin.sym} 2120 -1190 1 0 {name=l209 sig_type=std_logic lab=sa2}
C {xschem/sym/nmos4.sym} 2450 -1250 0 0 {name=MBP2 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 -1280 2 0 {name=l210 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2430 -1250 0 0 {name=l211 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 2470 -1250 2 0 {name=l212 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 2650 -1250 0 0 {name=MBN2 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 -1280 2 0 {name=l213 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2630 -1250 0 0 {name=l214 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 2670 -1250 2 0 {name=l215 sig_type=std_logic lab=vss}
N 2470 -1220 2470 -1190 {lab=sb2}
N 2470 -1190 2670 -1190 {lab=sb2}
N 2670 -1190 2670 -1220 {lab=sb2}
C {lab_pin.sym} 2570 -1190 1 0 {name=l216 sig_type=std_logic lab=sb2}
C {xschem/sym/nmos4.sym} 3000 -1250 0 0 {name=MAP3 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -1280 2 0 {name=l217 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2980 -1250 0 0 {name=l218 sig_type=std_logic lab=gap}
C {lab_pin.sym} 3020 -1250 2 0 {name=l219 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 3200 -1250 0 0 {name=MAN3 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -1280 2 0 {name=l220 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3180 -1250 0 0 {name=l221 sig_type=std_logic lab=gan}
C {lab_pin.sym} 3220 -1250 2 0 {name=l222 sig_type=std_logic lab=vss}
N 3020 -1220 3020 -1190 {lab=sa3}
N 3020 -1190 3220 -1190 {lab=sa3}
N 3220 -1190 3220 -1220 {lab=sa3}
C {lab_pin.sym} 3120 -1190 1 0 {name=l223 sig_type=std_logic lab=sa3}
C {xschem/sym/nmos4.sym} 3450 -1250 0 0 {name=MBP3 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 -1280 2 0 {name=l224 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3430 -1250 0 0 {name=l225 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 3470 -1250 2 0 {name=l226 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 3650 -1250 0 0 {name=MBN3 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 -1280 2 0 {name=l227 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3630 -1250 0 0 {name=l228 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 3670 -1250 2 0 {name=l229 sig_type=std_logic lab=vss}
N 3470 -1220 3470 -1190 {lab=sb3}
N 3470 -1190 3670 -1190 {lab=sb3}
N 3670 -1190 3670 -1220 {lab=sb3}
C {lab_pin.sym} 3570 -1190 1 0 {name=l230 sig_type=std_logic lab=sb3}
C {xschem/sym/nmos4.sym} 0 -1000 0 0 {name=MAP4 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 2 0 {name=l231 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 -1000 0 0 {name=l232 sig_type=std_logic lab=gap}
C {lab_pin.sym} 20 -1000 2 0 {name=l233 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 200 -1000 0 0 {name=MAN4 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1030 2 0 {name=l234 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 -1000 0 0 {name=l235 sig_type=std_logic lab=gan}
C {lab_pin.sym} 220 -1000 2 0 {name=l236 sig_type=std_logic lab=vss}
N 20 -970 20 -940 {lab=sa4}
N 20 -940 220 -940 {lab=sa4}
N 220 -940 220 -970 {lab=sa4}
C {lab_pin.sym} 120 -940 1 0 {name=l237 sig_type=std_logic lab=sa4}
C {xschem/sym/nmos4.sym} 450 -1000 0 0 {name=MBP4 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -1030 2 0 {name=l238 sig_type=std_logic lab=outn}
C {lab_pin.sym} 430 -1000 0 0 {name=l239 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 470 -1000 2 0 {name=l240 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 650 -1000 0 0 {name=MBN4 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -1030 2 0 {name=l241 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 -1000 0 0 {name=l242 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 670 -1000 2 0 {name=l243 sig_type=std_logic lab=vss}
N 470 -970 470 -940 {lab=sb4}
N 470 -940 670 -940 {lab=sb4}
N 670 -940 670 -970 {lab=sb4}
C {lab_pin.sym} 570 -940 1 0 {name=l244 sig_type=std_logic lab=sb4}
C {xschem/sym/nmos4.sym} 1000 -1000 0 0 {name=MAP5 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1030 2 0 {name=l245 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 -1000 0 0 {name=l246 sig_type=std_logic lab=gap}
C {lab_pin.sym} 1020 -1000 2 0 {name=l247 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 1200 -1000 0 0 {name=MAN5 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1030 2 0 {name=l248 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 -1000 0 0 {name=l249 sig_type=std_logic lab=gan}
C {lab_pin.sym} 1220 -1000 2 0 {name=l250 sig_type=std_logic lab=vss}
N 1020 -970 1020 -940 {lab=sa5}
N 1020 -940 1220 -940 {lab=sa5}
N 1220 -940 1220 -970 {lab=sa5}
C {lab_pin.sym} 1120 -940 1 0 {name=l251 sig_type=std_logic lab=sa5}
C {xschem/sym/nmos4.sym} 1450 -1000 0 0 {name=MBP5 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 -1030 2 0 {name=l252 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1430 -1000 0 0 {name=l253 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 1470 -1000 2 0 {name=l254 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 1650 -1000 0 0 {name=MBN5 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -1030 2 0 {name=l255 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1630 -1000 0 0 {name=l256 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 1670 -1000 2 0 {name=l257 sig_type=std_logic lab=vss}
N 1470 -970 1470 -940 {lab=sb5}
N 1470 -940 1670 -940 {lab=sb5}
N 1670 -940 1670 -970 {lab=sb5}
C {lab_pin.sym} 1570 -940 1 0 {name=l258 sig_type=std_logic lab=sb5}
C {xschem/sym/nmos4.sym} 2000 -1000 0 0 {name=MAP6 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -1030 2 0 {name=l259 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 -1000 0 0 {name=l260 sig_type=std_logic lab=gap}
C {lab_pin.sym} 2020 -1000 2 0 {name=l261 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 2200 -1000 0 0 {name=MAN6 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -1030 2 0 {name=l262 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2180 -1000 0 0 {name=l263 sig_type=std_logic lab=gan}
C {lab_pin.sym} 2220 -1000 2 0 {name=l264 sig_type=std_logic lab=vss}
N 2020 -970 2020 -940 {lab=sa6}
N 2020 -940 2220 -940 {lab=sa6}
N 2220 -940 2220 -970 {lab=sa6}
C {lab_pin.sym} 2120 -940 1 0 {name=l265 sig_type=std_logic lab=sa6}
C {xschem/sym/nmos4.sym} 2450 -1000 0 0 {name=MBP6 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 -1030 2 0 {name=l266 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2430 -1000 0 0 {name=l267 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 2470 -1000 2 0 {name=l268 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 2650 -1000 0 0 {name=MBN6 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 -1030 2 0 {name=l269 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2630 -1000 0 0 {name=l270 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 2670 -1000 2 0 {name=l271 sig_type=std_logic lab=vss}
N 2470 -970 2470 -940 {lab=sb6}
N 2470 -940 2670 -940 {lab=sb6}
N 2670 -940 2670 -970 {lab=sb6}
C {lab_pin.sym} 2570 -940 1 0 {name=l272 sig_type=std_logic lab=sb6}
C {xschem/sym/nmos4.sym} 3000 -1000 0 0 {name=MAP7 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -1030 2 0 {name=l273 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2980 -1000 0 0 {name=l274 sig_type=std_logic lab=gap}
C {lab_pin.sym} 3020 -1000 2 0 {name=l275 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 3200 -1000 0 0 {name=MAN7 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -1030 2 0 {name=l276 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3180 -1000 0 0 {name=l277 sig_type=std_logic lab=gan}
C {lab_pin.sym} 3220 -1000 2 0 {name=l278 sig_type=std_logic lab=vss}
N 3020 -970 3020 -940 {lab=sa7}
N 3020 -940 3220 -940 {lab=sa7}
N 3220 -940 3220 -970 {lab=sa7}
C {lab_pin.sym} 3120 -940 1 0 {name=l279 sig_type=std_logic lab=sa7}
C {xschem/sym/nmos4.sym} 3450 -1000 0 0 {name=MBP7 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 -1030 2 0 {name=l280 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3430 -1000 0 0 {name=l281 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 3470 -1000 2 0 {name=l282 sig_type=std_logic lab=vss}
C {xschem/sym/nmos4.sym} 3650 -1000 0 0 {name=MBN7 l=0.13u w=2.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 -1030 2 0 {name=l283 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3630 -1000 0 0 {name=l284 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 3670 -1000 2 0 {name=l285 sig_type=std_logic lab=vss}
N 3470 -970 3470 -940 {lab=sb7}
N 3470 -940 3670 -940 {lab=sb7}
N 3670 -940 3670 -970 {lab=sb7}
C {lab_pin.sym} 3570 -940 1 0 {name=l286 sig_type=std_logic lab=sb7}
T {Gate feedthrough cancellation} 0 -650 0 0 0.4 0.4 {}
C {xschem/sym/nmos4.sym} 0 -500 0 0 {name=MCA1 l=0.13u w=10.0u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 2 0 {name=l287 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 -500 0 0 {name=l288 sig_type=std_logic lab=gap}
C {lab_pin.sym} 20 -500 2 0 {name=l289 sig_type=std_logic lab=vss}
T {Drain and source tied, overlap equals the pair's Cgd to the other output.} 0 -420 0 0 0.2 0.2 {}
N 20 -470 20 -440 {lab=outp}
N 20 -440 60 -440 {lab=outp}
N 60 -440 60 -530 {lab=outp}
N 60 -530 20 -530 {lab=outp}
C {xschem/sym/nmos4.sym} 300 -500 0 0 {name=MCA2 l=0.13u w=10.0u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -530 2 0 {name=l290 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 -500 0 0 {name=l291 sig_type=std_logic lab=gan}
C {lab_pin.sym} 320 -500 2 0 {name=l292 sig_type=std_logic lab=vss}
N 320 -470 320 -440 {lab=outn}
N 320 -440 360 -440 {lab=outn}
N 360 -440 360 -530 {lab=outn}
N 360 -530 320 -530 {lab=outn}
C {xschem/sym/nmos4.sym} 600 -500 0 0 {name=MCB1 l=0.13u w=10.0u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -530 2 0 {name=l293 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 -500 0 0 {name=l294 sig_type=std_logic lab=gbp}
C {lab_pin.sym} 620 -500 2 0 {name=l295 sig_type=std_logic lab=vss}
N 620 -470 620 -440 {lab=outp}
N 620 -440 660 -440 {lab=outp}
N 660 -440 660 -530 {lab=outp}
N 660 -530 620 -530 {lab=outp}
C {xschem/sym/nmos4.sym} 900 -500 0 0 {name=MCB2 l=0.13u w=10.0u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -530 2 0 {name=l296 sig_type=std_logic lab=outn}
C {lab_pin.sym} 880 -500 0 0 {name=l297 sig_type=std_logic lab=gbn}
C {lab_pin.sym} 920 -500 2 0 {name=l298 sig_type=std_logic lab=vss}
N 920 -470 920 -440 {lab=outn}
N 920 -440 960 -440 {lab=outn}
N 960 -440 960 -530 {lab=outn}
N 960 -530 920 -530 {lab=outn}
T {Unit cells, unit j steered to pair B when t_j is high} 1400 -650 0 0 0.4 0.4 {}
C {xschem/sym/nmos4.sym} 1500 -450 0 0 {name=MSA[63..0] l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -480 2 0 {name=l299 sig_type=std_logic lab=sa[7..0]*8}
C {lab_pin.sym} 1480 -450 0 0 {name=l300 sig_type=std_logic lab=tb[63..0]}
C {lab_pin.sym} 1520 -450 2 0 {name=l301 sig_type=std_logic lab=vss}
T {Switch drops about 20 mV at ss_cold.} 1440 -530 0 0 0.2 0.2 {}
C {xschem/sym/nmos4.sym} 1900 -450 0 0 {name=MSB[63..0] l=0.13u w=1.0u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -480 2 0 {name=l302 sig_type=std_logic lab=sb[7..0]*8}
C {lab_pin.sym} 1880 -450 0 0 {name=l303 sig_type=std_logic lab=t[63..0]}
C {lab_pin.sym} 1920 -450 2 0 {name=l304 sig_type=std_logic lab=vss}
N 1520 -420 1520 -380 {lab=tail[63..0]}
N 1520 -380 1920 -380 {lab=tail[63..0]}
N 1920 -380 1920 -420 {lab=tail[63..0]}
N 1720 -380 1720 -330 {lab=tail[63..0]}
C {lab_pin.sym} 1820 -380 1 0 {name=l305 sig_type=std_logic lab=tail[63..0]}
C {xschem/sym/nmos4.sym} 1700 -300 0 0 {name=MT[63..0] l=1.25u w=4.0u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -300 0 0 {name=l306 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 1720 -270 2 0 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 -300 2 0 {name=l308 sig_type=std_logic lab=vss}
T {5 um2 for 2% current sigma.} 1760 -280 0 0 0.2 0.2 {}
T {Unit-tail line} 0 -150 0 0 0.4 0.4 {}
C {xschem/sym/nmos4.sym} 0 0 0 0 {name=MLIC l=1.0u w=128.0u ng=4 m=1 as=33.92p ad=24.32p ps=194.1u pd=129.5u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l309 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l310 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 2 0 {name=l311 sig_type=std_logic lab=vss}
T {Wide cascode, so MLI keeps about 0.18 V of drain.} -300 -60 0 0 0.2 0.2 {}
N 20 30 20 120 {lab=input_mid}
C {lab_pin.sym} 20 75 2 0 {name=l312 sig_type=std_logic lab=input_mid}
C {xschem/sym/nmos4.sym} 0 150 0 0 {name=MLI l=1.25u w=16.0u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l313 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 180 2 0 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 2 0 {name=l315 sig_type=std_logic lab=vss}
T {Four units take the 62 uA from ib.} -300 210 0 0 0.2 0.2 {}
C {xschem/sym/nmos4.sym} 500 0 0 0 {name=MLCC l=1.0u w=128.0u ng=4 m=1 as=33.92p ad=24.32p ps=194.1u pd=129.5u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 2 0 {name=l316 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 480 0 0 0 {name=l317 sig_type=std_logic lab=ib}
C {lab_pin.sym} 520 0 2 0 {name=l318 sig_type=std_logic lab=vss}
T {As MLIC, so copy_mid follows input_mid.} 560 -60 0 0 0.2 0.2 {}
N 520 30 520 120 {lab=copy_mid}
C {lab_pin.sym} 520 75 2 0 {name=l319 sig_type=std_logic lab=copy_mid}
C {xschem/sym/nmos4.sym} 500 150 0 0 {name=MLC l=1.25u w=16.0u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l320 sig_type=std_logic lab=ib}
C {lab_pin.sym} 520 180 2 0 {name=l321 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 150 2 0 {name=l322 sig_type=std_logic lab=vss}
T {Copy of MLI into the PMOS diode.} 560 210 0 0 0.2 0.2 {}
C {xschem/sym/pmos4.sym} 1000 -100 0 0 {name=MLP l=1.0u w=12.0u ng=4 m=1 as=3.18p ad=2.28p ps=20.12u pd=13.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 2 0 {name=l323 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 980 -100 0 0 {name=l324 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1020 -70 2 0 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -100 2 0 {name=l326 sig_type=std_logic lab=vdd}
T {3u fingers put mirror_gate about 0.1 V above the line at tt.} 1060 -160 0 0 0.2 0.2 {}
C {xschem/sym/pmos4.sym} 1500 -100 0 0 {name=MLM l=1.0u w=72.0u ng=24 m=1 as=14.58p ad=13.68p ps=87.72u pd=81.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -100 0 0 {name=l327 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1520 -70 2 0 {name=l328 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -100 2 0 {name=l329 sig_type=std_logic lab=vdd}
T {6 times MLP, about 374 uA into MLD.} 1560 -160 0 0 0.2 0.2 {}
N 1520 -130 1520 -160 {lab=tail_bias}
N 1520 -160 1620 -160 {lab=tail_bias}
N 1620 -160 1620 80 {lab=tail_bias}
N 1620 80 1520 80 {lab=tail_bias}
N 1520 80 1520 120 {lab=tail_bias}
C {lab_pin.sym} 1620 0 2 0 {name=l330 sig_type=std_logic lab=tail_bias}
C {xschem/sym/nmos4.sym} 1500 150 0 0 {name=MLD l=1.25u w=96.0u ng=24 m=1 as=19.44p ad=18.24p ps=113.7u pd=105.1u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l331 sig_type=std_logic lab=tail_bias}
C {lab_pin.sym} 1520 180 2 0 {name=l332 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 150 2 0 {name=l333 sig_type=std_logic lab=vss}
T {24 units at the tails' density, line time constant about 0.9 ns.} 1560 170 0 0 0.2 0.2 {}
N 1520 120 1420 120 {lab=tail_bias}
N 1420 120 1420 150 {lab=tail_bias}
N 1420 150 1480 150 {lab=tail_bias}
