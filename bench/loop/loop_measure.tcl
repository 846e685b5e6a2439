# =============================================================================
# loop_measure.tcl      Loop figures, start rails and bench setup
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

# A word w spans lags of (|w| - 1)/2 to (|w| + 1)/2 steps. An error held
# within the window takes the top of its bin, and a start error the bottom,
# so that neither row is met by a lag the word does not prove.
proc loop::error_lsb {word} {
    return [expr {(abs($word) + 1) / 2.0}]
}

proc loop::start_error_lsb {word} {
    return [expr {(abs($word) - 1) / 2.0}]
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
        start_error_lsb [loop::start_error_lsb [lindex $words 0]] \
        error_lsb       [loop::error_lsb $largest] \
        settle_words    $settle]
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

# Lines of the lock pass's control that record both rails at the REF edges
# of the first and the last word in run_rails.txt.
proc loop::run_rails_control {settings} {
    set half  [expr {[dict get $settings vdd] / 2.0}]
    set first [loop::edge_first_word $settings]
    set last  [expr {$first + [dict get $settings words_total] - 1}]
    set lines {}
    set row {}
    foreach {name edge} [list first $first last $last] {
        lappend lines "meas tran rails_$name when v(xtop.ref_core)=$half rise=[expr {$edge + 1}]"
        foreach rail {vreg_s vreg_f} {
            lappend lines "meas tran ${rail}_$name find v(xtop.$rail) at=\$&rails_$name"
            lappend row "\$&${rail}_$name"
        }
    }
    lappend lines "echo \"[join $row { }]\" > run_rails.txt"
    return [join $lines \n]
}

# Both rails at the first and the last word, in V, and their drift.
proc loop::read_run_rails {path} {
    set values [string trim [loop::read_file $path]]
    if {[llength $values] != 4} {
        error "$path holds '$values', not two rail levels at two edges"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value < 0.3 || $value > 1.2} {
            error "$path holds '$values', not two rail levels at two edges"
        }
    }
    lassign $values s_first f_first s_last f_last
    return [dict create vreg_s_first $s_first vreg_f_first $f_first vreg_s_last $s_last vreg_f_last $f_last \
                        vreg_s_drift [expr {$s_last - $s_first}] vreg_f_drift [expr {$f_last - $f_first}]]
}

proc loop::print_run_rails {rails} {
    foreach name {vreg_s_first vreg_f_first vreg_s_last vreg_f_last} {
        puts [format "%s_v = %.5f" $name [dict get $rails $name]]
    }
    foreach name {vreg_s_drift vreg_f_drift} {
        puts [format "%s_mv = %.3f" $name [expr {1e3 * [dict get $rails $name]}]]
    }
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

# Base settings of a whole transistor loop bench at signoff's corner and
# REF. The coarse and fine presets and the fine gain come from the bench's
# own band search and fine fit in its run folder, the tail code from the dco
# bench, and the replica pass starts from the guess at that REF.
proc loop::bench_setup {root} {
    global env
    set corner $env(SIGNOFF_CORNER)
    set dir    $env(SIGNOFF_DIR)
    if {![dict exists $loop::dco_presets $corner]} {
        error "no DCO tail code for the corner '$corner'"
    }
    set files [loop::bench_files $root]
    dict with files {}

    set vdd       $env(SIGNOFF_VDD)
    set fref_mhz  $env(SIGNOFF_FREF_MHZ)
    set period_s  [expr {1.0 / ($fref_mhz * 1e6)}]
    set tail      [dict get $loop::dco_presets $corner tail]
    set replica   [loop::replica_guess $corner $fref_mhz]
    set rails     [dict create vreg_s_preset [format %.5f [dict get $replica supply_s]] \
                               vreg_f_preset [format %.5f [dict get $replica supply_f]]]

    loop::write_spiceinit $dir
    set tuning_settings [dict create \
        includes   $alignment_includes \
        options    $loop::options \
        parameters $rails \
        vdd        $vdd \
        tail       $tail \
        initial    [dict create xtop.tankp [expr {$vdd + 0.02}] xtop.tankn [expr {$vdd - 0.02}] \
                                xtop.vreg_s [dict get $replica supply_s] xtop.vreg_f [dict get $replica supply_f]] \
        tmax_s     $loop::time_step_s \
        waves      0]
    set tuning [loop::tuning_presets $dir $tuning_settings [expr {32.0 / $period_s}] 0]
    loop::write_tuning_table [file join $dir tuning_table.txt] [dict get $tuning points]
    set fit [dict get $tuning fit]
    set khz_per_fine [dict get $fit khz_per_fine]
    puts stderr [format "tuning: coarse %d, fine %d, %.1f kHz a code, %d codes timed in %.0f s" \
        [dict get $fit coarse] [dict get $fit preset_fine] $khz_per_fine \
        [llength [dict get $tuning points]] [dict get $tuning wall_s]]

    lassign [loop::gains $khz_per_fine] kp ki
    set base [lrange $includes 0 2]
    set settings [dict create \
        includes           $includes \
        alignment_includes $alignment_includes \
        replica_includes   [loop::replica_includes $root $base] \
        parameters         $rails \
        vdd                $vdd \
        period_s           $period_s \
        preset_state       $loop::divider_preset_state \
        kp                 $kp \
        ki                 $ki \
        acquire            $loop::acquire_schedule \
        preset_fine        [dict get $fit preset_fine] \
        preset_coarse      [dict get $fit coarse] \
        preset_tail        $tail \
        logic_vvp          $logic_vvp \
        initial            [loop::initial_state 0 1 $vdd $replica] \
        alignment_initial  [loop::initial_state 0 1 $vdd $replica] \
        replica_initial    [loop::initial_state 1 0 $vdd $replica] \
        hold_cycles        $loop::preset_hold_cycles \
        words_total        [loop::words_total $loop::settling_words] \
        tmax_s             $loop::time_step_s \
        tuning_settings    $tuning_settings]
    return [dict create settings $settings devices $devices khz_per_fine $khz_per_fine tuning $tuning]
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
    puts [format "dco_preset_ghz = %.5f" [expr {1e-9 / [dict get $alignment dco_period_s]}]]
    puts "fine_trim = [dict get $alignment trim]"
    puts [format "ref_delay_ns = %.4f" [expr {[dict get $alignment ref_delay_s] * 1e9}]]
    puts "word_div_rise = [dict get $alignment word_div_rise]"
    loop::print_replica_pass [dict get $result replica]
    dict for {kind count} $devices {
        puts "devices_$kind = $count"
    }
}
