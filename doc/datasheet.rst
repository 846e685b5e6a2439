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
TDC           tdc_cell, tdc_entry, tdc_arbiter,           two 14-stage inverter       TDC_CURRENT
              tdc_arbiter_fall, tdc_load, tdc_rail        lines, offset chains of 10
                                                          and 12 cells, 15
                                                          first-arrival arbiters
Replica       replica_ring17, replica_ring19, ring_ls,    rings of the line cell,     REP_CURRENT
              rep_pfd, rep_cp, rep_filter, rep_follower   PFD of kit flip-flops,
                                                          switched CP, split iNMOS
                                                          followers
Bias          bias_core                                   beta multiplier with rsil,  0.05 mA
                                                          start-up, 20 uA units
============  ==========================================  ==========================  ===========

The logic is described in its own document (Imatra-Lock lock logic). Each
design failure met on the way is kept in a short note under ``doc/notes``
with its cause and fix.

3 Results
=========

The figures below come from the sign-off benches, each run by
``signoff sim signoff/imatra.toml BENCH --corner CORNER`` on this machine. A
row that is not met stands in ``signoff/pending`` with its reason.

RESULTS_ROWS

4 Tuning curves
===============

The DCO bench runs each corner at both ends of the band and at the
ends and middle of the fine range at coarse codes near both ends, so the
tuning figures are those points, not a full sweep.

TUNING_TEXT

5 Run cost
==========

One device-step costs about 21 us on this machine: a ring of 251 kit
inverters (502 PSP devices) ran 790 time steps of 2.6 ps in 10.2 s, alone on
the machine, with 3 Newton iterations a step, that is 7 us per device and
iteration. With seven other ngspice runs sharing the machine the same
quantity rose to 12 us per device and iteration (loop probe, 15 ns).

The wall time of one run of each bench is listed below.

RUN_COST_ROWS

6 Plots
=======

PLOTS_TEXT
