# =============================================================================
# loop_deck.tcl      Whole-loop deck writer and ngspice runner
# =============================================================================

namespace eval loop {}

# -----------------------------------------------------------------------------
# Kit figures at the logic boundary
# -----------------------------------------------------------------------------

# The d_cosim logic launches its outputs 200 ps after REF, the clock-to-Q
# of sg13g2_dfrbp_1 into a light load at typ. Bridges take the intrinsic
# delay of sg13g2_inv_1 and edges of 30 ps instead of their 1 ns defaults.
set loop::clock_to_q_s      200e-12
set loop::input_delay_s     20e-12
set loop::output_edge_s     30e-12
set loop::ref_edge_s        30e-12
set loop::ref_source_ohm    50
set loop::stimulus_ohm      1000

# Logic write port addresses
set loop::address_kp            1
set loop::address_ki            2
set loop::address_preset_fine   3
set loop::address_preset_coarse 4
set loop::address_acquire       5

# -----------------------------------------------------------------------------
# Logic sequence in REF edges
# -----------------------------------------------------------------------------

# Edge 0 is the first REF rise. The logic leaves reset after its two-flop
# synchroniser and takes one write a cycle from edge 3. The presets go first,
# so the codes are final one edge after the fine preset is written. Tracking
# starts four edges after the last write, and the first word of a pair that
# the logic captures is the conversion of the edge before that.
set loop::edge_first_write  3
set loop::hold_edges        4

# A run started from its presets (settings key hold_cycles) compiles the
# wrapper bench/loop/loop_logic.sv with the presets, gains and gear as reset
# values and writes nothing. Its reset is released before edge 0, the
# synchroniser lets the sequencer count from edge 2, and the first word is
# the conversion of edge hold_cycles. Its codes are final from the start.
set loop::preset_reset_s    0.25e-9

proc loop::preset_start {settings} {
    return [dict exists $settings hold_cycles]
}

proc loop::ref_edge_time {settings n} {
    return [expr {[dict get $settings ref_delay_s] + $n * [dict get $settings period_s]}]
}

# A run that releases the logic's reset before edge 0 sets reset_s and
# first_write_edge 2 in its settings.
proc loop::reset_release_s {settings} {
    if {[loop::preset_start $settings]} {
        return $loop::preset_reset_s
    }
    if {[dict exists $settings reset_s]} {
        return [dict get $settings reset_s]
    }
    return [expr {[loop::ref_edge_time $settings 0] + [dict get $settings period_s] / 2.0}]
}

proc loop::first_write_edge {settings} {
    if {[dict exists $settings first_write_edge]} {
        return [dict get $settings first_write_edge]
    }
    return $loop::edge_first_write
}

# Register writes in order: presets first, then the gains and the gear.
# Every register is written, whatever its reset value, so the sequence of a
# run does not depend on its gains. A run with no acquire setting stays in
# the tracking gear, the gear register's reset state, and saves a write.
# A deck that writes a sequence of its own, such as the tank timing pass,
# gives it as writes.
proc loop::write_list {settings} {
    if {[loop::preset_start $settings]} {
        return {}
    }
    if {[dict exists $settings writes]} {
        return [dict get $settings writes]
    }
    set writes [list \
        $loop::address_preset_coarse [dict get $settings preset_coarse] \
        $loop::address_preset_fine   [dict get $settings preset_fine] \
        $loop::address_kp            [dict get $settings kp] \
        $loop::address_ki            [dict get $settings ki]]
    if {[dict exists $settings acquire]} {
        lappend writes $loop::address_acquire [dict get $settings acquire]
    }
    return $writes
}

proc loop::edge_codes_final {settings} {
    if {[loop::preset_start $settings]} {
        return 0
    }
    return [expr {[loop::first_write_edge $settings] + 2}]
}

proc loop::edge_first_word {settings} {
    if {[loop::preset_start $settings]} {
        return [dict get $settings hold_cycles]
    }
    set last_write [expr {[loop::first_write_edge $settings] + [llength [loop::write_list $settings]] / 2 - 1}]
    return [expr {$last_write + $loop::hold_edges - 1}]
}

# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

# A PWL level that steps at the given times, with real edges.
proc loop::pwl_steps {name node vdd steps} {
    set points [list 0 0]
    set level 0
    foreach {time value} $steps {
        set target [expr {$value ? $vdd : 0}]
        if {$target == $level} {
            continue
        }
        lappend points [format %.6e $time] $level \
                       [format %.6e [expr {$time + $loop::ref_edge_s}]] $target
        set level $target
    }
    return "v$name ${node}_source 0 pwl($points)\nr$name ${node}_source $node $loop::stimulus_ohm"
}

# Write port words, each set half a REF period before the edge that takes it.
proc loop::config_writes {settings} {
    set half [expr {[dict get $settings period_s] / 2.0}]
    set edge [loop::first_write_edge $settings]
    set words {}
    foreach {address data} [loop::write_list $settings] {
        lappend words [expr {[loop::ref_edge_time $settings $edge] - $half}] $address $data
        incr edge
    }
    if {[llength $words] > 0} {
        lappend words [expr {[loop::ref_edge_time $settings $edge] - $half}] 0 0
    }

    # writes in tracking, one REF cycle each
    if {[dict exists $settings tracking_writes]} {
        foreach {write_edge address data} [dict get $settings tracking_writes] {
            if {$write_edge <= $edge} {
                error "a tracking write at edge $write_edge comes before the writes end at edge $edge"
            }
            lappend words [expr {[loop::ref_edge_time $settings $write_edge] - $half}] $address $data \
                          [expr {[loop::ref_edge_time $settings [expr {$write_edge + 1}]] - $half}] 0 0
            set edge [expr {$write_edge + 1}]
        }
    }
    return $words
}

# The logic's reset and write port come from a d_source table in the order
# rst_n, address 2 to 0, data 10 to 0. They are digital inputs of the logic,
# so they add no analog breakpoints to the run.
proc loop::logic_stimulus {settings} {
    set release [loop::reset_release_s $settings]
    set rows [list [list 0 0 0 0]]
    lappend rows [list $release 1 0 0]
    foreach {time address data} [loop::config_writes $settings] {
        lappend rows [list $time 1 $address $data]
    }
    set text ""
    foreach row $rows {
        lassign $row time rst_n address data
        set states [expr {$rst_n ? "1s" : "0s"}]
        for {set bit 2} {$bit >= 0} {incr bit -1} {
            append states [expr {($address >> $bit) & 1 ? " 1s" : " 0s"}]
        }
        for {set bit 10} {$bit >= 0} {incr bit -1} {
            append states [expr {($data >> $bit) & 1 ? " 1s" : " 0s"}]
        }
        append text [format "%.6e %s\n" $time $states]
    }
    return $text
}

# -----------------------------------------------------------------------------
# Logic started from its presets
# -----------------------------------------------------------------------------

# Compiles the wrapper in dir with the run's presets, gains and gear as the
# registers' reset values, and returns settings with logic_vvp set to it.
# The acquire word holds the update count in bits 6 to 0 and the two gear
# selects above it, as the port's gear register takes it. The values are
# also written to PASS_logic.txt, one name and value a line.
proc loop::compile_preset_logic {root dir settings pass} {
    # without an acquire setting the gear register keeps the product's reset
    set acquire [expr {(2 << 9) | (2 << 7)}]
    if {[dict exists $settings acquire]} {
        set acquire [dict get $settings acquire]
    }
    set parameters [list \
        KpReset             [dict get $settings kp] \
        KiReset             [dict get $settings ki] \
        PresetFineReset     [dict get $settings preset_fine] \
        PresetCoarseReset   [dict get $settings preset_coarse] \
        AcquireUpdatesReset [expr {$acquire & 0x7f}] \
        KpGearReset         [expr {($acquire >> 7) & 3}] \
        KiGearReset         [expr {($acquire >> 9) & 3}] \
        HoldCycles          [dict get $settings hold_cycles]]
    set vvp [file join $dir ${pass}_logic.vvp]
    set command [list iverilog -g2012 -o $vvp -s loop_logic]
    foreach {name value} $parameters {
        lappend command -P loop_logic.$name=$value
    }
    lappend command [file join $root bench loop loop_logic.sv]
    foreach source [lsort [glob -directory [file join $root rtl] *.sv]] {
        lappend command $source
    }
    if {[catch {exec {*}$command 2>@1} message]} {
        error "iverilog on the loop wrapper: $message"
    }
    set text ""
    foreach {name value} $parameters {
        append text "$name $value\n"
    }
    loop::write_file [file join $dir ${pass}_logic.txt] $text
    # ngspice lowers the case of the path in sim_args, and it runs in dir
    dict set settings logic_vvp [file tail $vvp]
    dict set settings logic_parameters $parameters
    return $settings
}

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

proc loop::range_nodes {prefix count {first 0}} {
    set nodes {}
    for {set i [expr {$count - 1}]} {$i >= $first} {incr i -1} {
        lappend nodes $prefix$i
    }
    return $nodes
}

# ngspice lowers the case of the d_cosim model line, sim_args included, and
# runs in the run folder, so a deck names its logic by a lower-case bare name.
# The deck records where the file comes from, and loop::run_ngspice copies it
# in under that name.
proc loop::logic_name {path} {
    return [string tolower [file tail $path]]
}

# The analog top and its logic boundary. Top port therm_k carries q_k and
# reaches the logic as din[k+3]. Each code output drives its top pin through
# a kit buffer of the logic flops' size. settings: vdd preset_state
# preset_tail stimulus_path logic_vvp
proc loop::logic_boundary {settings} {
    set vdd  [dict get $settings vdd]
    set half [expr {$vdd / 2.0}]
    set vvp  [dict get $settings logic_vvp]

    # The tail trim is held at its preset code, as the sequencer leaves it.
    lassign [dict get $settings preset_state] p0 p1 p2
    set tail [dict get $settings preset_tail]
    set tail_pins {}
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend tail_pins [expr {($tail >> $bit) & 1 ? {vdd} : {vss}}]
    }
    set therm_ports {}
    for {set k 0} {$k < 15} {incr k} {
        lappend therm_ports therm$k
    }
    set text "\n* analog top\n"
    append text "xtop ref_in ref_logic [join $therm_ports { }] word_logic\n"
    append text "+ c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 [join $tail_pins { }] amp_osc amp_ok\n"
    append text "+ div_rst_n [expr {$p0 ? {vdd} : {vss}}] [expr {$p1 ? {vdd} : {vss}}] [expr {$p2 ? {vdd} : {vss}}]\n"
    append text "+ vss vss vss ring17_logic ring19_logic clkout_p clkout_n\n"
    append text "+ vdd vdd vdd vdd vdd vdd vss imatra_top\n"

    # bus lists from the highest bit down, as the logic takes them
    set therm_nodes [loop::range_nodes therm 15]
    set din  [concat [loop::range_nodes din_address 3] [loop::range_nodes din_data 11] \
                     [loop::range_nodes din_therm 15] din_word din_rst_n din_ref]
    set dout [concat acquire word_valid [loop::range_nodes word 5] \
                     [loop::range_nodes fine_bit 8] [loop::range_nodes coarse_bit 6]]
    set code_nodes {}
    foreach node [concat [loop::range_nodes f 8] [loop::range_nodes c 6]] {
        lappend code_nodes ${node}_logic
    }

    append text "\n* logic in d_cosim\n"
    append text "aref_in \[ref_logic\] \[din_ref\] input_bridge\n"
    append text "atherm_in \[$therm_nodes\]\n+ \[[loop::range_nodes din_therm 15]\] input_bridge\n"
    append text "aword_in \[word_logic\] \[din_word\] input_bridge\n"
    append text "acontrol_in \[din_rst_n [loop::range_nodes din_address 3] [loop::range_nodes din_data 11]\]\n"
    append text "+ logic_stimulus\n"
    append text ".model logic_stimulus d_source input_file=\"[dict get $settings stimulus_path]\"\n"
    append text "alogic \[$din\]\n+ \[$dout\] logic\n"
    append text "acode_out \[[lrange $dout 7 end]\]\n+ \[$code_nodes\] output_bridge\n"
    append text [format ".model input_bridge adc_bridge in_low=%g in_high=%g rise_delay=%.3e fall_delay=%.3e\n" \
        $half $half $loop::input_delay_s $loop::input_delay_s]
    append text [format ".model output_bridge dac_bridge out_low=0 out_high=%g t_rise=%.3e t_fall=%.3e\n" \
        $vdd $loop::output_edge_s $loop::output_edge_s]
    if {$vvp ne [loop::logic_name $vvp]} {
        append text "* [loop::logic_name $vvp] is copied into the run folder from $vvp\n"
    }
    append text ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"[loop::logic_name $vvp]\"\] delay=[format %.3e $loop::clock_to_q_s]\n"

    append text "\n* code buffers\n"
    foreach node [concat [loop::range_nodes f 8] [loop::range_nodes c 6]] {
        append text [format "xcode_%-3s %-3s %-9s vdd vss sg13g2_buf_1\n" $node $node ${node}_logic]
    }
    return $text
}

# settings: title includes vdd period_s ref_delay_s release_s preset_state
# kp ki acquire preset_fine preset_coarse preset_tail logic_vvp initial
# tstop_s tmax_s first_rise last_rise samples_path stimulus_path control
proc loop::deck_text {settings} {
    set vdd    [dict get $settings vdd]
    set period [dict get $settings period_s]
    set half   [expr {$vdd / 2.0}]
    set text   "[dict get $settings title]\n\n"

    append text "* models, cells and blocks\n"
    foreach path [dict get $settings includes] {
        append text ".include $path\n"
    }
    append text "$loop::options\n"
    if {[dict exists $settings parameters]} {
        dict for {name value} [dict get $settings parameters] {
            append text ".param $name=$value\n"
        }
    }

    append text "\n* supplies\nvdd vdd 0 {vdd}\nvss vss 0 0\n"

    set width [expr {$period / 2.0 - $loop::ref_edge_s}]
    append text "\n* reference through its source impedance\n"
    append text [format "vref ref_source 0 pulse(0 {vdd} %.6e %.3e %.3e %.6e %.6e)\n" \
        [dict get $settings ref_delay_s] $loop::ref_edge_s $loop::ref_edge_s $width $period]
    append text "rref ref_source ref_in $loop::ref_source_ohm\n"

    append text [loop::logic_boundary $settings]

    # The output buffer drives a CML load off the macro: 50 fF a side.
    append text "\n* output buffer load\n"
    append text "xload_p clkout_p vss cparasitic C=50f\nxload_n clkout_n vss cparasitic C=50f\n"

    append text "\n* divider release\n"
    append text "[loop::pwl_steps div_rst_n div_rst_n $vdd [list [dict get $settings release_s] 1]]\n"

    if {[dict size [dict get $settings initial]] > 0} {
        append text "\n* preset state\n.ic"
        dict for {node value} [dict get $settings initial] {
            append text " v($node)=$value"
        }
        append text "\n"
    }

    set saved [list ref_in xtop.ref_core xtop.div xtop.tankp xtop.tankn div_rst_n \
                    xtop.vreg_s xtop.vreg_f]
    for {set k 0} {$k < 15} {incr k} {
        lappend saved xtop.q$k
    }
    set saved [concat $saved f0 f1 f2 f3 f4 f5 f6 f7 c0 c1 c2 c3 c4 c5]

    set columns {}
    for {set k 0} {$k < 15} {incr k} {
        lappend columns "v(xtop.q$k)"
    }
    set columns [concat $columns v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) \
                                 v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)]

    append text "\n.control\nset num_threads=1\n"
    append text "save [join $saved { }]\n"
    append text [format "tran %.4e %.6e 0 %.4e\n" \
        [dict get $settings tmax_s] [dict get $settings tstop_s] [dict get $settings tmax_s]]
    append text "rusage time\n"

    if {[dict get $settings samples_path] eq ""} {
        append text "[dict get $settings control]\n.endc\n.end\n"
        return $text
    }

    # samples at REF rises
    append text "\n* one row a REF rise: time, q0 to q14, f0 to f7, c0 to c5\n"
    append text "echo \"# time q0-q14 f0-f7 c0-c5\" > [dict get $settings samples_path]\n"
    append text "let rise = [dict get $settings first_rise]\n"
    append text "while rise <= [dict get $settings last_rise]\n"
    append text "  meas tran ref_rise when v(xtop.ref_core)=$half rise=\$&rise\n"
    set row "\$&ref_rise"
    set i 0
    foreach column $columns {
        append text "  meas tran level$i find $column at=\$&ref_rise\n"
        append row " \$&level$i"
        incr i
    }
    append text "  echo \"$row\" >> [dict get $settings samples_path]\n"
    append text "  let rise = rise + 1\nend\n"

    append text "[dict get $settings control]\n.endc\n.end\n"
    return $text
}

# -----------------------------------------------------------------------------
# Run folder and ngspice
# -----------------------------------------------------------------------------

proc loop::write_spiceinit {dir} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach library {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi [file join $osdi $library.osdi]"
    }
    close $channel
}

proc loop::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc loop::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Copies the logic that the deck names into dir, under the lower-case name
# that its d_cosim model line gives. A relative source is taken from dir.
# Every logic the deck names must then be in dir.
proc loop::stage_logic {dir deck} {
    set text [loop::read_file [file join $dir $deck]]
    foreach {line name source} [regexp -all -inline -line \
            {^\* (\S+) is copied into the run folder from (.+)$} $text] {
        set source [file join $dir $source]
        if {![file isfile $source]} {
            error "logic $source named in $deck is missing"
        }
        set target [file join $dir $name]
        if {[file normalize $source] ne [file normalize $target]} {
            file copy -force $source $target
        }
    }
    foreach {line name} [regexp -all -inline -line {d_cosim .*sim_args=\["([^"]*)"\]} $text] {
        if {$name ne [string tolower $name] || [file tail $name] ne $name} {
            error "logic '$name' in $deck is not a lower-case name in the run folder"
        }
        if {![file isfile [file join $dir $name]]} {
            error "logic $name of $deck is not in $dir"
        }
    }
}

# Lines that ngspice and the logic's vvp print when the logic or a d_source
# table fails to load. ngspice carries on without them and often hangs after
# the initial transient solution, so the run is stopped at the first of them.
set loop::logic_load_failures {
    {: Unable to open input file}
    {\.vvp:[0-9]+: }
    {mismatched XSPICE/co-simulator}
    {D_SOURCE: source.in file was not read successfully}
}

# Runs one deck in dir and returns the wall time in seconds. ngspice prints
# its simulated time to stdout only when no log file is named, so the output
# is piped through unbuffered and copied to the log here, and a line of
# progress goes to stderr every progress_s seconds. ngspice can exit 0 after
# an aborted transient, so its log is read as well.
proc loop::run_ngspice {dir deck {tstop_s 0} {progress_s 60}} {
    loop::stage_logic $dir $deck
    set log [file join $dir [file rootname $deck].log]
    set command [list ngspice -b $deck]
    if {[auto_execok stdbuf] ne ""} {
        set command [linsert $command 0 stdbuf -o0]
    }
    set here [pwd]
    cd $dir
    set start [clock milliseconds]
    set pipe [open |[concat $command [list 2>@1]] r]
    cd $here
    fconfigure $pipe -translation auto -buffering line
    set channel [open $log w]
    set reported $start
    set failed_load ""
    while {[gets $pipe line] >= 0} {
        foreach pattern $loop::logic_load_failures {
            if {[regexp $pattern $line]} {
                set failed_load $line
            }
        }
        if {$failed_load ne ""} {
            puts $channel $line
            break
        }
        if {[regexp {^\s*Reference value\s*:\s*(\S+)} $line -> simulated]} {
            set now [clock milliseconds]
            if {$tstop_s > 0 && $now - $reported >= 1000 * $progress_s} {
                puts stderr [format "%s: %.1f of %.1f ns after %.0f s" $deck \
                    [expr {$simulated * 1e9}] [expr {$tstop_s * 1e9}] [expr {($now - $start) / 1000.0}]]
                set reported $now
            }
            continue
        }
        puts $channel $line
    }
    if {$failed_load ne ""} {
        close $channel
        catch {exec kill {*}[pid $pipe]}
        catch {close $pipe}
        error "the logic boundary did not load in $deck: $failed_load"
    }
    close $channel
    set status [catch {close $pipe} message]
    set wall_s [expr {([clock milliseconds] - $start) / 1000.0}]
    set text [loop::read_file $log]
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    foreach pattern {{simulation(s) aborted} {Timestep too small} {doAnalyses: } {fatal}
                     {Unable to open input file} {mismatched XSPICE/co-simulator}} {
        if {[string first $pattern $text] >= 0} {
            error "ngspice reports '$pattern' in $log"
        }
    }
    return $wall_s
}

# -----------------------------------------------------------------------------
# Device count
# -----------------------------------------------------------------------------

# Subcircuit bodies of the given files, continuation lines joined.
proc loop::subckt_bodies {files} {
    set bodies [dict create]
    foreach path $files {
        set lines {}
        foreach line [split [loop::read_file $path] \n] {
            if {[string index $line 0] eq "+" && [llength $lines] > 0} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        set name ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} [string tolower $line]]
            if {[lindex $words 0] eq ".subckt"} {
                set name [lindex $words 1]
                dict set bodies $name {}
            } elseif {[lindex $words 0] eq ".ends"} {
                set name ""
            } elseif {$name ne "" && [string index [lindex $words 0] 0] eq "x"} {
                dict lappend bodies $name $words
            }
        }
    }
    return $bodies
}

# Kit device instances below the top subcircuit, by kind. A standard cell
# counts its transistors.
proc loop::device_count {files top} {
    set kinds [dict create \
        sg13_lv_nmos mos sg13_lv_pmos mos sg13_hv_nmos mos sg13_hv_pmos mos \
        npn13g2 hbt npn13g2l hbt npn13g2v hbt \
        rsil resistor rhigh resistor rppd resistor \
        cap_cmim capacitor cparasitic capacitor isolbox diode]
    set bodies [loop::subckt_bodies $files]
    set counts [dict create mos 0 hbt 0 resistor 0 capacitor 0 diode 0]
    set pending [list [string tolower $top]]
    while {[llength $pending] > 0} {
        set name [lindex $pending end]
        set pending [lrange $pending 0 end-1]
        if {![dict exists $bodies $name]} {
            error "subcircuit $name is not in the deck's files"
        }
        foreach words [dict get $bodies $name] {
            set cell ""
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                set cell $word
            }
            if {[dict exists $kinds $cell]} {
                dict incr counts [dict get $kinds $cell]
            } else {
                lappend pending $cell
            }
        }
    }
    return $counts
}
