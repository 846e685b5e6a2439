# =============================================================================
# loop_blocks.tcl      Blocks of the loop, presets and loop gains
# =============================================================================

namespace eval loop {}

# -----------------------------------------------------------------------------
# Blocks and their SPICE levels
# -----------------------------------------------------------------------------

set loop::blocks {bias replica tdc dco divider cml_buf}

# A leaf block's level is its own netlist. The last name is also the file of
# the block's stand-in.
set loop::block_levels [dict create \
    bias    {build netlist bias_core.spice} \
    replica {analog replica replica.spice} \
    tdc     {analog tdc tdc_core.spice} \
    dco     {analog dco dco.spice} \
    divider {analog divider divider.spice} \
    cml_buf {build netlist cml_buf.spice}]

# The alignment deck keeps the clock path as transistors. The TDC and the
# replica are replaced by their input loads and fixed line supplies.
set loop::alignment_blocks {bias dco divider cml_buf}

# The block's level followed by every leaf netlist below it, found by
# reading the instances.
proc loop::block_files {root block} {
    set level [file join $root {*}[dict get $loop::block_levels $block]]
    set files [list $level]
    set pending [list $level]
    while {[llength $pending] > 0} {
        set path [lindex $pending end]
        set pending [lrange $pending 0 end-1]
        dict for {name instances} [loop::subckt_bodies [list $path]] {
            foreach words $instances {
                set cell ""
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    set cell $word
                }
                set netlist [file join $root build netlist $cell.spice]
                if {[file exists $netlist] && $netlist ni $files} {
                    lappend files $netlist
                    lappend pending $netlist
                }
            }
        }
    }
    return $files
}

# -----------------------------------------------------------------------------
# Loop gains
# -----------------------------------------------------------------------------

# Kp Kdco is 420 kHz per step of error and word. The filter takes the pair
# sum of two words in half steps, so Kp per unit of pair sum is
# 420 kHz / (2 Kdco) fine codes; kp carries 9 fractional bits, ki 15, and
# Ki = Kp / 55 puts the zero at 0.34 MHz.
proc loop::gains {khz_per_fine} {
    set kp_codes [expr {420.0 / (2.0 * $khz_per_fine)}]
    set kp [expr {round($kp_codes * 512)}]
    set ki [expr {round($kp_codes / 55.0 * 32768)}]
    if {$kp < 1 || $kp > 1023 || $ki < 1 || $ki > 1023} {
        error "gains kp $kp, ki $ki do not fit 10 bits for $khz_per_fine kHz a code"
    }
    return [list $kp $ki]
}

# -----------------------------------------------------------------------------
# Presets at each corner
# -----------------------------------------------------------------------------

# DCO bench (schematic), sign-off run of the datasheet: the tail code of the
# amplitude search, which every loop bench takes, and the codes nearest
# 32 x 240 MHz with the fine gain there. The benches find their own codes
# and fine gain by the band search; these serve the comparison of finished
# runs that kept no tuning record.
set loop::dco_presets [dict create \
    typ  [dict create coarse 27 fine 126 khz_per_fine 251.1 tail 3] \
    slow [dict create coarse 12 fine 110 khz_per_fine 277.3 tail 6] \
    fast [dict create coarse 46 fine 155 khz_per_fine 221.8 tail 2]]

# Replica starting guess: controls, ring supplies and line rails averaged
# over the last cycles of the replica's locked run in the tdc bench
# (schematic, sign-off run of 27bf0c8) at 236, 240 and 244 MHz. The replica
# pass starts from them, interpolated to the run's REF, and settles the rest.
set loop::replica_presets [dict create \
    typ  [dict create \
        236 [dict create vctrl_s 0.8663 vctrl_f 0.8908 ring_s 0.6859 ring_f 0.7087 supply_s 0.6840 supply_f 0.7066] \
        240 [dict create vctrl_s 0.8707 vctrl_f 0.8955 ring_s 0.6892 ring_f 0.7124 supply_s 0.6873 supply_f 0.7102] \
        244 [dict create vctrl_s 0.8750 vctrl_f 0.9001 ring_s 0.6925 ring_f 0.7160 supply_s 0.6906 supply_f 0.7138]] \
    slow [dict create \
        236 [dict create vctrl_s 0.8881 vctrl_f 0.9197 ring_s 0.7378 ring_f 0.7666 supply_s 0.7362 supply_f 0.7651] \
        240 [dict create vctrl_s 0.8939 vctrl_f 0.9258 ring_s 0.7421 ring_f 0.7711 supply_s 0.7405 supply_f 0.7697] \
        244 [dict create vctrl_s 0.8994 vctrl_f 0.9318 ring_s 0.7462 ring_f 0.7757 supply_s 0.7447 supply_f 0.7744]] \
    fast [dict create \
        236 [dict create vctrl_s 0.7996 vctrl_f 0.8207 ring_s 0.6260 ring_f 0.6459 supply_s 0.6240 supply_f 0.6438] \
        240 [dict create vctrl_s 0.8033 vctrl_f 0.8247 ring_s 0.6289 ring_f 0.6491 supply_s 0.6269 supply_f 0.6470] \
        244 [dict create vctrl_s 0.8070 vctrl_f 0.8286 ring_s 0.6318 ring_f 0.6521 supply_s 0.6298 supply_f 0.6501]]]

# The guess at a REF of 236 to 244 MHz, linear between the two nearest.
proc loop::replica_guess {corner fref_mhz} {
    if {![dict exists $loop::replica_presets $corner]} {
        error "no replica guess for the corner '$corner'"
    }
    if {$fref_mhz < 236 || $fref_mhz > 244} {
        error "REF of $fref_mhz MHz is outside the 236 to 244 MHz of the replica guess"
    }
    set table [dict get $loop::replica_presets $corner]
    set low  [expr {$fref_mhz <= 240 ? 236 : 240}]
    set high [expr {$low + 4}]
    set x [expr {($fref_mhz - $low) / 4.0}]
    set guess [dict create]
    dict for {name value} [dict get $table $low] {
        dict set guess $name [expr {$value + $x * ([dict get $table $high $name] - $value)}]
    }
    return $guess
}

set loop::dco_presets_typ     [dict get $loop::dco_presets typ]
set loop::replica_presets_typ [dict get $loop::replica_presets typ 240]

# Fixed gear schedule of the lock pass: 8 updates at 3 kp with ki unchanged
# (acquire register 8 + 128 x 2), then the tracking gear. From a start of 3.5
# steps the loop settles by word 11 with stand-in blocks (typical corner) and
# by word 12 in a calculation of the logic's own arithmetic at nominal gain.
# With every block as transistors it settled by word 15 from both 3.5 and 4.5
# steps (first words 5 and 7), so the run keeps 12 settling words.
set loop::acquire_schedule 264
set loop::settling_words   12

# The divider's release state.
set loop::divider_preset_state {0 0 0}

# -----------------------------------------------------------------------------
# Preset state
# -----------------------------------------------------------------------------

# The replica starts with its controls, ring supplies and line supplies at
# their running values, so no follower current step drags a control, and one
# node of each ring low, so no ring sits at its DC midpoint. The tank starts
# from a 20 mV differential kick about its centre tap: an .ic on the tank
# also sets the coil current, 0.15 A a half for a 0.4 V kick.
proc loop::initial_state {replica dco vdd {presets ""}} {
    set state [dict create]
    if {$presets eq ""} {
        set presets $loop::replica_presets_typ
    }
    if {$replica} {
        dict set state xtop.xreplica.vctrl_s [dict get $presets vctrl_s]
        dict set state xtop.xreplica.vctrl_f [dict get $presets vctrl_f]
        dict set state xtop.xreplica.ring_s  [dict get $presets ring_s]
        dict set state xtop.xreplica.ring_f  [dict get $presets ring_f]
        dict set state xtop.xreplica.tap17   0
        dict set state xtop.xreplica.tap19   0
        dict set state xtop.xreplica.xfollower.gate_s [dict get $presets vctrl_s]
        dict set state xtop.xreplica.xfollower.gate_f [dict get $presets vctrl_f]
    }
    dict set state xtop.vreg_s [dict get $presets supply_s]
    dict set state xtop.vreg_f [dict get $presets supply_f]
    if {$dco} {
        dict set state xtop.tankp [expr {$vdd + 0.01}]
        dict set state xtop.tankn [expr {$vdd - 0.01}]
    }
    return $state
}

# -----------------------------------------------------------------------------
# Simulator settings
# -----------------------------------------------------------------------------

# The DCO bench sets its presets at this step, and trap integration runs an
# LC tank (omega h)^2 / 12 slow, 0.1 % here, so the loop keeps the same step.
set loop::time_step_s 2.4e-12

# KLU, trtol restored for the XSPICE devices and reltol 1e-3 halve the
# iterations of the whole deck. The alignment deck takes the same options,
# because its tank period must be that of the lock pass.
set loop::options ".option klu xtrtol=7 reltol=1e-3"

# The replica pass has no tank, and its rails came out within 0.1 mV of a
# run at the loop's step with a 40 ps step (typical, 240 MHz).
set loop::replica_time_step_s 40e-12
