# =============================================================================
# dco.tcl      DCO codes, pushing, ISF kicks and source noise
# =============================================================================

namespace eval dco {}

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

set dco::search_first   6e-9
set dco::search_dwell   7e-9
set dco::run_ns         4.3
set dco::window_from_ns 2.0
set dco::window_periods 16
set dco::coarse_start   32
set dco::coarse_second  16
set dco::fine_mid       128
set dco::fine_offset    32
set dco::supply_step    0.02

# ISF: kicks one phase step apart, each after seven periods of recovery. The
# first crossings after a kick are left out while the swing recovers.
set dco::kicks          20
set dco::kick_cycles    7
set dco::kick_charge    5e-15
set dco::kick_ps        {2 2 2}
set dco::isf_start_ns   2.5
set dco::isf_settle_ns  0.4
set dco::isf_step_ps    2
set dco::bias_points    16

# .noise of the held tank: white level read at the DCO frequency, flicker from
# the lowest decade against the 10 MHz level.
set dco::flicker_hz     1e4
set dco::flat_hz        1e7

# Source groups by instance path, matched in order; every generator not
# matched counts as the banks and the detector.
set dco::sense_gain 0.5e6
set dco::groups {
    sense  {onoise_rsense}
    pair   {*xcore.xq1.* *xcore.xq2.*}
    caps   {*xcore.xc1.* *xcore.xc2.* *xcore.xc8.* *xcore.xc9.* *xcore.xc10.* *xcore.xc11.*}
    base   {*xcore.xr1.* *xcore.xr2.*}
    coil   {*xcoil.*}
    tail   {*xcore.* *xbias.*}
}

# Slew of a rising edge of a node that swings from base to full, over 40 to 60 %
# of the swing, after td. Measures alone are used, because this ngspice's
# measure has no deriv and its deriv function stalled on a long run.
proc edge_slew {session node full td {send session_send} {base 0.0}} {
    set low [expr {$base + 0.4 * ($full - $base)}]
    set high [expr {$base + 0.6 * ($full - $base)}]
    set values [parse_values [$send $session [list \
        "meas tran edge_low when v($node)=$low rise=1 td=$td"]]]
    set from [value $values edge_low "40 % crossing of $node"]
    set values [parse_values [$send $session [list \
        "meas tran edge_high when v($node)=$high rise=1 td=[format %.9e [expr {$from - 1e-13}]]"]]]
    set to [value $values edge_high "60 % crossing of $node"]
    if {$to <= $from} {
        fail "edge of $node: 60 % crossing at $to s is not after the 40 % one at $from s"
    }
    return [expr {($high - $low) / ($to - $from)}]
}

proc dco::bit {code k} {
    return [expr {($code >> $k) & 1}]
}

# -----------------------------------------------------------------------------
# Deck of the DCO with bank drivers and divider load
# -----------------------------------------------------------------------------

# As the dco bench: codes held through 500 ohm from the operating point, tail
# search by pulse sources, divider held in reset for the operating point and
# released 50 ps in, and a 20 mV kick on the tank. A kick source across the
# tank stays at zero until the ISF run writes its pulses.
proc dco::deck {} {
    global header netlist root
    set lines [list "* model bench: DCO codes, pushing and ISF" \
        ".include $header" \
        ".include $netlist" \
        ".include $root/analog/dco/dco.spice" \
        ".include $root/analog/divider/divider.spice" \
        "" \
        ".param coarse_code = 32" \
        ".param fine_code   = 128" \
        ".param tail_code   = 7" \
        ".param search      = 1" \
        ".param first       = 6n" \
        ".param dwell       = 7n" \
        ".func  bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}" \
        "" \
        "vdco     vdd_dco  0  {vdd}" \
        "vsupply  vdd      0  {vdd}" \
        "xbias  vbn vbp vdd 0  bias_core" \
        "venable  en_src  0  {vdd}" \
        "renable  en_src  en  500" \
        ""]
    for {set k 0} {$k < 6} {incr k} {
        lappend lines "vc$k  c${k}_src  0  {vdd*bit(coarse_code,$k)}" "rc$k  c${k}_src  c$k  500"
    }
    for {set k 0} {$k < 8} {incr k} {
        lappend lines "vf$k  f${k}_src  0  {vdd*bit(fine_code,$k)}" "rf$k  f${k}_src  f$k  500"
    }
    lappend lines "" \
        "vt0  t0_src  0  pulse({vdd*(search + (1-search)*bit(tail_code,0))} {vdd*(1-search)*bit(tail_code,0)} {first} 30p 30p {dwell-30p} {2*dwell})" \
        "vt1  t1_src  0  pulse({vdd*(search + (1-search)*bit(tail_code,1))} {vdd*(1-search)*bit(tail_code,1)} {first+dwell} 30p 30p {2*dwell-30p} {4*dwell})" \
        "vt2  t2_src  0  pulse({vdd*(search + (1-search)*bit(tail_code,2))} {vdd*(1-search)*bit(tail_code,2)} {first+3*dwell} 30p 30p {4*dwell-30p} {8*dwell})" \
        "rt0  t0_src  t0  500" \
        "rt1  t1_src  t1  500" \
        "rt2  t2_src  t2  500" \
        "" \
        "xdco  tankp tankn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 t0 t1 t2 en vbn amp_osc amp_ok vdd_dco 0  dco" \
        "vreset  reset_src  0  pulse(0 {vdd} 50p 30p 30p 1 2)" \
        "rreset  reset_src  rst_n  500" \
        "xdiv  tankp tankn div out2p out2n rst_n 0 0 0 en vbn vdd 0  divider" \
        "* DIV into the TDC's entry cell on a rail near the fast line's, and its route" \
        "vrail_div  rail_div  0  {0.63*vdd}" \
        "xdiv_entry  div vdd div_next rail_div 0  tdc_entry" \
        "xdiv_wire  div 0  cparasitic c=10f" \
        "" \
        "* charge kicks for the ISF, zero until written" \
        "ikick  tankn  tankp  pwl(0 0 1 0)" \
        "" \
        ".ic v(tankp)={vdd+0.02} v(tankn)={vdd-0.02}" \
        ".nodeset v(xdco.xcore.basep)={vdd} v(xdco.xcore.basen)={vdd} v(xdco.xcore.tail)=0.35" \
        ".option klu" \
        ".end"
    return [join $lines "\n"]
}

# -----------------------------------------------------------------------------
# Runs in the session
# -----------------------------------------------------------------------------

# Frequency, supply current and swing of one code run, read after the
# tank's start. Extra measures are appended to the same batch.
proc dco::code_run {session coarse fine tail {extra {}}} {
    global vdd
    set from [format %.3fn $dco::window_from_ns]
    set commands [list \
        "alterparam search = 0" \
        "alterparam tail_code = $tail" \
        "alterparam coarse_code = $coarse" \
        "alterparam fine_code = $fine" \
        "reset" \
        "tran 2.4p ${dco::run_ns}n 0 2.4p" \
        "let tank = v(tankp) - v(tankn)" \
        "meas tran tspan trig tank val=0 td=$from rise=1 targ tank val=0 td=$from rise=[expr {$dco::window_periods + 1}]" \
        "meas tran isupply avg i(vdco) from=$from to=[expr {$dco::run_ns - 0.1}]n" \
        "meas tran vtop max v(tankp) from=$from to=[expr {$dco::run_ns - 0.1}]n" \
        "meas tran vbottom min v(tankp) from=$from to=[expr {$dco::run_ns - 0.1}]n"]
    set values [parse_values [session_send $session [concat $commands $extra]]]
    set span [value $values tspan "DCO period at codes $coarse, $fine, tail $tail"]
    set result [dict create \
        hz      [expr {$dco::window_periods / $span}] \
        idd_a   [expr {-[value $values isupply "DCO supply current"]}] \
        swing_v [expr {([value $values vtop "tank top"] - [value $values vbottom "tank bottom"]) / 2.0}] \
        values  $values]
    session_send $session [list "destroy all"]
    return $result
}

# The sequencer's tail search at the start codes: code 7 first, one code
# down every dwell, stopped once amp_ok falls. The code in force when it fell
# is too low and the one above it is kept. The last 2.4 ns of the kept code's
# dwell and of the one above it give the frequency and DCO current of both.
proc dco::tail_search {session} {
    set stop [expr {$dco::search_first - 0.5e-9}]
    set output [session_send $session [list \
        "alterparam search = 1" \
        "alterparam coarse_code = $dco::coarse_start" \
        "alterparam fine_code = $dco::fine_mid" \
        "reset" \
        "stop when time > $stop when v(amp_ok) < 0.6" \
        "tran 2.4p [expr {$dco::search_first + 7 * $dco::search_dwell}] 0 2.4p" \
        "let t_stop = time\[length(time) - 1\]" \
        "print t_stop"]]
    set values [parse_values $output]
    set t_stop [value $values t_stop "end of the tail search"]
    if {![regexp {condition met} $output]} {
        fail "tail search: amp_ok stayed high down to tail code 0"
    }
    set step [expr {$t_stop < $dco::search_first ? 0 : 1 + int(floor(($t_stop - $dco::search_first) / $dco::search_dwell))}]
    if {$step < 1} {
        fail "tail search: amp_ok fell before the first step, at [format %.2f [expr {$t_stop * 1e9}]] ns"
    }
    set code [expr {min(7, 8 - $step)}]

    set commands [list "let tank = v(tankp) - v(tankn)"]
    set dwells [list found [expr {7 - $code}]]
    if {$code < 7} {
        lappend dwells above [expr {6 - $code}]
    }
    foreach {name dwell} $dwells {
        set to [expr {$dco::search_first + $dwell * $dco::search_dwell - 0.1e-9}]
        set from [format %.4e [expr {$to - 2.4e-9}]]
        lappend commands \
            "meas tran span_$name trig tank val=0 td=$from rise=1 targ tank val=0 td=$from rise=[expr {$dco::window_periods + 1}]" \
            "meas tran idd_$name avg i(vdco) from=$from to=[format %.4e $to]"
    }
    set values [parse_values [session_send $session $commands]]
    session_send $session [list "delete all" "destroy all"]
    set result [dict create code $code]
    foreach {name dwell} $dwells {
        dict set result $name [dict create \
            hz    [expr {$dco::window_periods / [value $values span_$name "DCO period in the search at tail code [expr {$code + ($name eq "above")}]"]}] \
            idd_a [expr {-[value $values idd_$name "DCO current in the search"]}]]
    }
    return $result
}

# Codes, gain and pushing at the corner. Returns the points, the locked
# codes, the tail code and the pushing figures.
proc dco::frequency_points {session target_hz} {
    set search [tail_search $session]
    set tail [dict get $search code]
    puts stderr "model: tail code $tail"

    # tail pushing between the kept code and the one above it (below it at 7)
    set first [dict get $search found]
    if {[dict exists $search above]} {
        set other [dict get $search above]
    } else {
        set other [code_run $session $dco::coarse_start $dco::fine_mid [expr {$tail - 1}]]
    }
    set tail_pushing [expr {([dict get $other hz] - [dict get $first hz]) / ([dict get $other idd_a] - [dict get $first idd_a])}]

    # coarse estimate from 1/f^2 linear in the coarse code
    set second [code_run $session $dco::coarse_second $dco::fine_mid $tail]
    set u_first [expr {1.0 / [dict get $first hz] ** 2}]
    set u_second [expr {1.0 / [dict get $second hz] ** 2}]
    set slope [expr {($u_first - $u_second) / ($dco::coarse_start - $dco::coarse_second)}]
    if {$slope <= 0} {
        fail "coarse codes $dco::coarse_second and $dco::coarse_start do not lower the frequency"
    }
    set estimate [expr {round($dco::coarse_start + (1.0 / $target_hz ** 2 - $u_first) / $slope)}]
    set estimate [expr {min(62, max(1, $estimate))}]

    set runs [dict create $dco::coarse_start $first $dco::coarse_second $second]
    set locked $estimate
    for {set round 0} {1} {incr round} {
        set near [dict create]
        foreach code [list [expr {$locked - 1}] $locked [expr {$locked + 1}]] {
            if {![dict exists $runs $code]} {
                dict set runs $code [code_run $session $code $dco::fine_mid $tail]
            }
            dict set near $code [dict get $runs $code hz]
        }
        set nearest [measure::nearest_coarse $near $target_hz]
        if {$nearest == $locked} {
            break
        }
        if {$round >= 3 || $nearest < 1 || $nearest > 62} {
            fail "no coarse code between 1 and 62 lies nearest [format %.4f [expr {$target_hz / 1e9}]] GHz (last tried $nearest)"
        }
        set locked $nearest
    }
    set coarse_hz [dict map {code run} $runs {dict get $run hz}]

    # fine points about mid code
    set low_fine [expr {$dco::fine_mid - $dco::fine_offset}]
    set high_fine [expr {$dco::fine_mid + $dco::fine_offset}]
    set low [code_run $session $locked $low_fine $tail]
    set high [code_run $session $locked $high_fine $tail]
    set middle_hz [dict get $coarse_hz $locked]
    set fine [measure::fine_code $low_fine [dict get $low hz] $high_fine [dict get $high hz] $target_hz]

    # supply pushing at the locked code
    session_send $session [list "alterparam vdd = [expr {$::vdd + $dco::supply_step}]"]
    set pushed [code_run $session $locked $dco::fine_mid $tail]
    session_send $session [list "alterparam vdd = $::vdd"]

    set points [list \
        [list $locked $low_fine [dict get $low hz]] \
        [list $locked $dco::fine_mid $middle_hz] \
        [list $locked $high_fine [dict get $high hz]]]
    foreach code [list [expr {$locked - 1}] [expr {$locked + 1}]] {
        if {[dict exists $coarse_hz $code]} {
            lappend points [list $code $dco::fine_mid [dict get $coarse_hz $code]]
        }
    }
    return [dict create \
        points          $points \
        locked_coarse   $locked \
        locked_fine     $fine \
        tail_code       $tail \
        kdco_hz         [expr {([dict get $low hz] - [dict get $high hz]) / double($high_fine - $low_fine)}] \
        coarse_step_hz  [expr {([dict get $coarse_hz [expr {$locked - 1}]] - [dict get $coarse_hz [expr {$locked + 1}]]) / 2.0}] \
        pushing_hz_v    [expr {([dict get $pushed hz] - $middle_hz) / $dco::supply_step}] \
        pushing_hz_a    $tail_pushing \
        tail_a          [dict get $low idd_a] \
        swing_v         [dict get $low swing_v] \
        period_s        [expr {1.0 / $middle_hz}]]
}

# -----------------------------------------------------------------------------
# ISF from charge kicks
# -----------------------------------------------------------------------------

# One transient at the locked codes with kicks one phase step apart. The
# differential tank voltage is written out for the crossings, and one quiet
# cycle before the first kick gives the bias points for .noise.
proc dco::isf_run {session coarse fine tail period_s {scale 1.0}} {
    global run_dir
    set charge [expr {$dco::kick_charge * $scale}]
    lassign $dco::kick_ps rise flat fall
    set amplitude [expr {$charge / (($flat + ($rise + $fall) / 2.0) * 1e-12)}]
    set spacing [expr {($dco::kick_cycles + 1.0 / $dco::kicks) * $period_s}]
    set start [expr {$dco::isf_start_ns * 1e-9}]
    set kicks {}
    set corners [list 0 0]
    for {set k 0} {$k < $dco::kicks} {incr k} {
        set t [expr {$start + $k * $spacing}]
        lappend kicks [expr {$t + ($rise + $flat / 2.0) * 1e-12}]
        foreach {dt level} [list 0 0 $rise $amplitude [expr {$rise + $flat}] $amplitude [expr {$rise + $flat + $fall}] 0] {
            lappend corners [format %.6e [expr {$t + $dt * 1e-12}]] [format %.6e $level]
        }
    }
    set stop [expr {$start + $dco::kicks * $spacing + 1e-9}]
    set wave [file join $run_dir isf_tank.txt]
    set quiet [expr {$start - 2 * $period_s}]
    set commands [list \
        "alterparam search = 0" \
        "alterparam tail_code = $tail" \
        "alterparam coarse_code = $coarse" \
        "alterparam fine_code = $fine" \
        "reset" \
        "alter @ikick\[pwl\] = \[ $corners \]" \
        "save tankp tankn xdco.xcore.basep xdco.xcore.basen out2p out2n xdiv.out4p xdiv.out4n xdiv.out8p xdiv.out8n xdiv.clock8 div" \
        "tran ${dco::isf_step_ps}p [format %.4e $stop] 0 ${dco::isf_step_ps}p" \
        "let tank = v(tankp) - v(tankn)" \
        "wrdata $wave tank" \
        "meas tran quiet_rise when tank=0 rise=1 td=[format %.4e $quiet]"]
    set half [expr {$::vdd / 2.0}]
    foreach {name vector} {out2 "v(out2p) - v(out2n)" out4 "v(xdiv.out4p) - v(xdiv.out4n)" out8 "v(xdiv.out8p) - v(xdiv.out8n)"} {
        lappend commands "let $name = $vector" "wrdata [file join $run_dir isf_$name.txt] $name"
    }
    lappend commands \
        "let div_level = v(div) - $half" \
        "wrdata [file join $run_dir isf_div.txt] div_level" \
        "meas tran out8_mean avg v(xdiv.out8p) from=${dco::isf_start_ns}n to=[format %.4e $stop]" \
        "meas tran out8_top max v(xdiv.out8p) from=${dco::isf_start_ns}n to=[format %.4e $stop]"
    set values [parse_values [session_send $session $commands]]
    set rise [value $values quiet_rise "tank crossing before the kicks"]
    set mean [value $values out8_mean "CML output level"]
    set top [value $values out8_top "CML output top"]
    set divider [dict create \
        div_slew   [edge_slew $session div $::vdd ${dco::isf_start_ns}n] \
        clock_slew [edge_slew $session xdiv.clock8 $::vdd ${dco::isf_start_ns}n] \
        cml_slew   [edge_slew $session xdiv.out8p $top ${dco::isf_start_ns}n session_send [expr {2 * $mean - $top}]] \
        cml_mean_v $mean \
        cml_top_v  $top]

    # bias points over the quiet cycle
    set commands {}
    for {set j 0} {$j < $dco::bias_points} {incr j} {
        set t [format %.6e [expr {$rise + $j * $period_s / $dco::bias_points}]]
        foreach {key node} {p tankp n tankn bp xdco.xcore.basep bn xdco.xcore.basen} {
            lappend commands "meas tran b${key}_$j find v($node) at=$t"
        }
    }
    set values [parse_values [session_send $session $commands]]
    session_send $session [list "destroy all" "save all"]
    set bias {}
    for {set j 0} {$j < $dco::bias_points} {incr j} {
        set point [list [expr {double($j) / $dco::bias_points}]]
        foreach key {p n bp bn} {
            lappend point [value $values b${key}_$j "bias point $j ($key)"]
        }
        lappend bias $point
    }

    lassign [measure::read_columns $wave] times tank
    set crossings [measure::rising_crossings $times $tank]
    set isf [measure::isf $crossings $kicks $charge [expr {$dco::isf_settle_ns * 1e-9}]]

    # divider delay, stage by stage, at the last DIV rise of the run
    set inputs [measure::crossings $times $tank both]
    set stages {}
    foreach stage {out2 out4 out8 div} {
        lassign [measure::read_columns [file join $run_dir isf_$stage.txt]] stage_times stage_values
        lappend stages [measure::crossings $stage_times $stage_values [expr {$stage eq "div" ? "rise" : "both"}]]
    }
    set div_rises [lindex $stages end]
    if {[llength $div_rises] == 0} {
        fail "DIV did not rise in the ISF run"
    }
    set edge [lindex $div_rises end]
    set delay 0.0
    set inputs_by_stage [list $inputs {*}[lrange $stages 0 2]]
    for {set i 3} {$i >= 0} {incr i -1} {
        set before [measure::latest_before [lindex $inputs_by_stage $i] $edge]
        set delay [expr {$delay + $edge - $before}]
        set edge $before
    }
    dict set divider delay_s $delay
    return [dict create isf $isf bias $bias divider $divider]
}

# -----------------------------------------------------------------------------
# Source noise at the cycle's bias points
# -----------------------------------------------------------------------------

# The pair's cell from the netlist, with its bases brought out so that the
# bias points can hold them. Nothing inside it changes.
proc dco::probe_core {} {
    global netlist
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set body {}
    set inside 0
    foreach line [split $text "\n"] {
        if {!$inside && [regexp -nocase {^\.subckt\s+dco_core\s+(.*)$} $line -> ports]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {!$inside} {
        fail "dco_core is not in $netlist"
    }
    set body "[join $body "\n"]\n"
    return ".subckt dco_core_probe $ports basep basen\n$body.ends dco_core_probe"
}

# The tank nodes are held by sources, so the noise current of every device
# flows into them, and the differential part (i_p - i_n)/2 is read through a
# sensing source. The bases are held at their cycle voltage through 10 kH,
# which leaves their own impedance to the base noise above 1 kHz. KLU is left
# out, because it breaks .noise. The sensing sources feed 1 ohm, so the sensed
# current is the output over twice their gain, and their gain keeps the
# resistor's own noise far below the devices'.
proc dco::noise_deck {coarse fine tail} {
    global header netlist root
    set lines [list "* model bench: DCO source noise at the cycle's bias points" \
        ".include $header" \
        ".include $netlist" \
        [probe_core] \
        "" \
        "vdco     vdd_dco  0  {vdd}" \
        "vsupply  vdd      0  {vdd}" \
        "xbias  vbn vbp vdd 0  bias_core" \
        "venable  en_src  0  {vdd}" \
        "renable  en_src  en  500"]
    for {set k 0} {$k < 6} {incr k} {
        lappend lines "vc$k  c${k}_src  0  [expr {[bit $coarse $k] ? "{vdd}" : 0}]" "rc$k  c${k}_src  c$k  500"
    }
    for {set k 0} {$k < 8} {incr k} {
        lappend lines "vf$k  f${k}_src  0  [expr {[bit $fine $k] ? "{vdd}" : 0}]" "rf$k  f${k}_src  f$k  500"
    }
    for {set k 0} {$k < 3} {incr k} {
        lappend lines "vt$k  t${k}_src  0  [expr {[bit $tail $k] ? "{vdd}" : 0}]" "rt$k  t${k}_src  t$k  500"
    }
    lappend lines "" \
        "xcoil    tankp tankn vdd_dco 0  coil_pi" \
        "xcore    tankp tankn t0 t1 t2 en vbn vdd_dco 0 basep basen  dco_core_probe" \
        "xcoarse  tankp tankn c0 c1 c2 c3 c4 c5 vdd_dco 0  dco_bank_coarse" \
        "xfine    tankp tankn f0 f1 f2 f3 f4 f5 f6 f7 vdd_dco 0  dco_bank_fine" \
        "xamp     tankp tankn en vbn amp_osc amp_ok vdd_dco 0  dco_amp" \
        "" \
        "* held tank and bases" \
        "vhp  tankp  0  dc {vdd} ac 1" \
        "vhn  tankn  0  dc {vdd}" \
        "vbp_hold  bp_src  0  dc {vdd}" \
        "vbn_hold  bn_src  0  dc {vdd}" \
        "lbp  bp_src  basep  1e4" \
        "lbn  bn_src  basen  1e4" \
        "fsense_p  0  sense  vhp  {$dco::sense_gain}" \
        "fsense_n  0  sense  vhn  {-$dco::sense_gain}" \
        "rsense  sense  0  1" \
        ".end"
    return [join $lines "\n"]
}

# Each device's output noise in V/sqrt(Hz) from a printout of the noise1
# plot, where a device's total is printed first and then each of its
# generators under the total's name with a suffix. Totals alone are kept.
proc dco::device_densities {output} {
    set names {}
    set values [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^\s*(onoise_[^=]+)=\s*(\S+)} $line -> name value]} {
            set name [string trim $name]
            if {$name eq "onoise_spectrum"} {
                continue
            }
            if {![string is double -strict $value]} {
                fail "dco_noise: $name reads \"$value\""
            }
            lappend names $name
            dict set values $name $value
        }
    }
    set result {}
    set sorted [lsort -unique $names]
    foreach name $sorted {
        if {[lsearch -glob $sorted "${name}_*"] >= 0} {
            lappend result $name [dict get $values $name]
        }
    }
    return $result
}

# Noise sweep at every bias point, grouped into sources. A tail device's
# noise splits between the two sides as the tail current does, so its
# transfer into the tank takes the sign of the differential current at the
# bias point. Every other device feeds one side and keeps its sign.
proc dco::source_noise {isf bias coarse fine tail f0_hz} {
    set session [session_open dco_noise [noise_deck $coarse $fine $tail]]
    session_send $session [list "set num_threads=1"]
    set frequencies [list $dco::flicker_hz $dco::flat_hz [expr {$f0_hz / 1.25}] [expr {$f0_hz * 1.25}]]
    set rows {}
    foreach point $bias {
        lassign $point x vp vn vbp vbn
        set values [parse_values [session_send $session [list \
            "alter vhp dc = $vp" "alter vhn dc = $vn" \
            "alter vbp_hold dc = $vbp" "alter vbn_hold dc = $vbn" \
            "op" \
            "let split = i(vhp) - i(vhn)" \
            "print split" \
            "destroy all"]]]
        set sign [expr {[value $values split "differential current at bias point $x"] < 0 ? -1.0 : 1.0}]
        set spectra [dict create]
        foreach f $frequencies {
            set output [session_send $session [list \
                "noise v(sense) vhp lin 1 $f $f 1" \
                "setplot noise1" \
                "print all" \
                "destroy all"]]
            set found 0
            foreach {name density} [device_densities $output] {
                set group [group_of $name]
                if {$group eq "sense"} {
                    continue
                }
                dict set spectra $group $name $f [expr {($density / (2.0 * $dco::sense_gain)) ** 2}]
                incr found
            }
            if {$found == 0} {
                fail "dco_noise: no generator densities at bias point $x and $f Hz (see [dict get $session log])"
            }
        }
        lappend rows [list $x $sign $spectra]
    }
    session_close $session

    # per group: white density at f0 and each device's signed flicker amplitude
    set groups [dict create]
    foreach row $rows {
        lassign $row x sign spectra
        dict for {group devices} $spectra {
            dict for {name spectrum} $devices {
                set low [dict get $spectrum $dco::flicker_hz]
                set flat [dict get $spectrum $dco::flat_hz]
                set white [expr {sqrt([dict get $spectrum [lindex $frequencies 2]] * [dict get $spectrum [lindex $frequencies 3]])}]
                set amplitude [expr {sqrt(max(0.0, $low - $flat) * $dco::flicker_hz)}]
                if {$group eq "tail"} {
                    set amplitude [expr {$sign * $amplitude}]
                }
                dict set groups $group $x white [expr {([dict exists $groups $group $x white] ? [dict get $groups $group $x white] : 0.0) + $white}]
                dict set groups $group $x flicker $name $amplitude
            }
        }
    }
    set result {}
    dict for {group by_phase} $groups {
        set names {}
        dict for {x entry} $by_phase {
            dict for {name amplitude} [dict get $entry flicker] {
                if {$amplitude != 0 && $name ni $names} {
                    lappend names $name
                }
            }
        }
        set points {}
        dict for {x entry} $by_phase {
            set amplitudes [lmap name $names {
                expr {[dict exists $entry flicker $name] ? [dict get $entry flicker $name] : 0.0}}]
            lappend points [list $x [dict get $entry white] $amplitudes]
        }
        lappend result $group [measure::source_noise $isf $points]
    }
    return $result
}

proc dco::group_of {name} {
    foreach {key patterns} $dco::groups {
        foreach pattern $patterns {
            if {[string match -nocase $pattern $name]} {
                return $key
            }
        }
    }
    return banks
}
