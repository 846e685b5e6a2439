# =============================================================================
# settle_fit.tcl      DCO and divider fit of the loop benches
# =============================================================================

namespace eval settle {}

# -----------------------------------------------------------------------------
# Fit plan
# -----------------------------------------------------------------------------

# Fine codes of the fit at the locked coarse code. The neighbouring codes
# are measured at the middle one, which also picks the locked code.
set settle::fine_codes {64 128 192}
set settle::mid_fine   128

# Each code runs from its own operating point with the codes held, as in the
# dco bench, and the tank is timed over 10 periods from 2 ns. The first run
# goes on to 10.5 ns for the divider delay, past the divider's irregular
# first DIV period.
set settle::tank_start_s   2e-9
set settle::tank_periods   10
set settle::point_stop_s   3.5e-9
set settle::delay_stop_s   10.5e-9
set settle::delay_after_s  6e-9

# Divider nodes from the tank to DIV at the TDC's input, in the order of a
# trace back from DIV. Each is a differential pair or a level against vdd/2.
set settle::divider_chain {
    div    {xtop.div}
    q2     {xtop.xdivider.xdiv4.q2}
    q1     {xtop.xdivider.xdiv4.q1}
    clock8 {xtop.xdivider.clock8}
    out8   {xtop.xdivider.out8p xtop.xdivider.out8n}
    out4   {xtop.xdivider.out4p xtop.xdivider.out4n}
    out2   {xtop.out2p xtop.out2n}
    tank   {xtop.tankp xtop.tankn}
}

# -----------------------------------------------------------------------------
# Fit deck
# -----------------------------------------------------------------------------

proc settle::bit_levels {code bits vdd} {
    set levels {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend levels [expr {($code >> $bit) & 1 ? $vdd : 0}]
    }
    return $levels
}

# points: {coarse fine} pairs. With waves set, the first of them runs on to
# record the divider waveforms. settings: includes vdd tail parameters
# initial options tmax_s waves, and optionally tank_start_s with
# point_stop_s for a shorter point.
proc settle::fit_deck {settings points} {
    set waves [dict get $settings waves]
    set tank_start $settle::tank_start_s
    set point_stop $settle::point_stop_s
    if {[dict exists $settings tank_start_s]} {
        set tank_start [dict get $settings tank_start_s]
        set point_stop [dict get $settings point_stop_s]
    }
    set vdd  [dict get $settings vdd]
    set half [expr {$vdd / 2.0}]
    set tmax [dict get $settings tmax_s]
    lassign [lindex $points 0] coarse fine

    set text "Imatra-Lock settling run, DCO and divider fit\n\n"
    append text "* models, cells and blocks\n"
    foreach path [dict get $settings includes] {
        append text ".include $path\n"
    }
    append text "[dict get $settings options]\n"
    dict for {name value} [dict get $settings parameters] {
        append text ".param $name=$value\n"
    }
    append text ".param coarse_code=$coarse\n.param fine_code=$fine\n"
    append text ".func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}\n"

    append text "\n* supplies\nvdd vdd 0 {vdd}\nvss vss 0 0\n"
    append text "\n* reference held low through its source impedance\n"
    append text "vref ref_source 0 0\nrref ref_source ref_in $loop::ref_source_ohm\n"

    # Codes are in place at the operating point, so the bank switch nodes
    # start settled, as in the dco bench.
    append text "\n* bank codes through 500 ohm\n"
    set code_pins {}
    foreach {prefix count param} {c 6 coarse_code f 8 fine_code} {
        for {set bit 0} {$bit < $count} {incr bit} {
            append text "v$prefix$bit $prefix${bit}_source 0 {vdd*bit($param,$bit)}\n"
            append text "r$prefix$bit $prefix${bit}_source $prefix$bit 500\n"
            lappend code_pins $prefix$bit
        }
    }

    set tail_pins {}
    foreach level [settle::bit_levels [dict get $settings tail] 3 1] {
        lappend tail_pins [expr {$level ? {vdd} : {vss}}]
    }
    set therm {}
    for {set k 0} {$k < 15} {incr k} {
        lappend therm therm$k
    }
    append text "\n* analog top\n"
    append text "xtop ref_in ref_logic [join $therm { }] word_logic\n"
    append text "+ [join $code_pins { }] [join $tail_pins { }] amp_osc amp_ok\n"
    append text "+ div_rst_n vss vss vss\n"
    append text "+ vss vss vss ring17_logic ring19_logic clkout_p clkout_n\n"
    append text "+ vdd vdd vdd vdd vdd vdd vss imatra_top\n"
    append text "\n* output buffer load\n"
    append text "xload_p clkout_p vss cparasitic C=50f\nxload_n clkout_n vss cparasitic C=50f\n"

    # The divide-by-four has no DC state while it runs, so the divider is
    # held at the operating point and released 50 ps in.
    append text "\n* divider release\n"
    append text [format "vrelease div_rst_n_source 0 pwl(0 0 50p 0 %.3e {vdd})\n" [expr {50e-12 + $loop::ref_edge_s}]]
    append text "rrelease div_rst_n_source div_rst_n $loop::stimulus_ohm\n"

    append text "\n* tank kick and starting guesses\n.ic"
    dict for {node value} [dict get $settings initial] {
        append text " v($node)=$value"
    }
    append text "\n.nodeset v(xtop.xdco.xcore.basep)=$vdd v(xtop.xdco.xcore.basen)=$vdd\n"

    set saved {xtop.tankp xtop.tankn}
    foreach {name nodes} $settle::divider_chain {
        foreach node $nodes {
            if {$node ni $saved} {
                lappend saved $node
            }
        }
    }

    append text "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    append text "echo \"# coarse fine tank_start first_half_fs second_half_fs\" > fit_points.txt\n"
    set middle [expr {$settle::tank_periods / 2 + 1}]
    set end    [expr {$settle::tank_periods + 1}]
    set index 0
    foreach point $points {
        lassign $point coarse fine
        set record [expr {$waves && $index == 0}]
        set stop [expr {$record ? $settle::delay_stop_s : $point_stop}]
        append text "\n* coarse $coarse, fine $fine\n"
        append text "alterparam coarse_code=$coarse\nalterparam fine_code=$fine\nreset\n"
        append text "save [join $saved { }]\n"
        append text [format "tran %.4e %.4e 0 %.4e\n" $tmax $stop $tmax]
        append text "let tank = v(xtop.tankp) - v(xtop.tankn)\n"
        foreach {name rise} [list tank_start 1 tank_middle $middle tank_end $end] {
            append text "let $name = -1\n"
            append text [format "meas tran %s when tank=0 rise=%d td=%.4e\n" $name $rise $tank_start]
        }
        # echo prints six digits, 10 fs on a crossing time, so the two half
        # spans go out in fs. That keeps the 1 fs to which meas holds a time.
        append text "let first_half_fs = (tank_middle - tank_start) * 1e15\n"
        append text "let second_half_fs = (tank_end - tank_middle) * 1e15\n"
        append text "echo \"$coarse $fine \$&tank_start \$&first_half_fs \$&second_half_fs\" >> fit_points.txt\n"
        if {$record} {
            set columns {}
            foreach {name nodes} $settle::divider_chain {
                if {[llength $nodes] == 2} {
                    append text "let $name = v([lindex $nodes 0]) - v([lindex $nodes 1])\n"
                } else {
                    append text "let $name = v([lindex $nodes 0]) - $half\n"
                }
                lappend columns $name
            }
            append text "wrdata fit_waves.txt [join $columns { }]\n"
        }
        incr index
    }
    append text "rusage time\n.endc\n.end\n"
    return $text
}

# -----------------------------------------------------------------------------
# Fit records
# -----------------------------------------------------------------------------

# Tcl reads nan and inf as doubles, and ngspice can print either.
proc settle::is_number {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value)}} size]} {
        return 0
    }
    return [expr {$size < 1e30}]
}

# One point a row: coarse, fine, the tank's first timed rising crossing, and
# the spans in fs from it to the middle crossing and on to the last. A failed
# meas leaves -1, and every span must hold periods of 100 to 160 ps.
proc settle::read_points {path periods} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set points {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 5} {
            error "fit row has [llength $line] fields, not 5: $line"
        }
        foreach value $line {
            if {![settle::is_number $value]} {
                error "fit value '$value' is not a number"
            }
        }
        lassign $line coarse fine start first_fs second_fs
        set first  [expr {$first_fs * 1e-15}]
        set second [expr {$second_fs * 1e-15}]
        set half   [expr {$periods / 2}]
        foreach {span count} [list $first $half $second [expr {$periods - $half}]] {
            set period [expr {$span / $count}]
            if {$start <= 0 || $period < 100e-12 || $period > 160e-12} {
                error "fit at coarse $coarse, fine $fine: tank crossing at $start s, spans $first_fs fs and $second_fs fs"
            }
        }
        set hz [expr {$periods / ($first + $second)}]
        set drift_hz [expr {($periods - $half) / $second - $half / $first}]
        lappend points [list [expr {int($coarse)}] [expr {int($fine)}] $hz $drift_hz]
    }
    if {[llength $points] == 0} {
        error "no fit points in $path"
    }
    return $points
}

# Frequencies by coarse code: a dict of coarse code to {fine hz} pairs in
# rising fine order. A code measured twice fails.
proc settle::frequency_table {points} {
    set table [dict create]
    foreach point $points {
        lassign $point coarse fine hz
        if {[dict exists $table $coarse]} {
            foreach pair [dict get $table $coarse] {
                if {[lindex $pair 0] == $fine} {
                    error "coarse $coarse, fine $fine is measured twice"
                }
            }
        }
        dict lappend table $coarse [list $fine $hz]
    }
    dict for {coarse pairs} $table {
        dict set table $coarse [lsort -integer -index 0 $pairs]
    }
    return $table
}

# -----------------------------------------------------------------------------
# Frequency model
# -----------------------------------------------------------------------------

# Piecewise linear through three {fine hz} pairs, extended by the end slopes,
# as the settling-run DCO computes it.
proc settle::curve_hz {pairs fine} {
    if {[llength $pairs] != 3} {
        error "a fine curve needs three codes, got [llength $pairs]"
    }
    lassign $pairs first middle last
    lassign $first  x1 y1
    lassign $middle x2 y2
    lassign $last   x3 y3
    if {!($x1 < $x2 && $x2 < $x3)} {
        error "fine codes $x1, $x2, $x3 are not in rising order"
    }
    set below [expr {($y2 - $y1) / double($x2 - $x1)}]
    set above [expr {($y3 - $y2) / double($x3 - $x2)}]
    return [expr {$y2 + $below * min($fine - $x2, 0) + $above * max($fine - $x2, 0)}]
}

# Linear in coarse between the locked code and its neighbours, and beyond.
proc settle::model_hz {fit coarse fine} {
    set locked [dict get $fit coarse]
    set at     [settle::curve_hz [dict get $fit curves 0] $fine]
    set below  [settle::curve_hz [dict get $fit curves -1] $fine]
    set above  [settle::curve_hz [dict get $fit curves 1] $fine]
    set offset [expr {$coarse - $locked}]
    return [expr {$at + min($offset, 0) * ($at - $below) + max($offset, 0) * ($above - $at)}]
}

# The coarse code whose frequency at the middle fine code lies nearest the
# target. Only codes measured at that fine code compete.
proc settle::locked_coarse {table target_hz} {
    set best ""
    dict for {coarse pairs} $table {
        foreach pair $pairs {
            lassign $pair fine hz
            if {$fine != $settle::mid_fine} {
                continue
            }
            set error_hz [expr {abs($hz - $target_hz)}]
            if {$best eq "" || $error_hz < $best_error} {
                set best $coarse
                set best_error $error_hz
            }
        }
    }
    if {$best eq ""} {
        error "no coarse code is measured at fine code $settle::mid_fine"
    }
    return $best
}

# The fit about the locked coarse code: its curve at the fine codes, the
# curves of its neighbours at offsets -1 and +1, the fine preset nearest the
# target on its own curve, the fine gain there, and the mean coarse step at
# the middle fine code. A locked code found before, by the band search, may
# be given. A neighbour measured at the middle fine code alone
# takes the locked code's curve moved through that point.
proc settle::fit {table target_hz {locked ""}} {
    if {$locked eq ""} {
        set locked [settle::locked_coarse $table $target_hz]
    }
    set curves [dict create]
    foreach offset {0 -1 1} {
        set coarse [expr {$locked + $offset}]
        if {![dict exists $table $coarse]} {
            error "coarse code $coarse, next to the locked code $locked, is not measured"
        }
        set pairs [dict get $table $coarse]
        set codes {}
        foreach pair $pairs {
            lappend codes [lindex $pair 0]
        }
        if {$codes eq $settle::fine_codes} {
            dict set curves $offset $pairs
        } elseif {$offset != 0 && $codes eq [list $settle::mid_fine]} {
            set shift [expr {[lindex $pairs 0 1] - [settle::curve_hz [dict get $curves 0] $settle::mid_fine]}]
            set moved {}
            foreach pair [dict get $curves 0] {
                lappend moved [list [lindex $pair 0] [expr {[lindex $pair 1] + $shift}]]
            }
            dict set curves $offset $moved
        } else {
            error "coarse code $coarse is measured at fine codes {$codes}, not {$settle::fine_codes}"
        }
    }
    set fit [dict create coarse $locked curves $curves]

    # The curve falls with the fine code, and the preset is the code nearest
    # the target on it.
    set best ""
    for {set fine 0} {$fine <= 255} {incr fine} {
        set error_hz [expr {abs([settle::model_hz $fit $locked $fine] - $target_hz)}]
        if {$best eq "" || $error_hz < $best_error} {
            set best $fine
            set best_error $error_hz
        }
    }
    lassign [dict get $curves 0] first middle last
    set segment [expr {$best < [lindex $middle 0] ? [list $first $middle] : [list $middle $last]}]
    lassign $segment low high
    set hz_per_fine [expr {([lindex $low 1] - [lindex $high 1]) / double([lindex $high 0] - [lindex $low 0])}]
    if {$hz_per_fine <= 0} {
        error "the fine gain at coarse $locked is [format %.1f [expr {$hz_per_fine / 1e3}]] kHz a code, not positive"
    }
    set mid_below [settle::model_hz $fit [expr {$locked - 1}] $settle::mid_fine]
    set mid_above [settle::model_hz $fit [expr {$locked + 1}] $settle::mid_fine]
    set step_hz [expr {($mid_below - $mid_above) / 2.0}]
    if {$step_hz <= 0} {
        error "the coarse step at coarse $locked is [format %.2f [expr {$step_hz / 1e6}]] MHz, not positive"
    }

    dict set fit preset_fine  $best
    dict set fit preset_hz    [settle::model_hz $fit $locked $best]
    dict set fit khz_per_fine [expr {$hz_per_fine / 1e3}]
    dict set fit step_mhz     [expr {$step_hz / 1e6}]
    return $fit
}

# Global parameters of the settling-run DCO.
proc settle::dco_parameters {fit} {
    set parameters [dict create dco_coarse_fit [dict get $fit coarse]]
    set index 1
    foreach fine $settle::fine_codes {
        dict set parameters dco_fine_fit$index $fine
        incr index
    }
    foreach {offset name} {-1 minus 0 lock 1 plus} {
        set index 1
        foreach pair [dict get $fit curves $offset] {
            dict set parameters dco_ghz_$name$index [format %.7f [expr {[lindex $pair 1] / 1e9}]]
            incr index
        }
    }
    return $parameters
}

# -----------------------------------------------------------------------------
# Divider delay
# -----------------------------------------------------------------------------

# wrdata with one time scale and vector names: a header of names, then rows
# of time and one value a name.
proc settle::read_waves {path names} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    set header [lindex $lines 0]
    if {[llength $header] != [llength $names] + 1} {
        error "waveform header '$header' does not hold time and $names"
    }
    set times {}
    set count [llength $names]
    for {set i 0} {$i < $count} {incr i} {
        set column($i) {}
    }
    set previous ""
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $count + 1} {
            error "waveform row has [llength $line] fields: $line"
        }
        foreach value $line {
            if {![settle::is_number $value]} {
                error "waveform value '$value' is not a number"
            }
        }
        set time [lindex $line 0]
        if {$previous ne "" && $time <= $previous} {
            error "waveform times $previous s and $time s do not rise"
        }
        set previous $time
        lappend times $time
        for {set i 0} {$i < $count} {incr i} {
            lappend column($i) [lindex $line [expr {$i + 1}]]
        }
    }
    if {[llength $times] < 2} {
        error "no waveform rows in $path"
    }
    set waves [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict set waves [lindex $names $i] [list $times $column($i)]
    }
    return $waves
}

# Zero crossings of a sampled signal, linearly interpolated, as {time rise}
# pairs with rise 1 for a rising and 0 for a falling crossing.
proc settle::crossings {times values} {
    set result {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set a [lindex $values [expr {$i - 1}]]
        set b [lindex $values $i]
        if {($a < 0 && $b >= 0) || ($a >= 0 && $b < 0)} {
            set ta [lindex $times [expr {$i - 1}]]
            set tb [lindex $times $i]
            lappend result [list [expr {$ta + ($tb - $ta) * $a / ($a - $b)}] [expr {$b >= 0}]]
        }
    }
    return $result
}

# Traces a DIV rise back through the chain: each stage's edge is caused by
# the latest edge of its input before it, which holds while every stage's
# delay is under half its input's period. Returns {name time} pairs from DIV
# to the tank.
proc settle::trace_edge {chain after_s} {
    lassign [lindex $chain 0] name edges
    set start ""
    foreach edge $edges {
        lassign $edge time rise
        if {$rise && $time > $after_s} {
            set start $time
        }
    }
    if {$start eq ""} {
        error "no DIV rise after [format %.2f [expr {$after_s * 1e9}]] ns"
    }
    set trace [list [list $name $start]]
    set time $start
    foreach stage [lrange $chain 1 end] {
        lassign $stage name edges
        set cause ""
        foreach edge $edges {
            if {[lindex $edge 0] < $time} {
                set cause [lindex $edge 0]
            }
        }
        if {$cause eq ""} {
            error "no $name edge before [format %.4f [expr {$time * 1e9}]] ns"
        }
        lappend trace [list $name $cause]
        set time $cause
    }
    return $trace
}

# Delays of the traced DIV rise: from the tank edge to DIV and to q2, the
# node that the settling-run divider draws.
proc settle::divider_delays {path after_s} {
    set names [dict keys $settle::divider_chain]
    set waves [settle::read_waves $path $names]
    set chain {}
    foreach name $names {
        lassign [dict get $waves $name] times values
        lappend chain [list $name [settle::crossings $times $values]]
    }
    set trace [settle::trace_edge $chain $after_s]
    set times [dict create {*}[join $trace]]
    return [dict create \
        divider_s [expr {[dict get $times div] - [dict get $times tank]}] \
        core_s    [expr {[dict get $times q2] - [dict get $times tank]}] \
        trace     $trace]
}
