# =============================================================================
# loop_run.tcl      Alignment and lock passes of the whole loop
# =============================================================================

namespace eval loop {}

# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------

set loop::start_lag_steps 4.5

# A run from its presets takes its first word at REF edge hold_cycles. Two
# cycles is the least that the logic's synchroniser allows, but after its
# release the divider's delay from the tank to DIV shrinks by about 15, 6 and
# 3 ps over its first cycles, with a time constant near 5 ns, while the tank
# holds its period (ten-cycle run at typical), and the TDC read the lag a
# step short from the second word. From edge 4 about 2 ps of it is left.
set loop::preset_hold_cycles 4

# The replica pass ends its REF and DIV cycles at the lock pass's time zero,
# and the lock pass continues them: REF edge 0 comes within the first REF
# period, and the divider is released early enough that its first DIV rise
# meets that edge. The fast line then never idles, which would lift its
# rail by about 2 mV a ns and move the TDC's zero by about 5 ps a mV for
# some 50 ns after it (note on the loop's start from reset presets).
#
# The tank starts from a kick at its centre tap, rings at about 430 to
# 630 mV of differential swing from the start, and the divider is released
# at a fixed time in it. REF is then moved so that its edges meet the DIV
# rises at the aimed lag, within REF edge 0's window.
set loop::divider_release_s 1.2e-9
set loop::alignment_ref_s   2.0e-9
set loop::ref_window_s      0.5e-9

# Runs before the replica pass started REF 0.55 ns in and released the
# divider 0.85 of a REF period after it. The tank timing pass keeps that
# start, and the comparison of those runs' folders reads it.
set loop::first_ref_s  0.55e-9
set loop::release_edge 0.85

# The tank is timed over 64 periods from 4 ns after the release, past the
# release's pull on the tank.
set loop::tank_periods         64
set loop::tank_settle_preset_s 4.0e-9

# Words of the lock pass: the acquisition gear, the settling that the loop
# needs after it with 50 % margin, and the 32-word window.
proc loop::words_total {settling_words} {
    return [expr {int(ceil(1.5 * $settling_words)) + 32}]
}

# -----------------------------------------------------------------------------
# Alignment pass
# -----------------------------------------------------------------------------

# Runs the alignment deck, the clock path alone, with REF at the alignment
# delay. Returns the DIV rises after the release up to the first word's, the
# REF edge's delay from its source to the TDC and the DCO period at the
# preset codes.
proc loop::align_pass {dir settings} {
    set half    [expr {[dict get $settings vdd] / 2.0}]
    set release [dict get $settings release_s]
    set t_tank  [expr {$release + $loop::tank_settle_preset_s}]
    set rise_count [expr {[loop::edge_first_word $settings] + 1}]
    set t_last_div [expr {$release + ($rise_count - 0.2) * [dict get $settings period_s]}]
    set t_stop  [expr {max($t_last_div, $t_tank + $loop::tank_periods * 140e-12)}]

    set rises {}
    set control [list \
        "meas tran align_ref when v(xtop.ref_core)=$half rise=1" \
        "let tank = v(xtop.tankp) - v(xtop.tankn)" \
        "meas tran tank_first when tank=0 rise=1 td=[format %.6e $t_tank]" \
        "meas tran tank_last when tank=0 rise=[expr {$loop::tank_periods + 1}] td=[format %.6e $t_tank]"]
    for {set rise 1} {$rise <= $rise_count} {incr rise} {
        lappend control "meas tran align_div$rise when v(xtop.div)=$half rise=$rise td=[format %.6e $release]"
        lappend rises "\$&align_div$rise"
    }
    lappend control "echo \"\$&align_ref \$&tank_first \$&tank_last [join $rises { }]\" > align.txt"

    dict set settings title        "Imatra-Lock clock path, alignment pass"
    dict set settings includes     [dict get $settings alignment_includes]
    dict set settings initial      [dict get $settings alignment_initial]
    dict set settings tstop_s      $t_stop
    dict set settings samples_path ""
    dict set settings control      [join $control \n]

    file delete [file join $dir align.txt]
    dict set settings stimulus_path align_stimulus.txt
    loop::write_file [file join $dir align_stimulus.txt] [loop::logic_stimulus $settings]
    loop::write_file [file join $dir align.cir] [loop::deck_text $settings]
    set wall_s [loop::run_ngspice $dir align.cir $t_stop]

    set values [string trim [loop::read_file [file join $dir align.txt]]]
    set alignment [loop::read_alignment $values [dict get $settings ref_delay_s] [dict get $settings period_s] \
                       $rise_count]
    dict set alignment wall_s $wall_s
    dict set alignment simulated_s $t_stop
    return $alignment
}

# align.txt: the first REF rise at the TDC, the tank's first and last timed
# rising crossings and the DIV rises after the release. A failed meas
# repeats a value or leaves a word, so every DIV period must lie within 20 %
# of REF's, but the first, which the release's state makes 29 to 36 tank
# periods long.
proc loop::read_alignment {values ref_delay_s period_s rise_count} {
    set count [expr {3 + $rise_count}]
    if {[llength $values] != $count} {
        error "alignment pass measured '$values', not $count times"
    }
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value)}} size] || $size > 1e-6} {
            error "alignment pass measured '$values'"
        }
    }
    set rises [lrange $values 3 end]
    lassign $values t_ref t_first t_last
    set dco_period_s [expr {($t_last - $t_first) / $loop::tank_periods}]
    if {$dco_period_s < 100e-12 || $dco_period_s > 160e-12} {
        error [format "alignment pass: DCO period %.3f ps" [expr {$dco_period_s * 1e12}]]
    }
    for {set i 2} {$i < [llength $rises]} {incr i} {
        set gap [expr {[lindex $rises $i] - [lindex $rises $i-1]}]
        if {$gap < 0.8 * $period_s || $gap > 1.2 * $period_s} {
            error [format "alignment pass: DIV period %.1f ps after rise %d" [expr {$gap * 1e12}] $i]
        }
    }
    return [dict create ref_path_s [expr {$t_ref - $ref_delay_s}] dco_period_s $dco_period_s div_rises $rises]
}

# Trims the fine preset by the measured tank frequency, because a tenth of a
# femtofarad or a change of integration step moves the tank by a code, and
# stops where the trim leaves the tuning fit by more than the limit. The
# trimmed code is in the bank from the start, so DIV's edges move by the
# period ratio from the release on.
#
# Then places REF so that REF edge k meets DIV rise k after the release, and
# the rise at REF edge hold_cycles lags by the aimed lag at the TDC's pins.
# REF edge 0 must fall inside its window, after the logic's reset.
proc loop::aligned_settings {settings alignment khz_per_fine} {
    set period_s [dict get $settings period_s]
    set target_hz [expr {32.0 / $period_s}]
    set dco_hz [expr {1.0 / [dict get $alignment dco_period_s]}]
    set hz_per_fine [expr {$khz_per_fine * 1e3}]

    set trim [expr {round(($dco_hz - $target_hz) / $hz_per_fine)}]
    if {abs($trim) > $loop::trim_limit_codes} {
        error [format "the alignment pass puts the tank %d fine codes from the tuning fit's preset, more than %d" \
            $trim $loop::trim_limit_codes]
    }
    set fine [expr {[dict get $settings preset_fine] + $trim}]
    if {$fine < 0 || $fine > 255} {
        error "the fine preset trimmed by $trim codes leaves the bank"
    }
    set trimmed_hz [expr {$dco_hz - $trim * $hz_per_fine}]
    set release [dict get $settings release_s]
    set rises {}
    foreach rise [dict get $alignment div_rises] {
        lappend rises [expr {$rise + ($dco_hz / $trimmed_hz - 1.0) * ($rise - $release)}]
    }

    set lag_steps $loop::start_lag_steps
    if {[dict exists $settings start_lag_steps]} {
        set lag_steps [dict get $settings start_lag_steps]
    }
    set target_s [expr {$lag_steps * $period_s / 323.0}]
    set hold [loop::edge_first_word $settings]
    if {[llength $rises] <= $hold} {
        error "the alignment pass timed [llength $rises] DIV rises, not the $hold after the first"
    }
    set earliest [expr {$loop::preset_reset_s + $loop::ref_window_s}]
    set ref_delay_s [expr {[lindex $rises $hold] - $target_s - [dict get $alignment ref_path_s] \
                           - $hold * $period_s}]
    if {$ref_delay_s < $earliest || $ref_delay_s >= $earliest + $period_s} {
        error [format "the first DIV rise puts REF edge 0 at %.3f ns, outside %.2f to %.2f ns" \
            [expr {$ref_delay_s * 1e9}] [expr {$earliest * 1e9}] [expr {($earliest + $period_s) * 1e9}]]
    }

    dict set settings preset_fine $fine
    dict set settings ref_delay_s $ref_delay_s
    return [dict create settings $settings trim $trim predicted_lag_s $target_s \
                        word_div_rise [expr {$hold + 1}] ref_delay_s $ref_delay_s]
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
# plus alignment_includes, alignment_initial, replica_includes,
# replica_initial and words_total, and optionally start_lag_steps, window,
# replica_cycles, replica_drift_limit_v and the keys of loop::lock_pass. Returns the figures with the alignment,
# the replica pass, run times and sample records.
proc loop::lock_run {dir settings khz_per_fine} {
    dict set settings ref_delay_s $loop::alignment_ref_s
    dict set settings release_s   $loop::divider_release_s
    dict set settings first_rise  0
    dict set settings last_rise   -1

    loop::write_spiceinit $dir
    if {[loop::preset_start $settings]} {
        set settings [loop::compile_preset_logic $::root $dir $settings align]
    }
    set alignment [loop::align_pass $dir $settings]
    set aligned   [loop::aligned_settings $settings $alignment $khz_per_fine]
    set settings  [dict get $aligned settings]
    puts stderr [format "alignment pass: %.0f s, DCO %.5f GHz at the presets, fine trim %d, REF edge 0 at %.3f ns" \
        [dict get $alignment wall_s] [expr {1e-9 / [dict get $alignment dco_period_s]}] \
        [dict get $aligned trim] [expr {[dict get $aligned ref_delay_s] * 1e9}]]

    set pass [dict create \
        includes    [dict get $settings replica_includes] \
        vdd         [dict get $settings vdd] \
        period_s    [dict get $settings period_s] \
        ref_delay_s [dict get $settings ref_delay_s] \
        initial     [dict get $settings replica_initial] \
        tmax_s      $loop::replica_time_step_s]
    foreach {key name} {replica_cycles cycles replica_drift_limit_v drift_limit_v} {
        if {[dict exists $settings $key]} {
            dict set pass $name [dict get $settings $key]
        }
    }
    set replica [loop::replica_pass $dir $pass]
    puts stderr [format "replica pass: %.0f s, VREG_S %.2f mV, VREG_F %.2f mV" [dict get $replica wall_s] \
        [expr {1e3 * [lindex [dict get $replica drift vreg_s] 0]}] \
        [expr {1e3 * [lindex [dict get $replica drift vreg_f] 0]}]]
    dict set settings initial [dict merge [dict get $settings initial] [dict get $replica state]]

    if {[loop::preset_start $settings]} {
        set settings [loop::compile_preset_logic $::root $dir $settings lock]
    }
    set lock [loop::lock_pass $dir $settings]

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
                        replica $replica lock $lock settings $settings]
}
