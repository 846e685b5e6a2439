DCO pair saturation and tail current
====================================

First cut
---------

The bases of the npn13G2 pair sat on the opposite collectors, so each device
saw twice the single-ended swing as base-collector forward bias at its peak.
At 0.34 V of single-ended swing that is about 0.68 V, and the pair spent part
of every cycle in saturation.

The typical-corner dco bench (schematic, signoff with a private configuration
that adds the divider's second-stage cell) was run with the tail mirror at 210
and at 240 bias units. The table below lists the two runs.

============  ========  ==========  ============  ===========
Mirror units  idd (mA)  Swing (mV)  f_high (GHz)  f_low (GHz)
============  ========  ==========  ============  ===========
210           4.61      338         8.217         7.001
240           5.25      378         8.131         6.972
============  ========  ==========  ============  ===========

A seventh more tail current lowered the top of the range by 86 MHz, so the
tank frequency followed the tail current through the swing and the depth of
saturation, which also made it sensitive to the bias and the supply. A 40 ns
run showed the state still moving after the bench's window, about 0.4 MHz a
nanosecond.

Rework
------

Each base is now driven through a capacitive tap from the opposite collector:
216 fF of cmim in series and 165 fF from the base to vss. With the device's
own input capacitance the base swings 0.51 of the collector swing (typical
corner, mid codes). The bases are held at vdd through 2.1 kohm of rppd, so at
DC the base-collector junction sits at zero and at a swing A its forward bias
peaks near 1.52 A. The fixed tank cmim went from 16.35 um to 14.3 um a side
to make room for the tap's capacitance.

The tail is a base group of 90 bias units and three trim groups of 30, 60 and
120 units (``t0`` to ``t2``). Each group has its own series switch, the base
group's driven from ``en`` and each trim group's from ``en`` and its bit, so
the mirror gate never leaves its filter. The filter is 91 kohm of rhigh and
30 pF of cmim, a pole of 58 kHz on the capacitor alone. At the top code the DCO
draws 6.1 mA at the typical corner. The sequencer sets the code from the swing
detector (``dco_amp``): it starts at code 7 and steps down while ``amp_ok``
stays high, and keeps the lowest code that reads high.

Results
-------

The table below gives the dco bench's figures at the chosen tail code from
its signoff run at the three corners (schematic, the search at coarse 32 and
fine 128), and from two runs at crossings of the specification's ranges. The
swing is half the peak-to-peak of one tank node, the forward base-collector
voltage is the largest over each reading window, and the tail figure is the
lowest voltage on the base group's mirror drain.

======================  =====  =====  =====  ==================  ===========
Figure                  typ    slow   fast   typ, 1.14 V, -20 C  slow, -20 C
======================  =====  =====  =====  ==================  ===========
Tail code               3      6      2      3                   4
Tail current (mA)       3.34   4.21   3.62   3.18                2.99
Swing at the trim (mV)  253    270    313    248                 208
Vbc at the trim (mV)    384    390    481    379                 315
Swing at band top (mV)  368    386    456    364                 309
Vbc at band top (mV)    555    558    690    550                 464
Least swing (mV)        223    211    295    218                 172
Tail (mV)               338    313    374    251                 239
Pushing (MHz/mA)        14.8   9.3    12.9   15.9                15.1
f_low (GHz)             6.967  6.634  7.351  6.976               6.650
f_high (GHz)            8.388  8.026  8.794  8.397               8.056
======================  =====  =====  =====  ==================  ===========

At the trim the junction stays below 0.4 V forward at every point but the
fast corner. The frequency now rises slightly with the tail current, by
9 to 16 MHz/mA between adjacent codes, against -94 MHz/mA in the first cut.

Open points
-----------

Three bits cannot hold the swing close to the target over the corners,
because the bias unit's current moves from 15 uA (slow) to 26 uA (fast) and
the needed tail current with it. The kept code lies up to one step above the
target, and one step is worth about 0.1 V of swing at the fast corner, where
the trim lands at 313 mV and 481 mV of forward bias. A fourth trim bit or a
tap nearer 0.4 would close this.

The swing also grows by about half from mid band to the band's top, because
the coil's parallel resistance rises with frequency and the banks lose less
with their switches off. At coarse and fine code 0 the junction reaches
0.46 V to 0.69 V of forward bias. The loop does not run there, but the band
search visits it.

The detector's threshold moves with temperature. At the slow corner and
-20 C it kept a code at 208 mV of swing, and the least swing over the band
fell to 172 mV, still above the divider bench's 160 mV drive. The pushing is
at or just above the plan's 15 MHz/mA at 1.14 V and -20 C.
