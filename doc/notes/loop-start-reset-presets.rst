==================================
Loop: the start from reset presets
==================================

The loop benches spent 34 to 42 ns before their first word: the reset
synchroniser, four or five register writes through the logic's write port and
the sequencer's four-edge hold. The benches now compile their own wrapper of
the logic (``bench/loop/loop_logic.sv``) in each run folder, with the presets,
gains and gear as the registers' reset values and the sequencer's hold as a
parameter. Reset is released at 0.25 ns, before REF edge 0, and no register is
written. The product's reset values do not change.

First trial
-----------

A first trial released reset at 0.25 ns, held for three edges and took the
first word at REF edge 3. It was run once at the typical corner (schematic),
with four other ngspice runs sharing the machine, and it failed. The results
are given below.

==============  ===================  ============================  =========================
Bench           Lock pass            Figures                       Rows
==============  ===================  ============================  =========================
loop_phase      221.7 ns, 3082 s     first word +3, error 2 LSB,   lock_typical, start and
                (13.9 s per ns)      settled by word 19,           agree_phase_step missed
                                     agreement 37.0 %
settle          221.7 ns, 736 s      first word +3, error 2 LSB    lock_settle and
                                                                   lock_settle_start missed
==============  ===================  ============================  =========================

The first word read +3 for a programmed lag of 4.5 steps. settle printed the
fast line's rail 8.6 mV and the slow line's 1.9 mV above the replica's preset
levels at that word.

The TDC's zero over the first REF edges
---------------------------------------

Four runs of the whole transistor deck at the typical corner (schematic, up to
55 ns, no filter update before edge 13) then recorded the word and both line
rails at every REF edge, with DIV aimed 4.5 steps late. The rails are given
in mV above the replica's presets.

==========================  ======  ======  ======  ======  ======
Run                         edge 2  edge 4  edge 6  edge 8  edge 10
==========================  ======  ======  ======  ======  ======
rails at their presets      +1      +1      +3      +5      +5
  VREG_F                    10.2    7.1     4.9     3.4     2.4
  VREG_S                    2.3     1.6     1.0     0.6     0.4
VREG_F started 6 mV low     +5      +3      +3      +3      +3
  VREG_F                    6.7     5.2     4.1     3.4     2.9
VREG_F started 12 mV low    +11     +5      +5      +3      +3
  VREG_F                    3.4     3.5     3.6     3.6     3.7
==========================  ======  ======  ======  ======  ======

A run with the divider's nominal release a third of a cycle earlier gave the
same figures as the first row, because the release is moved by whole DCO
periods to the same tank phase either way. With the rails at their presets,
VREG_F stands about 10 mV high once DIV starts, 5 ns in, and returns with the
follower's 24 ns time constant. At edge 4 the TDC reads about 4 steps short
of the lag and at edges 8 and 10 about 2 steps, so the first trial's word +3
was the rail and not the logic. Starting VREG_F lower flattens the rail's
peak, but from 12 mV low the rail then settled 3.7 mV high and stayed there,
and the zero stood 3 steps short for the rest of the run. That points to the
follower's gate, which is filtered over about 5.6 us, following the rail's
first rise; the gate was not probed. The rail's preset is therefore left at
the replica's level.

Two faults of the bench were found on the way. ngspice lowers the case of the
path in ``sim_args``, so the wrapper in a run folder whose path held capitals
was not found, and ngspice ran on with a warning and a logic of no ports. The
runner now fails on that warning, and the deck names the wrapper relative to
the run folder. In a deck of the logic alone, a reset that rose at 0.1 ns, fell
at 0.2 ns and rose again at 0.3 or 0.4 ns left the logic in reset, with no
update in 80 ns. The table therefore starts low at time 0 and rises once, as
before.

First word
----------

The first word must come late enough that the zero's drift after it is small
against the loop's settling, and the lag must be large enough that the first
word still meets the start row. The settling run (typical corner, schematic,
one run each) gave the results below.

==========================  ===========  ========  ==========  =========
First word, lag             first word   settled   error       lock pass
                                         at word   (last 32)
==========================  ===========  ========  ==========  =========
edge 4, 7.5 steps           +7           19        2 LSB       477 s
edge 6, 6.5 steps           +7           17        1 LSB       526 s
edge 8, 5.5 steps           +7           16        1 LSB       528 s
==========================  ===========  ========  ==========  =========

From edge 4 the zero moves by about 2.5 steps in the first eight words, and
the loop settles by word 19, one word late for the 32-word window after 18
words.

The whole transistor loop (typical corner, schematic, one run each, six to
eight other ngspice runs on the machine) gave the results below. The
agreement is the bench's, with the model started at the lag at the TDC's
pins.

==========================  ===========  ========  ==========  =========  ==========
First word, lag             first word   settled   error       agreement  both passes
                                         at word   (last 32)
==========================  ===========  ========  ==========  =========  ==========
edge 4, 7.5 steps           +5           19        2 LSB       24.1 %     2362 s
edge 6, 6.5 steps           +5           17        1 LSB       20.5 %     2463 s
edge 8, 5.5 steps           +5           15        1 LSB       20.6 %     2585 s
==========================  ===========  ========  ==========  =========  ==========

The model, started at the lag at the pins, peaks two steps above the
transistors, because the TDC reads the lag short by the rails' offset. Run
on the same words from other start lags, it agreed within 10.4 % from 4.0
steps and exactly from 4.5 steps (edge 8), and within 6.1 to 6.5 % from 5.0
and 5.5 steps (edge 6). The bench therefore records both rails at the first
word's REF edge and starts the model from the lag at the pins less the zero's
offset that the rails set, at 5.4 ps a mV of VREG_F and 2.6 ps a mV of VREG_S
(note on the line supplies at the start). With the rails of the settling run
at edge 6 (4.99 and 0.99 mV above the presets) that start is 4.61 steps, and
the edge-6 run's words agree within 10.75 %. The zero's drift after the
first word is left out of the model.

Fix
---

loop_phase takes its first word at edge 6 with DIV aimed 6.5 steps late, and
settle at edge 8 with 5.5 steps, where the settling run met its rows at
every corner: first word +7 and settled by words 16, 15 and 17 at typ, slow
and fast. The first word of loop_phase, +5, meets the start row with no
margin. Against the written start, loop_phase's alignment pass is 17 ns
shorter and its lock pass 16.7 ns shorter, and settle's lock pass 8.3 ns
shorter. lock10 keeps its written start.
