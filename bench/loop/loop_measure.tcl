# =============================================================================
# loop_measure.tcl      Loop figures, tank timing and model comparison
# =============================================================================

namespace eval loop {}

# -----------------------------------------------------------------------------
# One held TDC word
# -----------------------------------------------------------------------------

# Levels between 30 % and 70 % of the supply are neither bit, and the word
# is rejected rather than rounded.
proc loop::word_from_levels {levels vdd} {
    if {[llength $levels] != 15} {
        error "a TDC word needs 15 levels, got [llength $levels]"
    }
    set ones 0
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "TDC level '$level' is not a number"
        }
        if {$level > 0.7 * $vdd} {
            incr ones
        } elseif {$level >= 0.3 * $vdd} {
            error "TDC level $level V is neither low nor high"
        }
    }
    return [expr {2 * $ones - 15}]
}

# A bubble is a high bit above a low one; the word still counts its ones.
proc loop::has_bubble {levels vdd} {
    set seen_low 0
    foreach level $levels {
        if {$level < 0.5 * $vdd} {
            set seen_low 1
        } elseif {$seen_low} {
            return 1
        }
    }
    return 0
}

# -----------------------------------------------------------------------------
# Samples at REF rises
# -----------------------------------------------------------------------------

# Each row holds the time, q0 to q14, f0 to f7 and c0 to c5. Rows must come
# one REF period apart: a repeated row is what a failed meas leaves behind.
proc loop::read_samples {path vdd period_s} {
    set channel [open $path r]
    set rows {}
    set previous_time {}
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 30} {
            close $channel
            error "sample row has [llength $line] fields, not 30: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $channel
                error "sample value '$value' is not a number"
            }
        }
        set time [lindex $line 0]
        if {$previous_time ne ""} {
            set spacing [expr {$time - $previous_time}]
            if {abs($spacing - $period_s) > 0.1 * $period_s} {
                close $channel
                error "samples at $previous_time s and $time s are not one REF period apart"
            }
        }
        set previous_time $time
        lappend rows $line
    }
    close $channel
    if {[llength $rows] == 0} {
        error "no samples in $path"
    }
    return $rows
}

proc loop::code_from_levels {levels vdd} {
    set code 0
    set weight 1
    foreach level $levels {
        if {$level > 0.7 * $vdd} {
            incr code $weight
        } elseif {$level >= 0.3 * $vdd} {
            error "bank code level $level V is neither low nor high"
        }
        set weight [expr {2 * $weight}]
    }
    return $code
}

# Returns one dict a sample: time_s, word, bubble, fine, coarse.
proc loop::decode_samples {rows vdd} {
    set decoded {}
    foreach row $rows {
        set levels [lrange $row 1 15]
        lappend decoded [dict create \
            time_s [lindex $row 0] \
            word   [loop::word_from_levels $levels $vdd] \
            bubble [loop::has_bubble $levels $vdd] \
            fine   [loop::code_from_levels [lrange $row 16 23] $vdd] \
            coarse [loop::code_from_levels [lrange $row 24 29] $vdd]]
    }
    return $decoded
}

# -----------------------------------------------------------------------------
# Lock figures
# -----------------------------------------------------------------------------

proc loop::error_lsb {word} {
    return [expr {(abs($word) + 1) / 2.0}]
}

# words: the valid TDC words in order. The window is the last 32 of them.
# settle_words is the index, from 0, of the first word of the closing run in
# which every |w| <= 1; a run that never settles gets the word count.
proc loop::figures {words {window 32}} {
    foreach word $words {
        if {![string is integer -strict $word] || $word < -15 || $word > 15 || $word % 2 == 0} {
            error "'$word' is not an odd TDC word in -15 to 15"
        }
    }
    set count [llength $words]
    if {$count < $window} {
        error "$count words are fewer than the $window-word window"
    }

    set largest 0
    foreach word [lrange $words end-[expr {$window - 1}] end] {
        if {abs($word) > $largest} {
            set largest [expr {abs($word)}]
        }
    }

    set settle $count
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $words $i]) > 1} {
            break
        }
        set settle $i
    }

    return [dict create \
        words           $count \
        start_error_lsb [loop::error_lsb [lindex $words 0]] \
        error_lsb       [loop::error_lsb $largest] \
        settle_words    $settle]
}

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
# Model comparison
# -----------------------------------------------------------------------------

# The model's step run prints one line a word, "word INDEX W FINE COARSE",
# then figures as "name = number". Returns words, fine, coarse and figures.
proc loop::read_model_step {text count} {
    set words {}
    set fine {}
    set coarse {}
    set figures [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[lindex $line 0] eq "word"} {
            if {[llength $line] != 5} {
                error "model word line '$line' does not hold 5 fields"
            }
            lassign $line - index word fine_code coarse_code
            foreach value [list $index $word $fine_code $coarse_code] {
                if {![string is integer -strict $value]} {
                    error "model word line '$line' holds '$value', not an integer"
                }
            }
            if {$index != [llength $words]} {
                error "model word $index comes where word [llength $words] belongs"
            }
            if {$word < -15 || $word > 15 || $word % 2 == 0} {
                error "model word $index is $word, not an odd TDC word"
            }
            lappend words $word
            lappend fine $fine_code
            lappend coarse $coarse_code
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "model figure $name is '$value', not a finite number"
            }
            dict set figures $name $value
        } else {
            error "model output line '$line' is neither a word nor a figure"
        }
    }
    if {[llength $words] != $count} {
        error "the model printed [llength $words] words, not $count"
    }
    return [dict create words $words fine $fine coarse $coarse figures $figures]
}

# Block figures of the corner in the model's JSON shape. Every value must be
# a finite number, because the model refuses anything else.
proc loop::model_figures_json {figures} {
    foreach key {corner source note fref_hz f_hz locked_coarse locked_fine step_s split_lsb zero_offset_s} {
        if {![dict exists $figures $key]} {
            error "model figures lack $key"
        }
    }
    set numbers [list [dict get $figures fref_hz] [dict get $figures step_s] \
                      [dict get $figures split_lsb] [dict get $figures zero_offset_s]]
    foreach point [dict get $figures f_hz] {
        if {[llength $point] != 3} {
            error "DCO point '$point' is not coarse, fine and Hz"
        }
        lappend numbers {*}$point
    }
    foreach value $numbers {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "model figure '$value' is not a finite number"
        }
    }
    set rows {}
    foreach point [dict get $figures f_hz] {
        lassign $point coarse fine hz
        lappend rows [format "\[%d, %d, %.6e\]" $coarse $fine $hz]
    }
    set note [string map {\\ \\\\ \" \\\"} [dict get $figures note]]
    return [join [list \
        "\{" \
        "  \"corner\": \"[dict get $figures corner]\"," \
        "  \"source\": \"[dict get $figures source]\"," \
        "  \"note\": \"$note\"," \
        [format "  \"fref_hz\": %.6e," [dict get $figures fref_hz]] \
        "  \"ratio\": 32," \
        "  \"dco\": \{" \
        "    \"f_hz\": \[[join $rows {, }]\]," \
        "    \"locked_coarse\": [dict get $figures locked_coarse]," \
        "    \"locked_fine\": [dict get $figures locked_fine]," \
        "    \"noise_sources\": \[\]," \
        "    \"pushing_hz_per_v\": 0," \
        "    \"tail_pushing_hz_per_a\": 0" \
        "  \}," \
        "  \"tdc\": \{" \
        [format "    \"step_s\": %.4e," [dict get $figures step_s]] \
        [format "    \"even_odd_split_lsb\": %.4f," [dict get $figures split_lsb]] \
        [format "    \"zero_offset_s\": %.4e," [dict get $figures zero_offset_s]] \
        "    \"jitter_s\": 0" \
        "  \}," \
        "  \"divider\": \{\"jitter_s\": 0, \"delay_s\": 0\}," \
        "  \"ref_buffer\": \{\"jitter_s\": 0\}," \
        "  \"replica\": \{\"step_noise_rel\": 0\}," \
        "  \"supply\": \{\"ref_current_a\": 0, \"half_ref_current_a\": 0\}" \
        "\}"] \n]
}

# The model's step arguments from a run's settings, in the order of its
# command line.
proc loop::model_step_arguments {run} {
    set arguments [list \
        --start-lag-steps [dict get $run start_lag_steps] \
        --words           [dict get $run words] \
        --acquire         [dict get $run acquire] \
        --kp              [dict get $run kp] \
        --ki              [dict get $run ki] \
        --fine-preset     [dict get $run fine_preset] \
        --coarse-preset   [dict get $run coarse_preset]]
    if {[dict exists $run coarse_step_word]} {
        lappend arguments --coarse-step-word [dict get $run coarse_step_word] \
                          --coarse-step      [dict get $run coarse_step]
    }
    return $arguments
}

# Runs the model's step command from the project root and returns its
# output. A non-zero exit fails with the model's message.
proc loop::run_model_step {root figures_path run} {
    set command [concat [list python3 -m model.step $figures_path] [loop::model_step_arguments $run]]
    set here [pwd]
    cd $root
    set status [catch {exec {*}$command 2>@1} output]
    cd $here
    if {$status} {
        error "model step run failed: $output"
    }
    return $output
}

# The agreement figure is the model's own (model/agreement.py), so that
# both loop benches and the model's tests judge one definition. Returns its
# figures, which must hold agree_pct.
proc loop::agreement {root transistor_path model_path} {
    set here [pwd]
    cd $root
    set status [catch {exec python3 -m model.agreement $transistor_path $model_path 2>@1} output]
    cd $here
    if {$status} {
        error "agreement failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "agreement figure $name is '$value', not a finite number"
            }
            dict set figures $name $value
        }
    }
    if {![dict exists $figures agree_pct] || [dict get $figures agree_pct] < 0} {
        error "agreement printed no agree_pct: $output"
    }
    return $figures
}

# The run settings that the comparison needs, one "key value" a line in the
# run folder, so that a comparison can be repeated on a finished run.
proc loop::write_model_run {dir run} {
    set text ""
    dict for {key value} $run {
        append text "$key $value\n"
    }
    loop::write_file [file join $dir model_run.txt] $text
}

proc loop::read_model_run {dir} {
    set run [dict create]
    foreach line [split [loop::read_file [file join $dir model_run.txt]] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "model run line '$line' is not a key and a number"
        }
        dict set run {*}$line
    }
    foreach key {start_lag_steps words acquire kp ki fine_preset coarse_preset} {
        if {![dict exists $run $key]} {
            error "model run settings lack $key"
        }
    }
    return $run
}

# Words of a finished run, from its loop_words.txt.
proc loop::read_run_words {dir} {
    set words {}
    foreach line [split [loop::read_file [file join $dir loop_words.txt]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 5} {
            error "run word row '$line' does not hold 5 fields"
        }
        set index [lindex $line 0]
        if {$index != [llength $words]} {
            error "run word $index comes where word [llength $words] belongs"
        }
        lappend words [lindex $line 2]
    }
    if {[llength $words] == 0} {
        error "no words in [file join $dir loop_words.txt]"
    }
    return $words
}

# Runs the model under a run's start and schedule and keeps its inputs,
# output and words in out. Returns the model's words and figures with the
# agreement of the transistor words.
proc loop::compare_words {root out run figures_json transistor} {
    if {[llength $transistor] != [dict get $run words]} {
        error "the run holds [llength $transistor] words, not [dict get $run words]"
    }
    file mkdir $out
    set figures_path [file normalize [file join $out model_figures.json]]
    loop::write_file $figures_path "[string trim $figures_json]\n"
    loop::write_model_run $out $run
    set output [loop::run_model_step $root $figures_path $run]
    set model_path [file normalize [file join $out model_step.txt]]
    loop::write_file $model_path "$output\n"
    set model [loop::read_model_step $output [dict get $run words]]
    set transistor_path [file normalize [file join $out transistor_words.txt]]
    loop::write_file $transistor_path "[join $transistor \n]\n"

    set channel [open [file join $out model_words.txt] w]
    puts $channel "# index  word  fine  coarse"
    set index 0
    foreach word [dict get $model words] fine [dict get $model fine] coarse [dict get $model coarse] {
        puts $channel [format "%5d  %3d  %3d  %2d" $index $word $fine $coarse]
        incr index
    }
    close $channel
    dict set model agreement [loop::agreement $root $transistor_path $model_path]
    return $model
}

# Compares and prints agree_pct with the model's own figures. A model run
# that fails leaves agree_pct unprinted, so its row fails for want of a
# figure while the lock figures stand.
proc loop::print_comparison {root out inputs words} {
    set figures_json [loop::model_figures_json [dict get $inputs figures]]
    if {[catch {loop::compare_words $root $out [dict get $inputs run] $figures_json $words} model]} {
        puts stderr "model comparison failed: $model"
        return 0
    }
    loop::print_model $model
    return 1
}

# The agreement's figures as the model prints them, and the model's own
# under a model_ prefix, so that none takes the name of a transistor figure.
proc loop::print_model {model} {
    dict for {name value} [dict get $model agreement] {
        puts "$name = $value"
    }
    dict for {name value} [dict get $model figures] {
        regsub {^model_} $name {} name
        puts "model_$name = $value"
    }
}

# Repeats the comparison on a finished run folder, which is only read, and
# writes the model's inputs and words to out. A folder without the bench's
# model_run.txt is taken as a phase-step run of the first benches.
proc loop::compare_folder {root dir out khz_per_fine period_s} {
    if {[file exists [file join $dir model_run.txt]]} {
        set run [loop::read_model_run $dir]
        set figures_json [loop::read_file [file join $dir model_figures.json]]
    } else {
        set inputs [loop::phase_folder_inputs $dir $khz_per_fine $period_s]
        set run [dict get $inputs run]
        set figures_json [loop::model_figures_json [dict get $inputs figures]]
    }
    return [loop::compare_words $root $out $run $figures_json [loop::read_run_words $dir]]
}

# -----------------------------------------------------------------------------
# Phase-step model inputs
# -----------------------------------------------------------------------------

# Coarse step typed from the dco bench's typical sign-off run (schematic),
# the mean of its steps at both ends of the coarse range. A phase-step run
# never moves the coarse code, but the model's figures need both neighbours.
set loop::coarse_step_typ_hz 22.4e6

# Block figures and run settings of a phase-step run. Only the preset codes
# are timed (alignment pass). The other points follow from the presets' fine
# gain and the typed coarse step, and the note says so.
proc loop::phase_model_inputs {settings dco_hz trim khz_per_fine start_lag_steps words source} {
    set coarse [dict get $settings preset_coarse]
    set fine   [expr {[dict get $settings preset_fine] - $trim}]
    set gain   [expr {$khz_per_fine * 1e3}]
    set low    [expr {max($fine - 64, 0)}]
    set high   [expr {min($fine + 32, 255)}]
    set points [list \
        [list $coarse $fine $dco_hz] \
        [list $coarse $low  [expr {$dco_hz + ($fine - $low) * $gain}]] \
        [list $coarse $high [expr {$dco_hz - ($high - $fine) * $gain}]] \
        [list [expr {$coarse - 1}] $fine [expr {$dco_hz + $loop::coarse_step_typ_hz}]] \
        [list [expr {$coarse + 1}] $fine [expr {$dco_hz - $loop::coarse_step_typ_hz}]]]
    set note [join [list \
        "Phase-step run. DCO timed at coarse $coarse, fine $fine in the alignment pass;" \
        "the other fine points use the presets' $khz_per_fine kHz a code and the coarse" \
        "neighbours the dco bench's typed mean step. TDC figures typed from the tdc" \
        "bench's typical run at 240 MHz. Noise, pushing and supply terms are zero because" \
        "the step run is noiseless; they are not measured."] " "]
    set run [dict create \
        start_lag_steps $start_lag_steps \
        words           $words \
        acquire         [dict get $settings acquire] \
        kp              [dict get $settings kp] \
        ki              [dict get $settings ki] \
        fine_preset     [dict get $settings preset_fine] \
        coarse_preset   $coarse]
    set figures [dict merge $loop::tdc_figures_typ [dict create \
        corner        typ \
        source        $source \
        note          $note \
        fref_hz       [expr {1.0 / [dict get $settings period_s]}] \
        f_hz          $points \
        locked_coarse $coarse \
        locked_fine   [dict get $settings preset_fine]]]
    return [dict create run $run figures $figures]
}

# Register writes of a logic stimulus table in order, as address and data.
# Runs before the word clock input carried 12 data bits, with the acquire
# word's count in bits 7:0 and the gear selects in 9:8 and 11:10, and these
# words are returned in the present layout (6:0, 8:7, 10:9).
proc loop::stimulus_writes {path} {
    set writes {}
    foreach line [split [loop::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        # Runs before the word clock input carried 12 data bits, later ones 11.
        if {[llength $line] ni {16 17}} {
            error "stimulus row '$line' does not hold a time and 15 or 16 states"
        }
        set bits {}
        foreach state [lrange $line 1 end] {
            if {$state ni {0s 1s}} {
                error "stimulus state '$state' is neither 0s nor 1s"
            }
            lappend bits [string index $state 0]
        }
        scan [join [lrange $bits 1 3] ""] %b address
        scan [join [lrange $bits 4 end] ""] %b data
        if {$address == $loop::address_acquire && [llength $bits] == 16} {
            if {$data & 0x80} {
                error "acquire word $data of a 12-bit run counts beyond 127 updates"
            }
            set data [expr {($data & 0x7f) | ((($data >> 8) & 3) << 7) | ((($data >> 10) & 3) << 9)}]
        }
        if {$address != 0} {
            lappend writes $address $data
        }
    }
    return $writes
}

# Figures printed by a finished bench, from its command log.
proc loop::logged_figures {path} {
    set figures [dict create]
    foreach line [split [loop::read_file $path] \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Model inputs of a finished phase-step run folder, which is only read. The
# start lag is recovered as the alignment computed it: the lag at the preset
# fine code, corrected for the trim, plus the whole DCO periods of the
# release, less the REF shift.
proc loop::phase_folder_inputs {dir khz_per_fine period_s} {
    set logged [loop::logged_figures [file join $dir command.log]]
    if {[file exists [file join $dir lock_logic.txt]]} {
        return [loop::preset_folder_inputs $dir $khz_per_fine $period_s $logged]
    }
    set lock_writes  [loop::stimulus_writes [file join $dir lock_stimulus.txt]]
    set align_writes [loop::stimulus_writes [file join $dir align_stimulus.txt]]
    foreach name {release_periods ref_shift_ps fine_trim words} {
        if {![dict exists $logged $name]} {
            error "[file join $dir command.log] holds no $name"
        }
    }
    set registers [dict create]
    foreach {address data} $lock_writes {
        dict set registers $address $data
    }
    foreach address [list $loop::address_kp $loop::address_ki $loop::address_preset_fine \
                          $loop::address_preset_coarse $loop::address_acquire] {
        if {![dict exists $registers $address]} {
            error "lock_stimulus.txt writes no register $address"
        }
    }
    set preset_fine [dict get [dict create {*}$align_writes] $loop::address_preset_fine]
    set trim [expr {[dict get $registers $loop::address_preset_fine] - $preset_fine}]
    if {$trim != [dict get $logged fine_trim]} {
        error "the stimuli trim the fine preset by $trim, the log by [dict get $logged fine_trim]"
    }

    set t_fine_load [expr {$loop::first_ref_s + 5 * $period_s + $loop::clock_to_q_s}]
    lassign [loop::folder_lag $dir $logged $trim $khz_per_fine $t_fine_load $period_s] dco_hz lag_steps
    set start_lag_steps [format %.2f $lag_steps]

    set settings [dict create \
        preset_coarse [dict get $registers $loop::address_preset_coarse] \
        preset_fine   [dict get $registers $loop::address_preset_fine] \
        kp            [dict get $registers $loop::address_kp] \
        ki            [dict get $registers $loop::address_ki] \
        acquire       [dict get $registers $loop::address_acquire] \
        period_s      $period_s]
    return [loop::phase_model_inputs $settings $dco_hz $trim $khz_per_fine $start_lag_steps \
                [dict get $logged words] schematic]
}

# The tank frequency of a finished run's alignment pass and the lag in steps
# that the run aimed at: the lag at the preset fine code, corrected for the
# trim from t_fine_load on, plus the whole DCO periods of the release, less
# the REF shift.
proc loop::folder_lag {dir logged trim khz_per_fine t_fine_load period_s} {
    set values [string trim [loop::read_file [file join $dir align.txt]]]
    if {[llength $values] != 4} {
        error "align.txt holds '$values'"
    }
    lassign $values t_ref t_div t_first t_last
    set dco_hz     [expr {$loop::tank_periods / ($t_last - $t_first)}]
    set trimmed_hz [expr {$dco_hz - $trim * $khz_per_fine * 1e3}]
    set lag_s [expr {$t_div - $t_ref + ($dco_hz / $trimmed_hz - 1.0) * ($t_div - $t_fine_load)}]
    set target_s [expr {$lag_s + [dict get $logged release_periods] / $trimmed_hz \
                        - [dict get $logged ref_shift_ps] * 1e-12}]
    return [list $dco_hz [expr {$target_s / ($period_s / 323.0)}]]
}

# The logic wrapper's values of one pass of a run started from its presets.
proc loop::read_logic_parameters {path} {
    set values [dict create]
    foreach line [split [loop::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 1]]} {
            error "$path: line '$line' is not a name and a whole number"
        }
        dict set values {*}$line
    }
    foreach name {KpReset KiReset PresetFineReset PresetCoarseReset AcquireUpdatesReset \
                  KpGearReset KiGearReset HoldCycles} {
        if {![dict exists $values $name]} {
            error "$path holds no $name"
        }
    }
    return $values
}

# As loop::phase_folder_inputs, for a run whose logic started from its
# presets: the codes are in the bank from the start, so the trim acts on DIV
# from the alignment pass's divider release on, and the model starts from the
# lag less the zero's offset that the rails set at the first word.
proc loop::preset_folder_inputs {dir khz_per_fine period_s logged} {
    foreach name {release_periods ref_shift_ps fine_trim words} {
        if {![dict exists $logged $name]} {
            error "[file join $dir command.log] holds no $name"
        }
    }
    set lock  [loop::read_logic_parameters [file join $dir lock_logic.txt]]
    set align [loop::read_logic_parameters [file join $dir align_logic.txt]]
    set trim [expr {[dict get $lock PresetFineReset] - [dict get $align PresetFineReset]}]
    if {$trim != [dict get $logged fine_trim]} {
        error "the wrappers trim the fine preset by $trim, the log by [dict get $logged fine_trim]"
    }

    set t_release [expr {$loop::first_ref_s + $loop::release_edge * $period_s}]
    lassign [loop::folder_lag $dir $logged $trim $khz_per_fine $t_release $period_s] dco_hz lag_steps
    set rails [loop::read_start_rails [file join $dir start_rails.txt] $loop::replica_presets_typ]
    set start_lag_steps [format %.2f [expr {$lag_steps - [loop::rail_zero_offset_steps $rails $period_s]}]]

    set acquire [expr {[dict get $lock AcquireUpdatesReset] | ([dict get $lock KpGearReset] << 7) \
                       | ([dict get $lock KiGearReset] << 9)}]
    set settings [dict create \
        preset_coarse [dict get $lock PresetCoarseReset] \
        preset_fine   [dict get $lock PresetFineReset] \
        kp            [dict get $lock KpReset] \
        ki            [dict get $lock KiReset] \
        acquire       $acquire \
        period_s      $period_s]
    return [loop::phase_model_inputs $settings $dco_hz $trim $khz_per_fine $start_lag_steps \
                [dict get $logged words] schematic]
}

# -----------------------------------------------------------------------------
# TDC zero at the first word
# -----------------------------------------------------------------------------

# Delay of the offset chains per mV of their rails at typ, from three runs of
# the whole deck (note on the line supplies at the start). A rail above its
# preset speeds its chain, so a high VREG_F makes DIV read early and a high
# VREG_S makes REF read early.
set loop::fast_chain_s_per_v 5.4e-9
set loop::slow_chain_s_per_v 2.6e-9

# Lines of the lock pass's control that record both rails at the first
# word's REF edge in start_rails.txt.
proc loop::start_rails_control {settings} {
    set half [expr {[dict get $settings vdd] / 2.0}]
    set edge [loop::edge_first_word $settings]
    return [join [list \
        "meas tran rails_ref when v(xtop.ref_core)=$half rise=[expr {$edge + 1}]" \
        "meas tran rails_vreg_s find v(xtop.vreg_s) at=\$&rails_ref" \
        "meas tran rails_vreg_f find v(xtop.vreg_f) at=\$&rails_ref" \
        "echo \"\$&rails_vreg_s \$&rails_vreg_f\" > start_rails.txt"] \n]
}

# Both rails less their presets, in V, from start_rails.txt.
proc loop::read_start_rails {path presets} {
    set values [string trim [loop::read_file $path]]
    if {[llength $values] != 2} {
        error "$path holds '$values', not two rail levels"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value < 0.3 || $value > 1.2} {
            error "$path holds '$values', not two rail levels"
        }
    }
    lassign $values vreg_s vreg_f
    return [list [expr {$vreg_s - [dict get $presets supply_s]}] \
                 [expr {$vreg_f - [dict get $presets supply_f]}]]
}

# Steps by which the rails' excess at the first word moves the TDC's zero
# towards DIV, so that the TDC reads the lag that much short.
proc loop::rail_zero_offset_steps {rails period_s} {
    lassign $rails excess_s excess_f
    set offset_s [expr {$loop::fast_chain_s_per_v * $excess_f - $loop::slow_chain_s_per_v * $excess_s}]
    return [expr {$offset_s / ($period_s / 323.0)}]
}

# -----------------------------------------------------------------------------
# Sign-off bench setup
# -----------------------------------------------------------------------------

# Deck files, device count and compiled logic of a whole transistor loop
# bench, from signoff's environment. Block levels sit above signoff's leaf
# netlists: every block for the lock pass, the clock path and the alignment
# stand-ins for the alignment pass.
proc loop::bench_files {root} {
    global env
    set top [file join $root analog top imatra_top.spice]
    set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $top]
    set alignment_includes $includes
    foreach block $loop::blocks {
        set level [file join $root {*}[dict get $loop::block_levels $block]]
        set analog_level [expr {[lindex [file split $level] end-2] eq "analog"}]
        if {$analog_level} {
            lappend includes $level
        }
        if {$block in $loop::alignment_blocks} {
            if {$analog_level} {
                lappend alignment_includes $level
            }
        } else {
            lappend alignment_includes [file join $root bench loop alignment [file tail $level]]
        }
    }

    # Every cell below the top must be in signoff's netlist, so a missing
    # leaf cell fails here rather than after the alignment pass.
    set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set devices [loop::device_count [concat [lrange $includes 1 end] [list $stdcells]] imatra_top]

    set logic_vvp [file join $root build logic imatra_logic.vvp]
    if {![file exists $logic_vvp]} {
        error "$logic_vvp is missing; make logic builds it"
    }
    return [dict create includes $includes alignment_includes $alignment_includes \
        devices $devices logic_vvp $logic_vvp]
}

# Base settings of a whole transistor loop bench at the typical corner.
proc loop::bench_setup {root} {
    global env
    if {$env(SIGNOFF_CORNER) ne "typ"} {
        error "the presets are those of the typical corner, not $env(SIGNOFF_CORNER)"
    }
    set files [loop::bench_files $root]
    dict with files {}

    set dco $loop::dco_presets_typ
    set replica $loop::replica_presets_typ
    lassign [loop::gains [dict get $dco khz_per_fine]] kp ki
    set vdd $env(SIGNOFF_VDD)
    set settings [dict create \
        includes           $includes \
        alignment_includes $alignment_includes \
        parameters         [dict create vreg_s_preset [dict get $replica supply_s] \
                                        vreg_f_preset [dict get $replica supply_f]] \
        vdd                $vdd \
        period_s           [expr {1.0 / ($env(SIGNOFF_FREF_MHZ) * 1e6)}] \
        preset_state       $loop::divider_preset_state \
        kp                 $kp \
        ki                 $ki \
        acquire            $loop::acquire_schedule \
        preset_fine        [dict get $dco fine] \
        preset_coarse      [dict get $dco coarse] \
        preset_tail        [dict get $dco tail] \
        logic_vvp          $logic_vvp \
        initial            [loop::initial_state 1 1 $vdd] \
        alignment_initial  [loop::initial_state 0 1 $vdd] \
        words_total        [loop::words_total $loop::settling_words] \
        tmax_s             $loop::time_step_s]
    return [dict create settings $settings devices $devices khz_per_fine [dict get $dco khz_per_fine]]
}

# Figures that both loop benches print after their own.
proc loop::print_run_figures {result wall_s devices} {
    set alignment [dict get $result alignment]
    set lock      [dict get $result lock]
    set simulated_ns [expr {[dict get $lock simulated_s] * 1e9}]
    puts [format "wall_s = %.0f" $wall_s]
    puts [format "align_wall_s = %.0f" [dict get $alignment wall_s]]
    puts [format "lock_wall_s = %.0f" [dict get $lock wall_s]]
    puts [format "lock_simulated_ns = %.1f" $simulated_ns]
    puts [format "s_per_ns = %.2f" [expr {[dict get $lock wall_s] / $simulated_ns}]]
    puts [format "align_lag_ps = %.2f" [expr {[dict get $alignment lag_s] * 1e12}]]
    puts [format "dco_preset_ghz = %.5f" [expr {1e-9 / [dict get $alignment dco_period_s]}]]
    puts "fine_trim = [dict get $alignment trim]"
    puts "release_periods = [dict get $alignment release_periods]"
    puts [format "ref_shift_ps = %.2f" [expr {[dict get $alignment ref_shift_s] * 1e12}]]
    dict for {kind count} $devices {
        puts "devices_$kind = $count"
    }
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
