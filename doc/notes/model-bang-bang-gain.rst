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

A lower gain in lock needs a finer effective fine code, and both were
tried in the model on the model bench's block figures of each corner
(``signoff sim`` of the model bench, schematic netlists, 240 MHz, seed 1
unless a seed is given), first with a scratch copy of the model's filter.
The filter gained a lock gear with its own kp_lock
and ki_lock, entered when the lock detector reports LOCK, with ki scaled by
the square of kp's scale to keep the damping.

With the fine code rounded as in the other gears, the figure stops
following the gain, because a proportional step below half a code is
rounded away and the dead band sets the limit cycle. The rounded lock gear
at a fifth of kp gave the figures below, and at slow and fast the scales
0.18 and 0.22 gave the same figures.

======  =========================  =========================  =========================
Seed    typ: bw, margin            slow: bw, margin           fast: bw, margin
======  =========================  =========================  =========================
1       1.01 MHz, 50.8 deg         2.07 MHz, 64.8 deg         2.47 MHz, 67.0 deg
2       0.88 MHz, 55.1 deg         2.07 MHz, 65.0 deg         2.50 MHz, 67.7 deg
3       0.83 MHz, 48.3 deg         2.10 MHz, 73.0 deg         2.50 MHz, 66.8 deg
======  =========================  =========================  =========================

With the fraction of the fine code carried from update to update (a 15-bit
residue in place of the rounding half, first-order noise shaping), the
bandwidth follows the lock gear's scale at every corner. The table below
gives the scan (seed 1).

=====  ======================  ======================  ======================
Scale  typ: bw, margin         slow: bw, margin        fast: bw, margin
=====  ======================  ======================  ======================
0.18   1.50 MHz, 81.3 deg      1.22 MHz, 80.2 deg      1.56 MHz, 80.3 deg
0.20   1.69 MHz, 78.7 deg      1.40 MHz, 80.6 deg      1.71 MHz, 78.0 deg
0.22   1.83 MHz, 76.6 deg      1.61 MHz, 80.2 deg      1.88 MHz, 76.8 deg
0.24   2.01 MHz, 76.4 deg      1.73 MHz, 78.6 deg      2.07 MHz, 76.8 deg
0.27   2.33 MHz, 76.5 deg      1.93 MHz, 76.3 deg      2.37 MHz, 76.9 deg
=====  ======================  ======================  ======================

The lock gear was built at a quarter of kp and a sixteenth of ki (attempt
2), in the logic (``pi_filter`` and ``lock_detect``) and in the model, which
follows the logic bit for bit on the known-answer cases of the filter. The
model then reads 2.11, 1.80 and 2.15 MHz with 76.3, 77.4 and 76.7 deg of
margin at typ, slow and fast on the same block figures, and the jitter at
slow falls from 0.547 to 0.254 ps because the limit cycle of the rounded
code is gone. The tracking gear's figures in lock are still printed
(bandwidth_tracking_mhz, phase_margin_tracking_deg). The bandwidth in lock
still follows the rms lag at the TDC, so a block whose edge jitter rises
several times lowers it; the datasheet keeps the figures of the sign-off
run.
