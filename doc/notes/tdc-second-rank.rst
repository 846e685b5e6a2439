=================================================
TDC word read too soon after the last arbiter
=================================================

The arbiters' hold latches are the TDC's output, and the logic reads them at
the next REF rise. Arbiter 14 decides about 3.1 ns after its REF edge, so at
244 MHz it had about 0.9 ns before the read, and a close race in the
rising-tap arbiter takes 0.3 to 0.4 ns. In a tie both mutex outputs stayed
part way, both set devices drove the weak hold latch, and the latch kept its
old value or half set. At the slow corner q14 read 1 and then 0 again 1 ps
later near +80 ps (note "TDC last arbiter not monotonic at slow"). Reading
the word on the line-end REF edge delayed by 0.5 ns would leave arbiter 14
only about 0.45 ns, because no point in the same cycle gives every arbiter
2 ns.

First attempt
-------------

Two changes were made. The tie filter was kept and the second rank was taken
out again (see "Outcome" at the end).

A second rank of fifteen kit flip-flops (``sg13g2_dfrbp_1`` on vdd, reset
from en) takes the word on the next REF edge once that edge has passed the
entry cell and eight slow offset cells. Its clock comes from the open tap
buffer of offset node ``s_o8`` through the new cell ``tdc_clock_ls``, a
cross-coupled level shifter with its own complement inverter on the slow line
rail and a kit inverter that drives the clock wire. The shifter of the
replica (``ring_ls``) was not reused, because it needs the vbp bias and a
complementary tap, and the TDC core has neither. The hold latch outputs were
``h0`` to ``h14`` inside the core, and the flip-flop outputs kept the port
names ``q0`` to ``q14``. The word of conversion k was therefore read at REF
rise k + 2.

Both arbiter types now pass the mutex nodes through a tie filter before the
hold latch. The device that drives each buffered decision is sourced from the
other mutex node instead of the rail, so it conducts only once its own node
has moved a threshold past the other. In a tie neither buffered decision is
asserted and the latch keeps its state until the mutex resolves.

Clock and data margins
----------------------

A deck of the TDC core alone was run at four points, with the line rails
from ideal sources at the values of note "TDC line cell sizing" (interpolated
for 244 MHz, and the slow corner's locked 240 MHz values of 0.740 V and
0.770 V at 236 MHz), REF and DIV through 100 ohm and kit buffers, q0 to q14 loaded
by kit inverters, and the divider lag alternating between +8 and -8 steps so
that every bit toggles in every conversion (schematic). The hold margin is
the time from the flip-flop clock to the first change of h0 in the next
conversion. The setup margin is the time from h14 settling at +8 steps to
the clock of the next REF edge. All words read at REF rise k + 2 plus 50 ps
were correct.

The earliest change of h0 comes at +8 steps, not at -8 steps. Arbiter 0 is a
falling-tap arbiter, whose set device pulls h0 up directly, while at -8 steps
h0 falls through the weak side of the hold latch. Both are given in the table
below, as times after the REF edge at the TDC pins.

======================  ========  ==========  ==========  ==========  ========
Point                   Clock     h0 change   h0 change   h14         Setup
                                  at +8       at -8       settles
                                  (hold)      (hold)
======================  ========  ==========  ==========  ==========  ========
typical, 240 MHz        1.320 ns  1.741 ns    1.882 ns    3.552 ns    1.935 ns
                                  (421 ps)    (562 ps)
slow, 244 MHz           1.337 ns  1.907 ns    2.130 ns    3.809 ns    1.626 ns
                                  (570 ps)    (793 ps)
slow, 236 MHz           1.370 ns  1.944 ns    2.150 ns    3.966 ns    1.641 ns
                                  (574 ps)    (780 ps)
fast, 244 MHz           1.299 ns  1.593 ns    1.667 ns    3.397 ns    2.000 ns
                                  (294 ps)    (368 ps)
======================  ========  ==========  ==========  ==========  ========

The flip-flop outputs change 1.70 to 1.73 ns after the REF edge at the slow
corner (236 MHz), so the word of conversion k is steady from about 1.75 ns
after REF rise k + 1 until the clock 1.30 ns after REF rise k + 2 (fast
corner). The logic samples it at REF rise k + 2, and the testbenches read it
50 ps after that edge.

The tightest point for each margin is at the opposite corner. A clock taken
one cell earlier (``s_o7``) was not needed, and a delay after the shifter
would raise the slow-corner setup margin at the cost of the fast-corner hold
margin.

The shifter adds about 10 fF to the tap buffer output. In the slow corner
deck at 244 MHz, ``s_o7`` to ``s_o8`` took 106.51 ps with the shifter and
106.10 ps without it, and ``s_o8`` to ``s_t0`` took 131.90 ps against
133.70 ps, so the slow offset chain is 1.4 ps shorter. This moves every
transition by the same amount and does not change the step.

Tie filter
----------

The testbench "arbiter tie" races one arbiter of each type, finds its balance
point by bisection to 0.01 ps, and then steps the divider delay from 1 ps
before to 1 ps after it in 0.1 ps steps, each race once after a clear 0 and
once after a clear 1. The latch is read 2.3 ns after the race. At the
typical corner (rails 0.690 V and 0.713 V, schematic) none of the 84 races
left the latch between 10 % and 90 % of vdd, the worst read level was within
0.01 % of a rail, and one race was still resolving in the last 0.6 ns before
the read. The tie testbench was not run at the slow and fast corners.

The offset testbench "arbiter offset" at the typical corner gave the even and
odd offsets as +23.30 ps and +21.02 ps with the filter, against +23.27 ps and
+21.20 ps before it, so the split moved by 0.2 ps (0.02 LSB).

Sign-off runs with the second rank
----------------------------------

The tdc bench then read the word of conversion k at REF rise k + 2 plus
50 ps, and its search counts two pending delays instead of one. It was run
with ``signoff sim`` at 240 MHz at the three corners (schematic, three runs
at a time on a loaded machine). The table below compares its figures with
the last sign-off run before the change.

==========================  =================  =================  =================
Figure                      typical            slow               fast
==========================  =================  =================  =================
step_error_pct              3.719 (0.875)      3.025 (-0.367)     4.98 (1.647)
range_ps                    200.7 (191.9)      199.4 (189.7)      203.1 (192.5)
low_ps                      -92.35 (-93.05)    -90.94 (-91.62)    -94.63 (-95.29)
high_ps                     108.3 (98.89)      108.4 (98.06)      108.5 (97.23)
reg_margin_mv               154.2 (149.8)      63.9 (58.16)       285.2 (281.3)
split_lsb                   0.110              0.202              -0.211
line_ring_s_pct             0.2495             -0.1727            0.2951
line_ring_f_pct             -0.04066           -0.4266            -0.05439
fit_step_ps                 13.36              13.30              13.54
bubbles                     0 (0)              0 (0)              0 (0)
wall_s                      1340               1357               1331
conversions read, cycles    47 in 53           53 in 59           44 in 50
==========================  =================  =================  =================

No word carried a bubble. The run folders of these three runs were emptied
by the later slow-corner run, so their counts of bits still resolving and of
conversions disagreeing with their transition were not kept.

At the slow corner at 236 and 244 MHz (``signoff sim``, schematic, two runs
at a time) the bench gave the figures below. Neither run had a bit still
resolving when read or a conversion that disagreed with its transition.

==========================  =================  =================
Figure                      slow, 236 MHz      slow, 244 MHz
==========================  =================  =================
step_error_pct              2.919              2.487
range_ps                    202.5              195.1
low_ps                      -92.05             -88.77
high_ps                     110.5              106.3
reg_margin_mv               70.04              57.91
split_lsb                   0.230              0.2468
line_ring_s_pct             -0.1464            -0.1967
line_ring_f_pct             -0.4283            -0.4704
fit_step_ps                 13.51              13.02
bubbles                     0                  0
wall_s                      1397               1339
conversions read, cycles    51 in 57           50 in 56
==========================  =================  =================

The last transition moved later by about 9 ps at every corner. It now sits
at +101.7 ps (typical and fast) and +101.8 ps (slow) at 240 MHz, and at
+103.7 ps and +99.8 ps at 236 and 244 MHz, so it follows the REF period.
The step error rose by 2.8 to 3.4 points at 240 MHz, and the fast corner
is at the 5 % stretch limit. The transitions of q0 to q9 moved less (q0 by
0.7 ps), but the step between them also grew, by about 2 % at typical and
4 % at fast.

A deck of the TDC core with its rails on ideal sources at the typical
corner's locked values (0.6868 V and 0.7103 V, schematic) gave a slow line
stage of 122.818 ps against 122.765 ps before the change and an unchanged
fast line stage (109.58 ps), with 4.3 uA more drawn from the slow line rail
(467 uA against 463 uA). That accounts for about 0.4 % of the step. The
rest is not explained yet. Two causes remain to be checked, the slow line
follower's response to the extra rail current, and the read of q14 before
the change, which came 0.3 to 0.7 ns after arbiter 14 settles and may have
placed its transition early.

Outcome
-------

The second rank was taken out and the tie filter kept, for three reasons.

* The fifteen kit flip-flops add 510 MOS to a TDC core of about the same
  count. A tdc run took 1331 to 1397 s against 553 to 680 s before, and a
  tdc_dnl sample 1158 s against 460 to 588 s (note "TDC DNL bench over its
  run-time limit"). The whole transistor loop of 1223 MOS already takes 63
  to 68 minutes against its 75-minute limit, and the same addition would
  take it about 40 % longer.
* The step error rose by 2.8 to 3.4 points at every corner, and only about
  0.4 % of the step is explained by the rank's own current on the slow line
  rail. The shifter drew that current through its complement inverter on
  the rail, which the ring's follower does not see.
* The count of conversions the tdc bench needs rose from 34 to 37 to 44 to
  53, because a delay is then chosen three cycles before its word is read.

Second attempt
--------------

The rank was moved into the logic. tdc_decode takes the thermometer into its
first register on the TDC's word clock, and the REF-clocked pair register
reads that register at the next REF rise, so the loop's latency is unchanged.
The TDC makes the word clock in ``tdc_clock_ls`` from the open tap buffers of
``s_o8`` and ``s_o7``, a cross-coupled shifter on vdd whose two inputs need no
local complement on the line rail. The clock needs one more input bit at the
logic's 32-bit d_cosim port, so the write data port lost its top bit and the
acquire register holds the update count in 7 bits (updates + 128 kp_gear +
512 ki_gear).

The logic's benches, the d_cosim smoke deck and the behavioural loop gave the
same figures as before (start 5.0 LSB, 1.0 LSB over the last 32 words,
settled at word 12). The tdc bench at the typical corner and 240 MHz read the
word at the word clock with no bubble and met every TDC row, but its step
error rose from 0.88 % to 4.25 %, the last transition moved from +101.0 to
+108.4 ps, and the slow line ran 0.19 % slower than its ring against 0.15 %
faster before. The slow line rail settled 0.6 mV lower (0.6868 V against
0.6874 V). The shifter's inputs take their gate charge from the line rail
through the two tap buffers, and the ring's follower does not see that
current, so the line slows against the ring and the Vernier difference
magnifies it about ten times.

Ring17 now carries a copy of the shifter on the tap buffers of its nodes 8
and 9, with the 20 fF of the word clock wire on its output, so its rail sees
the same load as the slow line rail. The copy's shifter draws its own current
from vdd only. Before the schematic was changed, the copy was tried by adding
it to ring17's netlist by hand, with an ideal 1.2 V source for its vdd. The
tdc bench at the typical corner and 240 MHz then gave a step error of 0.34 %,
transitions at -95.1 and +99.0 ps, a slow line rail of 0.6874 V and the slow
line 0.13 % faster than its ring, against 0.88 %, -94.2 and +101.0 ps,
0.6874 V and 0.15 % before the word clock (one run beside a sign-off run).

With the copy drawn in the ring17 schematic, the sign-off run of
21 December (schematic, nine tdc runs, seven other runs sharing the machine)
gave at the typical corner and 240 MHz a step error of 1.42 %, transitions at
-95.2 and +101.1 ps, a slow line rail of 0.6873 V and the slow line 0.07 %
faster than its ring. Over all nine runs the step error was 0.24 to 2.05 %,
every TDC row was met and no word had a bubble. The difference between 0.34
and 1.42 % at the same point was not examined. The two runs' conversion
searches differ, and the typical corner's fitted step moved from 12.95 to
13.08 ps between them.
