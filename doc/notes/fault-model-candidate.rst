==================================================
Planted model fault: no slip is caught cleanly yet
==================================================

Observation
-----------

The second circuit fault must move a row of the model, and the plan aims it
at the slow-only jitter row, whose limit is 1.5 ps. Four slips in blocks that
the model bench measures have been run through that bench at the slow
corner, each on a patched copy of the project (schematic netlists, 240 MHz,
seed 1). None lifted the model's jitter above the limit.

The first slip drew the series cmim of the DCO's capacitive base tap (C8 and
C9 of ``dco_core``) at 40 um a side instead of 12 um, so the tap ratio rises
from 0.51 towards 0.9 and the pair should saturate again. Its run gave the
figures below against the sign-off run of the unpatched design.

=========================  ==========  ==========
Figure at slow             design      40 um tap
=========================  ==========  ==========
tail trim code             6           5
tail pushing               9.3 MHz/mA  1.6 MHz/mA
L(1 MHz), all sources      -108.8 dBc  -110.9 dBc
jitter (model)             0.547 ps    0.559 ps
bandwidth (model)          10.32 MHz   8.74 MHz
=========================  ==========  ==========

The next three slips are described below.

==================  =========================================================
Slip                Change in the schematic
==================  =========================================================
0.3 um hold         the fixed cmim that holds the divider node of every fine
                    bank cell (both sides of every bit of ``dco_bank_fine``)
                    drawn at 0.3 um a side instead of 3 um
1.25 um hold        the same cmim drawn at 1.25 um, the size of the series
                    cmim beside it
converter tail      the tail mirror of ``cml2cmos`` (M1) drawn as one unit
                    instead of five, 20 uA in place of 100 uA
==================  =========================================================

The run with the 0.3 um hold stopped in the DCO's tail search after about
20 s, because the amplitude detector did not read the target swing at tail
code 7 before the first step (coarse 32, fine 128). It gave no figure, so it
is no catch. The other two runs gave the figures below. The design column
comes from a run of the same bench on an unpatched copy made beside them,
which repeats the sign-off run's figures.

=========================  ==========  ============  ==============
Figure at slow             design      1.25 um hold  converter tail
=========================  ==========  ============  ==============
locked codes               12, 110     22, 119       12, 110
Kdco                       277.3 kHz   1225.7 kHz    277.3 kHz
swing at fine code 96      332 mV      292 mV        332 mV
L(1 MHz), all sources      -108.8 dBc  -107.4 dBc    -108.8 dBc
divider jitter             692 fs      693 fs        2510 fs
bandwidth (model)          10.32 MHz   3.22 MHz      3.86 MHz
phase margin (model)       53.6 deg    45.8 deg      69.6 deg
jitter, no noise source    0.526 ps    1.218 ps      0.525 ps
jitter (model)             0.547 ps    1.222 ps      0.747 ps
=========================  ==========  ============  ==============

The design run and the two patched runs took 955 to 963 s of wall time
through ``signoff sim`` at the slow corner, with up to two other model bench
runs on the machine, and the TDC step took about 600 s of it.

Cause
-----

In lock the TDC reads only +1 and -1, so the loop acts as a bang-bang loop
with a bandwidth near 10 MHz at slow (note on the model's bandwidth in lock).
The jitter at slow is then the limit cycle of the fine code, 0.53 ps with
every noise source off. The loop takes out the DCO's noise below that
bandwidth, and the edge noise of the divider, the TDC and the REF buffer
adds little to the limit cycle. With the 40 um tap the amplitude detector
trims the tail down until the swing is back at its target, so the larger tap
costs tail current and not swing, and the pair does not saturate.

The model was run on the unpatched design's block figures at slow with one
input changed (seed 1), to find how far a block figure must move. The
results are listed below.

=======================  =======================  =============================
Input changed            Values                   Jitter (model)
=======================  =======================  =============================
none                     design's figures         0.547 ps
Kdco, times the design   4.42, 6, 8, 10           1.675, 1.742, 1.896, 2.376 ps
divider jitter           2.51, 8, 12 ps           0.748, 1.377, 1.943 ps
pair's L(1 MHz)          -100, -90, -85, -82 dBc  0.579, 0.850, 1.382, 2.103 ps
=======================  =======================  =============================

The limit cycle does not grow steadily with Kdco. The fine gain of the
1.25 um hold, scaled into the design's figures, gives 1.675 ps, while the
patched run itself gives 1.222 ps, so these runs show the size that a slip
needs and do not predict a given slip. The divider row at 2.51 ps gives
0.748 ps, as the converter run does. For about 2 ps a slip must raise the fine LSB about ten
times, the edge jitter of the divider or the TDC about seventeen times, or
one DCO source by about 28 dB, and the DCO must still start and the divider
must still divide.

The fine hold cmim is the only value found that raises the fine LSB several
times. An AC run of ``dco_bank_fine`` alone at the slow corner (schematic,
7.68 GHz, tank nodes at VDD) gives an LSB between fine codes 96 and 160 of
7.7 times the design's with the 0.3 um hold and 4.5 times with the 1.25 um
hold. A smaller hold lets the divider node follow the tank, so the node's
rhigh bias resistors load the tank more. At fine code 128 the bank's
differential loss conductance rises from 0.11 mS to 0.43 mS with the
1.25 um hold and to 0.75 mS with the 0.3 um hold, where the top tail code no
longer brings the swing to its target in time. The converter's tail cannot
go much lower either, because a transient of the divider chain alone at
slow with 10 uA in that tail did not divide.

Two other slips were read and not run, because the bench cannot see them.
Leaving out the gate filter cmim of the tail mirror (C12 of ``dco_core``)
moves the gate pole from 44 kHz to about 180 kHz, set by the mirror gates
alone. The bench reads the tail's noise into the held tank at 10 kHz,
10 MHz and near the DCO frequency. The filtered share of the 10 kHz reading
rises by about 0.2 dB, and the other two readings lie far above both poles. The model does not
turn the tail pushing into phase noise either. A slip in the REF entry
changes only the load of the REF buffer's last stage, and the bench divides
each buffer stage's input noise by the slew at that stage's input.

In the lock gear
----------------

The filter's lock gear (note on the model's bandwidth in lock) took the
loop's bandwidth in lock at slow from 10.32 to 1.80 MHz and the jitter from
0.547 to 0.254 ps, so the jitter row's margin grew to about six times. The
model was run again on the block figures of the two patched runs above
(``python3 -m model`` on each run's figures, seed 1), with the results
below.

=========================  ==========  ============  ==============
Figure at slow (model)     design      1.25 um hold  converter tail
=========================  ==========  ============  ==============
bandwidth                  1.80 MHz    1.76 MHz      0.75 MHz
phase margin               77.4 deg    77.4 deg      79.0 deg
jitter                     0.254 ps    0.446 ps      0.405 ps
=========================  ==========  ============  ==============

No slip found lifts the jitter above 1.5 ps, while the converter tail takes
the bandwidth in lock below the specification's 1.5 MHz. In the lock gear
the TDC acts as a bang-bang detector whose gain falls as the rms lag at its
input rises, and the converter's slow edges raise the divider's edge jitter
at the TDC about 3.6 times.

The converter tail slip (M1 of ``cml2cmos`` drawn with m=1 in place of m=5)
was then planted against the bandwidth row, which the model bench prints at
every corner, and ran in the whole sign-off run of ``.ci/run`` on a clean
clone of commit c50b6cc. Its model bench reruns read 1.762 MHz at typ and
0.755 MHz at slow, but at fast the bench's DCO deck, which carries the
divider as its load, stopped with "timestep too small". signoff counts a
row with a run that gave no value as an error, not as a catch, so the fault
failed the sign-off. Its three reruns also took 1265 s after the rows, and
the whole run 126 minutes against CI's 120.

Fix
---

None yet. The fault was taken out of the configuration and stays in the
pending list. A slip for this row must leave every corner's deck running,
and the model bench's TDC part (about 65 % of its time) must be shortened
before a model fault can be added within CI's limit.
