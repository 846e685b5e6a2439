.. ============================================================================
.. datasheet.rst      Imatra-Lock first-cut datasheet
.. ============================================================================

=======================
Imatra-Lock datasheet
=======================

1 Design
========

Imatra-Lock is a 7.7 GHz all-digital PLL on IHP SG13G2 for 1.2 V +-5 % and
-20 to 120 C. An LC DCO runs at 32 times the 236 to 244 MHz reference, and a
Vernier TDC compares REF with the divided DCO once every reference cycle. The
supplies of the TDC's two delay lines come from a replica loop in which a
17-cell and a 19-cell ring of the same line cell lock to REF on alternate
cycles through one PFD and charge pump. A locked ring of N cells has a cell
delay of Tref/2N, so the step Tref/34 - Tref/38 = Tref/323 follows the
reference across process, voltage and temperature. The logic decodes the
TDC's thermometer into an odd mid-rise word, adds two words and updates a PI
filter at REF/2 that drives the DCO's fine bank.

Every figure in this datasheet is from a transistor-level schematic run in
ngspice 45 on the kit's models, with the kit's junction areas and estimated
wire loads (``cparasitic``), unless it says otherwise. Nothing is drawn or
extracted yet, and no figure comes from the phase-domain model, which is not
built yet.

2 Blocks
========

The blocks of the first cut and their leaf cells are listed below with their
typical-corner current from the block benches.

============  ==========================================  ==========================  ===========
Block         Leaf cells                                  Topology                    Current
============  ==========================================  ==========================  ===========
DCO           coil_pi, dco_core, dco_bank_coarse,         npn13G2 pair, switched      3.9 mA
              dco_bank_fine                               NMOS tail, 6-bit coarse
                                                          and 8-bit divided fine
                                                          cmim banks
Divider       cml_div2, cml_div2_small, cml2cmos,         CML /2 (first stage of its  3.1 mA
              cmos_div4                                   own size), two smaller CML
                                                          /2, CML to CMOS, TSPC /4
Output        cml_buf                                     two-stage CML from the      2.0 mA
                                                          first divider stage
TDC           tdc_cell, tdc_entry, tdc_arbiter,           two 14-stage inverter       see text
              tdc_arbiter_fall, tdc_load, tdc_rail        lines, offset chains of 10
                                                          and 12 cells, 15
                                                          first-arrival arbiters
Replica       replica_ring17, replica_ring19, ring_ls,    rings of the line cell,     see text
              rep_pfd, rep_cp, rep_filter, rep_follower   PFD of kit flip-flops,
                                                          switched CP, split iNMOS
                                                          followers
Bias          bias_core                                   beta multiplier with rsil,  0.05 mA
                                                          start-up, 20 uA units
============  ==========================================  ==========================  ===========

The TDC's arbiters draw 0.19 mA from vdd at typical with ideal line rails,
and the rings draw 0.29 mA (ring17) and 0.34 mA (ring19) from their
followers. The line rails' own current and the rest of the replica have not
been measured yet, and the power bench is not built yet.

The logic is described in its own document (Imatra-Lock lock logic). Each
design failure met on the way is kept in a short note under ``doc/notes``
with its cause and fix.

3 Results
=========

The figures below come from the sign-off benches, each run by
``signoff sim signoff/imatra.toml BENCH --corner CORNER`` on this machine. A
row that is not met stands in ``signoff/pending`` with its reason.

Every figure in the table was printed by the block benches of the first run
of ``signoff run signoff/imatra.toml`` on a clean clone (schematic, kit
models of the corner), which was stopped before its loop bench and fault
check had finished. TDC figures are the worst of the three REF frequencies at
that corner. At the slow corner only the 240 MHz run gave figures: at 236
and 244 MHz the bench stopped because the last arbiter's output went back
near +80 ps, so every TDC row is open there even where the 240 MHz figure
meets its limit.

==================  =================  ==========  ==========  ==========  =========
Row                 Limit              typ         slow        fast        State
==================  =================  ==========  ==========  ==========  =========
dco_low             at most 7.49 GHz   7.001       6.649       7.217       met
dco_high            at least 7.87 GHz  8.217       7.981       8.303       met
dco_overlap         at least 30 %      62.7        63.0        64.8        met
div_ratio_low       exactly 32         32          32          32          met
div_ratio_high      exactly 32         32          32          32          met
tdc_step            +-10 %             8.08        3.55        12.29       open
tdc_range           at least 150 ps    205.7       200.4       213.7       open
tdc_reach_early     at most -75 ps     -109.1      -109.9      -110.8      open
tdc_reach_late      at least 75 ps     96.6        90.5        102.9       open
tdc_reg_margin      at least 50 mV     153.6       68.0        284.5       open
logic_reset         0 unknown          0           n/a         n/a         met
lock_typical        at most 1 LSB      not run     n/a         n/a         open
==================  =================  ==========  ==========  ==========  =========

The DCO bench also prints the figures below, which the model and the loop
take as inputs. Kdco is the fine gain about mid code at the coarse code
nearest 7.68 GHz.

===================  ==========  ==========  ==========
Figure               typ         slow        fast
===================  ==========  ==========  ==========
kdco_khz             205.9       252.6       182.4
coarse step, high    22.4 MHz    25.3 MHz    20.4 MHz
coarse step, low     15.6 MHz    16.0 MHz    13.3 MHz
least swing          338 mV      209 mV      449 mV
DCO current          4.6 mA      3.6 mA      6.2 mA
preset codes         25, 98      11, 128     33, 110
===================  ==========  ==========  ==========

The divider draws 3.05 mA at typical (2.19 at slow, 3.95 at fast) and the
output buffer 1.99 mA (1.60, 2.54). The whole transistor loop has not yet
locked. Its deck holds 1011 MOS, 2 HBT, 59 resistors, 180 capacitors and 4
isolation diodes, and the run has stopped with "timestep too small" in the
DCO pair at a breakpoint of the alignment pass, 11.4 ns in. Every row that
is not met, and every part not yet built, stands in ``signoff/pending``.

4 Tuning curves
===============

The dco bench runs each corner at both ends of the band, at both ends of
the fine range near both ends of the coarse range, and at three fine codes
about mid code near 7.68 GHz.

The figure below shows the tuning curves at the typical corner from
``make tuning`` (schematic, eight coarse codes at both ends of the fine
range, about 40 minutes while other runs shared the machine). Both ends of
the coarse range agree with the dco bench of the same run to the digit.

.. image:: plots/dco_tuning_typical.png

At the typical corner the band runs from 7.001 to 8.217 GHz. The fine range
spans 45 to 60 MHz against coarse steps of 15.6 to 22.4 MHz, so every coarse
code overlaps its neighbour by more than half of its fine range.

5 Run cost
==========

One device-step costs about 21 us on this machine: a ring of 251 kit
inverters (502 PSP devices) ran 790 time steps of 2.6 ps in 10.2 s, alone on
the machine, with 3 Newton iterations a step, that is 7 us per device and
iteration. With seven other ngspice runs sharing the machine the same
quantity rose to 12 us per device and iteration (loop probe, 15 ns).

The wall time of one run of each bench is listed below.

=================  =====================  ===========================================
Bench              Wall time of one run   Conditions
=================  =====================  ===========================================
dco                about 7 min            one corner, ten codes, two other runs sharing
divider            82 to 107 s            one corner, both frequencies
tdc                949 s                  typ, 240 MHz, two ring searches and two
                                          conversion runs, other runs sharing
tdc (CI run)       1433 s                 the same at typ, 240 MHz, with eight other
                                          runs sharing
logic              under 1 s              Icarus reset test
loop_phase         795 s to the abort     alignment pass to 11.4 ns, others sharing
loop_phase         over 28 min            alignment pass (41 ns) not finished, alone
d_cosim smoke      30 to 38 s             160 ns, 108 MOS
=================  =====================  ===========================================

The loop deck without the DCO ran at about 25 s per simulated ns with seven
other runs sharing the machine (a 15 ns probe with every block but the DCO as
transistors, 2.0 ps mean step, 3.5 Newton iterations a point). The whole
transistor deck is slower. Its 41 ns alignment pass ran more than 28 minutes
with the machine otherwise idle, so the whole run of about 340 ns needs more
than 4 hours, and the bench keeps a 30-minute limit so that CI stays within
its time. The CPU table of the plan is corrected by
these figures: the tdc bench costs about 2.2 CPU hours for its nine runs
against 1.8 planned, and the loop is the longest pole by a wide margin.

6 Plots
=======

The tuning curves are in section 4. The lock transient of the whole
transistor loop (``doc/plots/lock_typical.png``) is drawn by ``make lock``
from a loop_phase run. It is not in the repository yet, because no
transistor run has reached lock.
