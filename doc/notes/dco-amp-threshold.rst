DCO swing detector thresholds and speed
=======================================

The detector (``dco_amp``) rectifies both tank nodes in two NMOS followers
onto a small hold capacitor and compares half of that peak with taps on a
string below two identical followers whose gates sit at vdd. Each comparator
is a PMOS pair into an NMOS mirror, followed by a common-source stage and a
NOR with the inverted enable. The figures below come from runs of the detector
alone (schematic netlist, sine drive through 50 ohm) unless a tank run is
named.

First cut
---------

The first detector drew a fixed current from a vbn mirror through a resistor
in each branch, so the thresholds were that current times a resistance. The
drop across the reference string came out at 186 mV at the typical corner,
145 mV at slow and 222 mV at fast, so the thresholds moved by -22 % and +19 %.
Both strings now run from their follower to vss, so every tap is a fixed
fraction of the reference follower's source, and the threshold is that
fraction of a voltage that moves by less than 10 % over the corners.

A single comparator stage into an inverter tripped at 0.25 V and 0.36 V of
sine instead of 0.12 V and 0.25 V. Its gain was near 20 and its output rests
at the mirror's gate voltage, well below the inverter's threshold, so it
needed 30 mV of overdrive. The common-source second stage, sized to the
mirror's current density, removed the offset.

Speed
-----

With 5 uA in each comparator, a step of the sine from 0.28 V to 0.22 V took
7.2 ns to bring ``amp_ok`` down, and 4.7 ns with 10 uA and larger devices. The
input pair's common source followed the falling peak and kicked the tap by
5 mV, which then recovered through the string over several nanoseconds, so
the comparator saw less overdrive than the swing gave it. A 120 fF capacitor
on each tap (the taps carry no signal) brought the fall to 3.3 ns and the rise
to 2.6 ns.

Waveform
--------

The thresholds were first set on a sine. On the tank, whose common mode
carries a second harmonic, a swing of 0.232 V (half the peak-to-peak of one
node) already read above a threshold set for 0.25 V of sine, and the tail
search kept a code below target. The ``amp_ok`` tap was moved from 0.578 to
0.585 of the reference follower's source, which sets it near 0.25 V of tank
swing. On a sine, ``bench/dco/dco_amp_threshold.sp`` (5 mV steps, each read
7.5 ns after the start) found the thresholds below.

======  ==================  =================
Corner  amp_osc (mV, sine)  amp_ok (mV, sine)
======  ==================  =================
typ     122.5               272.5
slow    127.5               272.5
fast    122.5               292.5
======  ==================  =================

The tuning bench brackets ``amp_ok`` on the tank itself, between the swing of
the kept code and that of the code below it, at mid codes.

Search dwell
------------

With a dwell of 6 ns a code in the tuning bench's tail search, ``amp_ok`` fell
0.5 ns after the step from code 3 to code 2 at the typical corner. The fall
belonged to code 3, whose swing was below target, but the search read it as
the answer to code 2 and kept code 3. The bench now dwells 7 ns a code. The
sequencer must wait at least this long, plus the tank's own settling, before
it samples ``amp_ok`` after a step.

Wake
----

Every branch of the first detector was switched off with ``en``. In a plain
ngspice run of the DCO at the typical corner (tail code 3, codes 27 and 126,
no kick, ``en`` rising at 2 ns), both outputs went high 0.2 ns after the
enable, with 18 mV of tank swing. The 120 fF tap capacitors had discharged
while the detector was off and charged again through the string, so ``tok``
was still at 0.10 V 2 ns after the enable and 0.38 V after 23 ns. The second
stages' outputs also started low, which the NOR read as a swing above the
threshold.

The reference followers now have no switch, so the string and its taps stay
settled through standby for 6 uA (7 uW), and a small PMOS holds each second
stage's output high while ``en`` is low. In the same run both outputs stayed
low until 8.5 ns after the enable, when the tank had been at its full swing
for about 3 ns, and the comparators' own start then lifted ``tok`` by 17 mV
for about 10 ns, which delays the report but cannot raise it early.
