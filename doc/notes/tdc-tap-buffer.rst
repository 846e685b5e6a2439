=========================================
TDC tap buffer slower than planned, sized
=========================================

The tap buffer ``tdc_tap`` is one inverter on the line's own rail, on every
tap and offset node of both lines and, with its output left open, on every
ring node. It was planned at 25 ps at most. At rails near 0.7 V no inverter
reaches that from a line edge: a tap rises or falls over 60 to 110 ps (20
to 80 %), and the buffer output cannot move before its input has. Plain
ngspice runs of short line copies at the typical corner (schematic, rails
0.690 V and 0.713 V) gave 76 to 310 ps for every size tried, from W 0.7 um
to W 8 um on either device.

A buffer with the line cell's own ratio (NMOS W 3 um L 0.25 um, PMOS W
3.75 um L 0.13 um) keeps the two lines' thresholds consistent at its output,
which then looks like a line tap again. The first-cut arbiters on such
outputs still split even and odd thresholds, by 17 ps, for the reason given
in note "TDC thresholds alternate between rising and falling taps". Putting
both lines' buffers on the fast rail left the odd thresholds 9 to 11 ps late,
because the slow line's rising tap stops 23 mV lower and drives the buffer
NMOS less.

The buffer was therefore skewed until the two arbiter types err alike, with
arbiter timing inputs cut to W 1 um and a weaker pull-up in the falling-input
arbiter. The split of one even and one odd arbiter, in the circuit of
``bench/tdc/arbiter_offset.sp`` at the typical rails with these arbiters, is
listed below for the buffers tried. The delay runs from a falling tap and from
a rising tap to the buffer output.

================  ================  ==========  ================
Buffer NMOS       Buffer PMOS       Split       Delay
================  ================  ==========  ================
W 1.5 um L 0.25   W 5 um L 0.13     +11.3 ps    98 and 184 ps
W 1 um L 0.25     W 6 um L 0.13     +5.5 ps     90 and 244 ps
W 0.7 um L 0.25   W 6 um L 0.13     +2.1 ps     88 and 310 ps
================  ================  ==========  ================

The last row is used. With the arbiters it delays the slow line by about
1.5 steps more than the fast one on both edges, a shift common to every
threshold that the offset chains take back. The balance holds at the typical
corner but not at the slow and fast ones (note "TDC thresholds alternate
between rising and falling taps").

Its input with 5 fF of wire and the next cell makes a ring node of 109 fF
(note "Ring node load above its budget"). The weak NMOS (0.175 um2,
sigma(Vth) about 9 mV) sits on the slow rising taps, so the buffer pair will
add more than the 0.6 ps of delay sigma planned for it. No mismatch run has
been made.
