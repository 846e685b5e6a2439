v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
dco_core.sch          Cross-coupled npn13G2 pair, tail and fixed tank
============================================================} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=tankp}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=tankn}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=vbn}
C {iopin.sym} -600 -480 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=vss}
T {MOS junction areas are left at 0 so the kit computes them from w (pre_layout=1).} -600 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Nx 4: half the tail below peak-fT density, Vbe 0.89 V at -20 C} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matches Q1} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 l=1u w=4u ng=1 m=210 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=sink}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {m 210 bias units: 4 mA tail, 0.1 V saturation} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2 l=0.13u w=200u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 330 0 0 {name=l15 sig_type=std_logic lab=sink}
C {lab_pin.sym} 20 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {W 200u: near 25 mV drop at 6 mA} 40 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 400 300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 300 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 300 0 0 {name=l18 sig_type=std_logic lab=run}
T {buf_2: drives the enable switch gate} 360 330 0 0 0.2 0.2 {}
T {The enable switch sits in series with the tail, and the mirror gate stays on vbn.
Switching the mirror gate instead would share its 8 pF with vbn at every wake,
pulling vbn down for every block for more than 80 ns.} -600 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 model=cap_cmim w=16.35u l=16.35u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l19 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 0 630 0 0 {name=l20 sig_type=std_logic lab=vss}
T {16.35u side: sets the top of the range} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C2 model=cap_cmim w=16.35u l=16.35u m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l21 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 400 630 0 0 {name=l22 sig_type=std_logic lab=vss}
T {matches C1} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l23 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 800 630 0 0 {name=l24 sig_type=std_logic lab=vss}
T {15f: pair to coil and banks} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l25 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1200 630 0 0 {name=l26 sig_type=std_logic lab=vss}
T {matches C3} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1600 630 0 0 {name=l28 sig_type=std_logic lab=vss}
T {5f: emitters to tail} 1640 640 0 0 0.2 0.2 {}
