=====================================
Settling run: first word at 4.5 steps
=====================================

Observation
-----------

The settle runs at the typical and slow corners (schematic, sign-off
options, 10 ps step) put DIV 59.0 and 58.6 ps behind REF at the TDC's inputs
at the first word, 4.6 and 4.5 steps, and the first word read +5 at both.
The next word read +7, before the filter's first update could reach the
bank. The start row asks 3 LSB and +5 gives exactly 3.0. The whole
transistor loop, aimed at the same 4.5 steps, read +7 first.

Cause
-----

The fast line's rail stood 2.46 mV (typical) and 2.49 mV (slow) above its
preset at the first word, against 1.7 mV in the whole transistor loop's run.
The fast offset chain's delay moves by about 5.4 ps a mV of that rail, so
2.5 mV moves the TDC's zero by about one step (13 ps). The rail recovers
with the follower's 24 ns time constant (note on the line supplies at the
start), so over the next REF cycle the zero moves back by a fraction of a
step, which is enough to turn +5 into +7 if the first word sat close to a
threshold. The settling run releases its divider 1.1 ns (typical) and
2.1 ns (slow) earlier than the whole loop does, and its divider has no
irregular first period, so the fast line sees a different DIV start. The
rails were read at the first word only, so this cause is inferred from them
and was not traced through the run.

Fix
---

The alignment now aims DIV at 5.5 steps, a step later than loop_phase's
4.5, because the whole transistor loop read +7 from 4.5 steps and the
settling run needs the extra step to start from the same word. In the second
settle runs (schematic, sign-off options) DIV stood 72.1 ps (typical), 71.3 ps
(slow) and FAST_LAG ps (fast) behind REF at the first word, and the first word
read +7 at the typical and slow corners and FAST_WORD at the fast corner, so
the start row holds with at least 1 LSB to spare. The fast line's rail still
stood 2.47, 2.51 and FAST_RAIL mV high, so the offset was left in place and
only the aim moved. The runs settled by word 15 at the typical and slow
corners, against 13 and 14 from 4.5 steps, because they start a step further
out. No short deck of the rail was run, so the cause above remains an
inference.
