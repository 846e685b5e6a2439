# =============================================================================
# settle_run.tcl      Alignment and release of the settling run
# =============================================================================

namespace eval settle {}

# The settling run keeps the TDC bench's 10 ps step. No tank waveform limits
# it, and a 20 ps step changed TDC words in that bench.
set settle::time_step_s 10e-12

# The settling-run divider holds its phase three quarters into a DIV cycle,
# where DIV is low, so its first rise comes a quarter cycle after release.
set settle::hold_cycles 0.75

# The logic starts from its presets and takes its first word at REF edge 2.
# DIV is aimed 4.5 TDC steps behind REF there, a first word of +9. The
# release puts the first DIV rise at REF edge 0, so the fast line goes on
# firing from the replica pass's state without a gap.
set settle::start_lag_steps   4.5
set settle::logic_hold_cycles 2

# -----------------------------------------------------------------------------
# Alignment pass
# -----------------------------------------------------------------------------

# The settling-run clock path with the TDC and replica's alignment loads, up
# to just past the first word's REF edge. Returns the DIV lag at that edge,
# the DIV period at the final codes, the first DIV period after release,
# which runs at the codes the logic holds before its first write, and the
# DIV phase at the lag's DIV rise.
proc settle::align_pass {dir settings} {
    set period [dict get $settings period_s]
    set half   [expr {[dict get $settings vdd] / 2.0}]
    set edge   [loop::edge_first_word $settings]
    set t_edge [loop::ref_edge_time $settings $edge]
    set t_stop [expr {$t_edge + 0.6 * $period}]
    set release [dict get $settings release_s]

    set control [join [list \
        "meas tran align_ref when v(xtop.ref_core)=$half rise=[expr {$edge + 1}]" \
        [format "meas tran align_div when v(xtop.div)=%g rise=1 td=%.6e" $half [expr {$t_edge - $period / 2.0}]] \
        [format "meas tran div_before when v(xtop.div)=%g rise=1 td=%.6e" $half [expr {$t_edge - 1.5 * $period}]] \
        [format "meas tran div_first when v(xtop.div)=%g rise=1 td=%.6e" $half $release] \
        [format "meas tran div_second when v(xtop.div)=%g rise=2 td=%.6e" $half $release] \
        "meas tran div_phase find v(xtop.xdivider.phase) at=\$&align_div" \
        "echo \"\$&align_ref \$&align_div \$&div_before \$&div_first \$&div_second \$&div_phase\" > align.txt"] \n]

    dict set settings title        "Imatra-Lock settling run, alignment pass"
    dict set settings includes     [dict get $settings alignment_includes]
    dict set settings initial      [dict get $settings alignment_initial]
    dict set settings tstop_s      $t_stop
    dict set settings samples_path ""
    dict set settings control      $control

    file delete [file join $dir align.txt]
    dict set settings stimulus_path align_stimulus.txt
    loop::write_file [file join $dir align_stimulus.txt] [loop::logic_stimulus $settings]
    # The loop deck saves no node inside the divider, so the phase is added.
    set text [string map [list "\nsave " "\nsave xtop.xdivider.phase "] [loop::deck_text $settings]]
    loop::write_file [file join $dir align.cir] $text
    set wall_s [loop::run_ngspice $dir align.cir $t_stop]

    # codes written through the port change after the first write; a run
    # started from its presets holds them throughout
    set first_write_s [expr {[loop::ref_edge_time $settings [loop::first_write_edge $settings]] + $loop::clock_to_q_s}]
    if {[loop::preset_start $settings]} {
        set first_write_s [expr {$t_stop + $period}]
    }
    set alignment [settle::read_alignment [file join $dir align.txt] $period $first_write_s]
    dict set alignment wall_s $wall_s
    dict set alignment simulated_s $t_stop
    return $alignment
}

# align.txt holds the REF and DIV rises at the first word, the DIV rise
# before that one, the first two DIV rises after release and the DIV phase
# in cycles at the lag's DIV rise. The two rises after release must come
# before the logic's first code write.
proc settle::read_alignment {path period_s first_write_s} {
    set channel [open $path r]
    set values [string trim [read $channel]]
    close $channel
    if {[llength $values] != 6} {
        error "alignment pass measured '$values'"
    }
    foreach value $values {
        if {![settle::is_number $value]} {
            error "alignment pass measured '$values'"
        }
    }
    lassign $values t_ref t_div t_before t_first t_second phase
    set lag_s [expr {$t_div - $t_ref}]
    set final_s [expr {$t_div - $t_before}]
    set release_period_s [expr {$t_second - $t_first}]
    foreach {name value} [list "DIV period at the final codes" $final_s \
                               "first DIV period after release" $release_period_s] {
        if {$value < 0.8 * $period_s || $value > 1.2 * $period_s} {
            error "alignment pass: $name [format %.1f [expr {$value * 1e12}]] ps"
        }
    }
    # The DIV rise is searched from half a REF period before the REF source's
    # edge, and the REF buffers delay the edge at the TDC, so a lag near half
    # a period can come out a little beyond it. The release shift wraps it.
    if {abs($lag_s) > $period_s} {
        error "alignment pass: DIV lag [format %.1f [expr {$lag_s * 1e12}]] ps"
    }
    if {$t_second >= $first_write_s} {
        error "the second DIV rise after release, at [format %.3f [expr {$t_second * 1e9}]] ns,\
               comes after the first code write"
    }
    set fraction [expr {$phase - floor($phase)}]
    return [dict create lag_s $lag_s final_period_s $final_s release_period_s $release_period_s \
                        model_delay_s [expr {$fraction * $final_s}] t_div_s $t_div]
}

# -----------------------------------------------------------------------------
# Release
# -----------------------------------------------------------------------------

# A release later by dt loses dt of phase at the release codes, which moves
# every DIV edge after the codes are final later by dt times the ratio of
# the two DIV periods. The shift brings the lag to the target within half a
# DIV period either way.
proc settle::release_shift {lag_s target_s release_period_s final_period_s} {
    set move_s [expr {$target_s - $lag_s}]
    set move_s [expr {$move_s - $final_period_s * round($move_s / $final_period_s)}]
    return [expr {$move_s * $release_period_s / $final_period_s}]
}
