======================
Imatra-Lock lock logic
======================

1 Design
========

The logic that acts in lock runs at REF, apart from its second rank. The
TDC's held thermometer word is taken into that rank by the TDC's word clock,
which is REF after the TDC's entry cell and eight slow cells, and is then
bubble-corrected by a
three-input majority against its neighbours and counted into the odd mid-rise
word w = 2 ones - 15, in half steps from -15 to +15. A positive word means
that DIV lags REF. Two consecutive words form the pair sum s, and the PI
filter updates the fine code once every two REF cycles (120 MHz) on that sum.
Because the DCO slows as its code rises, both paths subtract: the integrator
takes ki s away on every update and the fine code is the integrator less
kp s, rounded half up and clamped to 0 to 255. The integrator clamps at the
same rails, so it never winds up. The coarse code holds its preset in this
version.

The filter has two gears. The acquisition gear multiplies kp by 1, 2, 3 or 4
and ki by 1, 4, 9 or 16, as selected in the acquire register, and the
tracking gear takes kp and ki as written. At equal selects the ki factor is
the square of the kp factor, which keeps the loop's damping. The selects
reset to 3 kp and 9 ki. When tracking starts, the sequencer holds the
acquisition gear for exactly the number of filter updates written in the
acquire register and then changes to the tracking gear for the rest of the
run. The count is a register setting and never depends on the error, so a
model of the loop changes gear at the same word as the logic. The integrator
carries over unchanged.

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
config_regs    gains, presets and acquire register behind a narrow write port
sequencer      preset hold, capture and update at REF/2, acquisition gear count
tdc_decode     sampling, bubble correction, word, saturation flags, pair sum
pi_filter      geared gains, proportional and integral paths, clamps, bank codes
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
din[0]       ref                 REF, rising edges clock all logic but the second rank
din[1]       rst_n               reset, active low, asynchronous assertion
din[2]       word_clk            TDC word clock, rising edges clock the second rank
din[17:3]    therm[14:0]         TDC thermometer, therm[k] on din[k+3]
din[28:18]   config_data[10:0]   write data, right-aligned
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
dout[20]     acquire         acquisition gear, high in both REF cycles of every
                             pair whose update takes the geared gains
============ =============== =======================================================

In the d_cosim instance each vector is listed from its highest bit down: the
first node of the input list is din[31] and the first node of the output
list is dout[20].

3 Configuration registers
=========================

A register is written at a REF rise while config_address holds its address.
Writes are taken only after reset release, and each write during the preset
hold restarts the hold, so presets written after release are in the codes
before tracking starts. Gains act at the next update. The registers are listed
below.

======= =============== ===== ==================== =========== ========================
Address Register        Bits  Format               Reset value Reset meaning
======= =============== ===== ==================== =========== ========================
0       none            ..    idle                 ..          ..
1       kp              9:0   unsigned, 2^-9       430         0.840 LSB per unit of s
2       ki              9:0   unsigned, 2^-15      500         0.0153 LSB per unit of s
3       preset_fine     7:0   code                 128         mid-range
4       preset_coarse   5:0   code                 32          mid-range
5       acquire.updates 6:0   filter updates       0           no acquisition gear
5       acquire.kp_gear 8:7   kp x (kp_gear + 1)   2           3 kp in the gear
5       acquire.ki_gear 10:9  ki x (ki_gear + 1)^2 2           9 ki in the gear
======= =============== ===== ==================== =========== ========================

The code registers reset to 128 and 32 and hold those codes while reset is
asserted.

The acquire register holds the length of the acquisition gear in filter
updates and the two gear selects. One write sets all three fields, so the
word is updates + 128 kp_gear + 512 ki_gear and the reset word is 1280. A
word below 128 sets both selects to 0, so its gear takes kp and ki and
changes only the acquire output. The words for 8 updates in the usual gears
are listed below.

=========== ======= ======= =============== ======================================
Gear gains  kp_gear ki_gear Word, 8 updates Use
=========== ======= ======= =============== ======================================
3 kp, ki    2       0       264             phase-step start
3 kp, 9 ki  2       2       1288            architecture gains, selects at reset
4 kp, 16 ki 3       3       1928            largest gear
=========== ======= ======= =============== ======================================

The count resets to 0, so the filter stays in the tracking gear unless a
count is written. A discrete-time calculation of the filter's arithmetic
around a quantising TDC and an ideal DCO, run outside the project, settled
from phase errors of 3 to 7.5 steps by word 39 without the gear, but only by
word 195 with 4 and word 201 with 8 updates at 3 kp and 9 ki (nominal DCO
gain, worst start phase). The integrator keeps the charge that it took at
9 ki, and the tracking gear removes it at ki. With 3 kp and ki unchanged the
same calculation settled by word 16 to 19 with 8 updates, for DCO gains of
0.8 to 1.25 times nominal. A phase-step start therefore writes 3 kp with ki
unchanged (word 264). The design note "Logic: the acquisition gear strands
integrator charge" gives the figures. A run that uses the gear writes its
count and selects, and its model takes the same values.

A count written during tracking acts at once, and a count lowered below the
number of updates already made in the gear ends the gear at the next update.
Selects written during tracking act at the next update.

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

In the acquisition gear kp reaches 7.99 and ki 0.500 at the largest selects.
The factors are small constant multiplies (1 to 4 for kp, 1, 4, 9 or 16 for
ki). The geared gains take 12 and 14 bits and their products with the pair
sum 18 and 20 bits, which hold 4 x 1023 and 16 x 1023 times any 6-bit pair
sum (-32 to +31), beyond the words' range of -30 to +30. The tracking gear
gives the same results bit for bit as the filter without gears, whatever the
selects.

5 Timing
========

A conversion started at REF edge n is taken into the second rank by the word
clock after edge n+1, 1.3 to 1.4 ns late, which leaves arbiter 14 about 2 ns
and comes before arbiter 0 of edge n+1 decides. The first word of a pair is
captured at edge n+2 while the second is taken, and the codes are registered
at edge n+3. The codes therefore follow the first conversion of a
pair by three REF cycles (12.5 ns at 240 MHz, 12.7 ns at 236 MHz) and the
second by two, plus the flop's clock-to-Q. This is within the 18 ns loop
latency of the plan. The sequence after reset release is listed below, with
edges counted from the first REF rise after release, for a count of N updates.

=============================== ===========================================
Event                           REF edge after release
=============================== ===========================================
synchroniser released           2
first write accepted            3
tracking starts, acquire rises  6, or m+4 after the last write at edge m
first pair captured             7, or m+5
first filter update             8, or m+6
last acquisition update         6+2N, or m+4+2N, where acquire falls
first tracking update           8+2N, or m+6+2N
=============================== ===========================================

For N = 0 acquire never rises and the first update at edge 8 (or m+6) is in
the tracking gear. acquire is a flop output and changes at the REF edges
above, so it is stable in the strobe cycle of every update.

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

A deck must list exactly 21 output nodes. In a scratch run of the former
20-node smoke deck against this logic, ngspice gave only the warning
"mismatched XSPICE/co-simulator output counts: 20/21", and every node carried
the bit above its own, so the codes were wrong without an error.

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
tb_pi_filter        decoder and filter on tests/cases/pi_filter_steps.txt: step       551 passed
                    answer and sign in the tracking gear and at 3 kp with ki, 3 kp
                    with 9 ki, 4 kp with 16 ki and kp with ki, steps at 2 kp with 4
                    ki and at unequal selects in both orders, the change from
                    acquisition to tracking after four updates, kp and ki of 1023
                    with pair sums of +30 and -30 in three gears, pair sums of +31
                    and -32 fed straight to the filter with the integrator read back,
                    proportional resolution, both rails with recovery, unequal words
                    in both orders, no update without the enable. The tracking cases
                    run with both selects at 3, and the gear input is valid only in
                    the update cycle.
tb_reset            no unknown output (dout[20:0]) in reset, hold, 200 cycles of      586 passed
                    random words and writes, after asynchronous assertion and second
                    release, after an assertion inside the acquisition gear
tb_imatra_logic     write port, hold restart, first update at edge 12 after release   256 passed
                    (13 with a fifth write), the acquire fields at their reset
                    values before each start and as written after it, twelve
                    updates of the step answer with the acquire register at reset,
                    at 5 and 8 updates of 3 kp and 9 ki and at 8 updates of 3 kp
                    and ki (word 264), the gear in the strobe cycle of each update,
                    its rise and fall edges and its length in REF cycles, a count
                    lowered during the gear
dcosim_smoke.sp     the logic in d_cosim on kit cells, ten-ones thermometer (w = +5), 0 failures
                    kp 0.5, ki 1/64, presets 140 and 20 and the acquire word 1284
                    (4 updates at 3 kp and 9 ki) written through the port, the gear
                    bit at each update
=================== ================================================================= ==============

The smoke deck drives REF and reset through 50 ohm into kit buffers, the
thermometer from sources through 1 kohm into kit buffers, and loads every
output with a kit inverter. Codes and the gear bit are read back at the
inverters. It checks the preset codes, the word, the gear low in the hold, the
strobe around the first update, the gear in the strobe cycle of each of twelve
updates (high for the first four) and the fine code after each update. Update
k gives floor(140 - 1.5 s - 9 k s/64 + 0.5) for k up to 4 and
floor(140 - 0.5 s - (32 + k) s/64 + 0.5) after, with s = 10. The deck exits
with status 1 on any mismatch. Its figures at typ (tt, 1.2 V, 27 C, schematic
kit cells) are listed below.

======================= ======
Figure                  Value
======================= ======
logic_word              5
logic_coarse            20
logic_fine_preset       140
logic_fine_first        124
logic_fine_last         128
logic_fine_drop_lsb     12
logic_fine_mismatches   0
logic_gear_updates      4
logic_gear_mismatches   0
logic_smoke_failures    0
======================= ======

The smoke run simulates 160 ns with 110 MOS devices on one thread. Alone it
took 20 s of wall time on the shared machine, and ``make logic-test`` took
23 s in all. The deck was run only at typ. A run without the vvp file failed
with status 1. Against the deck's earlier form, with the tracking gear only, a
build with the sign of the proportional path reversed gave 12 mismatches and
exit status 1. A scratch copy of the deck that left din[28] (ki_gear bit 1)
low gave 12 mismatches and exit status 1, so the deck exercises the top data
bit.

Planted errors in scratch copies of the logic (no bubble correction, raw ones
count, reversed integral sign, integrator without clamp, kp off by a factor of
2, second word counted twice, a code register without reset) were each caught
by the Icarus benches above. For the gears, scratch copies with 2 kp in place
of 3 kp, 8 ki in place of 9 ki, ki_gear + 1 in place of its square as the ki
factor, 12 ki in place of 16 ki, the factors applied in the tracking gear as
well, the gear one update too long or one too short, the gear never asserted,
the gear asserted for a count of 0, the gear flop without reset, the acquire
register on address 6, and the geared gain or either product one bit narrower
were each caught by the Icarus benches.

Some errors are caught by one bench only. kp_gear and ki_gear swapped inside
the filter were caught by tb_pi_filter and tb_imatra_logic, but the same swap
in the register fields or at the filter's connection in the top was caught by
tb_imatra_logic alone, in its start at word 264. At equal selects a swap
changes nothing. The gear taken one REF cycle late in the filter was caught by
tb_pi_filter alone, because the top holds the gear over both cycles of a pair.
Selects that reset to 0 were caught only by the reset checks of the fields in
tb_imatra_logic, because every start in the benches that uses the gear writes
its selects. The copies with 2 kp, with ki_gear + 1 as the ki factor and with
the gear one update too long also failed the smoke deck, with 4, 12 and 9
failures and exit status 1. These scratch copies are not part of the project.

8 Rules for the modules still to come
=====================================

The sequencer's wake path, replica_ctrl and lock_detect are not built yet.
The filter has the acquisition and tracking gears only. The wake gear and
the split of the integrator into coarse and fine parts with hysteresis are
not built, so the coarse code holds its preset. The rules below come from the
design review and bind these parts when they are built.

The wake gear holds the integrator and raises the proportional gain, so a DCO
that drifted in standby is held only by a standing error. Before the
sequencer leaves the wake gear it moves the settled proportional correction
into the integrator, and fine acquisition ends on a time-out if ``|w|`` <= 3 for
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
