================================
TDC step above its limit at fast
================================

The first sign-off run of the tdc bench (schematic, every corner and REF,
replica locked from preset controls) put the mean step against Tref/323 at
7.8 to 8.1 % at the typical corner and 3.6 % at the slow corner and 240 MHz,
but at 11.9 % (236 MHz) and 11.5 % (240 MHz) at the fast corner, beyond the
+-10 % row. The rings were locked to within 2.4 ps (ring17) and 5.5 ps
(ring19) of one reference period, which is below 0.2 % of a cell delay, and
the line supplies sat within about 1 mV of their rings. The excess is
therefore in the lines themselves, where each cell delay differs from its
ring cell by a larger fraction on the fast rail than on the slow one.

Likely causes, none of them isolated by a run yet, are the unequal loads of a
line tap and a ring node (the arbiter input against the ring's dummy load),
the rise and fall difference of the cell (1.08 to 1.15), which the
first-arrival arbiters weigh differently on odd and even taps, and the
entry cell's edge, which is faster than a ring edge. The fix starts with a
run that measures one line cell and one ring cell on the same rail at the
fast corner, then matches the tap load or the ring's dummy load. This is
attempt 1 of 3 on the row.

The cause was the load of the arbiters on the taps. A line cell ran 2.4 to
2.9 % slower than its ring cell at the fast corner, all of it on edges into
the falling-tap arbiter, whose input PMOS from 1.26 V was always on and
kicked back into the tap. Every tap of both lines now drives its arbiter
through a tap buffer, and every offset node and ring node carries the same
buffer with its output open, so a line node and a ring node see one load
(notes "TDC tap buffer slower than planned, sized" and "Ring node load above
its budget"). The tdc bench also starts the line followers' gates on the
controls, and prints the stage delay of each line against its ring cell,
taken from tap 0 to tap 14 in the last conversion of a run.

The tdc bench was then run with ``signoff sim`` at every corner and REF
(schematic, replica locked from preset controls). The table gives the range
over 236, 240 and 244 MHz.

======  ================  =================  =================
Corner  Step error        Slow line vs ring  Fast line vs ring
======  ================  =================  =================
typ     +1.87 to +1.99 %  -0.08 to -0.14 %   -0.10 to -0.16 %
slow    +0.76 to +1.30 %  -0.45 to -0.51 %   -0.60 to -0.63 %
fast    +2.80 to +3.25 %  +0.01 to -0.05 %   -0.09 to -0.10 %
======  ================  =================  =================

The row of +-10 % and the stretch row of +-5 % are met at every corner. The
line rails sit 1.1 to 2.2 mV below their rings, because the line buffers
also drive the arbiter inputs, which the ring copies do not. The two lines
still stay within 0.2 % of each other against their rings, well inside the
1.1 % that the linearity budget allows.

