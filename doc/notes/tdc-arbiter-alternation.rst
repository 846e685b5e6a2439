========================================================
TDC thresholds alternate between rising and falling taps
========================================================

The inverter lines deliver the REF and DIV edges falling at even taps and
rising at odd taps. In the first cut every falling-tap threshold sat within
a few picoseconds of the rising-tap threshold below it. Full lag ramps of
the core with ideal rails gave a DNL of +1.22 and -1.19 LSB on alternate
codes at the typical corner (rails 0.690 V and 0.713 V) and +1.10 and
-1.00 LSB at the slow corner, so in lock arbiters 7 and 8 nearly coincided.

Cause
-----

The deck ``bench/tdc/arbiter_offset.sp`` drives one even and one odd arbiter
from short copies of both lines on fixed rails and finds, by bisection on the
divider delay, the lag between the two taps (at half of each line's own rail)
at which each decision turns over. It was run by hand on the schematic cells
at the typical corner. With the first-cut arbiters on the bare taps the
results are listed below.

=====================  ===============  ==============  ==========
Rails (slow, fast)     Even (falling)   Odd (rising)    Split
=====================  ===============  ==============  ==========
0.690 V, 0.713 V       -4.3 ps          +11.2 ps        15.6 ps
0.700 V, 0.700 V       0.0 ps           0.0 ps          0.0 ps
=====================  ===============  ==============  ==========

With equal rails both offsets vanish, so the split comes from the two lines'
unequal edges and not from either arbiter alone. The slow line swings 23 mV
less and its edges are 12 % slower. Two such edges, lined up at their
midpoints, cross at about 0.27 V, and only a threshold there sees them
arrive together. The rising-tap arbiter decides near 0.5 V, where the slow
rising edge is late, and the falling-tap arbiter, whose input PMOS works
from 1.2 V, decides high in the falling edge, where the slow edge is early.
The errors have opposite signs, 15.6 ps apart, about 1.2 steps.

An NMOS on the 1.2 V side carries less than 1 uA per um at 0.3 V of gate
drive, so no arbiter of this kind can be made to decide near 0.27 V.

Fix
---

Every tap of both lines now drives a tap buffer (``tdc_tap``, two devices on
the line's own rail), and the arbiters sit on the buffer outputs, so they no
longer kick back into the lines. The buffer's strong PMOS and weak NMOS, and
arbiter inputs of 1 um, make the errors of the two arbiter types nearly
equal, so that they shift every threshold alike (note "TDC tap buffer
slower than planned, sized").
The circuit of the same deck, with the models and rails of each corner,
gives the offsets below with the final cells.

=======================  ============  ===========  ==========
Corner, rails            Even          Odd          Split
=======================  ============  ===========  ==========
typical, 0.690, 0.713 V  +23.3 ps      +21.2 ps     +2.1 ps
slow, 0.743, 0.772 V     +23.1 ps      +22.7 ps     +0.4 ps
fast, 0.629, 0.649 V     +24.9 ps      +18.3 ps     +6.6 ps
=======================  ============  ===========  ==========

The common shift of about 1.7 steps is taken back by the offset chains,
which now hold nine slow and eleven fast cells. With one cell fewer in each
chain the edges rise at even taps and fall at odd ones, so the two arbiter
types have changed places. The even and odd split of the whole core is
printed by the tdc bench as ``split_lsb``.

The tdc bench fits the transitions of bits 0, 6, 7, 8, 9 and 14 with a mean
step and a shift of the even ones, and prints the shift in steps. Its runs
with ``signoff sim`` (schematic, replica locked from preset controls, no
mismatch) gave the splits below.

======  ==========  ==========  ==========
Corner  236 MHz     240 MHz     244 MHz
======  ==========  ==========  ==========
typ     +0.055      +0.076      +0.076
slow    +0.215      +0.260      +0.285
fast    -0.371      -0.298      -0.286
======  ==========  ==========  ==========

The typical corner meets 0.2 steps and no word there carried a bubble. The
slow and fast corners miss it in opposite directions, because the balance
between the two arbiter types is set by sizes and not by each line's own
swing, and it moves with the devices. This is open.

