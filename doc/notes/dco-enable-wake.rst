DCO enable and the bias line
============================

The DCO tail is a mirror of 210 bias units (4 um by 1 um each), so its gate
holds about 8 pF.

First cut
---------

The enable switched the mirror gate: an NMOS passed vbn to the gate and a
second NMOS held the gate at ground while the DCO was off. At every wake the
discharged gate was connected to vbn, which the bias core feeds with 20 uA. A
plain ngspice run at the typical corner (schematic, en rising at 1 ns) showed
vbn falling from 0.408 V to 0.093 V and still at 0.334 V 78 ns later, with the
DCO drawing 1.67 mA against its settled 4.9 mA. Every block that mirrors vbn
would have lost its bias for the same time, and the wake sequence allows the
DCO about 8 reference cycles.

Fix
---

The mirror gate now stays on vbn, and the enable is a 200 um NMOS in series
with the tail, driven from ``en`` by an ``sg13g2_buf_2``. The same run with the
new core showed a vbn dip of 2 mV, 17 nA of supply current while disabled, and
full tank swing 25 ns after the enable edge. The switch is estimated to take
25 mV of the tail headroom at 6 mA, which the bench includes in its tail
figure.
