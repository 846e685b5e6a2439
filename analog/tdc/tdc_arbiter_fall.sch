v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
tdc_arbiter_fall.sch      Falling-tap mutual exclusion with 1.2 V hold
=============================================================================} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=s}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=f}
C {opin.sym} -600 -240 0 0 {name=p3 lab=q}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=varb}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -280 0 0 {name=M1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -250 0 1 {name=p7 sig_type=std_logic lab=ns}
C {lab_pin.sym} 80 -280 0 0 {name=p8 sig_type=std_logic lab=s}
C {lab_pin.sym} 120 -310 0 1 {name=p9 sig_type=std_logic lab=varb}
C {lab_pin.sym} 120 -280 0 1 {name=p10 sig_type=std_logic lab=varb}
T {W 2u L 0.13u: pulls up once the tap falls, strong so the
latch regenerates; 0.26 um2 for 4.3 mV sigma(Vth)} 190 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -280 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -250 0 1 {name=p11 sig_type=std_logic lab=as}
C {lab_pin.sym} 600 -280 0 0 {name=p12 sig_type=std_logic lab=bf}
C {lab_pin.sym} 640 -310 0 1 {name=p13 sig_type=std_logic lab=ns}
C {lab_pin.sym} 640 -280 0 1 {name=p14 sig_type=std_logic lab=varb}
T {W 2u L 0.13u: cross-coupled lock-out, as wide as
the input so the stack stays fast} 710 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -280 0 0 {name=M3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -250 0 1 {name=p15 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1120 -280 0 0 {name=p16 sig_type=std_logic lab=f}
C {lab_pin.sym} 1160 -310 0 1 {name=p17 sig_type=std_logic lab=varb}
C {lab_pin.sym} 1160 -280 0 1 {name=p18 sig_type=std_logic lab=varb}
T {W 2u L 0.13u: equal to M1} 1230 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -90 0 1 {name=p19 sig_type=std_logic lab=bf}
C {lab_pin.sym} 80 -120 0 0 {name=p20 sig_type=std_logic lab=as}
C {lab_pin.sym} 120 -150 0 1 {name=p21 sig_type=std_logic lab=nf}
C {lab_pin.sym} 120 -120 0 1 {name=p22 sig_type=std_logic lab=varb}
T {W 2u L 0.13u: equal to M2} 190 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -120 0 0 {name=M5
l=0.25u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -150 0 1 {name=p23 sig_type=std_logic lab=as}
C {lab_pin.sym} 600 -120 0 0 {name=p24 sig_type=std_logic lab=s}
C {lab_pin.sym} 640 -90 0 1 {name=p25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -120 0 1 {name=p26 sig_type=std_logic lab=vss}
T {W 4u L 0.25u ng 2: timing input, holds the node low until the
tap falls through its threshold, 1 um2 for 3.9 mV sigma(Vth)} 710 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -120 0 0 {name=M6
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -150 0 1 {name=p27 sig_type=std_logic lab=as}
C {lab_pin.sym} 1120 -120 0 0 {name=p28 sig_type=std_logic lab=bf}
C {lab_pin.sym} 1160 -90 0 1 {name=p29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -120 0 1 {name=p30 sig_type=std_logic lab=vss}
T {W 2u L 0.25u: holds the losing node low; L 0.25 u for a
lower threshold, so it regenerates near 0.4 V} 1230 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=M7
l=0.25u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 10 0 1 {name=p31 sig_type=std_logic lab=bf}
C {lab_pin.sym} 80 40 0 0 {name=p32 sig_type=std_logic lab=f}
C {lab_pin.sym} 120 70 0 1 {name=p33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 40 0 1 {name=p34 sig_type=std_logic lab=vss}
T {W 4u L 0.25u ng 2: equal to M5} 190 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 40 0 0 {name=M8
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 10 0 1 {name=p35 sig_type=std_logic lab=bf}
C {lab_pin.sym} 600 40 0 0 {name=p36 sig_type=std_logic lab=as}
C {lab_pin.sym} 640 70 0 1 {name=p37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 40 0 1 {name=p38 sig_type=std_logic lab=vss}
T {W 2u L 0.25u: equal to M6} 710 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 40 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 10 0 1 {name=p39 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1120 40 0 0 {name=p40 sig_type=std_logic lab=as}
C {lab_pin.sym} 1160 70 0 1 {name=p41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 40 0 1 {name=p42 sig_type=std_logic lab=vss}
T {W 1u L 0.13u: buffer keeps the hold latch's state-dependent
gate load off the decision node} 1230 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 230 0 1 {name=p43 sig_type=std_logic lab=xs}
C {lab_pin.sym} 80 200 0 0 {name=p44 sig_type=std_logic lab=as}
C {lab_pin.sym} 120 170 0 1 {name=p45 sig_type=std_logic lab=varb}
C {lab_pin.sym} 120 200 0 1 {name=p46 sig_type=std_logic lab=varb}
T {W 1u L 0.13u: buffer pull-up} 190 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 170 0 1 {name=p47 sig_type=std_logic lab=xf}
C {lab_pin.sym} 600 200 0 0 {name=p48 sig_type=std_logic lab=bf}
C {lab_pin.sym} 640 230 0 1 {name=p49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 200 0 1 {name=p50 sig_type=std_logic lab=vss}
T {W 1u L 0.13u: equal to M9} 710 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 200 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 230 0 1 {name=p51 sig_type=std_logic lab=xf}
C {lab_pin.sym} 1120 200 0 0 {name=p52 sig_type=std_logic lab=bf}
C {lab_pin.sym} 1160 170 0 1 {name=p53 sig_type=std_logic lab=varb}
C {lab_pin.sym} 1160 200 0 1 {name=p54 sig_type=std_logic lab=varb}
T {W 1u L 0.13u: equal to M10} 1230 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=M13
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 390 0 1 {name=p55 sig_type=std_logic lab=q}
C {lab_pin.sym} 80 360 0 0 {name=p56 sig_type=std_logic lab=xs}
C {lab_pin.sym} 120 330 0 1 {name=p57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 360 0 1 {name=p58 sig_type=std_logic lab=vdd}
T {W 3u L 0.13u: sets the hold latch, several times
the weak hold current at every corner} 190 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 360 0 0 {name=M14
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 390 0 1 {name=p59 sig_type=std_logic lab=qb}
C {lab_pin.sym} 600 360 0 0 {name=p60 sig_type=std_logic lab=xf}
C {lab_pin.sym} 640 330 0 1 {name=p61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 360 0 1 {name=p62 sig_type=std_logic lab=vdd}
T {W 3u L 0.13u: clears the hold latch, equal to the set side} 710 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 360 0 0 {name=M15
l=0.25u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 330 0 1 {name=p63 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1120 360 0 0 {name=p64 sig_type=std_logic lab=q}
C {lab_pin.sym} 1160 390 0 1 {name=p65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 360 0 1 {name=p66 sig_type=std_logic lab=vss}
T {W 0.5u L 0.25u: weak hold, flipped by the set device} 1230 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=M16
l=0.25u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 490 0 1 {name=p67 sig_type=std_logic lab=q}
C {lab_pin.sym} 80 520 0 0 {name=p68 sig_type=std_logic lab=qb}
C {lab_pin.sym} 120 550 0 1 {name=p69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 520 0 1 {name=p70 sig_type=std_logic lab=vss}
T {W 0.5u L 0.25u: equal to the other hold NMOS} 190 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 520 0 0 {name=M17
l=0.25u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 550 0 1 {name=p71 sig_type=std_logic lab=qb}
C {lab_pin.sym} 600 520 0 0 {name=p72 sig_type=std_logic lab=q}
C {lab_pin.sym} 640 490 0 1 {name=p73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 520 0 1 {name=p74 sig_type=std_logic lab=vdd}
T {W 0.5u L 0.25u: weak hold, flipped by the set device} 710 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 520 0 0 {name=M18
l=0.25u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 550 0 1 {name=p75 sig_type=std_logic lab=q}
C {lab_pin.sym} 1120 520 0 0 {name=p76 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1160 490 0 1 {name=p77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 520 0 1 {name=p78 sig_type=std_logic lab=vdd}
T {W 0.5u L 0.25u: equal to the other hold PMOS} 1230 480 0 0 0.2 0.2 {}
