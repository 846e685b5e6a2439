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

puts "tdc_transitions: $checks checks, $failures failed"
exit [expr {$failures > 0}]
