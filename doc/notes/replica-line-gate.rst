=====================================
Line follower gate rode on its output
=====================================

The first split follower fed the line follower's gate from the control through
200 kohm alone, to keep the line follower's 16 pF gate off the loop filter. A
source follower that drives a large output capacitor shows a negative input
resistance near its output pole, and at the line's 200 pF that pole sits near
the 3 MHz crossover, so the gate cannot hang on the control directly. With only
the resistor, however, the gate floated with the source. In the tdc bench
(typical, 240 MHz, schematic) the slow line gate sagged 8.4 mV and the fast one
11.1 mV within 60 ns of the start, and both line supplies sat 9 and 12 mV below
their rings, recovering with a time constant of several microseconds.

Each line gate now has 58 pF to ground behind 100 kohm. The capacitor holds the
gate, so the line follower regulates with its full transconductance, and the
resistor still keeps the gate branch at under a tenth of the 8 kohm filter
resistor's admittance. In the same bench the lines then sat 1.9 mV (typical)
and 0.6 to 0.9 mV (slow corner) below their rings.

The same run measured the line cells at 0.93 of a ring cell's current, so the
line followers were narrowed from 100 um to 93 um of width for each cell they
feed. A later wake from standby still moves the line gates: the step in line
current when the TDC is enabled couples about a fifth of the line follower's
gate-source change into its gate, and that offset decays over about 7 us.
