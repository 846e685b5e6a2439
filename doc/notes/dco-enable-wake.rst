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

Trimmed tail
------------

The tail is now split into a base group and three trim groups, each with its
own series switch. The base group's switch is still driven from ``en`` by an
``sg13g2_buf_2``, and each trim group's by an ``sg13g2_and2_1`` of ``en`` and
its bit, so ``en`` low opens every group. The mirror gate stays on vbn through
its 91 kohm and 30 pF filter and is never switched, so a wake draws no charge
from vbn.

Switching a group does kick the filtered gate, because the group's mirror
drops from saturation into deep triode when its switch opens. With a 10 pF
filter the tail search (codes 7 down to 2 in 7 ns steps) pulled the gate down
by 21 mV, and the tail at code 3 came out 7 % below its settled current. The
filter capacitor was raised to 30 pF, which divides the kick by three.

A plain ngspice run of the reworked DCO (typical corner, tail code 3, codes
27 and 126, divider running throughout, ``en`` rising at 2 ns, no kick)
showed 5.9 uA drawn while disabled (the swing detector's reference string),
full swing about 3 ns after the enable, and ``amp_ok`` high 7.3 ns after it.
The same kick acts at every wake: 30 to 40 ns after the enable the filtered
gate stood 12 mV above its value before it. The filter holds that error for
its time constant of about 3.7 us (a 43 kHz pole with the mirror gates, from
an AC run at code 3). By the search's own measure (about 0.35 % of tail
current a millivolt) it is about 4 % more current, or about 2 MHz through the
pushing, so the loop sees a frequency step at every wake on top of the
relock case. This is not fixed. Capacitors from each group's inverted switch
drive onto the gate, sized to the group, would cancel most of the kick.
