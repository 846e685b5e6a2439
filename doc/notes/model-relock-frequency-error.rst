==============================================
Model: relock misses 64 cycles with 1 MHz off
==============================================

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

None yet; the row stays pending (attempt 1). The wake gear must hand its
settled proportional correction to the integrator before tracking, as the
plan's review asks (SR-1). One form of that hand-over was tried in the model
and relocked later, so it was taken out. The hand-over is sized in the model
together with the sequencer's wake, which the logic does not have yet.
