* =============================================================================
* divider.spice      Behavioural divide-by-32 stand-in with preset release
* =============================================================================

.subckt divider inp inn div out2p out2n rst_n p0 p1 p2 en vbn vdd vss

* input bridges
aclock   [%vd(inp inn)] [clock] clock_bridge
arelease [rst_n p0 p1 p2] [run state0 state1 state2] level_bridge
.model clock_bridge adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
.model level_bridge adc_bridge in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12

* held state while reset
ahold    run    hold inverter
aset0   [hold state0] set0   and2
aset1   [hold state1] set1   and2
aset2   [hold state2] set2   and2
aclear0  state0 low0 inverter
aclear1  state1 low1 inverter
aclear2  state2 low2 inverter
areset0 [hold low0] reset0 and2
areset1 [hold low1] reset1 and2
areset2 [hold low2] reset2 and2
.model inverter d_inverter rise_delay=1e-12 fall_delay=1e-12
.model and2 d_and rise_delay=1e-12 fall_delay=1e-12

* ripple chain of five toggle stages
astage0 next0 clock set0 reset0 q0 next0 toggle
astage1 next1 next0 set1 reset1 q1 next1 toggle
astage2 next2 next1 set2 reset2 q2 next2 toggle
astage3 next3 next2 null hold   q3 next3 toggle
astage4 next4 next3 null hold   q4 next4 toggle
.model toggle d_dff clk_delay=2e-12 set_delay=2e-12 reset_delay=2e-12 rise_delay=1e-12 fall_delay=1e-12

* outputs
aout_div  [q4]    [div_source]   cmos_out
aout_cml  [q0 next0] [out2p out2n] cml_out
.model cmos_out dac_bridge out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12
.model cml_out  dac_bridge out_low=0.9 out_high=1.2 t_rise=20e-12 t_fall=20e-12
rdiv div_source div 100

.ends divider
