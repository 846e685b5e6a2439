DCO tuning bench settling
=========================

Observation
-----------

The first version of the reworked tuning bench raised every bank bit from 0
at 100 ps through 500 ohm, as the first cut did, and read the frequency from
2.5 ns to 5.9 ns. At the slow corner the three runs at coarse code 63 still
moved by 8 to 10 MHz between the first and the last ten cycles of that
window, and the run at fine code 255 by -5.6 MHz. The typical and fast
corners moved by less than 3 MHz.

Cause
-----

Each bank bit's switch nodes are biased from the inverted bit through rhigh
and must fall from vdd before the switch conducts. The time constant is near
1 ns at the typical corner and longer at the slow corner, where rhigh is at
its high end, so the largest bits were still turning on in the window.

Fix
---

The codes are now held from the operating point, each through its 500 ohm
driver, so the banks start settled and only the tank's start is left in the
first 2 ns. The bench prints the largest change of frequency across a window
(``drift_mhz``), which is now below 1.4 MHz at every corner. The tail trim,
which the search changes during the run, keeps its real edges.
