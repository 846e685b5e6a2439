=====================================================
DIV periods are irregular for 10 ns after release
=====================================================

A plain ngspice run at the typical corner (7.7 GHz, 0.25 V peak, release at
1 ns) gives DIV rising edges at 1.92, 3.78 and 9.38 ns with preset 000, and at
1.91, 3.29 and 4.71 ns with preset 100. From about 10 ns on every period holds
exactly 32 input cycles, and only that part is counted by the divider bench.

Every stage couples its clock through cmim onto an rhigh bias with a time
constant near 3 ns. While ``rst_n`` is low the preset holds the first and
second stage outputs static and one-sided, so the next stage's coupling
capacitors charge to that offset, and after release the second and third
stages miss or add edges until it has decayed. The preset calibration and the
wake realignment use the first DIV edges, so this must go before relock can be
shown on transistors. The fix is to couple only the first stage, whose clock
comes from the tank at the supply, and to feed the later stages directly,
which depends on the stage sizes in the note on the slow corner.

Balanced hold
-------------

The cells now hold each latch near balance in reset instead of one-sided (see
the note on the slow corner), so the outputs stay at their running common
mode and the next stage's coupling capacitors keep no offset. Plain ngspice
runs of the chain with presets 0 to 7 at typical (7.68 GHz) and at slow, fast
and both crossings (7.87 GHz), 0.2 V per side, schematic, show the third stage
counting 8 from its second output period, within about 2 ns of release, at
every corner. The first DIV period after release spans 29 to 36 input cycles,
since the chain and the divide-by-four start from held states. The second
period holds 32 in all 16 runs that lasted long enough to show it.

The presets should place the second DIV edge at eight phases one DCO period
apart. That edge is listed below for each preset, in DCO periods after the
earliest of the eight.

========  ====  ====  ====  ====  =====  ====  ====  ====  ===========
Corner    p 0   p 1   p 2   p 3   p 4    p 5   p 6   p 7   Largest gap
========  ====  ====  ====  ====  =====  ====  ====  ====  ===========
typ       6.37  7.33  4.01  4.98  2.39   3.36  0.00  0.96  1.44
slow      6.50  7.46  4.02  5.01  2.52   3.47  0.00  0.99  1.53
fast      6.22  7.20  4.01  4.98  2.24   3.21  0.00  0.97  1.27
ff 120 C  6.13  7.12  4.01  5.00  0.16   3.13  0.00  0.98  2.15
ss -20 C  2.83  5.76  0.00  2.95  14.76  1.78  4.01  6.97  out of order
========  ====  ====  ====  ====  =====  ====  ====  ====  ===========

Typical, slow and fast give eight distinct phases with gaps of 0.54 to 1.53
periods. At the fast-and-hot crossing preset 4 lands beside preset 6, and at
the slow-and-cold crossing the order is lost and preset 4 falls 8 periods
late, so the divide-by-four missed its first clock edge. The later stages start
from a held imbalance of 0.15 to 0.35 V, and their first transition races the
first edges of the stage before. This is not solved. Retiming the release to
the tank clock, or holding the divide-by-four until the third stage has made
its first edge, are the next things to try. The runs used a 30 ps edge on
rst_n behind 2 kohm and no mismatch.

