DCO start kick
==============

Observation
-----------

A deck of the DCO with its divider load, at the fast corner, top tail code,
and a pulse source whose edges fall every 0.37 ns, stopped with "timestep too
small" in the tapped pair 11 ps and 14 ps after the start when the tank was
kicked as the loop decks kick it, by 0.4 V on each side. The first-cut core
had stopped the same way 17 ps after the same kick. The tuning bench, which
kicked by 0.1 V, stopped once the same way, 80 ps into the run at coarse code
0 and fine code 255, typical process at 1.14 V and -20 C.

Cause
-----

An ``.ic`` on the tank nodes is held during the operating point, where the
coil is a short. The kick therefore also sets the coil's current at t = 0, the
kick over the coil's 1.33 ohm: 0.3 A for 0.4 V and 75 mA for 0.1 V, against a
tail of a few mA. Through the tank's 13 ohm characteristic impedance that
current rings the tank by volts (or by about 1 V for the smaller kick), so the
pair is driven far into forward bias in the first picoseconds.

Fix
---

Both the tuning bench and the start deck (``bench/dco/dco_breakpoints.sp``)
kick the tank by 20 mV, which sets 15 mA in the coil and rings the tank near
its working swing. In the tuning bench's case that had failed, the swing
reached 307 mV within 0.5 ns and the frequency was within 0.3 MHz of its
final value 2 ns in. A kick on the pair's bases (vdd plus and minus 0.1 V)
also starts the tank without a step failure, but it took 3.5 ns to settle.

The start deck's signoff run at the fast corner, 20 ns each under the pulse
comb, gave the results below.

==============================  =========  ==========  ========  ====================
Case                            f (GHz)    Swing (mV)  Vbc (mV)  Run
==============================  =========  ==========  ========  ====================
Tail code 7, codes 32 and 128   7.860      634         859       20 ns
Tail code 2, codes 46 and 155   7.681      325         498       20 ns
Tail code 7, codes 0 and 0                                         stopped at 13.8 ns
==============================  =========  ==========  ========  ====================

The first case is the sequencer's start and the second the fast corner's
trim and preset, where the loop runs. The third holds the largest swing the
DCO can be given: its pair is forward biased by about 0.9 V and stopped with
"timestep too small" at an edge of the comb. The sequencer never holds the
top tail code at the band's top, so that case is kept as a listed miss. The
loop decks need the small kick as well.
