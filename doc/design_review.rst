.. ============================================================================
.. design_review.rst      faults found in the plan and their cover
.. ============================================================================

=====================================
Imatra-Lock design review of the plan
=====================================

1. First review
===============

The plan was reviewed before design work by reading and hand calculation, in three passes that each
looked for one kind of failure: ordinary operation in lock, limits and mode changes, and the budgets.
No simulation was run in that review. The faults below were fixed in the plan before the first cells
were drawn. A run named in the last column covers the fault where it exists today. Where the part
that covers it is not built yet, the column says so and the item stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - DR-1
     - Slow corner at 244 MHz and slow-and-cold. A short-channel follower tops out at 0.46 to 0.64 V
       while VREG_F needs 0.66 to 0.77 V, so ring19's control rails.
     - high
     - Isolated long-channel NMOS follower with its bulk on its source (ceiling near 0.7 V). Line cell
       sized so that the fast cell at slow and 244 MHz needs the ceiling less 50 mV. Row tdc_reg_margin.
     - tdc bench, every corner and REF (tdc_reg_margin, tdc_step). Follower Vgs and cell delay
       against supply measured at the corners and the slow-and-cold crossing (section 3).
   * - DR-2
     - Cold start from discharged controls. A ring at 120 or 360 MHz gives one aligned edge per
       window, so the PFD sees lock. A false ring19 lock inverts the TDC's sign.
     - high
     - replica_ctrl counts each ring against REF over 64 cycles and drives count-based pulses until
       both read 64 +-1, then hands over to the PFD, and checks again on wake.
     - The replica has the rep_up, rep_dn and rep_fll ports. replica_ctrl and the discharged-start
       case are not built yet (pending).
   * - DR-3
     - Every corner. A minimum cmim switched alone moves the tank by 3.6 to 4.6 MHz against a
       150 to 400 kHz fine LSB.
     - high
     - Fine cells switch a cmim behind a series cmim into a node held by fixed cmim (division near
       1/100). Fractional bits in Kp and Ki.
     - dco bench, Hz per fine code at every corner (kdco_khz).
   * - DR-4
     - Slow corner, mid-tread word. The zero code is a 13 ps dead zone and the phase walks across it
       (3.3 to 3.6 ps rms).
     - high
     - Mid-rise word (zero error on arbiter 7's threshold, w = 2 ones - 15), latency within one
       update, jitter computed cycle by cycle in the model.
     - tdc_decode unit bench; loop_phase (in lock only w = +-1 occurs); the model's jitter row at
       slow (0.254 ps in the lock gear, met), with the quantisers in the loop and a noise-free
       limit-cycle test.
   * - DR-5
     - 244 MHz, divider leading. Fourteen arbiters on taps 1 to 14 reach only -82.5 ps, and offset
       chains driven by 1.2 V edges move the window to about -67 ps.
     - high
     - REF through an entry cell and 10 slow cells, DIV through an entry cell and 12 fast cells, each
       on its own rail. Arbiter on tap 0, so 15 thresholds at -7 to +7 steps.
     - tdc bench at every corner and REF (tdc_reach_early, tdc_reach_late, tdc_range).
   * - DR-6
     - Every corner after calibration. Crossover 1.55 MHz gives 2.37 MHz, and saturated calibration
       legs raise the gains 1.15 to 1.96 times.
     - high
     - Crossover 1.35 MHz, zero 0.34 MHz. Calibration legs about the locked phase, ended at
       |w| = 11, fitted on unsaturated words. LOL masked during calibration.
     - pi_filter gains follow the new crossover; the model's linear loop gives 1.93 MHz and 68 deg
       at typical. gain_cal and its logic bench cases are not built yet (pending). The model's
       bandwidth row in lock is met in the lock gear (SR-2, LS-3).
   * - DR-7
     - Wake with +130 ps and +1 MHz. The TDC saturates, LOL trips and the integrator winds up, so
       the words leave +-1 only at cycle 117 to 167.
     - high
     - Wake gear (Kp x3 to x4, integrator frozen), LOL masked in the wake window, second release
       with the next preset if the first word saturates.
     - The model's relock row, on the planned sequence with the settling gear of LS-5: 41 and 42
       cycles with a 1 MHz error, met. Standby and wake are not in the logic yet.
   * - DR-8
     - Typical, standby. Ring nodes and 100 or more clocked flops draw about 1.7 mW.
     - high
     - Clock gates on every branch but at most 16 always-on flops. Ring nodes at most 100 fF.
     - Ring node load is held by the line cell's sizing. The power bench is not built yet (pending).
   * - DR-9
     - Fast corner at 236 MHz. A 0.5 V ring swing never crosses the PFD flip-flop's threshold.
     - medium
     - One identical level shifter on each ring output ahead of the mux, sized for 0.45 V input at
       ff, -20 C, 1.26 V.
     - tdc bench at the fast corner and 236 MHz (replica lock, lock_s and lock_f).
   * - DR-10
     - The whole-transistor loop takes about 49 minutes a run at the plan's rate, beyond the default
       time-out.
     - medium
     - Device-step cost and every bench's run time measured. Loop runs start from the settled state
       and end 32 words after settling. Benches set minutes.
     - Datasheet, section on run cost.

2. Second review
================

A second reading of the plan against the specification raised four more cases. They were found by
reading only. Each was worked through by hand against the plan's figures, and all four hold for the
plan as written. The plan's rules below are carried by the parts named. Where that part is not built
yet the case stands in the pending list under its own key.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - SR-1
     - Lock hot, standby, cool by 26 K, wake. At 50 ppm/K the DCO has moved by 10 MHz. With the
       integrator frozen, the wake gear's proportional path gives 3.4 MHz per steady step, so a
       standing error of 3 steps (w of 5 or 7) remains and the exit test of |w| <= 3 for 4 words is
       never met. The relock row tried only +-1 MHz.
     - high
     - Before it leaves the wake gear, the sequencer moves the settled proportional correction into
       the integrator. Fine acquisition gets a time-out. The relock row takes its frequency error
       from the DCO's simulated drift over temperature and supply.
     - Not built yet. Wake, the DCO drift bench and the relock row are pending (case-wake-drift).
   * - SR-2
     - In lock with about 1 ps of jitter only w = +-1 occurs. The mean word then has a slope of about
       0.4 steps per ps against the linear 0.078, so the loop gain is about 5 times the design value,
       crossover moves near 6.9 MHz and the margin falls near 42 deg. Gain calibration cannot see it.
     - high
     - Bandwidth and phase margin are measured in the model with a small modulation in lock, with the
       quantisers and the device noise active, not from the linear formula alone.
     - The model's bandwidth and phase-margin rows: 8.8 to 11.5 MHz and 47 to 54 deg in the tracking
       gear, and 1.80 to 2.15 MHz and 76 to 77 deg in the lock gear of LS-3, met (note on the
       model's bandwidth in lock).
   * - SR-3
     - Wake enables the TDC. A single follower per rail that feeds 17 ring cells in standby feeds
       17 + 24 cells at wake, so its rail drops by about 30 mV, the cells slow by about 13 % and both
       replica loops must reacquire while the TDC step moves.
     - high
     - Each regulator has a ring follower and a line follower on one control voltage, each scaled to
       its load and decoupled on its own, so enabling the lines does not load the ring's rail.
     - Built in the replica (rep_follower). A run of the TDC enable itself comes with wake. The line
       follower's own gate still moves at enable (pending as case-replica-wake-gate).
   * - SR-4
     - The wake sequence runs the replica check over 64 REF cycles before DCO start, so the divider
       is released near cycle 72, beyond the 64-cycle relock limit, while a model started at DCO
       start passes.
     - high
     - The DCO starts at once on wake and the replica check runs in parallel with relock. Relock
       cycles are counted from STANDBY release with every sequencer delay, in the model and in the
       logic bench alike.
     - Not built yet. Wake, replica_ctrl and the relock row are pending (case-wake-replica-check).

3. Review of the first loop
===========================

The first cut was reviewed as it landed, from its netlists, decks, logs and notes, with some of its
benches run again and small decks of single cells beside them. The revised plan was then read again
for faults between its parts (RR items). The table gives each case with the fix taken so far. Where
the fix or its covering run belongs to a part not built yet, the last column says so and the item
stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - LR-1
     - Typical corner, codes 0 and 0. The npn13G2 pair is forward biased up to 0.87 V base to
       collector, the frequency follows the tail at about -94 MHz/mA, and transients stop with
       "timestep too small" at a breakpoint.
     - high
     - Bases driven through a capacitive tap of 0.51 from the opposite collectors and held at vdd
       through rppd. Tail of 90 units plus a 3-bit trim of 30, 60 and 120 units, its mirror gate
       filtered below 60 kHz. Amplitude detector dco_amp with thresholds near 0.12 V and 0.25 V.
     - dco bench at every corner (vbc_max_mv, swing_mv, pushing_mhz_per_ma, drift_mhz). The
       forward bias at the fast corner's trim code is still above 0.4 V (pending).
   * - LR-2
     - Fast corner, 240 MHz. Line stages run 2.4 to 2.9 % slower than their ring cells because the
       falling-tap arbiter loads and kicks back into the line.
     - high
     - A two-device tap buffer (tdc_tap) on every tap of both lines and an identical one, output
       open, on every ring node.
     - tdc bench at every corner and REF (line_ring_s_pct, line_ring_f_pct).
   * - LR-3
     - Every corner. Falling-tap and rising-tap arbiters sit at fixed voltages, so even and odd
       thresholds split by 1.1 to 1.4 LSB. In lock the word would toggle between -1 and +3.
     - high
     - Arbiters on the tap buffers' outputs, the buffer skewed until both arbiter types err alike,
       the common shift taken back by offset chains of nine slow and eleven fast cells.
     - tdc bench (split_lsb), tdc_dnl (ten samples, row missed, pending), loop_phase at typical.
   * - LR-4
     - Slow corner at 236 and 244 MHz. Arbiter 14 is read 0.9 ns after it decides and its hold
       latch remembers a tie.
     - high
     - Tie filter between the mutex and the hold latch in both arbiter types (one device of each
       decision buffer sourced from the other mutex node). The second rank is the logic's first
       register, clocked by the TDC's word clock: REF after the entry cell and eight slow cells,
       shifted to vdd from the open taps of s_o8 and s_o7, with a copy of the shifter on ring17 so
       that the rings see the line rail's load. A first rank of kit flip-flops inside the TDC
       doubled its MOS count and was taken out (note on the TDC word read).
     - bench/tdc/arbiter_tie.sp (84 races at typical, none half-set); tdc and tdc_dnl benches
       read the word at the word clock (bubbles); loop_phase at typical.
   * - LR-5
     - loop_phase at typical runs at 36 s per simulated ns, about 3.5 hours.
     - high
     - Every loop deck uses klu, xtrtol=7 and reltol=1e-3 with the 2.4 ps step. The frequency and
       phase alignment runs in a deck of the clock path alone. The DCO of LR-1 took 17 % of the
       Newton iterations off, less than the 44 % expected.
     - loop_phase prints wall_s, s_per_ns and align_wall_s.
   * - LR-6
     - A 64-word run leaves too few words for the loop to settle (word 29 to 35).
     - medium
     - A fixed gear schedule at the start of tracking and a run length of the settling with 50 %
       margin plus the 32-word window (section 4, LS-1).
     - loop_phase (settle_words 14 against the model's 12) and agree_phase_step; settle at every
       corner (settled by word 15 or 16 of 50).
   * - LR-7
     - Start-up before the DCO swings. The divider chain runs free near 300 MHz out and reads as a
       band.
     - high
     - Not built yet. The sequencer counts only after dco_amp reports and never within 30 ns of
       the enable.
     - Logic bench case with a late DCO (pending).
   * - LR-8
     - make lock on a fresh clone stops at the bench's limit and never draws its plot.
     - medium
     - The main job echoes the bench's progress and draws the plot from the run folder whatever
       the rows say.
     - make lock on a clean clone, wall time in the README.
   * - LR-9
     - Fast corner with Kdco at half its nominal. kp and ki overflow their 10-bit fields.
     - medium
     - Not built yet. Fields for the whole calibration range.
     - Logic bench calibration case (pending).
   * - LR-10
     - tdc bench at fast. The line followers' 5.8 us gate filter holds its preset 0.7 mV away from
       the locked control, about 3.5 % of step.
     - medium
     - The tdc bench presets the line followers' gates with the controls. The loop presets the
       controls to the tdc bench's locked values, and the gates start on them.
     - tdc bench (line against ring supply).
   * - RR-1
     - 240 MHz. A capture 0.5 ns after the line end leaves arbiter 14 about 0.45 ns.
     - high
     - Second rank on the next REF edge after the entry cell and 8 slow cells, in the logic on
       the TDC's word clock (LR-4). The REF-clocked pair register reads it at the next REF
       rise, so the loop's latency is unchanged.
     - tdc bench at every corner and REF; loop_phase at typical.
   * - RR-2
     - Typical standby. Rings with 100 fF nodes draw 0.73 mW, 1.03 mW with the rest of standby.
     - high
     - Ring nodes of at most 80 fF with wire, next cell and tap buffer.
     - Power bench (not built yet, pending).
   * - RR-3
     - 1.14 V and -20 C. The tap, the 0.3 V swing target and the tail headroom do not fit.
     - high
     - Target 0.25 V a side, bases at vdd, tap 0.51, top tail code of 300 bias units, a second
       detector threshold near 0.12 V.
     - dco bench (tail_mv, swing_mv); the sequencer time-out is not built yet (pending).
   * - RR-4
     - The whole CI run at its own load. Loop runs of 300 to 350 ns take 78 to 87 minutes.
     - high
     - loop_phase of 50 words after a 10-edge lead, minutes = 75, first in the configuration.
     - CI wall time in the datasheet.
   * - RR-5
     - An acquisition gear ended by the error itself can end a word apart in model and
       transistors.
     - medium
     - One fixed gear schedule, written to the logic as a count of updates.
     - loop_phase and agree_phase_step; loop_freq under the same fixed schedule (outside CI,
       about two hours a run).

4. Faults found while building the loop
=======================================

The cases below were found while the plan's fixes were built. The first changes the plan's
acquisition gear, the second the start of every run and the wake, the third and fourth add a lock
gear to the filter, and the fifth adds a settling gear to the wake, so they are kept here with the
others.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - LS-1
     - Typical corner, phase step of 3 to 7.5 steps, gear of 3 kp and 9 ki for 4 to 16 updates. The
       integrator takes 6.6 to 16.5 codes while the error is large, and the tracking gear pays them
       back over 115 to 185 words, with |w| up to 7. The loop settles by word 166 to 227 against 32
       to 47 with no gear.
     - high
     - Gear gains programmable in the acquire register (kp times 1 to 4, ki times 1, 4, 9 or 16),
       reset at 3 kp and 9 ki. A phase-step start writes 3 kp with ki unchanged for 8 updates.
     - tb_pi_filter and tb_imatra_logic (gear arithmetic), loop_phase (settle_words), the note on
       the acquisition gear.
   * - LS-2
     - Typical corner, whole transistor loop, divider released 21 ns after the first REF edge. The
       fast line fires only on DIV, so its rail rises about 1.6 mV a ns while it idles and comes
       back over about 24 ns. The first words read -15 and -9 for a lag of +4 steps, and the TDC's
       zero moved about 1 LSB a cycle while the loop acquired.
     - high
     - The loop bench releases the divider in the first REF cycle and starts REF so that the rings
       lead it by 0.2 to 0.35 ns. In the product the same rise follows every hold of DIV, so wake
       must allow for it.
     - loop_phase (start_error_lsb, settle_words), the note on the line supplies at the start.
       Wake is not built yet (pending as case-line-supply-idle).
   * - LS-3
     - Every corner, model in lock with a REF modulation of 0.1 step and the quantisers and noise
       active. The TDC reads only +1 and -1 and acts as a bang-bang detector whose gain is set by
       the rms lag at its input, so the bandwidth is 11.5, 10.3 and 8.8 MHz at typ, slow and fast
       and the margin at fast 47 deg. A lower gain with the fine code rounded is held by the dead
       band at 0.8 to 2.5 MHz whatever the gain.
     - high
     - A lock gear entered on LOCK, with its own kp_lock and ki_lock (a quarter of kp and a
       sixteenth of ki from the gain calibration) and the fine code's fraction carried from update
       to update in a 15-bit residue.
     - model bench (bandwidth, phase_margin, jitter at every corner), tb_pi_filter and the model's
       known-answer cases, the note on the model's bandwidth in lock.
   * - LS-4
     - Every corner, model relock sweep with 1 MHz off at wake. The detector counted 64 words of
       +-1 while the proportional path still held part of the error, all of one sign, and the lock
       gear then took 674, 629 and 700 cycles to relock against 182, 174 and 168 without it.
     - high
     - LOCK needs the 64 unit words to sum to at most 16 in magnitude; otherwise the count starts
       again.
     - model bench (relock at every corner), tb_lock_detect and the model's detector tests, the
       note on the lock gear and relock.
   * - LS-5
     - Every corner, model relock sweep, start up to 260 ps off with 1 MHz. The planned wake gear
       freezes the integrator, so the tracking integrator takes up the 4 codes of 1 MHz at 0.03 to
       0.06 codes an update and relock takes 168 to 182 cycles against 64. An integrator that runs
       in the wake gear from the start takes up codes for the start phase and relocks later still.
     - high
     - After the frozen wake gear a settling gear of 2 kp and 4 ki for exactly 32 updates, which
       starts with the phase inside the TDC's range; the lock gear can follow only after it.
     - model bench (relock at every corner: 41 and 42 cycles on the model bench's block figures),
       the model's gear tests, the note on relock with a frequency error. The sequencer does not
       build the wake yet (pending as case-wake-drift).
