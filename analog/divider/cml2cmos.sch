v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -340 0 0 {name=p3 lab=out}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=vbn}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=vss}
T {============================================================
cml2cmos.sch      CML to rail-to-rail converter for the /4
============================================================} -600 -660 0 0 0.3 0.3 {}
T {MOS junction areas are left at 0 so the kit computes them from w (pre_layout=1).} -600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l100 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l101 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l102 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 20 0 0 0 {name=l103 sig_type=std_logic lab=vss}
T {m 5 units: 100 uA, 14 V/ns into 7 fF} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l104 sig_type=std_logic lab=dn}
C {lab_pin.sym} 480 0 0 0 {name=l105 sig_type=std_logic lab=inp}
C {lab_pin.sym} 520 30 0 0 {name=l106 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 0 0 0 {name=l107 sig_type=std_logic lab=vss}
T {W 2u: full steering at 0.3 V input} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l108 sig_type=std_logic lab=out0}
C {lab_pin.sym} 980 0 0 0 {name=l109 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 30 0 0 {name=l110 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l111 sig_type=std_logic lab=vss}
T {matches M2} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l112 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1480 0 0 0 {name=l113 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1520 -30 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l115 sig_type=std_logic lab=vdd}
T {W 2u: mirror load, pole well above 1 GHz} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l116 sig_type=std_logic lab=out0}
C {lab_pin.sym} -20 300 0 0 {name=l117 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 270 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {matches M4} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l120 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 480 300 0 0 {name=l121 sig_type=std_logic lab=en}
C {lab_pin.sym} 520 330 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l123 sig_type=std_logic lab=vss}
T {W 4u: enable switch, 100 uA} 540 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 300 0 0 {name=l124 sig_type=std_logic lab=out0}
C {lab_pin.sym} 1040 300 0 0 {name=l125 sig_type=std_logic lab=out1}
T {restores rail levels} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 300 0 0 {name=l126 sig_type=std_logic lab=out1}
C {lab_pin.sym} 1540 300 0 0 {name=l127 sig_type=std_logic lab=out}
T {drives the /4 clock} 1540 340 0 0 0.2 0.2 {}
