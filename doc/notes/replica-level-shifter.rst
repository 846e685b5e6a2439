===================================
Ring level shifter too slow to fall
===================================

The first ring_ls was a cross-coupled PMOS pair with NMOS inputs on two
adjacent ring taps. With 0.45 V taps it toggled at ff, 1.26 V, -20 C, but its
output fell 1.0 to 1.9 ns after the tap (weak PMOS against the input NMOS), and
at ss, 1.14 V, -20 C it did not toggle at all (scratch runs of the shifter
alone, taps driven by 150 ps pulses through the kit inverter load). A 1.9 ns
fall leaves the level-shifted ring output low for less than 0.5 ns of a
4.17 ns period, which starves the window in which the ring select may change.

The shifter is now a PMOS differential pair on a 20 uA tail from vbp, with an
NMOS mirror load and a kit inverter. With 0.45 V and 0.8 V taps it rises in
130 to 250 ps and falls in 320 to 530 ps at the three corners and at both
crossings (ss, 1.14 V, -20 C and ff, 1.14 V, 120 C), run the same way. Between
the two tap swings its rise moves by at most 20 ps and its fall by at most
36 ps.
