* =============================================================================
* wiring_top.spice      Stand-in analog top with a tabled TDC word
* =============================================================================

.subckt imatra_top ref_in ref_logic
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 word_clk
+ c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 tail0 tail1 tail2 amp_osc amp_ok
+ div_rst_n div_p0 div_p1 div_p2
+ rep_up rep_dn rep_fll ring17_logic ring19_logic
+ clkout_p clkout_n
+ dco_en div_en buf_en tdc_en rep_en vdd vss

* reference path as in the top
xref_input  ref_pad   ref_in   vdd vss sg13g2_buf_1
xref_driver ref_core  ref_pad  vdd vss sg13g2_buf_4
xref_logic  ref_logic ref_core vdd vss sg13g2_buf_1

* held word and word clock
* The table is written into the run folder by the wiring test, one row per
* change, in the order q14 to q0 and then the word clock.
aword_table [q_held14 q_held13 q_held12 q_held11 q_held10 q_held9 q_held8 q_held7
+            q_held6 q_held5 q_held4 q_held3 q_held2 q_held1 q_held0 word_clk_held] word_table
.model word_table d_source input_file="wiring_word.txt"
aword_out [q_held14 q_held13 q_held12 q_held11 q_held10 q_held9 q_held8 q_held7
+          q_held6 q_held5 q_held4 q_held3 q_held2 q_held1 q_held0 word_clk_held]
+         [q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 word_clk] held_bridge
.model held_bridge dac_bridge out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12

* logic boundary as in the top
xtherm0  therm0  q0  vdd vss sg13g2_buf_1
xtherm1  therm1  q1  vdd vss sg13g2_buf_1
xtherm2  therm2  q2  vdd vss sg13g2_buf_1
xtherm3  therm3  q3  vdd vss sg13g2_buf_1
xtherm4  therm4  q4  vdd vss sg13g2_buf_1
xtherm5  therm5  q5  vdd vss sg13g2_buf_1
xtherm6  therm6  q6  vdd vss sg13g2_buf_1
xtherm7  therm7  q7  vdd vss sg13g2_buf_1
xtherm8  therm8  q8  vdd vss sg13g2_buf_1
xtherm9  therm9  q9  vdd vss sg13g2_buf_1
xtherm10 therm10 q10 vdd vss sg13g2_buf_1
xtherm11 therm11 q11 vdd vss sg13g2_buf_1
xtherm12 therm12 q12 vdd vss sg13g2_buf_1
xtherm13 therm13 q13 vdd vss sg13g2_buf_1
xtherm14 therm14 q14 vdd vss sg13g2_buf_1

* bank code pins, one kit inverter each
xcode_c0 c0_b c0 vdd vss sg13g2_inv_1
xcode_c1 c1_b c1 vdd vss sg13g2_inv_1
xcode_c2 c2_b c2 vdd vss sg13g2_inv_1
xcode_c3 c3_b c3 vdd vss sg13g2_inv_1
xcode_c4 c4_b c4 vdd vss sg13g2_inv_1
xcode_c5 c5_b c5 vdd vss sg13g2_inv_1
xcode_f0 f0_b f0 vdd vss sg13g2_inv_1
xcode_f1 f1_b f1 vdd vss sg13g2_inv_1
xcode_f2 f2_b f2 vdd vss sg13g2_inv_1
xcode_f3 f3_b f3 vdd vss sg13g2_inv_1
xcode_f4 f4_b f4 vdd vss sg13g2_inv_1
xcode_f5 f5_b f5 vdd vss sg13g2_inv_1
xcode_f6 f6_b f6 vdd vss sg13g2_inv_1
xcode_f7 f7_b f7 vdd vss sg13g2_inv_1

* outputs that the test does not use, held low
ramp_osc  amp_osc      vss 10k
ramp_ok   amp_ok       vss 10k
rring17   ring17_logic vss 10k
rring19   ring19_logic vss 10k
rclkout_p clkout_p     vss 10k
rclkout_n clkout_n     vss 10k
rdiv_rst  div_rst_n    vss 1meg

.ends imatra_top
