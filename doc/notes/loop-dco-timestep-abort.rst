==========================================
Loop: DCO transient aborts at a breakpoint
==========================================

Every loop deck with the transistor DCO has aborted with "Timestep too small"
in one of the npn13G2 pair devices of ``dco_core`` (xq1 or xq2), always at a
breakpoint of the run: at 11.417 ns, the first write-port edge, in the whole
transistor deck and again in a deck with only the DCO as transistors; at
11.447 ns, the end of that edge, with ``itl4=40`` and with Gear integration;
and at 28.083 ns, a d_source event, once the write-port edges were moved into
the digital domain. The same deck with the write-port edges 50 ps later ran
through 14 ns. The abort therefore depends on where a breakpoint falls in the
tank cycle, and every REF edge and code update is a breakpoint in the loop.

In the loop deck the tank swings 0.99 V peak to peak on each side (the DCO
bench reports 0.75 V), so the cross-coupled pair is driven about 1 V into
base-collector forward bias every cycle, and the 0.4 V start kick sent tankp
from 1.69 V to -0.2 V in the first 25 ps. The fix belongs to the DCO core
(less swing at the pair or a pair that does not saturate) and has to be shown
in a run with breakpoints, such as the loop's alignment pass. Until then the
transistor loop cannot be run to the end.

A tail of fewer bias units was tried on the same alignment deck (real bias
core, stand-ins for the other blocks, typical corner, 14 ns). With the tail
switched in series by its enable, 210 units aborted at 11.417 ns as before,
while 180 units ran through the breakpoint. With the earlier gate-switched
tail, 180, 165 and 150 units ran through and 30 ohm in each base lead did not
help. A smaller tail also lowers the least swing at the slow corner, where the
divider already runs close to its limit, so the tail stays at 210 units and
the abort stands open against the whole-loop row. The fix that keeps both is a
base drive through a capacitive tap (the note on DCO pair saturation).
