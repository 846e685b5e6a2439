TDC arbiter trip point moved by the input PMOS
==============================================

With the arbiters on vdd, the input PMOS of each arbiter (W 2 um, L 0.13 um)
sees 0.4 to 0.63 V of gate drive while its tap is high, so it conducts and
fights the input NMOS. The rising-tap arbiters then switched only near the
top of the tap swing, where the slower edge of the slow line arrives
relatively later. Their thresholds moved by about one step against the
falling-tap arbiters, and the words showed bubbles (111010000000000 at
-50 ps, slow corner; 111110100000000 at -12 ps, fast corner) in the same
single-conversion runs as the rail note.

The input PMOS of the rising-tap arbiter is now W 0.5 um, L 0.5 um. It still
resets its node with the full supply once the tap is low, but it no longer
moves the trip point, which now sits on the input NMOS threshold. The same
weak device in the falling-tap arbiter made that arbiter too slow to
regenerate (see the note on the arbiter hold latch), so the falling-tap
arbiter keeps W 2 um, L 0.13 um.
