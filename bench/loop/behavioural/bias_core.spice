* =============================================================================
* bias_core.spice      Behavioural bias stand-in, fixed mirror gates
* =============================================================================

.subckt bias_core vbn vbp vdd vss
vbn_source vbn_source vss 0.55
vbp_source vbp_source vss 0.65
rbn vbn_source vbn 1k
rbp vbp_source vbp 1k
.ends bias_core
