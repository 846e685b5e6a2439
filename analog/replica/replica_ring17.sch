v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
replica_ring17.sch      17-cell replica ring with line tap loads
============================================================} -600 -660 0 0 0.3 0.3 {}
C {opin.sym} -600 -400 0 0 {name=p1 lab=tap}
C {opin.sym} -600 -370 0 0 {name=p2 lab=tap_b}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=vreg}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vss}
T {MOS junction areas are left at 0 so the kit computes them from w (pre_layout=1).} -600 -600 0 0 0.2 0.2 {}
T {Every node carries the load of a line tap, so the locked cell delay is the line's.} -600 -560 0 0 0.2 0.2 {}
T {The load copies hold their PMOS on the ring rail, close to the 0.7 to 0.9 V arbiter rail they see in the lines.} -600 -520 0 0 0.2 0.2 {}
C {analog/replica/tdc_cell_ref.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -40 0 0 0 {name=l100 sig_type=std_logic lab=tap}
C {lab_pin.sym} 40 0 0 0 {name=l101 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 0 -40 0 0 {name=l102 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 0 40 0 0 {name=l103 sig_type=std_logic lab=vss}
T {line cell} 40 70 0 0 0.2 0.2 {}
C {analog/replica/tdc_cell_ref.sym} 500 0 0 0 {name=x1}
C {lab_pin.sym} 460 0 0 0 {name=l104 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 540 0 0 0 {name=l105 sig_type=std_logic lab=n2}
C {lab_pin.sym} 500 -40 0 0 {name=l106 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 500 40 0 0 {name=l107 sig_type=std_logic lab=vss}
C {analog/replica/tdc_cell_ref.sym} 1000 0 0 0 {name=x2}
C {lab_pin.sym} 960 0 0 0 {name=l108 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1040 0 0 0 {name=l109 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1000 -40 0 0 {name=l110 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1000 40 0 0 {name=l111 sig_type=std_logic lab=vss}
C {analog/replica/tdc_cell_ref.sym} 1500 0 0 0 {name=x3}
C {lab_pin.sym} 1460 0 0 0 {name=l112 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1540 0 0 0 {name=l113 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1500 -40 0 0 {name=l114 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1500 40 0 0 {name=l115 sig_type=std_logic lab=vss}
C {analog/replica/tdc_cell_ref.sym} 2000 0 0 0 {name=x4}
C {lab_pin.sym} 1960 0 0 0 {name=l116 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2040 0 0 0 {name=l117 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2000 -40 0 0 {name=l118 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2000 40 0 0 {name=l119 sig_type=std_logic lab=vss}
C {analog/replica/tdc_cell_ref.sym} 2500 0 0 0 {name=x5}
C {lab_pin.sym} 2460 0 0 0 {name=l120 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2540 0 0 0 {name=l121 sig_type=std_logic lab=n6}
C {lab_pin.sym} 2500 -40 0 0 {name=l122 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2500 40 0 0 {name=l123 sig_type=std_logic lab=vss}
C {analog/replica/tdc_cell_ref.sym} 0 300 0 0 {name=x6}
C {lab_pin.sym} -40 300 0 0 {name=l124 sig_type=std_logic lab=n6}
C {lab_pin.sym} 40 300 0 0 {name=l125 sig_type=std_logic lab=n7}
C {lab_pin.sym} 0 260 0 0 {name=l126 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 0 340 0 0 {name=l127 sig_type=std_logic lab=vss}
C {analog/replica/tdc_cell_ref.sym} 500 300 0 0 {name=x7}
C {lab_pin.sym} 460 300 0 0 {name=l128 sig_type=std_logic lab=n7}
C {lab_pin.sym} 540 300 0 0 {name=l129 sig_type=std_logic lab=n8}
C {lab_pin.sym} 500 260 0 0 {name=l130 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 500 340 0 0 {name=l131 sig_type=std_logic lab=vss}
C {analog/replica/tdc_cell_ref.sym} 1000 300 0 0 {name=x8}
C {lab_pin.sym} 960 300 0 0 {name=l132 sig_type=std_logic lab=n8}
C {lab_pin.sym} 1040 300 0 0 {name=l133 sig_type=std_logic lab=n9}
C {lab_pin.sym} 1000 260 0 0 {name=l134 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1000 340 0 0 {name=l135 sig_type=std_logic lab=vss}
C {analog/replica/tdc_cell_ref.sym} 1500 300 0 0 {name=x9}
C {lab_pin.sym} 1460 300 0 0 {name=l136 sig_type=std_logic lab=n9}
C {lab_pin.sym} 1540 300 0 0 {name=l137 sig_type=std_logic lab=n10}
C {lab_pin.sym} 1500 260 0 0 {name=l138 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1500 340 0 0 {name=l139 sig_type=std_logic lab=vss}
C {analog/replica/tdc_cell_ref.sym} 2000 300 0 0 {name=x10}
C {lab_pin.sym} 1960 300 0 0 {name=l140 sig_type=std_logic lab=n10}
C {lab_pin.sym} 2040 300 0 0 {name=l141 sig_type=std_logic lab=n11}
C {lab_pin.sym} 2000 260 0 0 {name=l142 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2000 340 0 0 {name=l143 sig_type=std_logic lab=vss}
C {analog/replica/tdc_cell_ref.sym} 2500 300 0 0 {name=x11}
C {lab_pin.sym} 2460 300 0 0 {name=l144 sig_type=std_logic lab=n11}
C {lab_pin.sym} 2540 300 0 0 {name=l145 sig_type=std_logic lab=n12}
C {lab_pin.sym} 2500 260 0 0 {name=l146 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2500 340 0 0 {name=l147 sig_type=std_logic lab=vss}
C {analog/replica/tdc_cell_ref.sym} 0 600 0 0 {name=x12}
C {lab_pin.sym} -40 600 0 0 {name=l148 sig_type=std_logic lab=n12}
C {lab_pin.sym} 40 600 0 0 {name=l149 sig_type=std_logic lab=n13}
C {lab_pin.sym} 0 560 0 0 {name=l150 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 0 640 0 0 {name=l151 sig_type=std_logic lab=vss}
C {analog/replica/tdc_cell_ref.sym} 500 600 0 0 {name=x13}
C {lab_pin.sym} 460 600 0 0 {name=l152 sig_type=std_logic lab=n13}
C {lab_pin.sym} 540 600 0 0 {name=l153 sig_type=std_logic lab=n14}
C {lab_pin.sym} 500 560 0 0 {name=l154 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 500 640 0 0 {name=l155 sig_type=std_logic lab=vss}
C {analog/replica/tdc_cell_ref.sym} 1000 600 0 0 {name=x14}
C {lab_pin.sym} 960 600 0 0 {name=l156 sig_type=std_logic lab=n14}
C {lab_pin.sym} 1040 600 0 0 {name=l157 sig_type=std_logic lab=n15}
C {lab_pin.sym} 1000 560 0 0 {name=l158 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1000 640 0 0 {name=l159 sig_type=std_logic lab=vss}
C {analog/replica/tdc_cell_ref.sym} 1500 600 0 0 {name=x15}
C {lab_pin.sym} 1460 600 0 0 {name=l160 sig_type=std_logic lab=n15}
C {lab_pin.sym} 1540 600 0 0 {name=l161 sig_type=std_logic lab=n16}
C {lab_pin.sym} 1500 560 0 0 {name=l162 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1500 640 0 0 {name=l163 sig_type=std_logic lab=vss}
C {analog/replica/tdc_cell_ref.sym} 2000 600 0 0 {name=x16}
C {lab_pin.sym} 1960 600 0 0 {name=l164 sig_type=std_logic lab=n16}
C {lab_pin.sym} 2040 600 0 0 {name=l165 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2000 560 0 0 {name=l166 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2000 640 0 0 {name=l167 sig_type=std_logic lab=vss}
C {analog/replica/tdc_load_ref.sym} 2500 600 0 0 {name=xload0}
C {lab_pin.sym} 2460 600 0 0 {name=l168 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2500 560 0 0 {name=l169 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2500 640 0 0 {name=l170 sig_type=std_logic lab=vss}
T {arbiter input copy, its PMOS on the ring rail} 2540 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l171 sig_type=std_logic lab=tap}
C {lab_pin.sym} 0 930 0 0 {name=l172 sig_type=std_logic lab=vss}
T {5 fF: wire load of a line tap} 40 970 0 0 0.2 0.2 {}
C {analog/replica/tdc_load_ref.sym} 500 900 0 0 {name=xload1}
C {lab_pin.sym} 460 900 0 0 {name=l173 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 500 860 0 0 {name=l174 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 500 940 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l176 sig_type=std_logic lab=tap_b}
C {lab_pin.sym} 1000 930 0 0 {name=l177 sig_type=std_logic lab=vss}
T {tap wire load} 1040 970 0 0 0.2 0.2 {}
C {analog/replica/tdc_load_ref.sym} 1500 900 0 0 {name=xload2}
C {lab_pin.sym} 1460 900 0 0 {name=l178 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1500 860 0 0 {name=l179 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1500 940 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 900 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l181 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2000 930 0 0 {name=l182 sig_type=std_logic lab=vss}
T {tap wire load} 2040 970 0 0 0.2 0.2 {}
C {analog/replica/tdc_load_ref.sym} 2500 900 0 0 {name=xload3}
C {lab_pin.sym} 2460 900 0 0 {name=l183 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2500 860 0 0 {name=l184 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2500 940 0 0 {name=l185 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l186 sig_type=std_logic lab=n3}
C {lab_pin.sym} 0 1230 0 0 {name=l187 sig_type=std_logic lab=vss}
T {tap wire load} 40 1270 0 0 0.2 0.2 {}
C {analog/replica/tdc_load_ref.sym} 500 1200 0 0 {name=xload4}
C {lab_pin.sym} 460 1200 0 0 {name=l188 sig_type=std_logic lab=n4}
C {lab_pin.sym} 500 1160 0 0 {name=l189 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 500 1240 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l191 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1000 1230 0 0 {name=l192 sig_type=std_logic lab=vss}
T {tap wire load} 1040 1270 0 0 0.2 0.2 {}
C {analog/replica/tdc_load_ref.sym} 1500 1200 0 0 {name=xload5}
C {lab_pin.sym} 1460 1200 0 0 {name=l193 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1500 1160 0 0 {name=l194 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1500 1240 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1200 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l196 sig_type=std_logic lab=n5}
C {lab_pin.sym} 2000 1230 0 0 {name=l197 sig_type=std_logic lab=vss}
T {tap wire load} 2040 1270 0 0 0.2 0.2 {}
C {analog/replica/tdc_load_ref.sym} 2500 1200 0 0 {name=xload6}
C {lab_pin.sym} 2460 1200 0 0 {name=l198 sig_type=std_logic lab=n6}
C {lab_pin.sym} 2500 1160 0 0 {name=l199 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2500 1240 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l201 sig_type=std_logic lab=n6}
C {lab_pin.sym} 0 1530 0 0 {name=l202 sig_type=std_logic lab=vss}
T {tap wire load} 40 1570 0 0 0.2 0.2 {}
C {analog/replica/tdc_load_ref.sym} 500 1500 0 0 {name=xload7}
C {lab_pin.sym} 460 1500 0 0 {name=l203 sig_type=std_logic lab=n7}
C {lab_pin.sym} 500 1460 0 0 {name=l204 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 500 1540 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1500 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 0 {name=l206 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1000 1530 0 0 {name=l207 sig_type=std_logic lab=vss}
T {tap wire load} 1040 1570 0 0 0.2 0.2 {}
C {analog/replica/tdc_load_ref.sym} 1500 1500 0 0 {name=xload8}
C {lab_pin.sym} 1460 1500 0 0 {name=l208 sig_type=std_logic lab=n8}
C {lab_pin.sym} 1500 1460 0 0 {name=l209 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1500 1540 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1500 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l211 sig_type=std_logic lab=n8}
C {lab_pin.sym} 2000 1530 0 0 {name=l212 sig_type=std_logic lab=vss}
T {tap wire load} 2040 1570 0 0 0.2 0.2 {}
C {analog/replica/tdc_load_ref.sym} 2500 1500 0 0 {name=xload9}
C {lab_pin.sym} 2460 1500 0 0 {name=l213 sig_type=std_logic lab=n9}
C {lab_pin.sym} 2500 1460 0 0 {name=l214 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2500 1540 0 0 {name=l215 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l216 sig_type=std_logic lab=n9}
C {lab_pin.sym} 0 1830 0 0 {name=l217 sig_type=std_logic lab=vss}
T {tap wire load} 40 1870 0 0 0.2 0.2 {}
C {analog/replica/tdc_load_ref.sym} 500 1800 0 0 {name=xload10}
C {lab_pin.sym} 460 1800 0 0 {name=l218 sig_type=std_logic lab=n10}
C {lab_pin.sym} 500 1760 0 0 {name=l219 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 500 1840 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1800 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l221 sig_type=std_logic lab=n10}
C {lab_pin.sym} 1000 1830 0 0 {name=l222 sig_type=std_logic lab=vss}
T {tap wire load} 1040 1870 0 0 0.2 0.2 {}
C {analog/replica/tdc_load_ref.sym} 1500 1800 0 0 {name=xload11}
C {lab_pin.sym} 1460 1800 0 0 {name=l223 sig_type=std_logic lab=n11}
C {lab_pin.sym} 1500 1760 0 0 {name=l224 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1500 1840 0 0 {name=l225 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1800 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l226 sig_type=std_logic lab=n11}
C {lab_pin.sym} 2000 1830 0 0 {name=l227 sig_type=std_logic lab=vss}
T {tap wire load} 2040 1870 0 0 0.2 0.2 {}
C {analog/replica/tdc_load_ref.sym} 2500 1800 0 0 {name=xload12}
C {lab_pin.sym} 2460 1800 0 0 {name=l228 sig_type=std_logic lab=n12}
C {lab_pin.sym} 2500 1760 0 0 {name=l229 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2500 1840 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2100 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l231 sig_type=std_logic lab=n12}
C {lab_pin.sym} 0 2130 0 0 {name=l232 sig_type=std_logic lab=vss}
T {tap wire load} 40 2170 0 0 0.2 0.2 {}
C {analog/replica/tdc_load_ref.sym} 500 2100 0 0 {name=xload13}
C {lab_pin.sym} 460 2100 0 0 {name=l233 sig_type=std_logic lab=n13}
C {lab_pin.sym} 500 2060 0 0 {name=l234 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 500 2140 0 0 {name=l235 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2100 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 2070 0 0 {name=l236 sig_type=std_logic lab=n13}
C {lab_pin.sym} 1000 2130 0 0 {name=l237 sig_type=std_logic lab=vss}
T {tap wire load} 1040 2170 0 0 0.2 0.2 {}
C {analog/replica/tdc_load_ref.sym} 1500 2100 0 0 {name=xload14}
C {lab_pin.sym} 1460 2100 0 0 {name=l238 sig_type=std_logic lab=n14}
C {lab_pin.sym} 1500 2060 0 0 {name=l239 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1500 2140 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 2100 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=l241 sig_type=std_logic lab=n14}
C {lab_pin.sym} 2000 2130 0 0 {name=l242 sig_type=std_logic lab=vss}
T {tap wire load} 2040 2170 0 0 0.2 0.2 {}
C {analog/replica/tdc_load_ref.sym} 2500 2100 0 0 {name=xload15}
C {lab_pin.sym} 2460 2100 0 0 {name=l243 sig_type=std_logic lab=n15}
C {lab_pin.sym} 2500 2060 0 0 {name=l244 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 2500 2140 0 0 {name=l245 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l246 sig_type=std_logic lab=n15}
C {lab_pin.sym} 0 2430 0 0 {name=l247 sig_type=std_logic lab=vss}
T {tap wire load} 40 2470 0 0 0.2 0.2 {}
C {analog/replica/tdc_load_ref.sym} 500 2400 0 0 {name=xload16}
C {lab_pin.sym} 460 2400 0 0 {name=l248 sig_type=std_logic lab=n16}
C {lab_pin.sym} 500 2360 0 0 {name=l249 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 500 2440 0 0 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2400 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 2370 0 0 {name=l251 sig_type=std_logic lab=n16}
C {lab_pin.sym} 1000 2430 0 0 {name=l252 sig_type=std_logic lab=vss}
T {tap wire load} 1040 2470 0 0 0.2 0.2 {}
