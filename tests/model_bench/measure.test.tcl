# =============================================================================
# measure.test.tcl      Checks of the model bench's measurement procedures
# =============================================================================

set here [file normalize [file join [file dirname [info script]] ..]]
source [file join $here .. bench model measure.tcl]
source [file join $here .. bench tdc session.tcl]
source [file join $here checks.tcl]

set pi [expr {acos(-1)}]

# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

# A 1 GHz sine sampled every 7 ps rises through zero at whole ns.
set times {}
set values {}
for {set i 0} {$i < 1000} {incr i} {
    set t [expr {$i * 7e-12 + 0.3e-12}]
    lappend times $t
    lappend values [expr {sin(2 * $pi * 1e9 * $t)}]
}
set rises [measure::crossings $times $values rise]
set falls [measure::crossings $times $values fall]
expect_near "rises in 7 ns" [llength $rises] 6
expect_near "first rise" [lindex $rises 0] 1e-9 2e-14
expect_near "first fall" [lindex $falls 0] 0.5e-9 2e-14
expect_near "both ways" [llength [measure::crossings $times $values both]] 13
expect_near "latest rise before 3.2 ns" [measure::latest_before $rises 3.2e-9] 3e-9 2e-14
expect_error "nothing before" {measure::latest_before $rises 0.5e-9} "no crossing*"
expect_error "time falls" {measure::crossings {0 2 1} {-1 1 -1} rise} "time falls*"
expect_near "repeated last point" [llength [measure::crossings {0 1 2 2} {-1 1 -1 -1} both]] 2
expect_error "bad direction" {measure::crossings $times $values up} "*not rise, fall or both"

# -----------------------------------------------------------------------------
# ISF from kicks
# -----------------------------------------------------------------------------

# Crossings of a 100 ps oscillator whose phase jumps at each kick by
# s(x) dq, with s = 1e12 (0.2 + sin 2 pi x) rad/C and dq 1 fC. A phase lead
# makes every later crossing earlier by T dphi / (2 pi).
proc sensitivity {x} {
    return [expr {1e12 * (0.2 + sin(2 * acos(-1) * $x))}]
}
proc kicked_crossings {kicks charge period} {
    set crossings {}
    set offset 0.0
    set next 0
    for {set n 0} {$n < 200} {incr n} {
        set t [expr {$n * $period + $offset}]
        while {$next < [llength $kicks] && [lindex $kicks $next] < $t} {
            set kick [lindex $kicks $next]
            set x [expr {($kick - $offset) / $period}]
            set x [expr {$x - floor($x)}]
            set offset [expr {$offset - $period * [sensitivity $x] * $charge / (2 * acos(-1))}]
            incr next
            set t [expr {$n * $period + $offset}]
        }
        lappend crossings $t
    }
    return $crossings
}
set period 100e-12
set kicks {}
for {set k 0} {$k < 16} {incr k} {
    lappend kicks [expr {1e-9 + $k * (8 + 1.0 / 16) * $period + 3e-12}]
}
set isf [measure::isf [kicked_crossings $kicks 1e-15 $period] $kicks 1e-15 250e-12]
expect_near "kicks measured" [llength $isf] 16
set worst 0.0
foreach point $isf {
    lassign $point x s
    set worst [expr {max($worst, abs($s - [sensitivity $x]))}]
}
expect_near "ISF against its sine" $worst 0 [expr {0.01e12}]

# The same crossings read with twice the charge give half the ISF.
set half [measure::isf [kicked_crossings $kicks 1e-15 $period] $kicks 2e-15 250e-12]
expect_near "ISF scales with the charge" [lindex $half 3 1] [expr {[lindex $isf 3 1] / 2.0}] 1e6

expect_error "one kick" {measure::isf [kicked_crossings $kicks 1e-15 $period] [lrange $kicks 0 0] 1e-15 250e-12} "*two kicks*"
expect_error "zero charge" {measure::isf [kicked_crossings $kicks 1e-15 $period] $kicks 0 250e-12} "*zero*"
expect_error "settle eats the window" {measure::isf [kicked_crossings $kicks 1e-15 $period] $kicks 1e-15 800e-12} "*fewer than three*"

# periodic interpolation wraps at the cycle's ends
set points {{0.0 1.0} {0.25 2.0} {0.5 3.0} {0.75 2.0}}
expect_near "between points" [measure::periodic_value $points 0.125] 1.5
expect_near "wrapped" [measure::periodic_value $points 0.875] 1.5
expect_near "above one" [measure::periodic_value $points 1.25] 2.0

# -----------------------------------------------------------------------------
# Source noise
# -----------------------------------------------------------------------------

# s = 1e12 sin 2 pi x with a flat white density W: mean(s^2 W) = W 1e24 / 2,
# so L(1 MHz) = 10 log10(W 1e24 / (4 (2 pi 1e6)^2)), and the sine's mean is
# zero, so no flicker is converted.
set isf {}
for {set j 0} {$j < 64} {incr j} {
    lappend isf [list [expr {$j / 64.0}] [expr {1e12 * sin(2 * $pi * $j / 64.0)}]]
}
set flat {}
for {set j 0} {$j < 32} {incr j} {
    lappend flat [list [expr {$j / 32.0}] 1e-22 [list 1e-9]]
}
set noise [measure::source_noise $isf $flat]
set want [expr {10 * log10(1e-22 * 1e24 / (4 * (2 * $pi * 1e6) ** 2))}]
expect_near "L of a flat source" [dict get $noise l_dbc] $want 0.05
expect_near "no corner through a sine" [dict get $noise corner_hz] 0 1.0

# With s = 1e12 (1 + sin) the mean is 1e12 and the rms^2 is 1.5e24, so a
# device corner F / W of 10 kHz gives 10 kHz / 1.5.
set offset_isf [lmap point $isf {list [lindex $point 0] [expr {[lindex $point 1] + 1e12}]}]
set noise [measure::source_noise $offset_isf $flat]
expect_near "corner through the mean" [dict get $noise corner_hz] [expr {1e4 / 1.5}] 20
expect_near "L with the mean" [dict get $noise l_dbc] [expr {$want + 10 * log10(3)}] 0.05

# A transfer that changes sign with the ISF (a tail splitting between the two
# sides) converts its flicker through mean(s a) = mean(|s|) a, here
# 1e12 (2 / pi) 1e-9, over W 1e24 / 2.
set split [lmap point $flat {
    set x [lindex $point 0]
    list $x 1e-22 [list [expr {sin(2 * $pi * $x) >= 0 ? 1e-9 : -1e-9}]]}]
set noise [measure::source_noise $isf $split]
expect_near "signed transfer" [dict get $noise corner_hz] [expr {(2 / $pi * 1e3) ** 2 / (1e2 / 2)}] 100

# Two devices of opposite sign convert in power, not in amplitude.
set pair [lmap point $flat {list [lindex $point 0] 1e-22 [list 1e-9 -1e-9]}]
set noise [measure::source_noise $offset_isf $pair]
expect_near "two devices in power" [dict get $noise corner_hz] [expr {2e4 / 1.5}] 40

# A source that injects only where s is positive, with the ISF's sign
# flipped, keeps its L and its corner.
set half_source [lmap point $flat {
    set x [lindex $point 0]
    list $x [expr {$x < 0.5 ? 1e-22 : 0}] [list [expr {$x < 0.5 ? 1e-9 : 0}]]}]
set upright [measure::source_noise $isf $half_source]
set flipped [measure::source_noise [lmap point $isf {list [lindex $point 0] [expr {-[lindex $point 1]}]}] $half_source]
expect_near "sign of the ISF, L" [dict get $flipped l_dbc] [dict get $upright l_dbc] 1e-9
expect_near "sign of the ISF, corner" [dict get $flipped corner_hz] [dict get $upright corner_hz] 1e-6
expect_error "negative density" {measure::source_noise $isf {{0 1e-22 {0}} {0.5 -1e-22 {0}}}} "negative*"
expect_error "garbled point" {measure::source_noise $isf {{0 1e-22} {0.5 1e-22 {0}}}} "*not a phase*"
expect_error "not a number" {measure::source_noise $isf {{0 abc {0}} {0.5 1e-22 {0}}}} "*not a finite number"
expect_error "device missing" {measure::source_noise $isf {{0 1e-22 {0 0}} {0.5 1e-22 {0}}}} "*flicker amplitudes against*"
expect_error "silent source" {measure::source_noise $isf {{0 0 {0}} {0.5 0 {0}}}} "*no white noise*"

# -----------------------------------------------------------------------------
# Fourier components of the supply current
# -----------------------------------------------------------------------------

# 1 mA DC, 0.3 mA at 240 MHz and 0.05 mA at 120 MHz, on an uneven grid.
set f 240e6
set times {}
set values {}
set t 0.0
set i 0
while {$t < 100e-9} {
    lappend times $t
    lappend values [expr {1e-3 + 0.3e-3 * cos(2 * $pi * $f * $t + 0.4) + 0.05e-3 * sin(2 * $pi * $f / 2 * $t)}]
    set t [expr {$t + ($i % 3 == 0 ? 3e-12 : 11e-12)}]
    incr i
}
set from [expr {10 / $f}]
set to [expr {18 / $f}]
expect_near "REF component" [measure::fourier_amplitude $times $values $f $from $to] 0.3e-3 1e-7
expect_near "REF/2 component" [measure::fourier_amplitude $times $values [expr {$f / 2}] $from $to] 0.05e-3 1e-7
expect_error "part of a period" {measure::fourier_amplitude $times $values $f $from [expr {$to + 1e-9}]} "*not a whole number*"
expect_error "outside the wave" {measure::fourier_amplitude $times $values $f 0 [expr {500 / $f}]} "*outside*"

# -----------------------------------------------------------------------------
# TDC step from the line taps
# -----------------------------------------------------------------------------

# Slow line 1721.0 ps over 14 stages, fast line 1539.4 ps
set taps [parse_values [read_case model_tdc_taps_good.txt]]
expect_near "step from the taps" [measure::line_step $taps] [expr {181.6e-12 / 14}] 1e-16
expect_near "step over 7 stages" [measure::line_step {s_t0 0 s_t7 70e-12 f_t0 0 f_t7 56e-12} 7] 2e-12 1e-18
expect_error "lines swapped" {measure::line_step [parse_values [read_case model_tdc_taps_swapped.txt]]} \
    "the slow line is not slower*"
expect_error "failed crossing" {measure::line_step [parse_values [read_case model_tdc_taps_failed.txt]]} \
    "tap crossing s_t14 was not measured"
expect_error "garbled crossing" {measure::line_step [dict replace $taps f_t0 abc]} "*not a finite number"
expect_error "taps out of order" {measure::line_step [dict replace $taps s_t0 2e-7]} "line s: tap 14 does not cross*"

# -----------------------------------------------------------------------------
# Edge jitter, codes, waveform files
# -----------------------------------------------------------------------------

expect_near "jitter of 1 mV over 10 V/ns" [measure::edge_jitter 1e-3 -1e10] 1e-13 1e-18
expect_error "flat edge" {measure::edge_jitter 1e-3 0} "*zero slew*"
expect_error "missing noise" {measure::edge_jitter "" 1e10} "*not a finite number"

expect_near "nearest coarse, below first" [measure::nearest_coarse {26 7.70e9 27 7.681e9 28 7.66e9} 7.68e9] 27
expect_near "nearest coarse, above first" [measure::nearest_coarse {28 7.66e9 27 7.679e9 26 7.70e9} 7.68e9] 27
expect_error "no coarse runs" {measure::nearest_coarse {} 7.68e9} "no coarse*"
expect_error "failed coarse run" {measure::nearest_coarse {27 -1} 7.68e9} "*no frequency"

# fine gain falls with the code: 7.684 GHz at 112, 7.676 GHz at 144
expect_near "fine code" [measure::fine_code 112 7.684e9 144 7.676e9 7.680e9] 128
expect_near "fine code held to 255" [measure::fine_code 112 7.684e9 144 7.676e9 7.600e9] 255
expect_error "no slope" {measure::fine_code 112 7.684e9 112 7.684e9 7.68e9} "*slope"

set case [file join $here cases model_bench_tank.txt]
lassign [measure::read_columns $case] times values
expect_near "rises in the tank case" [llength [measure::rising_crossings $times $values]] 2
expect_near "first rise in the tank case" [lindex [measure::rising_crossings $times $values] 0] 1.5e-10 1e-16
expect_error "garbled wave" {measure::read_columns [file join $here cases model_bench_tank_garbled.txt]} "*not a finite number"
expect_error "missing wave" {measure::read_columns [file join $here cases model_bench_none.txt]} "*cannot be read"

# -----------------------------------------------------------------------------
# Figures file
# -----------------------------------------------------------------------------

set json [measure::write_json {object {corner {string typ} ratio {number 32} f {array {number 1.5} {number 2e9}}}}]
expect_near "JSON holds the ratio" [regexp {"ratio": 32} $json] 1
expect_near "JSON holds the array" [regexp {"f": \[1.5, 2000000000\]} $json] 1
expect_error "infinite figure" {measure::write_json {object {x {number Inf}}}} "*not a finite number"
expect_error "missing figure" {measure::write_json {object {x {number {}}}}} "*not a finite number"

finish measure.test.tcl
