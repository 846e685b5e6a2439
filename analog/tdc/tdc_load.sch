v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
tdc_load.sch      Copy of one arbiter input on a tap
=============================================================================} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=vp}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -280 0 0 {name=M1
l=0.25u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -310 0 1 {name=p4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -280 0 0 {name=p5 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 -250 0 1 {name=p6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -280 0 1 {name=p7 sig_type=std_logic lab=vss}
T {W 4u L 0.25u ng 2: same as the arbiter's input NMOS} 190 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -280 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -250 0 1 {name=p8 sig_type=std_logic lab=vp}
C {lab_pin.sym} 600 -280 0 0 {name=p9 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 -310 0 1 {name=p10 sig_type=std_logic lab=vp}
C {lab_pin.sym} 640 -280 0 1 {name=p11 sig_type=std_logic lab=vp}
T {W 2u L 0.13u: same as the falling-tap arbiter's input PMOS;
the rising-tap one (W 0.5u L 0.5u) has nearly the same area} 710 -320 0 0 0.2 0.2 {}
