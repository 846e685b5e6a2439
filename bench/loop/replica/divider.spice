* =============================================================================
* divider.spice      DIV from the bench for the replica pass
* =============================================================================

* DIV follows REF's source by replica_div_lag_s and reaches the TDC through
* the two kit buffers that REF takes in the top, so it arrives at the TDC's
* pins with REF's edges and delay. The CML outputs rest high.
.subckt divider inp inn div out2p out2n rst_n p0 p1 p2 en vbn vdd vss

vdiv     div_source  vss  pulse(0 {vdd} {replica_ref_delay_s + replica_div_lag_s} 30p 30p
+                           {replica_period_s/2 - 30p} {replica_period_s})
rdiv     div_source  div_in   50
xinput   div_pad     div_in   vdd vss  sg13g2_buf_1
xdriver  div         div_pad  vdd vss  sg13g2_buf_4

rout2p   out2p  vdd  100
rout2n   out2n  vdd  100

.ends divider
