=====================================
Loop: run time of the transistor deck
=====================================

The whole transistor loop holds 1011 MOS, 2 HBT, 59 resistors, 180
capacitors and 4 isolation diodes below the analog top. The run at 72 words
simulates 41 ns in the alignment pass and 339 ns in the lock pass.

A 15 ns probe with every block but the DCO as transistors (the DCO a
stand-in, replica preset) took 382 s while seven other ngspice runs shared
the machine: 7472 time points, 2.0 ps on average against the 2.4 ps limit,
3.5 Newton iterations a point and 12.6 ms of device load an iteration, about
12 us per device and iteration against the 7 us measured on a quiet machine.
That is 25.5 s per simulated ns, about 2.7 h for both passes, or about 70
minutes at the quiet-machine cost. Relaxing reltol from 1e-4 to 1e-3 gave
362 s for the same probe, because the steps already sit at their limit.

From this probe the run looked as if it would fit 90 minutes on a machine
that is not otherwise loaded. The levers are the simulated length and the step: 64 words instead
of 72 (now taken) saves 33 ns, a 2.6 ps limit (50 steps a DCO cycle) saves up to
8 %, and a start error of 2.5 steps instead of 3.5 shortens settling by about
ten words but leaves 0.5 step of margin on the start row.

The whole transistor deck of the committed design was then run alone on the
machine (typical corner, presets from the dco bench's sign-off run). Its
41 ns alignment pass had not finished after 28 minutes, which is more than
40 s per simulated ns and more than 4 hours for the whole run. The bench's
time limit is 30 minutes, so that CI stays within its own limit while the
row stays open. The levers above are not enough. The run needs fewer devices
at every time step (the 15 arbiters hold 270 of the 1011 MOS) or the
two-run scheme of a behavioural settling run and ten transistor cycles.

Whole loop with the loop options
--------------------------------

With the DCO of the capacitive tap, tap buffers on the TDC's lines and ring
nodes, ``.option klu xtrtol=7 reltol=1e-3`` and a 50-word lock pass, the
whole transistor deck holds 1223 MOS, 2 HBT, 84 resistors, 237 capacitors
and 4 isolation diodes. Three whole runs at the typical corner, each while
three to six other ngspice runs shared the eight cores, took 13.9 to 14.5 s
per simulated ns in the lock pass (250.9 ns, 3490 to 3649 s) and 236 to
344 s for the 44.7 ns alignment pass, 3756 to 3993 s in all. The fourth, in
the sign-off run of a clean clone, took 4001 s (285 s and 3716 s, 14.81 s
per ns). That fits the bench's 75 minutes with 8 to 12 minutes to spare, and
it is 3 to 7 minutes over the plan's 60-minute budget.
