=====================================
DCO transient abort in the whole loop
=====================================

Every loop deck with the transistor DCO stopped with "Timestep too small" in
one of the npn13G2 pair devices of ``dco_core``, at a breakpoint of the run
(a write-port edge near 11.42 ns in the alignment pass). The DCO bench, which
has few breakpoints, never showed it. In the loop deck the tank swung about
1 V peak to peak on each side, so each device of the cross-coupled pair was
driven deep into base-collector forward bias once a cycle, and a breakpoint
that falls in that part of the cycle left the solver without a step.

The same alignment deck (real bias core, stand-ins for the other blocks) was
run with the tail at 210, 180, 165 and 150 bias units and with 30 ohm in each
base lead. The base resistors did not help. Every reduced tail ran through
the breakpoint. The tail is now 180 units (3.6 mA at the typical corner),
the largest that ran through, which keeps the most swing for the divider at
the slow corner.
