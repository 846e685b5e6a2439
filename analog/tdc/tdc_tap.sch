v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
tdc_tap.sch      Tap buffer on the line or ring rail
=============================================================================} -700 -700 0 0 0.3 0.3 {}
T {W 6u L 0.13u: strong pull-up, so a falling tap is sensed
early and its arbiter sees a sharp rising edge;
about 9 fF of input with the NMOS} 40 -160 0 0 0.2 0.2 {}
T {W 0.7u L 0.25u: weak pull-down, so a rising tap is
sensed high in its swing and the output falls slowly;
with the arbiters this levels the even and odd thresholds} 40 40 0 0 0.2 0.2 {}
N -240 0 -80 0 {}
N -80 -100 -80 0 {}
N -80 0 -80 100 {}
N -80 -100 -20 -100 {}
N -80 100 -20 100 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 20 0 240 0 {}
N -240 -220 20 -220 {}
N 20 -220 60 -220 {}
N 60 -220 100 -220 {}
N 20 -220 20 -130 {}
N 20 -100 60 -100 {}
N 60 -220 60 -100 {}
N -240 220 20 220 {}
N 20 220 60 220 {}
N 60 220 100 220 {}
N 20 130 20 220 {}
N 20 100 60 100 {}
N 60 100 60 220 {}
C {ipin.sym} -240 0 0 0 {name=p1 lab=a}
C {opin.sym} 240 0 0 1 {name=p2 lab=y}
C {iopin.sym} -240 -220 0 0 {name=p3 lab=vreg}
C {iopin.sym} -240 220 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1
l=0.25u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
