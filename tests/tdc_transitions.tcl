# =============================================================================
# tdc_transitions.tcl      Checks of the TDC transition procedures
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench tdc transitions.tcl]

set failures 0
set checks 0

proc read_case {name} {
    set handle [open [file join $::here cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc expect_near {what got want {tolerance 1e-6}} {
    incr ::checks
    if {abs($got - $want) > $tolerance} {
        puts "FAIL $what: got $got, want $want"
        incr ::failures
    }
}

proc expect_error {what script pattern} {
    incr ::checks
    if {![catch {uplevel 1 $script} message]} {
        puts "FAIL $what: no error"
        incr ::failures
    } elseif {![string match $pattern $message]} {
        puts "FAIL $what: error \"$message\" does not match \"$pattern\""
        incr ::failures
    }
}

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

puts "tdc_transitions: $checks checks, $failures failed"
exit [expr {$failures > 0}]
