TDC arbiter hold latch held its old state
=========================================

The falling-tap arbiter first drove the 1.2 V hold latch directly from its
two decision nodes, through the gates of the latch's set and clear NMOS.
With a weak input PMOS (W 0.5 um, L 0.5 um) the winning node rose slowly,
and the gate load of the latch differed with its held state. At the slow
corner (ss, 1.14 V, 120 C) arbiters 6 and 8 kept a 1 across a lag ramp run
up and then down between -45 ps and +20 ps in 2.5 ps steps. Arbiter 8 still
read 1 at -30 ps, more than 40 ps past its threshold. A stronger
cross-coupled NMOS (W 2 um, L 0.25 um) alone did not change this.

Both arbiter types now buffer the decision nodes with an inverter pair and
set a static six-transistor latch from the buffered, full-swing signals.
The up and down ramps then agree within one ramp step at the slow and
typical corners. With the weak input PMOS kept in the falling-tap arbiter,
its thresholds sat 16 ps (tt) to 26 ps (slow) early against the
rising-tap ones, so the falling-tap arbiter returned to a W 2 um, L 0.13 um
input PMOS.
