=========================================
TDC search about the expected transitions
=========================================

The tdc and tdc_dnl benches chose each divider delay by halving the widest
bracket of any transition they needed, from a window of the nominal reach
plus a margin (notes on the tdc run time and the TDC DNL run time). The
plan's section 8.5 asks for fewer conversions, with each transition bracketed
from the nominal step and the bench's own first conversions.

Method
------

Both benches now bracket each transition about an expected place
(``transitions::expected_places``). Every word read so far counts there,
including the words that the tdc bench converts while the replica's controls
settle. A bit whose 0 and 1 lie within 4 ps of each other is expected
between them. Any other bit is expected on the line between the nearest such
bits, or a nominal step (Tref/323) a bit from the nearest one. Before any bit
is narrow, it is expected on the line of nominal slope whose offset is the
middle of the offsets that all brackets allow.

The next delay for a bit is the median of a Cauchy spread about its place,
cut to the bit's bracket. That delay is at the place while the place lies
inside the bracket. Each time the place misses, the delay goes about twice
as far out, and once the bracket is narrow against the spread it goes
halfway across. The bit served first is the one whose cut spread has the
widest middle half. A bracket is still finished only by two conversions 1 ps
apart, so a poor place costs conversions and does not move a transition.
The tdc bench uses a spread of 0.05 step and drops its spacing bounds. The
tdc_dnl bench keeps its spacing bounds and uses a spread of one step.

Replay
------

Each run of the clean-clone sign-off run of c749478 was replayed in Tcl. The
model TDC had exactly the transitions that the run located, the words were
read one REF cycle late as in the benches, and the tdc bench's settling
cycles matched the run's. Spreads of 0.05 to 4 steps were tried, and the
chosen ones gave the following results.

===================  ==============  ==============
Runs                 Halving         About places
===================  ==============  ==============
tdc, nine runs       356 cycles      314 cycles
tdc, worst run       45 (slow 236)   40 (slow 236)
tdc_dnl, ten         697 conversions 682 conversions
===================  ==============  ==============

The tdc bench saves 12 % of its cycles. Its cycles are mostly spent waiting
for the controls to settle (7 to 26 cycles), and the search needs at least two
conversions a transition after that. Only one run, fast at 240 MHz, took more
cycles (38 against 35). tdc_dnl saves 2 %, and two of its ten samples took
more conversions (67 against 64, 62 against 61).

A sample's transitions lie up to 134 ps from the window's middle and out of
order, so no place is good to much better than a step. Any search then has
to locate fifteen transitions over about 250 ps and finish each with a pair
of conversions 1 ps apart, which costs about four conversions a transition
whichever way the delays are chosen. Synthetic samples with the plan's code-width sigma
of 0.12 LSB did not come out much lower either (61.3 against 61.7
conversions on average over twenty samples). A larger cut for tdc_dnl would
need another rule for choosing the bit, for example following the line from
one end.

Runs
----

The benches were run with ``signoff sim`` on the schematic at the typical
corner, while other ngspice runs were on the machine. The results are
compared below with the same runs of the c749478 sign-off run.

=========================  ===============  ===============
Run                        Halving          About places
=========================  ===============  ===============
tdc, typ, 240 MHz          36 read, 39      32 read, 35
                           cycles           cycles
tdc_dnl, typ, sample 1     71 conversions   66 conversions
tdc_dnl, typ, sample 2     65 conversions   61 conversions
=========================  ===============  ===============

The tdc bench at typical and 240 MHz found all six transitions within 1.0 ps
of the halving run's. q0, q8, q9 and q14 agreed within 0.03 ps. q6 moved
0.89 ps and q7 moved 0.999 ps. There the two runs read different bits at the
same lag (2.33 ps) in different cycles, which the replica's alternate
updates allow. The step error read 1.427 % against 1.422 %, and the split
read 0.023 LSB against 0.045 LSB.

In tdc_dnl, 14 of sample 1's fifteen transitions and 12 of sample 2's agreed
within 1 ps. Sample 2's q3, q5 and q9 moved by 1.02 to 1.18 ps, and sample
1's q7 moved by 2.12 ps (7.51 against 5.39 ps). A probe run then looked for the cause.
It was a copy of the tdc_dnl bench, not committed, run at typical with both
samples. The probe converted at one fixed delay for 30 cycles, then at that
delay and -90 ps in turn, then at that delay and 60 ps in turn. At 5.77 ps,
sample 1's q7 read 1 and 0 in turn while the delay stayed put. It read 1
every time after a conversion at -90 ps, where q7 reads 0, and 0 every time
after one at 60 ps, where q7 reads 1. Arbiter 7 of that sample thus decides
against its own previous decision at a lag that lies between its two
thresholds. Its threshold therefore depends on the previous word, by at
least the 1.2 ps between the two searches' readings, and a transition
located by any search depends on the order of its conversions. Sample 2,
held at 4.01 ps where none of its transitions lies, read the same word all
90 cycles. This memory of the arbiters belongs to the TDC's sampling, which
the plan's section 8.3 redesigns, and it stands in ``signoff/pending``.
Until then the comparison within 1 ps holds for the tdc bench and not for
every transition of a mismatch sample.

Sign-off run
------------

The whole sign-off run of 27bf0c8 (clean clone, eight runs at a time) took
329 cycles for the nine tdc runs (32 to 44 each) and 670 conversions for the
ten tdc_dnl samples (61 to 74 each). The run of c749478 took 356 and 697.
The model bench's TDC part runs the tdc bench's search on q6 to q9, and it
also brackets about the places now (27 cycles at typical).

The six transitions of each tdc run were compared with those of the
c749478 run at the same corner and REF. They agreed within 1.02 ps at
typical 240 and 244 MHz and within 0.13 ps at slow 240 and 244 MHz. In the
other five runs, one or two transitions moved by 1.9 to 2.07 ps. The step
error moves with the outer transitions, by 0.55 % a ps of their distance:
at fast and 240 MHz it read 2.695 % against 1.648 %, where q0 and q14 moved
by -0.94 and +0.95 ps. The split read -0.31 to 0.31 LSB against -0.25 to
0.22. The figures of the tdc bench therefore carry about 1 ps of their
transitions' repeatability. Moves of 2 ps are twice the 1 ps by which the
replica's alternate updates move the lines from one cycle to the next.
Arbiter memory like the one shown above may add to them, but it was probed
only in a mismatch sample.

Test
----

``tests/tdc_transitions.tcl`` keeps the replay of the typical tdc run at
240 MHz and of tdc_dnl's sample 1 from the c749478 sign-off run
(``tests/cases``). The test checks that the search about the places finds
every transition within 1 ps of the run's and uses fewer conversions. It
also checks the expected places, the first guided delays, and searches with
places 25 ps off and with controls that settle.
