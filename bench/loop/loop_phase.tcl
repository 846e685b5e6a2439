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
if {[catch {loop::bench_setup $root} setup]} {
    fail $setup
}
set settings [dict get $setup settings]
set khz_per_fine [dict get $setup khz_per_fine]
dict set settings hold_cycles  $loop::preset_hold_cycles
dict set settings lock_control [loop::start_rails_control $settings]

set start [clock milliseconds]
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
loop::print_run_figures $result $wall_s [dict get $setup devices]

# -----------------------------------------------------------------------------
# Model under the same start and schedule
# -----------------------------------------------------------------------------

# The model starts from the lag that the TDC reads at the first word: the lag
# at its pins less the zero's offset from the line rails' excess. The zero's
# drift after that word, as the fast rail recovers, is not modelled.
if {[catch {loop::read_start_rails [file join $dir start_rails.txt] $loop::replica_presets_typ} rails]} {
    fail $rails
}
set period_s [dict get $settings period_s]
set model_lag_steps [expr {$loop::start_lag_steps - [loop::rail_zero_offset_steps $rails $period_s]}]
puts [format "start_vreg_s_mv = %.2f" [expr {[lindex $rails 0] * 1e3}]]
puts [format "start_vreg_f_mv = %.2f" [expr {[lindex $rails 1] * 1e3}]]
puts [format "model_start_lag_steps = %.2f" $model_lag_steps]

set alignment [dict get $result alignment]
set words {}
foreach sample [dict get $result lock samples] {
    lappend words [dict get $sample word]
}
set inputs [loop::phase_model_inputs [dict get $result settings] \
    [expr {1.0 / [dict get $alignment dco_period_s]}] [dict get $alignment trim] $khz_per_fine \
    [format %.2f $model_lag_steps] [llength $words] schematic]
loop::print_comparison $root $dir $inputs $words
