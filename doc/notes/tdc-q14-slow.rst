======================================
TDC last arbiter not monotonic at slow
======================================

In the first sign-off run of the tdc bench the slow corner at 236 and 244 MHz
stopped without figures. The fine conversion run steps the DIV delay by 1 ps
across the last transition, and q14 read 1 at +81.3 ps and 0 again at
+82.3 ps (236 MHz), and 1 at +78.4 ps and 0 at +79.4 ps (244 MHz). The
transition procedure rejects a bit that goes back, so the run fails rather
than report a threshold. The 240 MHz run at the same corner finished, with its late
reach (last transition plus half a step) at +90.5 ps.

The earlier replica runs showed the same region from the other side: words
with q13 low and q14 high appeared at +92 to +95 ps at the typical corner, so
near the top of the window the last two arbiters resolve late or in the wrong
order. The hold latch of an arbiter that is still resolving at the next REF
edge can flip, and the fine run counts 1 to 7 bits per run still resolving
when they are read. The fix belongs to the arbiter (more gain before the hold
latch, or a later read), followed by a rerun of the slow corner at all three
REF frequencies.

With the tap buffers, nine and eleven offset cells and the transition band of
note "TDC transitions move by about 1 ps on alternate cycles", the slow corner
finished at all three REF frequencies (``signoff sim`` of the tdc bench,
schematic). No word carried a bubble. The run at 244 MHz still read one bit
while it was resolving, and two conversions at 236 MHz disagreed with their
transition within the band. The arbiter and the read time are unchanged, so
the second-rank capture stays open.
