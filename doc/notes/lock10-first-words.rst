=================================================
Ten-cycle run: the first words read a moving zero
=================================================

Observation
-----------

The first lock10 run at the typical corner (``signoff sim``, schematic) set
DIV 2.5 steps (32.3 ps) late at the first word. At the TDC's pins DIV lagged
by 38.44 ps (2.98 steps) at that word and by 36.48 ps at the last DIV rise,
while the ten words read 1 3 3 3 3 3 3 5 3 5. A word of +1 stands for a lag
of 0 to 1 step and +5 for 2 to 3 steps, so the TDC's zero stood 2 to 3 steps
late at the first word and about one step late at the end, while the real
lag fell by 2 ps. The bench as first written took the error's sign from the
first word and stopped without a sign.

The slow and fast runs showed the same pattern. Their first words read +3
at 3.57 steps (slow) and +1 at 2.44 steps (fast).

Cause
-----

The first word comes at REF edge 8, about 34 ns in. The fast line fires
only on DIV, so its rail rises while the divider is held and comes back
with the follower's time constant of about 24 ns (note on the line supplies
at the start). The bench now prints the rails: at the first word VREG_F
stood 3.44 mV (typ), 3.63 mV (slow) and 3.22 mV (fast) above its preset and
VREG_S 0.69, 0.41 and 1.07 mV, and at the last REF edge both were within
1.1 mV. At
about 5 ps a mV of the fast offset chain, 3.6 mV moves the TDC's zero by
about 1.5 steps, which matches the words.

The lag at the first word also missed the alignment pass's target: by
+6.1 ps at typ, +13.7 ps at slow and -0.8 ps at fast. At typ the REF edge
landed within 0.7 ps of its prediction, and the tank period after the fine
trim of -55 codes was 8.9 fs longer than predicted, which accounts for
1.1 ps. The rest, about 5 ps or a sixth of the 30.9 ps by which the trim was
predicted to advance DIV, points to a fine bank that takes a few ns to
settle after a large code step. This was not measured separately, and the
slow case was not analysed.

Fix
---

The bench keeps the start of 2.5 steps and decides the sign from the DIV lag
measured at the TDC's pins, which must exceed one step, rather than from the
first word. The loop is then judged on what it does with its words: the
fine code and the tank period. The rail's recovery at the start stands in
the pending list as ``case-line-supply-idle``. A run that needs the first
word itself to be within a step of the pins must wait about 50 ns after the
divider's release, or release the divider earlier.
