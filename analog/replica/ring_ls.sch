v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ring_ls.sch      Ring tap to 1.2 V level shifter
============================================================} -600 -660 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=in_b}
C {opin.sym} -600 -340 0 0 {name=p3 lab=out}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=vbp}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=vss}
T {MOS junction areas are left at 0 so the kit computes them from w (pre_layout=1).} -600 -560 0 0 0.2 0.2 {}
T {A PMOS pair on a tail current switches from taps near ground, so the delay hardly moves with the ring supply.} -600 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l101 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l102 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {W 8u L 1u: the PMOS bias unit, 20 uA tail} 40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l104 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 0 0 0 {name=l105 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 520 30 0 0 {name=l106 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 520 0 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {W 2u L 0.25u: switches fully on a 0.45 V tap, light load on the ring} 540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M3 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l108 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l109 sig_type=std_logic lab=in}
C {lab_pin.sym} 1020 30 0 0 {name=l110 sig_type=std_logic lab=swing}
C {lab_pin.sym} 1020 0 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {same as M2} 1040 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l112 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1480 0 0 0 {name=l113 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1520 30 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l115 sig_type=std_logic lab=vss}
T {W 1u L 0.5u: mirror at 20 uA, fall within 0.55 ns} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l116 sig_type=std_logic lab=swing}
C {lab_pin.sym} 1980 0 0 0 {name=l117 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2020 30 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l119 sig_type=std_logic lab=vss}
T {same as M4} 2040 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2500 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2460 0 0 0 {name=l120 sig_type=std_logic lab=swing}
C {lab_pin.sym} 2540 0 0 0 {name=l121 sig_type=std_logic lab=out}
