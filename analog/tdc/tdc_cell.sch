v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
tdc_cell.sch      Line, offset and ring inverter on its own rail
=============================================================================} -340 -300 0 0 0.3 0.3 {}
T {W 15u L 0.13u ng 2: minimum L for the most PMOS current per area,
W sets rise within 10 % of fall at 0.7 V, 1.95 um2 for 1.6 mV sigma(Vth),
two fingers share the drain to cut junction load} 200 -160 0 0 0.2 0.2 {}
T {W 12u L 0.25u ng 2: W L 3 um2 for 2.3 mV sigma(Vth), 0.8 % delay sigma
at 0.38 V overdrive; L 0.25 u gives the most NMOS current per gate area
at 0.6 to 0.8 V; W held so the node stays under 100 fF with its loads} 200 20 0 0 0.2 0.2 {}
T {Drain and source areas are left at 0, so the kit model computes
them from W and ng (pre_layout=1).} -340 160 0 0 0.2 0.2 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {opin.sym} -220 -200 0 0 {name=p2 lab=y}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=vreg}
C {iopin.sym} -300 -130 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=M2
l=0.13u
w=15u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M1
l=0.25u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -130 0 1 {name=p5 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 120 -100 0 1 {name=p6 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 80 -100 0 0 {name=p7 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 -70 0 1 {name=p8 sig_type=std_logic lab=y}
C {lab_pin.sym} 120 30 0 1 {name=p9 sig_type=std_logic lab=y}
C {lab_pin.sym} 80 60 0 0 {name=p10 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 90 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 60 0 1 {name=p12 sig_type=std_logic lab=vss}
