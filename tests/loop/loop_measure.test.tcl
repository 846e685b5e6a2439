# =============================================================================
# loop_measure.test.tcl      Tests of the loop's word and lock measurement
# =============================================================================

package require tcltest
namespace import ::tcltest::test

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
source [file join $root bench loop loop_measure.tcl]
source [file join $root bench loop loop_compare.tcl]
source [file join $root bench loop loop_freq_run.tcl]

proc read_words {name} {
    set channel [open [file join $::cases $name] r]
    set words {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend words $line
        }
    }
    close $channel
    return $words
}

proc swap {words i j} {
    set first [lindex $words $i]
    lset words $i [lindex $words $j]
    lset words $j $first
    return $words
}

set period_s [expr {1.0 / 240e6}]

# -----------------------------------------------------------------------------
# Lock figures
# -----------------------------------------------------------------------------

test figures-lock {a run that settles: start 7, closing run of +-1 from word 9} -body {
    loop::figures [read_words loop_words_lock.txt]
} -result {words 46 start_error_lsb 3.0 error_lsb 1.0 settle_words 9}

test figures-worst-late {the -5 after the +3 sets the error} -body {
    dict get [loop::figures [read_words loop_words_worst.txt]] error_lsb
} -result 3.0

test figures-worst-early {the -5 before the +3 still sets the error} -body {
    dict get [loop::figures [swap [read_words loop_words_worst.txt] 18 29]] error_lsb
} -result 3.0

test figures-larger-positive {a +7 beats a -5 in either order} -body {
    set words [read_words loop_words_worst.txt]
    lset words 18 7
    set late [dict get [loop::figures $words] error_lsb]
    set early [dict get [loop::figures [swap $words 18 29]] error_lsb]
    list $late $early
} -result {4.0 4.0}

test figures-start-sign {a leading -9 is at least 4 LSB, a leading +3 at least 1 LSB} -body {
    set words [read_words loop_words_worst.txt]
    set negative [dict get [loop::figures $words] start_error_lsb]
    lset words 0 3
    list $negative [dict get [loop::figures $words] start_error_lsb]
} -result {4.0 1.0}

test figures-settle-late {the -5 at word 29 puts settling at word 30} -body {
    dict get [loop::figures [read_words loop_words_worst.txt]] settle_words
} -result 30

test figures-never-settled {a run ending on +3 has not settled} -body {
    set words [read_words loop_words_lock.txt]
    lappend words 3
    dict get [loop::figures $words] settle_words
} -result 47

test figures-window-edge {a +5 just before the window is not counted} -body {
    set words [lrepeat 33 1]
    lset words 0 5
    dict get [loop::figures $words] error_lsb
} -result 1.0

test figures-too-few {31 words cannot fill the window} -body {
    loop::figures [lrepeat 31 1]
} -returnCodes error -match glob -result {31 words are fewer than*}

test figures-even-word {an even word is garbled} -body {
    set words [read_words loop_words_lock.txt]
    lset words 20 2
    loop::figures $words
} -returnCodes error -match glob -result {'2' is not an odd TDC word*}

test figures-text-word {a word that is not a number is garbled} -body {
    set words [read_words loop_words_lock.txt]
    lset words 20 x1
    loop::figures $words
} -returnCodes error -match glob -result {'x1' is not*}

test figures-range {a word beyond 15 is garbled} -body {
    set words [read_words loop_words_lock.txt]
    lset words 20 17
    loop::figures $words
} -returnCodes error -match glob -result {'17' is not*}

# -----------------------------------------------------------------------------
# Samples and words
# -----------------------------------------------------------------------------

test samples-good {three rows decode to words, fine and coarse codes} -body {
    set rows [loop::read_samples [file join $cases loop_samples_good.txt] 1.2 $period_s]
    set result {}
    foreach sample [loop::decode_samples $rows 1.2] {
        lappend result [dict get $sample word] [dict get $sample fine] [dict get $sample coarse]
    }
    set result
} -result {7 140 31 5 139 31 1 138 31}

test samples-midlevel {a bit at half the supply fails} -body {
    set rows [loop::read_samples [file join $cases loop_samples_midlevel.txt] 1.2 $period_s]
    loop::decode_samples $rows 1.2
} -returnCodes error -match glob -result {TDC level 0.6 V is neither*}

test samples-repeat {a repeated row from a failed meas fails} -body {
    loop::read_samples [file join $cases loop_samples_repeat.txt] 1.2 $period_s
} -returnCodes error -match glob -result {*not one REF period apart}

test samples-short {a row with missing fields fails} -body {
    loop::read_samples [file join $cases loop_samples_short.txt] 1.2 $period_s
} -returnCodes error -match glob -result {sample row has 25 fields*}

test samples-missing {a missing file fails} -body {
    loop::read_samples [file join $cases loop_samples_absent.txt] 1.2 $period_s
} -returnCodes error -match glob -result {couldn't open*}

test word-bubble {a bubble is flagged and its ones still count} -body {
    set levels {1.2 1.2 1.2 0 1.2 0 0 0 0 0 0 0 0 0 0}
    list [loop::word_from_levels $levels 1.2] [loop::has_bubble $levels 1.2]
} -result {-7 1}

test word-ends {all low is -15 and all high is +15} -body {
    list [loop::word_from_levels [lrepeat 15 0.01] 1.2] [loop::word_from_levels [lrepeat 15 1.19] 1.2]
} -result {-15 15}

set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
exit [expr {$failed > 0}]
