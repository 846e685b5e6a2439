# =============================================================================
# tdc.tcl      Replica lock, then TDC transitions found to 1 ps
# =============================================================================

source [file join [file dirname [info script]] transitions.tcl]

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

set bench_name tdc
source [file join [file dirname [info script]] session.tcl]
read_environment
source [file join [file dirname [info script]] replica_preset.tcl]

set vctrl_max  [expr {$vdd - 0.15}]
set edge_ps    30
set source_ohm 100

# Closed loop: two cycles from the preset, then one conversion a cycle.
# Locked rings lead REF by about 0.5 ns (pump charge injection), so REF starts
# that far behind the rings' open-loop edges.
set settle_cycles   2
set lead_ps         500
set words           {q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14}

# The controls leave the preset by about 1.3 mV over the first 15 cycles, and
# 0.3 mV moves the end transitions by about 1 ps. Conversions count once both
# controls have moved less than 0.2 mV over four cycles (same pump phase).
# Earlier ones only steer the search, as if off by up to 3 ps.
set settle_span        4
set settle_v           0.2e-3
set settling_margin_ps 3

# The search finds the end transitions for the window figures and the middle
# ones for the even and odd split, to 1 ps, inside a window of the nominal
# reach plus a margin. Each transition is bracketed about the place that the
# nominal step and the words read so far give it, words read while the
# controls settle included. A narrow spread, 0.05 of a step, took the fewest
# cycles in a replay of the nine runs of the last sign-off run (note on the
# TDC search about the expected places). The run stops once a cycle, 0.42 of
# a period after REF, past the word clock and while the divider is high for
# every delay in the window.
set fine_bits        {0 6 7 8 9 14}
set window_margin_ps 30
set spread_steps     0.05
set stop_phase       0.42
set conversion_limit 70
set started_ms       [clock milliseconds]

# -----------------------------------------------------------------------------
# Closed loop with conversions
# -----------------------------------------------------------------------------

# One run starts from the preset, settles, then converts once a cycle. The
# transient stops in every cycle. There the word of the cycle before is read,
# the next divider delay is chosen from the words read so far, and the
# divider source is moved to it. A delay is set two cycles before its word
# can be read, so the search counts it as pending. The lag is measured at the
# TDC's pins and the word at the word clock after the next REF rise, as the
# logic's second rank takes it. The divider source is rewritten in every
# cycle (divider_pulse, in the session file).
proc convert {name presets} {
    global tref_ps step_ps edge_ps source_ohm vdd half_vdd settle_cycles words lead_ps
    global fine_bits window_margin_ps spread_steps stop_phase conversion_limit
    global settle_span settle_v settling_margin_ps start_ps high_ps
    lassign [dict get $presets 17] vctrl_s supply_s
    lassign [dict get $presets 19] vctrl_f supply_f
    set start_ps [expr {fmod([dict get $presets ring_edge_ps] + $lead_ps, $tref_ps)}]
    if {$start_ps < 50.0} {
        set start_ps [expr {$start_ps + $tref_ps}]
    }
    set high_ps [expr {$tref_ps / 2.0 - $edge_ps}]
    set reach [expr {round(7.5 * $step_ps) + $window_margin_ps}]
    set end_ps [expr {$start_ps + ($settle_cycles + $conversion_limit + 4) * $tref_ps}]

    set lines [list [deck_head "tdc bench: replica lock and TDC conversions"] \
        ".include [file join $::root analog tdc tdc_core.spice]" \
        "" \
        "* reference and divider through their source impedance" \
        "* The TDC's two inputs get equal buffers and loads, so the lag at its pins follows the sources." \
        "vref  ref_source  0  pulse(0 {vdd} ${start_ps}p ${edge_ps}p ${edge_ps}p ${high_ps}p ${tref_ps}p)" \
        "rref  ref_source  ref_in  $source_ohm" \
        "xref_buffer  ref  ref_in  vdd 0  sg13g2_buf_2" \
        "xrep_buffer  ref_replica  ref_in  vdd 0  sg13g2_buf_2" \
        "vdiv  div_source  0  pwl([divider_pulse 0 0] [divider_pulse 1 0])" \
        "rdiv  div_source  div_in  $source_ohm" \
        "xdiv_buffer  div  div_in  vdd 0  sg13g2_buf_2" \
        "xdiv_dummy  div_unused  div_in  vdd 0  sg13g2_buf_2" \
        "" \
        "* bias, replica and TDC" \
        "xbias  vbn vbp vdd 0  bias_core" \
        "xrep  ref_replica vreg_s vreg_f ring17_ls ring19_ls 0 0 0 vdd vbn vbp vdd 0  replica" \
        "xtdc  ref div $words word_clk vdd vreg_s vreg_f vdd 0  tdc_core" \
        "" \
        "* next stages: the logic's inputs"]
    foreach net [concat ring17_ls ring19_ls $words word_clk] {
        lappend lines "xload_$net  ${net}_n $net vdd 0  sg13g2_inv_1"
    }
    lappend lines "" \
        "* preset near lock, ring and line supplies included, and a kick for each ring" \
        ".ic v(xrep.vctrl_s)=$vctrl_s v(xrep.vctrl_f)=$vctrl_f v(xrep.ring_s)=$supply_s v(xrep.ring_f)=$supply_f" \
        ".ic v(vreg_s)=$supply_s v(vreg_f)=$supply_f v(xrep.tap17)=0 v(xrep.tap19)=0" \
        "* The line followers' gates sit behind a 5.8 us filter, so they start on the controls." \
        ".ic v(xrep.xfollower.gate_s)=$vctrl_s v(xrep.xfollower.gate_f)=$vctrl_f" \
        "" \
        ".end"
    set session [session_open $name [join $lines "\n"]]

    set saved [concat ref div ref_source ring17_ls ring19_ls vreg_s vreg_f $words word_clk \
        xrep.vctrl_s xrep.vctrl_f xrep.ring_s xrep.ring_f xtdc.s_t0 xtdc.s_t14 xtdc.f_t0 xtdc.f_t14]
    session_send $session [list "set num_threads=1" "save $saved"]
    session_advance $session [format "tran 10p %.0fp" $end_ps] [expr {$start_ps + (1 + $stop_phase) * $tref_ps}]

    # Cycle k has just stopped: read conversion k - 1, then set the delay of
    # cycle k + 1.
    set programmed [dict create 0 0 1 0]
    set searched {}
    set record {}
    set controls {}
    set settled_from {}
    set unresolved 0
    for {set k 1} {1} {incr k} {
        set done [expr {$k - 1}]
        set edge [expr {$start_ps + $done * $tref_ps}]
        set commands [list \
            [format "meas tran control_s_%d find v(xrep.vctrl_s) at=%.2fp" $done $edge] \
            [format "meas tran control_f_%d find v(xrep.vctrl_f) at=%.2fp" $done $edge]]
        if {$done in $searched} {
            set window_start [expr {$edge - 0.4 * $tref_ps}]
            set next_edge [expr {$edge + 0.5 * $tref_ps}]
            lappend commands [format "meas tran lag_%d trig v(ref) val=%s rise=1 td=%.2fp targ v(div) val=%s rise=1 td=%.2fp" \
                $done $half_vdd $window_start $half_vdd $window_start]
            for {set bit 0} {$bit < 15} {incr bit} {
                lappend commands [format "meas tran q%d_%d find v(q%d) when v(word_clk)=%s rise=1 td=%.2fp" \
                    $bit $done $bit $half_vdd $next_edge]
            }
        }
        set values [parse_values [session_send $session $commands]]

        # settling
        lappend controls [list [value $values control_s_$done "slow control in cycle $done"] \
            [value $values control_f_$done "fast control in cycle $done"]]
        if {$settled_from eq "" && [transitions::control_change $controls $settle_span] < $settle_v} {
            set settled_from $done
        }

        if {$done in $searched} {
            set word [read_word $values $done {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} unresolved]
            set lag [expr {[value $values lag_$done "divider lag of conversion $done"] * 1e12}]
            set margin [expr {$settled_from eq "" ? $settling_margin_ps : 0}]
            lappend record [list [dict get $programmed $done] $lag $word $margin]
        }

        # next delay
        set next 0
        if {$k + 1 >= $settle_cycles} {
            set pending [expr {$k in $searched ? [list [dict get $programmed $k]] : {}}]
            set known [lmap entry $record {list [lindex $entry 0] [lindex $entry 2] [lindex $entry 3]}]
            set next [choose_delay $known $pending $fine_bits $reach {} [expr {$spread_steps * $step_ps}] \
                [dict get $programmed $k] $k searched]
            if {$next eq "done"} {
                break
            }
        }
        if {[llength $searched] > $conversion_limit} {
            fail "search: more than $conversion_limit conversions (controls settled from cycle [expr {$settled_from eq "" ? "none" : $settled_from}])"
        }
        dict set programmed [expr {$k + 1}] $next
        set corners [concat [divider_pulse $k [dict get $programmed $k] $vdd] [divider_pulse [expr {$k + 1}] $next $vdd]]
        session_send $session [list "alter @vdiv\[pwl\] = \[ $corners \]"]
        session_advance $session "" [expr {$start_ps + ($k + 1 + $stop_phase) * $tref_ps}]
    }
    if {$unresolved} {
        puts stderr "tdc: $name: $unresolved bits were still resolving when read"
    }

    # Lock, supplies and line delay over the last cycles: cycle k has just
    # stopped and the last conversion read is k - 1.
    set tail_from [format %.2fp [expr {$start_ps + ($k - 6) * $tref_ps}]]
    set tail_to   [format %.2fp [expr {$start_ps + $k * $tref_ps}]]
    set commands {}
    foreach ring {17 19} {
        lappend commands "meas tran period_$ring trig v(ring${ring}_ls) val=$half_vdd rise=1 td=$tail_from targ v(ring${ring}_ls) val=$half_vdd rise=5 td=$tail_from"
    }
    lappend commands "meas tran lead trig v(ring17_ls) val=$half_vdd rise=1 td=$tail_from targ v(ref_source) val=$half_vdd rise=1 td=$tail_from"
    foreach {key node} {vctrl_s xrep.vctrl_s vctrl_f xrep.vctrl_f vreg_s vreg_s vreg_f vreg_f ring_s xrep.ring_s ring_f xrep.ring_f} {
        lappend commands "meas tran ${key}_avg avg v($node) from=$tail_from to=$tail_to"
    }
    # Taps 0 and 14 rise on the REF and DIV rising edges. The divider may lead
    # REF by the whole window, so the crossings are looked for from a fifth of
    # a period before REF.
    set last_from [format %.2fp [expr {$start_ps + ($k - 1) * $tref_ps}]]
    set taps_from [format %.2fp [expr {$start_ps + ($k - 1.2) * $tref_ps}]]
    foreach line {s f} supply [list $supply_s $supply_f] {
        foreach tap {0 14} {
            lappend commands [format "meas tran %s_t%d when v(xtdc.%s_t%d)=%.4f rise=1 td=%s" \
                $line $tap $line $tap [expr {$supply / 2.0}] $taps_from]
        }
    }
    foreach line {vreg_s vreg_f} {
        lappend commands "meas tran ${line}_droop pp v($line) from=$last_from to=$tail_to"
    }
    set values [parse_values [session_send $session $commands]]
    session_close $session
    puts stderr [format "tdc: %s: %d conversions read in %d cycles, controls settled from cycle %d" \
        $name [llength $record] [expr {$k + 1}] $settled_from]
    return [list $record $values]
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

lassign [convert convert [preset]] conversions values

# Conversions made while the controls settled are kept as comments.
set text ""
set every ""
foreach entry $conversions {
    lassign $entry programmed lag word margin
    set line [format "%.3f %s" $lag $word]
    append text [expr {$margin > 0 ? "# settling: $line" : $line}] "\n"
    append every $line "\n"
}
set handle [open [file join $run_dir conversions.txt] w]
puts -nonewline $handle $text
close $handle

if {[catch {transitions::parse_record $text} record] ||
        [catch {transitions::figures $record $tref_ps} window]} {
    fail "transitions: [expr {[info exists window] ? $window : $record}] (record in [file join $run_dir conversions.txt])"
}
set all_words [transitions::parse_record $every]
set bubbles [transitions::bubbles $all_words]
if {$bubbles} {
    puts stderr "tdc: $bubbles of [llength $all_words] words are not thermometer codes"
}
if {[catch {transitions::even_odd_split [transitions::thresholds $record $fine_bits]} split_fit]} {
    fail "split: $split_fit (record in [file join $run_dir conversions.txt])"
}
set blurred [transitions::disagreements $record $fine_bits]
if {$blurred} {
    puts stderr "tdc: $blurred conversions disagree with their transition, all within the band"
}

set lock_s [expr {[value $values period_17 "ring17 period"] / 4.0 * 1e12 - $tref_ps}]
set lock_f [expr {[value $values period_19 "ring19 period"] / 4.0 * 1e12 - $tref_ps}]
set vctrl_s [value $values vctrl_s_avg "slow control"]
set vctrl_f [value $values vctrl_f_avg "fast control"]
set vreg_s [value $values vreg_s_avg "slow line supply"]
set vreg_f [value $values vreg_f_avg "fast line supply"]
set ring_s [value $values ring_s_avg "ring17 supply"]
set ring_f [value $values ring_f_avg "ring19 supply"]
set line_ring {}
foreach line {s f} ring {17 19} {
    if {[catch {transitions::line_ring_pct \
            [value $values ${line}_t0 "first tap of line $line"] \
            [value $values ${line}_t14 "last tap of line $line"] 14 \
            [expr {[value $values period_$ring "ring$ring period"] / 4.0}] $ring} pct]} {
        fail "line against ring: $pct"
    }
    lappend line_ring $pct
}
set margin_mv [expr {1000.0 * ($vctrl_max - max($vctrl_s, $vctrl_f))}]

puts stderr [format "tdc: line supply moves %.1f mV (slow) and %.1f mV (fast) over the last cycle" \
    [expr {1000.0 * [value $values vreg_s_droop "slow line ripple"]}] \
    [expr {1000.0 * [value $values vreg_f_droop "fast line ripple"]}]]
puts stderr [format "tdc: line above ring supply by %.1f mV (slow) and %.1f mV (fast)" \
    [expr {1000.0 * ($vreg_s - $ring_s)}] [expr {1000.0 * ($vreg_f - $ring_f)}]]

foreach {name number} [list \
        step_error_pct  [dict get $window step_error_pct] \
        range_ps        [dict get $window range_ps] \
        low_ps          [dict get $window low_ps] \
        high_ps         [dict get $window high_ps] \
        reg_margin_mv   $margin_mv \
        vctrl_s_v       $vctrl_s \
        vctrl_f_v       $vctrl_f \
        vreg_s_v        $vreg_s \
        vreg_f_v        $vreg_f \
        ring_s_v        $ring_s \
        ring_f_v        $ring_f \
        lock_s          $lock_s \
        lock_f          $lock_f \
        line_ring_s_pct [lindex $line_ring 0] \
        line_ring_f_pct [lindex $line_ring 1] \
        split_lsb       [dict get $split_fit split_lsb] \
        fit_step_ps     [dict get $split_fit step_ps] \
        bubbles         $bubbles \
        wall_s          [expr {([clock milliseconds] - $started_ms) / 1000.0}]] {
    puts [format "%s = %.4g" $name $number]
}
