v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
rep_cp.sch      Switched charge pump steered to two filters
============================================================} -600 -660 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=upa_n}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=upb_n}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=dna}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=dnb}
C {opin.sym} -600 -280 0 0 {name=p5 lab=outa}
C {opin.sym} -600 -250 0 0 {name=p6 lab=outb}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=vbn}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=vbp}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=vss}
T {MOS junction areas are left at 0 so the kit computes them from w (pre_layout=1).} -600 -560 0 0 0.2 0.2 {}
T {Stacks of four bias units set 5 uA at the bias unit's own density, so the pump tracks the reference.} -600 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l101 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l102 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 0 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {W 8u L 1u: PMOS bias unit, four in series give 5 uA} 40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l104 sig_type=std_logic lab=p1}
C {lab_pin.sym} 480 0 0 0 {name=l105 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 30 0 0 {name=l106 sig_type=std_logic lab=p2}
C {lab_pin.sym} 520 0 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {PMOS bias unit} 540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l108 sig_type=std_logic lab=p2}
C {lab_pin.sym} 980 0 0 0 {name=l109 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 30 0 0 {name=l110 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1020 0 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {PMOS bias unit} 1040 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l112 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1480 0 0 0 {name=l113 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 30 0 0 {name=l114 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1520 0 0 0 {name=l115 sig_type=std_logic lab=vdd}
T {PMOS bias unit} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l116 sig_type=std_logic lab=pd}
C {lab_pin.sym} -20 300 0 0 {name=l117 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 330 0 0 {name=l118 sig_type=std_logic lab=q3}
C {lab_pin.sym} 20 300 0 0 {name=l119 sig_type=std_logic lab=vss}
T {W 4u L 1u: NMOS bias unit, four in series give 5 uA} 40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l120 sig_type=std_logic lab=q3}
C {lab_pin.sym} 480 300 0 0 {name=l121 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 330 0 0 {name=l122 sig_type=std_logic lab=q2}
C {lab_pin.sym} 520 300 0 0 {name=l123 sig_type=std_logic lab=vss}
T {NMOS bias unit} 540 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l124 sig_type=std_logic lab=q2}
C {lab_pin.sym} 980 300 0 0 {name=l125 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 330 0 0 {name=l126 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1020 300 0 0 {name=l127 sig_type=std_logic lab=vss}
T {NMOS bias unit} 1040 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l128 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1480 300 0 0 {name=l129 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 330 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l131 sig_type=std_logic lab=vss}
T {NMOS bias unit} 1540 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l132 sig_type=std_logic lab=pu}
C {lab_pin.sym} -20 600 0 0 {name=l133 sig_type=std_logic lab=upa_n}
C {lab_pin.sym} 20 630 0 0 {name=l134 sig_type=std_logic lab=outa}
C {lab_pin.sym} 20 600 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {W 1u L 0.13u: small switch, little charge injection} 40 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l136 sig_type=std_logic lab=pu}
C {lab_pin.sym} 480 600 0 0 {name=l137 sig_type=std_logic lab=upb_n}
C {lab_pin.sym} 520 630 0 0 {name=l138 sig_type=std_logic lab=outb}
C {lab_pin.sym} 520 600 0 0 {name=l139 sig_type=std_logic lab=vdd}
T {same as M9} 540 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l140 sig_type=std_logic lab=outa}
C {lab_pin.sym} 980 600 0 0 {name=l141 sig_type=std_logic lab=dna}
C {lab_pin.sym} 1020 630 0 0 {name=l142 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 600 0 0 {name=l143 sig_type=std_logic lab=vss}
T {W 0.5u L 0.13u: small switch, little charge injection} 1040 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l144 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1480 600 0 0 {name=l145 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1520 630 0 0 {name=l146 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 600 0 0 {name=l147 sig_type=std_logic lab=vss}
T {same as M11} 1540 670 0 0 0.2 0.2 {}
