v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=clkp}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=clkn}
C {opin.sym} -600 -340 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -310 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=rst_n}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=p}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=en}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=vbn}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=vss}
T {============================================================
cml_div2.sch      First CML divide-by-two, clocked from the tank
============================================================} -600 -660 0 0 0.3 0.3 {}
T {MOS junction areas are left at 0 so the kit computes them from w (pre_layout=1).} -600 -480 0 0 0.2 0.2 {}
T {vbn is not used here. It stays in the port list that the DCO bench also instantiates.} -600 -450 0 0 0.2 0.2 {}
T {clock bias} -400 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l101 sig_type=std_logic lab=vrep}
T {about 5.3 kohm: 90 uA into the replica} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l102 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 480 0 0 0 {name=l103 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 520 30 0 0 {name=l104 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 520 0 0 0 {name=l105 sig_type=std_logic lab=vss}
T {W 5u: a quarter of a clock device} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=R2 w=0.5u l=7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l106 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1000 30 0 0 {name=l107 sig_type=std_logic lab=ckp}
T {about 19 kohm: 4 ns with the coupling cap} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=R3 w=0.5u l=7u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l108 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1500 30 0 0 {name=l109 sig_type=std_logic lab=ckn}
T {matches R2} 1540 40 0 0 0.2 0.2 {}
T {clock coupling} -400 580 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 w=12u l=12u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 570 0 0 {name=l110 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 0 630 0 0 {name=l111 sig_type=std_logic lab=ckp}
T {216 fF: passes three quarters of the tank swing} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=C2 w=12u l=12u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 500 570 0 0 {name=l112 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 500 630 0 0 {name=l113 sig_type=std_logic lab=ckn}
T {matches C1} 540 640 0 0 0.2 0.2 {}
T {master latch} -400 1180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M2 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l114 sig_type=std_logic lab=sm}
C {lab_pin.sym} -20 1200 0 0 {name=l115 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 20 1230 0 0 {name=l116 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 20 1200 0 0 {name=l117 sig_type=std_logic lab=vss}
T {W 20u: clock device is the tail, 0.8 mA per latch at typ} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=M3 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l118 sig_type=std_logic lab=hm}
C {lab_pin.sym} 480 1200 0 0 {name=l119 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 520 1230 0 0 {name=l120 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 520 1200 0 0 {name=l121 sig_type=std_logic lab=vss}
T {matches M2} 540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=M4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l122 sig_type=std_logic lab=mn}
C {lab_pin.sym} 980 1200 0 0 {name=l123 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 1230 0 0 {name=l124 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1020 1200 0 0 {name=l125 sig_type=std_logic lab=vss}
T {W 6u: sense pair steers fully at 0.3 V} 1040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=M5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l126 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1480 1200 0 0 {name=l127 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1520 1230 0 0 {name=l128 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1520 1200 0 0 {name=l129 sig_type=std_logic lab=vss}
T {matches M4} 1540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l130 sig_type=std_logic lab=mn}
C {lab_pin.sym} -20 1500 0 0 {name=l131 sig_type=std_logic lab=mp}
C {lab_pin.sym} 20 1530 0 0 {name=l132 sig_type=std_logic lab=hm}
C {lab_pin.sym} 20 1500 0 0 {name=l133 sig_type=std_logic lab=vss}
T {W 4u: weaker hold pair lets the stage reach 8.6 GHz} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l134 sig_type=std_logic lab=mp}
C {lab_pin.sym} 480 1500 0 0 {name=l135 sig_type=std_logic lab=mn}
C {lab_pin.sym} 520 1530 0 0 {name=l136 sig_type=std_logic lab=hm}
C {lab_pin.sym} 520 1500 0 0 {name=l137 sig_type=std_logic lab=vss}
T {matches M6} 540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1500 0 0 {name=R4 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1470 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1530 0 0 {name=l139 sig_type=std_logic lab=mp}
T {about 1.1 kohm: 0.3 V per side at slow} 1040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1500 0 0 {name=R5 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1470 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 1530 0 0 {name=l141 sig_type=std_logic lab=mn}
T {matches R4} 1540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C3 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l142 sig_type=std_logic lab=mp}
C {lab_pin.sym} 0 1830 0 0 {name=l143 sig_type=std_logic lab=vss}
T {master wire} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1800 0 0 {name=C4 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 500 1770 0 0 {name=l144 sig_type=std_logic lab=mn}
C {lab_pin.sym} 500 1830 0 0 {name=l145 sig_type=std_logic lab=vss}
T {master wire} 540 1840 0 0 0.2 0.2 {}
T {slave latch} -400 2380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M8 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l146 sig_type=std_logic lab=ss}
C {lab_pin.sym} -20 2400 0 0 {name=l147 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 2430 0 0 {name=l148 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 20 2400 0 0 {name=l149 sig_type=std_logic lab=vss}
T {matches M2} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2400 0 0 {name=M9 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l150 sig_type=std_logic lab=hs}
C {lab_pin.sym} 480 2400 0 0 {name=l151 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 520 2430 0 0 {name=l152 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 520 2400 0 0 {name=l153 sig_type=std_logic lab=vss}
T {matches M2} 540 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2400 0 0 {name=M10 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l154 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 2400 0 0 {name=l155 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1020 2430 0 0 {name=l156 sig_type=std_logic lab=ss}
C {lab_pin.sym} 1020 2400 0 0 {name=l157 sig_type=std_logic lab=vss}
T {matches M4} 1040 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=M11 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l158 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 2400 0 0 {name=l159 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1520 2430 0 0 {name=l160 sig_type=std_logic lab=ss}
C {lab_pin.sym} 1520 2400 0 0 {name=l161 sig_type=std_logic lab=vss}
T {matches M4} 1540 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l162 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 2700 0 0 {name=l163 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 2730 0 0 {name=l164 sig_type=std_logic lab=hs}
C {lab_pin.sym} 20 2700 0 0 {name=l165 sig_type=std_logic lab=vss}
T {matches M6} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2700 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2670 0 0 {name=l166 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 2700 0 0 {name=l167 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 2730 0 0 {name=l168 sig_type=std_logic lab=hs}
C {lab_pin.sym} 520 2700 0 0 {name=l169 sig_type=std_logic lab=vss}
T {matches M6} 540 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 2700 0 0 {name=R6 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2670 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 2730 0 0 {name=l171 sig_type=std_logic lab=outp}
T {matches R4} 1040 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 2700 0 0 {name=R7 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2670 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 2730 0 0 {name=l173 sig_type=std_logic lab=outn}
T {matches R4} 1540 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=C5 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l174 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 3030 0 0 {name=l175 sig_type=std_logic lab=vss}
T {output wire to the next stage} 40 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3000 0 0 {name=C6 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 500 2970 0 0 {name=l176 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 3030 0 0 {name=l177 sig_type=std_logic lab=vss}
T {output wire to the next stage} 540 3040 0 0 0.2 0.2 {}
T {enable} -400 3580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=M14 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l178 sig_type=std_logic lab=vsw}
C {lab_pin.sym} -20 3600 0 0 {name=l179 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 3630 0 0 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3600 0 0 {name=l181 sig_type=std_logic lab=vss}
T {W 16u: about 40 mV at 1.7 mA} 40 3640 0 0 0.2 0.2 {}
T {reset hold} -400 4180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4230 0 0 {name=l182 sig_type=std_logic lab=mn}
C {lab_pin.sym} -20 4200 0 0 {name=l183 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 20 4170 0 0 {name=l184 sig_type=std_logic lab=mp}
C {lab_pin.sym} 20 4200 0 0 {name=l185 sig_type=std_logic lab=vdd}
T {W 4u: holds the latch near balance in reset} 40 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 4200 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 4230 0 0 {name=l186 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 4200 0 0 {name=l187 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 520 4170 0 0 {name=l188 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 4200 0 0 {name=l189 sig_type=std_logic lab=vdd}
T {matches M15} 540 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4200 0 0 {name=M17 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4170 0 0 {name=l190 sig_type=std_logic lab=mn}
C {lab_pin.sym} 980 4200 0 0 {name=l191 sig_type=std_logic lab=set}
C {lab_pin.sym} 1020 4230 0 0 {name=l192 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 4200 0 0 {name=l193 sig_type=std_logic lab=vss}
T {W 0.3u L 0.5u: 40 mV of release polarity} 1040 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4200 0 0 {name=M18 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4170 0 0 {name=l194 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 4200 0 0 {name=l195 sig_type=std_logic lab=set}
C {lab_pin.sym} 1520 4230 0 0 {name=l196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 4200 0 0 {name=l197 sig_type=std_logic lab=vss}
T {matches M17} 1540 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4500 0 0 {name=M19 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4470 0 0 {name=l198 sig_type=std_logic lab=mp}
C {lab_pin.sym} -20 4500 0 0 {name=l199 sig_type=std_logic lab=clear}
C {lab_pin.sym} 20 4530 0 0 {name=l200 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4500 0 0 {name=l201 sig_type=std_logic lab=vss}
T {matches M17} 40 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4500 0 0 {name=M20 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 4470 0 0 {name=l202 sig_type=std_logic lab=outp}
C {lab_pin.sym} 480 4500 0 0 {name=l203 sig_type=std_logic lab=clear}
C {lab_pin.sym} 520 4530 0 0 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 4500 0 0 {name=l205 sig_type=std_logic lab=vss}
T {matches M17} 540 4540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 4500 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 4500 0 0 {name=l206 sig_type=std_logic lab=p}
C {lab_pin.sym} 1040 4500 0 0 {name=l207 sig_type=std_logic lab=pn}
T {smallest kit inverter} 1040 4540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1500 4500 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 4480 0 0 {name=l208 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1440 4520 0 0 {name=l209 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1560 4500 0 0 {name=l210 sig_type=std_logic lab=set}
T {set while held with p high} 1540 4540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 4800 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 4780 0 0 {name=l211 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} -60 4820 0 0 {name=l212 sig_type=std_logic lab=p}
C {lab_pin.sym} 60 4800 0 0 {name=l213 sig_type=std_logic lab=clear}
T {clear while held with p low} 40 4840 0 0 0.2 0.2 {}
