* =============================================================================
* imatra_top.spice      Analog top of Imatra-Lock, every block wired
* =============================================================================

.subckt imatra_top ref_in ref_logic
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 word_clk
+ c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 tail0 tail1 tail2 amp_osc amp_ok
+ div_rst_n div_p0 div_p1 div_p2
+ rep_up rep_dn rep_fll ring17_logic ring19_logic
+ clkout_p clkout_n
+ dco_en div_en buf_en tdc_en rep_en vdd vss

* -----------------------------------------------------------------------------
* Reference input
* -----------------------------------------------------------------------------

* The input buf_1 keeps the pad light; the buf_4 drives the TDC entry cell,
* the replica PFD, the logic's clock buffer and 20 fF of route.
xref_input  ref_pad  ref_in   vdd vss sg13g2_buf_1
xref_driver ref_core ref_pad  vdd vss sg13g2_buf_4
xref_logic  ref_logic ref_core vdd vss sg13g2_buf_1

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

xbias vbn vbp vdd vss bias_core

* -----------------------------------------------------------------------------
* Replica loop and TDC
* -----------------------------------------------------------------------------

xreplica ref_core vreg_s vreg_f ring17_ls ring19_ls rep_up rep_dn rep_fll
+ rep_en vbn vbp vdd vss replica

xtdc ref_core div
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 word_clk
+ tdc_en vreg_s vreg_f vdd vss tdc_core

* -----------------------------------------------------------------------------
* DCO, divider and output buffer
* -----------------------------------------------------------------------------

xdco tankp tankn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 tail0 tail1 tail2
+ dco_en vbn amp_osc_dco amp_ok_dco vdd vss dco

xdivider tankp tankn div out2p out2n div_rst_n div_p0 div_p1 div_p2
+ div_en vbn vdd vss divider

xoutput out2p out2n clkout_p clkout_n buf_en vbn vdd vss cml_buf

* -----------------------------------------------------------------------------
* Logic boundary
* -----------------------------------------------------------------------------

* Each held TDC bit, amplitude flag and ring output reaches the logic
* through one buf_1, the load of a logic input.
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

xamp_osc amp_osc amp_osc_dco vdd vss sg13g2_buf_1
xamp_ok  amp_ok  amp_ok_dco  vdd vss sg13g2_buf_1

xring17 ring17_logic ring17_ls vdd vss sg13g2_buf_1
xring19 ring19_logic ring19_ls vdd vss sg13g2_buf_1

* -----------------------------------------------------------------------------
* Top-level wire loads
* -----------------------------------------------------------------------------

* Estimated routes: REF across the TDC and replica, DIV from the divider to the
* TDC entry, the tank to the divider, and the first divider stage to the buffer.
xwire_ref   ref_core vss cparasitic C=20f
xwire_div   div      vss cparasitic C=10f
xwire_tankp tankp    vss cparasitic C=5f
xwire_tankn tankn    vss cparasitic C=5f
xwire_out2p out2p    vss cparasitic C=5f
xwire_out2n out2n    vss cparasitic C=5f

.ends imatra_top
