* =============================================================================
* dco.spice      Idle DCO stand-in for the replica pass
* =============================================================================

* The tank rests at the supply and the detector reports no swing.
.subckt dco tankp tankn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 en vbn
+           amp_osc amp_ok vdd vss

rtankp  tankp  vdd  100
rtankn  tankn  vdd  100
rosc    amp_osc  vss  10k
rok     amp_ok   vss  10k

.ends dco
