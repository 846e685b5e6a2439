# =============================================================================
# loop_tuning.tcl      Band search and fine fit of the loop presets
# =============================================================================

namespace eval loop {}

# -----------------------------------------------------------------------------
# Plan
# -----------------------------------------------------------------------------

# The coarse code is found as the sequencer's band search finds it: six
# halvings at the middle fine code, each keeping the bit while the tank
# still runs above 32 REF. Each code is one run of the DCO and divider from
# its own operating point (the settling run's fit deck), timed over 10 tank
# periods from 1.2 ns. The tank is still ringing up then, which moves every
# code alike and leaves the choice between two codes 22 MHz apart.
set loop::band_bits         6
set loop::band_tank_start_s 1.2e-9
set loop::band_point_stop_s 3.0e-9

# The fine preset comes from the locked code's curve through fine codes 64,
# 128 and 192, and the alignment pass then trims it by its own tank timing.
# A trim beyond this many codes means that the two decks disagree about the
# tank, and the run stops.
set loop::trim_limit_codes 8

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# One fit deck over the given {coarse fine} points. Returns the timed points
# {coarse fine Hz drift_Hz} and the run's wall time.
proc loop::tuning_run {dir settings name points} {
    set deck $name.cir
    set text [settle::fit_deck $settings $points]
    loop::write_file [file join $dir $deck] [string map [list fit_points.txt ${name}_points.txt \
                                                            fit_waves.txt ${name}_waves.txt] $text]
    set wall_s [loop::run_ngspice $dir $deck]
    set rows [settle::read_points [file join $dir ${name}_points.txt] $settle::tank_periods]
    if {[llength $rows] != [llength $points]} {
        error "$deck timed [llength $rows] codes, not [llength $points]"
    }
    return [list $rows $wall_s]
}

# The halvings at the middle fine code, then code 0 if every halving was
# dropped. The kept code runs above the target and the code after it, the
# last dropped one, below it, so both neighbours of the target are timed.
proc loop::band_search {dir settings target_hz} {
    dict set settings tank_start_s $loop::band_tank_start_s
    dict set settings point_stop_s $loop::band_point_stop_s
    set code 0
    set rows {}
    set wall_s 0
    for {set bit [expr {$loop::band_bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        lassign [loop::tuning_run $dir $settings band$trial [list [list $trial $settle::mid_fine]]] row run_s
        set wall_s [expr {$wall_s + $run_s}]
        lappend rows {*}$row
        if {[lindex $row 0 2] > $target_hz} {
            set code $trial
        }
    }
    if {$code == 0} {
        lassign [loop::tuning_run $dir $settings band0 [list [list 0 $settle::mid_fine]]] row run_s
        set wall_s [expr {$wall_s + $run_s}]
        lappend rows {*}$row
    }
    return [list $rows $wall_s]
}

# Presets from the band search and the fine fit at the corner and REF.
# settings as settle::fit_deck takes them, with waves set where the second
# run's first point must record the divider. A full fit times the locked
# code at fine codes 64 and 192 and both neighbours at 128, as the settling
# run's DCO needs. Otherwise one more fine code, on the target's side of
# 128, gives the fine gain and the preset. Returns the fit (coarse,
# preset_fine, khz_per_fine, and for a full fit step_mhz and curves), the
# timed points and the wall time.
proc loop::tuning_presets {dir settings target_hz {full 1}} {
    set waves [dict get $settings waves]
    dict set settings waves 0
    lassign [loop::band_search $dir $settings $target_hz] measured wall_s
    set table [settle::frequency_table $measured]
    set locked [settle::locked_coarse $table $target_hz]
    if {$locked == 0 || $locked == 63} {
        error [format "the band search ends at coarse code %d, so %.4f GHz lies at the end of the DCO's range" \
            $locked [expr {$target_hz / 1e9}]]
    }
    set mid_hz [lindex [dict get $table $locked] 0 1]

    # The fit takes the second run's codes only, because the band runs time
    # the tank earlier in its ring-up.
    set points [list [list $locked $settle::mid_fine]]
    if {$full} {
        foreach fine $settle::fine_codes {
            if {$fine != $settle::mid_fine} {
                lappend points [list $locked $fine]
            }
        }
        lappend points [list [expr {$locked - 1}] $settle::mid_fine] [list [expr {$locked + 1}] $settle::mid_fine]
    } else {
        # the tank falls with the fine code
        set side [expr {$mid_hz > $target_hz ? [lindex $settle::fine_codes end] : [lindex $settle::fine_codes 0]}]
        lappend points [list $locked $side]
    }
    dict set settings waves $waves
    lassign [loop::tuning_run $dir $settings fine $points] rows run_s
    set measured [concat $measured $rows]
    set wall_s [expr {$wall_s + $run_s}]
    if {$full} {
        set fit [settle::fit [settle::frequency_table $rows] $target_hz $locked]
    } else {
        set fit [loop::two_point_fit $locked [lindex $rows 0 2] [lindex $rows 1] $target_hz]
    }
    return [dict create fit $fit points $measured wall_s $wall_s]
}

# Preset and fine gain from the middle code and one more at the locked code.
proc loop::two_point_fit {coarse mid_hz row target_hz} {
    lassign $row - fine hz
    set hz_per_fine [expr {($mid_hz - $hz) / double($fine - $settle::mid_fine)}]
    if {$hz_per_fine <= 0} {
        error [format "the fine gain at coarse %d is %.1f kHz a code, not positive" $coarse [expr {$hz_per_fine / 1e3}]]
    }
    set preset [expr {round($settle::mid_fine + ($mid_hz - $target_hz) / $hz_per_fine)}]
    if {$preset < 0 || $preset > 255} {
        error "the fine preset $preset at coarse $coarse leaves the bank"
    }
    return [dict create coarse $coarse preset_fine $preset khz_per_fine [expr {$hz_per_fine / 1e3}]]
}

# The tuning points, one a line, for the run folder.
proc loop::write_tuning_table {path points} {
    set channel [open $path w]
    puts $channel "# coarse  fine  f_ghz  drift_mhz"
    foreach point [lsort -integer -index 1 [lsort -integer -index 0 $points]] {
        lassign $point coarse fine hz drift
        puts $channel [format "%6d  %4d  %.6f  %7.3f" $coarse $fine [expr {$hz / 1e9}] [expr {$drift / 1e6 + 0.0}]]
    }
    close $channel
}

proc loop::print_tuning {tuning} {
    set fit [dict get $tuning fit]
    puts "preset_coarse = [dict get $fit coarse]"
    puts "preset_fine = [dict get $fit preset_fine]"
    puts [format "tuning_kdco_khz = %.1f" [dict get $fit khz_per_fine]]
    if {[dict exists $fit step_mhz]} {
        puts [format "coarse_step_mhz = %.2f" [dict get $fit step_mhz]]
    }
    puts "tuning_points = [llength [dict get $tuning points]]"
    puts [format "tuning_wall_s = %.0f" [dict get $tuning wall_s]]
}
