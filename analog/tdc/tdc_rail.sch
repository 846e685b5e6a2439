v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
tdc_rail.sch      Arbiter supply switch from vdd, gated by enable
=============================================================================} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=en}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=varb}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -280 0 0 {name=M1
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -250 0 1 {name=p5 sig_type=std_logic lab=varb}
C {lab_pin.sym} 80 -280 0 0 {name=p6 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 120 -310 0 1 {name=p7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -280 0 1 {name=p8 sig_type=std_logic lab=vdd}
T {W 40u L 0.13u ng 4: drops under 20 mV at the arbiters'
peak current; latches on the full supply resolve a
one-step tie in under 0.3 ns at every corner} 190 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -280 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -310 0 1 {name=p9 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 600 -280 0 0 {name=p10 sig_type=std_logic lab=en}
C {lab_pin.sym} 640 -250 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -280 0 1 {name=p12 sig_type=std_logic lab=vss}
T {W 1u L 0.13u: enable inverter, not timing-critical} 710 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -280 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -250 0 1 {name=p13 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1120 -280 0 0 {name=p14 sig_type=std_logic lab=en}
C {lab_pin.sym} 1160 -310 0 1 {name=p15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 -280 0 1 {name=p16 sig_type=std_logic lab=vdd}
T {W 1u L 0.13u: enable inverter pull-up} 1230 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -120 0 0 {name=C1
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 -150 0 1 {name=p17 sig_type=std_logic lab=varb}
C {lab_pin.sym} 100 -90 0 1 {name=p18 sig_type=std_logic lab=vss}
T {36u x 36u, 2 pF: supplies the arbiters' decision
charge locally, off the shared vdd} 190 -160 0 0 0.2 0.2 {}
