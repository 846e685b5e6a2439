==================================
TDC bench over its run-time budget
==================================

The tdc bench took 2000 to 2500 s of wall time a run, against its budget of
6 CPU minutes (Imatra-Lock architecture, section 8.5). Runs of the committed bench by hand at 240 MHz (schematic, the decks
that signoff writes, four to six runs on the machine) took 2537 s at the
typical corner and 2382 s at the slow corner. The two conversion decks took
1314 s and 1068 s of the typical run.

Cause
-----

Every batch deck was simulated twice. The control block that set the thread
count also held a ``run``, and ngspice in batch mode runs the deck's own
``.tran`` after that block, so each log holds two analyses with the same
measurements. The conversions also needed 83 cycles in two runs: a coarse
pass of 43 conversions over the whole window in 6 ps steps, and a fine pass
of about 30 conversions in 1 ps steps across six brackets, each run with five
cycles from the preset before its first conversion.

Fix
---

The batch decks keep the thread count and no longer hold a ``run``. The
conversions are made in one closed-loop run in ngspice's pipe mode. The
transient stops once a cycle, the word of the cycle before is read, and the
next divider delay is chosen by a bisection over q0, q6 to q9 and q14 that
brackets each transition to 1 ps. Neighbouring transitions lie about one
step apart, so every word also bounds the other five bits, which takes about
five conversions off a plain bisection.

A run from the preset without conversions (typical corner, 240 MHz) showed
both controls moving by about 1.3 mV over the first 15 cycles, and in two
runs of the new search the q0 transition moved by about 1 ps between cycles
13 and 27. Conversions now count once both controls have moved less than
0.2 mV over four cycles, which happened at cycle 14 at the typical corner and
at cycles 25 and 26 at the slow corner. Earlier conversions only steer the
search, and they are kept as comments in ``conversions.txt``.

The divider is a PWL of the current pulse and the next one, written again in
every cycle. Moving a pulse source instead broke its chain of breakpoints,
and a batch replay of the same delays showed its edges up to 0.5 ps late.

Two ways to make each cycle cheaper were tried on a batch replay of 33
cycles (typical corner, 240 MHz) and dropped. A maximum step of 20 ps in
place of 10 ps halved the time points, but changed 8 of the 33 words and
moved the lags by up to 2.4 ps. A reltol of 1e-3 in place of the corner's
1e-4 saved 9 % of the iterations, but changed the word at the q0 transition
and moved the early reach by 0.95 ps, so the corner's reltol stays.

Comparison
----------

The committed bench was run by hand at the typical and slow corners at
240 MHz, and its fast run is the ``signoff sim`` run made before this change.
The new bench was run with ``signoff sim`` at each corner, three REF
frequencies at a time, with up to three other runs on the eight cores. All are
schematic runs with the replica locked from preset controls. The table
compares the two at 240 MHz.

====================  ========  ========  ========  ========  ========  ========
Figure                typ old   typ new   slow old  slow new  fast old  fast new
====================  ========  ========  ========  ========  ========  ========
step_error_pct        1.988     0.875     1.295     -0.367    3.252     1.647
range_ps              197.3     195.2     196.0     192.8     199.8     196.7
low_ps                -95.23    -94.17    -93.73    -92.71    -99.38    -97.39
high_ps               102.1     101.0     102.3     100.1     100.4     99.29
reg_margin_mv         154.4     154.4     64.46     64.19     285.3     285.3
split_lsb             0.0760    0.0588    0.260     0.283     -0.298    -0.299
fit_step_ps           13.17     13.01     13.08     12.85     13.33     13.13
lock_s                4.071     4.873     7.258     7.211     2.696     2.721
lock_f                4.056     5.043     14.56     11.59     1.311     1.858
line_ring_s_pct       -0.138    -0.151    -0.447    -0.480    -0.046    -0.123
line_ring_f_pct       -0.103    -0.146    -0.614    -0.530    -0.102    -0.128
bubbles               0         0         0         0         0         0
wall_s                2537      608       2382      618       2452      575
====================  ========  ========  ========  ========  ========  ========

The controls, rails and ring supplies agree within 0.3 mV. The transitions
behind the figures are listed below in ps.

==========  ========  ========  ========  ========  ========  ========
Bit         typ old   typ new   slow old  slow new  fast old  fast new
==========  ========  ========  ========  ========  ========  ========
q0          -88.65    -87.67    -87.19    -86.28    -92.72    -90.84
q6          -12.12    -11.30    -12.25    -9.29     -14.51    -14.51
q7          1.65      1.70      -0.26     -0.26     3.45      3.45
q8          15.48     14.50     15.60     15.67     12.65     12.66
q9          27.82     27.82     25.57     25.57     30.75     30.70
q14         95.54     94.51     95.74     93.66     93.75     92.74
==========  ========  ========  ========  ========  ========  ========

The middle transitions agree within 0.1 ps at the fast corner and within
1 ps at the typical corner. The end transitions of the new bench lie 1 to
2 ps further in at every corner, so its step error is 1.1 to 1.7 points
lower. A 1 ps move of one end changes the step error by 0.55 points.

The committed bench found q0 and q6 in cycles 5 to 14 of its fine run,
before the controls settle at the typical and slow corners. In the new slow
run a delay of -9.75 ps read 1 on q6 in cycle 20, while the controls were
still settling, and 0 in cycle 32, which fits the 3 ps that q6 moved there.
Settling does not account for q14, which both benches found with settled
controls, so that part of the difference is open. It is far inside the rows,
which are met at every corner and REF.

The new bench takes 553 to 640 s a run, four times less than before but
above the 6-minute aim. In the sign-off run of a clean clone, with every
core busy in its first ten minutes, its nine runs took 607 to 680 s. The two
search decks of each run take 80 to 135 s of it. The table gives the wall
time of every run.

======  ==========  ==========  ==========  ========================
Corner  236 MHz     240 MHz     244 MHz     Cycles, settled from
======  ==========  ==========  ==========  ========================
typ     599 s       608 s       599 s       39, cycle 14
slow    640 s       618 s       623 s       45, cycles 25 to 26
fast    617 s       575 s       553 s       35 to 38, cycles 7 to 9
======  ==========  ==========  ==========  ========================

The even and odd split over the nine runs is 0.04 to 0.14 LSB at the typical
corner, 0.20 to 0.28 LSB at slow and -0.29 to -0.31 LSB at fast.
