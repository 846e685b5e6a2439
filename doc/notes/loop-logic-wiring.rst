===========================================================
Loop: logic wiring, code buffers and a logic that must load
===========================================================

Observation
-----------

The loop deck listed the thermometer nodes from 14 down to 0 into the analog
top's ports therm0 to therm14, so q0 reached the logic as therm[14], against
therm[k] = q_k on din[k+3] (Imatra-Lock lock logic, section 2). Reversal keeps
the ones count, so words in mid-range read right. The decoder pads the word
with a one below tap 0 and a zero above tap 14, so words at the ends read
wrong. A word of 14 ones read +15 in place of +13, and one of a single one
-15 in place of -13. The loop's saturated words and the peak of the
frequency step were misread.

The bank codes went from the output bridges straight into the DCO's code
pins, with no source impedance behind their 30 ps edges.

A checkout whose path holds capital letters ran without its logic. ngspice
lower-cases the d_cosim model line, sim_args included, so a full path to the
vvp file no longer names it, and the bench read the log only after the run.

Cause
-----

The deck writer gave the top's ports the same node list, from the highest bit
down, that it gives the logic's input bus, as d_cosim takes a bus.

ngspice 45 does not stop when the logic fails to load. A deck of one d_cosim
instance with 32 inputs and 21 outputs was run with a missing, a garbled and
an empty vvp file, and a second deck with a missing d_source table. The lines
printed are listed below. The two co-simulator lines begin with "Instance:
alogic   Message: Warning:".

=========================================================== ========== ======================
Line                                                        Printed by Case
=========================================================== ========== ======================
``PATH: Unable to open input file.``                        vvp        missing file
``PATH:LINE: syntax error``                                 vvp        garbled or empty file
``mismatched XSPICE/co-simulator input counts: 32/0.``      ngspice    every vvp case
``mismatched XSPICE/co-simulator output counts: 21/0.``     ngspice    every vvp case
``D_SOURCE: source.in file was not read successfully.``     ngspice    missing d_source table
=========================================================== ========== ======================

The run then hung after the initial transient solution in three of four runs
with a missing file and in both runs with a garbled or empty file. One run
with a missing file ran to the end without logic and exited with status 0.
A missing d_source table, such as the logic's reset and write port, leaves
its outputs at their initial states and the run goes on with exit status 0.

Fix
---

``loop::logic_boundary`` writes the top instance, the bridges, the d_cosim
instance and the code buffers, and ``loop::deck_text`` uses it. Top port
therm_k is node therm_k, and the bridge takes it to din[k+3]. Each code
output (f0 to f7, c0 to c5) drives its top pin through an ``sg13g2_buf_1``,
the size of the logic's ``sg13g2_dfrbp_1`` flops. The 14 buffers are placed
in the deck outside ``imatra_top``, so the top's device count is unchanged.

The deck names its logic by the lower-case file name alone and records the
file it comes from in a comment line. ``loop::run_ngspice`` copies that file
into the run folder before it starts ngspice, and it refuses a deck whose
d_cosim model names anything but a lower-case file in the run folder. It
stops ngspice with an error at the first line of the table above, so a run
without logic never runs on or hangs.

Test
----

``tests/loop/logic_wiring.test.tcl`` writes a deck with
``loop::logic_boundary`` around a stand-in top of the same ports. The
stand-in has the top's REF path and thermometer buffers, and takes q0 to q14
and the word clock (1.3 ns after REF) from a d_source table. The logic is the
loop benches' wrapper with preset codes 140 and 20 and a hold longer than the
run, so the codes stay at their presets. It is compiled into a folder named
``Logic`` and named by its full path, so every run needs the copy. Each word
is held for one REF cycle and read three quarters of a cycle after its edge,
together with the codes at the stand-in's pins. The test exits with status 1
on any mismatch, on a level that is not within a tenth of the supply of a
rail, and on a logic that does not load. It is part of ``make test``. The
words read at typ (tt, 1.2 V, 27 C, kit buffers, 9.3 s of ngspice wall time)
are listed below.

=============== ==== ===== ==========================
q0 to q14       Ones Word  Note
=============== ==== ===== ==========================
000000000000000 0    -15
100000000000000 1    -13   -15 with the former order
111111100000000 7    -1
111111110000000 8    +1
111111111111110 14   +13   +15 with the former order
111111111111111 15   +15
111101111100000 9    +5    bubble at q4
000000000000001 1    -15   -13 with the former order
011111111111111 14   +15   +13 with the former order
=============== ==== ===== ==========================

Every row read fine code 140 and coarse code 20 at the top's pins, 28 checks
in all with none failed. The same test run from a copy of the files under a
folder path with capitals passed with the run folder under that path as well.
A scratch copy of the deck writer with the former thermometer order failed 4
of the 28 checks, in the rows noted above. A scratch copy with the former full
path in sim_args and without the copy stopped 0.4 s into the run with the
"Unable to open input file" line, and the test exited with status 1. A deck
with a garbled vvp file stopped at its syntax error line. No whole-loop bench
was run with the buffers, so their effect on the loop's figures is not known.
