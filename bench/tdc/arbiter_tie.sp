* arbiter tie: hold latch level after a race stepped through the balance point

* Both lines are the real cells on fixed rails near the typical lock values.
* Each arbiter's balance point is first found by bisection on the divider
* delay. Then every offset from 1 ps before it to 1 ps after it, in 0.1 ps
* steps, races once after a clear 0 and once after a clear 1, and the hold
* latch is read 2.3 ns after the race, where the second rank would take it.
* A latch between 10 % and 90 % of vdd at that point counts as half set,
* and one that still moves by 10 % of vdd in the 0.6 ns before it as moving.
.param rail_s=0.690 rail_f=0.713 delay=0 preset=0

* supplies
vdd      vdd     0  {vdd}
vrail_s  vreg_s  0  {rail_s}
vrail_f  vreg_f  0  {rail_f}
ven      en      0  {vdd}
xrail    en varb vdd 0  tdc_rail

* reference and divider through their source impedance, a preset race
* at 0.3 ns and the race under test at 3.3 ns
vref     ref_source  0  pwl(0 0 0.3n 0 0.33n {vdd} 1.53n {vdd} 1.56n 0 3.3n 0 3.33n {vdd} 6.33n {vdd} 6.36n 0)
rref     ref_source  ref_in  100
xref     ref ref_in vdd 0  sg13g2_buf_2
vdiv     div_source  0  pwl(0 0 {0.3n+preset} 0 {0.33n+preset} {vdd} {1.53n+preset} {vdd} {1.56n+preset} 0
+                           {3.3n+delay} 0 {3.33n+delay} {vdd} {6.33n+delay} {vdd} {6.36n+delay} 0)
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

* arbiters on a rising tap (2) and a falling tap (3), each loaded by a flip-flop input
xarb2   sb2 fb2 q2 varb vdd 0  tdc_arbiter
xarb3   sb3 fb3 q3 varb vdd 0  tdc_arbiter_fall
xload2  r2 r2_n clk q2 en vdd 0  sg13g2_dfrbp_1
xload3  r3 r3_n clk q3 en vdd 0  sg13g2_dfrbp_1
vclk    clk 0  0

.control
set num_threads=1
* Counts live in the const plot; every transient's own plot is read into
* variables and destroyed, because vectors made there vanish with it.
setplot const
let half_set = 0
let moving = 0
let races = 0
let worst_level = 0
foreach tap 2 3

  * balance point to 0.01 ps
  alterparam preset = -60p
  let low = -20e-12
  let high = 80e-12
  let pass = 0
  while pass < 14
    let middle = (low + high) / 2
    alterparam delay = $&middle
    reset
    tran 2p 5.7n
    meas tran decision find v(q$tap) at=5.6n
    set decided = $&decision
    destroy all
    setplot const
    if $decided > 0.6
      let high = middle
    else
      let low = middle
    end
    let pass = pass + 1
  end
  let balance = (low + high) / 2
  let balance_ps = balance * 1e12
  echo balance_q{$tap}_ps = $&balance_ps

  * offsets through the balance point from a clear 0 and a clear 1
  foreach start -60e-12 60e-12
    alterparam preset = $start
    let index = -10
    while index <= 10
      let offset = balance + index * 0.1e-12
      alterparam delay = $&offset
      reset
      tran 2p 5.7n
      meas tran level find v(q$tap) at=5.6n
      meas tran level_min min v(q$tap) from=5.0n to=5.6n
      meas tran level_max max v(q$tap) from=5.0n to=5.6n
      meas tran supply find v(vdd) at=5.6n
      let fraction = level / supply
      let swing = (level_max - level_min) / supply
      set fraction_read = $&fraction
      set swing_read = $&swing
      destroy all
      setplot const
      let fraction = $fraction_read
      let races = races + 1
      if (fraction > 0.1) & (fraction < 0.9)
        let half_set = half_set + 1
      end
      if $swing_read > 0.1
        let moving = moving + 1
      end
      let distance = fraction
      if fraction > 0.5
        let distance = 1 - fraction
      end
      if distance > worst_level
        let worst_level = distance
      end
      let index = index + 1
    end
  end
end
let worst_pct = worst_level * 100
echo races = $&races
echo half_set = $&half_set
echo moving = $&moving
echo worst_level_pct = $&worst_pct
.endc

.end
