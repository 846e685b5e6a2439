# =============================================================================
# loop_phase.tcl      Whole transistor loop locking from a phase step
# =============================================================================

set bench_name loop_phase
source [file join [pwd] bench loop loop_bench.tcl]

# -----------------------------------------------------------------------------
# Comparison on a finished run
# -----------------------------------------------------------------------------

# tclsh bench/loop/loop_phase.tcl --compare RUN OUT runs the model against
# the words of RUN and writes its inputs and words to OUT.
loop::compare_on_request $argv

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

set dir $env(SIGNOFF_DIR)
set start [clock milliseconds]
if {[catch {loop::bench_setup $root} setup]} {
    fail $setup
}
set settings [dict get $setup settings]
set khz_per_fine [dict get $setup khz_per_fine]
dict set settings lock_control [loop::run_rails_control $settings]

if {[catch {loop::lock_run $dir $settings $khz_per_fine} result]} {
    fail $result
}
set wall_s [expr {([clock milliseconds] - $start) / 1000.0}]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set figures [dict get $result figures]
foreach name {error_lsb start_error_lsb words settle_words bubbles} {
    puts "$name = [dict get $figures $name]"
}
loop::print_tuning [dict get $setup tuning]
loop::print_run_figures $result $wall_s [dict get $setup devices]
if {[catch {loop::read_run_rails [file join $dir run_rails.txt]} rails]} {
    fail $rails
}
loop::print_run_rails $rails

# -----------------------------------------------------------------------------
# Model from the run's first word and codes
# -----------------------------------------------------------------------------

set alignment [dict get $result alignment]
set words {}
foreach sample [dict get $result lock samples] {
    lappend words [dict get $sample word]
}
set inputs [loop::phase_model_inputs [dict get $result settings] \
    [expr {1.0 / [dict get $alignment dco_period_s]}] [dict get $alignment trim] $khz_per_fine \
    $loop::start_lag_steps [llength $words] schematic]
loop::print_comparison $root $dir $inputs $words
