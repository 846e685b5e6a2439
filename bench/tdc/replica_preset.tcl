# =============================================================================
# replica_preset.tcl      Replica controls preset from open-loop rings
# =============================================================================

# Sourced after session.tcl and read_environment, whose run folder, netlists,
# supply and REF period it uses.

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

# Preset search: coarse points below vdd, then a narrow bracket around the estimate.
# At ff, 1.14 V and 120 C ring17 runs at Tref on a control of about 0.63 V,
# so the lowest point sits 0.62 V below vdd.
set coarse_offsets {0.62 0.50 0.40 0.30 0.175 0.05}
set fine_offsets   {-0.015 0 0.015}
set search_ns      25

# -----------------------------------------------------------------------------
# Deck head
# -----------------------------------------------------------------------------

proc deck_head {title} {
    global header netlist root
    return [join [list "* $title" \
        ".include $header" \
        ".include $netlist" \
        ".include $root/analog/replica/replica.spice" \
        "" \
        ".option method=trap klu" \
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
                "xring${ring}_$j  a${ring}_$j b${ring}_$j $supply 0 [expr {$ring == 17 ? "vdd " : ""}] replica_ring$ring" \
                "xls${ring}_$j  a${ring}_$j b${ring}_$j o${ring}_$j vbp vdd 0  ring_ls" \
                ".ic v(a${ring}_$j)=0" \
                ".meas tran p${ring}_$j trig v(o${ring}_$j) val=$half_vdd rise=2 targ v(o${ring}_$j) val=$half_vdd rise=4" \
                ".meas tran v${ring}_$j avg v($supply) from=[expr {$search_ns / 2}]n to=${search_ns}n" \
                ".meas tran e${ring}_$j when v(o${ring}_$j)=$half_vdd rise=3"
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
                    [value $values v${ring}_$j "ring $ring supply"] \
                    [expr {[value $values e${ring}_$j "ring $ring edge"] * 1e12}]]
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

# Three close points take a parabola through log(period) and through the ring
# supply; the target may lie up to one spacing outside them.
proc control_fit {points target_ps} {
    if {[llength $points] != 3} {
        return {}
    }
    lassign [lsort -real -index 0 $points] a b c
    set x [list [lindex $a 0] [lindex $b 0] [lindex $c 0]]
    set y [list [expr {log([lindex $a 1])}] [expr {log([lindex $b 1])}] [expr {log([lindex $c 1])}]]
    set z [list [lindex $a 2] [lindex $b 2] [lindex $c 2]]
    set spacing [expr {([lindex $x 2] - [lindex $x 0]) / 2.0}]
    set low [expr {[lindex $x 0] - $spacing}]
    set high [expr {[lindex $x 2] + $spacing}]
    set goal [expr {log($target_ps)}]
    if {([parabola $x $y $low] - $goal) * ([parabola $x $y $high] - $goal) > 0} {
        return {}
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {([parabola $x $y $low] - $goal) * ([parabola $x $y $middle] - $goal) <= 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set v [expr {($low + $high) / 2.0}]
    return [list $v [parabola $x $z $v]]
}

proc parabola {x y v} {
    lassign $x x0 x1 x2
    lassign $y y0 y1 y2
    return [expr {$y0 * ($v - $x1) * ($v - $x2) / (($x0 - $x1) * ($x0 - $x2))
                + $y1 * ($v - $x0) * ($v - $x2) / (($x1 - $x0) * ($x1 - $x2))
                + $y2 * ($v - $x0) * ($v - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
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
        set estimate [control_fit [dict get $second $ring] $tref_ps]
        if {$estimate eq ""} {
            fail "ring$ring preset not reached by the fine search ([dict get $second $ring])"
        }
        dict set result $ring $estimate
    }

    # Both rings start from the same kick and run at the reference period, so
    # their edges line up; the closed loop places REF on them.
    dict set result ring_edge_ps [lindex [lsort -real -index 0 [dict get $second 17]] 1 3]
    return $result
}
