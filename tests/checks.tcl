# =============================================================================
# checks.tcl      Counting checks for the Tcl tests of the bench procedures
# =============================================================================
#
# Sourced by a test after it has set here to its own folder. Each check
# counts itself, prints FAIL with what it got, and finish prints the count
# and exits 1 if any failed.

set failures 0
set checks 0

proc read_case {name} {
    set handle [open [file join $::here cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# A number within the tolerance of the wanted one, by default the test's
# own tolerance. Anything that is not a number fails.
set tolerance 1e-6

proc expect_near {what got want {tolerance ""}} {
    if {$tolerance eq ""} {
        set tolerance $::tolerance
    }
    incr ::checks
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        puts "FAIL $what: got $got, want $want"
        incr ::failures
    }
}

# A script that must raise an error whose message matches the pattern.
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

proc finish {name} {
    puts "$name: $::checks checks, $::failures failed"
    exit [expr {$::failures > 0}]
}
