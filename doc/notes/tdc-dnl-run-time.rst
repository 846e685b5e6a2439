=====================================
TDC DNL bench over its run-time limit
=====================================

The tdc_dnl bench brackets every transition of a sample to 1 ps, which took
62 to 76 conversions over the ten seeds. On the netlist with hold latches
alone a REF cycle cost about 7 s, and a sample took 460 to 588 s of wall
time, two samples at a time with other runs on the machine. That is above
the 6-minute budget of the Imatra-Lock architecture (section 8.5).

The second rank adds fifteen ``sg13g2_dfrbp_1`` flip-flops (510 MOS) and the
clock level shifter to the TDC core, about twice the MOS count of the deck.
A run of seed 1 on that netlist, with the word read at the second REF rise
after its conversion, took 1158 s for 70 conversions in 73 cycles (about
16 s a cycle, one other run on the machine). Its transitions agree with the
hold-latch run of the same seed within 1.1 ps and its worst DNL is 3.89 LSB
against 3.83 LSB. That netlist would not fit a 10-minute limit.

Cause
-----

The cost of a cycle follows the MOS count, because the lines carry edges
through almost the whole REF period and leave no quiet time to step over. A
maximum step of 25 ps in place of 10 ps saved only 10 % on a replay of twelve
conversions and moved the tap timing by up to 1.2 ps. The number of
conversions is set by fifteen brackets of 1 ps.

Fix
---

The second rank was taken out again (note "TDC word read too soon after the
last arbiter"), so the bench runs on the hold-latch netlist, where a sample
takes 460 to 588 s. The bench's limit is 15 minutes. A sample stays above
the plan's 6-minute budget, because timing the tap buffer outputs in the
first conversion would place each transition only to within its arbiter's
offset, which spreads by 2 to 7 ps under mismatch (note "TDC DNL under
mismatch far above 0.5 LSB"), so the search would still need about three
conversions a transition.
