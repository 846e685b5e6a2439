==================================================
Model: the lock gear delays relock with 1 MHz off
==================================================

Observation
-----------

With the lock gear and the lock detector in the model, the relock row reads
400 cycles at typ, slow and fast on the model bench's block figures
(schematic netlists, seed 1). That is the length of the relock runs, so the
figure is a lower bound, and 50, 28 and 43 of the 159 start cases had not
closed by then. The same sweeps in runs of 3000 cycles give a worst relock
of 674, 629 and 700 cycles with a frequency error of 1 MHz, against 182, 174
and 168 cycles with the detector masked, which is the loop without the lock
gear. Without a frequency error the loop relocks by cycle 38 or 39 either
way.

Cause
-----

After the wake gear, the proportional path holds most of the 1 MHz (about
4 fine codes) while the tracking integrator takes it up at 0.03 to 0.06
codes an update. The words are +-1 long before the integrator is done, so the
detector counts 64 and reports LOCK with part of the error still in the
proportional path. In every fourth start phase of the typical sweep with
1 MHz off, the 64 words that set LOCK were all of one sign, a drift and not
the limit cycle. The lock gear's quarter of kp then holds that part only with
words of +3 or -3, up to about half of the next 400 words, and its sixteenth
of ki takes it up at about 0.006 codes an update.

Fix
---

LOCK now also requires balance, in the logic's lock detector and in the
model's alike. Beside the count of consecutive unit words the detector keeps
their sum, each word counted with its sign. The 64th unit word sets LOCK only
when the sum is at most 16 in magnitude (LockSumMax). Otherwise the count and
the sum restart and the next word begins a new block of 64. Every event that
clears the count clears the sum as well. A drift with words of one sign
therefore no longer sets LOCK, and the loop stays in the tracking gear until
the integrator has taken up the error. The same change makes the model skip
the rail check of an update made under the mask, as the logic does.

The model command (``python3 -m model``) was run again after the change on
the same block figures (schematic netlists, seed 1), with relock runs of 400
cycles. Every start case relocked
within the run at each corner, and the figures are listed below.

=========================  ======  ======  ======  ======
Figure                     typ     slow    fast    unit
=========================  ======  ======  ======  ======
relock_cycles              182     174     168     cycles
relock_zero_error_cycles   38      39      38      cycles
relock_kp4_cycles          176     170     172     cycles
cases not relocked         0       0       0
=========================  ======  ======  ======  ======

The relock figures equal those of the loop without the lock gear, so the
lock gear no longer delays the relock. The row still misses its limit of
64 cycles with a frequency error of 1 MHz, which the balance condition does
not address. The hand-off of the proportional correction to the integrator
at the end of the wake gear (SR-1) has not been tried in the model.
