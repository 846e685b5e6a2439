# =============================================================================
# lock10_measure.test.tcl      Tests of the ten-cycle counts and sign
# =============================================================================

package require tcltest
namespace import ::tcltest::test

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
source [file join $root bench loop lock10.tcl]

set tank_period_s [expr {1.0 / 7.68e9}]
set ref_period_s  [expr {32.0 * $tank_period_s}]

# Tank rises of a steady tank, count periods from start.
proc steady_rises {start count} {
    set rises {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rises [expr {$start + $i * $::tank_period_s}]
    }
    return $rises
}

proc rises_of_case {name} {
    lassign [loop::read_waves [file join $::cases $name] 3] times tank div ref
    return [list [loop::rising_crossings $times $tank 0.0] \
                 [loop::rising_crossings $times $div 0.6] \
                 [loop::rising_crossings $times $ref 0.6]]
}

# -----------------------------------------------------------------------------
# Waveforms and crossings
# -----------------------------------------------------------------------------

test waves-good {a 7.68 GHz tank and DIV 30 ps behind REF, 3.3 REF periods} -body {
    lassign [rises_of_case lock10_waves_good.txt] tank div ref
    list [llength $tank] [llength $div] [llength $ref] \
         [format %.2f [expr {([lindex $div 0] - [lindex $ref 0]) * 1e12}]] \
         [format %.2f [expr {[lindex $ref 0] * 1e12}]]
} -result {105 4 4 30.00 515.00}

test waves-counts {three REF cycles of the good case count 32 each} -body {
    lassign [rises_of_case lock10_waves_good.txt] tank div ref
    loop::cycle_counts [loop::div_rises_from $ref $div 0 3 $::ref_period_s] $tank
} -result {32 32 32}

test waves-period {the mean tank period of the good case is 1 / 7.68 GHz} -body {
    lassign [rises_of_case lock10_waves_good.txt] tank div ref
    format %.4f [expr {[loop::mean_period $tank [lindex $div 0] [lindex $div 2]] * 1e12}]
} -result 130.2083

test waves-short-row {a row with a missing column fails} -body {
    loop::read_waves [file join $cases lock10_waves_short_row.txt] 3
} -returnCodes error -match glob -result {*line 3 has 3 fields, not 4}

test waves-not-number {a nan from a failed point fails} -body {
    loop::read_waves [file join $cases lock10_waves_not_number.txt] 3
} -returnCodes error -match glob -result {*'nan' is not a number}

test waves-backwards {time running backwards fails} -body {
    loop::read_waves [file join $cases lock10_waves_backwards.txt] 3
} -returnCodes error -match glob -result {*runs backwards}

test waves-missing {a missing file fails} -body {
    loop::read_waves [file join $cases lock10_no_such_file.txt] 3
} -returnCodes error -match glob -result {couldn't open*}

test crossings-falling {a falling signal has no rising crossing} -body {
    loop::rising_crossings {0 1 2 3} {1.0 0.5 -0.5 -1.0} 0.0
} -result {}

test crossings-interpolated {a rise from -1 to 3 crosses 0 a quarter in} -body {
    loop::rising_crossings {0.0 4.0} {-1.0 3.0} 0.0
} -result 1.0

test value-between {a quarter of the way from 1 V to 3 V is 1.5 V} -body {
    loop::value_at {0.0 1e-9 2e-9} {0.0 1.0 3.0} 1.25e-9
} -result 1.5

test value-on-point {a time point gives its own value} -body {
    loop::value_at {0.0 1e-9 2e-9} {0.0 1.0 3.0} 1e-9
} -result 1.0

test value-outside {a time past the last point fails} -body {
    loop::value_at {0.0 1e-9 2e-9} {0.0 1.0 3.0} 3e-9
} -returnCodes error -match glob -result {*outside the waveforms}

# -----------------------------------------------------------------------------
# Cycle counts
# -----------------------------------------------------------------------------

test counts-steady {32 tank periods a DIV cycle count 32} -body {
    set div [list 0.0 $ref_period_s [expr {2 * $ref_period_s}]]
    loop::cycle_counts $div [steady_rises 10e-12 64]
} -result {32 32}

test counts-extra-rise {a 33rd rise in the second cycle} -body {
    set div [list 0.0 $ref_period_s [expr {2 * $ref_period_s}]]
    set rises [lsort -real [concat [steady_rises 10e-12 64] [expr {1.5 * $ref_period_s + 1e-12}]]]
    loop::cycle_counts $div $rises
} -result {32 33}

test counts-too-few-div {one DIV rise is no cycle} -body {
    loop::cycle_counts {0.0} [steady_rises 10e-12 32]
} -returnCodes error -match glob -result {a DIV cycle needs two DIV rises*}

test counts-div-order {DIV rises out of order fail} -body {
    loop::cycle_counts [list $ref_period_s 0.0] [steady_rises 10e-12 32]
} -returnCodes error -match glob -result {*out of order}

test div-from-nearest {the DIV rise nearest REF edge 1 starts the cycles} -body {
    set ref [list 0.0 $ref_period_s [expr {2 * $ref_period_s}] [expr {3 * $ref_period_s}]]
    set div [lmap rise $ref {expr {$rise - 20e-12}}]
    lmap rise [loop::div_rises_from $ref $div 1 2 $ref_period_s] {format %.3f [expr {$rise * 1e9}]}
} -result {4.147 8.313 12.480}

test div-from-short {too few DIV rises after the first word fail} -body {
    set ref [list 0.0 $ref_period_s [expr {2 * $ref_period_s}]]
    loop::div_rises_from $ref $ref 1 2 $ref_period_s
} -returnCodes error -match glob -result {2 DIV rises from REF edge 1 on, not 3}

test div-from-far {a DIV that is half a period away from REF fails} -body {
    set ref [list 0.0 $ref_period_s]
    set div [lmap rise $ref {expr {$rise + 0.6 * $::ref_period_s}}]
    loop::div_rises_from $ref $div 0 1 $ref_period_s
} -returnCodes error -match glob -result {no DIV rise within half a REF period*}

test count-all {all 32 give 32} -body {
    loop::count_figure [lrepeat 10 32]
} -result 32

test count-worst-both-orders {a 30 beats a 33 in either order} -body {
    list [loop::count_figure {32 33 32 30 32}] [loop::count_figure {32 30 32 33 32}]
} -result {30 30}

test count-tie {31 and 33 are equally far, and the lower is taken in either order} -body {
    list [loop::count_figure {31 32 33}] [loop::count_figure {33 32 31}]
} -result {31 31}

test count-zero {a tank that never crossed counts 0} -body {
    loop::count_figure {32 0 32}
} -result 0

test count-empty {no counts fail} -body {
    loop::count_figure {}
} -returnCodes error -result {no DCO cycle counts}

test count-garbled {a count that is not an integer fails} -body {
    loop::count_figure {32 3x 32}
} -returnCodes error -result {'3x' is not a cycle count}

test period-short {one rise is no period} -body {
    loop::mean_period {1e-9 2e-9} 0.5e-9 1.5e-9
} -returnCodes error -match glob -result {1 tank rises between*}

# -----------------------------------------------------------------------------
# Sign of the correction
# -----------------------------------------------------------------------------

# At 251.1 kHz a code and 130.208 ps, five codes move the period by 21.3 fs.
# One step at 240 MHz is 12.90 ps.
set period $tank_period_s
set five_codes [expr {$period * $period * 5 * 251.1e3}]
set step [expr {$ref_period_s / 323.0}]

test sign-late-right {DIV 30 ps late, fine down 5, period 21 fs shorter} -body {
    loop::correction_sign 30e-12 $step 126 121 $period [expr {$period - $five_codes}] 251.1
} -result 1

test sign-early-right {DIV 30 ps early, fine up 5, period 21 fs longer} -body {
    loop::correction_sign -30e-12 $step 126 131 $period [expr {$period + $five_codes}] 251.1
} -result 1

test sign-late-fine-wrong {DIV late, fine up: the wrong way} -body {
    loop::correction_sign 30e-12 $step 126 131 $period [expr {$period + $five_codes}] 251.1
} -result -1

test sign-late-period-wrong {DIV late, fine down, but the period grows} -body {
    loop::correction_sign 30e-12 $step 126 121 $period [expr {$period + $five_codes}] 251.1
} -result -1

test sign-early-period-wrong {DIV early, fine up, but the period shrinks} -body {
    loop::correction_sign -30e-12 $step 126 131 $period [expr {$period - $five_codes}] 251.1
} -result -1

test sign-early-fine-wrong {DIV early, fine down: the wrong way} -body {
    loop::correction_sign -30e-12 $step 126 121 $period [expr {$period - $five_codes}] 251.1
} -result -1

test sign-threshold-above {0.3 of the predicted change still decides} -body {
    loop::correction_sign 30e-12 $step 126 121 $period [expr {$period - 0.3 * $five_codes}] 251.1
} -result 1

test sign-threshold-below {0.2 of the predicted change cannot decide} -body {
    loop::correction_sign 30e-12 $step 126 121 $period [expr {$period - 0.2 * $five_codes}] 251.1
} -returnCodes error -match glob -result {the tank period moved -4.26 fs, less than a quarter of the -21.3 fs*}

test sign-just-outside {a lag of 13.0 ps is just over one step} -body {
    loop::correction_sign 13.0e-12 $step 126 121 $period [expr {$period - $five_codes}] 251.1
} -result 1

test sign-inside-late {a lag of 12.8 ps lies within one step} -body {
    loop::correction_sign 12.8e-12 $step 126 121 $period [expr {$period - $five_codes}] 251.1
} -returnCodes error -result {the DIV lag of 12.80 ps lies within one step, so the error has no sign}

test sign-inside-early {a lag of -12.8 ps lies within one step} -body {
    loop::correction_sign -12.8e-12 $step 126 131 $period [expr {$period + $five_codes}] 251.1
} -returnCodes error -result {the DIV lag of -12.80 ps lies within one step, so the error has no sign}

test sign-fine-still {a fine code that has not moved cannot decide} -body {
    loop::correction_sign 30e-12 $step 126 126 $period [expr {$period - $five_codes}] 251.1
} -returnCodes error -match glob -result {the fine code stayed at 126*}

test sign-missing-period {a missing period fails} -body {
    loop::correction_sign 30e-12 $step 126 121 $period "" 251.1
} -returnCodes error -result {last period '' is not a positive number}

test sign-nan-period {a nan period fails} -body {
    loop::correction_sign 30e-12 $step 126 121 nan $period 251.1
} -returnCodes error -result {first period 'nan' is not a positive number}

test sign-missing-lag {a missing lag fails} -body {
    loop::correction_sign "" $step 126 121 $period $period 251.1
} -returnCodes error -result {DIV lag '' is not a number}

test sign-garbled-code {a fine code that is not an integer fails} -body {
    loop::correction_sign 30e-12 $step 126 12x1 $period $period 251.1
} -returnCodes error -result {last fine code '12x1' is not an integer}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
