v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
dco_bank_fine.sch     Eight binary capacitive-divider cells for the fine code
============================================================} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=tankp}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=tankn}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=f0}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=f1}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=f2}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=f3}
C {ipin.sym} -600 -420 0 0 {name=p7 lab=f4}
C {ipin.sym} -600 -390 0 0 {name=p8 lab=f5}
C {ipin.sym} -600 -360 0 0 {name=p9 lab=f6}
C {ipin.sym} -600 -330 0 0 {name=p10 lab=f7}
C {iopin.sym} -600 -300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -270 0 0 {name=p12 lab=vss}
T {MOS junction areas are left at 0 so the kit computes them from w (pre_layout=1).
A switched cmim hangs behind a series cmim on a node held by fixed cmim, so one
unit moves the tank by about 1/80 of what the switched cmim alone would.
The divider nodes carry only capacitors, so rhigh ties them to vss for DC.
Bit k repeats the unit cell 2^k times through m, so the weights stay binary.
The switch nodes follow the inverted bit through rhigh, as in the coarse bank.} -600 -300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=f0}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=fb0}
T {inv_1: moves the switch nodes of one unit in about 1 ns} -40 30 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 0 0 0 {name=l3 sig_type=std_logic lab=fb0}
C {lab_pin.sym} 340 0 0 0 {name=l4 sig_type=std_logic lab=on0}
T {inv_1: switch gate of one unit} 260 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=1.25u l=1.25u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 600 30 0 0 {name=l6 sig_type=std_logic lab=xa0}
T {1.25u series: sets the division} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 sig_type=std_logic lab=xa0}
C {lab_pin.sym} 900 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {3u fixed: holds the divider node} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C3 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 sig_type=std_logic lab=xa0}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=a0}
T {2.5u switched: LSB near 0.22 MHz} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C4 model=cap_cmim w=1.25u l=1.25u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1500 30 0 0 {name=l12 sig_type=std_logic lab=xb0}
T {matches the tankp side} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C5 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 sig_type=std_logic lab=xb0}
C {lab_pin.sym} 1800 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {matches the tankp side} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C6 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l15 sig_type=std_logic lab=xb0}
C {lab_pin.sym} 2100 30 0 0 {name=l16 sig_type=std_logic lab=b0}
T {matches the tankp side} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 sig_type=std_logic lab=a0}
C {lab_pin.sym} 2380 0 0 0 {name=l18 sig_type=std_logic lab=on0}
C {lab_pin.sym} 2420 30 0 0 {name=l19 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2420 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {W 1u: Ron far below the switched cmim's reactance} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 0 0 0 {name=R1 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l21 sig_type=std_logic lab=fb0}
C {lab_pin.sym} 2700 30 0 0 {name=l22 sig_type=std_logic lab=a0}
T {l 20u: switch bias, far above the junction reactance} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 0 0 0 {name=R2 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l23 sig_type=std_logic lab=fb0}
C {lab_pin.sym} 3000 30 0 0 {name=l24 sig_type=std_logic lab=b0}
T {matches the one at left} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3300 0 0 0 {name=R3 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3300 30 0 0 {name=l26 sig_type=std_logic lab=xa0}
T {l 20u: DC path for the divider node} 3340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3600 0 0 0 {name=R4 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 30 0 0 {name=l28 sig_type=std_logic lab=xb0}
T {matches the one at left} 3640 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 400 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 400 0 0 {name=l29 sig_type=std_logic lab=f1}
C {lab_pin.sym} 40 400 0 0 {name=l30 sig_type=std_logic lab=fb1}
T {inv_1: moves the switch nodes of 2 units in about 1 ns} -40 430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 400 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 400 0 0 {name=l31 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 340 400 0 0 {name=l32 sig_type=std_logic lab=on1}
T {inv_1: switch gate of 2 units} 260 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C7 model=cap_cmim w=1.25u l=1.25u m=2 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l33 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 600 430 0 0 {name=l34 sig_type=std_logic lab=xa1}
T {m 2: bit 1} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=C8 model=cap_cmim w=3u l=3u m=2 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l35 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 900 430 0 0 {name=l36 sig_type=std_logic lab=vss}
T {m 2: bit 1} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=C9 model=cap_cmim w=2.5u l=2.5u m=2 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l37 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 1200 430 0 0 {name=l38 sig_type=std_logic lab=a1}
T {m 2: bit 1} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=C10 model=cap_cmim w=1.25u l=1.25u m=2 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l39 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1500 430 0 0 {name=l40 sig_type=std_logic lab=xb1}
T {m 2: bit 1} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=C11 model=cap_cmim w=3u l=3u m=2 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l41 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 1800 430 0 0 {name=l42 sig_type=std_logic lab=vss}
T {m 2: bit 1} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=C12 model=cap_cmim w=2.5u l=2.5u m=2 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l43 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 2100 430 0 0 {name=l44 sig_type=std_logic lab=b1}
T {m 2: bit 1} 2140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M2 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l45 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2380 400 0 0 {name=l46 sig_type=std_logic lab=on1}
C {lab_pin.sym} 2420 430 0 0 {name=l47 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2420 400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {m 2: bit 1} 2440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 400 0 0 {name=R5 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2700 370 0 0 {name=l49 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 2700 430 0 0 {name=l50 sig_type=std_logic lab=a1}
T {m 2: bit 1} 2740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 400 0 0 {name=R6 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 3000 370 0 0 {name=l51 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 3000 430 0 0 {name=l52 sig_type=std_logic lab=b1}
T {m 2: bit 1} 3040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3300 400 0 0 {name=R7 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 3300 370 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3300 430 0 0 {name=l54 sig_type=std_logic lab=xa1}
T {m 2: bit 1} 3340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3600 400 0 0 {name=R8 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 3600 370 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 430 0 0 {name=l56 sig_type=std_logic lab=xb1}
T {m 2: bit 1} 3640 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 800 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 800 0 0 {name=l57 sig_type=std_logic lab=f2}
C {lab_pin.sym} 40 800 0 0 {name=l58 sig_type=std_logic lab=fb2}
T {inv_1: moves the switch nodes of 4 units in about 1 ns} -40 830 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 800 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 800 0 0 {name=l59 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 340 800 0 0 {name=l60 sig_type=std_logic lab=on2}
T {inv_1: switch gate of 4 units} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C13 model=cap_cmim w=1.25u l=1.25u m=4 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l61 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 600 830 0 0 {name=l62 sig_type=std_logic lab=xa2}
T {m 4: bit 2} 640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=C14 model=cap_cmim w=3u l=3u m=4 spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l63 sig_type=std_logic lab=xa2}
C {lab_pin.sym} 900 830 0 0 {name=l64 sig_type=std_logic lab=vss}
T {m 4: bit 2} 940 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C15 model=cap_cmim w=2.5u l=2.5u m=4 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l65 sig_type=std_logic lab=xa2}
C {lab_pin.sym} 1200 830 0 0 {name=l66 sig_type=std_logic lab=a2}
T {m 4: bit 2} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=C16 model=cap_cmim w=1.25u l=1.25u m=4 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l67 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1500 830 0 0 {name=l68 sig_type=std_logic lab=xb2}
T {m 4: bit 2} 1540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=C17 model=cap_cmim w=3u l=3u m=4 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l69 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 1800 830 0 0 {name=l70 sig_type=std_logic lab=vss}
T {m 4: bit 2} 1840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=C18 model=cap_cmim w=2.5u l=2.5u m=4 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l71 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 2100 830 0 0 {name=l72 sig_type=std_logic lab=b2}
T {m 4: bit 2} 2140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=M3 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l73 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2380 800 0 0 {name=l74 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2420 830 0 0 {name=l75 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2420 800 0 0 {name=l76 sig_type=std_logic lab=vss}
T {m 4: bit 2} 2440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 800 0 0 {name=R9 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 2700 770 0 0 {name=l77 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 2700 830 0 0 {name=l78 sig_type=std_logic lab=a2}
T {m 4: bit 2} 2740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 800 0 0 {name=R10 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 3000 770 0 0 {name=l79 sig_type=std_logic lab=fb2}
C {lab_pin.sym} 3000 830 0 0 {name=l80 sig_type=std_logic lab=b2}
T {m 4: bit 2} 3040 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3300 800 0 0 {name=R11 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 3300 770 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3300 830 0 0 {name=l82 sig_type=std_logic lab=xa2}
T {m 4: bit 2} 3340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3600 800 0 0 {name=R12 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 3600 770 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 830 0 0 {name=l84 sig_type=std_logic lab=xb2}
T {m 4: bit 2} 3640 840 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1200 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1200 0 0 {name=l85 sig_type=std_logic lab=f3}
C {lab_pin.sym} 40 1200 0 0 {name=l86 sig_type=std_logic lab=fb3}
T {inv_1: moves the switch nodes of 8 units in about 1 ns} -40 1230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1200 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 1200 0 0 {name=l87 sig_type=std_logic lab=fb3}
C {lab_pin.sym} 340 1200 0 0 {name=l88 sig_type=std_logic lab=on3}
T {inv_1: switch gate of 8 units} 260 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=C19 model=cap_cmim w=1.25u l=1.25u m=8 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l89 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 600 1230 0 0 {name=l90 sig_type=std_logic lab=xa3}
T {m 8: bit 3} 640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=C20 model=cap_cmim w=3u l=3u m=8 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l91 sig_type=std_logic lab=xa3}
C {lab_pin.sym} 900 1230 0 0 {name=l92 sig_type=std_logic lab=vss}
T {m 8: bit 3} 940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C21 model=cap_cmim w=2.5u l=2.5u m=8 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l93 sig_type=std_logic lab=xa3}
C {lab_pin.sym} 1200 1230 0 0 {name=l94 sig_type=std_logic lab=a3}
T {m 8: bit 3} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=C22 model=cap_cmim w=1.25u l=1.25u m=8 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l95 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1500 1230 0 0 {name=l96 sig_type=std_logic lab=xb3}
T {m 8: bit 3} 1540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=C23 model=cap_cmim w=3u l=3u m=8 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l97 sig_type=std_logic lab=xb3}
C {lab_pin.sym} 1800 1230 0 0 {name=l98 sig_type=std_logic lab=vss}
T {m 8: bit 3} 1840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1200 0 0 {name=C24 model=cap_cmim w=2.5u l=2.5u m=8 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l99 sig_type=std_logic lab=xb3}
C {lab_pin.sym} 2100 1230 0 0 {name=l100 sig_type=std_logic lab=b3}
T {m 8: bit 3} 2140 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M4 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l101 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2380 1200 0 0 {name=l102 sig_type=std_logic lab=on3}
C {lab_pin.sym} 2420 1230 0 0 {name=l103 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2420 1200 0 0 {name=l104 sig_type=std_logic lab=vss}
T {m 8: bit 3} 2440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 1200 0 0 {name=R13 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 2700 1170 0 0 {name=l105 sig_type=std_logic lab=fb3}
C {lab_pin.sym} 2700 1230 0 0 {name=l106 sig_type=std_logic lab=a3}
T {m 8: bit 3} 2740 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 1200 0 0 {name=R14 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 3000 1170 0 0 {name=l107 sig_type=std_logic lab=fb3}
C {lab_pin.sym} 3000 1230 0 0 {name=l108 sig_type=std_logic lab=b3}
T {m 8: bit 3} 3040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3300 1200 0 0 {name=R15 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 3300 1170 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3300 1230 0 0 {name=l110 sig_type=std_logic lab=xa3}
T {m 8: bit 3} 3340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3600 1200 0 0 {name=R16 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 3600 1170 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 1230 0 0 {name=l112 sig_type=std_logic lab=xb3}
T {m 8: bit 3} 3640 1240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 1600 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1600 0 0 {name=l113 sig_type=std_logic lab=f4}
C {lab_pin.sym} 40 1600 0 0 {name=l114 sig_type=std_logic lab=fb4}
T {inv_2: moves the switch nodes of 16 units in about 1 ns} -40 1630 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1600 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 1600 0 0 {name=l115 sig_type=std_logic lab=fb4}
C {lab_pin.sym} 340 1600 0 0 {name=l116 sig_type=std_logic lab=on4}
T {inv_1: switch gate of 16 units} 260 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=C25 model=cap_cmim w=1.25u l=1.25u m=16 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l117 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 600 1630 0 0 {name=l118 sig_type=std_logic lab=xa4}
T {m 16: bit 4} 640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1600 0 0 {name=C26 model=cap_cmim w=3u l=3u m=16 spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l119 sig_type=std_logic lab=xa4}
C {lab_pin.sym} 900 1630 0 0 {name=l120 sig_type=std_logic lab=vss}
T {m 16: bit 4} 940 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=C27 model=cap_cmim w=2.5u l=2.5u m=16 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l121 sig_type=std_logic lab=xa4}
C {lab_pin.sym} 1200 1630 0 0 {name=l122 sig_type=std_logic lab=a4}
T {m 16: bit 4} 1240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1600 0 0 {name=C28 model=cap_cmim w=1.25u l=1.25u m=16 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l123 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1500 1630 0 0 {name=l124 sig_type=std_logic lab=xb4}
T {m 16: bit 4} 1540 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1600 0 0 {name=C29 model=cap_cmim w=3u l=3u m=16 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l125 sig_type=std_logic lab=xb4}
C {lab_pin.sym} 1800 1630 0 0 {name=l126 sig_type=std_logic lab=vss}
T {m 16: bit 4} 1840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1600 0 0 {name=C30 model=cap_cmim w=2.5u l=2.5u m=16 spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 0 {name=l127 sig_type=std_logic lab=xb4}
C {lab_pin.sym} 2100 1630 0 0 {name=l128 sig_type=std_logic lab=b4}
T {m 16: bit 4} 2140 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=M5 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l129 sig_type=std_logic lab=a4}
C {lab_pin.sym} 2380 1600 0 0 {name=l130 sig_type=std_logic lab=on4}
C {lab_pin.sym} 2420 1630 0 0 {name=l131 sig_type=std_logic lab=b4}
C {lab_pin.sym} 2420 1600 0 0 {name=l132 sig_type=std_logic lab=vss}
T {m 16: bit 4} 2440 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 1600 0 0 {name=R17 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=16}
C {lab_pin.sym} 2700 1570 0 0 {name=l133 sig_type=std_logic lab=fb4}
C {lab_pin.sym} 2700 1630 0 0 {name=l134 sig_type=std_logic lab=a4}
T {m 16: bit 4} 2740 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 1600 0 0 {name=R18 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=16}
C {lab_pin.sym} 3000 1570 0 0 {name=l135 sig_type=std_logic lab=fb4}
C {lab_pin.sym} 3000 1630 0 0 {name=l136 sig_type=std_logic lab=b4}
T {m 16: bit 4} 3040 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3300 1600 0 0 {name=R19 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=16}
C {lab_pin.sym} 3300 1570 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3300 1630 0 0 {name=l138 sig_type=std_logic lab=xa4}
T {m 16: bit 4} 3340 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3600 1600 0 0 {name=R20 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=16}
C {lab_pin.sym} 3600 1570 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 1630 0 0 {name=l140 sig_type=std_logic lab=xb4}
T {m 16: bit 4} 3640 1640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 2000 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 2000 0 0 {name=l141 sig_type=std_logic lab=f5}
C {lab_pin.sym} 40 2000 0 0 {name=l142 sig_type=std_logic lab=fb5}
T {inv_2: moves the switch nodes of 32 units in about 1 ns} -40 2030 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 2000 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 2000 0 0 {name=l143 sig_type=std_logic lab=fb5}
C {lab_pin.sym} 340 2000 0 0 {name=l144 sig_type=std_logic lab=on5}
T {inv_2: switch gate of 32 units} 260 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=C31 model=cap_cmim w=1.25u l=1.25u m=32 spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l145 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 600 2030 0 0 {name=l146 sig_type=std_logic lab=xa5}
T {m 32: bit 5} 640 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2000 0 0 {name=C32 model=cap_cmim w=3u l=3u m=32 spiceprefix=X}
C {lab_pin.sym} 900 1970 0 0 {name=l147 sig_type=std_logic lab=xa5}
C {lab_pin.sym} 900 2030 0 0 {name=l148 sig_type=std_logic lab=vss}
T {m 32: bit 5} 940 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=C33 model=cap_cmim w=2.5u l=2.5u m=32 spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=l149 sig_type=std_logic lab=xa5}
C {lab_pin.sym} 1200 2030 0 0 {name=l150 sig_type=std_logic lab=a5}
T {m 32: bit 5} 1240 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=C34 model=cap_cmim w=1.25u l=1.25u m=32 spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l151 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1500 2030 0 0 {name=l152 sig_type=std_logic lab=xb5}
T {m 32: bit 5} 1540 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2000 0 0 {name=C35 model=cap_cmim w=3u l=3u m=32 spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 0 {name=l153 sig_type=std_logic lab=xb5}
C {lab_pin.sym} 1800 2030 0 0 {name=l154 sig_type=std_logic lab=vss}
T {m 32: bit 5} 1840 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2000 0 0 {name=C36 model=cap_cmim w=2.5u l=2.5u m=32 spiceprefix=X}
C {lab_pin.sym} 2100 1970 0 0 {name=l155 sig_type=std_logic lab=xb5}
C {lab_pin.sym} 2100 2030 0 0 {name=l156 sig_type=std_logic lab=b5}
T {m 32: bit 5} 2140 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2000 0 0 {name=M6 l=0.13u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 0 {name=l157 sig_type=std_logic lab=a5}
C {lab_pin.sym} 2380 2000 0 0 {name=l158 sig_type=std_logic lab=on5}
C {lab_pin.sym} 2420 2030 0 0 {name=l159 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2420 2000 0 0 {name=l160 sig_type=std_logic lab=vss}
T {m 32: bit 5} 2440 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 2000 0 0 {name=R21 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=32}
C {lab_pin.sym} 2700 1970 0 0 {name=l161 sig_type=std_logic lab=fb5}
C {lab_pin.sym} 2700 2030 0 0 {name=l162 sig_type=std_logic lab=a5}
T {m 32: bit 5} 2740 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 2000 0 0 {name=R22 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=32}
C {lab_pin.sym} 3000 1970 0 0 {name=l163 sig_type=std_logic lab=fb5}
C {lab_pin.sym} 3000 2030 0 0 {name=l164 sig_type=std_logic lab=b5}
T {m 32: bit 5} 3040 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3300 2000 0 0 {name=R23 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=32}
C {lab_pin.sym} 3300 1970 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3300 2030 0 0 {name=l166 sig_type=std_logic lab=xa5}
T {m 32: bit 5} 3340 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3600 2000 0 0 {name=R24 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=32}
C {lab_pin.sym} 3600 1970 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 2030 0 0 {name=l168 sig_type=std_logic lab=xb5}
T {m 32: bit 5} 3640 2040 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 2400 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 2400 0 0 {name=l169 sig_type=std_logic lab=f6}
C {lab_pin.sym} 40 2400 0 0 {name=l170 sig_type=std_logic lab=fb6}
T {inv_4: moves the switch nodes of 64 units in about 1 ns} -40 2430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 2400 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 2400 0 0 {name=l171 sig_type=std_logic lab=fb6}
C {lab_pin.sym} 340 2400 0 0 {name=l172 sig_type=std_logic lab=on6}
T {inv_4: switch gate of 64 units} 260 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2400 0 0 {name=C37 model=cap_cmim w=1.25u l=1.25u m=64 spiceprefix=X}
C {lab_pin.sym} 600 2370 0 0 {name=l173 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 600 2430 0 0 {name=l174 sig_type=std_logic lab=xa6}
T {m 64: bit 6} 640 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2400 0 0 {name=C38 model=cap_cmim w=3u l=3u m=64 spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l175 sig_type=std_logic lab=xa6}
C {lab_pin.sym} 900 2430 0 0 {name=l176 sig_type=std_logic lab=vss}
T {m 64: bit 6} 940 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=C39 model=cap_cmim w=2.5u l=2.5u m=64 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l177 sig_type=std_logic lab=xa6}
C {lab_pin.sym} 1200 2430 0 0 {name=l178 sig_type=std_logic lab=a6}
T {m 64: bit 6} 1240 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2400 0 0 {name=C40 model=cap_cmim w=1.25u l=1.25u m=64 spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 0 {name=l179 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1500 2430 0 0 {name=l180 sig_type=std_logic lab=xb6}
T {m 64: bit 6} 1540 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2400 0 0 {name=C41 model=cap_cmim w=3u l=3u m=64 spiceprefix=X}
C {lab_pin.sym} 1800 2370 0 0 {name=l181 sig_type=std_logic lab=xb6}
C {lab_pin.sym} 1800 2430 0 0 {name=l182 sig_type=std_logic lab=vss}
T {m 64: bit 6} 1840 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2400 0 0 {name=C42 model=cap_cmim w=2.5u l=2.5u m=64 spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 0 {name=l183 sig_type=std_logic lab=xb6}
C {lab_pin.sym} 2100 2430 0 0 {name=l184 sig_type=std_logic lab=b6}
T {m 64: bit 6} 2140 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=M7 l=0.13u w=1u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 0 {name=l185 sig_type=std_logic lab=a6}
C {lab_pin.sym} 2380 2400 0 0 {name=l186 sig_type=std_logic lab=on6}
C {lab_pin.sym} 2420 2430 0 0 {name=l187 sig_type=std_logic lab=b6}
C {lab_pin.sym} 2420 2400 0 0 {name=l188 sig_type=std_logic lab=vss}
T {m 64: bit 6} 2440 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 2400 0 0 {name=R25 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=64}
C {lab_pin.sym} 2700 2370 0 0 {name=l189 sig_type=std_logic lab=fb6}
C {lab_pin.sym} 2700 2430 0 0 {name=l190 sig_type=std_logic lab=a6}
T {m 64: bit 6} 2740 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 2400 0 0 {name=R26 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=64}
C {lab_pin.sym} 3000 2370 0 0 {name=l191 sig_type=std_logic lab=fb6}
C {lab_pin.sym} 3000 2430 0 0 {name=l192 sig_type=std_logic lab=b6}
T {m 64: bit 6} 3040 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3300 2400 0 0 {name=R27 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=64}
C {lab_pin.sym} 3300 2370 0 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3300 2430 0 0 {name=l194 sig_type=std_logic lab=xa6}
T {m 64: bit 6} 3340 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3600 2400 0 0 {name=R28 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=64}
C {lab_pin.sym} 3600 2370 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 2430 0 0 {name=l196 sig_type=std_logic lab=xb6}
T {m 64: bit 6} 3640 2440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 0 2800 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 2800 0 0 {name=l197 sig_type=std_logic lab=f7}
C {lab_pin.sym} 40 2800 0 0 {name=l198 sig_type=std_logic lab=fb7}
T {inv_8: moves the switch nodes of 128 units in about 1 ns} -40 2830 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 2800 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 2800 0 0 {name=l199 sig_type=std_logic lab=fb7}
C {lab_pin.sym} 340 2800 0 0 {name=l200 sig_type=std_logic lab=on7}
T {inv_4: switch gate of 128 units} 260 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2800 0 0 {name=C43 model=cap_cmim w=1.25u l=1.25u m=128 spiceprefix=X}
C {lab_pin.sym} 600 2770 0 0 {name=l201 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 600 2830 0 0 {name=l202 sig_type=std_logic lab=xa7}
T {m 128: bit 7} 640 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 2800 0 0 {name=C44 model=cap_cmim w=3u l=3u m=128 spiceprefix=X}
C {lab_pin.sym} 900 2770 0 0 {name=l203 sig_type=std_logic lab=xa7}
C {lab_pin.sym} 900 2830 0 0 {name=l204 sig_type=std_logic lab=vss}
T {m 128: bit 7} 940 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2800 0 0 {name=C45 model=cap_cmim w=2.5u l=2.5u m=128 spiceprefix=X}
C {lab_pin.sym} 1200 2770 0 0 {name=l205 sig_type=std_logic lab=xa7}
C {lab_pin.sym} 1200 2830 0 0 {name=l206 sig_type=std_logic lab=a7}
T {m 128: bit 7} 1240 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2800 0 0 {name=C46 model=cap_cmim w=1.25u l=1.25u m=128 spiceprefix=X}
C {lab_pin.sym} 1500 2770 0 0 {name=l207 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1500 2830 0 0 {name=l208 sig_type=std_logic lab=xb7}
T {m 128: bit 7} 1540 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2800 0 0 {name=C47 model=cap_cmim w=3u l=3u m=128 spiceprefix=X}
C {lab_pin.sym} 1800 2770 0 0 {name=l209 sig_type=std_logic lab=xb7}
C {lab_pin.sym} 1800 2830 0 0 {name=l210 sig_type=std_logic lab=vss}
T {m 128: bit 7} 1840 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2800 0 0 {name=C48 model=cap_cmim w=2.5u l=2.5u m=128 spiceprefix=X}
C {lab_pin.sym} 2100 2770 0 0 {name=l211 sig_type=std_logic lab=xb7}
C {lab_pin.sym} 2100 2830 0 0 {name=l212 sig_type=std_logic lab=b7}
T {m 128: bit 7} 2140 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2800 0 0 {name=M8 l=0.13u w=1u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2770 0 0 {name=l213 sig_type=std_logic lab=a7}
C {lab_pin.sym} 2380 2800 0 0 {name=l214 sig_type=std_logic lab=on7}
C {lab_pin.sym} 2420 2830 0 0 {name=l215 sig_type=std_logic lab=b7}
C {lab_pin.sym} 2420 2800 0 0 {name=l216 sig_type=std_logic lab=vss}
T {m 128: bit 7} 2440 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 2800 0 0 {name=R29 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=128}
C {lab_pin.sym} 2700 2770 0 0 {name=l217 sig_type=std_logic lab=fb7}
C {lab_pin.sym} 2700 2830 0 0 {name=l218 sig_type=std_logic lab=a7}
T {m 128: bit 7} 2740 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 2800 0 0 {name=R30 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=128}
C {lab_pin.sym} 3000 2770 0 0 {name=l219 sig_type=std_logic lab=fb7}
C {lab_pin.sym} 3000 2830 0 0 {name=l220 sig_type=std_logic lab=b7}
T {m 128: bit 7} 3040 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3300 2800 0 0 {name=R31 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=128}
C {lab_pin.sym} 3300 2770 0 0 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3300 2830 0 0 {name=l222 sig_type=std_logic lab=xa7}
T {m 128: bit 7} 3340 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3600 2800 0 0 {name=R32 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=128}
C {lab_pin.sym} 3600 2770 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 2830 0 0 {name=l224 sig_type=std_logic lab=xb7}
T {m 128: bit 7} 3640 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 0 0 0 {name=C49 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 0 {name=l225 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 4200 30 0 0 {name=l226 sig_type=std_logic lab=vss}
T {10f: tank rail along the bank} 4240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4500 0 0 0 {name=C50 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4500 -30 0 0 {name=l227 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 4500 30 0 0 {name=l228 sig_type=std_logic lab=vss}
T {matches C49} 4540 40 0 0 0.2 0.2 {}
