======================================================
TDC transitions move by about 1 ps on alternate cycles
======================================================

The tdc bench steps the divider delay by 1 ps from one reference cycle to
the next across each transition. With the tap buffers in place, a typical
corner run at 240 MHz (schematic, replica locked from preset controls)
stopped because q0 read 1 at -76.97 ps and 0 again at -76.00 ps. Two more
bits did the same, q6 near +2.7 ps and q8 near +30.7 ps. In all three pairs
the 1 came on an even cycle of the run and the 0 on the odd cycle after it,
so the thresholds of even cycles sit 1 to 2 ps below those of odd ones.

The replica pump updates ring17's control on one cycle and ring19's on the
next, and the line followers carry the same pattern onto the line rails, so
the step differs slightly between even and odd conversions. The logic adds
one even and one odd word in each filter update, which turns this into a
constant offset. The slow corner stop recorded in note "TDC last arbiter not
monotonic at slow", where q14 read 1 and then 0 one picosecond later, may
have the same cause.

The transition procedure now accepts conversions that disagree with their
neighbours within a band of 2.5 ps (0.2 steps) of the transition, and puts
the transition where the fewest disagree. A wider disagreement still stops
the bench. The bench prints how many conversions disagreed.
