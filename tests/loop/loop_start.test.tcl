# =============================================================================
# loop_start.test.tcl      Tests of the loop's tuning, alignment and seed
# =============================================================================

package require tcltest
namespace import ::tcltest::test

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
foreach file {loop_measure loop_compare loop_freq_run loop_deck loop_run loop_blocks
              loop_replica loop_tuning} {
    source [file join $root bench loop $file.tcl]
}
source [file join $root bench loop settle settle_fit.tcl]

set period_s [expr {1.0 / 240e6}]

proc close_to {value want tolerance} {
    return [expr {abs($value - $want) <= $tolerance}]
}

# -----------------------------------------------------------------------------
# Start figure
# -----------------------------------------------------------------------------

test start-bottom-of-bin {a first word of +5 proves a lag of 2 steps, of -9 one of 4} -body {
    list [loop::start_error_lsb 5] [loop::start_error_lsb -9] [loop::error_lsb 5]
} -result {2.0 4.0 3.0}

# -----------------------------------------------------------------------------
# Fine fit from two codes
# -----------------------------------------------------------------------------

test two-point-preset {codes 128 and 192 of the typical tuning give fine 155} -body {
    set fit [loop::two_point_fit 26 7.686785e9 {26 192 7.670712e9 0} 7.68e9]
    list [dict get $fit coarse] [dict get $fit preset_fine] [format %.1f [dict get $fit khz_per_fine]]
} -result {26 155 251.1}

test two-point-low-side {a tank below the target takes code 64 and a preset under 128} -body {
    dict get [loop::two_point_fit 26 7.675e9 {26 64 7.691e9 0} 7.68e9] preset_fine
} -result 108

test two-point-rising {a tank that rises with the fine code fails} -body {
    loop::two_point_fit 26 7.686785e9 {26 192 7.69e9 0} 7.68e9
} -returnCodes error -match glob -result {the fine gain at coarse 26 is -* kHz a code, not positive}

test two-point-off-bank {a preset past code 255 fails} -body {
    loop::two_point_fit 26 7.72e9 {26 192 7.719e9 0} 7.68e9
} -returnCodes error -match glob -result {the fine preset * at coarse 26 leaves the bank}

# -----------------------------------------------------------------------------
# Alignment
# -----------------------------------------------------------------------------

set rises {2.45e-9 6.62e-9 10.79e-9}
set alignment [dict create ref_path_s 0.2e-9 dco_period_s [expr {1.0 / 7.68e9}] div_rises $rises]
set settings [dict create period_s $period_s preset_fine 155 release_s 1.2e-9 hold_cycles 2 \
                          ref_delay_s 2e-9 start_lag_steps 4.5]

test align-ref-edge {REF edge 2 meets the third DIV rise 4.5 steps early at the TDC} -body {
    set aligned [loop::aligned_settings $settings $alignment 251.1]
    set ref_delay [dict get $aligned ref_delay_s]
    set lag [expr {[lindex $rises 2] - ($ref_delay + 2 * $period_s + 0.2e-9)}]
    list [dict get $aligned trim] [dict get $aligned word_div_rise] \
         [close_to $lag [expr {4.5 * $period_s / 323}] 1e-15] [close_to $ref_delay 2.1986e-9 1e-13]
} -result {0 3 1 1}

test align-trim {a tank 1 MHz fast adds 4 fine codes and moves DIV later} -body {
    set fast [dict replace $alignment dco_period_s [expr {1.0 / 7.681e9}]]
    set aligned [loop::aligned_settings $settings $fast 251.1]
    list [dict get $aligned trim] [dict get $aligned settings preset_fine] \
         [expr {[dict get $aligned ref_delay_s] > 2.1986e-9}]
} -result {4 159 1}

test align-trim-limit {a tank 3 MHz off stops the run} -body {
    loop::aligned_settings $settings [dict replace $alignment dco_period_s [expr {1.0 / 7.683e9}]] 251.1
} -returnCodes error -match glob -result {the alignment pass puts the tank 12 fine codes from the tuning fit's preset, more than 8}

test align-window-late {a first DIV rise 4.9 ns in still leaves REF edge 0 in its window} -body {
    set late [dict replace $alignment div_rises {4.9e-9 9.07e-9 13.24e-9}]
    close_to [dict get [loop::aligned_settings $settings $late 251.1] ref_delay_s] 4.6486e-9 1e-12
} -result 1

test align-no-window {a first DIV rise 9 ns in puts REF edge 0 past its window} -body {
    loop::aligned_settings $settings [dict replace $alignment div_rises {9e-9 13.17e-9 17.34e-9}] 251.1
} -returnCodes error -match glob -result {the first DIV rise puts REF edge 0 at 8.749 ns, outside 0.75 to 4.92 ns}

test align-read {the alignment record gives the REF path, the DCO period and the rises} -body {
    set record [loop::read_alignment "2.2e-9 5.2e-9 [expr {5.2e-9 + 64 / 7.68e9}] $rises" 2e-9 $period_s 3]
    list [close_to [dict get $record ref_path_s] 0.2e-9 1e-15] \
         [close_to [dict get $record dco_period_s] [expr {1 / 7.68e9}] 1e-18] [dict get $record div_rises]
} -result [list 1 1 $rises]

test align-read-gap {a DIV rise missing between two others fails} -body {
    loop::read_alignment "2.2e-9 5.2e-9 13.5e-9 2.45e-9 6.62e-9 14.96e-9" 2e-9 $period_s 3
} -returnCodes error -match glob -result {alignment pass: DIV period * ps after rise 2}

test align-read-short {a record with a field missing fails} -body {
    loop::read_alignment "2.2e-9 5.2e-9 13.5e-9 2.45e-9 6.62e-9" 2e-9 $period_s 3
} -returnCodes error -match glob -result {alignment pass measured *, not 6 times}

test align-read-word {a failed meas word fails} -body {
    loop::read_alignment "2.2e-9 5.2e-9 13.5e-9 2.45e-9 failed 10.79e-9" 2e-9 $period_s 3
} -returnCodes error -match glob -result {alignment pass measured *}

# -----------------------------------------------------------------------------
# Replica pass
# -----------------------------------------------------------------------------

test replica-seed-time {the seed falls where the pass's REF has the lock pass's phase} -body {
    set seed [loop::replica_seed_s [dict create period_s $period_s ref_delay_s 2.186e-9 cycles 24]]
    set pass_edge [expr {$loop::replica_ref_s + 24 * $period_s}]
    close_to [expr {$seed + 2.186e-9}] $pass_edge 1e-15
} -result 1

test replica-seed-early-ref {a lock REF before the pass's wraps by one period} -body {
    set seed [loop::replica_seed_s [dict create period_s $period_s ref_delay_s 0.3e-9 cycles 16]]
    close_to $seed [expr {16 * $period_s - ($period_s - 0.25e-9)}] 1e-15
} -result 1

test replica-state {the seed keeps the replica, TDC and rail nodes only} -body {
    set state [loop::read_replica_state [file join $cases replica_state_typ.txt]]
    list [dict size $state] [dict get $state xtop.vreg_s] [dict exists $state xtop.ref_core] \
         [dict exists $state xtop.xbias.src] [dict exists $state xtop.xtdc.xentry_s.net1]
} -result {449 0.686715 0 0 0}

test replica-state-garbled {a line that is not a node voltage fails} -body {
    loop::read_replica_state [file join $cases replica_state_garbled.txt]
} -returnCodes error -match glob -result {replica state line '*vctrl_s) 0.87' is not a node voltage}

test replica-drift {late levels and their change over the last eight cycles} -body {
    set drift [loop::read_replica_drift [file join $cases replica_drift_good.txt]]
    list [lindex [dict get $drift vreg_s] 0] [format %.6f [lindex [dict get $drift vreg_s] 1]] \
         [format %.6f [lindex [dict get $drift vctrl_f] 1]]
} -result {0.686687 -0.000044 0.000192}

test replica-drift-short {a drift record with a value missing fails} -body {
    loop::read_replica_drift [file join $cases replica_drift_short.txt]
} -returnCodes error -match glob -result {*not four pairs of averages}

test replica-drift-nan {a drift record with nan fails} -body {
    loop::read_replica_drift [file join $cases replica_drift_nan.txt]
} -returnCodes error -match glob -result {*not four pairs of averages}

# -----------------------------------------------------------------------------
# Rails over the run
# -----------------------------------------------------------------------------

test run-rails {both rails at the first and last word and their drift} -body {
    set path [file join [tcltest::temporaryDirectory] run_rails.txt]
    loop::write_file $path "0.68755 0.71056 0.68741 0.71040\n"
    set rails [loop::read_run_rails $path]
    list [format %.2f [expr {1e3 * [dict get $rails vreg_s_drift]}]] \
         [format %.2f [expr {1e3 * [dict get $rails vreg_f_drift]}]]
} -result {-0.14 -0.16}

test run-rails-short {a rails record with three levels fails} -body {
    set path [file join [tcltest::temporaryDirectory] run_rails.txt]
    loop::write_file $path "0.68755 0.71056 0.68741\n"
    loop::read_run_rails $path
} -returnCodes error -match glob -result {*not two rail levels at two edges}

test run-rails-control {the control reads both rails at the first and the last word's edges} -body {
    set control [loop::run_rails_control [dict create vdd 1.2 hold_cycles 2 words_total 50]]
    list [regexp {rails_first when v\(xtop.ref_core\)=0.6 rise=3} $control] \
         [regexp {rails_last when v\(xtop.ref_core\)=0.6 rise=52} $control]
} -result {1 1}

# -----------------------------------------------------------------------------
# Replica guess
# -----------------------------------------------------------------------------

test guess-between {242 MHz lies halfway between the 240 and 244 MHz levels} -body {
    format %.5f [dict get [loop::replica_guess typ 242] supply_f]
} -result 0.71200

test guess-outside {a REF outside 236 to 244 MHz fails} -body {
    loop::replica_guess slow 250
} -returnCodes error -match glob -result {REF of 250 MHz is outside*}

file delete [file join [tcltest::temporaryDirectory] run_rails.txt]
tcltest::cleanupTests
