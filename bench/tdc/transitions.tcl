# =============================================================================
# transitions.tcl      TDC transitions from a swept conversion record
# =============================================================================

namespace eval transitions {
    namespace export parse_record locate figures bubbles
}

# -----------------------------------------------------------------------------
# Record parsing
# -----------------------------------------------------------------------------

# One conversion a line: the divider lag in ps, then q0..q14 as 0 and 1.
proc transitions::parse_record {text {bits 15}} {
    set record {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            error "line $number: expected a delay and a word, got \"$line\""
        }
        lassign $line delay word
        if {![string is double -strict $delay]} {
            error "line $number: delay \"$delay\" is not a number"
        }
        if {[string length $word] != $bits || ![regexp {^[01]+$} $word]} {
            error "line $number: word \"$word\" is not $bits bits of 0 and 1"
        }
        lappend record [list $delay $word]
    }
    if {[llength $record] == 0} {
        error "the record holds no conversion"
    }
    return $record
}

# Words that are not a thermometer code (a 0 below a 1) are counted; the
# window figures use q0 and q14 alone and do not need the others in order.
proc transitions::bubbles {record} {
    set count 0
    foreach entry $record {
        if {![regexp {^1*0*$} [lindex $entry 1]]} {
            incr count
        }
    }
    return $count
}

# -----------------------------------------------------------------------------
# Transition of one bit
# -----------------------------------------------------------------------------

# The bit must read 0 below some delay and 1 above it; the transition is the
# midpoint between the last 0 and the first 1.
proc transitions::locate {record bit} {
    set sorted [lsort -real -index 0 $record]
    set last_zero {}
    set first_one {}
    foreach entry $sorted {
        lassign $entry delay word
        if {[string index $word $bit] eq "1"} {
            if {$first_one eq ""} {
                set first_one $delay
            }
        } else {
            if {$first_one ne ""} {
                error "q$bit reads 0 at $delay ps after reading 1 at $first_one ps"
            }
            set last_zero $delay
        }
    }
    if {$last_zero eq "" || $first_one eq ""} {
        error "q$bit does not change across the record"
    }
    return [expr {($last_zero + $first_one) / 2.0}]
}

# -----------------------------------------------------------------------------
# Window figures
# -----------------------------------------------------------------------------

# First and last transitions give the mean step, the range and the reach.
proc transitions::figures {record tref_ps {bits 15}} {
    set first [locate $record 0]
    set last [locate $record [expr {$bits - 1}]]
    if {$last <= $first} {
        error "last transition at $last ps does not lie after the first at $first ps"
    }
    set step [expr {($last - $first) / ($bits - 1)}]
    set ideal [expr {$tref_ps / 323.0}]
    return [dict create \
        first_ps       $first \
        last_ps        $last \
        step_ps        $step \
        step_error_pct [expr {100.0 * ($step / $ideal - 1.0)}] \
        range_ps       [expr {$last - $first + $step}] \
        low_ps         [expr {$first - $step / 2.0}] \
        high_ps        [expr {$last + $step / 2.0}]]
}
