v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -400 0 0 {name=p1 lab=vbn}
C {opin.sym} -600 -370 0 0 {name=p2 lab=vbp}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vss}
T {============================================================
bias_core.sch      Beta-multiplier current reference with start-up
============================================================} -600 -660 0 0 0.3 0.3 {}
T {MOS junction areas are left at 0 so the kit computes them from w (pre_layout=1).} -600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l100 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l101 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l103 sig_type=std_logic lab=vss}
T {W 4u L 1u: the NMOS unit, diode at 20 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=1u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l104 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 0 0 0 {name=l105 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 30 0 0 {name=l106 sig_type=std_logic lab=src}
C {lab_pin.sym} 520 0 0 0 {name=l107 sig_type=std_logic lab=vss}
T {m 8: beta ratio sets the drop across R1} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 0 0 0 {name=R1 w=0.5u l=490u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l108 sig_type=std_logic lab=src}
C {lab_pin.sym} 1000 30 0 0 {name=l109 sig_type=std_logic lab=vss}
T {rsil 3.8 kohm: its +0.3 %/K cancels the mobility loss} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l111 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1480 0 0 0 {name=l112 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 0 0 0 {name=l113 sig_type=std_logic lab=vdd}
T {W 8u L 1u: PMOS unit, feeds the M1 branch} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l115 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 300 0 0 {name=l116 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 300 0 0 {name=l117 sig_type=std_logic lab=vdd}
T {W 8u L 1u: the PMOS unit, diode at 20 uA} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=M5 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 330 0 0 {name=l119 sig_type=std_logic lab=kick}
C {lab_pin.sym} 480 300 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l121 sig_type=std_logic lab=vdd}
T {L 20u: weak pull-up, under 1 uA} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l122 sig_type=std_logic lab=kick}
C {lab_pin.sym} 980 300 0 0 {name=l123 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 330 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l125 sig_type=std_logic lab=vss}
T {W 2u: overpowers M5 once vbn is up} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l126 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 300 0 0 {name=l127 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1520 330 0 0 {name=l128 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 300 0 0 {name=l129 sig_type=std_logic lab=vss}
T {W 1u: start-up kick from vbp into vbn} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 w=15u l=15u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 570 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 0 630 0 0 {name=l131 sig_type=std_logic lab=vss}
T {15 x 15 um, 0.34 pF: holds vbn against tail kickback} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=C2 w=15u l=15u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 500 570 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 630 0 0 {name=l133 sig_type=std_logic lab=vbp}
T {15 x 15 um, 0.34 pF: holds vbp to vdd} 540 640 0 0 0.2 0.2 {}
