v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
tdc_clock_ls.sch      Slow-line taps to 1.2 V word clock
=============================================================================} -300 -760 0 0 0.3 0.3 {}
T {MOS junction areas are left at 0 so the kit computes them from w (pre_layout=1).} -300 -660 0 0 0.2 0.2 {}
T {in_n is the open tap buffer of the offset node one cell earlier, so the shifter
takes no current from the line rail but the gate charge of M1 and M2} -300 -620 0 0 0.2 0.2 {}
T {W 0.5u L 0.25u: cross-coupled pull-up, weak
so that M1 and M2 win on a 0.56 V gate} 580 -330 0 0 0.2 0.2 {}
T {W 4u L 0.13u ng 2: pulls ls low when the earlier tap rises} 580 200 0 0 0.2 0.2 {}
T {equal to M4} 880 -330 0 0 0.2 0.2 {}
T {W 4u L 0.13u ng 2: pulls lsb low on the rising
tap, the edge that clocks the logic's second rank} 880 200 0 0 0.2 0.2 {}
T {kit inverter drives the word clock to the logic} 1060 60 0 0 0.2 0.2 {}
N 400 -500 520 -500 {}
N 520 -500 820 -500 {}
N 820 -500 1200 -500 {}
N -200 400 20 400 {}
N 20 400 520 400 {}
N 520 400 820 400 {}
N 820 400 1200 400 {}
N -300 300 740 300 {}
N 740 150 740 300 {}
N 740 150 780 150 {}
N -300 0 440 0 {}
N 440 0 440 150 {}
N 440 150 480 150 {}
N 520 -500 520 -280 {}
N 520 -280 520 -250 {}
N 520 -220 520 -160 {}
N 520 -160 520 120 {}
N 520 150 520 180 {}
N 520 180 520 400 {}
N 820 -500 820 -280 {}
N 820 -280 820 -250 {}
N 820 -220 820 -100 {}
N 820 -100 820 0 {}
N 820 0 820 120 {}
N 820 150 820 180 {}
N 820 180 820 400 {}
N 520 -160 740 -160 {}
N 740 -250 740 -160 {}
N 740 -250 780 -250 {}
N 820 -100 600 -100 {}
N 600 -100 460 -100 {}
N 460 -250 460 -100 {}
N 460 -250 480 -250 {}
N 820 0 1060 0 {}
N 1140 0 1300 0 {}
C {ipin.sym} -300 300 0 0 {name=p1 lab=in}
C {ipin.sym} -300 0 0 0 {name=p2 lab=in_n}
C {opin.sym} 1300 0 0 0 {name=p3 lab=out}
C {iopin.sym} 400 -500 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 400 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -250 0 0 {name=M4
l=0.25u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=M2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=M3
l=0.25u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=M1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1100 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 520 40 0 1 {name=l2 sig_type=std_logic lab=ls}
C {lab_pin.sym} 940 0 3 0 {name=l3 sig_type=std_logic lab=lsb}
