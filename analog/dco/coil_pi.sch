v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
coil_pi.sch           Tank coil, 0.55 nH differential pi model
============================================================} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=tankp}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=tankn}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -510 0 0 {name=p4 lab=vss}
T {The kit has no inductor model, so the coil is an ideal L with the series R and
shunt C of a pi model. This is the one ideal element of the IP.} -600 -460 0 0 0.2 0.2 {}
C {ind.sym} 0 0 0 0 {name=L1 value=0.275n m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=halfp}
T {0.275n: half of the 0.55 nH differential coil} 40 40 0 0 0.2 0.2 {}
C {res.sym} 400 0 0 0 {name=R1 value=1.33 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=halfp}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {1.33 ohm: Q 10 at 7.7 GHz for the half} 440 40 0 0 0.2 0.2 {}
C {ind.sym} 800 0 0 0 {name=L2 value=0.275n m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l6 sig_type=std_logic lab=halfn}
T {matches L1, centre tap at vdd} 840 40 0 0 0.2 0.2 {}
C {res.sym} 1200 0 0 0 {name=R2 value=1.33 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 sig_type=std_logic lab=halfn}
C {lab_pin.sym} 1200 30 0 0 {name=l8 sig_type=std_logic lab=tankn}
T {matches R1} 1240 40 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=C1 value=20f m=1}
C {lab_pin.sym} 0 270 0 0 {name=l9 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 0 330 0 0 {name=l10 sig_type=std_logic lab=vss}
T {20f: winding to substrate, one end} 40 340 0 0 0.2 0.2 {}
C {capa.sym} 400 300 0 0 {name=C2 value=20f m=1}
C {lab_pin.sym} 400 270 0 0 {name=l11 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 400 330 0 0 {name=l12 sig_type=std_logic lab=vss}
T {matches C1} 440 340 0 0 0.2 0.2 {}
