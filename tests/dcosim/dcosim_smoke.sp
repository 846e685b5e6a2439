* imatra_logic in d_cosim: constant word of +5 against the known answer in both gears

* =============================================================================
* dcosim_smoke.sp      Logic in d_cosim with kit cells, known answer
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd    = 1.2
.param tref   = {1/240e6}
.param tstart = 1n
.param tedge  = 30p

* supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* =============================================================================
* Stimulus
* =============================================================================

* REF and reset through kit buffers
vref       ref_source  0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
rref       ref_source  ref_pad   50
xref       ref_logic   ref_pad   vdd vss sg13g2_buf_1

* word clock, REF 1.3 ns late as the TDC's shifter gives it
vword      word_source 0 pulse(0 {vdd} {tstart+1.3n} {tedge} {tedge} {tref/2-tedge} {tref})
rword      word_source word_pad  50
xword      word_logic  word_pad  vdd vss sg13g2_buf_1

vreset     reset_source 0 pwl(0 0 {tstart+2.5*tref} 0 {tstart+2.5*tref+tedge} {vdd})
rreset     reset_source reset_pad 50
xreset     reset_logic  reset_pad vdd vss sg13g2_buf_1

* thermometer of ten ones, w = +5
vtherm_one   therm_one   0 {vdd}
vtherm_zero  therm_zero  0 0
rtherm0    therm_one   therm_pad0   1k
rtherm1    therm_one   therm_pad1   1k
rtherm2    therm_one   therm_pad2   1k
rtherm3    therm_one   therm_pad3   1k
rtherm4    therm_one   therm_pad4   1k
rtherm5    therm_one   therm_pad5   1k
rtherm6    therm_one   therm_pad6   1k
rtherm7    therm_one   therm_pad7   1k
rtherm8    therm_one   therm_pad8   1k
rtherm9    therm_one   therm_pad9   1k
rtherm10   therm_zero  therm_pad10  1k
rtherm11   therm_zero  therm_pad11  1k
rtherm12   therm_zero  therm_pad12  1k
rtherm13   therm_zero  therm_pad13  1k
rtherm14   therm_zero  therm_pad14  1k
xtherm0    therm0   therm_pad0   vdd vss sg13g2_buf_1
xtherm1    therm1   therm_pad1   vdd vss sg13g2_buf_1
xtherm2    therm2   therm_pad2   vdd vss sg13g2_buf_1
xtherm3    therm3   therm_pad3   vdd vss sg13g2_buf_1
xtherm4    therm4   therm_pad4   vdd vss sg13g2_buf_1
xtherm5    therm5   therm_pad5   vdd vss sg13g2_buf_1
xtherm6    therm6   therm_pad6   vdd vss sg13g2_buf_1
xtherm7    therm7   therm_pad7   vdd vss sg13g2_buf_1
xtherm8    therm8   therm_pad8   vdd vss sg13g2_buf_1
xtherm9    therm9   therm_pad9   vdd vss sg13g2_buf_1
xtherm10   therm10  therm_pad10  vdd vss sg13g2_buf_1
xtherm11   therm11  therm_pad11  vdd vss sg13g2_buf_1
xtherm12   therm12  therm_pad12  vdd vss sg13g2_buf_1
xtherm13   therm13  therm_pad13  vdd vss sg13g2_buf_1
xtherm14   therm14  therm_pad14  vdd vss sg13g2_buf_1

* configuration writes
* Writes land on REF edges 5 to 9: kp 256 (0.5), ki 512 (1/64), preset fine
* 140, preset coarse 20, and the acquire register 1284 (4 updates at 3 kp and
* 9 ki). The port stands for the register block, which sits inside the logic,
* so its bits go straight to the bridge.
vaddress0  address0  0 pwl(0 0 {tstart+4.5*tref} 0 {tstart+4.5*tref+tedge} {vdd} {tstart+5.5*tref} {vdd}
+                          {tstart+5.5*tref+tedge} 0 {tstart+6.5*tref} 0 {tstart+6.5*tref+tedge} {vdd}
+                          {tstart+7.5*tref} {vdd} {tstart+7.5*tref+tedge} 0 {tstart+8.5*tref} 0
+                          {tstart+8.5*tref+tedge} {vdd} {tstart+9.5*tref} {vdd} {tstart+9.5*tref+tedge} 0)
vaddress1  address1  0 pwl(0 0 {tstart+5.5*tref} 0 {tstart+5.5*tref+tedge} {vdd} {tstart+7.5*tref} {vdd}
+                          {tstart+7.5*tref+tedge} 0)
vaddress2  address2  0 pwl(0 0 {tstart+7.5*tref} 0 {tstart+7.5*tref+tedge} {vdd} {tstart+9.5*tref} {vdd}
+                          {tstart+9.5*tref+tedge} 0)
vdata2     data2     0 pwl(0 0 {tstart+6.5*tref} 0 {tstart+6.5*tref+tedge} {vdd} {tstart+9.5*tref} {vdd}
+                          {tstart+9.5*tref+tedge} 0)
vdata3     data3     0 pwl(0 0 {tstart+6.5*tref} 0 {tstart+6.5*tref+tedge} {vdd} {tstart+7.5*tref} {vdd}
+                          {tstart+7.5*tref+tedge} 0)
vdata4     data4     0 pwl(0 0 {tstart+7.5*tref} 0 {tstart+7.5*tref+tedge} {vdd} {tstart+8.5*tref} {vdd}
+                          {tstart+8.5*tref+tedge} 0)
vdata7     data7     0 pwl(0 0 {tstart+6.5*tref} 0 {tstart+6.5*tref+tedge} {vdd} {tstart+7.5*tref} {vdd}
+                          {tstart+7.5*tref+tedge} 0)
vdata8     data8     0 pwl(0 0 {tstart+4.5*tref} 0 {tstart+4.5*tref+tedge} {vdd} {tstart+5.5*tref} {vdd}
+                          {tstart+5.5*tref+tedge} 0 {tstart+8.5*tref} 0 {tstart+8.5*tref+tedge} {vdd}
+                          {tstart+9.5*tref} {vdd} {tstart+9.5*tref+tedge} 0)
vdata9     data9     0 pwl(0 0 {tstart+5.5*tref} 0 {tstart+5.5*tref+tedge} {vdd} {tstart+6.5*tref} {vdd}
+                          {tstart+6.5*tref+tedge} 0)
vdata10    data10    0 pwl(0 0 {tstart+8.5*tref} 0 {tstart+8.5*tref+tedge} {vdd} {tstart+9.5*tref} {vdd}
+                          {tstart+9.5*tref+tedge} 0)

* =============================================================================
* Logic
* =============================================================================

* din[31:0], listed from bit 31 down
aadc_logic [ address2 address1 address0
+            data10 data9 data8 data7 0 0 data4 data3 data2 0 0
+            therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7
+            therm6 therm5 therm4 therm3 therm2 therm1 therm0
+            word_logic reset_logic ref_logic ]
+          [ din31 din30 din29 din28 din27 din26 din25 din24 din23 din22 din21 din20
+            din19 din18 din17 din16 din15 din14 din13 din12 din11 din10 din9 din8
+            din7 din6 din5 din4 din3 din2 din1 din0 ] adc_logic

* dout[20:0], listed from bit 20 down
alogic [ din31 din30 din29 din28 din27 din26 din25 din24 din23 din22 din21 din20
+        din19 din18 din17 din16 din15 din14 din13 din12 din11 din10 din9 din8
+        din7 din6 din5 din4 din3 din2 din1 din0 ]
+      [ dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10
+        dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ] imatra_logic

adac_logic [ dout20 dout19 dout18 dout17 dout16 dout15 dout14 dout13 dout12 dout11 dout10
+            dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ]
+          [ acquire word_valid word4 word3 word2 word1 word0
+            fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+            coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 ] dac_logic

* Bridge delays follow the kit: 20 ps is the inv_1 intrinsic delay and 200 ps
* the dfrbp_1 clock-to-Q into a light load, both at typ.
.model adc_logic    adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model imatra_logic d_cosim    (simulation="ivlng" sim_args=["imatra_logic.vvp"] delay=200p)
.model dac_logic    dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)

* =============================================================================
* Loads
* =============================================================================

xload_acquire  acquire_b     acquire     vdd vss sg13g2_inv_1
xload_valid    word_valid_b  word_valid  vdd vss sg13g2_inv_1
xload_word4    word4_b       word4       vdd vss sg13g2_inv_1
xload_word3    word3_b       word3       vdd vss sg13g2_inv_1
xload_word2    word2_b       word2       vdd vss sg13g2_inv_1
xload_word1    word1_b       word1       vdd vss sg13g2_inv_1
xload_word0    word0_b       word0       vdd vss sg13g2_inv_1
xload_fine7    fine7_b       fine7       vdd vss sg13g2_inv_1
xload_fine6    fine6_b       fine6       vdd vss sg13g2_inv_1
xload_fine5    fine5_b       fine5       vdd vss sg13g2_inv_1
xload_fine4    fine4_b       fine4       vdd vss sg13g2_inv_1
xload_fine3    fine3_b       fine3       vdd vss sg13g2_inv_1
xload_fine2    fine2_b       fine2       vdd vss sg13g2_inv_1
xload_fine1    fine1_b       fine1       vdd vss sg13g2_inv_1
xload_fine0    fine0_b       fine0       vdd vss sg13g2_inv_1
xload_coarse5  coarse5_b     coarse5     vdd vss sg13g2_inv_1
xload_coarse4  coarse4_b     coarse4     vdd vss sg13g2_inv_1
xload_coarse3  coarse3_b     coarse3     vdd vss sg13g2_inv_1
xload_coarse2  coarse2_b     coarse2     vdd vss sg13g2_inv_1
xload_coarse1  coarse1_b     coarse1     vdd vss sg13g2_inv_1
xload_coarse0  coarse0_b     coarse0     vdd vss sg13g2_inv_1

* =============================================================================
* Run and checks
* =============================================================================

.control
set num_threads=1
option method=trap
tran 5p 160n 0 10p

* codes read back through the kit inverters
let half   = 0.6
let fine   = (v(fine0_b) lt half) + 2*(v(fine1_b) lt half) + 4*(v(fine2_b) lt half)
+          + 8*(v(fine3_b) lt half) + 16*(v(fine4_b) lt half) + 32*(v(fine5_b) lt half)
+          + 64*(v(fine6_b) lt half) + 128*(v(fine7_b) lt half)
let coarse = (v(coarse0_b) lt half) + 2*(v(coarse1_b) lt half) + 4*(v(coarse2_b) lt half)
+          + 8*(v(coarse3_b) lt half) + 16*(v(coarse4_b) lt half) + 32*(v(coarse5_b) lt half)
let word   = (v(word0_b) lt half) + 2*(v(word1_b) lt half) + 4*(v(word2_b) lt half)
+          + 8*(v(word3_b) lt half) - 16*(v(word4_b) lt half)
let valid  = v(word_valid_b) lt half
let gear   = v(acquire_b) lt half

* Tracking starts on REF edge 13 and updates fall on edges 15, 17, 19 and so
* on, the first four in the acquisition gear (1.5 and 9/64). Each code is
* read in the middle of the following cycle and each gear in the middle of
* its strobe cycle. A failed meas keeps its old value, so every reading
* starts from -99.
let tref     = 1/240e6
let tstart   = 1e-9
let kp       = 0.5
let ki       = 1/64
let gear_end = 4
let kp_scale = 3
let ki_scale = 9
let preset   = 140
let pair     = 10
let failures = 0

let t_read = tstart + 12.5*tref
let reading = -99
meas tran reading find gear at=$&t_read
let gear_hold = reading
let t_read = tstart + 14.5*tref
let reading = -99
meas tran reading find fine at=$&t_read
let fine_preset = reading
let reading = -99
meas tran reading find coarse at=$&t_read
let coarse_code = reading
let reading = -99
meas tran reading find word at=$&t_read
let word_value = reading
let reading = -99
meas tran reading find valid at=$&t_read
let strobe_before = reading
let t_read = tstart + 15.5*tref
let reading = -99
meas tran reading find valid at=$&t_read
let strobe_after = reading

if gear_hold ne 0
  let failures = failures + 1
end
if fine_preset ne preset
  let failures = failures + 1
end
if coarse_code ne 20
  let failures = failures + 1
end
if word_value ne 5
  let failures = failures + 1
end
if strobe_before ne 1
  let failures = failures + 1
end
if strobe_after ne 0
  let failures = failures + 1
end

let mismatches      = 0
let gear_mismatches = 0
let gear_updates    = 0
let fine_first      = -99
let fine_last       = -99
let k = 1
while k le 12
  let t_read = tstart + (12.5 + 2*k)*tref
  let reading = -99
  meas tran reading find gear at=$&t_read
  let gear_expected = k le gear_end
  if reading ne gear_expected
    let gear_mismatches = gear_mismatches + 1
    echo "update $&k: gear $&reading, expected $&gear_expected"
  end
  if reading eq 1
    let gear_updates = gear_updates + 1
  end

  if k le gear_end
    let expected = floor(preset - kp_scale*kp*pair - ki_scale*k*ki*pair + 0.5)
  else
    let expected = floor(preset - kp*pair - (ki_scale*gear_end + k - gear_end)*ki*pair + 0.5)
  end
  let t_read  = tstart + (13.5 + 2*k)*tref
  let reading = -99
  meas tran reading find fine at=$&t_read
  if reading ne expected
    let mismatches = mismatches + 1
    echo "update $&k: fine $&reading, expected $&expected"
  end
  if k eq 1
    let fine_first = reading
  end
  let fine_last = reading
  let k = k + 1
end
let failures = failures + mismatches + gear_mismatches
let fine_drop = fine_preset - fine_last

echo "logic_word = $&word_value"
echo "logic_coarse = $&coarse_code"
echo "logic_fine_preset = $&fine_preset"
echo "logic_fine_first = $&fine_first"
echo "logic_fine_last = $&fine_last"
echo "logic_fine_drop_lsb = $&fine_drop"
echo "logic_fine_mismatches = $&mismatches"
echo "logic_gear_updates = $&gear_updates"
echo "logic_gear_mismatches = $&gear_mismatches"
echo "logic_smoke_failures = $&failures"

if failures ne 0
  quit 1
end
quit 0
.endc

.end
