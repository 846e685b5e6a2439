* =============================================================================
* divider.spice      Settling-run divider, a DCO phase integrator drawing DIV
* =============================================================================

* The DCO's tank ports carry its frequency, 0.1 V a GHz. The divider
* integrates it into the phase of DIV in cycles and draws DIV from that
* phase through the real divider's output inverters. The release state is
* not modelled, so the settle bench releases from state 0 only.
.subckt divider inp inn div out2p out2n rst_n p0 p1 p2 en vbn vdd vss

* -----------------------------------------------------------------------------
* Release
* -----------------------------------------------------------------------------

* cmos_div4's hold inverter, the reset's load and threshold
xhold hold rst_n vdd vss sg13g2_inv_1
brun  run  vss v = max(0, min(1, v(en,vss)/v(vdd,vss))) * max(0, min(1, 1 - v(hold,vss)/v(vdd,vss)))
rrun  run  vss 1meg

* -----------------------------------------------------------------------------
* Phase
* -----------------------------------------------------------------------------

* One volt is one DIV cycle, 32 DCO cycles. In reset the phase is pulled to
* div_hold_cycles over 1 ns, where DIV is low, and it integrates freely once
* released, so the node carries no leak.
cphase phase vss 1p
bphase vss phase i = 1p*v(run,vss)*10e9*v(inp,inn)/32
+                  + 1m*(1 - v(run,vss))*({div_hold_cycles} - v(phase,vss))

* Last stage of the divide-by-four, its rising edge where the phase less
* the divider's core delay, from a tank edge to that node, is a whole
* cycle. A gain of 48.6 gives 30 ps from 10 to 90 % at 240 MHz.
bstage stage vss v = v(vdd,vss)/2*(1 + tanh(48.6*sin(6.283185307
+ *(v(phase,vss) - {div_core_delay_s}*10e9*v(inp,inn)/32))))

* -----------------------------------------------------------------------------
* Output stage
* -----------------------------------------------------------------------------

* cmos_div4's own inverters drive DIV to the TDC
xout_inv   stage_n stage   vdd vss sg13g2_inv_1
xout_drive div     stage_n vdd vss sg13g2_inv_2

* First stage output, held in one state: the settling run carries no DCO/2
* waveform, so the output buffer sits at a static input.
bout2p out2p_source vss v = v(vdd,vss) - 0.1
bout2n out2n_source vss v = v(vdd,vss) - 0.4
rout2p out2p_source out2p 1k
rout2n out2n_source out2n 1k

* cml2cmos tail gate, the divider's load on vbn
xtail_gate vss vbn vss vss sg13_lv_nmos w=4u l=1u m=5

.ends divider
