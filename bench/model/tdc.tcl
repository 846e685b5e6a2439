# =============================================================================
# tdc.tcl      TDC step, split and zero, and the supply current
# =============================================================================

namespace eval tdc {}

set tdc::script         [file join $root bench tdc tdc.tcl]
set tdc::preset_script  [file join $root bench tdc replica_preset.tcl]
set tdc::supply_cycles  8

# Transitions searched
set tdc::middle_bits    {6 7 8 9}
set tdc::zero_bit       7

# The rings lock between 0.24 and 0.46 V below the supply at typ, slow and
# fast, so the coarse preset search leaves out the point 0.05 V below it.
# That ring is the slowest to simulate, and without it the search ran 36 s
# in place of 62 s at fast.
set tdc::coarse_offsets {0.62 0.50 0.40 0.30 0.175}

# -----------------------------------------------------------------------------
# The tdc bench's own procedures
# -----------------------------------------------------------------------------

# The tdc bench's settings and its deck procedures are read from its script,
# which also runs its figures, so only its procedures and the settings above
# the first of them are evaluated. The replica preset search comes from its
# own file where that exists.
proc tdc::load {} {
    set handle [open $tdc::script r]
    set text [read $handle]
    close $handle
    set command ""
    set settings 1
    foreach line [split $text "\n"] {
        append command $line "\n"
        if {![info complete $command]} {
            continue
        }
        set words [string trim $command]
        set command ""
        if {[regexp {^proc\s} $words]} {
            set settings 0
            uplevel #0 $words
        } elseif {$settings && [regexp {^set\s+(\S+)} $words -> name] && $name ni {bench_name started_ms}} {
            uplevel #0 $words
        }
    }
    if {[file exists $tdc::preset_script]} {
        uplevel #0 [list source $tdc::preset_script]
    }
    set ::coarse_offsets $tdc::coarse_offsets
    foreach name {preset convert characterise} {
        if {[info procs ::$name] eq ""} {
            fail "the tdc bench has no procedure $name"
        }
    }
    set ::fine_bits $tdc::middle_bits
}

# The conversion run also saves the supply current and the middle taps, and
# before it quits writes the current and reads the edges for the jitter.
rename session_send tdc::session_send
rename session_close tdc::session_close

proc session_send {session commands} {
    if {[dict get $session name] eq "convert"} {
        set commands [lmap command $commands {
            expr {[string match "save *" $command] ? "$command vdd#branch xtdc.s_t7 xtdc.f_t7" : $command}}]
    }
    return [tdc::session_send $session $commands]
}

proc session_close {session} {
    if {[dict get $session name] eq "convert"} {
        set tdc::edges [tdc::edges $session]
    }
    tdc::session_close $session
}

proc tdc::edges {session} {
    global run_dir tref_ps half_vdd
    set values [parse_values [tdc::session_send $session [list \
        "let t_now = time\[length(time) - 1\]" \
        "print t_now"]]]
    set now [value $values t_now "time of the last stop"]
    set from [format %.4e [expr {$now - 3 * $tref_ps * 1e-12}]]
    set to [format %.4e $now]
    set values [parse_values [tdc::session_send $session [list \
        "meas tran slow_rail avg v(vreg_s) from=$from to=$to" \
        "meas tran fast_rail avg v(vreg_f) from=$from to=$to"]]]
    set slow [value $values slow_rail "slow line rail"]
    set fast [value $values fast_rail "fast line rail"]
    set wave [file join $run_dir supply_current.txt]
    set values [parse_values [tdc::session_send $session [list \
        "wrdata $wave vdd#branch"]]]
    return [dict create now $now slow_rail $slow fast_rail $fast wave $wave \
        slow_slew [edge_slew $session xtdc.s_t7 $slow $from tdc::session_send] \
        fast_slew [edge_slew $session xtdc.f_t7 $fast $from tdc::session_send]]
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# The search brackets the middle transitions alone. Their four-point fit
# gives the split, q7 gives the zero, and the step comes from the line taps
# of the last conversion. In one run, the step from the taps sat 0.7 % below
# the one from the q0 and q14 transitions at every corner. The shorter search
# reads the taps 6 to 12 cycles earlier, while the line rails still settle,
# and that takes another 0.5 to 0.9 % off. The supply current's components
# at REF and REF/2 are taken over whole REF periods ending at the last REF
# edge before the run stopped.
proc tdc::figures {} {
    global run_dir tref_ps start_ps
    lassign [convert convert [preset]] conversions values

    set text ""
    foreach entry $conversions {
        lassign $entry programmed lag word margin
        set line [format "%.3f %s" $lag $word]
        append text [expr {$margin > 0 ? "# settling: $line" : $line}] "\n"
    }
    set handle [open [file join $run_dir conversions.txt] w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {
        set record [transitions::parse_record $text]
        set thresholds [transitions::thresholds $record $tdc::middle_bits]
        set split [transitions::even_odd_split $thresholds]
        set zero [dict get $thresholds $tdc::zero_bit]
    } message]} {
        fail "transitions: $message (record in [file join $run_dir conversions.txt])"
    }
    if {[catch {measure::line_step $values} step]} {
        fail "line step: $step (see [file join $run_dir convert.log])"
    }

    set tref [expr {$tref_ps * 1e-12}]
    set start [expr {$start_ps * 1e-12}]
    set last_edge [expr {$start + floor(([dict get $tdc::edges now] - $start) / $tref) * $tref}]
    set first_edge [expr {$last_edge - $tdc::supply_cycles * $tref}]
    lassign [measure::read_columns [dict get $tdc::edges wave]] times current
    set ref_current [measure::fourier_amplitude $times $current [expr {1.0 / $tref}] $first_edge $last_edge]
    set half_current [measure::fourier_amplitude $times $current [expr {0.5 / $tref}] $first_edge $last_edge]

    return [dict create \
        step_s      $step \
        split_lsb   [dict get $split split_lsb] \
        zero_s      [expr {$zero * 1e-12}] \
        ref_a       $ref_current \
        half_ref_a  $half_current \
        vctrl_s     [value $values vctrl_s_avg "slow control"] \
        vctrl_f     [value $values vctrl_f_avg "fast control"] \
        conversions [llength $conversions] \
        edges       $tdc::edges]
}
