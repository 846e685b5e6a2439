DCO bank switch bias
====================

Each bank cell biases its two switch nodes from the inverted code bit through
rhigh. The nodes sit at vdd while the cell is off and must fall to ground
before the switch conducts, so the first inverter of every bit charges the
switch nodes of all of that bit's units.

First cut
---------

The first inverter was an ``sg13g2_inv_1`` for every bit. For the 128-unit fine
bit this gave a time constant near 4 ns on about 3.6 pF, and the cell was still
turning on when the frequency window opened at 6 ns. The typical-corner dco
bench (schematic) read 7.6946, 7.7101 and 7.7071 GHz at fine codes 112, 128 and
144 on coarse code 32, so the fine gain came out negative, and the fine span at
coarse code 0 was 31 MHz against about 60 MHz with the codes held from the
operating point.

Second cut
----------

A pull-down NMOS on one switch node, gated by the switch drive, was added to
turn the cells on quickly. It formed a loop: the first inverter drives the
rhigh into the pulled-down node and also the second inverter, whose output
gates the pull-down. At the typical corner the operating point settled on the
middle of that loop for the 128-unit fine bit (inverter outputs at 0.60 V and
0.65 V with the bit low), the transient never left it, and the bench drew
1 mA more supply current whenever fine bit 7 was off.

Fix
---

The pull-downs were removed and the first inverter of each bit is sized for
its load instead: ``inv_1`` on the small bits up to ``inv_8`` on coarse bit 5
and fine bit 7, for a time constant near 1 ns on every bit. The inverter output
now depends on the code bit alone, so the operating point is unique.
