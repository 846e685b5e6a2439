==================================================
Model: relock with 1 MHz off needs a settling gear
==================================================

Observation
-----------

The model's relock row reads 182, 174 and 168 cycles at typ, slow and fast
in the sign-off run (schematic block figures), against the specification's
64. The same sweep of start phases without a frequency error relocks by
cycle 38 or 39 at every corner, and a wake gear of 4 kp in place of 3 kp
still takes 170 to 176 cycles. The worst case starts 240 ps late with the
DCO 1 MHz fast.

Cause
-----

The planned wake gear freezes the integrator until the words have stayed
within +-3 for four words. A frequency error of 1 MHz, about 4 fine codes,
is then held by the proportional path alone, so the lag stands about a step
from the middle threshold. Once tracking starts, the integrator takes the
4 codes up at about 0.06 codes an update, and until it has, the words keep
returning to +-3.

Fix
---

Attempt 2 let the integrator run in the wake gear, with the model's lock
gear and balanced lock detector in place, to see whether the 1 MHz can be
taken up while the phase error comes in. Each variant ran the whole sweep of
start phases and frequency errors on the model bench's block figures of each
corner (schematic, seed 1), with a scratch copy of the wake gear. The worst
relock counts are listed below.

========================================  =======  =======  =======
Wake gear                                 typ      slow     fast
========================================  =======  =======  =======
3 kp, integrator frozen (the plan's)      182      174      168
3 kp and 9 ki, ends at |w| <= 3           254      411      266
4 kp and 16 ki, ends at |w| <= 3          271      416      286
2 kp and 4 ki, ends at |w| <= 3           412      408      405
3 kp and 9 ki for 40 words                236      252      240
4 kp and 16 ki for 40 words               212      246      248
4 kp and 16 ki for 24 words               244      298      273
========================================  =======  =======  =======

Every variant with the integrator running relocks later than the frozen one.
Four or five cases at 2 kp, and up to three at 3 and 4 kp ending at
|w| <= 3, did not relock within the 400-cycle run, and the counts above are
of the cases that did. A start up to 260 ps off, about 20 steps, saturates
the TDC for the first words, and an integrator that runs then takes up codes
for the phase error that the tracking gear must pay back. The row stays
missed (attempt 2).

Attempt 3 keeps the frozen wake gear for the phase and adds a settling gear
after it. Once the words have stayed within +-3 for four words, the filter
runs at 2 kp and 4 ki for exactly 32 updates and then tracks, and the lock
gear can follow only after the settling gear, as the acquisition gear takes
precedence in the logic. The settling gear starts with the phase error
already inside the TDC's range, so its integrator takes up the frequency
error and not the start phase. The sweep on the same block figures gave the
worst relock counts below, of the cases that relocked within the run.

=======================================  =======  =======  =======
Settling gear after the frozen wake      typ      slow     fast
=======================================  =======  =======  =======
2 kp and 4 ki for 20 updates             396 (1)  113      108
2 kp and 4 ki for 24 to 48 updates       41       42       42
3 kp and 9 ki for 24 updates             41 (1)   416      399
4 kp and 16 ki for 24 updates            41       42       42
=======================================  =======  =======  =======

A count in parentheses is the number of cases that had not relocked after
400 cycles. A gear shorter than 24 updates ends before the integrator has
taken up the 1 MHz, and the lock gear then holds the rest with words of +1
or -1 of one sign until a word of 3 comes late in the run. The model's wake
takes 2 kp and 4 ki for 32 updates, in the middle of the plateau. The model
on the same block figures then reads 41, 42 and 42 cycles at typ, slow and
fast (worst case 260 ps off with 1 MHz), 38 or 39 cycles without a frequency
error, and 34 or 35 cycles with a wake gear of 4 kp. The figure is the
model's, with the wake sequence that the sequencer must build; the logic has
no standby or wake yet.

The sweep keeps the plan's frequency errors of -1, 0 and +1 MHz. The DCO's
drift over a 26 K step in standby is about 10 MHz (SR-1), and the same wake
on the slow corner's block figures relocks in 217 and 236 cycles with -5
and +5 MHz, and leaves 30 and 28 of the 53 start phases open after 400
cycles with -10 and +10 MHz, because the frozen wake gear's exit test of
four words within +-3 is then met late or never. That case stays pending
(case-wake-drift) until the sequencer's wake hands the proportional
correction to the integrator and times out.
