============================================
Divider misses its count at the slow corner
============================================

The divider bench at the slow corner (``signoff sim signoff/imatra.toml divider
--corner slow``, schematic) counts 17 and 16 input cycles per DIV period at
7.49 and 7.87 GHz against exactly 32. The slow-and-cold crossing (ss, 1.14 V,
-20 C, private configuration, run before the bench's 50 ohm source and
receiver resistors were corrected) counts 32 once at 7.49 GHz and 42 at
7.87 GHz.
Typical, fast and the fast-and-hot crossing at 1.14 V count 32 at both ends.

At ss and 1.14 V the 0.13 um NMOS needs about 0.7 V of gate drive for 0.2 mA in
4 um, and its gm/I falls to about 7 per volt. The first cut stacked a mirrored
tail of L 1 um, the clock pair and the data pair under resistor loads. The tail
needs about 0.2 V to saturate and was left with 0.1 V, so it gave about 60 % of
its current and the latch gain fell below one. The present cell drops the
separate tail. Each clock device is the tail, biased through rhigh resistors
from a replica fed by two mirrored units, with the clock coupled through cmim.
That works at typical and fast, but at slow no single sizing serves all three
identical stages. A narrow latch pair lets the first stage follow 7.87 GHz,
while the later stages then lack static latch gain and self-oscillate near
2 GHz. A wide latch pair gives the later stages their gain but limits the first
stage to about 5.5 GHz.

The sizings tried on the three-stage chain at ss, 1.14 V, 120 C, 7.87 GHz and
0.25 V peak per side are listed below (plain ngspice runs, schematic).

========================  ==========================  =======================
Latch                     Clock, data, latch W        Result
========================  ==========================  =======================
mirrored tail, 1 kohm     4u, 3u, 2u, tail m 20       no stage divides
mirrored tail, 1.5 kohm   4u, 4u, 4u, tail m 25       no stage divides
clock as tail, 1.5 kohm   6u, 6u, 6u, 40 uA replica   first stage divides by 3
clock as tail, 1.1 kohm   5u, 4u, 6u, 100 uA replica  first stage only
clock as tail, 1.5 kohm   4u, 4u, 8u, 60 uA replica   second and third only
resistor tail, 1 kohm     5u, 4u, 4u, 40 uA replica   no stage divides
========================  ==========================  =======================

The first stage needs more current than the later two while every stage keeps
static latch gain. Three identical instances of one cell cannot give that, so
the proposed fix is a first-stage size of its own within the 3 mA budget.
