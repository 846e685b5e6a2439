# =============================================================================
# jitter.tcl      Edge noise at switching points, line rail noise
# =============================================================================

namespace eval jitter {}

# Each stage's noise is referred to its input and integrated from 1 MHz to
# 10 GHz, and its jitter is that noise over the input edge's slew. At the DC
# switching point a chain of inverters gains thousands at low frequency, so
# its output noise over the output slew would count that gain, which an edge
# passes through in a few picoseconds. The rails are integrated from 1 kHz to
# 10 GHz.
set jitter::edge_band  {1e6 1e10}
set jitter::rail_band  {1e3 1e10}
set jitter::rail_step  0.005
set jitter::ring_ns    13

# Stages on the REF path to tap 7 of the slow line (entry and nine offset
# cells, seven line cells) and on the DIV path (entry and eleven offset cells,
# seven line cells). The entry cell is counted as a line cell.
set jitter::slow_stages 17
set jitter::fast_stages 19

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

# Each stage is held at its switching point by a source at its input and
# loaded by its next stage.
proc jitter::deck {slow_rail fast_rail cml_level vctrl_s vctrl_f} {
    global header netlist
    set step $jitter::rail_step
    set lines [list "* model bench: edge noise at switching points and line rails" \
        ".include $header" \
        ".include $netlist" \
        "" \
        "vdd  vdd  0  {vdd}" \
        "vrail_s  rail_s  0  $slow_rail" \
        "vrail_f  rail_f  0  $fast_rail" \
        "" \
        "* REF buffer of the analog top: its buf_1 through the reference's 100 ohm into" \
        "* the buf_4, and the buf_4 alone, loaded by the TDC entry, the logic's clock" \
        "* buffer, a buf_1 for the replica's input and the route" \
        "vin_ra  ra_src  0  dc [expr {$::vdd / 2.0}] ac 1" \
        "rin_ra  ra_src  ra_in  100" \
        "xra_input  ra_pad  ra_in  vdd 0  sg13g2_buf_1" \
        "xra_driver  ra_out  ra_pad  vdd 0  sg13g2_buf_4" \
        "vin_rb  rb_pad  0  dc [expr {$::vdd / 2.0}] ac 1" \
        "xrb_driver  rb_out  rb_pad  vdd 0  sg13g2_buf_4" \
        "xrb_entry  rb_out vdd rb_next rail_s 0  tdc_entry" \
        "xrb_logic  rb_logic  rb_out  vdd 0  sg13g2_buf_1" \
        "xrb_replica  rb_rep  rb_out  vdd 0  sg13g2_buf_1" \
        "xrb_wire  rb_out 0  cparasitic c=20f" \
        "" \
        "* line cells with the next cell, the tap buffer and the wire" \
        "vin_s  s_in  0  dc [expr {$slow_rail / 2.0}] ac 1" \
        "xcell_s  s_in s_out rail_s 0  tdc_cell" \
        "xnext_s  s_out s_next rail_s 0  tdc_cell" \
        "xtap_s  s_out s_tap rail_s 0  tdc_tap" \
        "xwire_s  s_out 0  cparasitic c=5f" \
        "vin_f  f_in  0  dc [expr {$fast_rail / 2.0}] ac 1" \
        "xcell_f  f_in f_out rail_f 0  tdc_cell" \
        "xnext_f  f_out f_next rail_f 0  tdc_cell" \
        "xtap_f  f_out f_tap rail_f 0  tdc_tap" \
        "xwire_f  f_out 0  cparasitic c=5f" \
        "" \
        "* CML to CMOS converter at the last CML stage's level, into the divide-by-four" \
        "xbias  vbn vbp vdd 0  bias_core" \
        "vin_cp  cml_p  0  dc $cml_level ac 1" \
        "vin_cn  cml_n  0  dc $cml_level" \
        "xconvert  cml_p cml_n clock8 vdd vbn vdd 0  cml2cmos" \
        "xdiv4  clock8 0 div_held vdd 0  cmos_div4" \
        "" \
        "* divider output inverters into the TDC entry and the route" \
        "vin_d  d_in  0  dc [expr {$::vdd / 2.0}] ac 1" \
        "xout1  d_mid d_in vdd 0  sg13g2_inv_1" \
        "xout2  d_out d_mid vdd 0  sg13g2_inv_2" \
        "xdiv_entry  d_out vdd d_next rail_f 0  tdc_entry" \
        "xdiv_wire  d_out 0  cparasitic c=10f" \
        "" \
        "* line followers at the locked controls" \
        "vctrl_s  ctrl_s  0  $vctrl_s ac 1" \
        "vctrl_f  ctrl_f  0  $vctrl_f ac 1" \
        "xfollower  ctrl_s ctrl_f ring_s ring_f line_s line_f vdd 0  rep_follower" \
        "" \
        ".end"]
    return [join $lines "\n"]
}

# The edge copy and the rings run in a transient of their own, because the
# rings make the operating point of the switching-point deck fail.
proc jitter::edge_deck {slow_rail fast_rail} {
    global header netlist
    set step $jitter::rail_step
    set lines [list "* model bench: REF buffer edge and rings on fixed rails" \
        ".include $header" \
        ".include $netlist" \
        "" \
        "vdd  vdd  0  {vdd}" \
        "vrail_s  rail_s  0  $slow_rail" \
        "* the same buffer under a 30 ps edge, for its slew" \
        "vedge_ref  edge_src  0  pulse(0 {vdd} 1n 30p 30p 2n 4n)" \
        "redge_ref  edge_src  edge_in  100" \
        "xedge_input  edge_pad  edge_in  vdd 0  sg13g2_buf_1" \
        "xedge_driver  edge_out  edge_pad  vdd 0  sg13g2_buf_4" \
        "xedge_entry  edge_out vdd edge_next rail_s 0  tdc_entry" \
        "xedge_logic  edge_logic  edge_out  vdd 0  sg13g2_buf_1" \
        "xedge_replica  edge_rep  edge_out  vdd 0  sg13g2_buf_1" \
        "xedge_wire  edge_out 0  cparasitic c=20f" \
        "" \
        "* rings on fixed rails" \
        "vring_s0  rs0  0  $slow_rail" \
        "vring_s1  rs1  0  [expr {$slow_rail + $step}]" \
        "vring_f0  rf0  0  $fast_rail" \
        "vring_f1  rf1  0  [expr {$fast_rail + $step}]" \
        "xring_s0  a_s0 b_s0 rs0 0 vdd  replica_ring17" \
        "xring_s1  a_s1 b_s1 rs1 0 vdd  replica_ring17" \
        "xring_f0  a_f0 b_f0 rf0 0  replica_ring19" \
        "xring_f1  a_f1 b_f1 rf1 0  replica_ring19" \
        ".ic v(a_s0)=0 v(a_s1)=0 v(a_f0)=0 v(a_f1)=0" \
        ".end"]
    return [join $lines "\n"]
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# Input level at which the output crosses the given level: a DC sweep of the
# stage's source in 2 mV steps over the stated span, then in 20 uV steps
# about the first answer, because a two-inverter cell gains about a hundred.
proc jitter::trip {session source output level from to} {
    foreach step {0.002 0.00002} {
        set values [parse_values [session_send $session [list \
            "dc $source [format %.6f $from] [format %.6f $to] $step" \
            "meas dc trip when v($output)=$level" \
            "destroy all"]]]
        set trip [value $values trip "switching point of $output"]
        set from [expr {$trip - 0.002}]
        set to [expr {$trip + 0.002}]
    }
    return $trip
}

# rms output and input-referred noise at the present operating point over
# the given band.
proc jitter::output_noise {session output source band} {
    lassign $band low high
    set values [parse_values [session_send $session [list \
        "noise v($output) $source dec 10 $low $high" \
        "setplot noise2" \
        "print onoise_total inoise_total" \
        "destroy all"]]]
    return [list [value $values onoise_total "output noise of $output"] \
        [value $values inoise_total "input noise of $output"]]
}

proc jitter::figures {dco_figures tdc_figures} {
    global vdd tref_ps
    set edges [dict get $tdc_figures edges]
    set slow [dict get $edges slow_rail]
    set fast [dict get $edges fast_rail]
    set half [expr {$vdd / 2.0}]
    set cml [dict get $dco_figures cml_mean_v]
    set session [session_open edges [edge_deck $slow $fast]]
    session_send $session [list "set num_threads=1"]

    # ring periods on both rails
    set half_s [expr {$slow / 2.0}]
    set half_f [expr {$fast / 2.0}]
    set commands [list "tran 10p ${jitter::ring_ns}n"]
    foreach {name node level} [list s0 a_s0 $half_s s1 a_s1 $half_s f0 a_f0 $half_f f1 a_f1 $half_f] {
        lappend commands "meas tran period_$name trig v($node) val=$level rise=2 targ v($node) val=$level rise=3"
    }
    set values [parse_values [session_send $session $commands]]

    # REF buffer edge on a 1 ps step, so that its 40 to 60 % span holds
    # several points
    session_send $session [list "tran 1p 1.5n"]
    set in_slew [edge_slew $session edge_in $vdd 0]
    set pad_slew [edge_slew $session edge_pad $vdd 0]
    session_close $session

    set session [session_open stages [deck $slow $fast $cml [dict get $tdc_figures vctrl_s] [dict get $tdc_figures vctrl_f]]]
    session_send $session [list "set num_threads=1"]
    foreach line {s f} {
        set low [value $values period_${line}0 "ring period on the $line rail"]
        set high [value $values period_${line}1 "ring period above the $line rail"]
        set sensitivity_$line [expr {($high - $low) / ($low * $jitter::rail_step)}]
    }

    # switching points, then noise
    set trips [dict create]
    dict set trips ra [trip $session vin_ra ra_pad $half [expr {0.25 * $vdd}] [expr {0.75 * $vdd}]]
    dict set trips rb [trip $session vin_rb rb_out $half [expr {0.25 * $vdd}] [expr {0.75 * $vdd}]]
    dict set trips s [trip $session vin_s s_out $half_s [expr {0.25 * $slow}] [expr {0.75 * $slow}]]
    dict set trips f [trip $session vin_f f_out $half_f [expr {0.25 * $fast}] [expr {0.75 * $fast}]]
    dict set trips d [trip $session vin_d d_out $half [expr {0.25 * $vdd}] [expr {0.75 * $vdd}]]
    set swing [expr {[dict get $dco_figures cml_top_v] - $cml}]
    dict set trips cp [trip $session vin_cp clock8 $half [expr {$cml - $swing}] [expr {$cml + $swing}]]
    session_send $session [list \
        "alter vin_ra dc = [dict get $trips ra]" \
        "alter vin_rb dc = [dict get $trips rb]" \
        "alter vin_s dc = [dict get $trips s]" \
        "alter vin_f dc = [dict get $trips f]" \
        "alter vin_d dc = [dict get $trips d]" \
        "alter vin_cp dc = [dict get $trips cp]"]
    set noise [dict create]
    foreach {key output source band} [list \
            ra ra_pad vin_ra $jitter::edge_band \
            rb rb_out vin_rb $jitter::edge_band \
            s s_out vin_s $jitter::edge_band \
            f f_out vin_f $jitter::edge_band \
            d d_out vin_d $jitter::edge_band \
            cp clock8 vin_cp $jitter::edge_band \
            rail_s line_s vctrl_s $jitter::rail_band \
            rail_f line_f vctrl_f $jitter::rail_band] {
        dict set noise $key [output_noise $session $output $source $band]
    }
    session_close $session

    set input [dict map {key pair} $noise {lindex $pair 1}]
    set ref_buffer [expr {hypot([measure::edge_jitter [dict get $input ra] $in_slew], \
        [measure::edge_jitter [dict get $input rb] $pad_slew])}]
    set cell_s [measure::edge_jitter [dict get $input s] [dict get $edges slow_slew]]
    set cell_f [measure::edge_jitter [dict get $input f] [dict get $edges fast_slew]]
    set converter [measure::edge_jitter [dict get $input cp] [expr {2.0 * [dict get $dco_figures cml_slew]}]]
    set output [measure::edge_jitter [dict get $input d] [dict get $dco_figures div_slew]]
    set tdc [expr {sqrt($jitter::slow_stages * $cell_s ** 2 + $jitter::fast_stages * $cell_f ** 2)}]
    set divider [expr {hypot($converter, $output)}]

    # A rail error moves every cell of its line alike, so the step moves by
    # the two lines' cell errors, each the cell delay times its relative
    # sensitivity times the rail noise.
    set tref [expr {$tref_ps * 1e-12}]
    set step [expr {$tref / 323.0}]
    set slow_error [expr {$tref / 34.0 * $sensitivity_s * [lindex [dict get $noise rail_s] 0]}]
    set fast_error [expr {$tref / 38.0 * $sensitivity_f * [lindex [dict get $noise rail_f] 0]}]
    return [dict create \
        ref_buffer_s     $ref_buffer \
        divider_s        $divider \
        tdc_s            $tdc \
        cell_slow_s      $cell_s \
        cell_fast_s      $cell_f \
        converter_s      $converter \
        divider_output_s $output \
        rail_slow_v      [lindex [dict get $noise rail_s] 0] \
        rail_fast_v      [lindex [dict get $noise rail_f] 0] \
        sensitivity_slow $sensitivity_s \
        sensitivity_fast $sensitivity_f \
        step_noise_rel   [expr {hypot($slow_error, $fast_error) / $step}]]
}
