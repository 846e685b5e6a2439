# =============================================================================
# transitions.tcl      TDC transitions from a swept conversion record
# =============================================================================

namespace eval transitions {
    namespace export parse_record locate disagreements figures bubbles thresholds even_odd_split line_ring_pct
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
# midpoint between the last 0 and the first 1. Conversions within a few ps of
# the transition may disagree with their neighbours, because the replica's
# alternate updates move the lines by about 1 ps from one cycle to the next.
# There the transition is put where the fewest conversions disagree with it.
# A disagreement wider than the band is an error.
proc transitions::locate {record bit {band_ps 2.5}} {
    set last_zero {}
    set first_one {}
    foreach entry $record {
        lassign $entry delay word
        if {[string index $word $bit] eq "1"} {
            if {$first_one eq "" || $delay < $first_one} {
                set first_one $delay
            }
        } elseif {$last_zero eq "" || $delay > $last_zero} {
            set last_zero $delay
        }
    }
    if {$last_zero eq "" || $first_one eq ""} {
        error "q$bit does not change across the record"
    }
    if {$last_zero < $first_one} {
        return [expr {($last_zero + $first_one) / 2.0}]
    }
    if {$last_zero - $first_one > $band_ps} {
        error "q$bit reads 0 at $last_zero ps after reading 1 at $first_one ps"
    }

    # Candidate cuts lie between neighbouring delays near the overlap; each
    # costs the conversions on its wrong side, and the middle of the cheapest
    # ones is taken.
    set delays [lsort -real -unique [lmap entry $record {lindex $entry 0}]]
    set best {}
    set cuts {}
    for {set i 1} {$i < [llength $delays]} {incr i} {
        set cut [expr {([lindex $delays $i-1] + [lindex $delays $i]) / 2.0}]
        if {$cut < $first_one - $band_ps || $cut > $last_zero + $band_ps} {
            continue
        }
        set wrong 0
        foreach entry $record {
            lassign $entry delay word
            if {([string index $word $bit] eq "1") != ($delay > $cut)} {
                incr wrong
            }
        }
        if {$best eq "" || $wrong < $best} {
            set best $wrong
            set cuts [list $cut]
        } elseif {$wrong == $best} {
            lappend cuts $cut
        }
    }
    return [expr {([lindex $cuts 0] + [lindex $cuts end]) / 2.0}]
}

# Conversions that disagree with the located transition of their bit, over
# the listed bits.
proc transitions::disagreements {record bits} {
    set count 0
    foreach bit $bits {
        set cut [locate $record $bit]
        foreach entry $record {
            lassign $entry delay word
            if {([string index $word $bit] eq "1") != ($delay > $cut)} {
                incr count
            }
        }
    }
    return $count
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

# -----------------------------------------------------------------------------
# Even and odd split
# -----------------------------------------------------------------------------

# Transitions of the listed bits, as a dict from bit to ps.
proc transitions::thresholds {record bits} {
    set result [dict create]
    foreach bit $bits {
        dict set result $bit [locate $record $bit]
    }
    return $result
}

# A least-squares fit t = a + b k + c e(k), with e(k) 1 on even bits and 0 on
# odd ones, gives the mean step b and the shift c of the even transitions
# against the line through the odd ones. The split is c in steps.
proc transitions::even_odd_split {thresholds} {
    set even 0
    set odd 0
    dict for {bit ps} $thresholds {
        if {![string is integer -strict $bit] || $bit < 0} {
            error "bit \"$bit\" is not a bit number"
        }
        if {![string is double -strict $ps]} {
            error "transition of q$bit (\"$ps\") is not a number"
        }
        incr [expr {$bit % 2 ? "odd" : "even"}]
    }
    if {$even < 2 || $odd < 2} {
        error "a split needs two even and two odd transitions, got $even and $odd"
    }

    # normal equations of the three-term fit
    set sums [lrepeat 3 [lrepeat 3 0.0]]
    set right [lrepeat 3 0.0]
    dict for {bit ps} $thresholds {
        set row [list 1.0 [expr {double($bit)}] [expr {$bit % 2 ? 0.0 : 1.0}]]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset sums $i $j [expr {[lindex $sums $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset right $i [expr {[lindex $right $i] + [lindex $row $i] * $ps}]
        }
    }
    lassign [solve3 $sums $right] offset step shift
    if {$step <= 0} {
        error "transitions do not rise with the bit number (mean step $step ps)"
    }
    return [dict create step_ps $step shift_ps $shift split_lsb [expr {$shift / $step}]]
}

# Gaussian elimination with partial pivoting on a 3 by 3 system.
proc transitions::solve3 {matrix vector} {
    for {set i 0} {$i < 3} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < 3} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "the transitions do not fix a step and a split"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < 3} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j < 4} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < 3} {incr i} {
        lappend result [expr {[lindex $matrix $i 3] / [lindex $matrix $i $i]}]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Line against ring
# -----------------------------------------------------------------------------

# Mean stage delay of a line from its first and last tap crossings, against
# the ring cell (ring period over twice its cell count), in percent.
proc transitions::line_ring_pct {first_s last_s stages period_s cells} {
    foreach {name value} [list first $first_s last $last_s period $period_s] {
        if {![string is double -strict $value]} {
            error "$name crossing \"$value\" is not a number"
        }
    }
    if {$stages < 1 || $cells < 1 || $period_s <= 0} {
        error "line of $stages stages against a ring of $cells cells and period $period_s s"
    }
    if {$last_s <= $first_s} {
        error "last tap at $last_s s does not follow the first at $first_s s"
    }
    set line [expr {($last_s - $first_s) / $stages}]
    set ring [expr {$period_s / (2.0 * $cells)}]
    return [expr {100.0 * ($line / $ring - 1.0)}]
}
