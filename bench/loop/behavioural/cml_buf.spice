* =============================================================================
* cml_buf.spice      Behavioural output buffer stand-in
* =============================================================================

.subckt cml_buf inp inn outp outn en vbn vdd vss
boutp outp_source vss v = v(inp,vss)
boutn outn_source vss v = v(inn,vss)
routp outp_source outp 100
routn outn_source outn 100
.ends cml_buf
