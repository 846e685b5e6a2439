* =============================================================================
* divider.spice      DCO divide-by-32 chain with preset and CMOS output
* =============================================================================

.subckt divider inp inn div out2p out2n rst_n p0 p1 p2 en vbn vdd vss

* CML divide-by-two stages
xstage1  inp   inn   out2p out2n rst_n p0 en vbn vdd vss  cml_div2
xstage2  out2p out2n out4p out4n rst_n p1 en vdd vss      cml_div2_small
xstage3  out4p out4n out8p out8n rst_n p2 en vdd vss      cml_div2_small

* conversion and CMOS divide-by-four
xconvert out8p out8n clock8 en vbn vdd vss                cml2cmos
xdiv4    clock8 rst_n div vdd vss                         cmos_div4

.ends divider
