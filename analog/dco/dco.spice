* =============================================================================
* dco.spice      LC oscillator with coarse and fine capacitor banks
* =============================================================================

.subckt dco tankp tankn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 en vbn vdd vss

* tank coil
xcoil    tankp tankn vdd vss                          coil_pi

* pair, tail and fixed capacitance
xcore    tankp tankn en vbn vdd vss                   dco_core

* capacitor banks
xcoarse  tankp tankn c0 c1 c2 c3 c4 c5 vdd vss        dco_bank_coarse
xfine    tankp tankn f0 f1 f2 f3 f4 f5 f6 f7 vdd vss  dco_bank_fine

.ends dco
