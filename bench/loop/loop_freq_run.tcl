# =============================================================================
# loop_freq_run.tcl      Frequency-step run: tank timing, step and figures
# =============================================================================

namespace eval loop {}

# -----------------------------------------------------------------------------
# Frequency-step figures
# -----------------------------------------------------------------------------

# The largest error of the whole run, in steps.
proc loop::peak_error_lsb {words} {
    if {[llength $words] == 0} {
        error "no words to take a peak from"
    }
    set largest 0
    foreach word $words {
        if {![string is integer -strict $word] || $word < -15 || $word > 15 || $word % 2 == 0} {
            error "'$word' is not an odd TDC word in -15 to 15"
        }
        if {abs($word) > $largest} {
            set largest [expr {abs($word)}]
        }
    }
    return [loop::error_lsb $largest]
}

# Tank timings, one row a code pair: coarse, fine, first and last rising
# crossing. A failed meas repeats an earlier value, so every span must hold
# its periods at 100 to 160 ps each and no two rows may share a crossing.
proc loop::read_tank_timings {path periods} {
    set points {}
    set seen {}
    foreach line [split [loop::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 4} {
            error "tank timing row '$line' does not hold 4 fields"
        }
        lassign $line coarse fine first last
        if {![string is integer -strict $coarse] || ![string is integer -strict $fine]} {
            error "tank timing row '$line' has a code that is not an integer"
        }
        if {![string is double -strict $first] || ![string is double -strict $last]} {
            error "tank timing row '$line' has a crossing that is not a number"
        }
        set period [expr {($last - $first) / $periods}]
        if {$period < 100e-12 || $period > 160e-12} {
            error "tank timing at coarse $coarse, fine $fine gives a period of $period s"
        }
        if {$first in $seen || $last in $seen} {
            error "tank timing at coarse $coarse, fine $fine repeats a crossing"
        }
        lappend seen $first $last
        lappend points [list $coarse $fine [expr {1.0 / $period}]]
    }
    if {[llength $points] == 0} {
        error "no tank timings in $path"
    }
    return $points
}

proc loop::point_hz {points coarse fine} {
    foreach point $points {
        if {[lindex $point 0] == $coarse && [lindex $point 1] == $fine} {
            return [lindex $point 2]
        }
    }
    error "no tank timing at coarse $coarse, fine $fine"
}

# Fine gain in Hz a code about a fine code, from the two timed fine codes at
# the same coarse code that bracket it, or the two nearest on one side.
proc loop::fine_gain_hz {points coarse fine} {
    set codes {}
    foreach point $points {
        if {[lindex $point 0] == $coarse} {
            lappend codes [lindex $point 1]
        }
    }
    set codes [lsort -integer -unique $codes]
    if {[llength $codes] < 2} {
        error "fewer than two fine codes timed at coarse $coarse"
    }
    set low [lindex $codes 0]
    set high [lindex $codes 1]
    foreach code [lrange $codes 1 end] {
        set high $code
        if {$code >= $fine} {
            break
        }
        set low $code
    }
    set slope [expr {([loop::point_hz $points $coarse $low] - [loop::point_hz $points $coarse $high]) \
                     / double($high - $low)}]
    if {$slope <= 0} {
        error "the tank does not slow down from fine $low to fine $high"
    }
    return $slope
}

# The coarse step goes the way that moves the fine code towards mid-bank:
# a lower coarse code speeds the tank, and the fine code must then rise.
proc loop::coarse_step_sign {fine} {
    return [expr {$fine < 128 ? -1 : 1}]
}

# Frequency offset that the coarse step leaves, in ppm of the target, from
# the two coarse codes timed at one fine code.
proc loop::start_offset_ppm {points coarse step fine target_hz} {
    set before [loop::point_hz $points $coarse $fine]
    set after  [loop::point_hz $points [expr {$coarse + $step}] $fine]
    return [expr {1e6 * ($after - $before) / $target_hz}]
}

# -----------------------------------------------------------------------------
# Tank timing pass
# -----------------------------------------------------------------------------

# The clock path alone, as in the alignment pass, with the bank codes moved
# every second REF cycle while the logic holds its presets. A bank bit's
# switch nodes settle with a time constant near 1 ns at typ, and a window
# from 0.5 ns read a fine code a fifth of the way back to the code before it.
# Each pair is therefore timed over 24 periods from 4 ns after it reaches
# the bank, which ends 1.2 ns before the next pair arrives.
set loop::timing_periods  24
set loop::timing_settle_s 4.0e-9

# codes: {coarse fine} pairs in order, each after the first differing from
# the one before it in one code. Returns the timed points {coarse fine Hz}.
proc loop::tank_pass {dir settings codes} {
    set half [expr {[dict get $settings vdd] / 2.0}]
    lassign [lindex $codes 0] coarse fine
    set writes [list $loop::address_preset_coarse $coarse $loop::address_preset_fine $fine]
    foreach pair [lrange $codes 1 end] {
        lassign $pair next_coarse next_fine
        if {$next_coarse != $coarse && $next_fine == $fine} {
            lappend writes 0 0 $loop::address_preset_coarse $next_coarse
        } elseif {$next_fine != $fine && $next_coarse == $coarse} {
            lappend writes 0 0 $loop::address_preset_fine $next_fine
        } else {
            error "tank codes $coarse $fine to $next_coarse $next_fine change other than one code"
        }
        if {$next_coarse < 0 || $next_coarse > 63 || $next_fine < 0 || $next_fine > 255} {
            error "tank codes $next_coarse $next_fine leave the banks"
        }
        set coarse $next_coarse
        set fine $next_fine
    }

    dict set settings writes       $writes
    dict set settings ref_delay_s  $loop::first_ref_s
    dict set settings release_s    [loop::ref_edge_time $settings $loop::release_edge]
    set final [loop::edge_codes_final $settings]

    set control [list "let tank = v(xtop.tankp) - v(xtop.tankn)" "echo \"# coarse fine first last\" > tank.txt"]
    set i 0
    foreach pair $codes {
        set from [expr {[loop::ref_edge_time $settings [expr {$final + 2 * $i}]] \
                        + $loop::clock_to_q_s + $loop::timing_settle_s}]
        lappend control \
            "meas tran tank_first$i when tank=0 rise=1 td=[format %.6e $from]" \
            "meas tran tank_last$i when tank=0 rise=[expr {$loop::timing_periods + 1}] td=[format %.6e $from]" \
            "echo \"$pair \$&tank_first$i \$&tank_last$i\" >> tank.txt"
        incr i
    }
    set t_stop [expr {$from + $loop::timing_periods * 160e-12}]

    dict set settings title        "Imatra-Lock clock path, tank timing pass"
    dict set settings includes     [dict get $settings alignment_includes]
    dict set settings initial      [dict get $settings alignment_initial]
    dict set settings tstop_s      $t_stop
    dict set settings samples_path ""
    dict set settings control      [join $control \n]
    dict set settings stimulus_path tank_stimulus.txt

    file delete [file join $dir tank.txt]
    loop::write_file [file join $dir tank_stimulus.txt] [loop::logic_stimulus $settings]
    loop::write_file [file join $dir tank.cir] [loop::deck_text $settings]
    set wall_s [loop::run_ngspice $dir tank.cir $t_stop]
    set points [loop::read_tank_timings [file join $dir tank.txt] $loop::timing_periods]
    if {[llength $points] != [llength $codes]} {
        error "tank pass timed [llength $points] code pairs, not [llength $codes]"
    }
    return [dict create points $points wall_s $wall_s simulated_s $t_stop]
}

# -----------------------------------------------------------------------------
# Frequency-step run
# -----------------------------------------------------------------------------

# TDC figures of the tdc bench's typical sign-off run at 240 MHz
# (schematic), typed in: the fitted step Tref/323 x 1.0142, the even and odd
# split and the lag of the q7 transition from zero.
set loop::tdc_figures_typ [dict create step_s 13.08e-12 split_lsb 0.045 zero_offset_s 1.7e-12]

# Plan of the frequency-step run. It starts half a step late, inside the
# +1 word, and steps the coarse code at the first update, because each word
# before it costs about a minute of the lock pass. In the model's step run
# at the typical block figures the gear at 4 kp and 16 ki (selects 3 and 3)
# settles a one-code step by word 52 (47 and 57 at 1.25 and 0.8 times the
# fine gain), against word 76 at 3 kp and 9 ki. The gear holds for the
# settling with 50 % margin and the 32-word window follows it in the
# tracking gear.
set loop::freq_plan [dict create \
    start_lag_steps 0.5 \
    step_word       1 \
    settling_words  52 \
    kp_gear         3 \
    ki_gear         3]

proc loop::freq_gear_updates {} {
    return [expr {int(ceil(1.5 * [dict get $loop::freq_plan settling_words] / 2.0))}]
}

# The plan's keys in a run's settings: start lag, gear word and length.
proc loop::freq_settings {settings} {
    set updates [loop::freq_gear_updates]
    if {$updates > 127} {
        error "a gear of $updates updates does not fit the 7-bit count"
    }
    dict set settings start_lag_steps [dict get $loop::freq_plan start_lag_steps]
    dict set settings acquire [expr {$updates + 128 * [dict get $loop::freq_plan kp_gear] \
                                     + 512 * [dict get $loop::freq_plan ki_gear]}]
    dict set settings words_total [expr {2 * $updates + 32}]
    return $settings
}

# Tank timing codes about the presets: the preset codes, three more fine
# codes that span the fine codes of the run, then both neighbouring coarse
# codes at the last of them.
proc loop::timing_codes {coarse fine} {
    set low  [expr {max($fine - 64, 0)}]
    set top  [expr {min($fine + 96, 255)}]
    set high [expr {min($fine + 32, 255)}]
    return [list [list $coarse $fine] [list $coarse $low] [list $coarse $top] [list $coarse $high] \
                 [list [expr {$coarse - 1}] $high] [list [expr {$coarse + 1}] $high]]
}

# settings as for loop::lock_run, which must include acquire and
# start_lag_steps. step_word is the odd word whose pair's update takes the
# coarse step. Runs the tank timing, alignment and lock passes and returns
# lock_run's result with the timing, the step and its figures.
proc loop::freq_run {dir settings khz_per_fine step_word} {
    if {$step_word < 1 || $step_word % 2 == 0} {
        error "the coarse step must come with an odd word, the second of its pair, not $step_word"
    }
    set period_s  [dict get $settings period_s]
    set target_hz [expr {32.0 / $period_s}]
    set coarse    [dict get $settings preset_coarse]
    set fine      [dict get $settings preset_fine]

    loop::write_spiceinit $dir
    set codes  [loop::timing_codes $coarse $fine]
    set timing [loop::tank_pass $dir $settings $codes]
    set points [dict get $timing points]
    puts stderr [format "tank timing pass: %.0f s" [dict get $timing wall_s]]

    # The alignment pass trims the fine preset by the same rule, so the sign
    # is that of the fine code the run starts from.
    set trim [expr {round(([loop::point_hz $points $coarse $fine] - $target_hz) / ($khz_per_fine * 1e3))}]
    set sign [loop::coarse_step_sign [expr {$fine + $trim}]]
    set timed_fine [lindex $codes end 1]
    set offset_ppm [loop::start_offset_ppm $points $coarse $sign $timed_fine $target_hz]

    # The write is taken on the edge after the step word is converted and
    # sets the coarse code at the update one edge later.
    set first [loop::edge_first_word $settings]
    dict set settings tracking_writes \
        [list [expr {$first + $step_word + 1}] $loop::address_preset_coarse [expr {$coarse + $sign}]]
    dict set settings lock_title "Imatra-Lock whole loop, frequency step"

    set result [loop::lock_run $dir $settings $khz_per_fine]

    # The gear count is the acquire word's low 7 bits.
    set acquire [dict get $settings acquire]
    loop::write_records $dir [dict get $result lock samples] [expr {2 * ($acquire & 0x7f)}]

    set words {}
    foreach sample [dict get $result lock samples] {
        lappend words [dict get $sample word]
    }
    set locked_fine [dict get $result settings preset_fine]
    dict set result figures peak_error_lsb [loop::peak_error_lsb $words]
    dict set result figures start_offset_ppm [expr {abs($offset_ppm)}]
    dict set result step [dict create \
        sign          $sign \
        word          $step_word \
        offset_ppm    $offset_ppm \
        coarse_hz     [expr {abs($offset_ppm) * 1e-6 * $target_hz}] \
        kdco_hz       [loop::fine_gain_hz $points $coarse $locked_fine] \
        predicted_trim $trim]
    dict set result timing $timing
    dict set result words $words
    return $result
}

# The model's run settings and block figures of a frequency-step run.
proc loop::freq_model_inputs {result corner source note} {
    set settings [dict get $result settings]
    set step     [dict get $result step]
    set run [dict create \
        start_lag_steps  [dict get $settings start_lag_steps] \
        words            [dict get $settings words_total] \
        acquire          [dict get $settings acquire] \
        kp               [dict get $settings kp] \
        ki               [dict get $settings ki] \
        fine_preset      [dict get $settings preset_fine] \
        coarse_preset    [dict get $settings preset_coarse] \
        coarse_step_word [dict get $step word] \
        coarse_step      [dict get $step sign]]
    set figures [dict merge $loop::tdc_figures_typ [dict create \
        corner        $corner \
        source        $source \
        note          $note \
        fref_hz       [expr {1.0 / [dict get $settings period_s]}] \
        f_hz          [dict get $result timing points] \
        locked_coarse [dict get $settings preset_coarse] \
        locked_fine   [dict get $settings preset_fine]]]
    return [dict create run $run figures $figures]
}
