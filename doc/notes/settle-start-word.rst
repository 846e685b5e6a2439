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
2.5 mV moves the TDC's zero by about one step (13 ps).

Two short decks traced the rail at the typical corner. Each was the second
typical settle run's lock pass, cut off just past the first word's REF edge
(44 ns), with the rail read every 3 ns. With the divider released as in the
run (schematic), the rail rose from its preset to 8.6 mV by 4 ns and
10.3 mV by 7 ns, while DIV was held and through its first cycle. It then fell
back with DIV running, to 4.8 mV at 25 ns and 2.2 mV at 40 ns, and stood
2.47 mV high at the first word, as in the full run. With the divider held in
reset throughout, the rail rose without a stop, to 54 mV at the first word.
DIV's edges in the fast chain are therefore the load that holds the rail
down, and the run's first few ns without them charge the line. The first
word comes before that charge has decayed. The follower's own currents were
not probed. The
whole loop's rail was not traced, so its lower 1.7 mV is not explained
beyond its different divider start (a later release and an irregular first
DIV period).

Fix
---

The alignment now aims DIV at 5.5 steps, a step later than loop_phase's
4.5, because the whole transistor loop read +7 from 4.5 steps and the
settling run needs the extra step to start from the same word. In the second
settle runs (schematic, sign-off options) DIV stood 72.1 ps (typical),
71.3 ps (slow) and 71.6 ps (fast) behind REF at the first word, and the first
word read +7 at every corner, so the start row holds with 1 LSB to spare.
The rail stood 2.47, 2.51 and 2.36 mV high as before, because only the aim
moved. The runs settled by word 15, 15 and 16, against 13, 14 and 15 from
4.5 steps, because they start a step further out.
