v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
dco_bank_coarse.sch   Six binary switched-cmim cells, bit 1 adds capacitance
============================================================} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=tankp}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=tankn}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=c0}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=c1}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=c2}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=c3}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=c4}
C {ipin.sym} -600 -390 0 0 {name=p8 lab=c5}
C {iopin.sym} -600 -360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -330 0 0 {name=p10 lab=vss}
T {MOS junction areas are left at 0 so the kit computes them from w (pre_layout=1).
Bit k repeats the unit cell 2^k times through m, so the weights stay binary.
The switch nodes follow the inverted bit through rhigh, low when the cell is on
and high when it is off, which keeps the off junctions reverse biased. The first
inverter is sized for this load, since the switch conducts only once the nodes fall.} -600 -300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=c0}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=cb0}
T {inv_1: moves the switch nodes of one unit in about 1 ns} -40 30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 0 0 0 {name=l3 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 340 0 0 0 {name=l4 sig_type=std_logic lab=on0}
T {inv_1: switch gate of one unit} 260 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=2.79u l=2.79u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=a0}
T {2.79u side, m 1: step near 19 MHz a unit} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 model=cap_cmim w=2.79u l=2.79u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=b0}
T {matches the tankp side} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1 l=0.13u w=5.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=a0}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {W 5.4u ng 2: Q 28 on, 3.1 fF left when off} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=R1 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l13 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1500 30 0 0 {name=l14 sig_type=std_logic lab=a0}
T {l 20u: far above the off junction's reactance} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 0 0 0 {name=R2 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l15 sig_type=std_logic lab=cb0}
C {lab_pin.sym} 1800 30 0 0 {name=l16 sig_type=std_logic lab=b0}
T {matches the a side} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 400 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 400 0 0 {name=l17 sig_type=std_logic lab=c1}
C {lab_pin.sym} 40 400 0 0 {name=l18 sig_type=std_logic lab=cb1}
T {inv_1: moves the switch nodes of 2 units in about 1 ns} -40 430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 400 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 400 0 0 {name=l19 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 340 400 0 0 {name=l20 sig_type=std_logic lab=on1}
T {inv_1: switch gate of 2 units} 260 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C3 model=cap_cmim w=2.79u l=2.79u m=2 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l21 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 600 430 0 0 {name=l22 sig_type=std_logic lab=a1}
T {m 2: bit 1} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=C4 model=cap_cmim w=2.79u l=2.79u m=2 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l23 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 900 430 0 0 {name=l24 sig_type=std_logic lab=b1}
T {m 2: bit 1} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M2 l=0.13u w=5.4u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l25 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1180 400 0 0 {name=l26 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1220 430 0 0 {name=l27 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {m 2: bit 1} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 400 0 0 {name=R3 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1500 370 0 0 {name=l29 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1500 430 0 0 {name=l30 sig_type=std_logic lab=a1}
T {m 2: bit 1} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 400 0 0 {name=R4 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1800 370 0 0 {name=l31 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1800 430 0 0 {name=l32 sig_type=std_logic lab=b1}
T {m 2: bit 1} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 800 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 800 0 0 {name=l33 sig_type=std_logic lab=c2}
C {lab_pin.sym} 40 800 0 0 {name=l34 sig_type=std_logic lab=cb2}
T {inv_1: moves the switch nodes of 4 units in about 1 ns} -40 830 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 800 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 800 0 0 {name=l35 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 340 800 0 0 {name=l36 sig_type=std_logic lab=on2}
T {inv_1: switch gate of 4 units} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C5 model=cap_cmim w=2.79u l=2.79u m=4 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l37 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 600 830 0 0 {name=l38 sig_type=std_logic lab=a2}
T {m 4: bit 2} 640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=C6 model=cap_cmim w=2.79u l=2.79u m=4 spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l39 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 900 830 0 0 {name=l40 sig_type=std_logic lab=b2}
T {m 4: bit 2} 940 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M3 l=0.13u w=5.4u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l41 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1180 800 0 0 {name=l42 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1220 830 0 0 {name=l43 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1220 800 0 0 {name=l44 sig_type=std_logic lab=vss}
T {m 4: bit 2} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 800 0 0 {name=R5 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1500 770 0 0 {name=l45 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 1500 830 0 0 {name=l46 sig_type=std_logic lab=a2}
T {m 4: bit 2} 1540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 800 0 0 {name=R6 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1800 770 0 0 {name=l47 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 1800 830 0 0 {name=l48 sig_type=std_logic lab=b2}
T {m 4: bit 2} 1840 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 1200 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1200 0 0 {name=l49 sig_type=std_logic lab=c3}
C {lab_pin.sym} 40 1200 0 0 {name=l50 sig_type=std_logic lab=cb3}
T {inv_2: moves the switch nodes of 8 units in about 1 ns} -40 1230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 1200 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 1200 0 0 {name=l51 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 340 1200 0 0 {name=l52 sig_type=std_logic lab=on3}
T {inv_2: switch gate of 8 units} 260 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=C7 model=cap_cmim w=2.79u l=2.79u m=8 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l53 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 600 1230 0 0 {name=l54 sig_type=std_logic lab=a3}
T {m 8: bit 3} 640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=C8 model=cap_cmim w=2.79u l=2.79u m=8 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l55 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 900 1230 0 0 {name=l56 sig_type=std_logic lab=b3}
T {m 8: bit 3} 940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M4 l=0.13u w=5.4u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l57 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1180 1200 0 0 {name=l58 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1220 1230 0 0 {name=l59 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1220 1200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {m 8: bit 3} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 1200 0 0 {name=R7 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1500 1170 0 0 {name=l61 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 1500 1230 0 0 {name=l62 sig_type=std_logic lab=a3}
T {m 8: bit 3} 1540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 1200 0 0 {name=R8 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1800 1170 0 0 {name=l63 sig_type=std_logic lab=cb3}
C {lab_pin.sym} 1800 1230 0 0 {name=l64 sig_type=std_logic lab=b3}
T {m 8: bit 3} 1840 1240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 1600 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1600 0 0 {name=l65 sig_type=std_logic lab=c4}
C {lab_pin.sym} 40 1600 0 0 {name=l66 sig_type=std_logic lab=cb4}
T {inv_4: moves the switch nodes of 16 units in about 1 ns} -40 1630 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 1600 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 1600 0 0 {name=l67 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 340 1600 0 0 {name=l68 sig_type=std_logic lab=on4}
T {inv_4: switch gate of 16 units} 260 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=C9 model=cap_cmim w=2.79u l=2.79u m=16 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l69 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 600 1630 0 0 {name=l70 sig_type=std_logic lab=a4}
T {m 16: bit 4} 640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1600 0 0 {name=C10 model=cap_cmim w=2.79u l=2.79u m=16 spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l71 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 900 1630 0 0 {name=l72 sig_type=std_logic lab=b4}
T {m 16: bit 4} 940 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=M5 l=0.13u w=5.4u ng=2 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l73 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1180 1600 0 0 {name=l74 sig_type=std_logic lab=on4}
C {lab_pin.sym} 1220 1630 0 0 {name=l75 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1220 1600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {m 16: bit 4} 1240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 1600 0 0 {name=R9 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=16}
C {lab_pin.sym} 1500 1570 0 0 {name=l77 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 1500 1630 0 0 {name=l78 sig_type=std_logic lab=a4}
T {m 16: bit 4} 1540 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 1600 0 0 {name=R10 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=16}
C {lab_pin.sym} 1800 1570 0 0 {name=l79 sig_type=std_logic lab=cb4}
C {lab_pin.sym} 1800 1630 0 0 {name=l80 sig_type=std_logic lab=b4}
T {m 16: bit 4} 1840 1640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 0 2000 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 2000 0 0 {name=l81 sig_type=std_logic lab=c5}
C {lab_pin.sym} 40 2000 0 0 {name=l82 sig_type=std_logic lab=cb5}
T {inv_8: moves the switch nodes of 32 units in about 1 ns} -40 2030 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 2000 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 2000 0 0 {name=l83 sig_type=std_logic lab=cb5}
C {lab_pin.sym} 340 2000 0 0 {name=l84 sig_type=std_logic lab=on5}
T {inv_4: switch gate of 32 units} 260 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=C11 model=cap_cmim w=2.79u l=2.79u m=32 spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l85 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 600 2030 0 0 {name=l86 sig_type=std_logic lab=a5}
T {m 32: bit 5} 640 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2000 0 0 {name=C12 model=cap_cmim w=2.79u l=2.79u m=32 spiceprefix=X}
C {lab_pin.sym} 900 1970 0 0 {name=l87 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 900 2030 0 0 {name=l88 sig_type=std_logic lab=b5}
T {m 32: bit 5} 940 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=M6 l=0.13u w=5.4u ng=2 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l89 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1180 2000 0 0 {name=l90 sig_type=std_logic lab=on5}
C {lab_pin.sym} 1220 2030 0 0 {name=l91 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1220 2000 0 0 {name=l92 sig_type=std_logic lab=vss}
T {m 32: bit 5} 1240 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 2000 0 0 {name=R11 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=32}
C {lab_pin.sym} 1500 1970 0 0 {name=l93 sig_type=std_logic lab=cb5}
C {lab_pin.sym} 1500 2030 0 0 {name=l94 sig_type=std_logic lab=a5}
T {m 32: bit 5} 1540 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 2000 0 0 {name=R12 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=32}
C {lab_pin.sym} 1800 1970 0 0 {name=l95 sig_type=std_logic lab=cb5}
C {lab_pin.sym} 1800 2030 0 0 {name=l96 sig_type=std_logic lab=b5}
T {m 32: bit 5} 1840 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=C13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l97 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 2400 30 0 0 {name=l98 sig_type=std_logic lab=vss}
T {10f: tank rail along the bank} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 0 0 0 {name=C14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=l99 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2700 30 0 0 {name=l100 sig_type=std_logic lab=vss}
T {matches C13} 2740 40 0 0 0.2 0.2 {}
