==================================
TDC step above its limit at fast
==================================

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
