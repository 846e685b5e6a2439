* arbiter offset: one even and one odd arbiter against a known lag

* Both lines are the real cells on fixed rails near the typical lock values.
* Each arbiter's offset is the lag between its two taps, at half of each
* line's own rail, at which its decision turns over, found by bisection on
* the divider delay.
.param rail_s=0.690 rail_f=0.713 delay=0

* supplies
vdd      vdd     0  {vdd}
vrail_s  vreg_s  0  {rail_s}
vrail_f  vreg_f  0  {rail_f}
ven      en      0  {vdd}
xrail    en varb vdd 0  tdc_rail

* reference and divider through their source impedance
vref     ref_source  0  pulse(0 {vdd} 300p 30p 30p 2.5n 6n)
rref     ref_source  ref_in  100
xref     ref ref_in vdd 0  sg13g2_buf_2
vdiv     div_source  0  pulse(0 {vdd} {300p+delay} 30p 30p 2.5n 6n)
rdiv     div_source  div_in  100
xdiv     div div_in vdd 0  sg13g2_buf_2

* slow line: entry, taps 0 to 4, each with its buffer and wire
xentry_s  ref en s0 vreg_s 0  tdc_entry
xs1   s0 s1 vreg_s 0  tdc_cell
xs2   s1 s2 vreg_s 0  tdc_cell
xs3   s2 s3 vreg_s 0  tdc_cell
xs4   s3 s4 vreg_s 0  tdc_cell
xs5   s4 s5 vreg_s 0  tdc_cell
xts0  s0 sb0 vreg_s 0  tdc_tap
xts1  s1 sb1 vreg_s 0  tdc_tap
xts2  s2 sb2 vreg_s 0  tdc_tap
xts3  s3 sb3 vreg_s 0  tdc_tap
xts4  s4 sb4 vreg_s 0  tdc_tap
xws0  s0 0  cparasitic c=5f
xws1  s1 0  cparasitic c=5f
xws2  s2 0  cparasitic c=5f
xws3  s3 0  cparasitic c=5f
xws4  s4 0  cparasitic c=5f
xwsb2 sb2 0  cparasitic c=3f
xwsb3 sb3 0  cparasitic c=3f

* fast line, the same on its own rail
xentry_f  div en f0 vreg_f 0  tdc_entry
xf1   f0 f1 vreg_f 0  tdc_cell
xf2   f1 f2 vreg_f 0  tdc_cell
xf3   f2 f3 vreg_f 0  tdc_cell
xf4   f3 f4 vreg_f 0  tdc_cell
xf5   f4 f5 vreg_f 0  tdc_cell
xtf0  f0 fb0 vreg_f 0  tdc_tap
xtf1  f1 fb1 vreg_f 0  tdc_tap
xtf2  f2 fb2 vreg_f 0  tdc_tap
xtf3  f3 fb3 vreg_f 0  tdc_tap
xtf4  f4 fb4 vreg_f 0  tdc_tap
xwf0  f0 0  cparasitic c=5f
xwf1  f1 0  cparasitic c=5f
xwf2  f2 0  cparasitic c=5f
xwf3  f3 0  cparasitic c=5f
xwf4  f4 0  cparasitic c=5f
xwfb2 fb2 0  cparasitic c=3f
xwfb3 fb3 0  cparasitic c=3f

* arbiters on a falling tap (even) and a rising tap (odd), loaded by the logic
xarb2  sb2 fb2 q2 varb vdd 0  tdc_arbiter
xarb3  sb3 fb3 q3 varb vdd 0  tdc_arbiter_fall
xload2 q2_n q2 vdd 0  sg13g2_inv_1
xload3 q3_n q3 vdd 0  sg13g2_inv_1

.control
set num_threads=1
let offsets = vector(2)
let index = 0
foreach tap 2 3
  let low = -120e-12
  let high = 120e-12
  let pass = 0
  while pass < 14
    let middle = (low + high) / 2
    alterparam delay = $&middle
    reset
    tran 1p 3n
    meas tran slow_edge when v(s$tap)=0.345 cross=1
    meas tran fast_edge when v(f$tap)=0.3565 cross=1
    meas tran decision find v(q$tap) at=2.9n
    if decision > 0.6
      let high = middle
    else
      let low = middle
    end
    let pass = pass + 1
  end
  let offsets[index] = (fast_edge - slow_edge) * 1e12
  let index = index + 1
end
let even_ps = offsets[0]
let odd_ps = offsets[1]
let split_ps = even_ps - odd_ps
echo offset_even_ps = $&even_ps
echo offset_odd_ps = $&odd_ps
echo split_ps = $&split_ps
.endc

.end
