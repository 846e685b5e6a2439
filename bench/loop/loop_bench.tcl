# =============================================================================
# loop_bench.tcl      Common head of the loop benches
# =============================================================================
#
# Sourced by a loop bench after it has set bench_name, from the project root.

set root [pwd]
source [file join $root bench loop loop_measure.tcl]
source [file join $root bench loop loop_compare.tcl]
source [file join $root bench loop loop_freq_run.tcl]
source [file join $root bench loop loop_deck.tcl]
source [file join $root bench loop loop_run.tcl]
source [file join $root bench loop loop_blocks.tcl]
source [file join $root bench loop loop_replica.tcl]
source [file join $root bench loop loop_tuning.tcl]
source [file join $root bench loop settle settle_fit.tcl]

proc fail {message} {
    puts stderr "$::bench_name: $message"
    exit 1
}

# "BENCH.tcl --compare RUN OUT" runs the model against the words of the
# finished run RUN, writes its inputs and words to OUT and exits. A run
# folder of another plan is refused by the file that only its plan writes.
proc loop::compare_on_request {argv {required ""} {plan ""}} {
    if {[lindex $argv 0] ne "--compare"} {
        return
    }
    if {[llength $argv] != 3} {
        fail "usage: $::bench_name.tcl --compare RUN OUT"
    }
    lassign $argv - run out
    if {$required ne "" && ![file exists [file join $run $required]]} {
        fail "$run holds no $required, so it is not $plan"
    }
    set khz_per_fine [dict get $loop::dco_presets_typ khz_per_fine]
    if {[catch {loop::compare_folder $::root $run $out $khz_per_fine [expr {1.0 / 240e6}]} model]} {
        fail $model
    }
    loop::print_model $model
    exit 0
}
