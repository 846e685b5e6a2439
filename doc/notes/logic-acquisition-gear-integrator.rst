=====================================================
Logic: the acquisition gear strands integrator charge
=====================================================

The acquisition gear (3 kp, 9 ki for a fixed number of updates, then the
tracking gear) was checked in a discrete-time calculation before a reset
value was chosen for acquire_updates. The calculation repeats the filter's
integer arithmetic exactly, with the word latency of the logic, a 15-threshold
mid-rise TDC of Tref/323 and an ideal DCO of 250 kHz per fine code (the Kdco
of the kp and ki reset values). It was a scratch script run outside the
project, with no device noise and no transistors. A start is settled at
the first word from which 32 consecutive words hold ``|w|`` <= 1, and that
window must lie in the tracking gear, so a figure of 2N (N updates in the
gear) means that the start had settled inside the gear. The table below
gives the worst settling word over start phases of 3 to 7.5 steps of either
sign, in quarter steps, with no frequency error, for a DCO gain of 0.8 to
1.25 times the one that the gains assume.

============ =========== ========= ========= ========= =========
Gear gains   DCO gain    N = 0     N = 4     N = 8     N = 16
============ =========== ========= ========= ========= =========
3 kp, 9 ki   0.8         47        219       227       219
3 kp, 9 ki   1.0         39        195       201       185
3 kp, 9 ki   1.25        32        198       195       166
3 kp, ki     0.8         47        34        19        32
3 kp, ki     1.0         39        22        16        32
3 kp, ki     1.25        32        11        16        32
============ =========== ========= ========= ========= =========

With 9 ki the gear makes a phase-step start about five times slower. The
integrator takes ki s nine times over while the error is large, and the gear
ends before the loop has paid that charge back with an error of the opposite
sign. After 8 updates from 3 to 7.5 steps the integrator is 6.6 to 16.5 codes
(1.6 to 4.1 MHz) away from the locked code, and the tracking gear's own ki
removes that over 115 to 185 words while ``|w|`` peaks at 3 to 7. An extra REF
cycle of word latency moved the figures of the table by at most 14 words. From
frequency errors of 2 to 10 MHz the 9 ki gear helped only when it lasted 32
updates (worst word 149 against 193 at 2 MHz).

The fix makes the gear gains programmable. Beside the count, the acquire
register selects kp times 1, 2, 3 or 4 and ki times 1, 4, 9 or 16 for the
gear. The selects reset to 3 kp and 9 ki, the gains that the architecture
sets (Imatra-Lock architecture, sections 6 and 9), and the count resets to 0,
so the filter runs in the tracking gear unless a count is written. A
phase-step start writes 3 kp with ki unchanged (word 520 for 8 updates),
which settled by word 16 to 19 in the calculation above. The 9 ki gear stays
available for a frequency step. A run that uses the gear writes its count and
selects in one word, and its model takes the same values.
