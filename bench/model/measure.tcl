# =============================================================================
# measure.tcl      ISF, noise sums, Fourier terms and figures file
# =============================================================================

namespace eval measure {
    namespace export read_columns crossings rising_crossings latest_before isf periodic_value source_noise \
        fourier_amplitude line_step edge_jitter fine_code nearest_coarse write_json
}

proc measure::number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "$what \"$value\" is not a finite number"
    }
    return $value
}

# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------

# ngspice's wrdata writes a time column and a value column for every vector.
# The first pair is kept as two lists.
proc measure::read_columns {path} {
    if {![file readable $path]} {
        error "waveform file $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set times {}
    set values {}
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] < 2} {
            error "waveform file $path: line \"$line\" has no time and value"
        }
        lassign $line time value
        lappend times [number $time "time"]
        lappend values [number $value "value"]
    }
    if {[llength $times] < 3} {
        error "waveform file $path holds fewer than three points"
    }
    return [list $times $values]
}

# Times where the waveform crosses the level, going up (rise), down (fall) or
# either way (both), by linear interpolation.
proc measure::crossings {times values direction {level 0.0}} {
    if {$direction ni {rise fall both}} {
        error "direction \"$direction\" is not rise, fall or both"
    }
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    set result {}
    set previous_t [lindex $times 0]
    set previous_v [expr {[lindex $values 0] - $level}]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set v [expr {$v - $level}]
        if {$t < $previous_t} {
            error "time falls at $t s"
        }
        if {$t == $previous_t} {
            continue
        }
        set up [expr {$previous_v < 0 && $v >= 0}]
        set down [expr {$previous_v > 0 && $v <= 0}]
        if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
            lappend result [expr {$previous_t + ($t - $previous_t) * (-$previous_v) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

proc measure::rising_crossings {times values {level 0.0}} {
    return [crossings $times $values rise $level]
}

# The latest of the times that lies before the given one.
proc measure::latest_before {times moment} {
    set latest {}
    foreach t $times {
        if {$t < $moment && ($latest eq "" || $t > $latest)} {
            set latest $t
        }
    }
    if {$latest eq ""} {
        error "no crossing lies before [format %.4e $moment] s"
    }
    return $latest
}

# -----------------------------------------------------------------------------
# Impulse sensitivity from kicks
# -----------------------------------------------------------------------------

# The crossings of each quiet window (the settle time after a kick is left
# out, and the window before the first kick is as long as the kick spacing,
# so that the oscillator's start stays out) give a line t = t0 + n T. The shift of a kick is the change of t0
# between the windows before and after it, both lines read at the same cycle
# count with the mean of their periods, so a slow drift of the period does
# not enter. A delay is a phase lag, so the sensitivity is
# -2 pi shift / (T dq) in rad per coulomb. The phase x of a kick is taken
# from the rising crossing of the window before it.
proc measure::isf {crossings kicks charge_c settle_s} {
    number $charge_c "kick charge"
    if {$charge_c == 0} {
        error "kick charge is zero"
    }
    if {[llength $kicks] < 2} {
        error "an ISF needs two kicks or more, got [llength $kicks]"
    }
    set count [llength $crossings]
    if {$count < 8} {
        error "an ISF needs more crossings than $count"
    }
    set first [expr {2 * [lindex $kicks 0] - [lindex $kicks 1]}]
    set bounds [concat [list $first] $kicks [list Inf]]
    set windows {}
    for {set w 0} {$w <= [llength $kicks]} {incr w} {
        set from [expr {[lindex $bounds $w] + $settle_s}]
        set to [lindex $bounds $w+1]
        set sum_n 0.0
        set sum_t 0.0
        set points {}
        for {set n 0} {$n < $count} {incr n} {
            set t [lindex $crossings $n]
            if {$t > $from && $t < $to} {
                lappend points [list $n $t]
            }
        }
        if {[llength $points] < 3} {
            error "window [expr {$w}] from $from to $to s holds fewer than three crossings"
        }
        foreach point $points {
            lassign $point n t
            set sum_n [expr {$sum_n + $n}]
            set sum_t [expr {$sum_t + $t}]
        }
        set mean_n [expr {$sum_n / [llength $points]}]
        set mean_t [expr {$sum_t / [llength $points]}]
        set top 0.0
        set bottom 0.0
        foreach point $points {
            lassign $point n t
            set top [expr {$top + ($n - $mean_n) * ($t - $mean_t)}]
            set bottom [expr {$bottom + ($n - $mean_n) ** 2}]
        }
        set period [expr {$top / $bottom}]
        if {$period <= 0} {
            error "window $w gives no positive period"
        }
        lappend windows [list $mean_n $mean_t $period]
    }
    set result {}
    for {set k 0} {$k < [llength $kicks]} {incr k} {
        lassign [lindex $windows $k] n_before t_before period_before
        lassign [lindex $windows $k+1] n_after t_after period_after
        set period [expr {($period_before + $period_after) / 2.0}]
        set kick [lindex $kicks $k]
        set shift [expr {($t_after - $period * $n_after) - ($t_before - $period * $n_before)}]
        set phase [expr {($kick - ($t_before - $period_before * $n_before)) / $period_before}]
        set phase [expr {$phase - floor($phase)}]
        lappend result [list $phase [expr {-2.0 * acos(-1) * $shift / ($period * $charge_c)}]]
    }
    return [lsort -real -index 0 $result]
}

# Value of a periodic function of phase, sampled as {x y} pairs over one
# cycle, by linear interpolation that wraps at the cycle's ends.
proc measure::periodic_value {points x} {
    set x [expr {$x - floor($x)}]
    set points [lsort -real -index 0 $points]
    set count [llength $points]
    if {$count < 2} {
        error "a periodic function needs two points or more"
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $points $i] x0 y0
        lassign [lindex $points [expr {($i + 1) % $count}]] x1 y1
        if {$i == $count - 1} {
            set x1 [expr {$x1 + 1.0}]
        }
        set xx $x
        if {$xx < $x0} {
            set xx [expr {$xx + 1.0}]
        }
        if {$xx >= $x0 && $xx <= $x1} {
            if {$x1 == $x0} {
                return $y0
            }
            return [expr {$y0 + ($y1 - $y0) * ($xx - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $points 0 1]
}

# -----------------------------------------------------------------------------
# Phase noise of one source
# -----------------------------------------------------------------------------

# Each bias point is {x white amplitudes}: the source's current density into
# the tank in A^2/Hz in its white region, and for each of its devices the
# signed flicker amplitude sqrt(F) in A, F being the density times the
# frequency, with the sign of the device's transfer into the tank at that
# point. With s(x) the sensitivity in rad/C,
#   L(df)  = 10 log10( mean(s^2 W) / (2 (2 pi df)^2) )
#   corner = sum over devices of mean(s a)^2, over mean(s^2 W)
# which are the method notes' relations with Gamma_eff = s sqrt(W / W_max),
# the devices' flicker being independent of each other.
proc measure::source_noise {isf points {offset_hz 1e6}} {
    if {[llength $points] < 2} {
        error "a source needs two bias points or more"
    }
    set sum_white 0.0
    set devices ""
    set sums {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "bias point \"$point\" is not a phase, a white density and flicker amplitudes"
        }
        lassign $point x white amplitudes
        number $x "bias phase"
        number $white "white density"
        if {$white < 0} {
            error "negative noise density at phase $x"
        }
        if {$devices eq ""} {
            set devices [llength $amplitudes]
            set sums [lrepeat $devices 0.0]
        } elseif {[llength $amplitudes] != $devices} {
            error "bias point at phase $x has [llength $amplitudes] flicker amplitudes against $devices"
        }
        set s [periodic_value $isf $x]
        set sum_white [expr {$sum_white + $s * $s * $white}]
        set i 0
        foreach amplitude $amplitudes {
            number $amplitude "flicker amplitude"
            lset sums $i [expr {[lindex $sums $i] + $s * $amplitude}]
            incr i
        }
    }
    set count [llength $points]
    set mean_white [expr {$sum_white / $count}]
    if {$mean_white <= 0} {
        error "the source injects no white noise where the oscillator is sensitive"
    }
    set converted 0.0
    foreach sum $sums {
        set converted [expr {$converted + ($sum / $count) ** 2}]
    }
    set omega [expr {2.0 * acos(-1) * $offset_hz}]
    return [dict create \
        l_dbc     [expr {10.0 * log10($mean_white / (2.0 * $omega * $omega))}] \
        corner_hz [expr {$converted / $mean_white}]]
}

# -----------------------------------------------------------------------------
# Supply current
# -----------------------------------------------------------------------------

# Amplitude of the component at freq over [from, to], trapezoids on the
# simulator's own time points. The window must hold whole periods.
proc measure::fourier_amplitude {times values freq from to} {
    number $freq "frequency"
    if {$to <= $from} {
        error "window from $from to $to s is empty"
    }
    set periods [expr {($to - $from) * $freq}]
    if {abs($periods - round($periods)) > 1e-3 || round($periods) < 1} {
        error "window of [format %.4f $periods] periods is not a whole number of them"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window from $from to $to s lies outside the waveform"
    }
    set w [expr {2.0 * acos(-1) * $freq}]
    set real 0.0
    set imaginary 0.0
    set previous {}
    foreach t $times v $values {
        set t [expr {min(max($t, $from), $to)}]
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {$t > $t0} {
                set real [expr {$real + 0.5 * ($t - $t0) * ($v0 * cos($w * $t0) + $v * cos($w * $t))}]
                set imaginary [expr {$imaginary + 0.5 * ($t - $t0) * ($v0 * sin($w * $t0) + $v * sin($w * $t))}]
            }
        }
        set previous [list $t $v]
    }
    return [expr {2.0 / ($to - $from) * hypot($real, $imaginary)}]
}

# -----------------------------------------------------------------------------
# TDC step from the lines
# -----------------------------------------------------------------------------

# Vernier step as the slow line's stage delay less the fast line's. The
# rising crossings of the first and last taps of both lines in one
# conversion come as a dict of s_t0, s_t14, f_t0 and f_t14 in seconds.
proc measure::line_step {crossings {stages 14}} {
    foreach line {s f} {
        foreach tap [list 0 $stages] {
            set key ${line}_t$tap
            if {![dict exists $crossings $key]} {
                error "tap crossing $key was not measured"
            }
            number [dict get $crossings $key] "tap crossing $key"
        }
        set span_$line [expr {[dict get $crossings ${line}_t$stages] - [dict get $crossings ${line}_t0]}]
        if {[set span_$line] <= 0} {
            error "line $line: tap $stages does not cross after tap 0"
        }
    }
    set step [expr {($span_s - $span_f) / double($stages)}]
    if {$step <= 0} {
        error "the slow line is not slower than the fast one ([format %.3f [expr {$step * 1e12}]] ps a stage)"
    }
    return $step
}

# -----------------------------------------------------------------------------
# Edge jitter and codes
# -----------------------------------------------------------------------------

# rms jitter of an edge from the rms output noise at its switching point
# and the edge's slew in V/s.
proc measure::edge_jitter {noise_v slew} {
    number $noise_v "output noise"
    number $slew "slew"
    if {$noise_v < 0} {
        error "output noise $noise_v V is negative"
    }
    if {$slew == 0} {
        error "an edge with zero slew has no jitter figure"
    }
    return [expr {$noise_v / abs($slew)}]
}

# Coarse code whose frequency at mid fine code lies nearest the target, from
# a dict of code to Hz.
proc measure::nearest_coarse {frequencies target_hz} {
    if {[dict size $frequencies] == 0} {
        error "no coarse code was measured"
    }
    set best {}
    dict for {code hz} $frequencies {
        number $hz "frequency of coarse code $code"
        if {$hz <= 0} {
            error "coarse code $code has no frequency"
        }
        set distance [expr {abs($hz - $target_hz)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

# Fine code nearest the target from two points of the locked coarse code,
# held to the bank's range.
proc measure::fine_code {low_code low_hz high_code high_hz target_hz} {
    foreach value [list $low_hz $high_hz $target_hz] {
        number $value "frequency"
    }
    if {$high_code == $low_code || $high_hz == $low_hz} {
        error "fine points at codes $low_code and $high_code do not give a slope"
    }
    set slope [expr {($high_hz - $low_hz) / double($high_code - $low_code)}]
    set code [expr {round($low_code + ($target_hz - $low_hz) / $slope)}]
    return [expr {min(255, max(0, $code))}]
}

# -----------------------------------------------------------------------------
# Figures file
# -----------------------------------------------------------------------------

# A Tcl value as JSON. The shape says what each part is: a dict given as
# {object {key {type value} ...}}, a list as {array {type value} ...}, and
# leaves as {number x} or {string s}. A number that is not finite is an error.
proc measure::write_json {shape {indent ""}} {
    set rest [lassign $shape type]
    set inner "$indent  "
    switch -- $type {
        number {
            set value [lindex $rest 0]
            number $value "figure"
            return [expr {[string is entier -strict $value] ? $value : [format %.10g $value]}]
        }
        string {
            set value [lindex $rest 0]
            return "\"[string map {\\ \\\\ \" \\\"} $value]\""
        }
        object {
            set items {}
            foreach {key value} [lindex $rest 0] {
                lappend items "$inner\"$key\": [write_json $value $inner]"
            }
            return "\{\n[join $items ",\n"]\n$indent\}"
        }
        array {
            set items {}
            foreach value $rest {
                lappend items [write_json $value $inner]
            }
            return "\[[join $items ", "]\]"
        }
        default {
            error "unknown JSON part \"$type\""
        }
    }
}
