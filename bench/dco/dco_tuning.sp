Imatra-Lock DCO tuning bench

* =============================================================================
* dco_tuning.sp      DCO tail trim, frequency, gain and swing across codes
* =============================================================================

.include $ROOT/analog/dco/dco.spice
.include $ROOT/analog/divider/divider.spice

.param coarse_code = 32
.param fine_code   = 128
.param tail_code   = 7
.param search      = 1
.param first       = 6n
.param dwell       = 7n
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

* Each bit is held through 500 ohm, as from a logic flip-flop, and is in
* place at the operating point, so the bank's switch nodes start settled.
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

* -----------------------------------------------------------------------------
* Tail trim
* -----------------------------------------------------------------------------

* With search = 1 the code starts at 7, holds it for the tank's start and
* steps down by one every dwell, as the sequencer steps it. With search = 0 it
* holds tail_code.
vt0  t0_src  0  pulse({vdd*(search + (1-search)*bit(tail_code,0))} {vdd*(1-search)*bit(tail_code,0)}
+                     {first}         30p 30p {dwell-30p}   {2*dwell})
vt1  t1_src  0  pulse({vdd*(search + (1-search)*bit(tail_code,1))} {vdd*(1-search)*bit(tail_code,1)}
+                     {first+dwell}   30p 30p {2*dwell-30p} {4*dwell})
vt2  t2_src  0  pulse({vdd*(search + (1-search)*bit(tail_code,2))} {vdd*(1-search)*bit(tail_code,2)}
+                     {first+3*dwell} 30p 30p {4*dwell-30p} {8*dwell})
rt0  t0_src  t0  500
rt1  t1_src  t1  500
rt2  t2_src  t2  500

* -----------------------------------------------------------------------------
* DCO and its load
* -----------------------------------------------------------------------------

xdco  tankp tankn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 en vbn
+     amp_osc amp_ok vdd_dco 0  dco

* divider, running, so its first stage loads the tank
* It is held in reset at the operating point and released 50 ps in, because
* its dynamic divide-by-four has no DC state while it runs, and then the
* operating point needs source stepping or fails (slow corner at -20 C).
vreset  reset_src  0  pulse(0 {vdd} 50p 30p 30p 1 2)
rreset  reset_src  rst_n  500
xdiv  tankp tankn div out2p out2n rst_n 0 0 0 en vbn vdd 0  divider

* -----------------------------------------------------------------------------
* Start
* -----------------------------------------------------------------------------

* The kick is small on purpose. An .ic on the tank nodes also sets the coil's
* current at the operating point, 15 mA here through its 1.33 ohm, which rings
* the tank near its working swing. A 0.1 V kick (75 mA) rang it by about 1 V
* and stopped one run with a step failure at 1.14 V and -20 C.
.ic v(tankp)={vdd+0.02} v(tankn)={vdd-0.02}

* The pair's bases reach vdd only through 2.1 kohm, so they and the emitters
* get a starting guess.
.nodeset v(xdco.xcore.basep)={vdd} v(xdco.xcore.basen)={vdd} v(xdco.xcore.tail)=0.35

.option klu
.tran 2.4p 55n 0 2.4p

* -----------------------------------------------------------------------------
* Tail search, code runs and figures
* -----------------------------------------------------------------------------

.control
setplot new
set keep = $curplot
let code_found  = 0
let tail_found  = 0
let search_step = 0
let search_last = 0
let dwell_freq  = vector(8)
let dwell_idd   = vector(8)
let dwell_swing = vector(8)
let dwell_vbc   = vector(8)

* tail search at mid codes, stopped once amp_ok falls
stop when time > 5.5e-9 when v(amp_ok) < 0.6
run
delete all
set search_plot = $curplot

* the code in force when amp_ok fell, and the one above it that is kept
let first     = 6e-9
let dwell     = 7e-9
let t_stop    = time[length(time) - 1]
let step_now  = (t_stop ge first)*(1 + floor((t_stop - first)/dwell))
let stopped   = t_stop lt (first + 7*dwell - 1e-11)
let step_last = step_now*(step_now le 7) + 7*(step_now gt 7)
let found     = stopped*(8 - step_now)
let found     = found*(found le 7) + 7*(found gt 7)
let {$keep}.code_found[0]  = found
let {$keep}.tail_found[0]  = 1 - stopped*(step_now lt 1)
let {$keep}.search_step[0] = step_now
let {$keep}.search_last[0] = step_last

* figures of each dwell in its last 2.4 ns, and of the dwell cut at the stop,
* whose swing is read over its last 1 ns only
let tank = v(tankp) - v(tankn)
let vbc  = v(xdco.xcore.basep) - v(tankp)
let j = 0
while j le step_last
  let tspan   = -1
  let w_end   = first + j*dwell - 1e-10
  let cut     = w_end gt t_stop
  let w_end   = w_end*(1 - cut) + t_stop*cut
  let w_start = w_end - 2.4e-9
  let s_start = w_end - 2.4e-9 + 1.4e-9*cut
  meas tran tspan trig tank val=0 td=$&w_start rise=1 targ tank val=0 td=$&w_start rise=13
  meas tran vtop max v(tankp) from=$&s_start to=$&w_end
  meas tran vbottom min v(tankp) from=$&s_start to=$&w_end
  meas tran vbc_top max vbc from=$&w_start to=$&w_end
  meas tran isupply avg i(vdco) from=$&w_start to=$&w_end
  set jj = "$&j"
  let {$keep}.dwell_freq[$jj]  = 12/tspan*(tspan gt 0)
  let {$keep}.dwell_idd[$jj]   = -isupply
  let {$keep}.dwell_swing[$jj] = (vtop - vbottom)/2
  let {$keep}.dwell_vbc[$jj]   = vbc_top
  let j = j + 1
end
setplot $keep
destroy $search_plot

* pushing between the chosen code and its neighbour above (or below at 7)
let j_found = 7 - code_found
let j_near  = j_found - 1 + 2*(code_found eq 7)
let pushing = (dwell_freq[j_near] - dwell_freq[j_found])/(dwell_idd[j_near] - dwell_idd[j_found])

* code runs at the chosen tail code
alterparam search = 0
alterparam tail_code = $&code_found

* codes 0 to 5 are the range ends, 6 to 8 the fine sweep, 9 the preset check
compose coarse_list values 0 0  1 63 63  62   0   0   0 0
compose fine_list   values 0 255 0 255 0 255 112 128 144 0
let freq    = vector(10)
let swing   = vector(10)
let idd     = vector(10)
let tail    = vector(10)
let vbc_run = vector(10)
let drift   = vector(10)
let target  = 7.68e9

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
  tran 2.4p 5n 0 2.4p

  * Each run is a new plot. A measure that fails leaves its preset -1, so the
  * figures of that run come out negative and the deck prints none.
  let tank = v(tankp) - v(tankn)
  let vbc  = v(xdco.xcore.basep) - v(tankp)
  let tspan  = -1
  let tfirst = -1
  let tlast  = -1
  meas tran tspan trig tank val=0 td=2.0n rise=1 targ tank val=0 td=2.0n rise=17
  meas tran tfirst trig tank val=0 td=2.0n rise=1 targ tank val=0 td=2.0n rise=9
  meas tran tlast trig tank val=0 td=2.0n rise=9 targ tank val=0 td=2.0n rise=17
  meas tran vtop max v(tankp) from=2.0n to=4.9n
  meas tran vbottom min v(tankp) from=2.0n to=4.9n
  meas tran vbc_top max vbc from=2.0n to=4.9n
  meas tran isupply avg i(vdco) from=2.0n to=4.9n
  meas tran vtail min v(xdco.xcore.sink0) from=2.0n to=4.9n
  let {$keep}.freq[$index]    = 16/tspan*(tfirst gt 0)*(tlast gt 0)
  let {$keep}.drift[$index]   = 8/tlast - 8/tfirst
  let {$keep}.swing[$index]   = (vtop - vbottom)/2
  let {$keep}.idd[$index]     = -isupply
  let {$keep}.tail[$index]    = vtail
  let {$keep}.vbc_run[$index] = vbc_top
  set run_plot = $curplot
  setplot $keep
  destroy $run_plot

  let i = i + 1
end

* range, steps and gain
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

* largest drift by magnitude, with its sign
let drift_big = vecmax(drift)
let drift_small = vecmin(drift)
let drift_worst = drift_big*(abs(drift_big) ge abs(drift_small)) + drift_small*(abs(drift_small) gt abs(drift_big))

* The amp_ok threshold is bracketed on the tank's own swings at mid codes,
* where the trim runs: every completed dwell of the search reads high and the
* dwell cut at the stop reads low. The code runs are left out because they
* read amp_ok before a swing near the threshold has settled the comparator.
let ok_low  = 0
let ok_high = 1
let j = 0
while j le search_last
  let a = dwell_swing[j]
  if j lt search_step
    let ok_high = ok_high*(ok_high le a) + a*(a lt ok_high)
  else
    let ok_low = ok_low*(ok_low ge a) + a*(a gt ok_low)
  end
  let j = j + 1
end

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
let tail_code            = code_found
let tail_ma              = dwell_idd[j_found]*1e3
let swing_mv             = dwell_swing[j_found]*1e3
let vbc_trim_mv          = dwell_vbc[j_found]*1e3
let vbc_max_mv           = vecmax(vbc_run)*1e3
let swing_high_mv        = vecmax(swing)*1e3
let drift_mhz            = drift_worst/1e6
let pushing_mhz_per_ma   = pushing/1e9
let amp_ok_mv            = 500*(ok_low + ok_high)
let amp_ok_span_mv       = 500*(ok_high - ok_low)

* Every figure needs every run, the search's two dwells included.
let valid = (vecmin(freq) gt 0)*(dwell_freq[j_found] gt 0)*(dwell_freq[j_near] gt 0)
if valid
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
  echo tail_code = $&tail_code
  echo tail_found = $&tail_found
  echo tail_ma = $&tail_ma
  echo swing_mv = $&swing_mv
  echo swing_high_mv = $&swing_high_mv
  echo vbc_trim_mv = $&vbc_trim_mv
  echo vbc_max_mv = $&vbc_max_mv
  echo drift_mhz = $&drift_mhz
  echo pushing_mhz_per_ma = $&pushing_mhz_per_ma
else
  echo dco_tuning: a frequency measure failed, so no figure is printed
end

* the threshold is printed only where the swings bracket it
if (ok_low gt 0) and (ok_high lt 1) and (ok_low lt ok_high)
  echo amp_ok_mv = $&amp_ok_mv
  echo amp_ok_span_mv = $&amp_ok_span_mv
end
.endc

.end
