* =============================================================================
* dco.spice      Behavioural DCO stand-in, a quadrature resonator
* =============================================================================

* The centre is set 0.1 % high because trap integration at 2.4 ps steps runs
* the resonator that much slow, so it sits near 7.68 GHz in the run.
.subckt dco tankp tankn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2
+ en vbn amp_osc amp_ok vdd vss
+ f_center_ghz=7.6876 coarse_center=32 fine_center=128
+ mhz_per_coarse=20 khz_per_fine=250 amplitude=0.35

* bank codes
* Bits weigh by their level against the supply, so a code edge moves the
* frequency smoothly over the driver's transition.
bcoarse coarse vss v = (v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5))/v(vdd,vss)
bfine   fine   vss v = (v(f0)+2*v(f1)+4*v(f2)+8*v(f3)+16*v(f4)+32*v(f5)+64*v(f6)+128*v(f7))/v(vdd,vss)
rcoarse coarse vss 1meg
rfine   fine   vss 1meg

* frequency in GHz
bfreq freq vss v = {f_center_ghz}
+ - {mhz_per_coarse*1e-3}*(v(coarse,vss)-{coarse_center})
+ - {khz_per_fine*1e-6}*(v(fine,vss)-{fine_center})
rfreq freq vss 1meg

* resonator
* Two integrators in quadrature hold the phase, and a slow amplitude term
* keeps the radius at one. The kick at t = 0 fixes the start phase.
cx x vss 1p
cy y vss 1p
rx x vss 1t
ry y vss 1t
bx vss x i = 1p*(-6.283185307e9*v(freq,vss)*v(y,vss) + 1e9*(1-v(x,vss)^2-v(y,vss)^2)*v(x,vss))
by vss y i = 1p*( 6.283185307e9*v(freq,vss)*v(x,vss) + 1e9*(1-v(x,vss)^2-v(y,vss)^2)*v(y,vss))
ikick vss x pulse(0 0.1 0 1p 1p 10p 1)

* tank outputs
btankp tankp_source vss v = v(vdd,vss) + {amplitude}*v(x,vss)*v(en,vss)/v(vdd,vss)
btankn tankn_source vss v = v(vdd,vss) - {amplitude}*v(x,vss)*v(en,vss)/v(vdd,vss)
rtankp tankp_source tankp 50
rtankn tankn_source tankn 50

* amplitude flags
ramp_osc amp_osc vdd 10k
ramp_ok  amp_ok  vdd 10k

.ends dco
