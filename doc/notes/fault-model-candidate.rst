==========================================================
Planted model fault: an oversized base tap is not caught
==========================================================

Observation
-----------

The second circuit fault must move a row of the model, and the plan aims it
at the slow-only jitter row. A first candidate drew the series cmim of the
DCO's capacitive base tap (C8 and C9 of ``dco_core``) at 40 um a side
instead of 12 um, so the tap ratio rises from 0.51 towards 0.9 and the pair
should saturate again. A model bench run at the slow corner on a patched
copy of the project (schematic) gave the figures below against the sign-off
run of the unpatched design.

=========================  ==========  ==========
Figure at slow             design      40 um tap
=========================  ==========  ==========
tail trim code             6           5
tail pushing               9.3 MHz/mA  1.6 MHz/mA
L(1 MHz), all sources      -108.8 dBc  -110.9 dBc
jitter (model)             0.547 ps    0.559 ps
bandwidth (model)          10.32 MHz   8.74 MHz
=========================  ==========  ==========

Cause
-----

The amplitude detector trims the tail down until the swing is back at its
0.25 V target, so the larger tap costs tail current and not swing, and the
pair does not saturate at the trimmed code. The model's jitter at slow is
set by the TDC quantisation in lock (0.53 ps in the design and 0.48 ps in the
patched copy with every noise source off),
and the DCO's own noise changes it by hundredths of a picosecond.

Fix
---

None yet. The planted fault stays in the pending list. A slip that the
jitter row can catch must lift the in-band noise by about 10 dB or the
loop's limit cycle, for example a tail mirror filter left out, which puts
the bias noise on the tail through the pushing, and must first be run
through the model bench at slow.
