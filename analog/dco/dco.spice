* =============================================================================
* dco.spice      LC oscillator with capacitor banks and amplitude detector
* =============================================================================

.subckt dco tankp tankn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 en vbn
+           amp_osc amp_ok vdd vss

* tank coil
xcoil    tankp tankn vdd vss                          coil_pi

* pair, trimmed tail and fixed capacitance
xcore    tankp tankn t0 t1 t2 en vbn vdd vss          dco_core

* capacitor banks
xcoarse  tankp tankn c0 c1 c2 c3 c4 c5 vdd vss        dco_bank_coarse
xfine    tankp tankn f0 f1 f2 f3 f4 f5 f6 f7 vdd vss  dco_bank_fine

* swing detector for the tail trim
xamp     tankp tankn en vbn amp_osc amp_ok vdd vss    dco_amp

.ends dco
