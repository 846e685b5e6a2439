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

The filter has three gears. The acquisition gear multiplies kp by 1, 2, 3
or 4 and ki by 1, 4, 9 or 16, as selected in the acquire register, and the
tracking gear takes kp and ki as written. At equal selects the ki factor is
the square of the kp factor, which keeps the loop's damping. The selects
reset to 3 kp and 9 ki. When tracking starts, the sequencer holds the
acquisition gear for exactly the number of filter updates written in the
acquire register and then changes to the tracking gear. The count is a
register setting and never depends on the error, so a model of the loop
changes gear at the same word as the logic. The integrator carries over
unchanged at every change of gear.

The lock gear takes over from the tracking gear once the lock detector
reports LOCK, and the acquisition gear takes precedence over it. In lock the
phase error stays inside one TDC step, so the word is +1 or -1 and the TDC
acts as a bang-bang detector whose gain is set by the rms error at its input
rather than by the step, several times the linear gain that kp and ki assume.
The lock gear therefore runs on its own gains, kp_lock and ki_lock, about a
quarter of kp and a sixteenth of ki. Its proportional step is then mostly
below one fine code, so the gear carries the fraction of the fine code from
update to update (first-order noise shaping) in place of the rounding half.
With rounding alone the step would be lost in the dead band, whatever the
gain.

The lock gear's update is given below in the filter's own units, with the
integrator I and the fraction r in fine LSB times 2^15, kp_lock in 2^-9 and
ki_lock in 2^-15 per unit of s.

::

   I   = clamp(I - ki_lock s, 0, 255 x 2^15)
   sum = I - 64 kp_lock s + r
   sum < 0               fine = 0,                  r = 0
   sum > 255 x 2^15      fine = 255,                r = 0
   otherwise             fine = floor(sum / 2^15),  r = sum mod 2^15

The fraction is a 15-bit register. It is zero after reset and after the
preset load, and every update in the acquisition or tracking gear sets it to
zero. The acquisition and tracking gears give the same codes bit for bit as
the filter without a lock gear.

The lock detector (lock_detect) takes one word every REF cycle while the loop
tracks, that is every word that enters a pair sum, and nothing during the
preset load and hold. Its rules are listed below.

========== ==================================================================
Event      Rule
========== ==================================================================
LOCK       64 consecutive words with ``|w|`` = 1 whose sum is within
           +-LockSumMax (16) set lock. Any other word before the 64th
           restarts the count and the sum. A 64th unit word that leaves the
           sum beyond 16 restarts both, and the next word begins a new block
           of 64. Once set, lock stays set through larger words and is
           cleared only by a loss of lock.
LOL        8 or more saturated words (w = +15 or -15) among the last 16, or
           the fine code at 0 or 255 after an update. A loss clears lock,
           the count, the sum and the 16-word window, and sets the sticky
           lol flag.
mask       While asserted, the count, the sum and the window are held at
           zero and neither LOCK nor LOL can occur. Lock and lol keep their
           values, and an update made under the mask is not checked for a
           rail.
load       The sequencer's preset load and hold clear lock, the count, the
           sum, the window and lol.
========== ==================================================================

The sum counts each +1 word as +1 and each -1 word as -1. A settled loop's
words in lock alternate in short runs, so the sum of a block stays small,
while a loop that still holds a frequency error in its proportional path
drifts with words of one sign. Such a block restarts the count instead of
setting lock, so the filter does not take the lock gear's small gains before
the integrator has taken up the error.

The mask input is tied low in this version. It is meant for calibration and
the wake window, which are not built yet. Lock drives the filter's gear and
is not brought out to dout, and lol has no read port yet.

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
lock_detect    lock after 64 balanced unit words, sticky loss of lock, mask and load
pi_filter      geared gains, lock gear with carried fraction, clamps, bank codes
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
6       kp_lock         9:0   unsigned, 2^-9       107         0.209 LSB per unit of s
7       ki_lock         9:0   unsigned, 2^-15      31          0.000946 LSB per unit of s
======= =============== ===== ==================== =========== ========================

The code registers reset to 128 and 32 and hold those codes while reset is
asserted. kp_lock and ki_lock reset to a quarter of kp's and a sixteenth of
ki's reset value, rounded down. Note that the calibration rule of section 4
gives 108 for kp_lock at the Kdco for which kp resets to 430.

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

The lock gear's gains have the same formats. Calibration sets them from the
same kp in LSB per unit of s, each rounded half up, as listed below.

========== ================ ======= ========== ================== ======= ==========
Kdco (kHz) 128 kp           kp_lock resolution 32768 kp / 880     ki_lock resolution
========== ================ ======= ========== ================== ======= ==========
150        179.20           179     0.56 %     52.13              52      1.9 %
250        107.52           108     0.93 %     31.28              31      3.2 %
400        67.20            67      1.5 %      19.55              20      5.0 %
========== ================ ======= ========== ================== ======= ==========

kp reaches 1.998 and ki 0.0312, so the formats cover Kdco from 122 kHz
upwards. A lower Kdco, as the calibration's range of 0.5 to 2 times nominal
allows, needs a wider ki field. The integrator holds 8 integer and 15
fractional bits of the fine code.

In the acquisition gear kp reaches 7.99 and ki 0.500 at the largest selects.
The factors are small constant multiplies (1 to 4 for kp, 1, 4, 9 or 16 for
ki). The geared gains take 12 and 14 bits and their products with the pair
sum 18 and 20 bits, which hold 4 x 1023 and 16 x 1023 times any 6-bit pair
sum (-32 to +31), beyond the words' range of -30 to +30. The lock gear uses
the same products with a factor of 1. The tracking gear gives the same
results bit for bit as the filter without gears, whatever the selects.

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
first word to the lock detector 7, or m+5
earliest lock                   70, or m+68, at the 64th word of a balanced block
earliest lock-gear update       72, or m+70
=============================== ===========================================

For N = 0 acquire never rises and the first update at edge 8 (or m+6) is in
the tracking gear. acquire is a flop output and changes at the REF edges
above, so it is stable in the strobe cycle of every update. Lock is a flop
output as well, and the update at the edge where it rises still runs in the
tracking gear. A lock that rises inside the acquisition gear takes effect at
the first update after the gear ends.

The fine code written at an update edge is checked for a rail at the next
REF edge, together with the word taken there. A loss at that edge drops that
word, so the count and the sum restart with the word after it, and a loss on
the edge of the 64th unit word leaves lock clear.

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
tb_pi_filter        decoder and filter on tests/cases/pi_filter_steps.txt: step       754 passed
                    answer and sign in the tracking gear and at 3 kp with ki, 3 kp
                    with 9 ki, 4 kp with 16 ki and kp with ki, steps at 2 kp with 4
                    ki and at unequal selects in both orders, the change from
                    acquisition to tracking after four updates, kp and ki of 1023
                    with pair sums of +30 and -30 in three gears, pair sums of +31
                    and -32 fed straight to the filter with the integrator read back,
                    proportional resolution, both rails with recovery, unequal words
                    in both orders, no update without the enable. In the lock gear:
                    a quarter code that tracking rounds away and the lock gear
                    carries, the reset gains on words of +-1 and -3, the change back
                    to tracking and into the lock gear again, the acquisition gear
                    taking precedence, the fraction cleared by a load and at each
                    rail, the integrator clamp, kp_lock and ki_lock of 1023 with
                    pair sums of +-30, +31 and -32. The tracking cases run with
                    both selects at 3 and the lock gains at 1023, and the gear and
                    lock inputs are valid only in the update cycle.
tb_lock_detect      lock at the 64th unit word and not the 63rd, a word of 3 or -3    85 passed
                    restarting the count, no lock on 64 words of +1 or of -1 and
                    lock on the next block of 64, lock at sums of +16 and -16 and
                    not at +18 or -18, the sum cleared by a word of 3, the mask, a
                    loss and a load, words without the enable, lock held through
                    words of 5, -7, +15 and -15, lol on 8 saturated words in 16
                    and not on 7, the window and count after a loss, the sticky
                    flag through a new lock, the fine code at 0 and 255 after an
                    update and not at 1, 254 or without an update, a loss on the
                    64th word, the mask over the count, the window, both rails and
                    a masked update, load and asynchronous reset. Every lock is
                    reached on unit words of both signs.
tb_reset            no unknown output (dout[20:0], lock and lol) in reset, hold, 200  780 passed
                    cycles of random words and writes, after asynchronous assertion
                    and second release, after an assertion inside the acquisition
                    gear and one inside the lock gear, reached on words of +1 and
                    -1 in turn
tb_imatra_logic     write port, hold restart, first update at edge 12 after release   327 passed
                    (13 with a fifth write), the acquire fields, kp_lock and ki_lock
                    at their reset values before each start and as written after it,
                    twelve updates of the step answer with the acquire register at
                    reset, at 5 and 8 updates of 3 kp and 9 ki and at 8 updates of 3
                    kp and ki (word 264), the gear in the strobe cycle of each
                    update, its rise and fall edges and its length in REF cycles, a
                    count lowered during the gear, lock at update 32 on words of +1
                    and -1 in turn, code 128 in tracking and the lock gear's codes
                    on words of +1 from update 33, lol one cycle after an update to
                    code 0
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
took 20 s of wall time on the shared machine, and ``make logic-test`` with its
five Icarus benches took 33 s in all. The deck was run only at typ. A run
without the vvp file failed with status 1. Against the deck's earlier form,
with the tracking gear only, a build with the sign of the proportional path
reversed gave 12 mismatches and exit status 1. A scratch copy of the deck that
left din[28] (ki_gear bit 1) low gave 12 mismatches and exit status 1, so the
deck exercises the top data bit.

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
failures and exit status 1.

For the lock gear and the detector, scratch copies with the fraction kept over
a tracking update, over a clamp or over a load, the rounding half in place of
the fraction, the lock gear ahead of the acquisition gear, kp in place of
kp_lock, ki in place of ki_lock, kp_lock halved, lock at the 63rd word, a
window of 17 words, lol on 7 saturated words, a mask that leaves the count, a
masked update checked after the mask, a load that leaves lol set, a larger
word that clears lock, a rail check without the update, the enable ignored
altogether or for the window, a loss that shifts its own word into the window,
kp_lock resetting to 108, addresses 6 and 7 swapped, and in the top lock tied
low, the detector enabled in update cycles only, its fine input tied to 128 or
kp on the filter's kp_lock input were each caught by the Icarus benches. A
copy in which a loss holds the window instead of clearing it passed every
bench. Its window then holds at most 7 saturated words, so a second loss needs
another saturated word, which restarts the count anyway, and no output
differs. A scratch bench also drove the former filter and this one side by
side for 2,000,000 REF cycles of random inputs, with lock low or inside the
acquisition gear, and found no difference in the codes or the integrator.
For the balance condition, scratch copies of the detector that keep the sum
over a load, over the mask, over a loss, over a word of 3 or over a restarted
block, that set lock on every 64th unit word and that take a sum of -16 as out
of bound were each caught by tb_lock_detect. These scratch copies are not part
of the project.

8 Rules for the modules still to come
=====================================

The sequencer's wake path, replica_ctrl and gain_cal are not built yet, so
the lock detector's mask is tied low. The wake gear and the split of the
integrator into coarse and fine parts with hysteresis are not built, so the
coarse code holds its preset. The rules below come from the design review and
bind these parts when they are built.

The sequencer asserts the lock detector's mask during calibration and during
the wake window, so that the calibration legs and a saturated first word after
wake do not trip LOL. Calibration scales kp_lock and ki_lock by the rule of
section 4 together with kp and ki.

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
not from the linear crossover formula of section 4 alone. The same holds for
the lock gear's gains.
