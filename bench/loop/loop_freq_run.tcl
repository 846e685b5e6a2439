# =============================================================================
# loop_freq_run.tcl      Frequency-step run: fine step, step timing, figures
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
# Step timing
# -----------------------------------------------------------------------------

# The step's codes are timed in the tuning deck, each from its own operating
# point over 10 periods from 2 ns. The tank still rings up then, which moves
# every code alike, so the step is the difference of two timings, and the
# frequency at the locked code is the alignment pass's, trimmed. Returns the
# points {coarse fine Hz} and the wall time.
proc loop::step_timing {dir settings alignment codes khz_per_fine} {
    set tuning [dict get $settings tuning_settings]
    dict set tuning waves 0
    lassign [loop::tuning_run $dir $tuning step $codes] rows wall_s
    set locked_hz [expr {1.0 / [dict get $alignment dco_period_s] - [dict get $alignment trim] * $khz_per_fine * 1e3}]
    return [list [loop::step_points $rows $locked_hz] $wall_s]
}

# Timed rows {coarse fine Hz drift}, the first at the locked codes, moved so
# that the locked codes run at locked_hz.
proc loop::step_points {rows locked_hz} {
    set base_hz [lindex $rows 0 2]
    set points {}
    foreach row $rows {
        lassign $row coarse fine hz
        lappend points [list $coarse $fine [expr {$locked_hz + $hz - $base_hz}]]
    }
    return $points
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

# Step timing codes at the locked coarse code: the locked fine code, the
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
# step is written, so that the update of its pair takes it. Runs the passes
# of lock_run and the step timing and returns lock_run's result with the
# step, the words and, once the step is timed, its figures. A failed step
# timing leaves the lock figures and sets tank_error.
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

    # The step's codes are timed at the codes that the alignment pass locked to.
    if {[catch {
        lassign [loop::step_timing $dir $settings [dict get $result alignment] \
                     [loop::timing_codes $coarse $fine $step] $khz_per_fine] points timing_s
        set offset_ppm [loop::fine_step_ppm $points $coarse $fine $step $target_hz]
    } message]} {
        dict set result tank_error $message
        return $result
    }
    puts stderr [format "step timing: %.0f s" $timing_s]
    set step_hz [expr {abs($offset_ppm) * 1e-6 * $target_hz}]
    dict set result timing [dict create points $points wall_s $timing_s]
    dict set result figures start_offset_ppm [expr {abs($offset_ppm)}]
    dict set result step offset_ppm $offset_ppm
    dict set result step step_hz $step_hz
    dict set result step kdco_hz [expr {$step_hz / abs($step)}]
    return $result
}

# The model's run settings and block figures of a frequency-step run. The
# fine points are the step timing's. The coarse neighbours, which the step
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
