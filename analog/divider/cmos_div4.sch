v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=rst_n}
C {opin.sym} -600 -340 0 0 {name=p3 lab=div}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vss}
T {============================================================
cmos_div4.sch      TSPC divide-by-four with reset
============================================================} -600 -660 0 0 0.3 0.3 {}
T {MOS junction areas are left at 0 so the kit computes them from w (pre_layout=1).} -600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l100 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l101 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 -30 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {W 1u: TSPC input stage} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l104 sig_type=std_logic lab=x1}
C {lab_pin.sym} 480 0 0 0 {name=l105 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 -30 0 0 {name=l106 sig_type=std_logic lab=a1}
C {lab_pin.sym} 520 0 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {matches M1} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l108 sig_type=std_logic lab=x1}
C {lab_pin.sym} 980 0 0 0 {name=l109 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1020 30 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l111 sig_type=std_logic lab=vss}
T {W 0.5u: minimum drive is enough at 1 GHz} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l112 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1480 0 0 0 {name=l113 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 -30 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l115 sig_type=std_logic lab=vdd}
T {W 1u: precharge} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l116 sig_type=std_logic lab=y1}
C {lab_pin.sym} -20 300 0 0 {name=l117 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 330 0 0 {name=l118 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 300 0 0 {name=l119 sig_type=std_logic lab=vss}
T {W 1u: evaluate stack of three} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l120 sig_type=std_logic lab=b1}
C {lab_pin.sym} 480 300 0 0 {name=l121 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 520 330 0 0 {name=l122 sig_type=std_logic lab=c1}
C {lab_pin.sym} 520 300 0 0 {name=l123 sig_type=std_logic lab=vss}
T {W 1u: reset opens the evaluate path} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l124 sig_type=std_logic lab=c1}
C {lab_pin.sym} 980 300 0 0 {name=l125 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1020 330 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l127 sig_type=std_logic lab=vss}
T {matches M5} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l128 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1480 300 0 0 {name=l129 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1520 270 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l131 sig_type=std_logic lab=vdd}
T {W 0.5u: holds y high in reset} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l132 sig_type=std_logic lab=q1}
C {lab_pin.sym} -20 600 0 0 {name=l133 sig_type=std_logic lab=y1}
C {lab_pin.sym} 20 570 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {W 1u: output stage} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l136 sig_type=std_logic lab=q1}
C {lab_pin.sym} 480 600 0 0 {name=l137 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 630 0 0 {name=l138 sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 600 0 0 {name=l139 sig_type=std_logic lab=vss}
T {W 1u: output stack of two} 540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l140 sig_type=std_logic lab=d1}
C {lab_pin.sym} 980 600 0 0 {name=l141 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1020 630 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l143 sig_type=std_logic lab=vss}
T {matches M10} 1040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l144 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1480 600 0 0 {name=l145 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1520 630 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l147 sig_type=std_logic lab=vss}
T {W 0.5u: static clear of the output} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l148 sig_type=std_logic lab=a2}
C {lab_pin.sym} -20 900 0 0 {name=l149 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 870 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l151 sig_type=std_logic lab=vdd}
T {W 1u: TSPC input stage} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 930 0 0 {name=l152 sig_type=std_logic lab=x2}
C {lab_pin.sym} 480 900 0 0 {name=l153 sig_type=std_logic lab=q1}
C {lab_pin.sym} 520 870 0 0 {name=l154 sig_type=std_logic lab=a2}
C {lab_pin.sym} 520 900 0 0 {name=l155 sig_type=std_logic lab=vdd}
T {matches M13} 540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l156 sig_type=std_logic lab=x2}
C {lab_pin.sym} 980 900 0 0 {name=l157 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1020 930 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l159 sig_type=std_logic lab=vss}
T {W 0.5u: minimum drive is enough at 1 GHz} 1040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l160 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1480 900 0 0 {name=l161 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1520 870 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 900 0 0 {name=l163 sig_type=std_logic lab=vdd}
T {W 1u: precharge} 1540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l164 sig_type=std_logic lab=y2}
C {lab_pin.sym} -20 1200 0 0 {name=l165 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 1230 0 0 {name=l166 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 1200 0 0 {name=l167 sig_type=std_logic lab=vss}
T {W 1u: evaluate stack of three} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l168 sig_type=std_logic lab=b2}
C {lab_pin.sym} 480 1200 0 0 {name=l169 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 520 1230 0 0 {name=l170 sig_type=std_logic lab=c2}
C {lab_pin.sym} 520 1200 0 0 {name=l171 sig_type=std_logic lab=vss}
T {W 1u: reset opens the evaluate path} 540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l172 sig_type=std_logic lab=c2}
C {lab_pin.sym} 980 1200 0 0 {name=l173 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1020 1230 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l175 sig_type=std_logic lab=vss}
T {matches M17} 1040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 0 {name=l176 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1480 1200 0 0 {name=l177 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1520 1170 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1200 0 0 {name=l179 sig_type=std_logic lab=vdd}
T {W 0.5u: holds y high in reset} 1540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l180 sig_type=std_logic lab=q2}
C {lab_pin.sym} -20 1500 0 0 {name=l181 sig_type=std_logic lab=y2}
C {lab_pin.sym} 20 1470 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l183 sig_type=std_logic lab=vdd}
T {W 1u: output stage} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l184 sig_type=std_logic lab=q2}
C {lab_pin.sym} 480 1500 0 0 {name=l185 sig_type=std_logic lab=q1}
C {lab_pin.sym} 520 1530 0 0 {name=l186 sig_type=std_logic lab=d2}
C {lab_pin.sym} 520 1500 0 0 {name=l187 sig_type=std_logic lab=vss}
T {W 1u: output stack of two} 540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l188 sig_type=std_logic lab=d2}
C {lab_pin.sym} 980 1500 0 0 {name=l189 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1020 1530 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l191 sig_type=std_logic lab=vss}
T {matches M22} 1040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l192 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1480 1500 0 0 {name=l193 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1520 1530 0 0 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1500 0 0 {name=l195 sig_type=std_logic lab=vss}
T {W 0.5u: static clear of the output} 1540 1540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1800 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1800 0 0 {name=l196 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 40 1800 0 0 {name=l197 sig_type=std_logic lab=hold}
T {reset polarity} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 1800 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 1800 0 0 {name=l198 sig_type=std_logic lab=q2}
C {lab_pin.sym} 540 1800 0 0 {name=l199 sig_type=std_logic lab=qb}
T {isolates the dynamic output} 540 1840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1000 1800 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 1800 0 0 {name=l200 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1040 1800 0 0 {name=l201 sig_type=std_logic lab=div}
T {drives the TDC entry and its wire} 1040 1840 0 0 0.2 0.2 {}
