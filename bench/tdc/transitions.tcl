# =============================================================================
# transitions.tcl      TDC transitions from a swept conversion record
# =============================================================================

namespace eval transitions {
    namespace export parse_record locate disagreements figures bubbles thresholds even_odd_split line_ring_pct \
        next_delay expected_places control_change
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
# Transition search
# -----------------------------------------------------------------------------

# Next divider delay, in whole ps, for a search that brackets each listed bit
# between its last 0 and its first 1. The record holds the programmed delays
# and words read so far. Pending delays are already on their way to the TDC
# but not yet read, so they split a bracket as if read. The widest gap over
# all bits is halved. The window ends count as tested one ps outside it,
# so a bit is never bracketed by a delay that was not converted.
# An empty result means that every gap is 1 ps or less once the pending
# words are read. Brackets that overlap (a 0 above a 1) are left to locate.
#
# A spacing {short long slack} narrows the search with every other bit of
# each word: two transitions n bits apart lie at least n short less slack
# and at most n long plus slack apart. A record entry may carry a third
# field, a margin in ps, for a conversion made while the replica was still
# settling. Such an entry only bounds its own bits to within the margin and
# never ends a bracket. These bounds only choose where to convert. A bracket
# is finished by conversions without a margin, so a bound that does not hold
# costs conversions and never moves a transition.
#
# A guide {places spread_ps} brackets each bit about its expected place
# (expected_places) instead of halving: the next delay is the median of a
# Cauchy spread about the place, cut to the gap. That converts at the place
# while it lies inside the gap, about twice as far out each time the place
# misses, and halfway across once the gap is narrow against the spread. The
# bit served first is the one whose cut spread has the widest middle half,
# scaled by the share of its bracket's spread in that gap. Like the bounds,
# a guide only chooses where to convert.
proc transitions::next_delay {record pending bits low high {spacing {}} {guide {}} {bits_in_word 15}} {
    if {![string is integer -strict $low] || ![string is integer -strict $high] || $low >= $high} {
        error "window from \"$low\" to \"$high\" ps is not two rising whole numbers"
    }
    foreach delay $pending {
        if {![string is integer -strict $delay]} {
            error "pending delay \"$delay\" is not a whole number of ps"
        }
    }
    foreach entry $record {
        if {[llength $entry] ni {2 3}} {
            error "record entry \"$entry\" is not a delay, a word and a margin"
        }
        lassign $entry delay word margin
        if {$margin ne "" && (![string is double -strict $margin] || $margin < 0)} {
            error "margin \"$margin\" is not a number of 0 or more"
        }
        if {![string is integer -strict $delay]} {
            error "delay \"$delay\" is not a whole number of ps"
        }
        if {[string length $word] != $bits_in_word || ![regexp {^[01]+$} $word]} {
            error "word \"$word\" is not $bits_in_word bits of 0 and 1"
        }
    }
    if {$spacing ne ""} {
        if {[llength $spacing] != 3} {
            error "spacing \"$spacing\" is not a short step, a long step and a slack"
        }
        lassign $spacing short long slack
        foreach value $spacing {
            if {![string is double -strict $value] || $value < 0} {
                error "spacing \"$spacing\" is not three numbers of 0 or more"
            }
        }
        if {$short > $long} {
            error "spacing \"$spacing\" has its short step above its long one"
        }
    }
    if {$guide ne ""} {
        lassign $guide places spread
        if {[llength $guide] != 2 || [llength $places] != $bits_in_word} {
            error "guide \"$guide\" is not $bits_in_word expected places and a spread"
        }
        foreach value [concat $places $spread] {
            if {![string is double -strict $value]} {
                error "guide value \"$value\" is not a number"
            }
        }
        if {$spread <= 0} {
            error "spread \"$spread\" ps is not above 0"
        }
    }

    set widest 0
    set choice {}
    foreach bit $bits {
        if {![string is integer -strict $bit] || $bit < 0 || $bit >= $bits_in_word} {
            error "bit \"$bit\" is not a bit number"
        }
        set last_zero [expr {$low - 1}]
        set first_one [expr {$high + 1}]
        set above -Inf
        set below Inf
        foreach entry $record {
            lassign $entry delay word margin
            if {$margin eq "" || $margin == 0} {
                if {[string index $word $bit]} {
                    set first_one [expr {min($first_one, $delay)}]
                } else {
                    set last_zero [expr {max($last_zero, $delay)}]
                }
            } elseif {[string index $word $bit]} {
                set below [expr {min($below, $delay + $margin)}]
            } else {
                set above [expr {max($above, $delay - $margin)}]
            }
            if {$spacing eq ""} {
                continue
            }
            if {$margin eq ""} {
                set margin 0
            }
            for {set other 0} {$other < $bits_in_word} {incr other} {
                set apart [expr {$bit - $other}]
                if {$apart == 0} {
                    continue
                }
                if {[string index $word $other]} {
                    set reach [expr {$apart > 0 ? $apart * $long : $apart * $short}]
                    set below [expr {min($below, $delay + $reach + $slack + $margin)}]
                } else {
                    set reach [expr {$apart > 0 ? $apart * $short : $apart * $long}]
                    set above [expr {max($above, $delay + $reach - $slack - $margin)}]
                }
            }
        }
        if {$first_one <= $low} {
            error "q$bit reads 1 at $first_one ps, at or before the early end of the window"
        }
        if {$last_zero >= $high} {
            error "q$bit reads 0 at $last_zero ps, at or after the late end of the window"
        }
        if {$first_one - $last_zero <= 1} {
            continue
        }

        # Search inside the bounds where they leave room, else in the bracket
        set lower_end $last_zero
        set upper_end $first_one
        if {$above > -Inf} {
            set lower_end [expr {max($last_zero, int(floor($above)))}]
        }
        if {$below < Inf} {
            set upper_end [expr {min($first_one, int(ceil($below)))}]
        }
        if {$upper_end - $lower_end < 1} {
            set lower_end $last_zero
            set upper_end $first_one
        }
        set points [list $lower_end $upper_end]
        foreach delay $pending {
            if {$delay > $lower_end && $delay < $upper_end} {
                lappend points $delay
            }
        }
        set points [lsort -integer -unique $points]
        if {$guide ne ""} {
            set place [lindex $places $bit]
            set share [expr {[spread_fraction $place $spread $upper_end] - [spread_fraction $place $spread $lower_end]}]
        }

        # A gap of 1 ps whose ends were never converted gets an end tested.
        # With a guide, a gap's width is the middle half of its spread.
        foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
            set gap [expr {$upper - $lower}]
            if {$gap > 1 && $guide ne ""} {
                set from [spread_fraction $place $spread $lower]
                set to   [spread_fraction $place $spread $upper]
                set median [spread_point $place $spread [expr {($from + $to) / 2.0}]]
                set candidate [expr {max($lower + 1, min($upper - 1, round($median)))}]
                set middle_half [expr {[spread_point $place $spread [expr {$from + 0.75 * ($to - $from)}]]
                                     - [spread_point $place $spread [expr {$from + 0.25 * ($to - $from)}]]}]
                set gap [expr {1.0 + max(1.0, $middle_half) * ($to - $from) / max($share, 1e-12)}]
            } elseif {$gap > 1} {
                set candidate [expr {($lower + $upper) >> 1}]
            } elseif {$lower != $last_zero && $lower ni $pending} {
                set candidate $lower
            } elseif {$upper != $first_one && $upper ni $pending} {
                set candidate $upper
            } else {
                continue
            }
            if {$gap > $widest} {
                set widest $gap
                set choice $candidate
            }
        }
    }
    return $choice
}

# Share of a Cauchy spread about a place that lies below x, and its inverse.
proc transitions::spread_fraction {place spread x} {
    return [expr {0.5 + atan(($x - $place) / double($spread)) / acos(-1)}]
}

proc transitions::spread_point {place spread fraction} {
    return [expr {$place + $spread * tan(acos(-1) * ($fraction - 0.5))}]
}

# Expected place of every transition, in ps, from the words read so far and
# the nominal step. Every entry counts here, margin or not, since a place
# only steers. A bit whose own 0 and 1 lie within narrow_ps of each other
# (or cross) is expected between them. Any other bit is expected on the line
# between the nearest such bits on either side, or a nominal step per bit
# from the nearest one, or, before any bit is narrow, on the line of nominal
# slope that fits every bit's bracket (its offset the middle of the offsets
# that all brackets allow). An expected place outside the bit's own bracket
# is moved half a step inside it, or to its middle when it is under two
# steps wide.
proc transitions::expected_places {record step {narrow_ps 4.0} {bits_in_word 15}} {
    if {![string is double -strict $step] || $step <= 0} {
        error "step \"$step\" ps is not above 0"
    }
    set zeros {}
    set ones {}
    for {set bit 0} {$bit < $bits_in_word} {incr bit} {
        set last_zero -Inf
        set first_one Inf
        foreach entry $record {
            lassign $entry delay word
            if {[string length $word] != $bits_in_word || ![regexp {^[01]+$} $word]} {
                error "word \"$word\" is not $bits_in_word bits of 0 and 1"
            }
            if {[string index $word $bit]} {
                set first_one [expr {min($first_one, $delay)}]
            } else {
                set last_zero [expr {max($last_zero, $delay)}]
            }
        }
        lappend zeros $last_zero
        lappend ones $first_one
    }

    # offset of the line of nominal slope
    set lowest -Inf
    set highest Inf
    for {set bit 0} {$bit < $bits_in_word} {incr bit} {
        set lowest  [expr {max($lowest, [lindex $zeros $bit] - $bit * $step)}]
        set highest [expr {min($highest, [lindex $ones $bit] - $bit * $step)}]
    }
    if {$lowest > -Inf && $highest < Inf} {
        set offset [expr {($lowest + $highest) / 2.0}]
    } elseif {$lowest > -Inf} {
        set offset [expr {$lowest + $step / 2.0}]
    } elseif {$highest < Inf} {
        set offset [expr {$highest - $step / 2.0}]
    } else {
        set offset [expr {-($bits_in_word - 1) / 2.0 * $step}]
    }

    set narrow {}
    foreach last_zero $zeros first_one $ones {
        lappend narrow [expr {$first_one - $last_zero <= $narrow_ps ? ($last_zero + $first_one) / 2.0 : ""}]
    }
    set places {}
    for {set bit 0} {$bit < $bits_in_word} {incr bit} {
        set place [lindex $narrow $bit]
        if {$place ne ""} {
            lappend places $place
            continue
        }
        set below {}
        set above {}
        for {set other [expr {$bit - 1}]} {$other >= 0 && $below eq ""} {incr other -1} {
            if {[lindex $narrow $other] ne ""} {
                set below $other
            }
        }
        for {set other [expr {$bit + 1}]} {$other < $bits_in_word && $above eq ""} {incr other} {
            if {[lindex $narrow $other] ne ""} {
                set above $other
            }
        }
        if {$below ne "" && $above ne ""} {
            set low_place [lindex $narrow $below]
            set place [expr {$low_place + ([lindex $narrow $above] - $low_place) * ($bit - $below) / double($above - $below)}]
        } elseif {$below ne ""} {
            set place [expr {[lindex $narrow $below] + ($bit - $below) * $step}]
        } elseif {$above ne ""} {
            set place [expr {[lindex $narrow $above] - ($above - $bit) * $step}]
        } else {
            set place [expr {$offset + $bit * $step}]
        }
        set last_zero [lindex $zeros $bit]
        set first_one [lindex $ones $bit]
        set inside [expr {$first_one - $last_zero < 2.0 * $step ? ($last_zero + $first_one) / 2.0 : ""}]
        if {$place <= $last_zero} {
            set place [expr {$inside ne "" ? $inside : $last_zero + $step / 2.0}]
        } elseif {$place >= $first_one} {
            set place [expr {$inside ne "" ? $inside : $first_one - $step / 2.0}]
        }
        lappend places $place
    }
    return $places
}

# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

# The largest change of any control over the last span cycles. The history
# holds one list of controls a cycle, in volts, oldest first.
proc transitions::control_change {history span} {
    if {![string is integer -strict $span] || $span < 1} {
        error "span \"$span\" is not a whole number of cycles"
    }
    if {[llength $history] <= $span} {
        return Inf
    }
    set now [lindex $history end]
    set then [lindex $history end-$span]
    if {[llength $now] == 0 || [llength $now] != [llength $then]} {
        error "controls \"$now\" and \"$then\" do not pair up"
    }
    set change 0.0
    foreach a $now b $then {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "control \"$a\" or \"$b\" is not a number"
        }
        set change [expr {max($change, abs($a - $b))}]
    }
    return $change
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
