# =============================================================================
# loop_replica.tcl      Replica pass: settled replica and TDC state
# =============================================================================

namespace eval loop {}

# -----------------------------------------------------------------------------
# Pass plan
# -----------------------------------------------------------------------------

# The replica and the TDC run as transistors on REF and a DIV from the bench,
# with the DCO and divider idle, for a fixed count of REF cycles. Their node
# voltages at the end seed the lock pass at its own time zero, so the rings
# keep their phase to REF and the line rails start at their running values.
# The rings start from one low node each, and REF's first edge follows their
# first edges by about 0.2 ns, as the first loop runs found best, so the
# pass ends where its REF has the phase of the lock pass's time zero.
set loop::replica_cycles        24
set loop::replica_drift_cycles  8
set loop::replica_div_lag_steps 0.5
set loop::replica_ref_s         0.55e-9

# A pass whose rails still move by more than this over its last eight cycles
# has not settled, and the lock pass would start on a moving TDC zero. A
# bench may take fewer cycles and a wider limit where its lock pass is short.
set loop::replica_drift_limit_v 0.5e-3

# Nodes of the seed: everything inside the replica and the TDC and the nets
# between them, not the REF path, the bias or the clock path.
set loop::replica_seed_patterns {xtop.xreplica.* xtop.xtdc.* xtop.vreg_s xtop.vreg_f
                                 xtop.q* xtop.word_clk xtop.ring17_ls xtop.ring19_ls}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

# Deck files of the pass: the analog top with the replica and the TDC as
# transistors and the DCO and divider stand-ins of bench/loop/replica.
proc loop::replica_includes {root base} {
    return [concat $base [list \
        [file join $root analog replica replica.spice] \
        [file join $root analog tdc tdc_core.spice] \
        [file join $root bench loop replica dco.spice] \
        [file join $root bench loop replica divider.spice]]]
}

# settings: includes (the pass's), vdd, period_s, ref_delay_s (the lock
# pass's), initial, tmax_s and optionally cycles.
proc loop::replica_pass_cycles {settings} {
    if {[dict exists $settings cycles]} {
        return [dict get $settings cycles]
    }
    return $loop::replica_cycles
}

# The time of the seed: whole REF periods after the pass's REF delay, less
# the lock pass's.
proc loop::replica_seed_s {settings} {
    set period [dict get $settings period_s]
    set offset [expr {[dict get $settings ref_delay_s] - $loop::replica_ref_s}]
    set offset [expr {$offset - $period * floor($offset / $period)}]
    return [expr {[loop::replica_pass_cycles $settings] * $period - $offset}]
}

proc loop::replica_deck {settings} {
    set period [dict get $settings period_s]
    set t_seed [loop::replica_seed_s $settings]
    set lag_s  [expr {$loop::replica_div_lag_steps * $period / 323.0}]

    set text "Imatra-Lock replica and TDC, replica pass\n\n"
    append text "* models, cells and blocks\n"
    foreach path [dict get $settings includes] {
        append text ".include $path\n"
    }
    append text "$loop::options\n"
    append text [format ".param replica_ref_delay_s=%.6e\n" $loop::replica_ref_s]
    append text [format ".param replica_div_lag_s=%.6e\n" $lag_s]
    append text [format ".param replica_period_s=%.9e\n" $period]

    append text "\n* supplies\nvdd vdd 0 {vdd}\nvss vss 0 0\n"
    set width [expr {$period / 2.0 - $loop::ref_edge_s}]
    append text "\n* reference through its source impedance\n"
    append text [format "vref ref_source 0 pulse(0 {vdd} %.6e %.3e %.3e %.6e %.6e)\n" \
        $loop::replica_ref_s $loop::ref_edge_s $loop::ref_edge_s $width $period]
    append text "rref ref_source ref_in $loop::ref_source_ohm\n"

    set therm {}
    for {set k 0} {$k < 15} {incr k} {
        lappend therm therm$k
    }
    append text "\n* analog top, codes and the divider's release held low\n"
    append text "xtop ref_in ref_logic [join $therm { }] word_logic\n"
    append text "+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss amp_osc amp_ok\n"
    append text "+ vss vss vss vss\n"
    append text "+ vss vss vss ring17_logic ring19_logic clkout_p clkout_n\n"
    append text "+ vdd vdd vdd vdd vdd vdd vss imatra_top\n"
    append text "xload_p clkout_p vss cparasitic C=50f\nxload_n clkout_n vss cparasitic C=50f\n"

    append text "\n* starting guess\n.ic"
    dict for {node value} [dict get $settings initial] {
        append text " v($node)=$value"
    }
    append text "\n"

    # rail and control averages over two cycles, at the end and eight
    # cycles before it
    set late  [expr {$t_seed - 2 * $period}]
    set early [expr {$t_seed - ($loop::replica_drift_cycles + 2) * $period}]
    set early_end [expr {$early + 2 * $period}]
    set nodes {xtop.vreg_s xtop.vreg_f xtop.xreplica.vctrl_s xtop.xreplica.vctrl_f}
    set control [list "set num_threads=1" "save [join $nodes { }]" \
        [format "tran %.4e %.9e 0 %.4e" [dict get $settings tmax_s] $t_seed [dict get $settings tmax_s]] \
        "rusage time" "wrnodev replica_state.txt"]
    set row {}
    set index 0
    foreach node $nodes {
        lappend control \
            [format "meas tran late%d avg v(%s) from=%.9e to=%.9e" $index $node $late $t_seed] \
            [format "meas tran early%d avg v(%s) from=%.9e to=%.9e" $index $node $early $early_end]
        lappend row "\$&late$index \$&early$index"
        incr index
    }
    lappend control "echo \"[join $row { }]\" > replica_drift.txt"
    append text "\n.control\n[join $control \n]\n.endc\n.end\n"
    return $text
}

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

# Node voltages from wrnodev's .ic lines, kept where the node matches one of
# the seed patterns.
proc loop::read_replica_state {path} {
    set state [dict create]
    foreach line [split [loop::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)$} $line -> node value]} {
            error "replica state line '$line' is not a node voltage"
        }
        if {![string is double -strict $value] || abs($value) > 2.0} {
            error "replica state of $node is '$value'"
        }
        set node [string tolower $node]
        foreach pattern $loop::replica_seed_patterns {
            if {[string match $pattern $node]} {
                dict set state $node $value
                break
            }
        }
    }
    foreach node {xtop.vreg_s xtop.vreg_f xtop.xreplica.vctrl_s xtop.xreplica.vctrl_f} {
        if {![dict exists $state $node]} {
            error "replica state holds no $node"
        }
    }
    return $state
}

# Late and early averages of both rails and both controls, in V.
proc loop::read_replica_drift {path} {
    set values [string trim [loop::read_file $path]]
    if {[llength $values] != 8} {
        error "$path holds '$values', not four pairs of averages"
    }
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value)}}] || $value < 0.2 || $value > 1.3} {
            error "$path holds '$values', not four pairs of averages"
        }
    }
    set drift [dict create]
    foreach name {vreg_s vreg_f vctrl_s vctrl_f} {late early} $values {
        dict set drift $name [list $late [expr {$late - $early}]]
    }
    return $drift
}

# -----------------------------------------------------------------------------
# Pass
# -----------------------------------------------------------------------------

# Runs the pass in dir and returns the seed, the settled rails and controls
# with their drift over the last eight cycles, and the run time. A pass whose
# rails have not settled stops the bench.
proc loop::replica_pass {dir settings} {
    file delete [file join $dir replica_state.txt] [file join $dir replica_drift.txt]
    loop::write_file [file join $dir replica.cir] [loop::replica_deck $settings]
    set simulated_s [loop::replica_seed_s $settings]
    set wall_s [loop::run_ngspice $dir replica.cir $simulated_s]
    set state [loop::read_replica_state [file join $dir replica_state.txt]]
    set drift [loop::read_replica_drift [file join $dir replica_drift.txt]]
    set limit $loop::replica_drift_limit_v
    if {[dict exists $settings drift_limit_v]} {
        set limit [dict get $settings drift_limit_v]
    }
    foreach rail {vreg_s vreg_f} {
        set change [lindex [dict get $drift $rail] 1]
        if {abs($change) > $limit} {
            error [format "the replica pass's %s moved %.2f mV over its last %d cycles, more than %.2f mV" \
                $rail [expr {$change * 1e3}] $loop::replica_drift_cycles [expr {$limit * 1e3}]]
        }
    }
    return [dict create state $state drift $drift wall_s $wall_s simulated_s $simulated_s]
}

# Rail presets of the alignment stand-ins and the seed's rails, from a pass.
proc loop::replica_rails {pass} {
    set drift [dict get $pass drift]
    return [dict create supply_s [lindex [dict get $drift vreg_s] 0] \
                        supply_f [lindex [dict get $drift vreg_f] 0]]
}

proc loop::print_replica_pass {pass} {
    puts [format "replica_wall_s = %.0f" [dict get $pass wall_s]]
    dict for {name pair} [dict get $pass drift] {
        lassign $pair level change
        puts [format "replica_%s_v = %.5f" $name $level]
        puts [format "replica_%s_drift_mv = %.3f" $name [expr {$change * 1e3}]]
    }
    puts "replica_seed_nodes = [dict size [dict get $pass state]]"
}
