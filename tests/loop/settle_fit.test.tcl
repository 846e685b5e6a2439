# =============================================================================
# settle_fit.test.tcl      Tests of the settling run's fit and alignment
# =============================================================================

package require tcltest
namespace import ::tcltest::test

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
source [file join $root bench loop settle settle_fit.tcl]
source [file join $root bench loop settle settle_run.tcl]

proc near {value want tolerance} {
    if {abs($value - $want) <= $tolerance} {
        return ok
    }
    return "$value, not $want"
}

# Three coarse codes falling by 20 MHz a code, each falling by 250 kHz a
# fine code below 128 and by 200 kHz above it.
proc table_about {locked {centre_hz 7.68e9}} {
    set table [dict create]
    foreach offset {-1 0 1} {
        set at [expr {$centre_hz - 20e6 * $offset}]
        dict set table [expr {$locked + $offset}] [list \
            [list 64 [expr {$at + 64 * 250e3}]] [list 128 $at] [list 192 [expr {$at - 64 * 200e3}]]]
    }
    return $table
}

# -----------------------------------------------------------------------------
# Frequency model
# -----------------------------------------------------------------------------

test curve-inside {interpolated on each side of the middle code} -body {
    set pairs {{64 7.70e9} {128 7.68e9} {192 7.664e9}}
    list [near [settle::curve_hz $pairs 96] 7.69e9 1] [near [settle::curve_hz $pairs 160] 7.672e9 1]
} -result {ok ok}

test curve-outside {extended by the end slopes} -body {
    set pairs {{64 7.70e9} {128 7.68e9} {192 7.664e9}}
    list [near [settle::curve_hz $pairs 0] 7.72e9 1] [near [settle::curve_hz $pairs 255] 7.64825e9 1]
} -result {ok ok}

test curve-order {fine codes out of order fail} -body {
    settle::curve_hz {{128 7.68e9} {64 7.70e9} {192 7.664e9}} 100
} -returnCodes error -match glob -result {fine codes * are not in rising order}

test model-coarse {neighbours exactly, and beyond them by the outer step} -body {
    set fit [dict create coarse 27 curves [dict create \
        -1 {{64 7.716e9} {128 7.70e9} {192 7.6872e9}} \
         0 {{64 7.696e9} {128 7.68e9} {192 7.6672e9}} \
         1 {{64 7.670e9} {128 7.655e9} {192 7.6422e9}}]]
    list [near [settle::model_hz $fit 26 128] 7.70e9 1] \
         [near [settle::model_hz $fit 28 128] 7.655e9 1] \
         [near [settle::model_hz $fit 30 128] 7.605e9 1] \
         [near [settle::model_hz $fit 24 128] 7.74e9 1] \
         [near [settle::model_hz $fit 27.5 64] 7.683e9 1]
} -result {ok ok ok ok ok}

# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

test locked-nearest {the code nearest the target wins from either side} -body {
    set below [dict create 27 {{128 7.671e9}} 26 {{128 7.692e9}}]
    set above [dict create 26 {{128 7.692e9}} 27 {{128 7.671e9}}]
    set far   [dict create 27 {{128 7.660e9}} 26 {{128 7.684e9}}]
    list [settle::locked_coarse $below 7.68e9] [settle::locked_coarse $above 7.68e9] \
         [settle::locked_coarse $far 7.68e9]
} -result {27 27 26}

test locked-none {no code at the middle fine code fails} -body {
    settle::locked_coarse [dict create 27 {{64 7.70e9}}] 7.68e9
} -returnCodes error -match glob -result {no coarse code is measured*}

test fit-figures {preset, gain on its segment and coarse step} -body {
    set fit [settle::fit [table_about 27 7.683e9] 7.68e9]
    list [dict get $fit coarse] [dict get $fit preset_fine] \
         [near [dict get $fit khz_per_fine] 200.0 1e-6] [near [dict get $fit step_mhz] 20.0 1e-6] \
         [near [dict get $fit preset_hz] 7.6800e9 1]
} -result {27 143 ok ok ok}

test fit-gain-below {a preset below the middle code takes the lower segment} -body {
    set fit [settle::fit [table_about 27 7.6775e9] 7.68e9]
    list [dict get $fit preset_fine] [near [dict get $fit khz_per_fine] 250.0 1e-6]
} -result {118 ok}

test fit-rising-fine {a fine curve that rises with the code fails} -body {
    set table [dict create \
        26 {{64 7.68e9} {128 7.70e9} {192 7.72e9}} \
        27 {{64 7.66e9} {128 7.68e9} {192 7.70e9}} \
        28 {{64 7.64e9} {128 7.66e9} {192 7.68e9}}]
    settle::fit $table 7.68e9
} -returnCodes error -match glob -result {the fine gain at coarse 27 is -312.5 kHz*}

test fit-rising-coarse {a coarse step of the wrong sign fails} -body {
    set table [dict create \
        26 {{64 7.676e9} {128 7.66e9} {192 7.6472e9}} \
        27 {{64 7.696e9} {128 7.68e9} {192 7.6672e9}} \
        28 {{64 7.716e9} {128 7.70e9} {192 7.6872e9}}]
    settle::fit $table 7.68e9
} -returnCodes error -match glob -result {the coarse step at coarse 27 is -20.00 MHz*}

test fit-missing-neighbour {a neighbour not measured fails} -body {
    set table [table_about 27]
    dict unset table 28
    settle::fit $table 7.68e9
} -returnCodes error -match glob -result {coarse code 28, next to the locked code 27, is not measured}

test fit-neighbours-moved {neighbours measured at the middle code alone follow the locked curve} -body {
    set table [dict create \
        26 {{128 7.705e9}} \
        27 {{64 7.696e9} {128 7.68e9} {192 7.6672e9}} \
        28 {{128 7.657e9}}]
    set fit [settle::fit $table 7.681e9]
    list [near [settle::model_hz $fit 26 64] 7.721e9 1] [near [settle::model_hz $fit 28 192] 7.6442e9 1] \
         [near [dict get $fit step_mhz] 24.0 1e-6] [dict get $fit preset_fine] \
         [near [dict get $fit khz_per_fine] 250.0 1e-6]
} -result {ok ok ok 124 ok}

test fit-neighbour-partial {a neighbour at two fine codes fails} -body {
    set table [dict create \
        26 {{64 7.721e9} {128 7.705e9}} \
        27 {{64 7.696e9} {128 7.68e9} {192 7.6672e9}} \
        28 {{128 7.657e9}}]
    settle::fit $table 7.68e9
} -returnCodes error -match glob -result {coarse code 26 is measured at fine codes {64 128}*}

test fit-parameters {the DCO's parameters carry the curves in GHz} -body {
    set parameters [settle::dco_parameters [settle::fit [table_about 27] 7.68e9]]
    list [dict get $parameters dco_coarse_fit] [dict get $parameters dco_fine_fit3] \
         [dict get $parameters dco_ghz_minus2] [dict get $parameters dco_ghz_plus3]
} -result {27 192 7.7000000 7.6472000}

# -----------------------------------------------------------------------------
# Fit records
# -----------------------------------------------------------------------------

test points-good {three codes, 20 periods each} -body {
    set points [settle::read_points [file join $cases settle_points_good.txt] 20]
    set result {}
    foreach point $points {
        lassign $point coarse fine hz
        lappend result $coarse $fine [format %.4f [expr {$hz / 1e9}]]
    }
    set result
} -result {27 128 7.6923 26 128 7.7519 28 128 7.6336}

test points-drift {the drift is the later half's frequency less the earlier one's} -body {
    lassign [lindex [settle::read_points [file join $cases settle_points_good.txt] 20] 2] - - - drift
    near $drift [expr {10 / 1.32e-9 - 10 / 1.30e-9}] 1
} -result ok

test points-resolution {a 1 fs change in a span moves the frequency by under 6 kHz} -body {
    set path [file join [tcltest::temporaryDirectory] settle_points_fs.txt]
    set channel [open $path w]
    puts $channel "27 128 2.07792e-09 649351 649351\n27 129 2.07792e-09 649351 649352"
    close $channel
    lassign [settle::read_points $path 10] first second
    file delete $path
    set step_hz [expr {[lindex $first 2] - [lindex $second 2]}]
    expr {$step_hz > 1e3 && $step_hz < 6e3}
} -result 1

test points-failed {a failed meas left at -1 fails} -body {
    settle::read_points [file join $cases settle_points_failed.txt] 20
} -returnCodes error -match glob -result {fit at coarse 26, fine 128: tank crossing at*}

test points-repeat {an empty span from a failed meas fails} -body {
    settle::read_points [file join $cases settle_points_repeat.txt] 20
} -returnCodes error -match glob -result {fit at coarse 27, fine 128: tank crossing at*}

test points-garbled {a value that is not a number fails} -body {
    settle::read_points [file join $cases settle_points_garbled.txt] 20
} -returnCodes error -match glob -result {fit value 'nan' is not a number}

test points-short {a short row fails} -body {
    settle::read_points [file join $cases settle_points_short.txt] 20
} -returnCodes error -match glob -result {fit row has 4 fields*}

test points-missing {a missing file fails} -body {
    settle::read_points [file join $cases settle_points_absent.txt] 20
} -returnCodes error -match glob -result {couldn't open*}

test table-twice {a code measured twice fails} -body {
    settle::frequency_table {{27 128 7.68e9 0} {27 128 7.681e9 0}}
} -returnCodes error -match glob -result {coarse 27, fine 128 is measured twice}

# -----------------------------------------------------------------------------
# Divider delay
# -----------------------------------------------------------------------------

test crossings-sine {a sine's crossings and their directions} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 2.5e-12}]
        lappend times $t
        lappend values [expr {sin(2 * 3.141592653589793 * 4e9 * ($t - 10e-12))}]
    }
    set result {}
    foreach crossing [settle::crossings $times $values] {
        lassign $crossing time rise
        lappend result [format %.2f [expr {$time * 1e12}]] $rise
    }
    lrange $result 0 5
} -result {10.00 1 135.00 0 260.00 1}

test delays-trace {DIV traced back past later and earlier decoy edges} -body {
    set delays [settle::divider_delays [file join $cases settle_waves_good.txt] 0]
    list [near [dict get $delays divider_s] 0.75e-9 1e-15] [near [dict get $delays core_s] 0.65e-9 1e-15] \
         [format %.3f [expr {[lindex [dict get $delays trace] end 1] * 1e9}]]
} -result {ok ok 1.000}

test delays-late {no DIV rise after the start of the search fails} -body {
    settle::divider_delays [file join $cases settle_waves_good.txt] 2e-9
} -returnCodes error -match glob -result {no DIV rise after 2.00 ns}

test delays-garbled {a value that is not a number fails} -body {
    settle::divider_delays [file join $cases settle_waves_garbled.txt] 0
} -returnCodes error -match glob -result {waveform value 'x' is not a number}

test delays-backwards {times that do not rise fail} -body {
    settle::divider_delays [file join $cases settle_waves_backwards.txt] 0
} -returnCodes error -match glob -result {waveform times * do not rise}

test trace-no-cause {a stage with no edge before its output fails} -body {
    settle::trace_edge {{div {{2e-9 1}}} {q2 {{3e-9 1}}}} 0
} -returnCodes error -match glob -result {no q2 edge before*}

# -----------------------------------------------------------------------------
# Alignment
# -----------------------------------------------------------------------------

test align-good {lag, both DIV periods and the divider's delay} -body {
    set alignment [settle::read_alignment [file join $cases settle_align_good.txt] [expr {1 / 240e6}] 12.5e-9]
    list [near [dict get $alignment lag_s] 55e-12 1e-16] \
         [near [dict get $alignment final_period_s] 4.1667e-9 1e-16] \
         [near [dict get $alignment release_period_s] 4.1e-9 1e-16] \
         [near [dict get $alignment model_delay_s] 208.335e-12 1e-16]
} -result {ok ok ok ok}

test align-late {a second DIV rise after the first write fails} -body {
    settle::read_alignment [file join $cases settle_align_late.txt] [expr {1 / 240e6}] 12.5e-9
} -returnCodes error -match glob -result {the second DIV rise after release*}

test align-failed {a repeated DIV rise from a failed meas fails} -body {
    settle::read_alignment [file join $cases settle_align_failed.txt] [expr {1 / 240e6}] 12.5e-9
} -returnCodes error -match glob -result {alignment pass: DIV period at the final codes 0.0 ps}

test align-missing {a missing file fails} -body {
    settle::read_alignment [file join $cases settle_align_absent.txt] [expr {1 / 240e6}] 12.5e-9
} -returnCodes error -match glob -result {couldn't open*}

test align-half-period {a lag just past half a period is kept for the release shift} -body {
    set alignment [settle::read_alignment [file join $cases settle_align_half.txt] [expr {1 / 240e6}] 12.5e-9]
    near [dict get $alignment lag_s] -2.15e-9 1e-16
} -result ok

test release-later {a lag short of the target moves the release later, by the period ratio} -body {
    near [settle::release_shift 30e-12 58e-12 4.0e-9 4.2e-9] [expr {28e-12 * 4.0 / 4.2}] 1e-18
} -result ok

test release-earlier {a lag past the target moves the release earlier} -body {
    near [settle::release_shift 90e-12 58e-12 4.0e-9 4.2e-9] [expr {-32e-12 * 4.0 / 4.2}] 1e-18
} -result ok

test release-wrap {a move of over half a DIV period wraps by one period} -body {
    near [settle::release_shift -2.2e-9 58e-12 4.0e-9 4.2e-9] [expr {(2.258e-9 - 4.2e-9) * 4.0 / 4.2}] 1e-18
} -result ok

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
