v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
rep_pfd.sch      Tri-state PFD, ring select and pump steering
============================================================} -600 -660 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=ring17}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=ring19}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=rep_up}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=rep_dn}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=rep_fll}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=en}
C {opin.sym} -600 -190 0 0 {name=p8 lab=upa_n}
C {opin.sym} -600 -160 0 0 {name=p9 lab=upb_n}
C {opin.sym} -600 -130 0 0 {name=p10 lab=dna}
C {opin.sym} -600 -100 0 0 {name=p11 lab=dnb}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 -40 0 0 {name=p13 lab=vss}
T {All gates are drive-1 kit cells, none loaded by more than four inputs.} -600 -600 0 0 0.2 0.2 {}
T {The select latch opens only while REF and both rings are low, so the mux never switches near an edge.} -600 -560 0 0 0.2 0.2 {}
T {The delay gate in the reset path keeps both pump switches on together, which removes the dead zone.} -600 -520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l100 sig_type=std_logic lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l101 sig_type=std_logic lab=half_n}
C {lab_pin.sym} -90 20 0 0 {name=l102 sig_type=std_logic lab=en}
C {lab_pin.sym} 90 -20 0 0 {name=l103 sig_type=std_logic lab=half}
C {lab_pin.sym} 90 0 0 0 {name=l104 sig_type=std_logic lab=half_n}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 500 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 -40 0 0 {name=l105 sig_type=std_logic lab=ring17}
C {lab_pin.sym} 440 0 0 0 {name=l106 sig_type=std_logic lab=ring19}
C {lab_pin.sym} 440 40 0 0 {name=l107 sig_type=std_logic lab=ref}
C {lab_pin.sym} 560 0 0 0 {name=l108 sig_type=std_logic lab=open}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1000 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 20 0 0 {name=l109 sig_type=std_logic lab=half}
C {lab_pin.sym} 910 -20 0 0 {name=l110 sig_type=std_logic lab=open}
C {lab_pin.sym} 1090 -20 0 0 {name=l111 sig_type=std_logic lab=sel}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 0 0 0 {name=l112 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1540 0 0 0 {name=l113 sig_type=std_logic lab=sel_n}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 0 300 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 280 0 0 {name=l114 sig_type=std_logic lab=ring17}
C {lab_pin.sym} -40 320 0 0 {name=l115 sig_type=std_logic lab=ring19}
C {lab_pin.sym} -40 360 0 0 {name=l116 sig_type=std_logic lab=sel}
C {lab_pin.sym} 40 300 0 0 {name=l117 sig_type=std_logic lab=fb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 300 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 410 280 0 0 {name=l118 sig_type=std_logic lab=ref}
C {lab_pin.sym} 410 300 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 410 320 0 0 {name=l120 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 590 280 0 0 {name=l121 sig_type=std_logic lab=pfd_up}
C {lab_pin.sym} 590 300 0 0 {name=l122 sig_type=std_logic lab=up_spare}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 300 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 910 280 0 0 {name=l123 sig_type=std_logic lab=fb}
C {lab_pin.sym} 910 300 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 320 0 0 {name=l125 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1090 280 0 0 {name=l126 sig_type=std_logic lab=pfd_dn}
C {lab_pin.sym} 1090 300 0 0 {name=l127 sig_type=std_logic lab=dn_spare}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 300 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 280 0 0 {name=l128 sig_type=std_logic lab=pfd_up}
C {lab_pin.sym} 1440 320 0 0 {name=l129 sig_type=std_logic lab=pfd_dn}
C {lab_pin.sym} 1560 300 0 0 {name=l130 sig_type=std_logic lab=both_n}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 600 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 600 0 0 {name=l131 sig_type=std_logic lab=both_n}
C {lab_pin.sym} 40 600 0 0 {name=l132 sig_type=std_logic lab=both_late_n}
T {shortest kit delay gate, sets the reset overlap} 40 670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 500 600 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 580 0 0 {name=l133 sig_type=std_logic lab=both_late_n}
C {lab_pin.sym} 440 620 0 0 {name=l134 sig_type=std_logic lab=en}
C {lab_pin.sym} 560 600 0 0 {name=l135 sig_type=std_logic lab=rst_n}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1000 600 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 580 0 0 {name=l136 sig_type=std_logic lab=pfd_up}
C {lab_pin.sym} 960 620 0 0 {name=l137 sig_type=std_logic lab=rep_up}
C {lab_pin.sym} 960 660 0 0 {name=l138 sig_type=std_logic lab=rep_fll}
C {lab_pin.sym} 1040 600 0 0 {name=l139 sig_type=std_logic lab=up}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1500 600 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 580 0 0 {name=l140 sig_type=std_logic lab=pfd_dn}
C {lab_pin.sym} 1460 620 0 0 {name=l141 sig_type=std_logic lab=rep_dn}
C {lab_pin.sym} 1460 660 0 0 {name=l142 sig_type=std_logic lab=rep_fll}
C {lab_pin.sym} 1540 600 0 0 {name=l143 sig_type=std_logic lab=dn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 900 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 880 0 0 {name=l144 sig_type=std_logic lab=up}
C {lab_pin.sym} -60 920 0 0 {name=l145 sig_type=std_logic lab=sel_n}
C {lab_pin.sym} 60 900 0 0 {name=l146 sig_type=std_logic lab=upa_n}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 900 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 440 880 0 0 {name=l147 sig_type=std_logic lab=up}
C {lab_pin.sym} 440 920 0 0 {name=l148 sig_type=std_logic lab=sel}
C {lab_pin.sym} 560 900 0 0 {name=l149 sig_type=std_logic lab=upb_n}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1000 900 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 940 880 0 0 {name=l150 sig_type=std_logic lab=dn}
C {lab_pin.sym} 940 920 0 0 {name=l151 sig_type=std_logic lab=sel_n}
C {lab_pin.sym} 1060 900 0 0 {name=l152 sig_type=std_logic lab=dna}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1500 900 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 880 0 0 {name=l153 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1440 920 0 0 {name=l154 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1560 900 0 0 {name=l155 sig_type=std_logic lab=dnb}
