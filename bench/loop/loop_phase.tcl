# =============================================================================
# loop_phase.tcl      Whole transistor loop locking from a phase step
# =============================================================================

set root [pwd]
source [file join $root bench loop loop_measure.tcl]
source [file join $root bench loop loop_deck.tcl]
source [file join $root bench loop loop_run.tcl]
source [file join $root bench loop loop_blocks.tcl]

proc fail {message} {
    puts stderr "loop_phase: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Corner and deck files
# -----------------------------------------------------------------------------

set dir    $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
if {$corner ne "typ"} {
    fail "the presets are those of the typical corner, not $corner"
}

# Block levels above signoff's leaf netlists: every block for the lock pass,
# the clock path and the alignment stand-ins for the alignment pass.
set top [file join $root analog top imatra_top.spice]
set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $top]
set alignment_includes $includes
foreach block $loop::blocks {
    set level [file join $root {*}[dict get $loop::block_levels $block]]
    set analog_level [expr {[lindex [file split $level] end-2] eq "analog"}]
    if {$analog_level} {
        lappend includes $level
    }
    if {$block in $loop::alignment_blocks} {
        if {$analog_level} {
            lappend alignment_includes $level
        }
    } else {
        lappend alignment_includes [file join $root bench loop alignment [file tail $level]]
    }
}

# Every cell below the top must be in signoff's netlist, so a missing leaf
# cell fails here rather than after the alignment pass.
set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
if {[catch {loop::device_count [concat [lrange $includes 1 end] [list $stdcells]] imatra_top} devices]} {
    fail $devices
}

set logic_vvp [file join $root build logic imatra_logic.vvp]
if {![file exists $logic_vvp]} {
    fail "$logic_vvp is missing; make logic builds it"
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

set dco $loop::dco_presets_typ
set replica $loop::replica_presets_typ
if {[catch {loop::gains [dict get $dco khz_per_fine]} gains]} {
    fail $gains
}
lassign $gains kp ki

set settings [dict create \
    includes           $includes \
    alignment_includes $alignment_includes \
    parameters         [dict create vreg_s_preset [dict get $replica supply_s] \
                                    vreg_f_preset [dict get $replica supply_f]] \
    vdd                $vdd \
    period_s           [expr {1.0 / ($env(SIGNOFF_FREF_MHZ) * 1e6)}] \
    preset_state       $loop::divider_preset_state \
    kp                 $kp \
    ki                 $ki \
    acquire            $loop::acquire_schedule \
    preset_fine        [dict get $dco fine] \
    preset_coarse      [dict get $dco coarse] \
    preset_tail        [dict get $dco tail] \
    logic_vvp          $logic_vvp \
    initial            [loop::initial_state 1 1 $vdd] \
    alignment_initial  [loop::initial_state 0 1 $vdd] \
    words_total        [loop::words_total $loop::settling_words] \
    tmax_s             $loop::time_step_s]

set start [clock milliseconds]
if {[catch {loop::lock_run $dir $settings [dict get $dco khz_per_fine]} result]} {
    fail $result
}
set wall_s [expr {([clock milliseconds] - $start) / 1000.0}]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set figures   [dict get $result figures]
set alignment [dict get $result alignment]
set lock      [dict get $result lock]
set simulated_ns [expr {[dict get $lock simulated_s] * 1e9}]

foreach name {error_lsb start_error_lsb words settle_words bubbles} {
    puts "$name = [dict get $figures $name]"
}
puts [format "wall_s = %.0f" $wall_s]
puts [format "align_wall_s = %.0f" [dict get $alignment wall_s]]
puts [format "lock_wall_s = %.0f" [dict get $lock wall_s]]
puts [format "lock_simulated_ns = %.1f" $simulated_ns]
puts [format "s_per_ns = %.2f" [expr {[dict get $lock wall_s] / $simulated_ns}]]
puts [format "align_lag_ps = %.2f" [expr {[dict get $alignment lag_s] * 1e12}]]
puts [format "dco_preset_ghz = %.5f" [expr {1e-9 / [dict get $alignment dco_period_s]}]]
puts "fine_trim = [dict get $alignment trim]"
puts "release_periods = [dict get $alignment release_periods]"
puts [format "ref_shift_ps = %.2f" [expr {[dict get $alignment ref_shift_s] * 1e12}]]
dict for {kind count} $devices {
    puts "devices_$kind = $count"
}
