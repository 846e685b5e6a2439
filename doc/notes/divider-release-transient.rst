=====================================================
DIV periods are irregular for 10 ns after release
=====================================================

A plain ngspice run at the typical corner (7.7 GHz, 0.25 V peak, release at
1 ns) gives DIV rising edges at 1.92, 3.78 and 9.38 ns with preset 000, and at
1.91, 3.29 and 4.71 ns with preset 100. From about 10 ns on every period holds
exactly 32 input cycles, and only that part is counted by the divider bench.

Every stage couples its clock through cmim onto an rhigh bias with a time
constant near 3 ns. While ``rst_n`` is low the preset holds the first and
second stage outputs static and one-sided, so the next stage's coupling
capacitors charge to that offset, and after release the second and third
stages miss or add edges until it has decayed. The preset calibration and the
wake realignment use the first DIV edges, so this must go before relock can be
shown on transistors. The fix is to couple only the first stage, whose clock
comes from the tank at the supply, and to feed the later stages directly,
which depends on the stage sizes in the note on the slow corner.
