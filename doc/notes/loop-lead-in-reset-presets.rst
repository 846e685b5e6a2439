==========================================
Loop: presets from reset, a first trial
==========================================

The loop benches spend 34 to 42 ns before their first word: the reset
synchroniser, four or five register writes through the logic's write port and
the sequencer's four-edge hold. A trial shortened that lead-in to about 13 ns.
The bench compiled its own wrapper of the logic in each run folder, with the
presets, gains and gear given as parameters that became the registers' reset
values. Reset was released at 0.25 ns, the hold was cut to three edges and
the first word came at REF edge 3. The product's reset values did not change.

The trial was run once at the typical corner (schematic), with four other
ngspice runs sharing the machine, and it failed. The results are given
below.

==============  ===================  ==========================  =========================
Bench           Lock pass            Figures                     Rows
==============  ===================  ==========================  =========================
loop_phase      221.7 ns, 3082 s     first word +3, error 2 LSB, lock_typical, start and
                (13.9 s per ns)      settled by word 19,         agree_phase_step missed
                                     agreement 37.0 %
settle          221.7 ns, 736 s      first word +3, error 2 LSB  lock_settle and
                                                                 lock_settle_start missed
==============  ===================  ==========================  =========================

The first word read +3 for a programmed lag of 4.5 steps. It came about 9 ns
after the divider's release, and settle printed the fast line's rail 8.6 mV
and the slow line's 1.9 mV above the replica's preset levels at that word.
At about 5 ps a mV, their difference of 6.7 mV moves the TDC's zero by about
2.6 steps, close to the 3 steps that the first word missed. The fast line
fires only on DIV, so its rail is still recovering from the idle time before
the release (note on the line supply at the start). The start row then read 1 LSB
and the loop's settling was not the model's (peak word 3 against 9), so the
agreement figure rose to 37 %.

The trial was not committed. The shorter lead-in needs the line rails settled
before the first word. A replica and line pass of its own, whose node voltages
seed the lock deck, is the next trial.
