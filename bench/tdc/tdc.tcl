# =============================================================================
# tdc.tcl      Replica lock, then TDC transitions swept at 1 ps
# =============================================================================

source [file join [file dirname [info script]] transitions.tcl]

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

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
set root     [file normalize [file join [file dirname [info script]] .. ..]]

set tref_ps     [expr {1e6 / $fref_mhz}]
set step_ps     [expr {$tref_ps / 323.0}]
set half_vdd    [expr {$vdd / 2.0}]
set vctrl_max   [expr {$vdd - 0.15}]
set edge_ps     30
set source_ohm  100

# Preset search: coarse points below vdd, then a fine bracket around the estimate.
set coarse_offsets {0.60 0.45 0.30 0.175 0.05}
set fine_offsets   {-0.015 0 0.015}
set search_ns      25

# Closed loop: settle cycles, then two windows of 1 ps steps around -7 and +7 steps.
set settle_cycles  16
set window_ps      24
set sample_lead_ps 50
set words          {q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14}

# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "tdc: $message"
    exit 1
}

proc simulate {name text} {
    global run_dir
    set deck [file join $run_dir $name.sp]
    set log  [file join $run_dir $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set started [clock milliseconds]
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts stderr [format "tdc: %s ran %.0f s" $name $seconds]
    set handle [open $log r]
    set output [read $handle]
    close $handle
    if {$status} {
        fail "$name: ngspice stopped ($message), see $log"
    }
    foreach pattern {{op failed} {could not be simulated} {timestep too small} {simulation interrupted}
                     {Unable to find definition}} {
        if {[string match -nocase "*$pattern*" $output]} {
            fail "$name: ngspice reports \"$pattern\", see $log"
        }
    }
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

proc deck_head {title} {
    global header netlist root
    return [join [list "* $title" \
        ".include $header" \
        ".include $netlist" \
        ".include $root/analog/replica/replica.spice" \
        "" \
        ".option method=trap" \
        "vdd  vdd  0  {vdd}"] "\n"]
}

# -----------------------------------------------------------------------------
# Ring characterisation
# -----------------------------------------------------------------------------

# Open-loop copies of the rings on their followers, each copy at one control,
# give the period against the control. A copy with no fast control runs ring17
# alone.
proc characterise {name controls_s controls_f} {
    global search_ns half_vdd
    set lines [list [deck_head "tdc bench: ring period against control"] "xbias  vbn vbp vdd 0  bias_core"]
    set copies [llength $controls_s]
    for {set j 0} {$j < $copies} {incr j} {
        set cf [lindex $controls_f $j]
        set rings [expr {$cf eq "" ? {17} : {17 19}}]
        lappend lines "" "* copy $j" \
            "vcs$j  cs$j  0  [lindex $controls_s $j]" \
            "vcf$j  cf$j  0  [expr {$cf eq "" ? 0 : $cf}]" \
            "xfollower$j  cs$j cf$j rs$j rf$j ls$j lf$j vdd 0  rep_follower"
        foreach ring $rings {
            set supply [expr {$ring == 17 ? "rs$j" : "rf$j"}]
            lappend lines \
                "xring${ring}_$j  a${ring}_$j b${ring}_$j $supply 0  replica_ring$ring" \
                "xls${ring}_$j  a${ring}_$j b${ring}_$j o${ring}_$j vbp vdd 0  ring_ls" \
                ".ic v(a${ring}_$j)=0" \
                ".meas tran p${ring}_$j trig v(o${ring}_$j) val=$half_vdd rise=2 targ v(o${ring}_$j) val=$half_vdd rise=4" \
                ".meas tran v${ring}_$j avg v($supply) from=[expr {$search_ns / 2}]n to=${search_ns}n"
        }
    }
    lappend lines "" ".tran 10p ${search_ns}n" ".end"
    set values [simulate $name [join $lines "\n"]]
    set result [dict create]
    for {set j 0} {$j < $copies} {incr j} {
        foreach ring {17 19} controls [list $controls_s $controls_f] {
            if {[dict exists $values p${ring}_$j]} {
                dict lappend result $ring [list [lindex $controls $j] \
                    [expr {[dict get $values p${ring}_$j] / 2.0 * 1e12}] \
                    [value $values v${ring}_$j "ring $ring supply"]]
            }
        }
    }
    return $result
}

# The period falls as the control rises; interpolate log(period) between the
# two points that bracket the target.
proc control_for {points target_ps} {
    set points [lsort -real -index 0 $points]
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i] v0 p0 s0
        lassign [lindex $points [expr {$i + 1}]] v1 p1 s1
        if {($p0 - $target_ps) * ($p1 - $target_ps) <= 0 && $p0 != $p1} {
            set x [expr {(log($target_ps) - log($p0)) / (log($p1) - log($p0))}]
            return [list [expr {$v0 + $x * ($v1 - $v0)}] [expr {$s0 + $x * ($s1 - $s0)}]]
        }
    }
    return {}
}

# Ring19's cells are the same as ring17's, so its coarse estimate is the
# control at which ring17 runs 17/19 of the reference period.
proc preset {} {
    global vdd coarse_offsets fine_offsets tref_ps
    set coarse {}
    foreach offset $coarse_offsets {
        lappend coarse [format %.4f [expr {$vdd - $offset}]]
    }
    set first [characterise search_coarse $coarse [lrepeat [llength $coarse] ""]]
    if {![dict exists $first 17]} {
        fail "ring17 did not oscillate at any control from [lindex $coarse 0] to [lindex $coarse end] V"
    }

    foreach ring {17 19} target [list $tref_ps [expr {$tref_ps * 17.0 / 19.0}]] {
        set estimate [control_for [dict get $first 17] $target]
        if {$estimate eq ""} {
            fail "ring$ring cannot be preset: ring17 never runs at [format %.1f $target] ps ([dict get $first 17])"
        }
        set fine_$ring {}
        foreach offset $fine_offsets {
            lappend fine_$ring [format %.4f [expr {[lindex $estimate 0] + $offset}]]
        }
    }
    set second [characterise search_fine $fine_17 $fine_19]

    set result [dict create]
    foreach ring {17 19} {
        if {![dict exists $second $ring]} {
            fail "ring$ring stopped in the fine search"
        }
        set estimate [control_for [dict get $second $ring] $tref_ps]
        if {$estimate eq ""} {
            fail "ring$ring preset not bracketed by the fine search ([dict get $second $ring])"
        }
        dict set result $ring $estimate
    }
    return $result
}

# -----------------------------------------------------------------------------
# Closed loop and sweep
# -----------------------------------------------------------------------------

proc sweep_delays {} {
    global settle_cycles window_ps step_ps
    set delays {}
    for {set k 0} {$k < $settle_cycles} {incr k} {
        lappend delays 0
    }
    foreach centre [list [expr {-7 * $step_ps}] [expr {7 * $step_ps}]] {
        for {set d -$window_ps} {$d <= $window_ps} {incr d} {
            lappend delays [format %.2f [expr {round($centre) + $d}]]
        }
    }
    return $delays
}

proc closed_loop {presets delays} {
    global tref_ps edge_ps source_ohm half_vdd vdd settle_cycles sample_lead_ps
    lassign [dict get $presets 17] vctrl_s supply_s
    lassign [dict get $presets 19] vctrl_f supply_f
    set cycles [expr {[llength $delays] + 1}]
    set start_ps 500.0
    set high_ps [expr {$tref_ps / 2.0 - $edge_ps}]
    set stop_ns [format %.3f [expr {($start_ps + $cycles * $tref_ps + 200.0) / 1000.0}]]

    set divider {}
    for {set k 0} {$k < $cycles} {incr k} {
        set delay [expr {$k < [llength $delays] ? [lindex $delays $k] : 0}]
        set rise [expr {$start_ps + $k * $tref_ps + $delay}]
        lappend divider [format "%.2fp 0 %.2fp {vdd} %.2fp {vdd} %.2fp 0" \
            $rise [expr {$rise + $edge_ps}] [expr {$rise + $edge_ps + $high_ps}] \
            [expr {$rise + 2 * $edge_ps + $high_ps}]]
    }

    set lines [list [deck_head "tdc bench: replica lock and TDC sweep"] \
        ".include [file join $::root analog tdc tdc_core.spice]" \
        "" \
        "* reference and divider through their source impedance" \
        "vref  ref_source  0  pulse(0 {vdd} ${start_ps}p ${edge_ps}p ${edge_ps}p ${high_ps}p ${tref_ps}p)" \
        "rref  ref_source  ref_in  $source_ohm" \
        "xref_buffer  ref  ref_in  vdd 0  sg13g2_buf_2" \
        "vdiv  div_source  0  pwl(0 0 [join $divider { }])" \
        "rdiv  div_source  div_in  $source_ohm" \
        "xdiv_buffer  div  div_in  vdd 0  sg13g2_buf_2" \
        "" \
        "* bias, replica and TDC" \
        "xbias  vbn vbp vdd 0  bias_core" \
        "xrep  ref vreg_s vreg_f ring17_ls ring19_ls 0 0 0 vdd vbn vbp vdd 0  replica" \
        "xtdc  ref div $::words vdd vreg_s vreg_f vdd 0  tdc_core" \
        "" \
        "* next stages: the logic's inputs"]
    foreach net [concat ring17_ls ring19_ls $::words] {
        lappend lines "xload_$net  ${net}_n $net vdd 0  sg13g2_inv_1"
    }
    lappend lines "" \
        "* preset near lock, ring supplies included, and a kick for each ring" \
        ".ic v(xrep.vctrl_s)=$vctrl_s v(xrep.vctrl_f)=$vctrl_f v(xrep.ring_s)=$supply_s v(xrep.ring_f)=$supply_f" \
        ".ic v(vreg_s)=$supply_s v(vreg_f)=$supply_f v(xrep.tap17)=0 v(xrep.tap19)=0" \
        "" \
        ".tran 10p ${stop_ns}n"

    # conversions: pin delay of each cycle and the word at the next REF rise
    for {set k $settle_cycles} {$k < [llength $delays]} {incr k} {
        set window_start [expr {$start_ps + ($k - 0.4) * $tref_ps}]
        set sample [expr {$start_ps + ($k + 1) * $tref_ps + $sample_lead_ps}]
        lappend lines \
            [format ".meas tran ref_%d when v(ref)=%s rise=1 td=%.2fp" $k $half_vdd $window_start] \
            [format ".meas tran div_%d when v(div)=%s rise=1 td=%.2fp" $k $half_vdd $window_start]
        for {set bit 0} {$bit < 15} {incr bit} {
            lappend lines [format ".meas tran q%d_%d find v(q%d) at=%.2fp" $bit $k $bit $sample]
        }
    }

    # lock, controls and supplies over the last eight cycles
    set tail_from [format %.3fn [expr {($start_ps + ($cycles - 8) * $tref_ps) / 1000.0}]]
    set tail_to   [format %.3fn [expr {($start_ps + $cycles * $tref_ps) / 1000.0}]]
    foreach ring {17 19} {
        lappend lines ".meas tran period_$ring trig v(ring${ring}_ls) val=$half_vdd rise=1 td=$tail_from targ v(ring${ring}_ls) val=$half_vdd rise=5 td=$tail_from"
    }
    foreach {key node} {vctrl_s xrep.vctrl_s vctrl_f xrep.vctrl_f vreg_s vreg_s vreg_f vreg_f ring_s xrep.ring_s ring_f xrep.ring_f} {
        lappend lines ".meas tran ${key}_avg avg v($node) from=$tail_from to=$tail_to"
    }
    lappend lines ".end"
    return [simulate lock_sweep [join $lines "\n"]]
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set presets [preset]
set delays [sweep_delays]
set values [closed_loop $presets $delays]

set record {}
for {set k $settle_cycles} {$k < [llength $delays]} {incr k} {
    set lag [expr {([value $values div_$k "divider edge $k"] - [value $values ref_$k "reference edge $k"]) * 1e12}]
    set word ""
    for {set bit 0} {$bit < 15} {incr bit} {
        set level [value $values q${bit}_$k "q$bit of conversion $k"]
        if {$level > 0.7 * $vdd} {
            append word 1
        } elseif {$level < 0.3 * $vdd} {
            append word 0
        } else {
            fail "q$bit of conversion $k sits at $level V, neither high nor low"
        }
    }
    append record [format "%.3f %s\n" $lag $word]
}
set handle [open [file join $run_dir conversions.txt] w]
puts -nonewline $handle $record
close $handle

if {[catch {transitions::figures [transitions::parse_record $record] $tref_ps} window]} {
    fail "transitions: $window (record in [file join $run_dir conversions.txt])"
}

set lock_s [expr {[value $values period_17 "ring17 period"] / 4.0 * 1e12 - $tref_ps}]
set lock_f [expr {[value $values period_19 "ring19 period"] / 4.0 * 1e12 - $tref_ps}]
set vctrl_s [value $values vctrl_s_avg "slow control"]
set vctrl_f [value $values vctrl_f_avg "fast control"]
set margin_mv [expr {1000.0 * ($vctrl_max - max($vctrl_s, $vctrl_f))}]

foreach {name number} [list \
        step_error_pct [dict get $window step_error_pct] \
        range_ps       [dict get $window range_ps] \
        low_ps         [dict get $window low_ps] \
        high_ps        [dict get $window high_ps] \
        reg_margin_mv  $margin_mv \
        vctrl_s_v      $vctrl_s \
        vctrl_f_v      $vctrl_f \
        vreg_s_v       [value $values vreg_s_avg "slow line supply"] \
        vreg_f_v       [value $values vreg_f_avg "fast line supply"] \
        lock_s         $lock_s \
        lock_f         $lock_f] {
    puts [format "%s = %.4g" $name $number]
}
