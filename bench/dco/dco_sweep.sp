Imatra-Lock DCO tuning sweep

* =============================================================================
* dco_sweep.sp      DCO frequency over the coarse range, typical corner
* =============================================================================

.include header.spice
.include ../../analog/dco/dco.spice
.include ../../analog/divider/divider.spice

.param coarse_code = 0
.param fine_code   = 0
.param tail_code   = 3
.func  bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdco     vdd_dco  0  {vdd}
vsupply  vdd      0  {vdd}

xbias  vbn vbp vdd 0  bias_core

* enables held high through a logic driver's impedance
venable  en_src  0  {vdd}
renable  en_src  en  500

* -----------------------------------------------------------------------------
* Bank codes
* -----------------------------------------------------------------------------

* Each bit rises from 0 at 100 ps with a 30 ps edge through 500 ohm, as from
* a logic flip-flop.
vc0  c0_src  0  pulse(0 {vdd*bit(coarse_code,0)} 100p 30p 30p 1 2)
vc1  c1_src  0  pulse(0 {vdd*bit(coarse_code,1)} 100p 30p 30p 1 2)
vc2  c2_src  0  pulse(0 {vdd*bit(coarse_code,2)} 100p 30p 30p 1 2)
vc3  c3_src  0  pulse(0 {vdd*bit(coarse_code,3)} 100p 30p 30p 1 2)
vc4  c4_src  0  pulse(0 {vdd*bit(coarse_code,4)} 100p 30p 30p 1 2)
vc5  c5_src  0  pulse(0 {vdd*bit(coarse_code,5)} 100p 30p 30p 1 2)
rc0  c0_src  c0  500
rc1  c1_src  c1  500
rc2  c2_src  c2  500
rc3  c3_src  c3  500
rc4  c4_src  c4  500
rc5  c5_src  c5  500

vf0  f0_src  0  pulse(0 {vdd*bit(fine_code,0)} 100p 30p 30p 1 2)
vf1  f1_src  0  pulse(0 {vdd*bit(fine_code,1)} 100p 30p 30p 1 2)
vf2  f2_src  0  pulse(0 {vdd*bit(fine_code,2)} 100p 30p 30p 1 2)
vf3  f3_src  0  pulse(0 {vdd*bit(fine_code,3)} 100p 30p 30p 1 2)
vf4  f4_src  0  pulse(0 {vdd*bit(fine_code,4)} 100p 30p 30p 1 2)
vf5  f5_src  0  pulse(0 {vdd*bit(fine_code,5)} 100p 30p 30p 1 2)
vf6  f6_src  0  pulse(0 {vdd*bit(fine_code,6)} 100p 30p 30p 1 2)
vf7  f7_src  0  pulse(0 {vdd*bit(fine_code,7)} 100p 30p 30p 1 2)
rf0  f0_src  f0  500
rf1  f1_src  f1  500
rf2  f2_src  f2  500
rf3  f3_src  f3  500
rf4  f4_src  f4  500
rf5  f5_src  f5  500
rf6  f6_src  f6  500
rf7  f7_src  f7  500

* -----------------------------------------------------------------------------
* DCO and its load
* -----------------------------------------------------------------------------

* tail code 3, the tuning bench's trim at the typical corner
vt0  t0_src  0  {vdd*bit(tail_code,0)}
vt1  t1_src  0  {vdd*bit(tail_code,1)}
vt2  t2_src  0  {vdd*bit(tail_code,2)}
rt0  t0_src  t0  500
rt1  t1_src  t1  500
rt2  t2_src  t2  500

xdco  tankp tankn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 en vbn
+     amp_osc amp_ok vdd_dco 0  dco

* divider, running, so its first stage loads the tank, held in reset at the
* operating point because its divide-by-four has no DC state while it runs
vreset  reset_src  0  pulse(0 {vdd} 50p 30p 30p 1 2)
rreset  reset_src  rst_n  500
xdiv  tankp tankn div out2p out2n rst_n 0 0 0 en vbn vdd 0  divider

* A small kick, because an .ic on the tank also sets the coil's current.
.ic v(tankp)={vdd+0.02} v(tankn)={vdd-0.02}
.nodeset v(xdco.xcore.basep)={vdd} v(xdco.xcore.basen)={vdd} v(xdco.xcore.tail)=0.35

.save v(tankp) v(tankn) i(vdco)
.tran 2.4p 11.5n 0 2.4p

* -----------------------------------------------------------------------------
* Code runs and figures
* -----------------------------------------------------------------------------

.control
set num_threads=1
compose coarse_list values 0 9 18 27 36 45 54 63
compose fine_list   values 0 255
let nc = length(coarse_list)
let nf = length(fine_list)

let i = 0
while i < nc
  let j = 0
  while j < nf
    let code_c = coarse_list[i]
    let code_f = fine_list[j]
    alterparam coarse_code = $&code_c
    alterparam fine_code = $&code_f
    reset
    run
    let tank = v(tankp) - v(tankn)
    meas tran tspan trig tank val=0 td=5n rise=1 targ tank val=0 td=5n rise=41
    let f_ghz = 40/tspan/1e9
    echo tuning $&code_c $&code_f $&f_ghz
    destroy $curplot
    let j = j + 1
  end
  let i = i + 1
end
.endc

.end
