# =============================================================================
# loop_measure.tcl      TDC words and lock figures from loop samples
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
