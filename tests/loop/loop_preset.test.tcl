# =============================================================================
# loop_preset.test.tcl      Tests of the loop start from presets
# =============================================================================

package require tcltest
namespace import ::tcltest::test

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
source [file join $root bench loop loop_measure.tcl]
source [file join $root bench loop loop_compare.tcl]
source [file join $root bench loop loop_freq_run.tcl]
source [file join $root bench loop loop_deck.tcl]
source [file join $root bench loop loop_run.tcl]
source [file join $root bench loop loop_blocks.tcl]

set settings [dict create period_s [expr {1.0 / 240e6}] ref_delay_s 0.55e-9 \
    kp 428 ki 498 preset_fine 126 preset_coarse 27 acquire 264]
set preset [dict merge $settings [dict create hold_cycles 4]]

# -----------------------------------------------------------------------------
# Sequence
# -----------------------------------------------------------------------------

test preset-edges {the first word at the hold's last edge, codes final from the start} -body {
    list [loop::edge_first_word $preset] [loop::edge_codes_final $preset] [loop::write_list $preset]
} -result {4 0 {}}

test written-edges {a run that writes its presets keeps the written sequence} -body {
    list [loop::edge_first_word $settings] [loop::edge_codes_final $settings]
} -result {10 5}

test preset-stimulus {reset from the start to 0.25 ns, with no write} -body {
    set rows {}
    foreach line [split [string trim [loop::logic_stimulus $preset]] \n] {
        lappend rows [lrange $line 0 1]
    }
    set rows
} -result {{0.000000e+00 0s} {2.500000e-10 1s}}

test preset-reset-before-ref {reset is released before the first REF edge} -body {
    expr {[loop::reset_release_s $preset] < [loop::ref_edge_time $preset 0]}
} -result 1

# -----------------------------------------------------------------------------
# Wrapper
# -----------------------------------------------------------------------------

test wrapper-compile {the wrapper takes the run's values, the gear from the acquire word} -body {
    set dir [tcltest::makeDirectory loop_preset_compile]
    set compiled [loop::compile_preset_logic $root $dir $preset lock]
    list [dict get $compiled logic_vvp] [file exists [file join $dir lock_logic.vvp]] \
         [loop::read_logic_parameters [file join $dir lock_logic.txt]]
} -result {lock_logic.vvp 1 {KpReset 428 KiReset 498 PresetFineReset 126 PresetCoarseReset 27 AcquireUpdatesReset 8 KpGearReset 2 KiGearReset 0 HoldCycles 4}}

test wrapper-reset-gear {without an acquire word the gear keeps the product's reset} -body {
    set dir [tcltest::makeDirectory loop_preset_gear]
    set compiled [loop::compile_preset_logic $root $dir [dict remove $preset acquire] align]
    lrange [dict get $compiled logic_parameters] 8 13
} -result {AcquireUpdatesReset 0 KpGearReset 2 KiGearReset 2}

test parameters-garbled {a value that is not a whole number fails} -body {
    loop::read_logic_parameters [file join $cases loop_logic_garbled lock_logic.txt]
} -returnCodes error -match glob -result {*line 'PresetFineReset 12x' is not a name and a whole number}

test parameters-short {a file without the hold fails} -body {
    loop::read_logic_parameters [file join $cases loop_logic_short.txt]
} -returnCodes error -match glob -result {*holds no HoldCycles}

# -----------------------------------------------------------------------------
# Finished run started from its presets
# -----------------------------------------------------------------------------

# The records of a run with the first word at edge 6 and DIV aimed 6.5 steps
# late. Its rails at the first word are typed for this case from the settling
# run's (4.99 and 0.99 mV above the presets).
test preset-folder-start {the model starts 6.5 steps less the rails' 1.89 steps} -body {
    set inputs [loop::phase_folder_inputs [file join $cases agree_preset_run] 251.1 [expr {1.0 / 240e6}]]
    dict get $inputs run
} -result {start_lag_steps 4.61 words 50 acquire 264 kp 428 ki 498 fine_preset 69 coarse_preset 27}

test rail-offset-sign {a high fast rail shortens the lag read, a high slow rail lengthens it} -body {
    set period [expr {1.0 / 240e6}]
    list [expr {[loop::rail_zero_offset_steps {0 0.001} $period] > 0}] \
         [expr {[loop::rail_zero_offset_steps {0.001 0} $period] < 0}]
} -result {1 1}

test rails-garbled {a rail record of one value fails} -body {
    set dir [tcltest::makeDirectory loop_preset_rails]
    loop::write_file [file join $dir start_rails.txt] "0.7\n"
    loop::read_start_rails [file join $dir start_rails.txt] $loop::replica_presets_before
} -returnCodes error -match glob -result {*not two rail levels}

# -----------------------------------------------------------------------------
# Comparison from the run's first word and codes
# -----------------------------------------------------------------------------

set step_arguments {--start-lag-steps 4.64 --words 50 --acquire 264 --kp 428 --ki 498 \
    --fine-preset 126 --coarse-preset 27}
set start [dict create first_word 5 first_fine 69 first_coarse 27]

test start-arguments {the first word and codes take the place of the aimed lag and presets} -body {
    loop::model_start_arguments $step_arguments $start
} -result {--first-word 5 --words 50 --acquire 264 --kp 428 --ki 498 --fine-preset 69 --coarse-preset 27}

test start-arguments-missing {step arguments without the coarse preset fail} -body {
    loop::model_start_arguments [lrange $step_arguments 0 end-2] $start
} -returnCodes error -match glob -result {*lack --coarse-preset}

test start-records {the first word and codes come from the run's records} -body {
    set run [loop::read_model_run [file join $cases agree_start_run]]
    dict filter [loop::run_start $run [file join $cases agree_start_run]] key first_*
} -result {first_word 5 first_fine 69 first_coarse 27}

test start-moved {settings whose first word is not the records' fail} -body {
    set dir [file join $cases agree_moved_run]
    loop::run_start [loop::read_model_run $dir] $dir
} -returnCodes error -match glob -result {*hold first_word 7, the records 5}

test compare-folder {the finished run compared again from its first word} -body {
    set out [tcltest::makeDirectory agree_start_out]
    set model [loop::compare_folder $root [file join $cases agree_start_run] $out 251.1 [expr {1.0 / 240e6}]]
    set agreement [dict get $model agreement]
    list [dict get $model figures first_word] [lrange [dict get $model fine] 0 4] \
         [dict get $agreement agree_difference_codes] [dict get $agreement agree_excursion_codes] \
         [dict get $agreement agree_window_words] [dict get $agreement agree_pct] \
         [lsort [glob -tails -directory $out *]]
} -result {5 {69 69 69 69 44} 20 41 18 48.78 {loop_codes.txt loop_words.txt model_figures.json model_run.txt model_step.txt model_words.txt}}

test compare-flat {a run whose fine code never moves cannot be judged} -body {
    set out [tcltest::makeDirectory agree_flat_out]
    loop::compare_folder $root [file join $cases agree_flat_run] $out 251.1 [expr {1.0 / 240e6}]
} -returnCodes error -match glob -result {agreement failed:*no step to compare*}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
