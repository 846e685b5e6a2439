* =============================================================================
* dco.spice      Settling-run DCO with bank drivers and fitted frequency
* =============================================================================

* The settling run simulates no tank waveform. The tank ports carry the
* frequency as a level instead, 0.1 V a GHz between tankp and tankn, and the
* divider integrates it into the DCO phase.
.subckt dco tankp tankn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2
+ en vbn amp_osc amp_ok vdd vss

* -----------------------------------------------------------------------------
* Bank drivers
* -----------------------------------------------------------------------------

* The banks' own kit inverters, each pair loaded by the gate of its switch.
* The frequency follows the switch gates, so the switch nodes' turn-on time
* of about 1 ns is left out.
xcoarse_in0  cb0 c0 vdd vss sg13g2_inv_1
xcoarse_in1  cb1 c1 vdd vss sg13g2_inv_1
xcoarse_in2  cb2 c2 vdd vss sg13g2_inv_1
xcoarse_in3  cb3 c3 vdd vss sg13g2_inv_2
xcoarse_in4  cb4 c4 vdd vss sg13g2_inv_4
xcoarse_in5  cb5 c5 vdd vss sg13g2_inv_8
xcoarse_on0  con0 cb0 vdd vss sg13g2_inv_1
xcoarse_on1  con1 cb1 vdd vss sg13g2_inv_1
xcoarse_on2  con2 cb2 vdd vss sg13g2_inv_1
xcoarse_on3  con3 cb3 vdd vss sg13g2_inv_2
xcoarse_on4  con4 cb4 vdd vss sg13g2_inv_4
xcoarse_on5  con5 cb5 vdd vss sg13g2_inv_4
xcoarse_gate0 vss con0 vss vss sg13_lv_nmos w=5.4u l=0.13u ng=2 m=1
xcoarse_gate1 vss con1 vss vss sg13_lv_nmos w=5.4u l=0.13u ng=2 m=2
xcoarse_gate2 vss con2 vss vss sg13_lv_nmos w=5.4u l=0.13u ng=2 m=4
xcoarse_gate3 vss con3 vss vss sg13_lv_nmos w=5.4u l=0.13u ng=2 m=8
xcoarse_gate4 vss con4 vss vss sg13_lv_nmos w=5.4u l=0.13u ng=2 m=16
xcoarse_gate5 vss con5 vss vss sg13_lv_nmos w=5.4u l=0.13u ng=2 m=32

xfine_in0  fb0 f0 vdd vss sg13g2_inv_1
xfine_in1  fb1 f1 vdd vss sg13g2_inv_1
xfine_in2  fb2 f2 vdd vss sg13g2_inv_1
xfine_in3  fb3 f3 vdd vss sg13g2_inv_1
xfine_in4  fb4 f4 vdd vss sg13g2_inv_2
xfine_in5  fb5 f5 vdd vss sg13g2_inv_2
xfine_in6  fb6 f6 vdd vss sg13g2_inv_4
xfine_in7  fb7 f7 vdd vss sg13g2_inv_8
xfine_on0  fon0 fb0 vdd vss sg13g2_inv_1
xfine_on1  fon1 fb1 vdd vss sg13g2_inv_1
xfine_on2  fon2 fb2 vdd vss sg13g2_inv_1
xfine_on3  fon3 fb3 vdd vss sg13g2_inv_1
xfine_on4  fon4 fb4 vdd vss sg13g2_inv_1
xfine_on5  fon5 fb5 vdd vss sg13g2_inv_2
xfine_on6  fon6 fb6 vdd vss sg13g2_inv_4
xfine_on7  fon7 fb7 vdd vss sg13g2_inv_4
xfine_gate0 vss fon0 vss vss sg13_lv_nmos w=1u l=0.13u m=1
xfine_gate1 vss fon1 vss vss sg13_lv_nmos w=1u l=0.13u m=2
xfine_gate2 vss fon2 vss vss sg13_lv_nmos w=1u l=0.13u m=4
xfine_gate3 vss fon3 vss vss sg13_lv_nmos w=1u l=0.13u m=8
xfine_gate4 vss fon4 vss vss sg13_lv_nmos w=1u l=0.13u m=16
xfine_gate5 vss fon5 vss vss sg13_lv_nmos w=1u l=0.13u m=32
xfine_gate6 vss fon6 vss vss sg13_lv_nmos w=1u l=0.13u m=64
xfine_gate7 vss fon7 vss vss sg13_lv_nmos w=1u l=0.13u m=128

* -----------------------------------------------------------------------------
* Codes
* -----------------------------------------------------------------------------

* Bits weigh by their level against the supply, so a code edge moves the
* frequency smoothly over the driver's transition.
bcoarse coarse vss v = (v(con0,vss) + 2*v(con1,vss) + 4*v(con2,vss) + 8*v(con3,vss)
+                     + 16*v(con4,vss) + 32*v(con5,vss))/v(vdd,vss)
bfine   fine   vss v = (v(fon0,vss) + 2*v(fon1,vss) + 4*v(fon2,vss) + 8*v(fon3,vss)
+                     + 16*v(fon4,vss) + 32*v(fon5,vss) + 64*v(fon6,vss) + 128*v(fon7,vss))/v(vdd,vss)
rcoarse coarse vss 1meg
rfine   fine   vss 1meg

* -----------------------------------------------------------------------------
* Fitted frequency in GHz
* -----------------------------------------------------------------------------

* Piecewise linear in fine through the three fitted codes at each of the
* locked coarse code and its two neighbours, extended by the end slopes.
bcurve_minus curve_minus vss v = {dco_ghz_minus2}
+ + {(dco_ghz_minus2 - dco_ghz_minus1)/(dco_fine_fit2 - dco_fine_fit1)}*min(v(fine,vss) - {dco_fine_fit2}, 0)
+ + {(dco_ghz_minus3 - dco_ghz_minus2)/(dco_fine_fit3 - dco_fine_fit2)}*max(v(fine,vss) - {dco_fine_fit2}, 0)
bcurve_lock  curve_lock  vss v = {dco_ghz_lock2}
+ + {(dco_ghz_lock2 - dco_ghz_lock1)/(dco_fine_fit2 - dco_fine_fit1)}*min(v(fine,vss) - {dco_fine_fit2}, 0)
+ + {(dco_ghz_lock3 - dco_ghz_lock2)/(dco_fine_fit3 - dco_fine_fit2)}*max(v(fine,vss) - {dco_fine_fit2}, 0)
bcurve_plus  curve_plus  vss v = {dco_ghz_plus2}
+ + {(dco_ghz_plus2 - dco_ghz_plus1)/(dco_fine_fit2 - dco_fine_fit1)}*min(v(fine,vss) - {dco_fine_fit2}, 0)
+ + {(dco_ghz_plus3 - dco_ghz_plus2)/(dco_fine_fit3 - dco_fine_fit2)}*max(v(fine,vss) - {dco_fine_fit2}, 0)
rcurve_minus curve_minus vss 1meg
rcurve_lock  curve_lock  vss 1meg
rcurve_plus  curve_plus  vss 1meg

* Linear in coarse between the fitted codes and beyond them. The tail stops
* with its enable.
bfreq freq vss v = v(en,vss)/v(vdd,vss)*(v(curve_lock,vss)
+ + min(v(coarse,vss) - {dco_coarse_fit}, 0)*(v(curve_lock,vss) - v(curve_minus,vss))
+ + max(v(coarse,vss) - {dco_coarse_fit}, 0)*(v(curve_plus,vss) - v(curve_lock,vss)))
rfreq freq vss 1meg

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------

* frequency level about the tank's centre tap
btankp tankp_source vss v = v(vdd,vss) + 0.05*v(freq,vss)
btankn tankn_source vss v = v(vdd,vss) - 0.05*v(freq,vss)
rtankp tankp_source tankp 50
rtankn tankn_source tankn 50

* amplitude flags, read as reached
ramp_osc amp_osc vdd 10k
ramp_ok  amp_ok  vdd 10k

.ends dco
