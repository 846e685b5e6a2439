# =============================================================================
# tdc_dnl.tcl      TDC DNL of one mismatch sample
# =============================================================================

source [file join [file dirname [info script]] transitions.tcl]

namespace eval dnl {}

# -----------------------------------------------------------------------------
# DNL from the transitions
# -----------------------------------------------------------------------------

# Code k lies between the transitions of q(k-1) and qk. Its DNL is its width
# over the mean width of the inner codes, less one. The transitions come as a
# list of ps, q0 first.
proc dnl::codes {transitions} {
    set count [llength $transitions]
    if {$count < 3} {
        error "DNL needs three transitions or more, got $count"
    }
    foreach ps $transitions {
        if {![string is double -strict $ps]} {
            error "transition \"$ps\" is not a number"
        }
    }
    set inner [expr {$count - 1}]
    set mean [expr {([lindex $transitions end] - [lindex $transitions 0]) / double($inner)}]
    if {$mean <= 0} {
        error "last transition at [lindex $transitions end] ps does not lie after the first at [lindex $transitions 0] ps"
    }
    set result {}
    for {set code 1} {$code <= $inner} {incr code} {
        set width [expr {[lindex $transitions $code] - [lindex $transitions $code-1]}]
        lappend result [expr {$width / $mean - 1.0}]
    }
    return [dict create step_ps $mean dnl $result]
}

# Worst |DNL| and the code that has it.
proc dnl::worst {dnl} {
    set worst 0.0
    set where 0
    set code 0
    foreach value $dnl {
        incr code
        if {abs($value) >= $worst} {
            set worst [expr {abs($value)}]
            set where $code
        }
    }
    return [list $worst $where]
}

# The procedures above are sourced by their test; the bench runs only as a script.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

# The word of conversion k is read at the TDC's word clock after the next REF
# rise, as the logic's second rank takes it.
set read_rises 1

set bench_name tdc_dnl
source [file join [file dirname [info script]] session.tcl]
read_environment

set edge_ps    30
set source_ohm 100

# The replica is left out. Every DNL is normalised to the sample's own mean
# step, and the replica would set only that mean, so the lines run from
# fixed rails at the typical corner's locked levels (tdc bench, 240 MHz,
# schematic). Each rail carries the follower's own 200 pF. The 1 ohm feed
# keeps the mean rail within 0.5 mV of its level, where 10 ohm lost 4.6 mV.
set vreg_s_v 0.6874
set vreg_f_v 0.7101
set rail_ohm 1
set rail_pf  200

# One conversion a REF cycle from cycle 1 on. Every transition is bracketed
# to 1 ps inside the nominal reach plus a margin. The margin is wide because
# mismatch samples put transitions up to 134 ps out. Transitions n bits apart
# are taken to lie 0.9 n to 1.1 n nominal steps apart, give or take 4 ps,
# and each is bracketed about the place that the nominal step and the words
# read so far give it, with a spread of one step, since a sample's
# transitions lie up to several steps off that place (note on the TDC search
# about the expected places). Both only steer the search: a sample outside
# them costs more conversions and reads the same transitions.
set start_ps         500
set stop_phase       0.42
set window_margin_ps 60
set spacing          {0.9 1.1 4}
set spread_steps     1.0
set conversion_limit 110
set bits             {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14}
set words            [lmap bit $bits {string cat q $bit}]
set started_ms       [clock milliseconds]

# -----------------------------------------------------------------------------
# Conversions
# -----------------------------------------------------------------------------

# The divider source is rewritten in every cycle (divider_pulse, in the
# session file), as in the tdc bench.
proc deck {} {
    global header netlist root start_ps edge_ps high_ps tref_ps source_ohm words
    global vreg_s_v vreg_f_v rail_ohm rail_pf
    set lines [list "* tdc_dnl bench: TDC conversions on fixed rails" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root analog tdc tdc_core.spice]" \
        "" \
        ".option method=trap klu" \
        "vdd  vdd  0  {vdd}" \
        "" \
        "* line rails" \
        "vrail_s  rail_s  0  $vreg_s_v" \
        "rrail_s  rail_s  vreg_s  $rail_ohm" \
        "crail_s  vreg_s  0  ${rail_pf}p" \
        "vrail_f  rail_f  0  $vreg_f_v" \
        "rrail_f  rail_f  vreg_f  $rail_ohm" \
        "crail_f  vreg_f  0  ${rail_pf}p" \
        "" \
        "* reference and divider through their source impedance" \
        "* Each input drives its TDC buffer and a dummy, as in the tdc bench." \
        "vref  ref_source  0  pulse(0 {vdd} ${start_ps}p ${edge_ps}p ${edge_ps}p ${high_ps}p ${tref_ps}p)" \
        "rref  ref_source  ref_in  $source_ohm" \
        "xref_buffer  ref  ref_in  vdd 0  sg13g2_buf_2" \
        "xref_dummy  ref_unused  ref_in  vdd 0  sg13g2_buf_2" \
        "vdiv  div_source  0  pwl([divider_pulse 0 0] [divider_pulse 1 0])" \
        "rdiv  div_source  div_in  $source_ohm" \
        "xdiv_buffer  div  div_in  vdd 0  sg13g2_buf_2" \
        "xdiv_dummy  div_unused  div_in  vdd 0  sg13g2_buf_2" \
        "" \
        "xtdc  ref div $words word_clk vdd vreg_s vreg_f vdd 0  tdc_core" \
        "" \
        "* next stages: the logic's inputs"]
    foreach net [concat $words word_clk] {
        lappend lines "xload_$net  ${net}_n $net vdd 0  sg13g2_inv_1"
    }
    lappend lines "" ".ic v(vreg_s)=$vreg_s_v v(vreg_f)=$vreg_f_v" "" ".end"
    return [join $lines "\n"]
}

# The transient stops once a cycle, 0.42 of a period after REF, past the word
# clock and while the divider is still high. At the stop
# in cycle k the word of conversion k - read_rises is read and the delay of
# cycle k + 1 is chosen. The conversions not yet read are pending, so the
# search splits its brackets at them. Once nothing is left to choose while
# words are still pending, the cycle converts at its last delay and is not
# read. The lag is measured at the TDC's pins.
proc convert {name} {
    global tref_ps step_ps half_vdd vdd start_ps high_ps edge_ps read_rises
    global stop_phase window_margin_ps spacing spread_steps conversion_limit bits words
    set high_ps [expr {$tref_ps / 2.0 - $edge_ps}]
    set reach [expr {round(7.5 * $step_ps) + $window_margin_ps}]
    lassign $spacing short long slack
    set bounds [list [expr {$short * $step_ps}] [expr {$long * $step_ps}] $slack]
    set end_ps [expr {$start_ps + ($conversion_limit + $read_rises + 4) * $tref_ps}]

    puts stderr "tdc_dnl: words read $read_rises REF rises after their conversion"
    set session [session_open $name [deck]]
    session_send $session [list "set num_threads=1" "save [concat ref div vreg_s vreg_f $words word_clk]"]
    session_advance $session [format "tran 10p %.0fp" $end_ps] [expr {$start_ps + $stop_phase * $tref_ps}]

    set programmed [dict create 0 0]
    set searched {}
    set record {}
    set unresolved 0
    for {set k 0} {1} {incr k} {
        set done [expr {$k - $read_rises}]
        if {$done in $searched} {
            set edge [expr {$start_ps + $done * $tref_ps}]
            set window_start [expr {$edge - 0.4 * $tref_ps}]
            set clock_after [expr {$edge + ($read_rises - 0.5) * $tref_ps}]
            set commands [list [format "meas tran lag_%d trig v(ref) val=%s rise=1 td=%.2fp targ v(div) val=%s rise=1 td=%.2fp" \
                $done $half_vdd $window_start $half_vdd $window_start]]
            foreach bit $bits {
                lappend commands [format "meas tran q%d_%d find v(q%d) when v(word_clk)=%s rise=1 td=%.2fp" \
                    $bit $done $bit $half_vdd $clock_after]
            }
            set values [parse_values [session_send $session $commands]]

            set word [read_word $values $done $bits unresolved]
            set lag [expr {[value $values lag_$done "divider lag of conversion $done"] * 1e12}]
            lappend record [list [dict get $programmed $done] $lag $word]
        }

        # next delay
        set pending {}
        for {set cycle [expr {$done + 1}]} {$cycle <= $k} {incr cycle} {
            if {$cycle in $searched} {
                lappend pending [dict get $programmed $cycle]
            }
        }
        set known [lmap entry $record {list [lindex $entry 0] [lindex $entry 2]}]
        set next [choose_delay $known $pending $bits $reach $bounds [expr {$spread_steps * $step_ps}] \
            [dict get $programmed $k] $k searched]
        if {$next eq "done"} {
            break
        }
        if {[llength $searched] > $conversion_limit} {
            fail "search: more than $conversion_limit conversions"
        }
        dict set programmed [expr {$k + 1}] $next
        set corners [concat [divider_pulse $k [dict get $programmed $k] $vdd] [divider_pulse [expr {$k + 1}] $next $vdd]]
        session_send $session [list "alter @vdiv\[pwl\] = \[ $corners \]"]
        session_advance $session "" [expr {$start_ps + ($k + 1 + $stop_phase) * $tref_ps}]
    }
    if {$unresolved} {
        puts stderr "tdc_dnl: $name: $unresolved bits were still resolving when read"
    }

    # rail levels over the last cycles
    set from [format %.2fp [expr {$start_ps + ($k - 4) * $tref_ps}]]
    set to   [format %.2fp [expr {$start_ps + $k * $tref_ps}]]
    set values [parse_values [session_send $session [list \
        "meas tran vreg_s_avg avg v(vreg_s) from=$from to=$to" \
        "meas tran vreg_f_avg avg v(vreg_f) from=$from to=$to"]]]
    session_close $session
    puts stderr [format "tdc_dnl: %s: %d conversions read in %d cycles, rails at %.4f V and %.4f V" \
        $name [llength $record] [expr {$k + 1}] \
        [value $values vreg_s_avg "slow line rail"] [value $values vreg_f_avg "fast line rail"]]
    return $record
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set conversions [convert convert]

set text ""
foreach entry $conversions {
    lassign $entry programmed lag word
    append text [format "%.3f %s\n" $lag $word]
}
set handle [open [file join $run_dir conversions.txt] w]
puts -nonewline $handle $text
close $handle

if {[catch {transitions::parse_record $text} record]} {
    fail "transitions: $record (record in [file join $run_dir conversions.txt])"
}
set transitions {}
foreach bit $bits {
    if {[catch {transitions::locate $record $bit} ps]} {
        fail "transitions: $ps (record in [file join $run_dir conversions.txt])"
    }
    lappend transitions $ps
}
if {[catch {dnl::codes $transitions} result]} {
    fail "DNL: $result"
}
lassign [dnl::worst [dict get $result dnl]] worst worst_code

set bubbles [transitions::bubbles $record]
if {$bubbles} {
    puts stderr "tdc_dnl: $bubbles of [llength $record] words are not thermometer codes"
}
set blurred [transitions::disagreements $record $bits]
if {$blurred} {
    puts stderr "tdc_dnl: $blurred conversions disagree with their transition, all within the band"
}
puts stderr "tdc_dnl: transitions (ps) [lmap ps $transitions {format %.2f $ps}]"
puts stderr "tdc_dnl: worst code $worst_code"

puts [format "dnl_lsb = %.4f" $worst]
set code 0
foreach value [dict get $result dnl] {
    incr code
    puts [format "dnl_%d = %.4f" $code $value]
}
puts [format "step_ps = %.4f" [dict get $result step_ps]]
puts [format "conversions = %d" [llength $record]]
puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $started_ms) / 1000.0}]]

}
