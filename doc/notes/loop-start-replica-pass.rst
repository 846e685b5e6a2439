=========================================
Loop: the start from a settled replica
=========================================

Every loop bench now starts its lock pass from the node voltages of a replica
pass. That pass runs the replica and the TDC as transistors, with REF and a
DIV from the bench 0.5 step late through the two kit buffers that REF takes in
the top, and the DCO and divider replaced by idle stand-ins
(``bench/loop/replica``). It runs 24 REF cycles with a 40 ps step and writes
the state of every node inside the replica and the TDC, the line rails and the
nets between them with ngspice's ``wrnodev`` (449 nodes). The lock pass takes
them as its ``.ic``, at the instant where the pass's REF has the phase of the
lock pass's time zero, so the rings go on at their phase to REF and the line
rails at their running levels.

The lock pass's REF and DIV then continue the pass's cycles. The divider is
released at 1.2 ns, its first DIV rise comes about 1.2 ns later, and the
alignment pass places REF so that REF edge 0 meets that rise and the DIV rise
at REF edge 2, the first word, lags by the aimed steps. Before, REF started at
0.55 ns and the divider was released 0.85 of a cycle in, so DIV first rose
near REF edge 1.

Cause
-----

Two things moved the TDC's zero during the first words. The rails started
from an operating point with the replica's typed levels, and from there they
rose by 2.5 mV in the first 2.5 ns and came back with a time constant of about
30 ns. And the fast line fires only on DIV, so while the divider had not yet
started its rail rose by about 2 mV a ns. In the ten-cycle run at typical
(sign-off run of 27bf0c8) VREG_F stood 11 mV high when DIV started 5 ns in and
was still 1.3 mV high 50 ns later. At 5.4 ps a mV that is several steps at the
first words, and in the loop_phase run of that landing the words rose from +5
to +9 over the first three words while the model, started from the same first
word, stayed at +5.

Two short runs of the replica pass deck (typical, 240 MHz, schematic, 16
cycles, 10 ps step) measured the cause alone. Seeded from a pass's state, with
DIV going on, both rails held within 0.01 mV of the seed over all 16 cycles.
With DIV held for the first two cycles, VREG_F rose 15.2 mV and came back with
a time constant of about 17 ns, still 1.4 mV high 60 ns in.

Fix and results
---------------

The replica pass and the start that continues its cycles remove both. The
figures below are from the sign-off run of 4daa739 (schematic, eight runs
sharing the machine). The rails are given at the first and the last word.

==================  =====================  ===================  ================
Bench               First words            VREG_S, VREG_F       drift over run
==================  =====================  ===================  ================
loop_phase, typ     +9 +9 +9 +9 +7 +7 +5   687.49, 710.46 mV    -0.03, -0.05 mV
loop_freq, typ      +1 +1 +1 +1 +1 +1 +1   687.53, 710.43 mV    -0.07, -0.01 mV
settle, typ         +9 +9 +9 +9 +7 +7      VREG_F start +0.65   VREG_F -0.12 mV
lock10, typ         +5 +5 +3 +3 +3 +3      VREG_F start +0.55   VREG_F -0.11 mV
==================  =====================  ===================  ================

The first words read the aimed lag before the loop's first corrections
arrive, where the start from typed levels read it several steps short and
then drifted. The replica pass's own rails still moved by 0.17 to 0.19 mV
over its last eight cycles at typical.

The divider after its release
-----------------------------

The whole transistor run of loop_phase with this start and its first word at
REF edge 2 (typical, 240 MHz, schematic) read +9 and then +7 at words 1 to 4,
before its first update, while the model started from the same word stayed at
+9. Its rails moved by less than 0.15 mV over the run. The ten-cycle run's
waveforms at typical showed the cause: the tank held its period within 15 ppm
of 32 REF over the cycles before the first update, but DIV's lag fell from
49.0 ps at REF edge 1 to 33.4, 27.2 and 24.4 ps at edges 2 to 4. The divider's
delay from the tank to DIV shrinks after its release, with a time constant
near 5 ns, and about 2 ps of it is left at edge 4. That trial met
lock_typical (1.0 LSB, settled by word 10) and the start row (first word +9,
4.0 LSB), but its agreement read 25 % (10 codes at word 6 over an excursion
of 40). loop_phase and loop_freq therefore take their first word at edge 4,
and in the sign-off run loop_phase read +9 for its first four words and
agreed with the model within 10.87 %. lock10 and settle keep edge 2: the
ten-cycle run needs no step response, and the settling run's behavioural
divider has no such delay.
