============================================
Divider misses its count at the slow corner
============================================

Attempt 1
---------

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

Attempt 2
---------

The second attempt tried DC coupling first and found that it does not fit at
1.14 V. It then kept the cmim coupling with each clock device serving as the
tail of its pair, sized the first stage apart from the later two, and changed
the reset hold so that it leaves no offset on the next stage's coupling
capacitors. Unless a figure names a signoff run, it comes from a plain ngspice
run of the chain on scratch copies at ss, 1.14 V, 120 C and 7.87 GHz, with
0.2 V peak per side through 50 ohm (schematic).

DC coupling fails on the first stage because the tank holds the clock gates
near the supply. The device that should be off still has about 0.9 V of gate
drive, while the data pair above it keeps its source near 0.4 V, so a tail
below the clock pair cannot lift their common node far enough to turn it off.
Both halves of each latch then conduct with a current ratio near two. A later
stage fed directly from a CML output needs the stage before it to swing about
0.4 V per side for the same reason, and the first stage reaches 0.3 V at
7.87 GHz. Wider data devices would raise their sources, but their load made
the later stage too slow even from an ideal square clock. The DC-coupled
trials are listed below.

====================================  ==============================  ==================================
Trial                                 Sizing                          Result
====================================  ==============================  ==================================
stage 1 on the tank, clock as tail    clock 1.5 to 4u, data 3 to 6u,  stalls at balance, or divides
                                      0.85 to 1.6 kohm                with 0.05 to 0.19 V per side
stage 1 on the tank, mirrored tail    tail 30 units, clock 8 to 12u,  stalls at balance, or runs free
                                      0.7 to 1.4 kohm                 at 2.3 to 2.6 GHz
stage 2 from stage 1, mirrored tail   tail 10 to 15 units, clock 2    0.01 to 0.13 V per side, stage 3
                                      to 8u, 1.4 to 2.7 kohm          runs free
stage 2 from a 0.45 V square clock    tail 12 units, clock 8u, data   0.16 V per side
                                      6u, 2.1 kohm
====================================  ==============================  ==================================

The chain that passes keeps the topology of attempt 1 with three changes.

- The first stage (cml_div2) has 20 um clock devices biased from a replica of
  a quarter of that width, fed from 5.3 kohm, with 6 um sense pairs, 4 um hold
  pairs, 1.1 kohm loads and 216 fF coupling. It swings 0.3 V per side at
  7.87 GHz from 0.2 V. With 16 um clock devices on a 3 um replica it started
  slowly at the fast-and-hot crossing and once settled into a wrong mode, so
  the clock bias was moved closer to threshold.
- The second and third stages share a smaller cell (cml_div2_small) with 4 um
  clock devices, 2 um sense pairs, 3 um hold pairs and 3.2 kohm loads. Their
  clock bias is a 16 um diode near threshold plus a 0.2 V offset set by a
  resistor ratio. A plain resistor-fed replica left the clock devices 0.29 V
  above threshold at the fast-and-hot crossing, where stage 2 lost its
  steering and swung 0.08 V per side. A version with 3 um sense pairs and 1.9
  to 2.1 kohm loads served stage 2 but let stage 3 run free at 2 to 3 GHz, at
  slow and at the fast-and-hot crossing.
- In reset a PMOS between the two nodes of every latch holds it near balance
  at its running common mode, and weak pulldowns give it the preset polarity.
  The next stage's coupling capacitors therefore hold no offset at release,
  as the note on the release transient describes.

The bench now loads DIV with the TDC entry cell and its 10 fF route, drives
the tank 0.2 V per side, which is under the least DCO swing of about 0.22 V
found at slow with this divider, and counts from 5 ns after release. The
signoff runs are listed below. Slow, fast and the crossings ran on scratch
copies through a private configuration, whose netlists match the project
schematics line for line. The typical corner was run again on the project
files through a private configuration of the same form, because the project
configuration does not yet list cml_div2_small.

==========  ==========  ==========  ==========  ==========  ======
Corner      ratio_low   ratio_high  idd_div_ma  idd_buf_ma  Wall s
==========  ==========  ==========  ==========  ==========  ======
typ         32          32          3.07        2.00        82
slow        32          32          2.20        1.60        96
fast        32          32          3.97        2.54        96
ss -20 C    32          32          2.29        1.55        107
ff 120 C    32          32          3.07        2.33        85
==========  ==========  ==========  ==========  ==========  ======

Plain runs of the project netlists divide correctly at 6.8 GHz at slow and at
8.6 GHz at fast, the ends of the DCO range, so the band search reads no
miscount there. The divider draws 3.07 mA at typical, 2 % over the 3 mA
planned. The heavier first stage lowers the DCO's highest frequency at slow
from 8.08 to 7.99 GHz and its least swing from 231 to 222 mV (DCO bench with
the whole divider, private configuration, schematic), which still covers
7.87 GHz.
