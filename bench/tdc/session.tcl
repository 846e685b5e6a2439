# =============================================================================
# session.tcl      ngspice runs of the TDC benches: batch, pipe mode, values
# =============================================================================
#
# Sourced by the tdc and tdc_dnl benches after they have set bench_name.
# Each deck and its log go into run_dir under the run's name.

set root [file normalize [file join [file dirname [info script]] .. ..]]

# The run's folder, netlists, REF and supply from signoff, and the figures
# that follow from them.
proc read_environment {} {
    global env run_dir header netlist fref_mhz vdd tref_ps step_ps half_vdd
    foreach key {DIR HEADER NETLIST FREF_MHZ VDD} {
        if {![info exists env(SIGNOFF_$key)]} {
            puts stderr "SIGNOFF_$key is not set"
            exit 2
        }
    }
    set run_dir  $env(SIGNOFF_DIR)
    set header   $env(SIGNOFF_HEADER)
    set netlist  $env(SIGNOFF_NETLIST)
    set fref_mhz $env(SIGNOFF_FREF_MHZ)
    set vdd      $env(SIGNOFF_VDD)
    set tref_ps  [expr {1e6 / $fref_mhz}]
    set step_ps  [expr {$tref_ps / 323.0}]
    set half_vdd [expr {$vdd / 2.0}]
}

# ngspice output that ends a run as failed.
set failure_patterns {{op failed} {could not be simulated} {timestep too small} {Unable to find definition}
    {interrupted due to error} {no circuit loaded} {unknown subckt} {no such vector}}

proc fail {message} {
    puts stderr "$::bench_name: $message"
    exit 1
}

# Output lines of the form name = number
proc parse_values {output} {
    set values [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> key value]
                && [string is double -strict $value]} {
            dict set values [string tolower $key] $value
        }
    }
    return $values
}

proc value {values key what} {
    if {![dict exists $values $key]} {
        fail "$what ($key) was not measured"
    }
    return [dict get $values $key]
}

proc check_output {name output log patterns} {
    foreach pattern $patterns {
        if {[string match -nocase "*$pattern*" $output]} {
            fail "$name: ngspice reports \"$pattern\", see $log"
        }
    }
}

proc write_deck {name text} {
    set deck [file join $::run_dir $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    return $deck
}

proc report_time {name started} {
    puts stderr [format "%s: %s ran %.0f s" $::bench_name $name \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Batch run of a deck with its own .tran. The control block only sets the
# thread count, because ngspice -b runs the block and then the deck's own
# analysis, so a run command in it would simulate the deck twice.
proc simulate {name text} {
    set log [file join $::run_dir $name.log]
    set deck [write_deck $name [regsub {\n\.end\s*$} $text "\n.control\nset num_threads=1\n.endc\n.end"]]
    set started [clock milliseconds]
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    report_time $name $started
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {$status} {
        fail "$name: ngspice stopped ($message), see $log"
    }
    check_output $name $output $log [concat $::failure_patterns {{simulation interrupted}}]
    return [parse_values $output]
}

# Interactive run through ngspice's pipe mode. Every batch of commands ends
# with an echo of a marker line, and the reply is read up to that line.
proc session_open {name text} {
    set deck [write_deck $name $text]
    set log [file join $::run_dir $name.log]
    set channel [open |[list ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line
    return [dict create name $name channel $channel log $log \
        log_channel [open $log w] started [clock milliseconds]]
}

proc session_send {session commands} {
    set marker "$::bench_name bench: ready"
    set channel [dict get $session channel]
    set log_channel [dict get $session log_channel]
    puts $channel [join [concat $commands [list "echo $marker"]] "\n"]
    set output ""
    while {1} {
        if {[gets $channel line] < 0} {
            fail "[dict get $session name]: ngspice ended, see [dict get $session log]"
        }
        puts $log_channel $line
        if {$line eq $marker} {
            break
        }
        append output $line "\n"
    }
    check_output [dict get $session name] $output [dict get $session log] $::failure_patterns
    return $output
}

# Runs the transient on to the given time, where it stops again.
proc session_advance {session first stop_ps} {
    set commands [list "stop when time > [format %.2f $stop_ps]p"]
    lappend commands [expr {$first eq "" ? "resume" : $first}]
    set output [session_send $session $commands]
    if {![regexp {(\d+)\s*: condition met} $output -> number]} {
        fail "[dict get $session name]: the transient ended before [format %.0f $stop_ps] ps, see [dict get $session log]"
    }
    session_send $session [list "delete $number"]
}

proc session_close {session} {
    set channel [dict get $session channel]
    puts $channel "quit"
    while {[gets $channel line] >= 0} {
        puts [dict get $session log_channel] $line
    }
    if {[catch {close $channel} message]} {
        fail "[dict get $session name]: ngspice did not quit cleanly ($message), see [dict get $session log]"
    }
    close [dict get $session log_channel]
    report_time [dict get $session name] [dict get $session started]
}

# The divider is a PWL of the current pulse and the next one, rewritten
# while the current pulse is high. ngspice sets a PWL's next breakpoint when
# it lands on a corner, so the current pulse's corners are written again
# with the same digits and the chain of breakpoints reaches the next rise.
# A moved pulse source loses that chain, and its edges then came up to
# 0.5 ps late.
proc divider_pulse {cycle delay {level "{vdd}"}} {
    global start_ps tref_ps edge_ps high_ps
    set rise [expr {$start_ps + $cycle * $tref_ps + $delay}]
    return [format "%.3fp 0 %.3fp %s %.3fp %s %.3fp 0" $rise [expr {$rise + $edge_ps}] $level \
        [expr {$rise + $edge_ps + $high_ps}] $level [expr {$rise + 2 * $edge_ps + $high_ps}]]
}

# The word of conversion done from the measured levels q<bit>_<done>. A bit
# still resolving when read counts against half the supply, as the logic's
# flip-flop would read it, and adds one to the caller's count of unresolved
# bits.
proc read_word {values done bits unresolved_name} {
    upvar 1 $unresolved_name unresolved
    global vdd half_vdd
    set word ""
    foreach bit $bits {
        set level [value $values q${bit}_$done "q$bit of conversion $done"]
        append word [expr {$level > $half_vdd}]
        if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
            incr unresolved
        }
    }
    return $word
}

# The delay of cycle k + 1 from the words known so far and the delays still
# pending, or "done" when the search has nothing left to choose or wait for.
# While a pending word is on its way and nothing is left to choose, the cycle
# converts at the delay of cycle k (current) and is not read; a searched
# cycle is added to the caller's list. Each transition is bracketed about
# the place where the nominal step and the words so far put it, with the
# given spread (expected_places and next_delay, in the transitions file).
proc choose_delay {known pending bits reach bounds spread_ps current k searched_name} {
    upvar 1 $searched_name searched
    global step_ps
    if {[catch {
            set guide [list [transitions::expected_places $known $step_ps] $spread_ps]
            transitions::next_delay $known $pending $bits [expr {-$reach}] $reach $bounds $guide
        } next]} {
        fail "search: $next"
    }
    if {$next eq "" && $pending eq ""} {
        return done
    }
    if {$next eq ""} {
        return $current
    }
    lappend searched [expr {$k + 1}]
    return $next
}
