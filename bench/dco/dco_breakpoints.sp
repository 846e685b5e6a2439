Imatra-Lock DCO start with breakpoints at many tank phases

* =============================================================================
* dco_breakpoints.sp      DCO kick start under a dense breakpoint comb
* =============================================================================

.include $ROOT/analog/dco/dco.spice
.include $ROOT/analog/divider/divider.spice

.param coarse_code = 32
.param fine_code   = 128
.param tail_code   = 7
.func  bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* -----------------------------------------------------------------------------
* Supplies, bias and codes
* -----------------------------------------------------------------------------

vdco     vdd_dco  0  {vdd}
vsupply  vdd      0  {vdd}

xbias  vbn vbp vdd 0  bias_core

* enable and codes held through a logic driver's impedance
venable  en_src  0  {vdd}
renable  en_src  en  500

vc0  c0_src  0  {vdd*bit(coarse_code,0)}
vc1  c1_src  0  {vdd*bit(coarse_code,1)}
vc2  c2_src  0  {vdd*bit(coarse_code,2)}
vc3  c3_src  0  {vdd*bit(coarse_code,3)}
vc4  c4_src  0  {vdd*bit(coarse_code,4)}
vc5  c5_src  0  {vdd*bit(coarse_code,5)}
rc0  c0_src  c0  500
rc1  c1_src  c1  500
rc2  c2_src  c2  500
rc3  c3_src  c3  500
rc4  c4_src  c4  500
rc5  c5_src  c5  500

vf0  f0_src  0  {vdd*bit(fine_code,0)}
vf1  f1_src  0  {vdd*bit(fine_code,1)}
vf2  f2_src  0  {vdd*bit(fine_code,2)}
vf3  f3_src  0  {vdd*bit(fine_code,3)}
vf4  f4_src  0  {vdd*bit(fine_code,4)}
vf5  f5_src  0  {vdd*bit(fine_code,5)}
vf6  f6_src  0  {vdd*bit(fine_code,6)}
vf7  f7_src  0  {vdd*bit(fine_code,7)}
rf0  f0_src  f0  500
rf1  f1_src  f1  500
rf2  f2_src  f2  500
rf3  f3_src  f3  500
rf4  f4_src  f4  500
rf5  f5_src  f5  500
rf6  f6_src  f6  500
rf7  f7_src  f7  500

vt0  t0_src  0  {vdd*bit(tail_code,0)}
vt1  t1_src  0  {vdd*bit(tail_code,1)}
vt2  t2_src  0  {vdd*bit(tail_code,2)}
rt0  t0_src  t0  500
rt1  t1_src  t1  500
rt2  t2_src  t2  500

* -----------------------------------------------------------------------------
* DCO, its load and the breakpoint comb
* -----------------------------------------------------------------------------

xdco  tankp tankn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 en vbn
+     amp_osc amp_ok vdd_dco 0  dco

* The divider is held in reset at the operating point and released 50 ps in,
* because its dynamic divide-by-four has no DC state while it runs.
vreset  reset_src  0  pulse(0 {vdd} 50p 30p 30p 1 2)
rreset  reset_src  rst_n  500
xdiv  tankp tankn div out2p out2n rst_n 0 0 0 en vbn vdd 0  divider

* An edge every 0.37 ns, so breakpoints fall at a new tank phase each time,
* as the reference edges and code updates of the loop do.
vcomb  comb_src  0  pulse(0 {vdd} 0.1n 10p 10p 0.36n 0.74n)
rcomb  comb_src  comb  500
xcomb  comb 0  cparasitic C=5f

* The loop decks kicked the tank by 0.4 V. An .ic on the tank nodes also sets
* the coil's current at the operating point, 0.3 A for 0.4 V through its
* 1.33 ohm, and that stops any core within 20 ps. This deck kicks by 20 mV
* (15 mA), which rings the tank near its working swing.
.ic v(tankp)={vdd+0.02} v(tankn)={vdd-0.02}

.nodeset v(xdco.xcore.basep)={vdd} v(xdco.xcore.basen)={vdd} v(xdco.xcore.tail)=0.35

.tran 2.4p 20n 0 2.4p

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

* Case top is the sequencer's start: top tail code at mid codes. Case loop is
* the fast corner's trim and preset from the dco bench (tail code 2, coarse
* 46, fine 155), where the loop runs. Case edge holds the top tail code at the
* band's top, the largest swing the DCO can be given. A run that stops early
* has no sample near 20 ns, so its figures are missing.
.control
compose tail_list   values 7   2   7
compose coarse_list values 32  46  0
compose fine_list   values 128 155 0
let i = 0
while i < 3
  let code_t = tail_list[i]
  let code_c = coarse_list[i]
  let code_f = fine_list[i]
  alterparam tail_code = $&code_t
  alterparam coarse_code = $&code_c
  alterparam fine_code = $&code_f
  reset
  run
  let tank  = v(tankp) - v(tankn)
  let vbc   = v(xdco.xcore.basep) - v(tankp)
  let t_end = time[length(time) - 1]
  let tspan = -1
  meas tran tspan trig tank val=0 td=17n rise=1 targ tank val=0 td=17n rise=21
  meas tran vtop max v(tankp) from=17n to=19.9n
  meas tran vbottom min v(tankp) from=17n to=19.9n
  meas tran vbc_top max vbc from=1n to=19.9n
  let start_ns       = t_end*1e9
  let start_f_ghz    = 20/tspan/1e9
  let start_swing_mv = (vtop - vbottom)/2*1e3
  let start_vbc_mv   = vbc_top*1e3
  let ran = (t_end gt 19.99e-9)*(tspan gt 0)
  if ran and (i = 0)
    echo start_top_f_ghz = $&start_f_ghz
    echo start_top_swing_mv = $&start_swing_mv
    echo start_top_vbc_mv = $&start_vbc_mv
  end
  if ran and (i = 1)
    echo start_loop_f_ghz = $&start_f_ghz
    echo start_loop_swing_mv = $&start_swing_mv
    echo start_loop_vbc_mv = $&start_vbc_mv
  end
  if ran and (i = 2)
    echo start_edge_f_ghz = $&start_f_ghz
    echo start_edge_swing_mv = $&start_swing_mv
    echo start_edge_vbc_mv = $&start_vbc_mv
  end
  if ran = 0
    echo dco_breakpoints: case $&i stopped at $&start_ns ns
  end
  destroy $curplot
  let i = i + 1
end
.endc

.end
