=============================================
Model: loop bandwidth in lock far above 2 MHz
=============================================

Observation
-----------

The model bench's runs at the typical and slow corners (schematic block
figures, 240 MHz, seed 1) give a bandwidth of 11.44 MHz and 10.32 MHz in lock,
against the specification's 1.5 to 2.5 MHz, with phase margins of 50.3 and
53.5 deg. The same loop with the quantisers removed reads 1.93 MHz and
68 deg, and with a modulation of one full TDC step in place of 0.1 step it
reads 1.48 MHz. The figure is measured as the plan's review asks: in lock,
with the TDC and bank quantisers and the device noise active, from a REF
modulation of 0.1 step.

Cause
-----

In lock the phase error stays inside one TDC step, so the mid-rise word is
+1 or -1 and the TDC acts as a bang-bang detector. Its gain for a small error
is set by the rms error at its input, not by the step. With about 0.75 ps of
TDC jitter and a limit cycle of about a tenth of a step, that gain is four to
six times the linear 2 / step, and the loop's crossover rises with it.

The loop gain cannot simply be lowered in lock. A run of the model at the
typical and slow corners with kp and ki scaled down together (ki by the
square, to keep the damping) gave the figures below.

=============  =================  =================
kp scale       typ: bw, margin    slow: bw, margin
=============  =================  =================
1              11.44 MHz, 50 deg  10.32 MHz, 54 deg
1/3            5.16 MHz, 61 deg   3.43 MHz, 63 deg
1/4 to 1/6     0.90 MHz, 48 deg   2.07 MHz, 65 deg
=============  =================  =================

Below a third of kp the proportional step of a pair sum of +-2 is less than
half a fine code, so it rounds away, and the loop is then held by the fine
bank's 250 kHz LSB and the integrator alone. The figure stops following kp
and differs between the corners by more than the row allows.

Fix
---

None yet; the row stays pending (attempt 1). A linear detector in lock needs
the error spread over several TDC codes, for example a subtractive dither of
the REF entry delay by a fraction of a step with the dither taken out of the
word in the logic, together with a finer effective fine code (a first-order
noise-shaped fraction of the fine code at the update rate), so that a lock
gear of lower gain is not rounded away. Both are changes to the TDC and the
logic that the next attempt must size with the model first.
