# =============================================================================
# loop_run.tcl      Alignment and lock passes of the whole loop
# =============================================================================

namespace eval loop {}

# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------

set loop::start_lag_steps  6.5

# loop_phase starts its logic from the presets and takes its first word at
# REF edge 6, 25.6 ns in. The fast line's rail then still stands about 5 mV
# high from the idle before DIV starts, and the TDC reads the lag about two
# steps short, so DIV is aimed 6.5 steps late for a first word of +5 or more
# (note on the loop's start from reset presets).
set loop::preset_hold_cycles 6

# The rings start from one low node each, and ring17's level shifter first
# rises 0.35 ns in. REF starts 0.2 ns later, so the rings run 0.2 to 0.35 ns
# ahead of REF's source once the lag is aligned: with the rings 0.77 ns ahead
# the replica pump pulled vctrl_s down by 1.6 mV over 50 ns, with 0.32 ns by
# 0.6 mV (doc/notes/loop-line-supply-start.rst).
set loop::first_ref_s      0.55e-9

# The divider is released in the first REF cycle, once the tank's kick has
# rung up to its swing, because the fast line fires only on DIV: while it
# idles its follower's current falls and VREG_F rises by about 1.6 mV a ns,
# and it comes back with the follower's 24 ns time constant, moving the TDC's
# zero by about 5 ps a mV (doc/notes/loop-line-supply-start.rst). The release
# comes before the fine preset reaches the bank, because the fine trim of the
# lock pass moves the tank's phase from then on and a release after it can
# catch the next tank cycle. It moves by up to 17 DCO periods either way, by
# tank crossings taken from the alignment pass, and the divider's output
# settles about 10 ns after it.
set loop::release_edge      0.85
set loop::release_crossings 48

# The tank is timed over 64 periods from 0.5 ns after the codes are final.
# A run started from its presets has its codes from the start, but the bank's
# switch nodes and the divider's release still move the tank for a few ns,
# so it is timed from 4 ns after the release.
set loop::tank_periods         64
set loop::tank_settle_s        0.5e-9
set loop::tank_settle_preset_s 4.0e-9

# Words of the lock pass: the acquisition gear, the settling that the loop
# needs after it with 50 % margin, and the 32-word window.
proc loop::words_total {settling_words} {
    return [expr {int(ceil(1.5 * $settling_words)) + 32}]
}

# -----------------------------------------------------------------------------
# Alignment pass
# -----------------------------------------------------------------------------

# Runs the alignment deck, the clock path alone, to just past the first
# word's REF edge. Returns the lag of the DIV rise nearest that edge at the
# TDC's inputs and the DCO period at the preset codes.
proc loop::align_pass {dir settings} {
    set period  [dict get $settings period_s]
    set half    [expr {[dict get $settings vdd] / 2.0}]
    set edge    [loop::edge_first_word $settings]
    set t_edge  [loop::ref_edge_time $settings $edge]
    set t_tank  [expr {[loop::ref_edge_time $settings [loop::edge_codes_final $settings]] + $loop::tank_settle_s}]
    if {[loop::preset_start $settings]} {
        set t_tank [expr {[dict get $settings release_s] + $loop::tank_settle_preset_s}]
    }
    set t_stop  [expr {max($t_edge + 0.6 * $period, $t_tank + $loop::tank_periods * 140e-12)}]

    # tank crossings about the release, one a line
    set t_cross [expr {[dict get $settings release_s] - $loop::release_crossings / 2 * 140e-12}]
    set crossings [join [list \
        "echo \"# tank rising crossings\" > crossings.txt" \
        "let crossing = 1" \
        "while crossing <= $loop::release_crossings" \
        "  meas tran tank_cross when tank=0 rise=\$&crossing td=[format %.6e $t_cross]" \
        "  echo \"\$&tank_cross\" >> crossings.txt" \
        "  let crossing = crossing + 1" \
        "end"] \n]

    set control [join [list \
        "meas tran align_ref when v(xtop.ref_core)=$half rise=[expr {$edge + 1}]" \
        "meas tran align_div when v(xtop.div)=$half rise=1 td=[format %.6e [expr {$t_edge - $period / 2.0}]]" \
        "let tank = v(xtop.tankp) - v(xtop.tankn)" \
        "meas tran tank_first when tank=0 rise=1 td=[format %.6e $t_tank]" \
        "meas tran tank_last when tank=0 rise=[expr {$loop::tank_periods + 1}] td=[format %.6e $t_tank]" \
        "echo \"\$&align_ref \$&align_div \$&tank_first \$&tank_last\" > align.txt" \
        $crossings] \n]

    dict set settings title        "Imatra-Lock clock path, alignment pass"
    dict set settings includes     [dict get $settings alignment_includes]
    dict set settings initial      [dict get $settings alignment_initial]
    dict set settings tstop_s      $t_stop
    dict set settings samples_path ""
    dict set settings control      $control

    file delete [file join $dir align.txt] [file join $dir crossings.txt]
    dict set settings stimulus_path align_stimulus.txt
    loop::write_file [file join $dir align_stimulus.txt] [loop::logic_stimulus $settings]
    loop::write_file [file join $dir align.cir] [loop::deck_text $settings]
    set wall_s [loop::run_ngspice $dir align.cir $t_stop]

    set values [string trim [loop::read_file [file join $dir align.txt]]]
    if {[llength $values] != 4} {
        error "alignment pass measured '$values'"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "alignment pass measured '$values'"
        }
    }
    lassign $values t_ref t_div t_first t_last
    set lag_s [expr {$t_div - $t_ref}]
    set dco_period_s [expr {($t_last - $t_first) / $loop::tank_periods}]
    if {abs($lag_s) > $period / 2.0 || $dco_period_s < 100e-12 || $dco_period_s > 160e-12} {
        error "alignment pass: DIV lag $lag_s s, DCO period $dco_period_s s"
    }
    return [dict create lag_s $lag_s dco_period_s $dco_period_s t_div_s $t_div \
                        crossings [loop::read_crossings [file join $dir crossings.txt]] \
                        wall_s $wall_s simulated_s $t_stop]
}

# Tank crossings in rising order. A failed meas repeats its last value, so
# each crossing must follow the one before it by 100 to 160 ps.
proc loop::read_crossings {path} {
    set crossings {}
    foreach line [split [loop::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is double -strict $line]} {
            error "tank crossing '$line' is not a number"
        }
        if {[llength $crossings] > 0} {
            set period [expr {$line - [lindex $crossings end]}]
            if {$period < 100e-12 || $period > 160e-12} {
                error "tank crossings [lindex $crossings end] s and $line s are not one period apart"
            }
        }
        lappend crossings $line
    }
    if {[llength $crossings] != $loop::release_crossings} {
        error "[llength $crossings] tank crossings, not $loop::release_crossings"
    }
    return $crossings
}

# The release time moved by whole tank periods: the crossing just before
# the release, and the one that many periods away, keep the same distance
# to it.
proc loop::shifted_release {release_s crossings periods} {
    set before -1
    foreach crossing $crossings {
        if {$crossing <= $release_s} {
            incr before
        }
    }
    set target [expr {$before + $periods}]
    if {$before < 0 || $target < 0 || $target >= [llength $crossings]} {
        error "a release moved by $periods periods leaves the recorded tank crossings"
    }
    return [expr {$release_s + [lindex $crossings $target] - [lindex $crossings $before]}]
}

# Trims the fine preset by the measured tank frequency, because a tenth of a
# femtofarad or a change of integration step moves the tank by a code. The
# trim shifts DIV from the fine code's load onwards, which the lag takes into
# account to first order.
#
# Then moves the divider release by whole DCO periods, so the divider starts
# at the same tank phase, and REF later by less than one DCO period, which
# leaves the logic's code steps where they were to a small fraction of a ps.
proc loop::aligned_settings {settings alignment khz_per_fine} {
    set period_s [dict get $settings period_s]
    set target_hz [expr {32.0 / $period_s}]
    set dco_hz [expr {1.0 / [dict get $alignment dco_period_s]}]
    set hz_per_fine [expr {$khz_per_fine * 1e3}]

    set trim [expr {round(($dco_hz - $target_hz) / $hz_per_fine)}]
    set fine [expr {[dict get $settings preset_fine] + $trim}]
    if {$fine < 0 || $fine > 255} {
        error "the fine preset trimmed by $trim codes leaves the bank"
    }
    set t_fine_load [expr {[loop::ref_edge_time $settings [loop::edge_codes_final $settings]] \
                           + $loop::clock_to_q_s}]
    if {[loop::preset_start $settings]} {
        # the trimmed code is in the bank from the start, so DIV carries it
        # from the divider's release on
        set t_fine_load [dict get $settings release_s]
    }
    set trimmed_hz [expr {$dco_hz - $trim * $hz_per_fine}]
    set lag_s [expr {[dict get $alignment lag_s] + ($dco_hz / $trimmed_hz - 1.0) \
                     * ([dict get $alignment t_div_s] - $t_fine_load)}]

    set step_s   [expr {$period_s / 323.0}]
    set lag_steps $loop::start_lag_steps
    if {[dict exists $settings start_lag_steps]} {
        set lag_steps [dict get $settings start_lag_steps]
    }
    set target_s [expr {$lag_steps * $step_s}]
    set dco_s    [expr {1.0 / $trimmed_hz}]
    set periods  [expr {int(ceil(($target_s - $lag_s) / $dco_s))}]
    set ref_shift_s [expr {$lag_s + $periods * $dco_s - $target_s}]

    dict set settings preset_fine $fine
    dict set settings release_s   [loop::shifted_release [dict get $settings release_s] \
                                       [dict get $alignment crossings] $periods]
    dict set settings ref_delay_s [expr {[dict get $settings ref_delay_s] + $ref_shift_s}]
    return [dict create settings $settings trim $trim predicted_lag_s $target_s \
                        release_periods $periods ref_shift_s $ref_shift_s]
}

# -----------------------------------------------------------------------------
# Lock pass
# -----------------------------------------------------------------------------

# settings may hold lock_title and lock_control, the deck's title and the
# commands that follow the samples, and stop_margin_s, how long the run goes
# on after the nominal REF edge that follows the last word (0.3 ns).
proc loop::lock_pass {dir settings} {
    set period [dict get $settings period_s]
    set words  [dict get $settings words_total]
    set first  [loop::edge_first_word $settings]
    set last   [expr {$first + $words - 1}]

    set title "Imatra-Lock whole loop, phase step"
    if {[dict exists $settings lock_title]} {
        set title [dict get $settings lock_title]
    }
    set control ""
    if {[dict exists $settings lock_control]} {
        set control [dict get $settings lock_control]
    }

    # Conversion of edge n is read at edge n + 1, which is rise n + 2.
    dict set settings title        $title
    dict set settings first_rise   [expr {$first + 2}]
    dict set settings last_rise    [expr {$last + 2}]
    set stop_margin_s 0.3e-9
    if {[dict exists $settings stop_margin_s]} {
        set stop_margin_s [dict get $settings stop_margin_s]
    }
    dict set settings tstop_s      [expr {[loop::ref_edge_time $settings [expr {$last + 1}]] + $stop_margin_s}]
    dict set settings samples_path samples.txt
    dict set settings control      $control

    file delete [file join $dir samples.txt]
    dict set settings stimulus_path lock_stimulus.txt
    loop::write_file [file join $dir lock_stimulus.txt] [loop::logic_stimulus $settings]
    loop::write_file [file join $dir lock.cir] [loop::deck_text $settings]
    set wall_s [loop::run_ngspice $dir lock.cir [dict get $settings tstop_s]]

    set rows [loop::read_samples [file join $dir samples.txt] [dict get $settings vdd] $period]
    if {[llength $rows] != $words} {
        error "lock pass sampled [llength $rows] words, not $words"
    }
    return [dict create samples [loop::decode_samples $rows [dict get $settings vdd]] \
                        wall_s $wall_s simulated_s [dict get $settings tstop_s]]
}

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

# The gear column is 1 for the words of the acquisition gear's updates,
# which are the first two words of each of its pairs.
proc loop::write_records {dir samples acquire_words} {
    set words [open [file join $dir loop_words.txt] w]
    set codes [open [file join $dir loop_codes.txt] w]
    puts $words "# index  time_ns  word  bubble  gear"
    puts $codes "# time_ns  fine  coarse"
    set index 0
    foreach sample $samples {
        set time_ns [expr {[dict get $sample time_s] * 1e9}]
        puts $words [format "%5d  %9.3f  %3d  %d  %d" $index $time_ns \
            [dict get $sample word] [dict get $sample bubble] [expr {$index < $acquire_words}]]
        puts $codes [format "%9.3f  %3d  %2d" $time_ns \
            [dict get $sample fine] [dict get $sample coarse]]
        incr index
    }
    close $words
    close $codes
}

# -----------------------------------------------------------------------------
# Both passes
# -----------------------------------------------------------------------------

# settings as for loop::deck_text, less the timing that this procedure sets,
# plus alignment_includes, alignment_initial and words_total, and optionally
# start_lag_steps, window and the keys of loop::lock_pass. Returns the
# figures with the alignment, run times and sample records.
proc loop::lock_run {dir settings khz_per_fine} {
    dict set settings ref_delay_s $loop::first_ref_s
    dict set settings release_s   [loop::ref_edge_time $settings $loop::release_edge]
    dict set settings first_rise  0
    dict set settings last_rise   -1

    loop::write_spiceinit $dir
    if {[loop::preset_start $settings]} {
        set settings [loop::compile_preset_logic $::root $dir $settings align]
    }
    set alignment [loop::align_pass $dir $settings]
    puts stderr [format "alignment pass: %.0f s, DCO %.5f GHz at the presets, DIV lag %.1f ps" \
        [dict get $alignment wall_s] [expr {1e-9 / [dict get $alignment dco_period_s]}] \
        [expr {[dict get $alignment lag_s] * 1e12}]]
    set aligned   [loop::aligned_settings $settings $alignment $khz_per_fine]
    set settings  [dict get $aligned settings]
    if {[loop::preset_start $settings]} {
        set settings [loop::compile_preset_logic $::root $dir $settings lock]
    }
    set lock      [loop::lock_pass $dir $settings]

    set samples [dict get $lock samples]
    set acquire_words 0
    if {[dict exists $settings acquire]} {
        set acquire_words [expr {2 * ([dict get $settings acquire] & 0x7f)}]
    }
    loop::write_records $dir $samples $acquire_words
    set window 32
    if {[dict exists $settings window]} {
        set window [dict get $settings window]
    }
    set words {}
    set bubbles 0
    foreach sample $samples {
        lappend words [dict get $sample word]
        incr bubbles [dict get $sample bubble]
    }
    set figures [loop::figures $words $window]
    dict set figures bubbles $bubbles
    return [dict create figures $figures alignment [dict merge $alignment $aligned] \
                        lock $lock settings $settings]
}
