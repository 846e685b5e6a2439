=================================================
Loop: the frequency-step run outgrows its budget
=================================================

Observation
-----------

The plan gives the frequency-step run the same budget as the phase-step run,
about 240 ns of whole transistor loop within the bench's 75 minutes, which at
the lock pass's measured 13.9 to 14.8 s per simulated ns holds about 50
words. A coarse step of one code then has to settle, with half again as
margin, inside the 18 words that the 32-word window leaves.

The model's step run on its hand-written typical block figures (coarse step
19 MHz, 251 kHz a fine code, kp 428, ki 498, start in lock, coarse code down
by one at the first update) settles far later than
that in every gear that the acquire register offers. The settling word and
the peak word are listed below for a gear of 39 updates or more, so that the
gear does not end in the transient.

=============== =============== ===========
Gear            settling word   peak word
=============== =============== ===========
4 kp, 16 ki     52              11
3 kp, 9 ki      76              13
tracking only   beyond 300      15
=============== =============== ===========

The development run with every block a stand-in (typical corner, 20 MHz
coarse step, 250 kHz a fine code) followed the model word for word through
the peak of -11 and settled at word 66, after a late excursion to -3 at
words 63 to 65, against the model's word 50.

Cause
-----

One coarse code is 21.8 MHz in the tank timing pass of the whole transistor
deck, about 87 fine codes at 250 kHz a code, against a loop of 2 MHz
bandwidth. The phase error grows by about 0.9 TDC steps a REF cycle until
the proportional path has caught the frequency, and the integrator must then
take up all of those codes through words that are only a few steps large.
The gear's kp and ki scale together and keep the loop near critical damping,
so four times kp shortens the loop's time constant only four times. A gear that ends before the integrator has taken
up the step leaves its proportional share behind, and the tracking gear then
saturates the TDC for more than 100 words (a gear of 8 updates at 4 kp and
16 ki reaches w = -15 at word 25 in the model and stays there).

Fix
---

The run follows the model's settling with 50 % margin and puts its window in
the tracking gear: 4 kp and 16 ki for 39 updates, then 32 words, 110 words
in all. That is about 505 ns in the lock pass, about 2 hours of CPU with the
tank timing and alignment passes, which the bench's 75 minutes and CI's
limit of 120 minutes cannot hold. No fix within the plan was found: the gear
selects are at their largest, and the step size, the loop gain and the
window are the plan's. The choice between a longer budget, a smaller step
and a row judged on a shorter run is left open.

The plan was then run once outside CI as ``make lock-freq`` (typical corner,
schematic, every block as transistors). The coarse step was -21.81 MHz,
2840 ppm, the words peaked at -13 (7.0 LSB) and settled to +-1 by word 51,
against word 52 in the model under the same schedule, and the last 32 words
stayed within +-1 (1.0 LSB). The model and the run agree within 3.75 %. The
lock pass took 7402 s for 500.9 ns with other runs on the machine, and the
whole target 135 minutes. The three frequency-step rows are met by that run
and have no figure in CI, so they stay in the pending list with it.
