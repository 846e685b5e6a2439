# =============================================================================
# model.tcl      Block figures at the corner, then the phase-domain model
# =============================================================================

set bench_name model
set here [file dirname [file normalize [info script]]]
source [file join $here .. tdc transitions.tcl]
source [file join $here .. tdc session.tcl]
read_environment
source [file join $here measure.tcl]
source [file join $here dco.tcl]
source [file join $here tdc.tcl]
source [file join $here jitter.tcl]

set ratio       32
set target_hz   [expr {$ratio * $fref_mhz * 1e6}]
set started_ms  [clock milliseconds]
set wall        {}

proc step_done {name started} {
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    lappend ::wall $name $seconds
    puts stderr [format "model: %s took %.0f s" $name $seconds]
}

# -----------------------------------------------------------------------------
# DCO codes, pushing and ISF in one session
# -----------------------------------------------------------------------------

set clock_ms [clock milliseconds]
set session [session_open dco [dco::deck]]
session_send $session [list "set num_threads=1" "save tankp tankn amp_ok vdco#branch"]
set dco_figures [dco::frequency_points $session $target_hz]
step_done dco_points $clock_ms

set clock_ms [clock milliseconds]
set isf_run [dco::isf_run $session [dict get $dco_figures locked_coarse] [dict get $dco_figures locked_fine] \
    [dict get $dco_figures tail_code] [dict get $dco_figures period_s]]
session_close $session
set dco_figures [dict merge $dco_figures [dict get $isf_run divider]]
step_done dco_isf $clock_ms

set clock_ms [clock milliseconds]
set sources [dco::source_noise [dict get $isf_run isf] [dict get $isf_run bias] \
    [dict get $dco_figures locked_coarse] [dict get $dco_figures locked_fine] [dict get $dco_figures tail_code] \
    [expr {1.0 / [dict get $dco_figures period_s]}]]
step_done dco_noise $clock_ms

# -----------------------------------------------------------------------------
# TDC after replica lock, supply current
# -----------------------------------------------------------------------------

set clock_ms [clock milliseconds]
tdc::load
set tdc_figures [tdc::figures]
step_done tdc $clock_ms

# -----------------------------------------------------------------------------
# Edge jitter and line rails
# -----------------------------------------------------------------------------

set clock_ms [clock milliseconds]
set jitter_figures [jitter::figures $dco_figures $tdc_figures]
step_done jitter $clock_ms

# -----------------------------------------------------------------------------
# Figures file
# -----------------------------------------------------------------------------

set points {}
foreach point [dict get $dco_figures points] {
    lassign $point coarse fine hz
    lappend points [list array [list number $coarse] [list number $fine] [list number $hz]]
}
set noise_entries {}
set total 0.0
dict for {name noise} $sources {
    lappend noise_entries [list object [list \
        name              [list string $name] \
        l_1mhz_dbc        [list number [dict get $noise l_dbc]] \
        flicker_corner_hz [list number [dict get $noise corner_hz]]]]
    set total [expr {$total + 10.0 ** ([dict get $noise l_dbc] / 10.0)}]
}
set figures [list object [list \
    corner   [list string $env(SIGNOFF_CORNER)] \
    source   [list string schematic] \
    fref_hz  [list number [expr {$fref_mhz * 1e6}]] \
    ratio    [list number $ratio] \
    dco      [list object [list \
        f_hz                  [list array {*}$points] \
        locked_coarse         [list number [dict get $dco_figures locked_coarse]] \
        locked_fine           [list number [dict get $dco_figures locked_fine]] \
        noise_sources         [list array {*}$noise_entries] \
        pushing_hz_per_v      [list number [dict get $dco_figures pushing_hz_v]] \
        tail_pushing_hz_per_a [list number [dict get $dco_figures pushing_hz_a]]]] \
    tdc      [list object [list \
        step_s             [list number [dict get $tdc_figures step_s]] \
        even_odd_split_lsb [list number [dict get $tdc_figures split_lsb]] \
        zero_offset_s      [list number [dict get $tdc_figures zero_s]] \
        jitter_s           [list number [dict get $jitter_figures tdc_s]]]] \
    divider  [list object [list \
        jitter_s [list number [dict get $jitter_figures divider_s]] \
        delay_s  [list number [dict get $dco_figures delay_s]]]] \
    ref_buffer [list object [list \
        jitter_s [list number [dict get $jitter_figures ref_buffer_s]]]] \
    replica  [list object [list \
        step_noise_rel [list number [dict get $jitter_figures step_noise_rel]]]] \
    supply   [list object [list \
        ref_current_a      [list number [dict get $tdc_figures ref_a]] \
        half_ref_current_a [list number [dict get $tdc_figures half_ref_a]]]]]]
set figures_file [file join $run_dir figures.json]
set handle [open $figures_file w]
puts $handle [measure::write_json $figures]
close $handle

# -----------------------------------------------------------------------------
# Block figures
# -----------------------------------------------------------------------------

set printed [list \
    locked_coarse         [dict get $dco_figures locked_coarse] \
    locked_fine           [dict get $dco_figures locked_fine] \
    tail_code             [dict get $dco_figures tail_code] \
    f_locked_ghz          [expr {1e-9 / [dict get $dco_figures period_s]}] \
    kdco_mid_khz          [expr {[dict get $dco_figures kdco_hz] / 1e3}] \
    coarse_step_local_mhz [expr {[dict get $dco_figures coarse_step_hz] / 1e6}] \
    pushing_mhz_per_v     [expr {[dict get $dco_figures pushing_hz_v] / 1e6}] \
    pushing_mhz_per_ma    [expr {[dict get $dco_figures pushing_hz_a] / 1e9}] \
    tail_ma               [expr {[dict get $dco_figures tail_a] * 1e3}] \
    swing_mv              [expr {[dict get $dco_figures swing_v] * 1e3}] \
    l_1mhz_dbc            [expr {10.0 * log10($total)}]]
dict for {name noise} $sources {
    lappend printed l_1mhz_${name}_dbc [dict get $noise l_dbc] \
        flicker_corner_${name}_khz [expr {[dict get $noise corner_hz] / 1e3}]
}
lappend printed \
    tdc_step_ps           [expr {[dict get $tdc_figures step_s] * 1e12}] \
    split_lsb             [dict get $tdc_figures split_lsb] \
    tdc_zero_ps           [expr {[dict get $tdc_figures zero_s] * 1e12}] \
    tdc_conversions       [dict get $tdc_figures conversions] \
    tdc_jitter_fs         [expr {[dict get $jitter_figures tdc_s] * 1e15}] \
    divider_jitter_fs     [expr {[dict get $jitter_figures divider_s] * 1e15}] \
    divider_delay_ps      [expr {[dict get $dco_figures delay_s] * 1e12}] \
    ref_buffer_jitter_fs  [expr {[dict get $jitter_figures ref_buffer_s] * 1e15}] \
    rail_slow_uv          [expr {[dict get $jitter_figures rail_slow_v] * 1e6}] \
    rail_fast_uv          [expr {[dict get $jitter_figures rail_fast_v] * 1e6}] \
    step_noise_ppm        [expr {[dict get $jitter_figures step_noise_rel] * 1e6}] \
    ref_current_ua        [expr {[dict get $tdc_figures ref_a] * 1e6}] \
    half_ref_current_ua   [expr {[dict get $tdc_figures half_ref_a] * 1e6}]
foreach {name seconds} $wall {
    lappend printed wall_${name}_s $seconds
}
lappend printed wall_blocks_s [expr {([clock milliseconds] - $started_ms) / 1000.0}]
foreach {name number} $printed {
    puts [format "%s = %.5g" $name $number]
}

# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

cd $root
if {![file exists [file join $root model __main__.py]]} {
    fail "the phase-domain model (model/__main__.py) is missing, so no row figure is printed; block figures are in $figures_file"
}
if {[catch {exec python3 -m model $figures_file 2>@stderr} output]} {
    puts $output
    fail "the model failed on $figures_file"
}
puts $output
