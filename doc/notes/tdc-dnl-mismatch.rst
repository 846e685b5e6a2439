========================================
TDC DNL under mismatch far above 0.5 LSB
========================================

The tdc_dnl bench finds all fifteen transitions of one mismatch sample in a
single pipe-mode run and prints the worst DNL over the fourteen inner codes,
untrimmed. Every sample missed the row of 0.5 LSB by a wide margin. The runs
were made at the typical corner and 240 MHz on the schematic, with the lines
on fixed rails at 0.6874 V and 0.7101 V and the arbiters with the tie filter
that was netlisted at the time. The netlist had the hold latches without the
second rank, so the words were read at the next REF rise. Seeds 1 and 2 ran
under ``signoff sim`` and seeds 3 to 10 ran the same script and decks by hand
with the kit's mismatch libraries and the seed in the header. The results are
listed below.

======  ========  =========  ===========  ==========
Seed    dnl_lsb   Worst      step_ps      Wall time
======  ========  =========  ===========  ==========
1       3.83      10         8.79         489 s
2       1.73      6          14.03        481 s
3       2.02      1          13.14        461 s
4       2.24      13         16.18        552 s
5       1.87      4          16.04        535 s
6       2.71      12         14.03        460 s
7       1.38      6          10.95        482 s
8       3.84      13         14.23        538 s
9       2.23      4          12.25        483 s
10      1.53      1          17.11        588 s
======  ========  =========  ===========  ==========

A run of the same bench without mismatch gave 0.17 LSB (the arbiter before
the tie filter, rails fed through 10 ohm). Under mismatch the transitions of
a sample come out of order by up to 40 ps, so many words are not thermometer
codes (26 of 68 for seed 1).

Cause
-----

Plain ngspice decks were made from the decks of seeds 1 and 2, with the same
header, cells and instance order and with DIV at fixed delays. They repeat
the sample's mismatch, because seed 1 read q2 low at -92.96 ps and high at
-92.07 ps as its bench run did. In one conversion the decks timed both lines
at every tap, at half of each rail, and at the tap buffer outputs, at levels
from 10 to 90 % of the rail. The code widths were then split into the line
cells, the tap buffers and the arbiters (what is left of each transition).
The split is listed below as the RMS over the codes of each part's DNL.

=======================  ==================  ==================
Part                     Seed 1              Seed 2
=======================  ==================  ==================
Line cells               0.20 LSB            0.20 LSB
Tap buffers, 50 % level  4.05 LSB            1.82 LSB
Arbiters, 50 % level     2.87 LSB            1.88 LSB
Tap buffers, 90 % level  1.55 LSB            0.66 LSB
Arbiters, 90 % level     1.14 LSB            0.65 LSB
All                      2.37 LSB            0.97 LSB
=======================  ==================  ==================

The line cells stay within their budget (cell delay sigma of 1.1 ps, about
0.17 LSB of DNL). Nearly all of the error arises after the line taps. The
tap buffers on the even taps dominate. A rising line tap makes their output
fall through the NMOS of W 0.7 um and L 0.25 um (0.175 um2, sigma(Vth) about
9 mV), which runs with little overdrive on the 0.69 V rail. In the two
samples the delay of a buffer pair spreads by 10 to 16 ps (one sigma) at 80
to 90 % of the rail, near where the falling-input arbiter trips, and by 21 to
26 ps at half the rail. The odd taps spread by 2 to 5 ps. What remains in the arbiters spreads
by 2 to 7 ps per arbiter. The share between buffer and arbiter depends on
the level at which the buffer output is timed, because the arbiter trips part
of the way along that slow edge, but at every level both lie far above the
budgets of 0.6 ps for a tap buffer pair and 0.5 ps for an arbiter
(Imatra-Lock architecture, section 8.3).

Fix
---

No circuit has been changed. Meeting the row needs the even-tap buffers'
spread cut by about twenty times and the arbiters' by four to fourteen times,
which device area alone cannot give at these sizes. A tap buffer whose
pull-down works well above threshold on the line rail would address the
largest part. The note "TDC tap buffer slower than planned, sized" records
why the weak NMOS was chosen (the even and odd split).
