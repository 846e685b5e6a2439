v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
dco_core.sch          Tapped npn13G2 pair, trimmed tail and fixed tank
============================================================} -600 -900 0 0 0.3 0.3 {}
T {Nx 4: below peak-fT density
at the top tail code} 250 -230 0 0 0.2 0.2 {}
T {C8 216 fF series, C10 165 fF:
tap 0.51 with the base's own
input capacitance} -300 -300 0 0 0.2 0.2 {}
T {2.1k: far above the tap's
50 ohm, bases at vdd} 40 -300 0 0 0.2 0.2 {}
T {3f: base wires} 960 -140 0 0 0.2 0.2 {}
T {matches the tankn side} 960 -300 0 0 0.2 0.2 {}
T {5f: emitters to tail} 390 -30 0 0 0.2 0.2 {}
T {W 60u: about 30 mV at
the base group's current} 410 110 0 0 0.2 0.2 {}
T {m 90: base group,
1.7 mA at typ} 410 300 0 0 0.2 0.2 {}
T {W 20u: same drop
at 30 units} 910 110 0 0 0.2 0.2 {}
T {m 30: t0} 910 300 0 0 0.2 0.2 {}
T {W 40u} 1310 110 0 0 0.2 0.2 {}
T {m 60: t1} 1310 300 0 0 0.2 0.2 {}
T {W 80u} 1710 110 0 0 0.2 0.2 {}
T {m 120: t2} 1710 300 0 0 0.2 0.2 {}
T {buf_2: enable switch} 120 190 0 0 0.2 0.2 {}
T {91k and 30 pF:
pole 58 kHz alone,
44 kHz with the gates} -100 330 0 0 0.2 0.2 {}
T {14.3u: sets the
top of the range} 1880 -240 0 0 0.2 0.2 {}
T {15f: pair to
coil and banks} 2080 -240 0 0 0.2 0.2 {}
T {MOS junction areas are left at 0 so the kit computes them from w (pre_layout=1).
Each base is driven through a capacitive tap from the opposite collector and biased at vdd,
so the base-collector junction stays below 0.4 V forward at the 0.25 V trim swing.
The enable and trim switches sit in series with their groups and the mirror gate stays on
the filtered vbn. Switching the gate instead would share its charge with vbn at every wake.} -640 -820 0 0 0.2 0.2 {}
N 220 -190 220 -380 {}
N 540 -190 540 -440 {}
N -80 -300 -80 -440 {}
N -80 -240 -80 -160 {}
N 20 -300 20 -520 {}
N 20 -240 20 -160 {}
N 100 -130 100 -160 {}
N 100 -70 100 560 {}
N -160 -130 -160 -160 {}
N -160 -70 -160 560 {}
N -160 -160 -80 -160 {}
N -80 -160 20 -160 {}
N 20 -160 100 -160 {}
N 100 -160 180 -160 {}
N 620 -130 620 -160 {}
N 620 -70 620 560 {}
N 720 -300 720 -520 {}
N 720 -240 720 -160 {}
N 860 -300 860 -380 {}
N 860 -240 860 -160 {}
N 940 -130 940 -160 {}
N 940 -70 940 560 {}
N 580 -160 620 -160 {}
N 620 -160 720 -160 {}
N 720 -160 860 -160 {}
N 860 -160 940 -160 {}
N 220 -130 220 -40 {}
N 540 -130 540 -40 {}
N 220 -40 300 -40 {}
N 300 -40 380 -40 {}
N 380 -40 540 -40 {}
N 300 -10 300 -40 {}
N 300 50 300 560 {}
N 380 -40 380 60 {}
N 380 60 880 60 {}
N 880 60 1280 60 {}
N 1280 60 1680 60 {}
N 380 60 380 120 {}
N 380 180 380 240 {}
N 380 240 380 300 {}
N 380 360 380 560 {}
N 340 330 340 420 {}
N 880 60 880 120 {}
N 880 180 880 240 {}
N 880 240 880 300 {}
N 880 360 880 560 {}
N 840 330 840 420 {}
N 1280 60 1280 120 {}
N 1280 180 1280 240 {}
N 1280 240 1280 300 {}
N 1280 360 1280 560 {}
N 1240 330 1240 420 {}
N 1680 60 1680 120 {}
N 1680 180 1680 240 {}
N 1680 240 1680 300 {}
N 1680 360 1680 560 {}
N 1640 330 1640 420 {}
N 120 420 200 420 {}
N 200 420 340 420 {}
N 340 420 840 420 {}
N 840 420 1240 420 {}
N 1240 420 1640 420 {}
N 260 150 340 150 {}
N 800 150 840 150 {}
N 1200 150 1240 150 {}
N 1600 150 1640 150 {}
N -640 300 120 300 {}
N 120 360 120 420 {}
N 200 450 200 420 {}
N 200 510 200 560 {}
N 1900 -330 1900 -380 {}
N 1900 -270 1900 560 {}
N 2000 -330 2000 -440 {}
N 2000 -270 2000 560 {}
N 2100 -330 2100 -380 {}
N 2100 -270 2100 560 {}
N 2200 -330 2200 -440 {}
N 2200 -270 2200 560 {}
N -640 -520 20 -520 {}
N 20 -520 720 -520 {}
N -640 -440 -80 -440 {}
N -80 -440 540 -440 {}
N 540 -440 2000 -440 {}
N 2000 -440 2200 -440 {}
N -640 -380 220 -380 {}
N 220 -380 860 -380 {}
N 860 -380 1900 -380 {}
N 1900 -380 2100 -380 {}
N -640 560 -160 560 {}
N -160 560 100 560 {}
N 100 560 200 560 {}
N 200 560 300 560 {}
N 300 560 380 560 {}
N 380 560 620 560 {}
N 620 560 880 560 {}
N 880 560 940 560 {}
N 940 560 1280 560 {}
N 1280 560 1680 560 {}
N 1680 560 1900 560 {}
N 1900 560 2000 560 {}
N 2000 560 2100 560 {}
N 2100 560 2200 560 {}
C {iopin.sym} -640 -380 0 0 {name=p1 lab=tankp}
C {iopin.sym} -640 -440 0 0 {name=p2 lab=tankn}
C {ipin.sym} -640 -40 0 0 {name=p3 lab=t0}
C {ipin.sym} -640 -10 0 0 {name=p4 lab=t1}
C {ipin.sym} -640 20 0 0 {name=p5 lab=t2}
C {ipin.sym} -640 60 0 0 {name=p6 lab=en}
C {ipin.sym} -640 300 0 0 {name=p7 lab=vbn}
C {iopin.sym} -640 -520 0 0 {name=p8 lab=vdd}
C {iopin.sym} -640 560 0 0 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -160 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 560 -160 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 -160 0 0 {name=lw1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -160 0 0 {name=lw2 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -80 -270 0 0 {name=C8 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 -270 0 0 {name=R1 w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=C10 model=cap_cmim w=10.5u l=10.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -160 -100 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -160 -160 0 0 {name=lw3 sig_type=std_logic lab=basep}
C {sg13g2_pr/cap_cmim.sym} 620 -100 0 0 {name=C11 model=cap_cmim w=10.5u l=10.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 -270 0 0 {name=R2 w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 860 -270 0 0 {name=C9 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 940 -100 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 940 -160 0 0 {name=lw4 sig_type=std_logic lab=basen}
C {sg13g2_pr/cap_cpara.sym} 300 20 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 380 -40 0 0 {name=lw5 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 150 0 0 {name=M1 l=0.13u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 330 0 0 {name=M5 l=1u w=4u ng=1 m=90 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=lw6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 330 0 0 {name=lw7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 240 0 0 {name=lw8 sig_type=std_logic lab=sink0}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 150 0 0 {name=M2 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 330 0 0 {name=M6 l=1u w=4u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=lw9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 330 0 0 {name=lw10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 240 0 0 {name=lw11 sig_type=std_logic lab=sink1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 150 0 0 {name=M3 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 330 0 0 {name=M7 l=1u w=4u ng=1 m=60 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 150 0 0 {name=lw12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 330 0 0 {name=lw13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 240 0 0 {name=lw14 sig_type=std_logic lab=sink2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 150 0 0 {name=M4 l=0.13u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 330 0 0 {name=M8 l=1u w=4u ng=1 m=120 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 150 0 0 {name=lw15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 330 0 0 {name=lw16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 240 0 0 {name=lw17 sig_type=std_logic lab=sink3}
C {lab_pin.sym} 200 420 0 0 {name=lw18 sig_type=std_logic lab=gate}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 220 150 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 180 150 0 0 {name=lw19 sig_type=std_logic lab=en}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 740 150 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 680 130 0 0 {name=lw20 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 170 0 0 {name=lw21 sig_type=std_logic lab=t0}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1140 150 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1080 130 0 0 {name=lw22 sig_type=std_logic lab=en}
C {lab_pin.sym} 1080 170 0 0 {name=lw23 sig_type=std_logic lab=t1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1540 150 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1480 130 0 0 {name=lw24 sig_type=std_logic lab=en}
C {lab_pin.sym} 1480 170 0 0 {name=lw25 sig_type=std_logic lab=t2}
C {sg13g2_pr/rhigh.sym} 120 330 0 0 {name=R3 w=0.5u l=28u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 480 0 0 {name=C12 model=cap_cmim w=141u l=141u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 -300 0 0 {name=C1 model=cap_cmim w=14.3u l=14.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 -300 0 0 {name=C2 model=cap_cmim w=14.3u l=14.3u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 -300 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2200 -300 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
