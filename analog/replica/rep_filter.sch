v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
rep_filter.sch      Series R-C loop filter with ripple capacitor
============================================================} -600 -660 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=30.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l100 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l101 sig_type=std_logic lab=mid}
T {8 kohm: crossover near 3 MHz with 5 uA and 0.9 GHz/V} 40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C1 w=58u l=58u model=cap_cmim spiceprefix=X m=6}
C {lab_pin.sym} 500 -30 0 0 {name=l102 sig_type=std_logic lab=mid}
C {lab_pin.sym} 500 30 0 0 {name=l103 sig_type=std_logic lab=vss}
T {6 x 5 pF: zero at 0.66 MHz, under a quarter of the crossover} 540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C2 w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l104 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1000 30 0 0 {name=l105 sig_type=std_logic lab=vss}
T {1 pF: with the ring follower's gate, a pole near 13 MHz} 1040 70 0 0 0.2 0.2 {}
