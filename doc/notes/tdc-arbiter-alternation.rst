TDC thresholds alternate between rising and falling taps
========================================================

The inverter lines deliver the REF and DIV edges falling at even taps and
rising at odd taps. A rising tap is sensed by an NMOS turning on, and a
falling tap by a PMOS from the 1.2 V arbiter supply turning on. The likely
cause of the error below is that both are fixed voltage thresholds, while
the two lines swing to rails 20 to 30 mV apart and the slow line's edges
are about 11 % slower. Each polarity then sees the slow and fast edges at a
different point of their transitions, and the thresholds of even and odd
arbiters shift in opposite directions. No run has separated this from
other asymmetries of the two arbiter types.

Full lag ramps of the final core with ideal rails (-105 ps to +105 ps in
2.5 ps steps, one conversion each) show each falling-tap threshold within a
few picoseconds of the rising-tap threshold below it. The typical corner
(rails 0.690 V and 0.713 V) gave a fitted step of 13.5 ps and a DNL of
+1.22 and -1.19 LSB on alternate codes. The slow corner (0.743 V and
0.772 V) gave 13.1 ps and +1.10 and -1.00 LSB. The DNL row of 0.5 LSB is
therefore missed before any mismatch is added. Earlier versions of the
falling-tap arbiter moved the split between 14 ps and 23 ps without
closing it.

This is not fixed. Thresholds that follow each line's own rail would remove
it. One way is a small inverter on each even tap, powered from that line's
rail, so that every arbiter sees a rising edge. That inverter's current
comes from the line rails, and the rings would need the same load.
