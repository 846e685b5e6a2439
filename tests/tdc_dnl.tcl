# =============================================================================
# tdc_dnl.tcl      Checks of the TDC DNL arithmetic
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench tdc tdc_dnl.tcl]

source [file join $here checks.tcl]
set tolerance 1e-9

# -----------------------------------------------------------------------------
# Known sweep
# -----------------------------------------------------------------------------

# Transitions from -91 ps to +91 ps, each bracketed by conversions 0.5 ps
# either side. Codes of 13 ps, but 19.5 ps at code 4, 9.1 ps at code 6 and
# 10.4 ps at code 10, so the mean stays 13 ps.
set record [transitions::parse_record [read_case tdc_dnl_sweep.txt]]
set found {}
foreach bit {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
    lappend found [transitions::locate $record $bit]
}
expect_near "first transition" [lindex $found 0] -91.0
expect_near "last transition"  [lindex $found end] 91.0

set result [dnl::codes $found]
set want {0 0 0 0.5 0 -0.3 0 0 0 -0.2 0 0 0 0}
expect_near "mean step" [dict get $result step_ps] 13.0
incr checks
if {[llength [dict get $result dnl]] != 14} {
    puts "FAIL code count: got [llength [dict get $result dnl]], want 14"
    incr failures
}
set code 0
foreach got [dict get $result dnl] expected $want {
    incr code
    expect_near "DNL of code $code" $got $expected
}
lassign [dnl::worst [dict get $result dnl]] worst where
expect_near "worst DNL" $worst 0.5
expect_near "worst code" $where 4

# The same conversions in reverse order give the same transitions.
set reversed [lreverse $record]
expect_near "reversed, code 6" [lindex [dict get [dnl::codes [lmap bit {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} \
    {transitions::locate $reversed $bit}]] dnl] 5] -0.3

# -----------------------------------------------------------------------------
# Other records
# -----------------------------------------------------------------------------

# Evenly spaced transitions have no DNL.
set even [dnl::codes {-10 0 10 20 30}]
expect_near "even step" [dict get $even step_ps] 10.0
expect_near "even worst" [lindex [dnl::worst [dict get $even dnl]] 0] 0.0

# A transition below its neighbour (a missing code) gives a DNL below -1.
# Transitions 0, 12, 8, 30 ps: mean 10 ps, widths 12, -4 and 22 ps.
set crossed [dict get [dnl::codes {0 12 8 30}] dnl]
expect_near "crossed code 1" [lindex $crossed 0] 0.2
expect_near "crossed code 2" [lindex $crossed 1] -1.4
expect_near "crossed code 3" [lindex $crossed 2] 1.2
lassign [dnl::worst $crossed] worst where
expect_near "crossed worst" $worst 1.4
expect_near "crossed worst code" $where 2

# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

expect_error "two transitions"   {dnl::codes {0 10}} "*three transitions or more*"
expect_error "word for a number" {dnl::codes {0 x 20}} "*not a number*"
expect_error "falling ends"      {dnl::codes {30 20 10}} "*does not lie after the first*"
expect_error "flat ends"         {dnl::codes {5 9 5}} "*does not lie after the first*"

finish tdc_dnl
