===============================
Ring node load above its budget
===============================

The standby budget allows each of the 36 ring nodes 80 fF, counted as the
charge that the ring draws from its rail per node and cycle divided by the
rail. It was measured on ring17 alone on an ideal rail as the mean supply
current over one period divided by 17 nodes, the rail and the ring
frequency. These are plain ngspice runs of the schematic cells at the
typical corner, outside any bench.

The measured node loads are listed below.

==============================================  ========  ==========  =======
Node loads                                      Rail      Cell delay  Node
==============================================  ========  ==========  =======
next cell, arbiter input copy, 5 fF (first cut) 0.690 V   122.2 ps    101 fF
next cell, tap buffer, 5 fF                     0.690 V   121.5 ps    109 fF
cell at 0.7 of its width, tap buffer, 5 fF      0.700 V   126.4 ps    84 fF
cell at 0.7 of its width, tap buffer, 5 fF      0.730 V   110.2 ps    84 fF
==============================================  ========  ==========  =======

The next cell's gate is 55 fF of the node. Its own drains, the tap buffer and
the wire make the rest, so 80 fF needs a cell near 0.6 of its present width.
A narrower cell needs a higher rail for the same delay. At the slow corner
(ss, 1.14 V, 120 C) the cell at 0.7 of its width reaches the fast cell's
107.8 ps (244 MHz) at 0.800 V against 0.776 V for the present cell, which
leaves 32 mV below the 0.832 V follower ceiling against the 50 mV of the
tdc_reg_margin row.

The cell is kept, and the rings stay near 109 fF a node, about 0.21 mW over
the standby budget at the typical corner by the budget's own rate of 7.3 uW
a fF. This is open. It needs either a follower with more headroom at the
slow corner, so that a narrower cell fits, or the 0.21 mW found elsewhere in
the standby budget.
