v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ingrot_bias.sch : bias mirrors for divider, interpolator and buffer
----------------------------------------------------------------} 0 -620 0 0 0.35 0.35 {}
T {The PMOS fingers are all 1u/1u, 2.5 uA each at typical, so the outputs are
multiples of the diode: 15, 23, 15 and 9 fingers against 8. The ratios
are one finger short of 2 and 3.125 because the outputs sit at a
higher Vsd than MP0 and gain about 7 % from channel-length modulation.
No loop closes anywhere, so the block needs no start-up circuit.} 0 -460 0 0 0.22 0.22 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=ibias}
C {opin.sym} -300 -180 0 0 {name=p4 lab=ib_div}
C {opin.sym} -300 -140 0 0 {name=p5 lab=ib_unit}
C {opin.sym} -300 -100 0 0 {name=p6 lab=ib_buf}
C {opin.sym} -300 -60 0 0 {name=p7 lab=ib_drv}
T {---- PMOS mirror ----} 0 -360 0 0 0.3 0.3 {}
C {xschem/sym/pmos4.sym} 0 -260 0 0 {name=MP0 l=1u w=8u ng=8 m=1 as=1.82p ad=1.52p ps=13.64u pd=11.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l1 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 -260 0 0 {name=l2 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -260 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MP0 8/1 ng=8
diode, 20 uA} 60 -280 0 0 0.2 0.2 {}
C {xschem/sym/pmos4.sym} 300 -260 0 0 {name=MP1 l=1u w=15u ng=15 m=1 as=3p ad=3p ps=22u pd=22u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -290 0 1 {name=l5 sig_type=std_logic lab=ib_div}
C {lab_pin.sym} 280 -260 0 0 {name=l6 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 320 -230 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -260 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {MP1 16/1 ng=16
divider, 40 uA} 360 -280 0 0 0.2 0.2 {}
C {xschem/sym/pmos4.sym} 600 -260 0 0 {name=MP2 l=1u w=23u ng=23 m=1 as=4.52p ad=4.52p ps=33.04u pd=33.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -290 0 1 {name=l9 sig_type=std_logic lab=ib_unit}
C {lab_pin.sym} 580 -260 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 -230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -260 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {MP2 25/1 ng=25
unit tails, 62.5 uA} 660 -280 0 0 0.2 0.2 {}
C {xschem/sym/pmos4.sym} 900 -260 0 0 {name=MP3 l=1u w=15u ng=15 m=1 as=3p ad=3p ps=22u pd=22u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -290 0 1 {name=l13 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 880 -260 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 920 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -260 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {MP3 16/1 ng=16
buffer, 40 uA} 960 -280 0 0 0.2 0.2 {}
C {xschem/sym/pmos4.sym} 1500 -60 0 0 {name=MP4 l=1u w=40u ng=40 m=1 as=7.9p ad=7.6p ps=57.8u pd=55.2u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -90 0 1 {name=l27 sig_type=std_logic lab=ib_drv}
C {lab_pin.sym} 1480 -60 0 0 {name=l28 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1520 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -60 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {MP4 40/1 ng=40
pair drivers, 100 uA into two 16 um diode fingers} 1560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -260 0 0 {name=CG model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -290 0 1 {name=l25 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1200 -230 0 1 {name=l26 sig_type=std_logic lab=vss}
T {CG 0.8 pF to vss holds the mirror gate low while vdd ramps, so the
outputs start with several times their current and precharge the
3 pF unit-tail line. The gate then settles through MP0 alone.} 1260 -230 0 0 0.2 0.2 {}
T {---- NMOS input mirror ----} 0 -160 0 0 0.3 0.3 {}
C {xschem/sym/nmos4.sym} 0 -60 0 0 {name=MN0 l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 -60 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MN0 2/1
input diode, 20 uA} 60 -80 0 0 0.2 0.2 {}
C {xschem/sym/nmos4.sym} 300 -60 0 0 {name=MN1 l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l21 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 280 -60 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -60 0 1 {name=l24 sig_type=std_logic lab=vss}
T {MN1 2/1
copy of MN0 into MP0} 360 -80 0 0 0.2 0.2 {}
