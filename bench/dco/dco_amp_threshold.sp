Imatra-Lock DCO swing detector thresholds on a sine

* =============================================================================
* dco_amp_threshold.sp      detector thresholds, one swing a run
* =============================================================================

.param swing_osc = 0.10
.param swing_ok  = 0.24

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}

xbias  vbn vbp vdd 0  bias_core

venable  en_src  0  {vdd}
renable  en_src  en  500

* -----------------------------------------------------------------------------
* Two detectors, each on a tank-like sine through 50 ohm
* -----------------------------------------------------------------------------

vcommon  common  0  {vdd}

vosc_p   osc_sp  common  sin(0 {swing_osc} 7.7g 0 0 0)
vosc_n   osc_sn  common  sin(0 {swing_osc} 7.7g 0 0 180)
xr_oscp  osc_sp  osc_p  0  rppd w=4u l=0.5u
xr_oscn  osc_sn  osc_n  0  rppd w=4u l=0.5u
xamp_osc osc_p osc_n en vbn osc_osc osc_ok vdd 0  dco_amp

vok_p    ok_sp   common  sin(0 {swing_ok} 7.7g 0 0 0)
vok_n    ok_sn   common  sin(0 {swing_ok} 7.7g 0 0 180)
xr_okp   ok_sp   ok_p   0  rppd w=4u l=0.5u
xr_okn   ok_sn   ok_n   0  rppd w=4u l=0.5u
xamp_ok  ok_p ok_n en vbn ok_osc ok_ok vdd 0  dco_amp

.tran 2.4p 8n 0 2.4p

* -----------------------------------------------------------------------------
* Swing steps and figures
* -----------------------------------------------------------------------------

* Each run starts from the operating point with the full swing, and the
* outputs are read 7.5 ns in, twice the detector's slowest response.
.control
let steps    = 13
let osc_read = vector(13)
let ok_read  = vector(13)
let half     = 0.6
set keep = $curplot
let i = 0
while i < steps
  let a_osc = 0.10 + 0.005*i
  let a_ok  = 0.24 + 0.005*i
  alterparam swing_osc = $&a_osc
  alterparam swing_ok = $&a_ok
  reset
  run
  meas tran vosc avg v(osc_osc) from=7.5n to=8n
  meas tran vok avg v(ok_ok) from=7.5n to=8n
  set index = "$&i"
  let {$keep}.osc_read[$index] = vosc
  let {$keep}.ok_read[$index]  = vok
  set run_plot = $curplot
  setplot $keep
  destroy $run_plot
  let i = i + 1
end

* the threshold lies between the last step read low and the first read high
let osc_first = -1
let ok_first  = -1
let i = steps - 1
while i ge 0
  if osc_read[i] gt half
    let osc_first = i
  end
  if ok_read[i] gt half
    let ok_first = i
  end
  let i = i - 1
end
if osc_first gt 0
  let amp_osc_mv = 1e3*(0.10 + 0.005*(osc_first - 0.5))
  echo amp_osc_mv = $&amp_osc_mv
else
  echo dco_amp_threshold: amp_osc is not bracketed by 100 to 160 mV
end
if ok_first gt 0
  let amp_ok_mv = 1e3*(0.24 + 0.005*(ok_first - 0.5))
  echo amp_ok_mv = $&amp_ok_mv
else
  echo dco_amp_threshold: amp_ok is not bracketed by 240 to 300 mV
end
.endc

.end
