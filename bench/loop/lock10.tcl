# =============================================================================
# lock10.tcl      Ten reference cycles of the transistor loop from lock
# =============================================================================

namespace eval loop {}

# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

# ngspice writes nan and inf for a failed point, and Tcl takes both as doubles.
proc loop::is_finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# A wrdata file with one time column and the given number of signal columns.
# A first line of names is skipped. Returns one list a column, time first.
proc loop::read_waves {path signals} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set width [expr {$signals + 1}]
    set columns [lrepeat $width {}]
    set line_number 0
    set previous ""
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$line_number == 1 && ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != $width} {
            error "$path line $line_number has [llength $fields] fields, not $width"
        }
        foreach value $fields {
            if {![loop::is_finite $value]} {
                error "$path line $line_number: '$value' is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time < $previous} {
            error "$path line $line_number: time $time s runs backwards"
        }
        set previous $time
        for {set i 0} {$i < $width} {incr i} {
            lset columns $i end+1 [lindex $fields $i]
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "$path holds fewer than two time points"
    }
    return $columns
}

# Times at which the signal rises through the level, interpolated linearly
# between time points.
proc loop::rising_crossings {times values level} {
    set crossings {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level && $t1 > $t0} {
            lappend crossings [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $crossings
}

# The signal at time t, interpolated linearly between time points.
proc loop::value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t s lies outside the waveforms"
    }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 >= $t} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($t - $t0) / ($t1 - $t0) * ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [lindex $values end]
}

# -----------------------------------------------------------------------------
# DCO cycles between DIV rises
# -----------------------------------------------------------------------------

# The DIV rise nearest to REF rise index first_ref and the cycles rises that
# follow it. REF rise n is REF edge n, because REF starts low.
proc loop::div_rises_from {ref_rises div_rises first_ref cycles period_s} {
    if {$first_ref >= [llength $ref_rises]} {
        error "REF rose [llength $ref_rises] times, so REF edge $first_ref is missing"
    }
    set ref [lindex $ref_rises $first_ref]
    set nearest -1
    set index 0
    foreach rise $div_rises {
        if {abs($rise - $ref) < 0.5 * $period_s
                && ($nearest < 0 || abs($rise - $ref) < abs([lindex $div_rises $nearest] - $ref))} {
            set nearest $index
        }
        incr index
    }
    if {$nearest < 0} {
        error "no DIV rise within half a REF period of REF edge $first_ref"
    }
    set chosen [lrange $div_rises $nearest [expr {$nearest + $cycles}]]
    if {[llength $chosen] != $cycles + 1} {
        error "[llength $chosen] DIV rises from REF edge $first_ref on, not [expr {$cycles + 1}]"
    }
    return $chosen
}

# Tank rises t with div(k) <= t < div(k + 1), one count a DIV cycle.
proc loop::cycle_counts {div_rises tank_rises} {
    if {[llength $div_rises] < 2} {
        error "a DIV cycle needs two DIV rises, got [llength $div_rises]"
    }
    set counts {}
    foreach start [lrange $div_rises 0 end-1] stop [lrange $div_rises 1 end] {
        if {$stop <= $start} {
            error "DIV rises at $start s and $stop s are out of order"
        }
        set count 0
        foreach rise $tank_rises {
            if {$rise >= $start && $rise < $stop} {
                incr count
            }
        }
        lappend counts $count
    }
    return $counts
}

# 32 when every cycle counts 32, else the count farthest from 32. Of two
# equally far, the lower is taken, so the figure does not depend on order.
proc loop::count_figure {counts {ratio 32}} {
    if {[llength $counts] == 0} {
        error "no DCO cycle counts"
    }
    set worst $ratio
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 0} {
            error "'$count' is not a cycle count"
        }
        set distance [expr {abs($count - $ratio)}]
        set worst_distance [expr {abs($worst - $ratio)}]
        if {$distance > $worst_distance || ($distance == $worst_distance && $count < $worst)} {
            set worst $count
        }
    }
    return $worst
}

# Mean tank period over the rises in from <= t < to.
proc loop::mean_period {tank_rises from to} {
    set inside {}
    foreach rise $tank_rises {
        if {$rise >= $from && $rise < $to} {
            lappend inside $rise
        }
    }
    if {[llength $inside] < 2} {
        error "[llength $inside] tank rises between $from s and $to s, too few for a period"
    }
    return [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
}

# -----------------------------------------------------------------------------
# Sign of the correction
# -----------------------------------------------------------------------------

# The error is the DIV lag at the TDC's pins at the first word, measured
# on the waveforms rather than read from the word, because the TDC's zero
# still moves with the fast line's rail in the first cycles. It must exceed
# one step. A higher fine code adds capacitance and slows the DCO. The loop
# corrects the right way (+1) when the fine code moves against the error and
# the tank period over the last cycle moves against it as well: shorter
# after a late DIV, longer after an early one. Either moving with the error
# gives -1. The run cannot decide, and fails, when the fine code has not
# moved or the period has moved by less than a quarter of what the fine
# code's change predicts at the corner's fine gain.
proc loop::correction_sign {lag_s step_s fine_first fine_last period_first_s period_last_s khz_per_fine} {
    foreach {name value} [list "first fine code" $fine_first "last fine code" $fine_last] {
        if {![string is integer -strict $value]} {
            error "$name '$value' is not an integer"
        }
    }
    if {![loop::is_finite $lag_s]} {
        error "DIV lag '$lag_s' is not a number"
    }
    foreach {name value} [list "step" $step_s "first period" $period_first_s \
                               "last period" $period_last_s "fine gain" $khz_per_fine] {
        if {![loop::is_finite $value] || $value <= 0} {
            error "$name '$value' is not a positive number"
        }
    }
    if {abs($lag_s) <= $step_s} {
        error [format "the DIV lag of %.2f ps lies within one step, so the error has no sign" \
            [expr {$lag_s * 1e12}]]
    }
    set error_sign [expr {$lag_s > 0 ? 1 : -1}]

    set fine_change [expr {$fine_last - $fine_first}]
    if {$fine_change == 0} {
        error "the fine code stayed at $fine_first, so the correction has no sign"
    }
    set expected [expr {$period_first_s * $period_first_s * $fine_change * $khz_per_fine * 1e3}]
    set change [expr {$period_last_s - $period_first_s}]
    if {abs($change) < 0.25 * abs($expected)} {
        error [format "the tank period moved %.3g fs, less than a quarter of the %.3g fs that %d fine codes predict" \
            [expr {$change * 1e15}] [expr {$expected * 1e15}] $fine_change]
    }
    if {$fine_change * $error_sign < 0 && $change * $error_sign < 0} {
        return 1
    }
    return -1
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

# The run is started only when the file is the script, so the tests can
# source the procedures above.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {

set bench_name lock10
source [file join [pwd] bench loop loop_bench.tcl]

# -----------------------------------------------------------------------------
# Corner and deck files
# -----------------------------------------------------------------------------

set dir    $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)
set start  [clock milliseconds]
if {[catch {loop::bench_setup $root} setup]} {
    fail $setup
}
set devices      [dict get $setup devices]
set khz_per_fine [dict get $setup khz_per_fine]

# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------

# The logic starts from its presets in the bench's wrapper, as loop_phase
# and settle do: reset is released before REF edge 0, no register is
# written, and the gear register keeps its reset, so the loop tracks from
# its first update. DIV's first period after the release is irregular, so
# the ten cycles are counted from REF edge 1. The first word is taken at
# edge 2 and nine follow up to edge 10, whose last update, at edge 9, comes
# before the tenth cycle. The tank period is taken over the first two
# cycles, before the first update at edge 5, and over the last.
set cycles 10
set words  9

# The waveforms must hold the DIV rise that ends the tenth cycle. At slow
# REF reaches the core about 0.25 ns after its nominal edge and DIV follows
# it by about 0.1 ns, past the loop runs' usual 0.3 ns.
set stop_margin_s 0.6e-9

# Started in lock with a small error: DIV 2.5 steps late at the TDC's pins,
# a first word of +5, so that the error has a sign.
set start_lag_steps 2.5

# The lock pass is 48 ns long, so a shorter replica pass, whose rails may
# still move by 1 mV over its last eight cycles, keeps the TDC's zero within
# a step over the run. At slow 16 cycles left 1.27 mV.

set period_s [dict get $setup settings period_s]

# Tank, DIV, REF and the line rails at every time point
set control [join [list \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "let tank = v(xtop.tankp) - v(xtop.tankn)" \
    "wrdata waves.txt tank v(xtop.div) v(xtop.ref_core) v(xtop.vreg_s) v(xtop.vreg_f)"] \n]

set settings [dict merge [dict get $setup settings] [dict create \
    hold_cycles        2 \
    words_total        $words \
    window             $words \
    replica_cycles     20 \
    replica_drift_limit_v 1.0e-3 \
    stop_margin_s      $stop_margin_s \
    start_lag_steps    $start_lag_steps \
    lock_title         "Imatra-Lock whole loop, ten cycles from lock" \
    lock_control       $control]]
dict unset settings acquire

file delete [file join $dir waves.txt]
if {[catch {loop::lock_run $dir $settings $khz_per_fine} result]} {
    fail $result
}
set wall_s [expr {([clock milliseconds] - $start) / 1000.0}]

set figures [dict get $result figures]
set samples [dict get $result lock samples]

# -----------------------------------------------------------------------------
# Counts and sign
# -----------------------------------------------------------------------------

set count_edge [expr {[loop::edge_first_word [dict get $result settings]] - 1}]
set half [expr {$vdd / 2.0}]
if {[catch {
    lassign [loop::read_waves [file join $dir waves.txt] 5] times tank div ref rail_s rail_f
    set tank_rises [loop::rising_crossings $times $tank 0.0]
    set ref_rises  [loop::rising_crossings $times $ref $half]
    set div_rises  [loop::div_rises_from $ref_rises [loop::rising_crossings $times $div $half] \
                        $count_edge $cycles $period_s]
    set counts     [loop::cycle_counts $div_rises $tank_rises]
    set count      [loop::count_figure $counts]
    set period_first [loop::mean_period $tank_rises [lindex $div_rises 0] [lindex $div_rises 2]]
    set period_last  [loop::mean_period $tank_rises [lindex $div_rises end-1] [lindex $div_rises end]]
} message]} {
    fail "counts: $message"
}
puts stderr "lock10: DCO cycles in each DIV cycle from REF edge $count_edge: $counts"

set words {}
set fines {}
foreach sample $samples {
    lappend words [dict get $sample word]
    lappend fines [dict get $sample fine]
}
puts stderr "lock10: words $words"
puts stderr "lock10: fine codes at the REF rises that read them $fines"
set fine_first [lindex $fines 0]
set fine_last  [lindex $fines end]
set lag_first [expr {[lindex $div_rises 0] - [lindex $ref_rises $count_edge]}]
set last_ref  [lindex $ref_rises [expr {$count_edge + $cycles}]]
if {$last_ref eq ""} {
    fail "REF edge [expr {$count_edge + $cycles}] is missing from the waveforms"
}
set lag_last [expr {[lindex $div_rises end] - $last_ref}]

# line rails against the replica pass's settled levels at the first and
# last REF edges
set settled [loop::replica_rails [dict get $result replica]]
set rails {}
foreach edge_time [list [lindex $ref_rises $count_edge] $last_ref] {
    foreach rail [list $rail_s $rail_f] preset [list [dict get $settled supply_s] [dict get $settled supply_f]] {
        if {[catch {loop::value_at $times $rail $edge_time} level]} {
            fail "line rails: $level"
        }
        lappend rails [expr {1e3 * ($level - $preset)}]
    }
}

set sign_error ""
if {[catch {loop::correction_sign $lag_first [expr {$period_s / 323.0}] $fine_first $fine_last \
        $period_first $period_last $khz_per_fine} sign]} {
    set sign_error $sign
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

puts "count = $count"
if {$sign_error eq ""} {
    puts "sign = $sign"
}
puts "start_word = [lindex $words 0]"
puts "words = [llength $words]"
puts "bubbles = [dict get $figures bubbles]"
puts "fine_first = $fine_first"
puts "fine_last = $fine_last"
puts [format "lag_first_ps = %.2f" [expr {$lag_first * 1e12}]]
puts [format "lag_last_ps = %.2f" [expr {$lag_last * 1e12}]]
puts [format "period_first_ps = %.5f" [expr {$period_first * 1e12}]]
puts [format "period_last_ps = %.5f" [expr {$period_last * 1e12}]]
foreach name {vreg_s_first_mv vreg_f_first_mv vreg_s_last_mv vreg_f_last_mv} value $rails {
    puts [format "%s = %.2f" $name $value]
}
loop::print_tuning [dict get $setup tuning]
loop::print_run_figures $result $wall_s $devices

if {$sign_error ne ""} {
    fail "sign: $sign_error"
}

}
