v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
rep_follower.sch      Split ring and line followers of both rails
============================================================} -600 -660 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=vctrl_s}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=vctrl_f}
C {opin.sym} -600 -340 0 0 {name=p3 lab=ring_s}
C {opin.sym} -600 -310 0 0 {name=p4 lab=ring_f}
C {opin.sym} -600 -280 0 0 {name=p5 lab=vreg_s}
C {opin.sym} -600 -250 0 0 {name=p6 lab=vreg_f}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=vss}
T {MOS junction areas are left at 0 so the kit computes them from w (pre_layout=1).} -600 -720 0 0 0.2 0.2 {}
T {Each follower sits in an isolated p-well tied to its source, so its Vth carries no body effect.} -600 -680 0 0 0.2 0.2 {}
T {Ring and line followers share one control but not one output, so a conversion never loads a ring.} -600 -640 0 0 0.2 0.2 {}
T {A line cell draws 0.93 of a ring cell's current (typical, 240 MHz), so the line followers get 93 um a cell.} -600 -600 0 0 0.2 0.2 {}
T {The line gates sit behind R1 and R2 because a follower driving a large capacitor shows a negative input} -600 -560 0 0 0.2 0.2 {}
T {resistance near its output pole. C5 and C6 hold the gates, or they would ride on the line supplies.} -600 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=1700u ng=85 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l101 sig_type=std_logic lab=vctrl_s}
C {lab_pin.sym} 20 30 0 0 {name=l102 sig_type=std_logic lab=ring_s}
C {lab_pin.sym} 20 0 0 0 {name=l103 sig_type=std_logic lab=ring_s}
T {L 2u: long-channel Vth near 0.2 V, W 1700u: 100 um a ring cell, Vgs 0.26 V at ss 1.14 V -20 C} 40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 500 0 0 0 {name=D1
model=isolbox
l=30u
w=225u
spiceprefix=X}
C {lab_pin.sym} 500 -60 0 0 {name=l104 sig_type=std_logic lab=ring_s}
C {lab_pin.sym} 500 0 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 60 0 0 {name=l106 sig_type=std_logic lab=vss}
T {225 x 30 um: encloses M1's 85 fingers} 540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M2 l=2u w=2420u ng=121 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l108 sig_type=std_logic lab=gate_s}
C {lab_pin.sym} 1020 30 0 0 {name=l109 sig_type=std_logic lab=vreg_s}
C {lab_pin.sym} 1020 0 0 0 {name=l110 sig_type=std_logic lab=vreg_s}
T {W 2420u: the slow line's 26 cells at M1's current density} 1040 70 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1500 0 0 0 {name=D2
model=isolbox
l=30u
w=315u
spiceprefix=X}
C {lab_pin.sym} 1500 -60 0 0 {name=l111 sig_type=std_logic lab=vreg_s}
C {lab_pin.sym} 1500 0 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 60 0 0 {name=l113 sig_type=std_logic lab=vss}
T {315 x 30 um: encloses M2's 121 fingers} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=2u w=1900u ng=95 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l115 sig_type=std_logic lab=vctrl_f}
C {lab_pin.sym} 20 330 0 0 {name=l116 sig_type=std_logic lab=ring_f}
C {lab_pin.sym} 20 300 0 0 {name=l117 sig_type=std_logic lab=ring_f}
T {W 1900u: 100 um a ring cell, as M1} 40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 500 300 0 0 {name=D3
model=isolbox
l=30u
w=250u
spiceprefix=X}
C {lab_pin.sym} 500 240 0 0 {name=l118 sig_type=std_logic lab=ring_f}
C {lab_pin.sym} 500 300 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 360 0 0 {name=l120 sig_type=std_logic lab=vss}
T {250 x 30 um: encloses M3's 95 fingers} 540 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M4 l=2u w=2600u ng=130 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l122 sig_type=std_logic lab=gate_f}
C {lab_pin.sym} 1020 330 0 0 {name=l123 sig_type=std_logic lab=vreg_f}
C {lab_pin.sym} 1020 300 0 0 {name=l124 sig_type=std_logic lab=vreg_f}
T {W 2600u: the fast line's 28 cells at M3's current density} 1040 370 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1500 300 0 0 {name=D4
model=isolbox
l=30u
w=340u
spiceprefix=X}
C {lab_pin.sym} 1500 240 0 0 {name=l125 sig_type=std_logic lab=vreg_f}
C {lab_pin.sym} 1500 300 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 360 0 0 {name=l127 sig_type=std_logic lab=vss}
T {340 x 30 um: encloses M4's 130 fingers} 1540 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R1 w=0.5u l=36u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l128 sig_type=std_logic lab=vctrl_s}
C {lab_pin.sym} 0 630 0 0 {name=l129 sig_type=std_logic lab=gate_s}
T {100 kohm: M2's gate branch loads the 8 kohm filter by under 10 %} 40 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 600 0 0 {name=R2 w=0.5u l=36u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 0 {name=l130 sig_type=std_logic lab=vctrl_f}
C {lab_pin.sym} 500 630 0 0 {name=l131 sig_type=std_logic lab=gate_f}
T {same as R1, for M4} 540 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=C1 w=58u l=58u model=cap_cmim spiceprefix=X m=2}
C {lab_pin.sym} 1000 570 0 0 {name=l132 sig_type=std_logic lab=ring_s}
C {lab_pin.sym} 1000 630 0 0 {name=l133 sig_type=std_logic lab=vss}
T {2 x 5 pF: ring supply pole far above the loop} 1040 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=C2 w=58u l=58u model=cap_cmim spiceprefix=X m=2}
C {lab_pin.sym} 1500 570 0 0 {name=l134 sig_type=std_logic lab=ring_f}
C {lab_pin.sym} 1500 630 0 0 {name=l135 sig_type=std_logic lab=vss}
T {same as C1} 1540 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C3 w=80u l=80u model=cap_cmim spiceprefix=X m=21}
C {lab_pin.sym} 0 870 0 0 {name=l136 sig_type=std_logic lab=vreg_s}
C {lab_pin.sym} 0 930 0 0 {name=l137 sig_type=std_logic lab=vss}
T {21 x 9.6 pF: a conversion droops the line by at most 2 mV} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 900 0 0 {name=C4 w=80u l=80u model=cap_cmim spiceprefix=X m=21}
C {lab_pin.sym} 500 870 0 0 {name=l138 sig_type=std_logic lab=vreg_f}
C {lab_pin.sym} 500 930 0 0 {name=l139 sig_type=std_logic lab=vss}
T {same as C3} 540 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 900 0 0 {name=C5 w=80u l=80u model=cap_cmim spiceprefix=X m=6}
C {lab_pin.sym} 1000 870 0 0 {name=l140 sig_type=std_logic lab=gate_s}
C {lab_pin.sym} 1000 930 0 0 {name=l141 sig_type=std_logic lab=vss}
T {6 x 9.6 pF: holds M2's gate, 3.6 times its 16 pF} 1040 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=C6 w=80u l=80u model=cap_cmim spiceprefix=X m=6}
C {lab_pin.sym} 1500 870 0 0 {name=l142 sig_type=std_logic lab=gate_f}
C {lab_pin.sym} 1500 930 0 0 {name=l143 sig_type=std_logic lab=vss}
T {same as C5, for M4} 1540 970 0 0 0.2 0.2 {}
