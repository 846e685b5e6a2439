# =============================================================================
# tdc_transitions.tcl      Checks of the TDC transition procedures
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench tdc transitions.tcl]

source [file join $here checks.tcl]

# -----------------------------------------------------------------------------
# Known sweep
# -----------------------------------------------------------------------------

# q0 turns on between -91 and -90 ps, q14 between 90 and 91 ps, at 240 MHz.
set tref_ps [expr {1e6 / 240.0}]
set record [transitions::parse_record [read_case tdc_sweep_clean.txt]]
set figures [transitions::figures $record $tref_ps]
set step [expr {181.0 / 14.0}]
expect_near "first transition" [dict get $figures first_ps] -90.5
expect_near "last transition"  [dict get $figures last_ps] 90.5
expect_near "mean step"        [dict get $figures step_ps] $step
expect_near "step error"       [dict get $figures step_error_pct] [expr {100.0 * ($step * 323.0 / $tref_ps - 1.0)}]
expect_near "range"            [dict get $figures range_ps] [expr {181.0 + $step}]
expect_near "low reach"        [dict get $figures low_ps] [expr {-90.5 - $step / 2.0}]
expect_near "high reach"       [dict get $figures high_ps] [expr {90.5 + $step / 2.0}]

# The same conversions in reverse order give the same figures.
set reversed [transitions::figures [lreverse $record] $tref_ps]
expect_near "reversed first" [dict get $reversed first_ps] -90.5
expect_near "reversed last"  [dict get $reversed last_ps] 90.5

# At 244 MHz the ideal step is shorter, so the same sweep reads a larger error.
set fast [transitions::figures $record [expr {1e6 / 244.0}]]
expect_near "step error at 244 MHz" [dict get $fast step_error_pct] \
    [expr {100.0 * ($step * 323.0 * 244.0 / 1e6 - 1.0)}]

# A bubble in a middle bit is counted and leaves the window figures alone.
set bubbled [transitions::parse_record [read_case tdc_sweep_bubble.txt]]
incr checks
if {[transitions::bubbles $bubbled] != 1 || [transitions::bubbles $record] != 0} {
    puts "FAIL bubble count: [transitions::bubbles $bubbled] and [transitions::bubbles $record], want 1 and 0"
    incr failures
}
expect_near "first transition with a bubble" [dict get [transitions::figures $bubbled $tref_ps] first_ps] -90.5

# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

expect_error "short word" {transitions::parse_record [read_case tdc_sweep_short_word.txt]} "*not 15 bits*"
expect_error "bad bit"    {transitions::parse_record [read_case tdc_sweep_bad_bit.txt]} "*not 15 bits*"
expect_error "empty"      {transitions::parse_record "# nothing\n"} "*no conversion*"
expect_error "one field"  {transitions::parse_record "-90\n"} "*expected a delay and a word*"

set late [transitions::parse_record [read_case tdc_sweep_late_zero.txt]]
expect_error "zero after one" {transitions::figures $late $tref_ps} "*q0 reads 0 at -85*"

# A lag with its sign swapped turns every column upside down.
set swapped {}
foreach entry $record {
    lappend swapped [list [expr {-[lindex $entry 0]}] [lindex $entry 1]]
}
expect_error "swapped sign" {transitions::figures $swapped $tref_ps} "*reads 0*after reading 1*"

# A window that never reaches q14 has no last transition.
set low_only [lrange [lsort -real -index 0 $record] 0 20]
expect_error "missing window" {transitions::figures $low_only $tref_ps} "*q14 does not change*"

# -----------------------------------------------------------------------------
# Transitions blurred by the replica
# -----------------------------------------------------------------------------

# q0 of a measured record: 1 at -76.969 ps, 0 at -76.000 ps, 1 above. Cuts
# below and above the pair cost one conversion each, so the transition lies
# midway between them, with both conversions on their wrong side.
set blurred {{-78.978 000000000000000} {-77.946 000000000000000} {-76.969 100000000000000}
             {-76.000 000000000000000} {-75.051 100000000000000} {-73.990 100000000000000}}
expect_near "blurred transition" [transitions::locate $blurred 0] [expr {(-77.946 - 76.969 - 76.000 - 75.051) / 4.0}] 1e-9
expect_near "blurred, reversed" [transitions::locate [lreverse $blurred] 0] [expr {(-77.946 - 76.969 - 76.000 - 75.051) / 4.0}] 1e-9
expect_near "blurred disagreement" [transitions::disagreements $blurred {0}] 2
expect_near "clean sweep disagreement" [transitions::disagreements $record {0 7 14}] 0
set wide {{-80 000000000000000} {-79 100000000000000} {-76 000000000000000} {-75 100000000000000}}
expect_error "disagreement wider than the band" {transitions::locate $wide 0} "*q0 reads 0 at -76 ps after reading 1 at -79 ps*"

# -----------------------------------------------------------------------------
# Even and odd split
# -----------------------------------------------------------------------------

# Transitions at -91.5 + 13 k ps with every even one 3 ps late: a step of
# 13 ps and a split of 3/13.
set shifted [transitions::parse_record [read_case tdc_sweep_split.txt]]
set found [transitions::thresholds $shifted {0 6 7 8 9 14}]
expect_near "split transition q6" [dict get $found 6] [expr {-91.5 + 78 + 3}]
expect_near "split transition q7" [dict get $found 7] [expr {-91.5 + 91}]
set fit [transitions::even_odd_split $found]
expect_near "split step"  [dict get $fit step_ps] 13.0 1e-9
expect_near "split shift" [dict get $fit shift_ps] 3.0 1e-9
expect_near "split"       [dict get $fit split_lsb] [expr {3.0 / 13.0}] 1e-9

# The same transitions listed from the last bit to the first.
set backwards [dict create]
foreach bit [lreverse [dict keys $found]] {
    dict set backwards $bit [dict get $found $bit]
}
expect_near "split, reversed order" [dict get [transitions::even_odd_split $backwards] split_lsb] [expr {3.0 / 13.0}] 1e-9

# Odd transitions late instead: the sign turns over.
set late_odd [dict create]
foreach bit {0 1 2 3 4 5} {
    dict set late_odd $bit [expr {10.0 * $bit + ($bit % 2 ? 4.0 : 0.0)}]
}
expect_near "split of late odd bits" [dict get [transitions::even_odd_split $late_odd] split_lsb] -0.4 1e-9

# The window figures of the shifted sweep see no bubble.
incr checks
if {[transitions::bubbles $shifted] != 0} {
    puts "FAIL bubbles in the shifted sweep: [transitions::bubbles $shifted]"
    incr failures
}

expect_error "split without even bits" {transitions::even_odd_split {1 -78.5 3 -52.5 5 -26.5}} "*two even and two odd*"
expect_error "split with a word"       {transitions::even_odd_split {0 -88.5 1 x 2 -62.5 3 -52.5}} "*not a number*"
expect_error "split with a bad bit"    {transitions::even_odd_split {0 -88.5 one -78.5 2 -62.5 3 -52.5}} "*not a bit number*"
expect_error "split falling"           {transitions::even_odd_split {0 40 1 30 2 20 3 10}} "*do not rise*"
expect_error "threshold never reached" {transitions::thresholds $low_only {0 14}} "*q14 does not change*"

# -----------------------------------------------------------------------------
# Transition search
# -----------------------------------------------------------------------------

proc expect_equal {what got want} {
    incr ::checks
    if {$got ne $want} {
        puts "FAIL $what: got \"$got\", want \"$want\""
        incr ::failures
    }
}

# Word of a TDC whose bit k turns on above thresholds k
proc model_word {thresholds delay} {
    set word ""
    foreach threshold $thresholds {
        append word [expr {$delay > $threshold}]
    }
    return $word
}

# Runs the search against the model as the bench does: the word of a delay
# is read two cycles after the delay is chosen, and a cycle with nothing to
# choose converts without being read. Returns the record and the number of
# cycles.
# A spread in ps brackets each transition about its expected place, from
# the nominal step of 12.9 ps (240 MHz) as the benches do.
proc model_search {thresholds bits low high {spacing {}} {settled 0} {shift 0.0} {margin 5} {spread {}} {step 12.9}} {
    set record {}
    set queue {}
    for {set cycles 1} {$cycles < 200} {incr cycles} {
        if {[llength $queue] == 2} {
            set queue [lassign $queue delay]
            if {$delay ne "idle"} {
                set converted [expr {$cycles - 1}]
                if {$converted < $settled} {
                    set moved [lmap threshold $thresholds {expr {$threshold + $shift}}]
                    lappend record [list $delay [model_word $moved $delay] $margin]
                } else {
                    lappend record [list $delay [model_word $thresholds $delay]]
                }
            }
        }
        set pending [lsearch -all -inline -not -exact $queue idle]
        set guide [expr {$spread eq "" ? "" : [list [transitions::expected_places $record $step] $spread]}]
        set next [transitions::next_delay $record $pending $bits $low $high $spacing $guide]
        if {$next ne ""} {
            lappend queue $next
        } elseif {$pending ne ""} {
            lappend queue idle
        } else {
            return [list $record $cycles]
        }
    }
    error "the search did not finish in 200 cycles"
}

# Entries without a margin, as the transition procedures read them
proc settled_only {record} {
    set result {}
    foreach entry $record {
        if {[llength $entry] == 2} {
            lappend result $entry
        }
    }
    return $result
}

# An empty record starts in the middle of the window, and a pending delay
# counts as read.
expect_equal "first delay"        [transitions::next_delay {} {} {0 14} -127 127] 0
expect_equal "second delay"       [transitions::next_delay {} {0} {0 14} -127 127] -64
expect_equal "delay after -64, 0" [transitions::next_delay {} {0 -64} {0 14} -127 127] 64

# The widest gap wins whichever bit comes first: q0 is bracketed over 10 ps,
# q14 over 20 ps.
set brackets {{-100 000000000000000} {-90 100000000000000} {80 111111111111110} {100 111111111111111}}
expect_equal "widest gap, bits in order"    [transitions::next_delay $brackets {} {0 14} -127 127] 90
expect_equal "widest gap, bits reversed"    [transitions::next_delay $brackets {} {14 0} -127 127] 90
expect_equal "widest gap, record reversed"  [transitions::next_delay [lreverse $brackets] {} {0 14} -127 127] 90
expect_equal "pending delay splits the gap" [transitions::next_delay $brackets {90} {0 14} -127 127] -95

# Brackets of 1 ps, and brackets that overlap within the band, are finished.
set finished {{-91 000000000000000} {-90 100000000000000} {-88 000000000000000}
              {90 111111111111110} {91 111111111111111}}
expect_equal "finished search" [transitions::next_delay $finished {} {0 14} -127 127] ""

# Thresholds a little off the whole ps, even bits 2 ps late, and one
# middle bit away from the rest, searched with a window of +-127 ps.
set thresholds {}
for {set bit 0} {$bit < 15} {incr bit} {
    lappend thresholds [expr {-90.3 + 12.9 * $bit + ($bit % 2 ? 0.0 : 2.0) + ($bit == 8 ? 4.0 : 0.0)}]
}
lassign [model_search $thresholds {0 6 7 8 9 14} -127 127] found cycles
incr checks
if {$cycles > 45} {
    puts "FAIL search length: $cycles cycles"
    incr failures
}
foreach bit {0 6 7 8 9 14} {
    expect_near "searched transition q$bit" [transitions::locate $found $bit] [lindex $thresholds $bit] 0.5
}
expect_near "searched record has no disagreement" [transitions::disagreements $found {0 6 7 8 9 14}] 0

# The spacing bounds every bit from each word's other bits. After one word
# with q0 to q6 set at 0 ps, q14 lies between 7 short steps less the slack
# (67 ps) and the window end, and q0 between -115 and -56 ps, so q14's gap
# is the wider one in either order.
set spacing {11 15 10}
set middle {{0 111111100000000}}
expect_equal "spacing, bits in order"  [transitions::next_delay $middle {} {0 14} -127 127 $spacing] 97
expect_equal "spacing, bits reversed"  [transitions::next_delay $middle {} {14 0} -127 127 $spacing] 97
expect_equal "no spacing, same record" [transitions::next_delay $middle {} {0 14} -127 127] -64

# A bound 1 ps from a tested delay gets converted itself.
expect_equal "spacing, bound tested" \
    [transitions::next_delay {{0 111111100000000} {12 111111100000000}} {} {7} -127 127 {13 13 0}] 13

# With the spacing the same thresholds need fewer cycles and give the same
# transitions.
lassign [model_search $thresholds {0 6 7 8 9 14} -127 127 {10.965 14.835 10}] spaced spaced_cycles
incr checks
if {$spaced_cycles >= $cycles} {
    puts "FAIL spaced search length: $spaced_cycles cycles against $cycles"
    incr failures
}
foreach bit {0 6 7 8 9 14} {
    expect_near "spaced transition q$bit" [transitions::locate $spaced $bit] [transitions::locate $found $bit] 0.5
}

# A spacing far from the thresholds (steps of 20 ps against 12.9 ps) still
# finishes, with the transitions where the conversions put them.
set wide {}
for {set bit 0} {$bit < 15} {incr bit} {
    lappend wide [expr {-120.5 + 17.0 * $bit}]
}
lassign [model_search $wide {0 6 7 8 9 14} -127 127 {19 21 1}] wrong_found wrong_cycles
foreach bit {0 6 7 8 9 14} {
    expect_near "wrong spacing, transition q$bit" [transitions::locate $wrong_found $bit] [lindex $wide $bit] 0.5
}

# A conversion with a margin bounds its bit but never ends the bracket: a 1
# at -9 ps within 5 ps leaves q0 between -10 and -4 ps.
set steered {{-10 000000000000000} {-9 100000000000000 5}}
expect_equal "margin steers"          [transitions::next_delay $steered {} {0} -127 127] -7
expect_equal "margin steers, reversed" [transitions::next_delay [lreverse $steered] {} {0} -127 127] -7
expect_equal "no margin, finished"    [transitions::next_delay {{-10 000000000000000} {-9 100000000000000}} {} {0} -127 127] ""
expect_equal "settled again"          [transitions::next_delay [concat $steered {{-9 100000000000000 0}}] {} {0} -127 127] ""

# Thresholds 3 ps later while the controls settle: the settling conversions
# steer, and the transitions come from the settled ones alone.
lassign [model_search $thresholds {0 6 7 8 9 14} -127 127 {10.965 14.835 10} 12 3.0] drifted drifted_cycles
set late [settled_only $drifted]
foreach bit {0 6 7 8 9 14} {
    expect_near "settled transition q$bit" [transitions::locate $late $bit] [lindex $thresholds $bit] 0.5
}
incr checks
if {[llength $late] == [llength $drifted]} {
    puts "FAIL settling search: no conversion was made while settling"
    incr failures
}

# -----------------------------------------------------------------------------
# Search about the expected places
# -----------------------------------------------------------------------------

# With no word read, the transitions are expected a nominal step apart about
# the window's middle. A word with q0 to q6 set at 0 ps puts the line's
# offset between -7 and -6 steps, so q7 is expected half a step above 0.
set step 12.9
set centred [transitions::expected_places {} $step]
expect_near "expected q0, no word"  [lindex $centred 0] [expr {-7 * $step}] 1e-9
expect_near "expected q14, no word" [lindex $centred 14] [expr {7 * $step}] 1e-9
set placed [transitions::expected_places {{0 111111100000000}} $step]
expect_near "expected q7 from one word" [lindex $placed 7] [expr {$step / 2.0}] 1e-9
expect_near "expected q0 from one word" [lindex $placed 0] [expr {-6.5 * $step}] 1e-9

# A bit whose 0 and 1 lie 1 ps apart is expected between them; the bits
# beyond it a nominal step apart, and those between two such bits on the
# line that joins them.
set narrow {{-91 000000000000000} {-90 100000000000000} {30 111111111000000} {31 111111111100000}}
set places [transitions::expected_places $narrow $step]
expect_near "expected q0, narrow"          [lindex $places 0] -90.5 1e-9
expect_near "expected q9, narrow"          [lindex $places 9] 30.5 1e-9
expect_near "expected q3, between narrow"  [lindex $places 3] [expr {-90.5 + 3 * 121.0 / 9.0}] 1e-9
expect_near "expected q12, beyond narrow"  [lindex $places 12] [expr {30.5 + 3 * $step}] 1e-9
expect_near "expected q0, record reversed" [lindex [transitions::expected_places [lreverse $narrow] $step] 0] -90.5 1e-9

# A place outside its bit's own bracket moves inside it: q14 read 1 at 80 ps
# with q9 narrow at 30.5 ps would be expected at 95 ps, so it is put half a
# step below 80 ps.
set outside [concat $narrow {{80 111111111111111} {40 111111111110000}}]
expect_near "expected place kept in its bracket" [lindex [transitions::expected_places $outside $step] 14] \
    [expr {80 - $step / 2.0}] 1e-9

# The first delay goes to the expected place rather than the window's middle.
# A 0 read there with nothing above it puts q0 half a step higher.
set guide [list $centred 0.65]
expect_equal "guided first delay, q0"  [transitions::next_delay {} {} {0} -127 127 {} $guide] -90
set after [list [list -90 000000000000000]]
expect_equal "guided second delay, q0" \
    [transitions::next_delay $after {} {0} -127 127 {} [list [transitions::expected_places $after $step] 0.65]] -84

# About the expected places the same thresholds give the same transitions
# in fewer cycles than halving, with a spread well under a step or of a
# whole step, and while the controls settle.
foreach spread {0.65 12.9} {
    lassign [model_search $thresholds {0 6 7 8 9 14} -127 127 {} 0 0.0 5 $spread] guided guided_cycles
    incr checks
    if {$guided_cycles >= $cycles} {
        puts "FAIL guided search length, spread $spread ps: $guided_cycles cycles against $cycles"
        incr failures
    }
    foreach bit {0 6 7 8 9 14} {
        expect_near "guided transition q$bit, spread $spread ps" [transitions::locate $guided $bit] [lindex $thresholds $bit] 0.5
    }
}
lassign [model_search $thresholds {0 6 7 8 9 14} -127 127 {} 12 3.0 5 0.65] guided_drift guided_drift_cycles
foreach bit {0 6 7 8 9 14} {
    expect_near "guided settled transition q$bit" [transitions::locate [settled_only $guided_drift] $bit] [lindex $thresholds $bit] 0.5
}
incr checks
if {$guided_drift_cycles > $drifted_cycles} {
    puts "FAIL guided settling search: $guided_drift_cycles cycles against $drifted_cycles"
    incr failures
}

# Transitions 25 ps off the nominal line, so that the first places miss,
# are still found.
set far [lmap threshold $thresholds {expr {$threshold + 25.0}}]
lassign [model_search $far {0 7 14} -127 127 {} 0 0.0 5 0.65] far_found far_cycles
foreach bit {0 7 14} {
    expect_near "transition 25 ps off the line, q$bit" [transitions::locate $far_found $bit] [lindex $far $bit] 0.5
}

# Replay of two runs whose search halved the widest bracket: the transitions
# they located are searched again about their expected places, on words
# from a TDC with exactly those transitions. The new search finds every
# transition within 1 ps of the run's and needs fewer conversions. The tdc
# run settled after 13 conversions; its settling words steer as in the run.
proc replay {name bits spacing spread settled} {
    set record [transitions::parse_record [read_case $name]]
    set all [transitions::parse_record [string map {"# settling: " ""} [read_case $name]]]
    set located {}
    for {set bit 0} {$bit < 15} {incr bit} {
        lappend located [expr {[catch {transitions::locate $record $bit} ps] ? [transitions::locate $all $bit] : $ps}]
    }
    lassign [model_search $located $bits -157 157 $spacing $settled 0.0 3 $spread] found cycles
    foreach bit $bits {
        expect_near "$name: q$bit against the halving run" [transitions::locate [settled_only $found] $bit] [lindex $located $bit] 1.0
    }
    incr ::checks
    if {[llength $found] >= [llength $all]} {
        puts "FAIL $name: [llength $found] conversions against the run's [llength $all]"
        incr ::failures
    }
}
replay tdc_dnl_bisection_typ_sample_1.txt {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {11.61 14.19 4} 12.9 0
replay tdc_bisection_typ_240.txt {0 6 7 8 9 14} {} 0.65 13

expect_error "guide of 14 places"   {transitions::next_delay {} {} {0} -127 127 {} [list [lrange $centred 1 end] 0.65]} "*15 expected places*"
expect_error "guide of no spread"   {transitions::next_delay {} {} {0} -127 127 {} [list $centred 0]} "*spread*"
expect_error "guide place a word"   {transitions::next_delay {} {} {0} -127 127 {} [list [lreplace $centred 3 3 x] 0.65]} "*not a number*"
expect_error "places of no step"    {transitions::expected_places {} 0} "*step*"
expect_error "places of short word" {transitions::expected_places {{0 0101}} 12.9} "*not 15 bits*"

# Inputs that must fail
expect_error "search, short word"     {transitions::next_delay {{0 0101}} {} {0} -127 127} "*not 15 bits*"
expect_error "search, fraction"       {transitions::next_delay {{0.5 000000000000000}} {} {0} -127 127} "*whole number*"
expect_error "search, pending word"   {transitions::next_delay {} {x} {0} -127 127} "*pending delay*"
expect_error "search, bit 15"         {transitions::next_delay {} {} {0 15} -127 127} "*not a bit number*"
expect_error "search, window reversed" {transitions::next_delay {} {} {0} 127 -127} "*window*"
expect_error "search, 1 at the early end" {transitions::next_delay {{-127 100000000000000}} {} {0} -127 127} "*q0 reads 1 at -127 ps*"
expect_error "search, 0 at the late end"  {transitions::next_delay {{127 111111111111110}} {} {14} -127 127} "*q14 reads 0 at 127 ps*"
expect_error "spacing of two numbers"    {transitions::next_delay {} {} {0} -127 127 {11 15}} "*not a short step*"
expect_error "spacing not a number"     {transitions::next_delay {} {} {0} -127 127 {11 x 10}} "*not three numbers*"
expect_error "spacing below zero"       {transitions::next_delay {} {} {0} -127 127 {11 15 -1}} "*not three numbers*"
expect_error "margin not a number"      {transitions::next_delay {{0 000000000000000 x}} {} {0} -127 127} "*margin*"
expect_error "margin below zero"        {transitions::next_delay {{0 000000000000000 -1}} {} {0} -127 127} "*margin*"
expect_error "entry of four fields"     {transitions::next_delay {{0 000000000000000 0 1}} {} {0} -127 127} "*not a delay, a word and a margin*"
expect_error "spacing steps swapped"    {transitions::next_delay {} {} {0} -127 127 {15 11 10}} "*short step above*"

# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

# The slow control moves 0.5 mV over four cycles and the fast one 0.3 mV,
# so the slow one sets the change in either order.
set history {{0.8700 0.8900} {0.8702 0.8901} {0.8703 0.8902} {0.8704 0.8903} {0.8705 0.8903}}
expect_near "control change"          [transitions::control_change $history 4] 0.5e-3 1e-9
expect_near "control change, swapped" [transitions::control_change [lmap pair $history {lreverse $pair}] 4] 0.5e-3 1e-9
expect_near "control change, span 2"  [transitions::control_change $history 2] 0.2e-3 1e-9
expect_equal "history too short"      [transitions::control_change [lrange $history 0 3] 4] Inf
expect_error "controls unpaired"      {transitions::control_change {{0.87 0.89} {0.87}} 1} "*do not pair up*"
expect_error "control not a number"   {transitions::control_change {{0.87 0.89} {0.87 x}} 1} "*not a number*"
expect_error "span of none"           {transitions::control_change $history 0} "*span*"

# -----------------------------------------------------------------------------
# Line against ring
# -----------------------------------------------------------------------------

# Fourteen stages of 125 ps against a 17-cell ring of 122.5 ps cells.
set ring_period [expr {34 * 122.5e-12}]
expect_near "line against ring" [transitions::line_ring_pct 1.0e-9 [expr {1.0e-9 + 14 * 125e-12}] 14 $ring_period 17] \
    [expr {100.0 * (125.0 / 122.5 - 1.0)}] 1e-9
expect_near "line against a 19-cell ring" [transitions::line_ring_pct 0 [expr {14 * 109.6e-12}] 14 [expr {38 * 109.6e-12}] 19] 0.0 1e-9
expect_error "line taps swapped" {transitions::line_ring_pct 2.75e-9 1.0e-9 14 $ring_period 17} "*does not follow*"
expect_error "line without period" {transitions::line_ring_pct 1.0e-9 2.75e-9 14 0 17} "*period*"
expect_error "line crossing missing" {transitions::line_ring_pct {} 2.75e-9 14 $ring_period 17} "*not a number*"

finish tdc_transitions
