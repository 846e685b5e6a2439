v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
tdc_arbiter_fall.sch      Falling-input mutual exclusion with 1.2 V hold
=============================================================================} -700 -700 0 0 0.3 0.3 {}
T {W 2u L 0.25u: timing input, holds the node
low until the input falls} 140 240 0 0 0.2 0.2 {}
T {W 2u L 0.25u: holds the losing node low} 340 240 0 0 0.2 0.2 {}
T {W 2u L 0.13u: cross-coupled lock-out} 340 60 0 0 0.2 0.2 {}
T {W 1u L 0.25u: pulls up once the input falls;
weaker than the hold NMOS, so the trip sits
low in the falling edge of the tap buffer} 340 -120 0 0 0.2 0.2 {}
T {W 2u L 0.25u: equal to M6} 740 240 0 0 0.2 0.2 {}
T {W 2u L 0.25u: equal to M5} 940 240 0 0 0.2 0.2 {}
T {W 2u L 0.13u: equal to M2} 940 60 0 0 0.2 0.2 {}
T {W 1u L 0.25u: equal to M1} 940 -120 0 0 0.2 0.2 {}
T {W 1u L 0.13u: buffer pull-up} 1180 -360 0 0 0.2 0.2 {}
T {W 1u L 0.13u: tie filter, sourced from the other node;
conducts only once as is a threshold above bf,
so a tie never sets the hold latch} 1180 -170 0 0 0.2 0.2 {}
T {W 1u L 0.13u: equal to M10} 1180 40 0 0 0.2 0.2 {}
T {W 1u L 0.13u: equal to M9} 1180 240 0 0 0.2 0.2 {}
T {W 0.5u L 0.25u: weak hold} 1680 -360 0 0 0.2 0.2 {}
T {W 0.5u L 0.25u: weak hold} 1680 140 0 0 0.2 0.2 {}
T {W 0.5u L 0.25u: weak hold} 1640 -360 0 0 0.2 0.2 {}
T {W 0.5u L 0.25u: weak hold} 1640 140 0 0 0.2 0.2 {}
T {W 3u L 0.13u: sets the hold latch, several
times the weak hold current at every corner} 2040 -380 0 0 0.2 0.2 {}
T {W 3u L 0.13u: clears it, equal to M13} 1540 -380 0 0 0.2 0.2 {}
N 120 330 120 440 {}
N 120 300 160 300 {}
N 160 300 160 440 {}
N 320 330 320 440 {}
N 320 300 360 300 {}
N 360 300 360 440 {}
N 720 330 720 440 {}
N 720 300 760 300 {}
N 760 300 760 440 {}
N 920 330 920 440 {}
N 920 300 960 300 {}
N 960 300 960 440 {}
N 320 -440 320 -90 {}
N 320 120 360 120 {}
N 360 -60 360 120 {}
N 320 -60 360 -60 {}
N 360 -440 360 -60 {}
N 320 -30 320 90 {}
N 920 -440 920 -90 {}
N 920 120 960 120 {}
N 960 -60 960 120 {}
N 920 -60 960 -60 {}
N 960 -440 960 -60 {}
N 920 -30 920 90 {}
N 120 220 120 270 {}
N 120 220 320 220 {}
N 320 220 320 270 {}
N 320 150 320 220 {}
N 720 220 720 270 {}
N 720 220 920 220 {}
N 920 220 920 270 {}
N 920 150 920 220 {}
N -400 300 40 300 {}
N 40 300 80 300 {}
N 40 -60 40 300 {}
N 40 -60 280 -60 {}
N -400 -320 860 -320 {}
N 860 -320 860 -60 {}
N 860 -60 860 300 {}
N 860 300 880 300 {}
N 860 -60 880 -60 {}
N 320 220 660 220 {}
N 660 220 660 300 {}
N 660 300 680 300 {}
N 660 120 660 220 {}
N 660 120 880 120 {}
N 720 180 720 220 {}
N 260 180 720 180 {}
N 260 180 260 300 {}
N 260 300 280 300 {}
N 260 120 260 180 {}
N 260 120 280 120 {}
N 1160 -350 1160 -330 {}
N 1160 -300 1200 -300 {}
N 1160 50 1160 70 {}
N 1160 100 1200 100 {}
N 1160 -70 1160 -50 {}
N 1160 -100 1200 -100 {}
N 1160 330 1160 350 {}
N 1160 300 1200 300 {}
N 1160 -270 1160 -200 {}
N 1160 -200 1160 -130 {}
N 1160 130 1160 200 {}
N 1160 200 1160 270 {}
N 660 300 660 380 {}
N 660 380 1080 380 {}
N 1080 -300 1080 -100 {}
N 1080 -100 1080 380 {}
N 1080 -300 1120 -300 {}
N 1080 -300 1080 -100 {}
N 1080 -100 1120 -100 {}
N 920 220 1020 220 {}
N 1020 100 1020 220 {}
N 1020 100 1120 100 {}
N 1020 100 1020 220 {}
N 1020 220 1020 300 {}
N 1020 300 1120 300 {}
N 1660 -500 1660 -330 {}
N 1660 -300 1690 -300 {}
N 1690 -500 1690 -300 {}
N 1820 -500 1820 -330 {}
N 1790 -300 1820 -300 {}
N 1790 -500 1790 -300 {}
N 1660 230 1660 440 {}
N 1660 200 1690 200 {}
N 1690 200 1690 440 {}
N 1820 230 1820 440 {}
N 1790 200 1820 200 {}
N 1790 200 1790 440 {}
N 1660 -270 1660 -120 {}
N 1660 -120 1660 -50 {}
N 1660 -50 1660 170 {}
N 1820 -270 1820 0 {}
N 1820 0 1820 50 {}
N 1820 50 1820 170 {}
N 1660 -50 1900 -50 {}
N 1900 -300 1900 -50 {}
N 1900 -50 1900 200 {}
N 1860 -300 1900 -300 {}
N 1860 200 1900 200 {}
N 1580 50 1820 50 {}
N 1580 -300 1580 50 {}
N 1580 50 1580 200 {}
N 1580 -300 1620 -300 {}
N 1580 200 1620 200 {}
N 1820 0 2020 0 {}
N 2020 0 2300 0 {}
N 2020 -500 2020 -350 {}
N 2020 -320 2050 -320 {}
N 2050 -500 2050 -320 {}
N 1520 -500 1520 -350 {}
N 1520 -320 1550 -320 {}
N 1550 -500 1550 -320 {}
N 1520 -290 1520 -120 {}
N 1520 -120 1660 -120 {}
N 2020 -290 2020 0 {}
N -400 -440 320 -440 {}
N 320 -440 360 -440 {}
N 360 -440 920 -440 {}
N 920 -440 960 -440 {}
N 960 -440 1000 -440 {}
N 1500 -500 1520 -500 {}
N 1520 -500 1550 -500 {}
N 1550 -500 1660 -500 {}
N 1660 -500 1690 -500 {}
N 1690 -500 1790 -500 {}
N 1790 -500 1820 -500 {}
N 1820 -500 2020 -500 {}
N 2020 -500 2050 -500 {}
N 2050 -500 2100 -500 {}
N -400 440 120 440 {}
N 120 440 160 440 {}
N 160 440 320 440 {}
N 320 440 360 440 {}
N 360 440 720 440 {}
N 720 440 760 440 {}
N 760 440 920 440 {}
N 920 440 960 440 {}
N 960 440 1660 440 {}
N 1660 440 1690 440 {}
N 1690 440 1790 440 {}
N 1790 440 1820 440 {}
N 1820 440 2100 440 {}
C {ipin.sym} -400 300 0 0 {name=p1 lab=s}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=f}
C {opin.sym} 2300 0 0 1 {name=p3 lab=q}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=varb}
C {iopin.sym} 1500 -500 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M5
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M6
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M1
l=0.25u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M8
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M7
l=0.25u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=M3
l=0.25u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 90 0 0 {name=l7 sig_type=std_logic lab=ns}
C {lab_pin.sym} 920 90 0 0 {name=l8 sig_type=std_logic lab=nf}
C {lab_pin.sym} 320 220 0 0 {name=l9 sig_type=std_logic lab=as}
C {lab_pin.sym} 920 220 0 1 {name=l10 sig_type=std_logic lab=bf}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -300 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -100 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 100 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 300 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -350 0 0 {name=l11 sig_type=std_logic lab=varb}
C {lab_pin.sym} 1200 -300 0 1 {name=l12 sig_type=std_logic lab=varb}
C {lab_pin.sym} 1160 50 0 0 {name=l13 sig_type=std_logic lab=varb}
C {lab_pin.sym} 1200 100 0 1 {name=l14 sig_type=std_logic lab=varb}
C {lab_pin.sym} 1160 -50 0 0 {name=l15 sig_type=std_logic lab=bf}
C {lab_pin.sym} 1200 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 350 0 0 {name=l17 sig_type=std_logic lab=as}
C {lab_pin.sym} 1200 300 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -200 0 1 {name=l19 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1160 200 0 1 {name=l20 sig_type=std_logic lab=xf}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -300 0 0 {name=M17
l=0.25u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 200 0 0 {name=M15
l=0.25u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -300 0 1 {name=M18
l=0.25u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 200 0 1 {name=M16
l=0.25u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1900 -50 0 1 {name=l21 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -320 0 0 {name=M13
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -320 0 0 {name=M14
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -320 0 0 {name=l22 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1480 -320 0 0 {name=l23 sig_type=std_logic lab=xf}
