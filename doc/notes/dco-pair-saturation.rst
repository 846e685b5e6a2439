DCO pair saturation and tail current
====================================

The bases of the npn13G2 pair sit on the opposite collectors, so each device
sees twice the single-ended swing as base-collector forward bias at its peak.
At 0.34 V of single-ended swing that is about 0.68 V, and the pair spends part
of every cycle in saturation.

Observation
-----------

With the tail enable switch in series (see the note on the DCO enable), the
typical-corner dco bench (schematic, signoff with a private configuration that
adds the divider's second-stage cell) was run with the tail mirror at 210 and
at 240 bias units.

The table below lists the two runs.

============  ========  ==========  ============  ===========
Mirror units  idd (mA)  Swing (mV)  f_high (GHz)  f_low (GHz)
============  ========  ==========  ============  ===========
210           4.61      338         8.217         7.001
240           5.25      378         8.131         6.972
============  ========  ==========  ============  ===========

A seventh more tail current lowered the top of the range by 86 MHz, so the
tank frequency depends on the tail current through the swing and the depth of
saturation, which also makes it sensitive to the bias and the supply.

A 40 ns plain ngspice run at the typical corner, codes 0 and 0, showed the
state still moving after the bench's window: the supply current fell from
4.61 mA to 4.50 mA and the frequency rose from 8.216 GHz to 8.229 GHz between
5 ns and 40 ns, about 0.4 MHz a nanosecond. The bench reads every code in the
same window, so steps and gains are differences at equal settling, and the
absolute frequencies carry this drift. An earlier run read 3.94 mA and 8.299 GHz. It
simulated a netlist with a 180-unit tail, made from a trial of the loop's
time-step abort while the schematic said 210, and was discarded.

Action
------

The mirror was kept at 210 units for the lighter saturation. A base drive
through a capacitive tap (about half the collector swing, bases held at vdd
through a resistor) would keep the pair out of saturation at the same tail
headroom. It was tried once at the fast corner in plain ngspice, where the
swing grew to 0.53 V at the same tail current, so the current would have to
come down with it. That change is not made.
