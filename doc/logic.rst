======================
Imatra-Lock lock logic
======================

1 Design
========

The logic that acts in lock runs in one clock domain at REF. The TDC's held
thermometer word is sampled at each REF rise, bubble-corrected by a
three-input majority against its neighbours and counted into the odd mid-rise
word w = 2 ones - 15, in half steps from -15 to +15. A positive word means
that DIV lags REF. Two consecutive words form the pair sum s, and the PI
filter updates the fine code once every two REF cycles (120 MHz) on that sum.
Because the DCO slows as its code rises, both paths subtract: the integrator
takes ki s away on every update and the fine code is the integrator less
kp s, rounded half up and clamped to 0 to 255. The integrator clamps at the
same rails, so it never winds up. The coarse code holds its preset in this
version.

After reset release the sequencer loads the preset codes into the code
registers and the integrator (with zero fraction) and holds them for four REF
cycles. It then alternates between capturing the first word of a pair and
updating the filter. Reset is asserted asynchronously and released through a
two-flop synchroniser on REF.

The modules are listed below.

============== ==================================================================
Module         Function
============== ==================================================================
imatra_logic   top for d_cosim, one input and one output vector, reset synchroniser
config_regs    gains and preset codes behind a narrow write port
sequencer      preset hold, then capture and update at REF/2
tdc_decode     sampling, bubble correction, word, saturation flags, pair sum
pi_filter      proportional and integral paths, clamps, bank code registers
============== ==================================================================

2 Vectors for d_cosim
=====================

The top has exactly one input vector and one output vector. The input vector
is 32 bits wide because ngspice's Icarus shim holds each port in one 32-bit
word (section 6), so the gains and presets reach the logic through a write
port rather than as parallel pins. The input bits are listed below.

============ =================== ===================================================
Bits         Signal              Description
============ =================== ===================================================
din[0]       ref                 REF, rising edges clock all logic
din[1]       rst_n               reset, active low, asynchronous assertion
din[16:2]    therm[14:0]         TDC thermometer, therm[k] on din[k+2]
din[28:17]   config_data[11:0]   write data, right-aligned
din[31:29]   config_address[2:0] register address, 0 is idle
============ =================== ===================================================

The output bits are listed below. All outputs are registered on REF.

============ =============== =======================================================
Bits         Signal          Description
============ =============== =======================================================
dout[5:0]    coarse[5:0]     coarse bank code
dout[13:6]   fine[7:0]       fine bank code
dout[18:14]  w[4:0]          latest word, two's complement
dout[19]     word_valid      high in the REF cycle before each filter update
============ =============== =======================================================

In the d_cosim instance each vector is listed from its highest bit down: the
first node of the input list is din[31] and the first node of the output
list is dout[19].

3 Configuration registers
=========================

A register is written at a REF rise while config_address holds its address.
Writes are taken only after reset release, and each write during the preset
hold restarts the hold, so presets written after release are in the codes
before tracking starts. Gains act at the next update. The registers are listed
below.

======= ============== ====== ================== =========== ========================
Address Register       Bits   Format             Reset value Reset meaning
======= ============== ====== ================== =========== ========================
0       none           ..     idle               ..          ..
1       kp             9:0    unsigned, 2^-9     430         0.840 LSB per unit of s
2       ki             9:0    unsigned, 2^-15    500         0.0153 LSB per unit of s
3       preset_fine    7:0    code               128         mid-range
4       preset_coarse  5:0    code               32          mid-range
======= ============== ====== ================== =========== ========================

The code registers reset to 128 and 32 and hold those codes while reset is
asserted.

4 Gains and number formats
==========================

With Kp Kdco near 420 kHz per step of time error in each word of the pair,
and the pair sum s in half steps, the proportional gain is kp = 210 kHz / Kdco
in fine LSB per unit of s, which gives the crossover of 1.35 MHz, and ki is
about kp/55 per update. Ten bits with 9 fractional bits for kp and 15 for ki
give better than 1 % resolution, as the table below shows (resolution is one
code over the code value).

========== ======== ======= ========== ========= ======= ==========
Kdco (kHz) kp       kp code resolution ki        ki code resolution
========== ======== ======= ========== ========= ======= ==========
150        1.400    717     0.14 %     0.02545   834     0.12 %
250        0.840    430     0.23 %     0.01527   500     0.20 %
400        0.525    269     0.37 %     0.00955   313     0.32 %
========== ======== ======= ========== ========= ======= ==========

kp reaches 1.998 and ki 0.0312, so the formats cover Kdco from 122 kHz
upwards. A lower Kdco, as the calibration's range of 0.5 to 2 times nominal
allows, needs a wider ki field. The integrator holds 8 integer and 15
fractional bits of the fine code.

5 Timing
========

A conversion started at REF edge n is sampled at edge n+1. The first word of
a pair is captured at edge n+2 while the second is sampled, and the codes are
registered at edge n+3. The codes therefore follow the first conversion of a
pair by three REF cycles (12.5 ns at 240 MHz, 12.7 ns at 236 MHz) and the
second by two, plus the flop's clock-to-Q. This is within the 18 ns loop
latency of the plan. The sequence after reset release is listed below, with
edges counted from the first REF rise after release.

========================== =========================================
Event                      REF edge after release
========================== =========================================
synchroniser released      2
first write accepted       3
tracking starts            6, or m+4 after the last write at edge m
first pair captured        7, or m+5
first filter update        8, or m+6
========================== =========================================

6 Use in ngspice
================

The compiled logic is build/logic/imatra_logic.vvp (``make logic``). A deck
loads it with the model line below; the vvp path is relative to the folder in
which ngspice runs. The delay of 200 ps is the kit's dfrbp_1 clock-to-Q into
a light load at typ, and bridges are set to 20 ps (adc_bridge, the kit
inv_1's intrinsic delay) and 30 ps edges (dac_bridge) instead of their 1 ns
defaults.

::

   .model imatra_logic d_cosim (simulation="ivlng" sim_args=["imatra_logic.vvp"] delay=200p)

Icarus sets every input to zero at the start, before the logic's processes
wait on an edge, so the flops are unknown until the first REF rise with rst_n
low. A run must give REF at least one edge in reset.

ngspice's Icarus shim (ivlng) keeps each Verilog port in one 32-bit word. In
a scratch run with a 47-bit input port, bits 32 and above read as unknown or
appeared on bit k-32. A top port must therefore stay within 32 bits.

7 Verification
==============

``make logic-test`` compiles and runs the Icarus benches and then the d_cosim
smoke deck. Each bench checks its own results and closes with a line
``N passed, N failed``; the target fails on any failure. The benches and
their results are listed below.

=================== ================================================================= ==============
Bench               What it checks                                                    Result
=================== ================================================================= ==============
tb_tdc_decode       every clean count, saturation flags, 12 bubble cases from         66 passed
                    tests/cases, pair sums in both orders, first word held
tb_pi_filter        decoder and filter on tests/cases/pi_filter_steps.txt: step       165 passed
                    answer, sign, proportional resolution, both rails with recovery,
                    unequal words in both orders, no update without the enable
tb_reset            no unknown output in reset, hold, 200 cycles of random words and  542 passed
                    writes, after asynchronous assertion and second release
tb_imatra_logic     write port, hold restart, first update at edge 12 after release,  41 passed
                    twelve updates of the step answer
dcosim_smoke.sp     the logic in d_cosim on kit cells, ten-ones thermometer (w = +5), 0 failures
                    kp 0.5, ki 1/64, presets 140 and 20 written through the port
=================== ================================================================= ==============

The smoke deck drives REF and reset through 50 ohm into kit buffers, the
thermometer from sources through 1 kohm into kit buffers, and loads every
output with a kit inverter. Codes are read back at the inverters. It checks
the preset codes, the word, the strobe around the first update and the fine
code after each of twelve updates against floor(140 - 0.5 s - k s/64 + 0.5),
and exits with status 1 on any mismatch. Its figures at typ (tt, 1.2 V,
27 C, schematic kit cells) are listed below.

======================= ======
Figure                  Value
======================= ======
logic_word              5
logic_coarse            20
logic_fine_preset       140
logic_fine_first        135
logic_fine_last         133
logic_fine_drop_lsb     7
logic_fine_mismatches   0
logic_smoke_failures    0
======================= ======

The smoke run simulates 160 ns with 108 MOS devices on one thread. Three runs
took 30 to 38 s of wall time on the shared machine, and the Icarus benches
take under a second. The deck was run only at typ. A build with the sign of the proportional path reversed gave 12
mismatches and exit status 1, and a run without the vvp file also failed with
status 1. Planted errors in scratch copies (no bubble correction, raw ones
count, reversed integral sign, integrator without clamp, kp off by a factor of
2, second word counted twice, a code register without reset) were each caught
by the benches above. These scratch copies are not part of the project.

8 Rules for the modules still to come
=====================================

The sequencer's wake path, replica_ctrl and lock_detect are not built yet.
The rules below come from the design review and bind them when they are.

The wake gear holds the integrator and raises the proportional gain, so a DCO
that drifted in standby is held only by a standing error. Before the
sequencer leaves the wake gear it moves the settled proportional correction
into the integrator, and fine acquisition ends on a time-out if |w| <= 3 for
4 words is never met. The relock case takes its frequency error from the
DCO's simulated drift over temperature and supply, not a fixed 1 MHz.

On STANDBY release the DCO starts at once and the replica check runs in
parallel with relock, because a 64-cycle check ahead of DCO start already
uses the whole relock allowance. Relock cycles are counted from STANDBY
release with every sequencer delay, in the model and in the logic bench.

In lock the noiseless word toggles between +1 and -1, where the loop gain
is several times its linear value. Bandwidth and phase margin are therefore
taken from the model in lock with the quantisers and device noise active,
not from the linear crossover formula of section 4 alone.
