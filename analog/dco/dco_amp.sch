v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
dco_amp.sch           Tank swing detector, two thresholds
============================================================} -600 -900 0 0 0.3 0.3 {}
T {2f: tap wires} -330 -200 0 0 0.2 0.2 {}
T {W 2u: cuts the followers
when en is low} 140 -470 0 0 0.2 0.2 {}
T {1u/0.13u: 1.5 fF on each
tank node, 6 uA together} -20 -300 0 0 0.2 0.2 {}
T {10 fF: holds the peak
between half cycles} 220 -80 0 0 0.2 0.2 {}
T {60k + 60k: plo is
half the peak} 380 -110 0 0 0.2 0.2 {}
T {no switch: the taps stay
settled through standby (7 uW)} 730 -470 0 0 0.2 0.2 {}
T {tok at 0.585 of ref: trips at
0.25 V tank swing (DCO waveform)} 1020 -60 0 0 0.2 0.2 {}
T {tosc at 0.521 of ref:
trips near 0.12 V} 1020 110 0 0 0.2 0.2 {}
T {120 fF each: absorbs the
comparators' kickback} 1160 250 0 0 0.2 0.2 {}
T {2u/1u: 10 uA from vbn} 1270 -60 0 0 0.2 0.2 {}
T {8u/1u: 20 uA tail} 1500 -490 0 0 0.2 0.2 {}
T {2u/0.5u: 2.2 mV sigma} 1440 -200 0 0 0.2 0.2 {}
T {1u/0.5u loads, gain near 20} 1600 60 0 0 0.2 0.2 {}
T {1u/0.5u at 10 uA
from 4u/1u: stage gain
near 30, no offset} 1790 -140 0 0 0.2 0.2 {}
T {holds x high while en is low,
so no pulse at wake} 1910 -470 0 0 0.2 0.2 {}
T {MOS junction areas are left at 0 so the kit computes them from w (pre_layout=1).
Both followers and their replica carry about 6 uA through equal rhigh strings, so their
gate-source drops cancel and the comparators see the rectified swing as a ratio of ref.
The thresholds depend on the swing's waveform: they were set on the tank itself, where a
sine of equal peak reads about 15 mV lower. Both outputs are low while en is low.} -400 -820 0 0 0.2 0.2 {}
N -200 -220 -200 -250 {}
N -200 -160 -200 500 {}
N -300 -330 -300 -360 {}
N -300 -270 -300 500 {}
N -400 300 -140 300 {}
N 120 -450 120 -500 {}
N 120 -390 120 -330 {}
N 120 -330 120 -280 {}
N 120 -330 280 -330 {}
N 280 -330 280 -280 {}
N -400 -250 -200 -250 {}
N -200 -250 80 -250 {}
N -400 -360 -300 -360 {}
N -300 -360 380 -360 {}
N 380 -360 380 -250 {}
N 380 -250 320 -250 {}
N 120 -220 120 -150 {}
N 280 -220 280 -150 {}
N 120 -150 200 -150 {}
N 200 -150 280 -150 {}
N 280 -150 360 -150 {}
N 200 -120 200 -150 {}
N 200 -60 200 500 {}
N 360 -120 360 -150 {}
N 360 -60 360 0 {}
N 360 0 360 60 {}
N 360 120 360 500 {}
N 360 0 440 0 {}
N 680 -250 640 -250 {}
N 640 -250 640 -500 {}
N 920 -250 960 -250 {}
N 960 -250 960 -500 {}
N 720 -280 720 -330 {}
N 720 -330 720 -500 {}
N 720 -330 880 -330 {}
N 880 -330 880 -280 {}
N 720 -220 720 -150 {}
N 880 -220 880 -150 {}
N 720 -150 800 -150 {}
N 800 -150 880 -150 {}
N 880 -150 1000 -150 {}
N 800 -120 800 -150 {}
N 800 -60 800 500 {}
N 1000 -120 1000 -150 {}
N 1000 -60 1000 0 {}
N 1000 0 1000 60 {}
N 1000 120 1000 180 {}
N 1000 180 1000 240 {}
N 1000 300 1000 500 {}
N 1000 0 1080 0 {}
N 1080 0 1080 30 {}
N 1080 90 1080 500 {}
N 1000 180 1140 180 {}
N 1140 180 1140 210 {}
N 1140 270 1140 500 {}
N 1260 -450 1260 -500 {}
N 1220 -420 1200 -420 {}
N 1200 -420 1200 -340 {}
N 1200 -340 1260 -340 {}
N 1260 -390 1260 -340 {}
N 1260 -340 1260 -280 {}
N 1200 -420 1200 -470 {}
N 1260 -220 1260 -130 {}
N 1260 -70 1260 500 {}
N -400 440 1180 440 {}
N 1180 440 1180 -100 {}
N 1180 -100 1220 -100 {}
N 1500 -450 1500 -500 {}
N 1780 -450 1780 -500 {}
N 1420 -10 1420 500 {}
N 1580 -10 1580 500 {}
N 1780 -70 1780 500 {}
N 1500 -390 1500 -330 {}
N 1420 -280 1420 -330 {}
N 1420 -330 1500 -330 {}
N 1500 -330 1580 -330 {}
N 1580 -330 1580 -280 {}
N 1420 -220 1420 -130 {}
N 1420 -130 1420 -70 {}
N 1420 -130 1380 -130 {}
N 1380 -130 1380 -40 {}
N 1380 -40 1380 20 {}
N 1380 20 1540 20 {}
N 1540 20 1540 -40 {}
N 1580 -220 1580 -150 {}
N 1580 -150 1580 -70 {}
N 1580 -150 1720 -150 {}
N 1720 -150 1720 -100 {}
N 1720 -100 1740 -100 {}
N 1780 -390 1780 -330 {}
N 1780 -330 1780 -260 {}
N 1780 -260 1780 -130 {}
N 1900 -450 1900 -500 {}
N 1900 -390 1900 -330 {}
N 1900 -330 1780 -330 {}
N 1780 -260 1860 -260 {}
N 1980 -240 2060 -240 {}
N 1340 400 1340 -250 {}
N 1340 -250 1380 -250 {}
N 2300 -450 2300 -500 {}
N 2580 -450 2580 -500 {}
N 2220 -10 2220 500 {}
N 2380 -10 2380 500 {}
N 2580 -70 2580 500 {}
N 2300 -390 2300 -330 {}
N 2220 -280 2220 -330 {}
N 2220 -330 2300 -330 {}
N 2300 -330 2380 -330 {}
N 2380 -330 2380 -280 {}
N 2220 -220 2220 -130 {}
N 2220 -130 2220 -70 {}
N 2220 -130 2180 -130 {}
N 2180 -130 2180 -40 {}
N 2180 -40 2180 20 {}
N 2180 20 2340 20 {}
N 2340 20 2340 -40 {}
N 2380 -220 2380 -150 {}
N 2380 -150 2380 -70 {}
N 2380 -150 2520 -150 {}
N 2520 -150 2520 -100 {}
N 2520 -100 2540 -100 {}
N 2580 -390 2580 -330 {}
N 2580 -330 2580 -260 {}
N 2580 -260 2580 -130 {}
N 2700 -450 2700 -500 {}
N 2700 -390 2700 -330 {}
N 2700 -330 2580 -330 {}
N 2580 -260 2660 -260 {}
N 2780 -240 2900 -240 {}
N 2140 400 2140 -250 {}
N 2140 -250 2180 -250 {}
N 1080 0 1100 0 {}
N 1100 0 1100 -190 {}
N 1100 -190 1680 -190 {}
N 1680 -190 1680 -250 {}
N 1680 -250 1620 -250 {}
N 1140 180 2480 180 {}
N 2480 180 2480 -250 {}
N 2480 -250 2420 -250 {}
N 440 0 440 400 {}
N 440 400 1340 400 {}
N 1340 400 2140 400 {}
N 1460 -420 1460 -470 {}
N 1740 -420 1740 -470 {}
N 2260 -420 2260 -470 {}
N 2540 -420 2540 -470 {}
N 1200 -470 1460 -470 {}
N 1460 -470 1740 -470 {}
N 1740 -470 2260 -470 {}
N 2260 -470 2540 -470 {}
N -400 -500 120 -500 {}
N 120 -500 640 -500 {}
N 640 -500 720 -500 {}
N 720 -500 960 -500 {}
N 960 -500 1260 -500 {}
N 1260 -500 1500 -500 {}
N 1500 -500 1780 -500 {}
N 1780 -500 1900 -500 {}
N 1900 -500 2300 -500 {}
N 2300 -500 2580 -500 {}
N 2580 -500 2700 -500 {}
N -400 500 -300 500 {}
N -300 500 -200 500 {}
N -200 500 200 500 {}
N 200 500 360 500 {}
N 360 500 800 500 {}
N 800 500 1000 500 {}
N 1000 500 1080 500 {}
N 1080 500 1140 500 {}
N 1140 500 1260 500 {}
N 1260 500 1420 500 {}
N 1420 500 1580 500 {}
N 1580 500 1780 500 {}
N 1780 500 2220 500 {}
N 2220 500 2380 500 {}
N 2380 500 2580 500 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=tankp}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=tankn}
C {ipin.sym} -400 300 0 0 {name=p3 lab=en}
C {ipin.sym} -400 440 0 0 {name=p4 lab=vbn}
C {opin.sym} 2900 -240 0 0 {name=p5 lab=amp_osc}
C {opin.sym} 2060 -240 0 0 {name=p6 lab=amp_ok}
C {iopin.sym} -400 -500 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 500 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 -190 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 -300 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -100 300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 300 0 0 {name=lw1 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -420 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -420 0 0 {name=lw2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -420 0 0 {name=lw3 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -250 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -250 0 0 {name=lw4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 1 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -250 0 0 {name=lw5 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -90 0 0 {name=C1 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 360 -90 0 0 {name=R1 w=0.5u l=18.43u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 360 90 0 0 {name=R2 w=0.5u l=18.43u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -150 0 0 {name=lw6 sig_type=std_logic lab=peak}
C {lab_pin.sym} 440 0 0 0 {name=lw7 sig_type=std_logic lab=plo}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -250 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -250 0 0 {name=lw8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 1 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -250 0 0 {name=lw9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -90 0 0 {name=C2 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -150 0 0 {name=lw10 sig_type=std_logic lab=ref}
C {sg13g2_pr/rhigh.sym} 1000 -90 0 0 {name=R3 w=0.5u l=15.29u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1000 90 0 0 {name=R4 w=0.5u l=2.25u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1000 270 0 0 {name=R5 w=0.5u l=19.22u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1080 60 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1140 240 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=lw11 sig_type=std_logic lab=tok}
C {lab_pin.sym} 1140 180 0 0 {name=lw12 sig_type=std_logic lab=tosc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -420 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -420 0 0 {name=lw13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -250 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -250 0 0 {name=lw14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -100 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -100 0 0 {name=lw15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -250 0 0 {name=lw16 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -420 0 0 {name=M10 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -420 0 0 {name=lw17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -250 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -250 0 0 {name=lw18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -250 0 1 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -250 0 0 {name=lw19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -40 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -40 0 0 {name=lw20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -40 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -40 0 0 {name=lw21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -420 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -420 0 0 {name=lw22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -100 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=lw23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -420 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -420 0 0 {name=lw24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 -420 0 0 {name=lw25 sig_type=std_logic lab=en}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1920 -240 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1860 -220 0 0 {name=lw26 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -420 0 0 {name=M15 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -420 0 0 {name=lw27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -250 0 0 {name=M16 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -250 0 0 {name=lw28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -250 0 1 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -250 0 0 {name=lw29 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -40 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -40 0 0 {name=lw30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -40 0 0 {name=M19 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -40 0 0 {name=lw31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -420 0 0 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -420 0 0 {name=lw32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -100 0 0 {name=M23 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -100 0 0 {name=lw33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -420 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 -420 0 0 {name=lw34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 -420 0 0 {name=lw35 sig_type=std_logic lab=en}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2720 -240 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2660 -220 0 0 {name=lw36 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1200 -470 0 0 {name=lw37 sig_type=std_logic lab=pbias}
