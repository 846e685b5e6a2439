# =============================================================================
# loop_freq_run.tcl      Frequency-step run: fine step, tank timing, figures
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
# crossing, and the span between them in fs. ngspice echoes six digits, so
# the crossings alone hold the span to about 0.1 ps, 60 ppm of the tank,
# and the span is taken from its own column. A failed meas repeats an
# earlier value, so every span must hold its periods at 100 to 160 ps each,
# match its crossings and share no crossing with another row.
proc loop::read_tank_timings {path periods} {
    set points {}
    set seen {}
    foreach line [split [loop::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 5} {
            error "tank timing row '$line' does not hold 5 fields"
        }
        lassign $line coarse fine first last span_fs
        if {![string is integer -strict $coarse] || ![string is integer -strict $fine]} {
            error "tank timing row '$line' has a code that is not an integer"
        }
        foreach value [list $first $last $span_fs] {
            if {![string is double -strict $value]} {
                error "tank timing row '$line' has a crossing that is not a number"
            }
        }
        if {abs($span_fs * 1e-15 - ($last - $first)) > 2e-12} {
            error "tank timing at coarse $coarse, fine $fine spans $span_fs fs between other crossings"
        }
        set period [expr {$span_fs * 1e-15 / $periods}]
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

# Frequency offset that the fine step makes, in ppm of the target, from the
# locked fine code and the one the step moves it to, both timed at the
# locked coarse code. A step up in code slows the tank.
proc loop::fine_step_ppm {points coarse fine step target_hz} {
    set before [loop::point_hz $points $coarse $fine]
    set after  [loop::point_hz $points $coarse [expr {$fine + $step}]]
    if {($after - $before) * $step >= 0} {
        error "the tank does not slow down from fine $fine to fine [expr {$fine + $step}]"
    }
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
# the bank, which ends 1.2 ns before the next pair arrives. The pass keeps
# its own REF start and divider release, whatever the lock pass's.
set loop::timing_periods      24
set loop::timing_settle_s     4.0e-9
set loop::timing_ref_s        0.55e-9
set loop::timing_release_edge 0.85

# codes: {coarse fine} pairs in order, each after the first differing from
# the one before it in one code. Returns the timed points {coarse fine Hz}.
proc loop::tank_pass {dir settings codes} {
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

    set settings [dict remove $settings tracking_writes hold_cycles lock_control]
    dict set settings writes       $writes
    dict set settings ref_delay_s  $loop::timing_ref_s
    dict set settings release_s    [loop::ref_edge_time $settings $loop::timing_release_edge]
    set final [loop::edge_codes_final $settings]

    set control [list "let tank = v(xtop.tankp) - v(xtop.tankn)" \
                      "echo \"# coarse fine first last span_fs\" > tank.txt"]
    set i 0
    foreach pair $codes {
        set from [expr {[loop::ref_edge_time $settings [expr {$final + 2 * $i}]] \
                        + $loop::clock_to_q_s + $loop::timing_settle_s}]
        lappend control \
            "meas tran tank_first$i when tank=0 rise=1 td=[format %.6e $from]" \
            "meas tran tank_last$i when tank=0 rise=[expr {$loop::timing_periods + 1}] td=[format %.6e $from]" \
            "let tank_span$i = (tank_last$i - tank_first$i) * 1e15" \
            "echo \"$pair \$&tank_first$i \$&tank_last$i \$&tank_span$i\" >> tank.txt"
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

# Plan of the frequency-step run. It starts in lock half a step late, inside
# the +1 word, and writes a fine step of +15 codes (490 ppm at 251 kHz a
# code) after word 1, because each word before it costs about 40 s of the
# lock pass. The logic moves the integrator and the fine code by the step at
# the update of words 0 and 1.
#
# The model on the typical block figures puts the fine code at 135 after the
# step, peaks at +3, settles by word 19 and moves the fine code over 118 to
# 135. The gear of 3 kp and 16 ki holds for 19 updates, twice the settling,
# because the tracking gear takes up an integrator left a code or two off
# only over hundreds of words: a gear of 16 updates fails the window in 11
# of 54 model runs at nominal gain (TDC zero, split, code delay and start
# varied), 19 updates in none of them from 0.85 to 1.4 times the gain. The
# 32-word window follows in the tracking gear, 70 words in all.
set loop::freq_plan [dict create \
    start_lag_steps 0.5 \
    step_word       1 \
    fine_step       15 \
    settling_words  19 \
    gear_updates    19 \
    kp_gear         2 \
    ki_gear         3]

# The plan's keys in a run's settings: start lag, gear word and length.
proc loop::freq_settings {settings} {
    set updates [dict get $loop::freq_plan gear_updates]
    if {$updates > 127} {
        error "a gear of $updates updates does not fit the 7-bit count"
    }
    if {2 * $updates < 1.5 * [dict get $loop::freq_plan settling_words]} {
        error "a gear of $updates updates holds less than the settling with 50 % margin"
    }
    dict set settings start_lag_steps [dict get $loop::freq_plan start_lag_steps]
    dict set settings acquire [expr {$updates + 128 * [dict get $loop::freq_plan kp_gear] \
                                     + 512 * [dict get $loop::freq_plan ki_gear]}]
    dict set settings words_total [expr {2 * $updates + 32}]
    return $settings
}

# The register takes the step as 8 signed bits.
proc loop::fine_step_data {step} {
    if {![string is integer -strict $step] || $step < -128 || $step > 127 || $step == 0} {
        error "fine step '$step' is not a non-zero code in -128 to 127"
    }
    return [expr {$step & 0xff}]
}

# Tank timing codes at the locked coarse code: the locked fine code, the
# code that the step moves it to and the code as far the other way, which
# the model needs for the undershoot.
proc loop::timing_codes {coarse fine step} {
    set codes [list [list $coarse $fine] [list $coarse [expr {$fine + $step}]] \
                    [list $coarse [expr {$fine - $step}]]]
    foreach pair $codes {
        if {[lindex $pair 1] < 0 || [lindex $pair 1] > 255} {
            error "a step of $step codes from fine $fine leaves the bank"
        }
    }
    return $codes
}

# settings as for loop::lock_run, which must include acquire and
# start_lag_steps. step_word is the odd word after whose conversion the
# step is written, so that the update of its pair takes it. Runs the
# alignment, lock and tank timing passes and returns lock_run's result with
# the step, the words and, once the tank is timed, its figures. A failed
# tank pass leaves the lock figures and sets tank_error.
proc loop::freq_run {dir settings khz_per_fine step_word} {
    if {$step_word < 1 || $step_word % 2 == 0} {
        error "the fine step must come with an odd word, the second of its pair, not $step_word"
    }
    set step      [dict get $loop::freq_plan fine_step]
    set period_s  [dict get $settings period_s]
    set target_hz [expr {32.0 / $period_s}]

    # The write is taken on the edge after the step word is converted and
    # moves the codes at the update one edge later.
    set first [loop::edge_first_word $settings]
    dict set settings tracking_writes \
        [list [expr {$first + $step_word + 1}] $loop::address_preset_fine [loop::fine_step_data $step]]
    dict set settings lock_title "Imatra-Lock whole loop, fine frequency step"

    set result [loop::lock_run $dir $settings $khz_per_fine]

    set words {}
    foreach sample [dict get $result lock samples] {
        lappend words [dict get $sample word]
    }
    set coarse [dict get $result settings preset_coarse]
    set fine   [dict get $result settings preset_fine]
    dict set result figures peak_error_lsb [loop::peak_error_lsb $words]
    dict set result words $words
    dict set result step [dict create codes $step word $step_word locked_fine $fine]

    # The tank is timed at the codes that the alignment pass locked to.
    if {[catch {
        set timing [loop::tank_pass $dir $settings [loop::timing_codes $coarse $fine $step]]
        set offset_ppm [loop::fine_step_ppm [dict get $timing points] $coarse $fine $step $target_hz]
    } message]} {
        dict set result tank_error $message
        return $result
    }
    puts stderr [format "tank timing pass: %.0f s" [dict get $timing wall_s]]
    set step_hz [expr {abs($offset_ppm) * 1e-6 * $target_hz}]
    dict set result timing $timing
    dict set result figures start_offset_ppm [expr {abs($offset_ppm)}]
    dict set result step offset_ppm $offset_ppm
    dict set result step step_hz $step_hz
    dict set result step kdco_hz [expr {$step_hz / abs($step)}]
    return $result
}

# The model's run settings and block figures of a frequency-step run. The
# fine points are the tank timing's. The coarse neighbours, which the step
# never reaches, take the dco bench's typed mean step.
proc loop::freq_model_inputs {result corner source note} {
    set settings [dict get $result settings]
    set step     [dict get $result step]
    set coarse [dict get $settings preset_coarse]
    set fine   [dict get $settings preset_fine]
    set points [dict get $result timing points]
    set locked_hz [loop::point_hz $points $coarse $fine]
    lappend points \
        [list [expr {$coarse - 1}] $fine [expr {$locked_hz + $loop::coarse_step_typ_hz}]] \
        [list [expr {$coarse + 1}] $fine [expr {$locked_hz - $loop::coarse_step_typ_hz}]]
    set run [dict create \
        start_lag_steps [dict get $settings start_lag_steps] \
        words           [dict get $settings words_total] \
        acquire         [dict get $settings acquire] \
        kp              [dict get $settings kp] \
        ki              [dict get $settings ki] \
        fine_preset     $fine \
        coarse_preset   $coarse \
        fine_step_word  [dict get $step word] \
        fine_step       [dict get $step codes]]
    set figures [dict merge $loop::tdc_figures_typ [dict create \
        corner        $corner \
        source        $source \
        note          $note \
        fref_hz       [expr {1.0 / [dict get $settings period_s]}] \
        f_hz          $points \
        locked_coarse $coarse \
        locked_fine   $fine]]
    return [dict create run $run figures $figures]
}
