v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
replica_ring17.sch      17-cell replica ring, each node loaded as a line tap
=============================================================================} -700 -700 0 0 0.3 0.3 {}
T {Every node carries the next cell, a tap buffer whose output is left open and 5 fF of wire,} -700 -260 0 0 0.2 0.2 {}
T {exactly the load of a line tap, so the locked cell delay is the line cell delay.} -700 -230 0 0 0.2 0.2 {}
T {line cell} 0 60 0 0 0.2 0.2 {}
T {tap buffer, output open} 160 220 0 0 0.2 0.2 {}
T {5 fF: wire of a line tap} 160 330 0 0 0.2 0.2 {}
T {copy of the TDC's word clock shifter on the tap buffers of nodes 8 and 9,
as on the slow offset nodes 7 and 8, so that this rail carries the line
rail's load: without it the slow line rail sat 0.6 mV low and the step
error rose from 0.9 to 4.3 % at typical} 1760 640 0 0 0.2 0.2 {}
T {20 fF: word clock wire} 2120 600 0 0 0.2 0.2 {}
N 1880 160 1900 160 {}
N 1900 160 1900 570 {}
N 1900 570 1960 570 {}
N 2120 160 2140 160 {}
N 2140 160 2140 490 {}
N 2140 490 1930 490 {}
N 1930 490 1930 550 {}
N 1930 550 1960 550 {}
N 2040 560 2100 560 {}
N 0 -120 0 -40 {}
N 0 40 0 420 {}
N 40 0 120 0 {}
N 120 0 200 0 {}
N 120 0 120 160 {}
N 120 160 120 260 {}
N 120 320 120 420 {}
N 240 -120 240 -40 {}
N 240 40 240 420 {}
N 280 0 360 0 {}
N 360 0 440 0 {}
N 360 0 360 160 {}
N 360 160 360 260 {}
N 360 320 360 420 {}
N 480 -120 480 -40 {}
N 480 40 480 420 {}
N 520 0 600 0 {}
N 600 0 680 0 {}
N 600 0 600 160 {}
N 600 160 600 260 {}
N 600 320 600 420 {}
N 720 -120 720 -40 {}
N 720 40 720 420 {}
N 760 0 840 0 {}
N 840 0 920 0 {}
N 840 0 840 160 {}
N 840 160 840 260 {}
N 840 320 840 420 {}
N 960 -120 960 -40 {}
N 960 40 960 420 {}
N 1000 0 1080 0 {}
N 1080 0 1160 0 {}
N 1080 0 1080 160 {}
N 1080 160 1080 260 {}
N 1080 320 1080 420 {}
N 1200 -120 1200 -40 {}
N 1200 40 1200 420 {}
N 1240 0 1320 0 {}
N 1320 0 1400 0 {}
N 1320 0 1320 160 {}
N 1320 160 1320 260 {}
N 1320 320 1320 420 {}
N 1440 -120 1440 -40 {}
N 1440 40 1440 420 {}
N 1480 0 1560 0 {}
N 1560 0 1640 0 {}
N 1560 0 1560 160 {}
N 1560 160 1560 260 {}
N 1560 320 1560 420 {}
N 1680 -120 1680 -40 {}
N 1680 40 1680 420 {}
N 1720 0 1800 0 {}
N 1800 0 1880 0 {}
N 1800 0 1800 160 {}
N 1800 160 1800 260 {}
N 1800 320 1800 420 {}
N 1920 -120 1920 -40 {}
N 1920 40 1920 420 {}
N 1960 0 2040 0 {}
N 2040 0 2120 0 {}
N 2040 0 2040 160 {}
N 2040 160 2040 260 {}
N 2040 320 2040 420 {}
N 2160 -120 2160 -40 {}
N 2160 40 2160 420 {}
N 2200 0 2280 0 {}
N 2280 0 2360 0 {}
N 2280 0 2280 160 {}
N 2280 160 2280 260 {}
N 2280 320 2280 420 {}
N 2400 -120 2400 -40 {}
N 2400 40 2400 420 {}
N 2440 0 2520 0 {}
N 2520 0 2600 0 {}
N 2520 0 2520 160 {}
N 2520 160 2520 260 {}
N 2520 320 2520 420 {}
N 2640 -120 2640 -40 {}
N 2640 40 2640 420 {}
N 2680 0 2760 0 {}
N 2760 0 2840 0 {}
N 2760 0 2760 160 {}
N 2760 160 2760 260 {}
N 2760 320 2760 420 {}
N 2880 -120 2880 -40 {}
N 2880 40 2880 420 {}
N 2920 0 3000 0 {}
N 3000 0 3080 0 {}
N 3000 0 3000 160 {}
N 3000 160 3000 260 {}
N 3000 320 3000 420 {}
N 3120 -120 3120 -40 {}
N 3120 40 3120 420 {}
N 3160 0 3240 0 {}
N 3240 0 3320 0 {}
N 3240 0 3240 160 {}
N 3240 160 3240 260 {}
N 3240 320 3240 420 {}
N 3360 -120 3360 -40 {}
N 3360 40 3360 420 {}
N 3400 0 3480 0 {}
N 3480 0 3560 0 {}
N 3480 0 3480 160 {}
N 3480 160 3480 260 {}
N 3480 320 3480 420 {}
N 3600 -120 3600 -40 {}
N 3600 40 3600 420 {}
N 3640 0 3720 0 {}
N 3720 0 3800 0 {}
N 3720 0 3720 160 {}
N 3720 160 3720 260 {}
N 3720 320 3720 420 {}
N 3840 -120 3840 -40 {}
N 3840 40 3840 420 {}
N 3880 0 3960 0 {}
N 3960 -200 3960 0 {}
N -120 -200 3960 -200 {}
N -120 -200 -120 0 {}
N -120 0 -40 0 {}
N 3960 0 3960 160 {}
N 3960 160 3960 260 {}
N 3960 320 3960 420 {}
N -60 -120 0 -120 {}
N 0 -120 240 -120 {}
N 240 -120 480 -120 {}
N 480 -120 720 -120 {}
N 720 -120 960 -120 {}
N 960 -120 1200 -120 {}
N 1200 -120 1440 -120 {}
N 1440 -120 1680 -120 {}
N 1680 -120 1920 -120 {}
N 1920 -120 2160 -120 {}
N 2160 -120 2400 -120 {}
N 2400 -120 2640 -120 {}
N 2640 -120 2880 -120 {}
N 2880 -120 3120 -120 {}
N 3120 -120 3360 -120 {}
N 3360 -120 3600 -120 {}
N 3600 -120 3840 -120 {}
N -60 420 0 420 {}
N 0 420 120 420 {}
N 120 420 240 420 {}
N 240 420 360 420 {}
N 360 420 480 420 {}
N 480 420 600 420 {}
N 600 420 720 420 {}
N 720 420 840 420 {}
N 840 420 960 420 {}
N 960 420 1080 420 {}
N 1080 420 1200 420 {}
N 1200 420 1320 420 {}
N 1320 420 1440 420 {}
N 1440 420 1560 420 {}
N 1560 420 1680 420 {}
N 1680 420 1800 420 {}
N 1800 420 1920 420 {}
N 1920 420 2040 420 {}
N 2040 420 2160 420 {}
N 2160 420 2280 420 {}
N 2280 420 2400 420 {}
N 2400 420 2520 420 {}
N 2520 420 2640 420 {}
N 2640 420 2760 420 {}
N 2760 420 2880 420 {}
N 2880 420 3000 420 {}
N 3000 420 3120 420 {}
N 3120 420 3240 420 {}
N 3240 420 3360 420 {}
N 3360 420 3480 420 {}
N 3480 420 3600 420 {}
N 3600 420 3720 420 {}
N 3720 420 3840 420 {}
N 3840 420 3960 420 {}
C {opin.sym} -700 -400 0 0 {name=p1 lab=tap}
C {opin.sym} -700 -370 0 0 {name=p2 lab=tap_b}
C {iopin.sym} -700 -340 0 0 {name=p3 lab=vreg}
C {iopin.sym} -700 -310 0 0 {name=p4 lab=vss}
C {iopin.sym} -700 -280 0 0 {name=p5 lab=vdd}
C {analog/replica/tdc_clock_ls_ref.sym} 2000 560 0 0 {name=xword_copy}
C {lab_pin.sym} 2000 520 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 600 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 590 0 0 {name=C17 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 620 0 1 {name=l92 sig_type=std_logic lab=vss}
C {analog/replica/tdc_cell_ref.sym} 0 0 0 0 {name=x0}
C {analog/replica/tdc_tap_ref.sym} 160 160 0 0 {name=xtap1}
C {lab_pin.sym} 160 120 0 1 {name=l5 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 160 200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 290 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 0 0 0 {name=l7 sig_type=std_logic lab=tap_b}
C {analog/replica/tdc_cell_ref.sym} 240 0 0 0 {name=x1}
C {analog/replica/tdc_tap_ref.sym} 400 160 0 0 {name=xtap2}
C {lab_pin.sym} 400 120 0 1 {name=l8 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 400 200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 290 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 0 0 0 {name=l10 sig_type=std_logic lab=n2}
C {analog/replica/tdc_cell_ref.sym} 480 0 0 0 {name=x2}
C {analog/replica/tdc_tap_ref.sym} 640 160 0 0 {name=xtap3}
C {lab_pin.sym} 640 120 0 1 {name=l11 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 640 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 290 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l13 sig_type=std_logic lab=n3}
C {analog/replica/tdc_cell_ref.sym} 720 0 0 0 {name=x3}
C {analog/replica/tdc_tap_ref.sym} 880 160 0 0 {name=xtap4}
C {lab_pin.sym} 880 120 0 1 {name=l14 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 880 200 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 290 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 0 0 0 {name=l16 sig_type=std_logic lab=n4}
C {analog/replica/tdc_cell_ref.sym} 960 0 0 0 {name=x4}
C {analog/replica/tdc_tap_ref.sym} 1120 160 0 0 {name=xtap5}
C {lab_pin.sym} 1120 120 0 1 {name=l17 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1120 200 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 290 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l19 sig_type=std_logic lab=n5}
C {analog/replica/tdc_cell_ref.sym} 1200 0 0 0 {name=x5}
C {analog/replica/tdc_tap_ref.sym} 1360 160 0 0 {name=xtap6}
C {lab_pin.sym} 1360 120 0 1 {name=l20 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1360 200 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 290 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1320 0 0 0 {name=l22 sig_type=std_logic lab=n6}
C {analog/replica/tdc_cell_ref.sym} 1440 0 0 0 {name=x6}
C {analog/replica/tdc_tap_ref.sym} 1600 160 0 0 {name=xtap7}
C {lab_pin.sym} 1600 120 0 1 {name=l23 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1600 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 290 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 0 0 0 {name=l25 sig_type=std_logic lab=n7}
C {analog/replica/tdc_cell_ref.sym} 1680 0 0 0 {name=x7}
C {analog/replica/tdc_tap_ref.sym} 1840 160 0 0 {name=xtap8}
C {lab_pin.sym} 1840 120 0 1 {name=l26 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1840 200 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 290 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l28 sig_type=std_logic lab=n8}
C {analog/replica/tdc_cell_ref.sym} 1920 0 0 0 {name=x8}
C {analog/replica/tdc_tap_ref.sym} 2080 160 0 0 {name=xtap9}
C {lab_pin.sym} 2080 120 0 1 {name=l29 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2080 200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 290 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2040 0 0 0 {name=l31 sig_type=std_logic lab=n9}
C {analog/replica/tdc_cell_ref.sym} 2160 0 0 0 {name=x9}
C {analog/replica/tdc_tap_ref.sym} 2320 160 0 0 {name=xtap10}
C {lab_pin.sym} 2320 120 0 1 {name=l32 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2320 200 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 290 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l34 sig_type=std_logic lab=n10}
C {analog/replica/tdc_cell_ref.sym} 2400 0 0 0 {name=x10}
C {analog/replica/tdc_tap_ref.sym} 2560 160 0 0 {name=xtap11}
C {lab_pin.sym} 2560 120 0 1 {name=l35 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2560 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2520 290 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2520 0 0 0 {name=l37 sig_type=std_logic lab=n11}
C {analog/replica/tdc_cell_ref.sym} 2640 0 0 0 {name=x11}
C {analog/replica/tdc_tap_ref.sym} 2800 160 0 0 {name=xtap12}
C {lab_pin.sym} 2800 120 0 1 {name=l38 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2800 200 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2760 290 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2760 0 0 0 {name=l40 sig_type=std_logic lab=n12}
C {analog/replica/tdc_cell_ref.sym} 2880 0 0 0 {name=x12}
C {analog/replica/tdc_tap_ref.sym} 3040 160 0 0 {name=xtap13}
C {lab_pin.sym} 3040 120 0 1 {name=l41 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 3040 200 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 290 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 0 0 0 {name=l43 sig_type=std_logic lab=n13}
C {analog/replica/tdc_cell_ref.sym} 3120 0 0 0 {name=x13}
C {analog/replica/tdc_tap_ref.sym} 3280 160 0 0 {name=xtap14}
C {lab_pin.sym} 3280 120 0 1 {name=l44 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 3280 200 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3240 290 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3240 0 0 0 {name=l46 sig_type=std_logic lab=n14}
C {analog/replica/tdc_cell_ref.sym} 3360 0 0 0 {name=x14}
C {analog/replica/tdc_tap_ref.sym} 3520 160 0 0 {name=xtap15}
C {lab_pin.sym} 3520 120 0 1 {name=l47 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 3520 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3480 290 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3480 0 0 0 {name=l49 sig_type=std_logic lab=n15}
C {analog/replica/tdc_cell_ref.sym} 3600 0 0 0 {name=x15}
C {analog/replica/tdc_tap_ref.sym} 3760 160 0 0 {name=xtap16}
C {lab_pin.sym} 3760 120 0 1 {name=l50 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 3760 200 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3720 290 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3720 0 0 0 {name=l52 sig_type=std_logic lab=n16}
C {analog/replica/tdc_cell_ref.sym} 3840 0 0 0 {name=x16}
C {analog/replica/tdc_tap_ref.sym} 4000 160 0 0 {name=xtap0}
C {lab_pin.sym} 4000 120 0 1 {name=l53 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 4000 200 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3960 290 0 0 {name=C0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3960 -200 0 0 {name=l55 sig_type=std_logic lab=tap}
C {lab_pin.sym} -60 -120 0 0 {name=l56 sig_type=std_logic lab=vreg}
C {lab_pin.sym} -60 420 0 0 {name=l57 sig_type=std_logic lab=vss}
