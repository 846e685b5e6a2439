DCO pair saturation and tail current
====================================

The bases of the npn13G2 pair sit on the opposite collectors, so each device
sees twice the single-ended swing as base-collector forward bias at its peak.
At 0.37 V of single-ended swing that is about 0.73 V, and the pair spends part
of every cycle in saturation.

Observation
-----------

With the tail enable switch in series (see the note on the DCO enable), the
typical-corner dco bench (schematic, private configuration with the current
divider cells) was run with the tail mirror at 210 and at 240 bias units.

The table below lists the two runs.

============  ========  ============  =============  ============
Mirror units  idd (mA)  Swing (mV)    f_high (GHz)   f_low (GHz)
============  ========  ============  =============  ============
210           3.94      284           8.299          7.008
240           5.25      378           8.131          6.972
============  ========  ============  =============  ============

The current rose by a third for a seventh more mirror width, because the
emitter node rides up with the swing and the mirror's drain voltage follows
it. The deeper saturation then lowered the top of the range by 168 MHz. The
tank frequency therefore depends on the tail current through the swing, which
also makes it sensitive to the bias and the supply.

Action
------

The mirror was kept at 210 units for the lighter saturation. A base drive
through a capacitive tap (about half the collector swing, bases held at vdd
through a resistor) would keep the pair out of saturation at the same tail
headroom. It was tried once at the fast corner in plain ngspice, where the
swing grew to 0.53 V at the same tail current, so the current would have to
come down with it. That change is not made.
