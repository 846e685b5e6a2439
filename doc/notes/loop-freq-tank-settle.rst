===================================================
Loop: tank timing read the bank before it settled
===================================================

Observation
-----------

The first tank timing pass of the frequency-step bench moved the bank codes
once a REF cycle during the preset hold and timed 24 tank periods from
0.5 ns after each code pair reached the bank. With every block as
transistors at the typical corner it gave a fine gain of 199 kHz a code from
fine 62 to 126, 351 kHz a code from 126 to 158 and 15 kHz a code from 158 to
222, where the dco bench finds about 250 kHz a code throughout. The codes
were timed in the order 126, 62, 222, 158.

Cause
-----

Each bank bit's switch nodes are biased through rhigh from the inverted bit
and settle with a time constant near 1 ns at the typical corner (see the
notes on the DCO bank switch bias and the tuning bench). A window from 0.5 to
3.6 ns after the code reached the bank still holds on average about a fifth
of the step from the code before, so every point leaned towards its
predecessor. The
jump from 62 to 222, which switches the two largest fine bits, came out
almost at the frequency of 158.

Fix
---

Each code pair is now held for two REF cycles and timed over 24 periods from
4 ns after it reaches the bank, where about 2 % of the step is left at the
start of the window and 0.6 % on average. The
pass grows from 47 ns to 71 ns of the clock path alone. The stand-in DCO has
no bank bias and was not affected.
