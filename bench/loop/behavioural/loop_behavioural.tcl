# =============================================================================
# loop_behavioural.tcl      Development loop with behavioural stand-ins
# =============================================================================

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root bench loop loop_measure.tcl]
source [file join $root bench loop loop_compare.tcl]
source [file join $root bench loop loop_freq_run.tcl]
source [file join $root bench loop loop_deck.tcl]
source [file join $root bench loop loop_run.tcl]
source [file join $root bench loop loop_blocks.tcl]

# Blocks named after -real, as in "-real dco,divider", run as transistors and
# the rest as the stand-ins here; -name is the folder under build/loop/behavioural.
# -run freq runs the frequency-step plan of loop_freq in place of the phase step.
array set option {-real "" -name standins -run phase}
array set option $argv
set real [split $option(-real) ,]

# -----------------------------------------------------------------------------
# Typical corner header
# -----------------------------------------------------------------------------

set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set header [join [list \
    ".lib $models/cornerMOSlv.lib mos_tt" \
    ".lib $models/cornerMOShv.lib mos_tt" \
    ".lib $models/cornerRES.lib res_typ" \
    ".lib $models/cornerCAP.lib cap_typ" \
    ".lib $models/cornerHBT.lib hbt_typ" \
    ".lib $models/cornerDIO.lib dio_tt" \
    ".option method=trap reltol=1e-4" \
    ".temp 27" \
    ".param vdd=1.2" \
    ".param fref_mhz=240" \
    ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"] \n]

set dir [file join $root build loop behavioural $option(-name)]
file mkdir $dir
loop::write_file [file join $dir header.spice] "* typ\n$header\n"

# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------

# The alignment deck takes the TDC and replica alignment stand-ins, which
# hold transistor input loads, when those blocks run as transistors.
set includes [list [file join $dir header.spice] [file join $root analog top imatra_top.spice]]
set alignment_includes $includes
foreach block $loop::blocks {
    set name [lindex [dict get $loop::block_levels $block] end]
    if {$block in $real} {
        set files [loop::block_files $root $block]
    } else {
        set files [list [file join $here $name]]
    }
    foreach path $files {
        if {$path ni $includes} {
            lappend includes $path
        }
    }
    if {$block in $real && $block ni $loop::alignment_blocks} {
        set files [concat [list [file join $root bench loop alignment $name]] \
                          [lrange [loop::block_files $root $block] 1 end]]
    }
    foreach path $files {
        if {$path ni $alignment_includes} {
            lappend alignment_includes $path
        }
    }
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

# The stand-in DCO sits at 7.68 GHz on coarse 32, fine 128, 250 kHz a code.
set presets [dict create coarse 32 fine 128 khz_per_fine 250 tail 7]
if {"dco" in $real} {
    set presets $loop::dco_presets_typ
}
lassign [loop::gains [dict get $presets khz_per_fine]] kp ki
set replica $loop::replica_presets_typ

set settings [dict create \
    includes           $includes \
    alignment_includes $alignment_includes \
    parameters         [dict create vreg_s_preset [dict get $replica supply_s] \
                                    vreg_f_preset [dict get $replica supply_f]] \
    vdd                1.2 \
    period_s           [expr {1.0 / 240e6}] \
    preset_state       {0 0 0} \
    kp                 $kp \
    ki                 $ki \
    acquire            $loop::acquire_schedule \
    preset_fine        [dict get $presets fine] \
    preset_coarse      [dict get $presets coarse] \
    preset_tail        [dict get $presets tail] \
    logic_vvp          [file join $root build logic imatra_logic.vvp] \
    initial            [loop::initial_state [expr {"replica" in $real}] [expr {"dco" in $real}] 1.2] \
    alignment_initial  [loop::initial_state 0 [expr {"dco" in $real}] 1.2] \
    words_total        [loop::words_total $loop::settling_words] \
    tmax_s             $loop::time_step_s]

if {$option(-run) eq "freq"} {
    set settings [loop::freq_settings $settings]
    set result [loop::freq_run $dir $settings [dict get $presets khz_per_fine] \
                    [dict get $loop::freq_plan step_word]]
} elseif {$option(-run) eq "phase"} {
    set result [loop::lock_run $dir $settings [dict get $presets khz_per_fine]]
} else {
    error "-run takes phase or freq, not $option(-run)"
}
dict for {name value} [dict get $result figures] {
    puts "$name = $value"
}
set alignment [dict get $result alignment]
set lock      [dict get $result lock]
puts [format "align_lag_ps = %.2f" [expr {[dict get $alignment lag_s] * 1e12}]]
puts [format "dco_preset_ghz = %.5f" [expr {1e-9 / [dict get $alignment dco_period_s]}]]
puts "fine_trim = [dict get $alignment trim]"
puts [format "align_wall_s = %.1f" [dict get $alignment wall_s]]
puts [format "lock_wall_s = %.1f" [dict get $lock wall_s]]
puts [format "lock_simulated_ns = %.1f" [expr {[dict get $lock simulated_s] * 1e9}]]

# frequency-step figures and the model under the same schedule
if {$option(-run) eq "freq"} {
    set note "Development run with behavioural stand-ins for the blocks not named after -real ($option(-real))."
    set step [dict get $result step]
    puts [format "start_offset_ppm = %.0f" [dict get $result figures start_offset_ppm]]
    puts [format "coarse_step_mhz = %.2f" [expr {[dict get $step coarse_hz] * 1e-6}]]
    puts "coarse_step = [dict get $step sign]"
    puts [format "kdco_khz = %.1f" [expr {[dict get $step kdco_hz] * 1e-3}]]
    puts [format "tank_wall_s = %.1f" [dict get $result timing wall_s]]
    loop::print_comparison $root $dir [loop::freq_model_inputs $result typ schematic $note] \
        [dict get $result words]
}
