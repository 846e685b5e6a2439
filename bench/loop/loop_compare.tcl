# =============================================================================
# loop_compare.tcl      Model against the transistor run
# =============================================================================

namespace eval loop {}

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
    if {[dict exists $run fine_step_word]} {
        lappend arguments --fine-step-word [dict get $run fine_step_word] \
                          --fine-step      [dict get $run fine_step]
    }
    return $arguments
}

# The model starts from the transistor run's first word, in the middle of
# its bin, and from its first codes, in place of the lag and presets that
# the run aimed at.
proc loop::model_start_arguments {arguments run} {
    set start [dict create \
        --start-lag-steps [list --first-word    [dict get $run first_word]] \
        --fine-preset     [list --fine-preset   [dict get $run first_fine]] \
        --coarse-preset   [list --coarse-preset [dict get $run first_coarse]]]
    set result {}
    foreach {option value} $arguments {
        if {[dict exists $start $option]} {
            lappend result {*}[dict get $start $option]
            dict unset start $option
        } else {
            lappend result $option $value
        }
    }
    if {[dict size $start] > 0} {
        error "the model's step arguments lack [join [dict keys $start] {, }]"
    }
    return $result
}

# Runs the model's step command from the project root and returns its
# output. A non-zero exit fails with the model's message.
proc loop::run_model_step {root figures_path run} {
    set arguments [loop::model_start_arguments [loop::model_step_arguments $run] $run]
    set command [concat [list python3 -m model.step $figures_path] $arguments]
    set here [pwd]
    cd $root
    set status [catch {exec {*}$command 2>@1} output]
    cd $here
    if {$status} {
        error "model step run failed: $output"
    }
    return $output
}

# The agreement figure is the model's own (model.agreement), so that both
# loop benches and the model's tests judge one definition. It reads the
# run's word and code records and the model's step output. Returns its
# figures, which must hold agree_pct.
proc loop::agreement {root words_path codes_path model_path} {
    set here [pwd]
    cd $root
    set status [catch {exec python3 -m model.agreement $words_path $codes_path $model_path 2>@1} output]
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

# Fine and coarse code of a finished run's first sample, from its
# loop_codes.txt.
proc loop::read_first_codes {dir} {
    foreach line [split [loop::read_file [file join $dir loop_codes.txt]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lassign $line - fine coarse
        if {[llength $line] != 3 || ![string is integer -strict $fine] || ![string is integer -strict $coarse]} {
            error "run code row '$line' is not a time, a fine and a coarse code"
        }
        return [list $fine $coarse]
    }
    error "no codes in [file join $dir loop_codes.txt]"
}

# The run settings with the first word and codes of the run's records. A
# folder compared before must hold the same ones.
proc loop::run_start {run dir} {
    set words [loop::read_run_words $dir]
    if {[llength $words] != [dict get $run words]} {
        error "the run holds [llength $words] words, not [dict get $run words]"
    }
    lassign [loop::read_first_codes $dir] fine coarse
    set start [dict create first_word [lindex $words 0] first_fine $fine first_coarse $coarse]
    dict for {key value} $start {
        if {[dict exists $run $key] && [dict get $run $key] != $value} {
            error "the run settings hold $key [dict get $run $key], the records $value"
        }
    }
    return [dict merge $run $start]
}

# Runs the model from the first word and codes of the run records in dir,
# under the run's schedule, and keeps its inputs, output and words in out
# with a copy of the records. Returns the model's words and figures with the
# agreement.
proc loop::compare_words {root out run figures_json dir} {
    set run [loop::run_start $run $dir]
    file mkdir $out
    foreach name {loop_words.txt loop_codes.txt} {
        if {[file normalize [file join $dir $name]] ne [file normalize [file join $out $name]]} {
            file copy -force [file join $dir $name] [file join $out $name]
        }
    }
    set figures_path [file normalize [file join $out model_figures.json]]
    loop::write_file $figures_path "[string trim $figures_json]\n"
    loop::write_model_run $out $run
    set output [loop::run_model_step $root $figures_path $run]
    set model_path [file normalize [file join $out model_step.txt]]
    loop::write_file $model_path "$output\n"
    set model [loop::read_model_step $output [dict get $run words]]

    set channel [open [file join $out model_words.txt] w]
    puts $channel "# index  word  fine  coarse"
    set index 0
    foreach word [dict get $model words] fine [dict get $model fine] coarse [dict get $model coarse] {
        puts $channel [format "%5d  %3d  %3d  %2d" $index $word $fine $coarse]
        incr index
    }
    close $channel
    dict set model agreement [loop::agreement $root [file normalize [file join $out loop_words.txt]] \
                                  [file normalize [file join $out loop_codes.txt]] $model_path]
    return $model
}

# Compares the run whose records are in out and prints agree_pct with the
# model's own figures. A model run that fails leaves agree_pct unprinted, so
# its row fails for want of a figure while the lock figures stand.
proc loop::print_comparison {root out inputs words} {
    set figures_json [loop::model_figures_json [dict get $inputs figures]]
    set status [catch {
        set recorded [loop::read_run_words $out]
        if {[llength $recorded] != [llength $words]} {
            error "$out records [llength $recorded] words, the run [llength $words]"
        }
        foreach a $recorded b $words {
            if {$a != $b} {
                error "the words recorded in $out are not the run's"
            }
        }
        loop::compare_words $root $out [dict get $inputs run] $figures_json $out
    } model]
    if {$status} {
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
    return [loop::compare_words $root $out $run $figures_json $dir]
}

# -----------------------------------------------------------------------------
# Phase-step model inputs
# -----------------------------------------------------------------------------

# Coarse step typed from the dco bench's typical sign-off run (schematic),
# the mean of its steps at both ends of the coarse range. A phase-step run
# never moves the coarse code, but the model's figures need both neighbours.
set loop::coarse_step_typ_hz 22.4e6

# The replica presets of the typical runs before the replica pass, against
# which their start rails were read.
set loop::replica_presets_before [dict create vctrl_s 0.8704 vctrl_f 0.8956 ring_s 0.6894 ring_f 0.7125 \
                                              supply_s 0.6873 supply_f 0.7103]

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
    set rails [loop::read_start_rails [file join $dir start_rails.txt] $loop::replica_presets_before]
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
