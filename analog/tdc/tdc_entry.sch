v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
tdc_entry.sch      1.2 V edge into a line rail, with enable
=============================================================================} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=a}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=en}
C {opin.sym} -600 -240 0 0 {name=p3 lab=y}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=vreg}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -280 0 0 {name=M1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -310 0 1 {name=p6 sig_type=std_logic lab=y}
C {lab_pin.sym} 80 -280 0 0 {name=p7 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 -250 0 1 {name=p8 sig_type=std_logic lab=mid}
C {lab_pin.sym} 120 -280 0 1 {name=p9 sig_type=std_logic lab=vss}
T {W 8u L 0.13u ng 2: full 1.2 V drive so the entry
adds little delay and little rail dependence} 190 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -280 0 0 {name=M2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -310 0 1 {name=p10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 -280 0 0 {name=p11 sig_type=std_logic lab=en}
C {lab_pin.sym} 640 -250 0 1 {name=p12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -280 0 1 {name=p13 sig_type=std_logic lab=vss}
T {W 8u L 0.13u ng 2: static enable, as wide as M1
to keep the stack fast} 710 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -280 0 0 {name=M3
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -250 0 1 {name=p14 sig_type=std_logic lab=y}
C {lab_pin.sym} 1120 -280 0 0 {name=p15 sig_type=std_logic lab=a}
C {lab_pin.sym} 1160 -310 0 1 {name=p16 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1160 -280 0 1 {name=p17 sig_type=std_logic lab=vreg}
T {W 6u L 0.13u ng 2: restores the line when the edge
falls; a 1.2 V gate holds it off above its rail} 1230 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -90 0 1 {name=p18 sig_type=std_logic lab=y}
C {lab_pin.sym} 80 -120 0 0 {name=p19 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 -150 0 1 {name=p20 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 120 -120 0 1 {name=p21 sig_type=std_logic lab=vreg}
T {W 1u L 0.13u: parks the line high in standby} 190 -160 0 0 0.2 0.2 {}
