Imatra-Lock DCO tuning bench

* =============================================================================
* dco_tuning.sp      DCO frequency, gain and swing across bank codes
* =============================================================================

.include $ROOT/analog/dco/dco.spice
.include $ROOT/analog/divider/divider.spice

.param coarse_code = 0
.param fine_code   = 0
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

xdco  tankp tankn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 en vbn vdd_dco 0  dco

* divider, running, so its first stage loads the tank
xdiv  tankp tankn div out2p out2n en 0 0 0 en vbn vdd 0  divider

* kick start
.ic v(tankp)={vdd+0.1} v(tankn)={vdd-0.1}

.save v(tankp) v(tankn) v(xdco.xcore.sink) i(vdco)
.tran 2.4p 11.5n 0 2.4p

* -----------------------------------------------------------------------------
* Code runs and figures
* -----------------------------------------------------------------------------

.control
setplot new
set keep = $curplot

* codes 0 to 5 are the range ends, 6 to 8 the fine sweep, 9 the preset check
compose coarse_list values 0 0  1 63 63  62   0   0   0 0
compose fine_list   values 0 255 0 255 0 255 112 128 144 0
let freq  = vector(10)
let swing = vector(10)
let idd   = vector(10)
let tail  = vector(10)
let target = 7.68e9

let i = 0
while i < 10

  * coarse code nearest the target, from the range ends with 1/f^2 linear in code
  if i = 6
    let u00 = 1/freq[0]^2
    let u0f = 1/freq[1]^2
    let uc0 = 1/freq[4]^2
    let slope_fine   = (u0f - u00)/255
    let slope_coarse = (uc0 - u00)/63
    let c_est = floor((1/target^2 - u00 - 128*slope_fine)/slope_coarse + 0.5)
    let c_est = c_est*(c_est ge 0)*(c_est le 63) + 63*(c_est gt 63)
    let coarse_list[6] = c_est
    let coarse_list[7] = c_est
    let coarse_list[8] = c_est
  end

  * preset from the measured fine gain, moving the coarse code so that the
  * fine code stays within half a coarse step of mid code
  if i = 9
    let kdco = (freq[6] - freq[8])/32
    let step_lsb = freq[7]^3/2*slope_coarse/kdco
    let shift = (freq[7] - target)/kdco
    let c_new = c_est + floor(shift/step_lsb + 0.5)
    let c_new = c_new*(c_new ge 0)*(c_new le 63) + 63*(c_new gt 63)
    let f_est = floor(128 + shift - (c_new - c_est)*step_lsb + 0.5)
    let f_est = f_est*(f_est ge 0)*(f_est le 255) + 255*(f_est gt 255)
    let coarse_list[9] = c_new
    let fine_list[9] = f_est
  end

  let code_c = coarse_list[i]
  let code_f = fine_list[i]
  set index = "$&i"
  alterparam coarse_code = $&code_c
  alterparam fine_code = $&code_f
  reset
  run

  * Each run is a new plot, so a failed measure leaves no stale value and the
  * first line that reads it stops the deck.
  let tank = v(tankp) - v(tankn)
  meas tran tspan trig tank val=0 td=5n rise=1 targ tank val=0 td=5n rise=41
  meas tran vtop max v(tankp) from=5n to=10.5n
  meas tran vbottom min v(tankp) from=5n to=10.5n
  meas tran isupply avg i(vdco) from=5n to=10.5n
  meas tran vtail min v(xdco.xcore.sink) from=5n to=10.5n
  let {$keep}.freq[$index]  = 40/tspan
  let {$keep}.swing[$index] = (vtop - vbottom)/2
  let {$keep}.idd[$index]   = -isupply
  let {$keep}.tail[$index]  = vtail
  set run_plot = $curplot
  setplot $keep
  destroy $run_plot

  let i = i + 1
end

let f_high     = freq[0]
let f_low      = freq[3]
let span_high  = freq[0] - freq[1]
let step_high  = freq[0] - freq[2]
let span_low   = freq[4] - freq[3]
let step_low   = freq[5] - freq[3]
let overlap_high = 100*(span_high - step_high)/span_high
let overlap_low  = 100*(span_low - step_low)/span_low
let overlap = overlap_high*(overlap_high le overlap_low) + overlap_low*(overlap_low lt overlap_high)
let kdco_mid = (freq[6] - freq[8])/32
let swing_least = vecmin(swing)
let tail_least  = vecmin(tail)

let f_low_ghz            = f_low/1e9
let f_high_ghz           = f_high/1e9
let overlap_pct          = overlap
let overlap_high_pct     = overlap_high
let overlap_low_pct      = overlap_low
let coarse_step_high_mhz = step_high/1e6
let coarse_step_low_mhz  = step_low/1e6
let fine_span_high_mhz   = span_high/1e6
let fine_span_low_mhz    = span_low/1e6
let kdco_khz             = kdco_mid/1e3
let kdco_high_khz        = span_high/255/1e3
let kdco_low_khz         = span_low/255/1e3
let amplitude_mv         = swing_least*1e3
let idd_ma               = idd[0]*1e3
let tail_mv              = tail_least*1e3
let preset_coarse        = coarse_list[9]
let preset_fine          = fine_list[9]
let f_preset_ghz         = freq[9]/1e9

echo f_low_ghz = $&f_low_ghz
echo f_high_ghz = $&f_high_ghz
echo overlap_pct = $&overlap_pct
echo overlap_high_pct = $&overlap_high_pct
echo overlap_low_pct = $&overlap_low_pct
echo coarse_step_high_mhz = $&coarse_step_high_mhz
echo coarse_step_low_mhz = $&coarse_step_low_mhz
echo fine_span_high_mhz = $&fine_span_high_mhz
echo fine_span_low_mhz = $&fine_span_low_mhz
echo kdco_khz = $&kdco_khz
echo kdco_high_khz = $&kdco_high_khz
echo kdco_low_khz = $&kdco_low_khz
echo amplitude_mv = $&amplitude_mv
echo idd_ma = $&idd_ma
echo tail_mv = $&tail_mv
echo preset_coarse = $&preset_coarse
echo preset_fine = $&preset_fine
echo f_preset_ghz = $&f_preset_ghz
.endc

.end
