# =============================================================================
# loop_freq.tcl      Whole transistor loop after a fine frequency step
# =============================================================================

set bench_name loop_freq
source [file join [pwd] bench loop loop_bench.tcl]

# -----------------------------------------------------------------------------
# Comparison on a finished run
# -----------------------------------------------------------------------------

# tclsh bench/loop/loop_freq.tcl --compare RUN OUT runs the model against
# the words of RUN and writes its inputs and words to OUT.
loop::compare_on_request $argv model_run.txt "a frequency-step run"

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

set dir $env(SIGNOFF_DIR)
set start [clock milliseconds]
if {[catch {loop::bench_setup $root} setup]} {
    fail $setup
}
if {[catch {loop::freq_settings [dict get $setup settings]} settings]} {
    fail $settings
}
set khz_per_fine [dict get $setup khz_per_fine]
dict set settings lock_control [loop::run_rails_control $settings]

if {[catch {loop::freq_run $dir $settings $khz_per_fine [dict get $loop::freq_plan step_word]} result]} {
    fail $result
}
set wall_s [expr {([clock milliseconds] - $start) / 1000.0}]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set figures [dict get $result figures]
foreach name {error_lsb peak_error_lsb start_error_lsb words settle_words bubbles} {
    puts "$name = [dict get $figures $name]"
}
set step [dict get $result step]
puts "fine_step = [dict get $step codes]"
puts "step_word = [dict get $step word]"
puts "locked_fine = [dict get $step locked_fine]"
loop::print_tuning [dict get $setup tuning]
loop::print_run_figures $result $wall_s [dict get $setup devices]
if {[catch {loop::read_run_rails [file join $dir run_rails.txt]} rails]} {
    fail $rails
}
loop::print_run_rails $rails

# A step timing that failed leaves start_offset_ppm and agree_pct unprinted,
# so their rows fail for want of a figure while the lock figures stand.
if {[dict exists $result tank_error]} {
    puts stderr "step timing failed: [dict get $result tank_error]"
    exit 0
}
puts [format "start_offset_ppm = %.0f" [dict get $figures start_offset_ppm]]
puts [format "step_mhz = %.3f" [expr {[dict get $step step_hz] * 1e-6}]]
puts [format "kdco_khz = %.1f" [expr {[dict get $step kdco_hz] * 1e-3}]]
puts [format "step_timing_wall_s = %.0f" [dict get $result timing wall_s]]

# -----------------------------------------------------------------------------
# Model under the same start and schedule
# -----------------------------------------------------------------------------

set note [join [list \
    "Frequency-step run. DCO timed at the locked fine code and one step either way" \
    "in the tank timing pass; the coarse neighbours, which the run never reaches," \
    "take the dco bench's typed mean step. TDC figures typed from the tdc bench's" \
    "typical run at 240 MHz. Noise, pushing and supply terms are zero because the" \
    "step run is noiseless; they are not measured."] " "]
set inputs [loop::freq_model_inputs $result typ schematic $note]
loop::print_comparison $root $dir $inputs [dict get $result words]
