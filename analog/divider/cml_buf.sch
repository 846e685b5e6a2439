v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -340 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -310 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=en}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=vbn}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=vss}
T {============================================================
cml_buf.sch      Two-stage CML output buffer
============================================================} -600 -660 0 0 0.3 0.3 {}
T {MOS junction areas are left at 0 so the kit computes them from w (pre_layout=1).} -600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l100 sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 0 0 0 {name=l101 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l102 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 20 0 0 0 {name=l103 sig_type=std_logic lab=vss}
T {m 20 units: first stage tail} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l104 sig_type=std_logic lab=an}
C {lab_pin.sym} 480 0 0 0 {name=l105 sig_type=std_logic lab=inp}
C {lab_pin.sym} 520 30 0 0 {name=l106 sig_type=std_logic lab=ta}
C {lab_pin.sym} 520 0 0 0 {name=l107 sig_type=std_logic lab=vss}
T {W 4u: light load on the divider output} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l108 sig_type=std_logic lab=ap}
C {lab_pin.sym} 980 0 0 0 {name=l109 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 30 0 0 {name=l110 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1020 0 0 0 {name=l111 sig_type=std_logic lab=vss}
T {matches M2} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R1 w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 30 0 0 {name=l113 sig_type=std_logic lab=ap}
T {rppd 1 kohm: 0.4 V into the second stage} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R2 w=1u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 330 0 0 {name=l115 sig_type=std_logic lab=an}
T {matches R1} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M4 l=1u w=4u ng=1 m=120 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l116 sig_type=std_logic lab=tb}
C {lab_pin.sym} 480 300 0 0 {name=l117 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 330 0 0 {name=l118 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 520 300 0 0 {name=l119 sig_type=std_logic lab=vss}
T {m 120 units: output stage tail} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M5 l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l120 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 300 0 0 {name=l121 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1020 330 0 0 {name=l122 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1020 300 0 0 {name=l123 sig_type=std_logic lab=vss}
T {W 24u: switches the output tail fully} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M6 l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l124 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 300 0 0 {name=l125 sig_type=std_logic lab=an}
C {lab_pin.sym} 1520 330 0 0 {name=l126 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1520 300 0 0 {name=l127 sig_type=std_logic lab=vss}
T {matches M5} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R3 w=4u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l129 sig_type=std_logic lab=outp}
T {rppd 150 ohm: back termination} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=R4 w=4u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 630 0 0 {name=l131 sig_type=std_logic lab=outn}
T {matches R3} 540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M7 l=0.13u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l132 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 980 600 0 0 {name=l133 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 630 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l135 sig_type=std_logic lab=vss}
T {W 40u: enable switch, 3 mA} 1040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=C1 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l136 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1500 630 0 0 {name=l137 sig_type=std_logic lab=vss}
T {interstage wire} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C2 C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l138 sig_type=std_logic lab=an}
C {lab_pin.sym} 0 930 0 0 {name=l139 sig_type=std_logic lab=vss}
T {interstage wire} 40 940 0 0 0.2 0.2 {}
