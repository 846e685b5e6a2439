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
filter at REF/2 that drives the DCO's fine bank. The filter has three gears.
The acquisition gear multiplies kp and ki for a set number of updates after
release, the tracking gear follows, and the lock gear takes over when the
lock detector reports LOCK. In lock the TDC reads only +1 and -1 and acts as
a bang-bang detector, so the lock gear runs at a quarter of kp and a
sixteenth of ki and carries the fine code's fraction from update to update.

Every figure in this datasheet is from a transistor-level schematic run in
ngspice 45 on the kit's models, with the kit's junction areas and estimated
wire loads (``cparasitic``), unless it says otherwise. Nothing is drawn or
extracted yet. The bandwidth, phase margin, jitter, relock and spur figures
come from the phase-domain model, run on block figures that the model bench
measures on the schematic at the same corner.

2 Blocks
========

The blocks of the first cut and their leaf cells are listed below with their
typical-corner current from the block benches.

============  ==========================================  ==========================  ===========
Block         Leaf cells                                  Topology                    Current
============  ==========================================  ==========================  ===========
DCO           coil_pi, dco_core, dco_bank_coarse,         npn13G2 pair with its       3.6 mA
              dco_bank_fine, dco_amp                      bases on a capacitive tap
                                                          of 0.51, NMOS tail of 90
                                                          units with a 3-bit trim,
                                                          6-bit coarse and 8-bit
                                                          divided fine cmim banks,
                                                          two-threshold amplitude
                                                          detector
Divider       cml_div2, cml_div2_small, cml2cmos,         CML /2 (first stage of its  3.1 mA
              cmos_div4                                   own size), two smaller CML
                                                          /2, CML to CMOS, TSPC /4
Output        cml_buf                                     two-stage CML from the      2.0 mA
                                                          first divider stage
TDC           tdc_cell, tdc_entry, tdc_tap, tdc_arbiter,  two 14-stage lines behind   see text
              tdc_arbiter_fall, tdc_rail, tdc_clock_ls    offset chains of 9 slow
                                                          and 11 fast cells, tap
                                                          buffer on every tap, 15
                                                          arbiters with tie
                                                          filters, word clock
                                                          shifter
Replica       replica_ring17, replica_ring19, ring_ls,    rings of the line cell,     see text
              rep_pfd, rep_cp, rep_filter, rep_follower   a tap buffer on every
                                                          node, word clock shifter
                                                          copy on ring17, PFD of kit
                                                          flip-flops, switched CP,
                                                          split iNMOS followers
Bias          bias_core                                   beta multiplier with rsil,  0.05 mA
                                                          start-up, 20 uA units
============  ==========================================  ==========================  ===========

The DCO current is the supply current at the typical trim code (code 3,
3.3 mA in the tail). The fast line draws about 0.3 mA from its follower at
240 MHz, which was inferred from the rail's 24 ns recovery on its 200 pF in
three 55 ns runs of the whole loop (see the note on the line supplies at the
start) and not measured directly. The rest of the TDC and the replica have not been
measured, and the power bench is not built yet.

The logic is described in its own document (Imatra-Lock lock logic). Each
design failure met on the way is kept in a short note under ``doc/notes``
with its cause and fix.

3 Results
=========

The figures below come from the sign-off benches in the whole sign-off run
of ``.ci/run`` of 23 December (commit 4daa739) on a clean clone (schematic,
kit models of the corner: typ is tt, 1.20 V, 27 C; slow is ss, 1.14 V, 120
C; fast is ff, 1.26 V, -20 C). TDC figures are the worst of 236, 240 and 244
MHz at the corner, and the DNL is the worst of ten mismatch samples at
typical. A row that is not met stands in ``signoff/pending`` with its
reason. That run took 63 minutes (section 7) and ended SIGNOFF FAIL only
because three pending rows, agree_phase_step, lock_typical_freq and
lock_typical_freq_start, were met in it; they are now off the list.

=======================  =================  ==========  ==========  ==========  =========
Row                      Limit              typ         slow        fast        State
=======================  =================  ==========  ==========  ==========  =========
dco_low                  at most 7.49 GHz   6.967       6.634       7.351       met
dco_high                 at least 7.87 GHz  8.388       8.026       8.794       met
dco_overlap              at least 30 %      65.3        64.7        65.5        met
div_ratio_low            exactly 32         32          32          32          met
div_ratio_high           exactly 32         32          32          32          met
tdc_step                 +-10 %             1.989       0.780       2.695       met
tdc_range                at least 150 ps    194.1       190.8       193.6       met
tdc_reach_early          at most -75 ps     -94.13      -91.73      -96.29      met
tdc_reach_late           at least 75 ps     99.98       99.06       97.28       met
tdc_reg_margin           at least 50 mV     149.9       58.22       281.4       met
tdc_dnl                  at most 0.5 LSB    3.95        n/a         n/a         pending
logic_reset              0 unknown          0           n/a         n/a         met
lock_typical             at most 1 LSB      1.0         n/a         n/a         met
lock_typical_start       at least 3 LSB     4.0         n/a         n/a         met
agree_phase_step         at most 20 %       10.87       n/a         n/a         met
lock_typical_freq        at most 1 LSB      1.0         n/a         n/a         met
lock_typical_freq_start  at least 300 ppm   483         n/a         n/a         met
agree_freq_step          at most 20 %       68.75       n/a         n/a         pending
lock_settle              at most 1 LSB      1.0         1.0         1.0         met
lock_settle_start        at least 3 LSB     4.0         4.0         3.0         met
lock_count               exactly 32         32          32          32          met
lock_sign                +1                 +1          +1          +1          met
bandwidth                1.5 to 2.5 MHz     2.130       1.812       2.165       met
phase_margin             at least 50 deg    76.6        77.3        77.2        met
jitter                   at most 1.5 ps     n/a         0.254       n/a         met
relock                   at most 64 cycles  40          41          42          met
spur_ref                 at most -40 dBc    -106.4      -111.4      -96.3       met
spur_half_ref            at most -40 dBc    -142.8      -129.9      -120.3      met
=======================  =================  ==========  ==========  ==========  =========

The loop figures come from five benches. The whole transistor loop runs at
the typical corner only, from a phase step (loop_phase) and from a frequency
step (loop_freq). At every corner the settling
run (settle) holds the DCO and the dividers as a behavioural phase
integrator, fitted in the same run to the transistor clock path of that
corner, with the TDC, the replica, the bias and the logic as in the whole
loop, and the ten-cycle run (lock10) holds every block as transistors,
started in lock. The bandwidth, phase margin, jitter, relock and spur rows
come from the phase-domain model (``model/``), run by the model bench on
block figures that the same bench measures at the corner (schematic). The
frequency-step run (loop_freq) is the whole transistor loop at typical
after a step of 15 fine codes from lock. Every loop bench finds its coarse and
fine presets by a band search at its own corner and REF, and starts its lock
pass from the node voltages of a replica pass (section 6).

In lock the mid-rise TDC reads only +1 and -1 and acts as a bang-bang
detector whose gain is set by the rms lag at its input. The bandwidth rows
are therefore read in the filter's lock gear, which the logic enters on
LOCK, from a REF modulation of 0.1 step with the quantisers and the device
noise active. The tracking gear in lock reads 11.5, 10.3 and 8.8 MHz with
47.5 deg of margin at fast, and the lock gear at a quarter of kp and a
sixteenth of ki, with the fine code's fraction carried from update to
update, brings the bandwidth to about 2 MHz at every corner (note on the
model's bandwidth in lock). Relock from standby follows the planned wake
sequence in the model, because the logic has no standby yet: a frozen wake
gear at 3 kp until the phase is inside the TDC's range, then a settling gear
of 2 kp and 4 ki for 32 updates (note on relock with a frequency error).
The sweep takes the plan's frequency errors of up to 1 MHz. A wake after a
26 K step in standby, about 10 MHz off, still relocks late or not at all in
the model, and stays pending as case-wake-drift.

The model bench measures the blocks below at each corner and writes them in
the model's input format. Phase noise is the sum of each source's own
1/f^2 level at 1 MHz from the impulse sensitivity function (kicks of 5 fC in
one transient) and ``.noise`` at bias points of the cycle. Jitter is the
rms of the model's output phase from 10 kHz to 100 MHz in a seeded run in
the lock gear with every noise source on and the quantisers in the loop.

=========================  ===========  ===========  ===========
Block figure (schematic)   typ          slow         fast
=========================  ===========  ===========  ===========
locked codes               27, 126      12, 110      46, 155
Kdco                       251.1 kHz    277.3 kHz    221.9 kHz
pushing, supply            58.1 MHz/V   35.2 MHz/V   32.1 MHz/V
pushing, tail              14.8 MHz/mA  9.3 MHz/mA   12.9 MHz/mA
L(1 MHz), all sources      -108.8 dBc   -108.8 dBc   -110.3 dBc
TDC step                   12.89 ps     12.84 ps     12.88 ps
TDC jitter                 752 fs       738 fs       759 fs
divider jitter             293 fs       692 fs       157 fs
REF buffer jitter          47 fs        95 fs        26 fs
jitter (model)             0.224 ps     0.254 ps     0.216 ps
=========================  ===========  ===========  ===========

The model bench takes the TDC step from the line taps of its last
conversion and brackets only q6 to q9, so its step sits 1.2 to 2.8 % below
the tdc bench's step from the outer transitions in the run of 27bf0c8 (``bench/model/README.rst``).

The settling run and the ten-cycle run give the figures below. The settling
run starts its logic from the presets and aims DIV 5.5 steps late at its
first word, the conversion of REF edge 8, because the fast line's rail still
stands about 3.5 mV high there and the TDC reads about one and a half steps
less (note on the loop's start from reset presets). The ten-cycle run also
starts its logic from the presets, takes its first word at REF edge 2 and
aims DIV 7.5 steps late, because the fast line's rail stands about 10 mV
high there and the TDC reads about four steps less; its first words read +3
to +5. It counts the tank periods between consecutive DIV rises in each of
its ten cycles, and its sign is +1 when both the fine code and the tank
period of the last cycle move against the DIV lag measured at the TDC's
pins at its first word.

=========================  ==========  ==========  ==========
Figure                     typ         slow        fast
=========================  ==========  ==========  ==========
settle: first word         +7          +7          +7
settle: settled at word    16          15          17
settle: fitted Kdco        251.1 kHz   277.8 kHz   221.1 kHz
settle: divider delay      684.9 ps    903.9 ps    526.6 ps
lock10: counts             32 (x10)    32 (x10)    32 (x10)
lock10: fine code          69 to 60    59 to 48    98 to 84
lock10: DIV lag            93.8 ps     96.6 ps     93.7 ps
=========================  ==========  ==========  ==========

The DCO bench also prints the figures below, which the model and the loop
take as inputs. Kdco is the fine gain about mid code at the coarse code
nearest 7.68 GHz. The swing is per side at the trim code, after the
amplitude has settled.

=======================  ==========  ==========  ==========
Figure                   typ         slow        fast
=======================  ==========  ==========  ==========
kdco_khz                 251.1       277.3       221.8
coarse step, high        28.2 MHz    27.6 MHz    28.0 MHz
coarse step, low         16.6 MHz    16.2 MHz    17.1 MHz
preset codes             27, 126     12, 110     46, 155
tail trim code           3           6           2
swing at the trim code   253 mV      270 mV      313 mV
largest Vbc at the trim  384 mV      390 mV      481 mV
pushing (MHz/mA)         14.8        9.3         12.9
drift over the window    0.13 MHz    0.16 MHz    0.11 MHz
DCO current              3.6 mA      4.3 mA      4.1 mA
=======================  ==========  ==========  ==========

At the fast corner's trim code the base-collector junction is forward biased
by 481 mV against the plan's 0.4 V; that case stands in the pending list.
The divider draws 3.05 mA at typical (2.19 at slow, 3.95 at fast) and the
output buffer 1.99 mA (1.60, 2.54).

The tdc bench locks the replica from its preset controls at the corner and
REF, counts conversions only once both controls have moved less than 0.2 mV
over four cycles, and then brackets the first, last and middle transitions
to 1 ps with the transistor TDC on the replica's own rails. Each transition
is bracketed about the place where the nominal step and the words read so
far put it (note on the TDC search about the expected places). Its other
figures at 240 MHz are below; the stretch row of +-5 % on the step is met at
every corner and REF as well.

=======================  ==========  ==========  ==========
Figure at 240 MHz        typ         slow        fast
=======================  ==========  ==========  ==========
fitted step              13.06 ps    13.00 ps    13.21 ps
even and odd split       0.023 LSB   0.196 LSB   -0.204 LSB
slow line against ring   -0.089 %    -0.366 %    0.018 %
fast line against ring   -0.105 %    -0.556 %    -0.096 %
bubbles                  0           0           0
=======================  ==========  ==========  ==========

The split is -0.02 to 0.02 LSB at typical, 0.18 to 0.31 at slow and -0.20
to -0.31 at fast over the three REF frequencies, against the plan's
0.2 LSB; the slow and fast cases stand in the pending list. The run of
c749478, which halved the widest bracket, read 0.04 to 0.07, 0.18 to 0.22 and
-0.23 to -0.25: the transitions that the two runs located differ by up to
2.07 ps (see the comparison below).

Both arbiter types carry a tie filter between the mutex and the hold latch,
so a tie cannot set the latch. The arbiter tie testbench raced one arbiter of
each type 84 times in 0.1 ps steps through its balance point at the typical
corner and never left the latch between 10 and 90 % of vdd. The held word is
taken into the logic's second rank by the TDC's word clock, REF after the
entry cell and eight slow cells, shifted to vdd from the open tap buffers of
the eighth and seventh slow offset nodes. It comes 1.3 to 1.4 ns after REF,
which leaves arbiter 14 about 2 ns at 244 MHz, and ahead of the next
conversion's first decision. Ring17 carries a copy of the shifter on two of
its tap buffers, so its rail carries the slow line rail's load. A rank of kit flip-flops inside the TDC was
tried first and taken out, because it doubled the TDC's MOS count (note on
the TDC word read).

The tdc_dnl bench runs the TDC core alone on fixed rails at the typical
corner's locked line supplies, one mismatch sample a run, and brackets all
fifteen transitions to 1 ps. In the sign-off run's ten samples (typical,
240 MHz, schematic) the worst DNL of a sample was 1.29 to 3.84 LSB against
the row's 0.5 LSB (1.40 to 3.95 LSB in the run of 27bf0c8). The even-tap buffers and
the arbiters set it, and the line cells take 0.20 LSB (note on the TDC DNL
under mismatch). The row stands in the pending list.

Both benches took the search about the expected places in place of halving
the widest bracket from a wide window. The same runs were made both ways
with ``signoff sim`` at typical (schematic): the halving runs are those of
the c749478 sign-off run, and the runs about the places are of commit
27bf0c8, made with three to five other ngspice runs on the machine.

==========================  ===============  ===============  ==========================
Run                         Halving          About places     Transitions, new against
                                                              halving
==========================  ===============  ===============  ==========================
tdc, 240 MHz                39 cycles        35 cycles        all 6 within 1.0 ps
                            (36 read)        (32 read)        (largest 0.999 ps, q7)
tdc_dnl, sample 1           71 conversions   66 conversions   14 of 15 within 1 ps;
                                                              q7 2.12 ps
tdc_dnl, sample 2           65 conversions   61 conversions   12 of 15 within 1 ps;
                                                              q3, q5, q9 1.02 to 1.18 ps
==========================  ===============  ===============  ==========================

A replay of all nineteen records of the c749478 run in Tcl, on a model TDC
with the located transitions, gave 314 cycles against 356 for the nine tdc
runs and 682 conversions against 697 for the ten tdc_dnl samples. The whole
sign-off run of 27bf0c8 took 329 cycles for the nine tdc runs and 670
conversions for the ten samples, against 356 and 697 in the run of c749478.

The comparison within 1 ps holds at the typical corner and 240 MHz, where
q7 moved by 0.999 ps because the two runs read different bits at the same
lag of 2.33 ps in different cycles. Over all nine tdc runs of the two
sign-off runs, the six transitions agreed within 1.02 ps at typical 240 and
244 MHz and within 0.13 ps at slow 240 and 244 MHz. In the other five runs,
one or two transitions moved by 1.9 to 2.07 ps. The located transitions of the mismatch samples also move with the
order of the conversions. A probe held sample 1 at 5.77 ps, and its
arbiter 7 read 1 and 0 in turn, each time against its previous decision.
These cases stand in the pending list. They set how far any two searches
can agree, so the step error, the reach and the split carry about 1 ps of
their transitions' repeatability. At fast and 240 MHz the step error read
2.695 % in the run of 27bf0c8 and 1.648 % in the run of c749478, where q0
and q14 moved by -0.94 and +0.95 ps.

4 Crossings
===========

The dco, divider and tdc benches were run once at four crossings of the
specification's ranges, on the schematic netlists before the arbiters' tie
filter (note "Block benches at the crossings" lists every figure). Crossing
A is ss, 1.14 V, -20 C and B is ff, 1.14 V, 120 C, each with its corner's
passives. C is ss, 1.14 V, 120 C with bcs passives, and D is ff, 1.26 V,
-20 C with wcs passives. The main figures are listed below.

=======================  ==========  ==========  ==========  ==========
Figure                   A           B           C           D
=======================  ==========  ==========  ==========  ==========
dco_low (GHz)            6.650       7.319       7.310       6.662
dco_high (GHz)           8.056       8.724       8.716       8.087
dco_overlap (%)          65.3        64.9        65.0        65.2
kdco_khz                 280.9       219.1       217.3       281.7
swing at the trim        208 mV      328 mV      289 mV      268 mV
largest Vbc at the trim  315 mV      497 mV      439 mV      405 mV
pushing (MHz/mA)         15.07       2.68        9.01        11.93
divider counts           32          32          32          32
tdc step error (%)       1.365       -0.219      0.167       0.571
tdc range (ps)           196.1       193.1       193.8       194.6
tdc regulator margin     -72.8 mV    334.7 mV    68.1 mV     283.0 mV
tdc even and odd split   0.80 LSB    -0.72 LSB   0.23 LSB    -0.33 LSB
=======================  ==========  ==========  ==========  ==========

Every dco and divider row holds at every crossing. At A the line controls
settle at 1.041 and 1.063 V, above the 0.99 V ceiling, because the followers'
gate-source voltage grows in the cold and the rings need 0.78 and 0.80 V, so
tdc_reg_margin is missed there. At B the tdc bench's preset search started
no lower than 0.64 V of control, where ring17 already runs faster than REF,
and it stopped without figures. The search now starts 0.62 V below vdd, and
the tdc bench at B (with the tie filter, 236, 240 and 244 MHz) meets every
TDC row there, with a step error of -0.19 to -0.26 %, a range of 189.8 to
196.4 ps, reach of -97.8 to -101.2 ps and +92.1 to +95.3 ps, and a regulator
margin of 329 to 340 mV. Its even and odd split of -0.71 to -0.75 LSB is the
largest of any run. The tdc figures at B in the table are at 240 MHz. The
cases that still fail stand in the pending list.

5 Tuning curves
===============

The dco bench runs each corner at both ends of the band, at both ends of
the fine range near both ends of the coarse range, and at three fine codes
about mid code near 7.68 GHz.

The figure below shows the tuning curves at the typical corner from
``make tuning`` (schematic, eight coarse codes at both ends of the fine
range, 10 minutes on 21 December while other runs shared the machine).

.. image:: plots/dco_tuning_typical.png

At the typical corner the band runs from 6.97 to 8.39 GHz. The fine range
spans 49 to 81 MHz against coarse steps of 16.6 to 28.2 MHz, so every coarse
code overlaps its neighbour by more than half of its fine range.

6 Lock transient
================

Every loop bench starts the same way at its corner and REF. Six runs of the
DCO and divider deck halve the coarse range at fine code 128, as the
sequencer's band search does, and one more run times the locked code at a
second fine code (the settling run takes 64, 128, 192 and both neighbours),
which gives the fine preset and the fine gain, and from it the loop gains
(note on the loop's presets from the bench's tuning). The alignment pass then
times the tank in a deck of the clock path alone and trims the fine preset by
its offset, at most 8 codes, so that the phase-step run starts with no
frequency error. That is an idealised calibration, which the sequencer's fine
acquisition will replace. It also places REF so that REF edge 0 meets the
divider's first DIV rise and the first word's DIV rise lags by the aimed
steps. A replica pass of the replica and the TDC alone, 24 REF cycles long,
gives the node voltages of both, which start the lock pass, so that the rings
keep their phase to REF and the line rails their running levels, and the
lock pass continues its REF and DIV cycles without a gap (note on the loop's
start from a settled replica).

The whole transistor loop (1235 MOS, 2 HBT, 84 resistors, 241 capacitors
and 4 isolation diodes: every analog block as transistors, the logic in
``d_cosim``) then starts from the preset codes with DIV lagging REF by 4.5
TDC steps at the TDC's pins. The logic is started from its presets by the
bench's own wrapper, and its first word is the conversion of REF edge 4,
because the divider's delay settles by about 25 ps over its first cycles
after the release. The figure shows the loop_phase run of the sign-off run
of 4daa739 at the typical corner, drawn from its run folder by
``bench/loop/plot_lock.py``, with the model's run from the same first word
and codes.

.. image:: plots/lock_typical.png

The band search locked coarse code 26 at fine 155 (251.1 kHz a code), and
the alignment pass trimmed it by 1 code. The first four words read +9, the
aimed 4.5 steps, and in the acquisition gear, 8 updates at three times kp,
the fine code stepped from 156 to 111 and back up. The word came down to +1
by word 11 and then held +-1, the fine code ending at 155 and the coarse
code at 26 throughout. Both line rails moved by less than 0.06 mV over the
run. The model, started in the middle of the +9 bin with the run's codes,
settled by word 12, and its fine codes stayed within 5 codes of the
transistors' over an excursion of 46 (agree_pct 10.87 %, the figure of the
model's section 5). No word had a bubble.

==========================  ==========  ====================================
Figure                      Value       Note
==========================  ==========  ====================================
start_error_lsb             4.0         first word +9, the bottom of its bin
error_lsb                   1.0         last 32 words in +-1
settle_words                11          model 12
agree_pct                   10.87       5 codes at word 8 over 46
fine_trim                   1           codes added to the preset of 155
vreg_s_drift_mv             -0.03       first word to last
vreg_f_drift_mv             -0.05       first word to last
bubbles                     0
==========================  ==========  ====================================

The frequency-step run (loop_freq) starts in lock half a step late and steps
the fine code by +15 codes after word 1, through a fine preset write that the
logic takes as an offset at its next update. The gear of 3 kp and 16 ki holds
for 19 updates, and the 32-word window follows in the tracking gear, 70 words
in all. In the sign-off run the step measured 483 ppm (3.709 MHz) in the
timing of both codes, the words peaked at +3, settled to +-1 by word 20 and
held there, and the model settled by word 18. The transistors' words stayed
at +1 until word 11 and the model's rose to +3 at word 9, so the fine codes
differ by 11 codes at word 14 over an excursion of only 16, and the agreement
row is missed (note on the frequency-step run's budget).

.. image:: plots/lock_freq_typical.png

==========================  ==========  ====================================
Figure (loop_freq)          Value       Row
==========================  ==========  ====================================
error_lsb                   1.0         lock_typical_freq, at most 1 LSB
start_offset_ppm            483         lock_typical_freq_start, at least 300
agree_pct                   68.75       agree_freq_step, at most 20 %
peak_error_lsb              2.0
settle_words                20          model 18
bubbles                     0
==========================  ==========  ====================================

The settling runs at each corner are drawn below from the sign-off runs of
the settle bench (``bench/loop/plot_lock.py``). Each starts its logic from
the presets with its first word at REF edge 2 and DIV 4.5 steps late, reads
+9 first at typ and slow and +7 at fast, and settles by word 12, 12 and 14.
The coarse code did not change.

.. image:: plots/settle_typ.png

.. image:: plots/settle_slow.png

.. image:: plots/settle_fast.png

The ten-cycle run counted 32 DCO cycles in every cycle at every corner and
corrected a DIV 2.5 steps late the right way, with first words of +5. A
ten-cycle run at typical from a checkout whose path has capital letters
(``signoff sim`` from a copy of the project under ``CapitalPath/ImatraLock``,
code of this change) loaded its logic and read the same figures.

The settling run was also run once at the ends of the reference range, at
236 and 244 MHz at the slow and fast corners, with ``signoff sim
signoff/imatra.toml settle --corner C --at fref_mhz=F`` on the code of this
change (schematic, eight ngspice runs sharing the machine). Each found its
own presets by the band search, started from its own replica pass, and met
both settling rows. At slow and 244 MHz, where a copy of the bench with its
coarse preset moved to code 6 had read +3 first and missed both rows, the
band search locked code 6 and the first word read +9.

=======================  ===========  ===========  ===========  ===========
Figure                   slow 236     slow 244     fast 236     fast 244
=======================  ===========  ===========  ===========  ===========
preset codes             17, 86       6, 139       52, 167      39, 141
kdco_khz                 265.3        289.8        210.8        231.2
kp, ki                   405, 472     371, 432     510, 593     465, 541
start_lag_ps             51.6         55.1         58.5         56.9
start_vreg_f_mv          0.57         0.58         0.63         0.66
first words              +9 +9 +9 +9  +9 +9 +9 +9  +9 +9 +9 +9  +9 +9 +9 +9
start_error_lsb          4.0          4.0          4.0          4.0
error_lsb                1.0          1.0          1.0          1.0
settle_words             11           12           13           13
vreg_f_drift_mv          -0.19        -0.23        -0.12        -0.16
wall_s                   835          826          904          878
=======================  ===========  ===========  ===========  ===========

7 Run cost
==========

One device-step costs about 21 us on this machine: a ring of 251 kit
inverters (502 PSP devices) ran 790 time steps of 2.6 ps in 10.2 s, alone on
the machine, with 3 Newton iterations a step, that is 7 us per device and
iteration. With seven other ngspice runs sharing the machine the same
quantity rose to 12 us per device and iteration (loop probe, 15 ns).

The whole sign-off run of ``.ci/run`` on a clean clone with an empty HOME,
for commit 4daa739 on 23 December, took 3784 s (63 minutes). The build and
the project's own tests took 0.9 minutes, the rows 3512 s and the planted DCO
fault 218 s after them. signoff ran eight runs at a time on the machine's
eight cores. For its first 20 minutes a frequency-step trial and the
project's tests ran beside it, so the loop runs of that time, lock10 among
them, ran slower than they would alone. The lock comparison reported not
applicable, because the clone had no shared lock folder beside it. The wall
time of each run against the budget of the plan's CPU time table is listed
below.

=================  ==========  =====================  ===========================================
Bench              Budget      Wall time of one run   Conditions
=================  ==========  =====================  ===========================================
loop_freq          60 min      3509 s (58.5 min)      started at 0.9 min; tuning 142 s, alignment
                                                      124 s, replica 121 s, lock pass 2936 s
                                                      (310.8 ns, 9.45 s per ns), tank timing 187 s
loop_phase         60 min      2563 s (43 min)        started at 0.9 min; tuning 143 s, alignment
                                                      120 s, replica 123 s, lock pass 2177 s
                                                      (227.5 ns, 9.57 s per ns)
lock10             12 min      884 to 955 s           started at 0.9 min, three corners; tuning
                               (14.7 to 15.9 min)     143 to 163 s, alignment 80 s, replica 90 to
                                                      111 s, lock pass 560 to 602 s (48.6 ns)
model              12 min      668 to 735 s           started at 0.9 min, three corners
                               (11.1 to 12.3 min)
settle             18 min      774 to 809 s           fit 205 to 231 s, replica 95 to 117 s, lock
                               (12.9 to 13.5 min)     pass 453 to 469 s (219 ns); from 12 minutes in
tdc                10 min      340 to 390 s           nine corner and REF runs
                               (5.7 to 6.5 min)
tdc_dnl            7 min       226 to 283 s           ten samples
                               (3.8 to 4.7 min)
dco                8 min       122 to 225 s           three corners
divider            1 min       28 to 30 s             three corners
logic              3 min       under 1 s              Icarus reset test
faults             24 min      218 s                  planted DCO fault, three corners
=================  ==========  =====================  ===========================================

lock10 missed its budget of 12 minutes by about a quarter. The band search,
the alignment pass and the replica pass that every loop bench now runs
take about 5.5 minutes of it, on top of its 48.6 ns lock pass, and the miss
stands in ``signoff/pending``. The model bench's fast run took 12.3
minutes with the trial beside it, against 9.4 to 10.7 minutes in the run of
27bf0c8 with the same code. loop_freq now times its step in three points of
the tuning deck, which take about 15 s each in the band search, in place of
the tank timing pass of 187 s. The whole run misses the specification's 30-minute aim, which
stands in ``signoff/pending``.

The run of the next commit, 4603a72, which changed only documents, the
step timing of loop_freq and the pending list, took 69 minutes with nothing
else on the machine and ended SIGNOFF OPEN with the same row figures, but
start_offset_ppm read 491 ppm in the new step timing. Its loop runs took
longer a simulated ns: loop_freq 3757 s (lock pass 3394 s, 10.92 s per ns,
step timing 68 s), over its 60-minute budget, and loop_phase 2760 s. lock10
took 749 to 800 s, over its 12 minutes, and settle 880 to 992 s. The other
benches kept their budgets: model 515 to 588 s, tdc 391 to 478 s, tdc_dnl
256 to 334 s, dco 151 to 238 s, divider 33 to 38 s, and the planted DCO
fault 330 s after the rows, which took 3760 s. Both budget misses stand in
``signoff/pending``.

Earlier whole runs ran on a machine that was about 1.5 to 1.7 times slower
a run, and the run of 27bf0c8 on this machine took 46 minutes without
loop_freq, which then ran outside CI with a coarse step for 135 minutes. The
DCO tuning sweep (``make tuning``) takes about 10 minutes.

