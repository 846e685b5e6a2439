# =============================================================================
# loop_freq.test.tcl      Tests of the frequency-step figures and model inputs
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

proc case_text {name} {
    return [loop::read_file [file join $::cases $name]]
}

proc close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}


# -----------------------------------------------------------------------------
# Peak error
# -----------------------------------------------------------------------------

test peak-late {a -11 after a +7 sets the peak at 6 LSB} -body {
    loop::peak_error_lsb {1 7 3 1 -11 -1 1}
} -result 6.0

test peak-early {the same words the other way round} -body {
    loop::peak_error_lsb {1 -11 3 1 7 -1 1}
} -result 6.0

test peak-even {an even word is garbled} -body {
    loop::peak_error_lsb {1 4 1}
} -returnCodes error -match glob -result {'4' is not an odd TDC word*}

test peak-empty {no words fail} -body {
    loop::peak_error_lsb {}
} -returnCodes error -match glob -result {no words*}

# -----------------------------------------------------------------------------
# Fine step, start offset and plan
# -----------------------------------------------------------------------------

# timings at coarse 27 and both neighbours, and of 15 codes either way
set tank {{27 126 7.680e9} {27 62 7.696e9} {27 158 7.670e9} {26 158 7.689e9} {28 158 7.652e9}}
set fine_tank {{27 126 7680000000.0} {27 141 7676233000.0} {27 111 7683766000.0}}

test offset-fine {15 codes up from 126 slow the tank by 3.77 MHz, -490 ppm} -body {
    format %.1f [loop::fine_step_ppm $fine_tank 27 126 15 7.68e9]
} -result -490.5

test step-points {step timings moved to the alignment's frequency at the locked code} -body {
    set points [loop::step_points {{27 126 7.6832e9 0.1e6} {27 141 7.6794e9 0.1e6}} 7.68e9]
    list [lindex $points 0 2] [format %.0f [lindex $points 1 2]]
} -result {7680000000.0 7676200000}

test offset-down {15 codes down from 126 speed it by as much} -body {
    format %.1f [loop::fine_step_ppm $fine_tank 27 126 -15 7.68e9]
} -result 490.4

test offset-sign {a tank that speeds up with the code fails} -body {
    loop::fine_step_ppm {{27 62 7.670e9} {27 126 7.680e9}} 27 62 64 7.68e9
} -returnCodes error -match glob -result {the tank does not slow down from fine 62 to fine 126}

test offset-untimed {a fine code that was not timed fails} -body {
    loop::fine_step_ppm $fine_tank 27 126 17 7.68e9
} -returnCodes error -match glob -result {no tank timing at coarse 27, fine 143}

test offset-coarse {the old coarse rows give a fine step of 32 codes} -body {
    format %.0f [loop::fine_step_ppm $tank 27 126 32 7.68e9]
} -result -1302

test timing-codes {the locked code, one step up and one down} -body {
    loop::timing_codes 27 126 15
} -result {{27 126} {27 141} {27 111}}

test timing-codes-bank {a step that leaves the bank fails} -body {
    loop::timing_codes 27 250 15
} -returnCodes error -match glob -result {a step of 15 codes from fine 250 leaves the bank}

test step-data {the register takes the step as 8 signed bits} -body {
    list [loop::fine_step_data 15] [loop::fine_step_data -15] [loop::fine_step_data -128]
} -result {15 241 128}

test step-data-range {a step beyond 8 signed bits, none or not a number fails} -body {
    list [catch {loop::fine_step_data 128}] [catch {loop::fine_step_data 0}] \
         [catch {loop::fine_step_data 1.5}]
} -result {1 1 1}

test plan-settings {19 updates at 3 kp and 16 ki, then the 32-word window} -body {
    set settings [loop::freq_settings [dict create kp 428]]
    list [dict get $settings acquire] [dict get $settings words_total] \
         [dict get $settings start_lag_steps] [dict get $settings kp]
} -result {1811 70 0.5 428}

test plan-margin {a gear shorter than the settling with 50 % margin fails} -body {
    set plan $loop::freq_plan
    dict set loop::freq_plan gear_updates 14
    set status [catch {loop::freq_settings {}} message]
    set loop::freq_plan $plan
    list $status $message
} -result {1 {a gear of 14 updates holds less than the settling with 50 % margin}}

# -----------------------------------------------------------------------------
# Model output
# -----------------------------------------------------------------------------

test model-good {40 words and two figures} -body {
    set model [loop::read_model_step [case_text agree_model_step_good.txt] 40]
    list [lrange [dict get $model words] 0 9] [lindex [dict get $model coarse] 4] \
         [dict get $model figures settle_words]
} -result {{1 1 1 1 -1 -3 -5 -7 -7 -9} 26 21}

test model-count {a model that prints 40 words for a 50-word run fails} -body {
    loop::read_model_step [case_text agree_model_step_good.txt] 50
} -returnCodes error -match glob -result {the model printed 40 words, not 50}

test model-short {a word line with a missing code fails} -body {
    loop::read_model_step [case_text agree_model_step_short.txt] 40
} -returnCodes error -match glob -result {*does not hold 5 fields}

test model-gap {a missing word line fails} -body {
    loop::read_model_step [case_text agree_model_step_gap.txt] 40
} -returnCodes error -match glob -result {model word 15 comes where word 14 belongs}

test model-even {an even model word fails} -body {
    loop::read_model_step [case_text agree_model_step_even.txt] 40
} -returnCodes error -match glob -result {model word 19 is -4*}

test model-figure {a figure that is not a number fails} -body {
    loop::read_model_step [case_text agree_model_step_figure.txt] 40
} -returnCodes error -match glob -result {model figure peak_error_lsb is 'nan5'*}

test model-nan {a figure of nan fails though Tcl reads it as a double} -body {
    loop::read_model_step "word 0 1 126 27\nsettle_words = nan" 1
} -returnCodes error -match glob -result {model figure settle_words is 'nan'*}

# -----------------------------------------------------------------------------
# Model inputs
# -----------------------------------------------------------------------------

set figures [dict merge $loop::tdc_figures_typ [dict create corner typ source schematic \
    note {test "quoted"} fref_hz 240e6 f_hz $tank locked_coarse 27 locked_fine 71]]

test json-parse {the figures parse as JSON with the timed points and the typed TDC step} -body {
    set text [loop::model_figures_json $figures]
    exec python3 -c {
import json, sys
tree = json.loads(sys.argv[1])
print(len(tree["dco"]["f_hz"]), tree["dco"]["f_hz"][3][0], round(tree["tdc"]["step_s"] * 1e12, 2), tree["note"])
} $text
} -result {5 26 13.08 test "quoted"}

test json-missing {figures without the locked fine code fail} -body {
    loop::model_figures_json [dict remove $figures locked_fine]
} -returnCodes error -match glob -result {model figures lack locked_fine}

test json-garbled {a DCO point that is not a number fails} -body {
    loop::model_figures_json [dict replace $figures f_hz {{27 126 x7.68e9}}]
} -returnCodes error -match glob -result {*is not a finite number}

test arguments-step {a frequency-step run passes its coarse step, a phase-step run does not} -body {
    set run [dict create start_lag_steps 0.5 words 106 acquire 1957 kp 428 ki 498 \
                 fine_preset 71 coarse_preset 27 coarse_step_word 1 coarse_step -1]
    list [lrange [loop::model_step_arguments $run] end-3 end] \
         [llength [loop::model_step_arguments [dict remove $run coarse_step_word coarse_step]]]
} -result {{--coarse-step-word 1 --coarse-step -1} 14}

test arguments-fine-step {a fine-step run passes its step word and step} -body {
    set run [dict create start_lag_steps 0.5 words 70 acquire 1811 kp 428 ki 498 \
                 fine_preset 71 coarse_preset 27 fine_step_word 1 fine_step 15]
    lrange [loop::model_step_arguments $run] end-3 end
} -result {--fine-step-word 1 --fine-step 15}

test model-inputs-fine {a fine-step run's model inputs: its step, the timed codes and typed neighbours} -body {
    set result [dict create \
        settings [dict create start_lag_steps 0.5 words_total 70 acquire 1811 kp 428 ki 498 \
                      preset_fine 126 preset_coarse 27 period_s [expr {1.0 / 240e6}]] \
        step [dict create codes 15 word 1] \
        timing [dict create points $fine_tank]]
    set inputs [loop::freq_model_inputs $result typ schematic note]
    set points [dict get $inputs figures f_hz]
    list [dict get $inputs run fine_step] [dict get $inputs run fine_step_word] [llength $points] \
         [lrange [lindex $points 3] 0 1] \
         [format %.1f [expr {([lindex $points 3 2] - [lindex $points 0 2]) * 1e-6}]]
} -result {15 1 5 {26 126} 22.4}

# -----------------------------------------------------------------------------
# Finished phase-step run
# -----------------------------------------------------------------------------

test stimulus-writes {the writes of a 12-bit run, acquire word in the present layout} -body {
    loop::stimulus_writes [file join $cases agree_phase_run lock_stimulus.txt]
} -result {4 27 3 71 1 428 2 498 5 264}

test folder-start {the 3.5-step run's start lag recovered from its records} -body {
    set inputs [loop::phase_folder_inputs [file join $cases agree_phase_run] 251.1 [expr {1.0 / 240e6}]]
    list [dict get $inputs run] [lindex [dict get $inputs figures f_hz] 0 1]
} -result {{start_lag_steps 3.50 words 50 acquire 264 kp 428 ki 498 fine_preset 71 coarse_preset 27} 126}

test folder-trim-sign {a trim of the wrong sign leaves the start lag far from 3.5} -body {
    set inputs [loop::phase_folder_inputs [file join $cases agree_phase_run] -251.1 [expr {1.0 / 240e6}]]
    expr {abs([dict get $inputs run start_lag_steps] - 3.5) > 0.5}
} -result 1

test folder-words {the run's words in order} -body {
    set words [loop::read_run_words [file join $cases agree_phase_run]]
    list [llength $words] [lrange $words 8 16]
} -result {50 {5 5 3 3 3 3 3 1 1}}

test folder-missing {a folder without its alignment record fails} -body {
    loop::phase_folder_inputs [file join $cases agree_absent_run] 251.1 [expr {1.0 / 240e6}]
} -returnCodes error -match glob -result {couldn't open*}

test stimulus-garbled {a state that is neither 0s nor 1s fails} -body {
    loop::stimulus_writes [file join $cases agree_garbled_run lock_stimulus.txt]
} -returnCodes error -match glob -result {stimulus state '1x' is neither 0s nor 1s}

test run-settings-missing {run settings without the coarse preset fail} -body {
    loop::read_model_run [file join $cases agree_garbled_run]
} -returnCodes error -match glob -result {model run settings lack coarse_preset}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
