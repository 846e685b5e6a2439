# =============================================================================
# settle.tcl      Settling run with a fitted behavioural DCO and divider
# =============================================================================

set bench_name settle
source [file join [pwd] bench loop loop_bench.tcl]
source [file join $root bench loop settle settle_fit.tcl]
source [file join $root bench loop settle settle_run.tcl]

# -----------------------------------------------------------------------------
# Corner and deck files
# -----------------------------------------------------------------------------

set dir       $env(SIGNOFF_DIR)
set vdd       $env(SIGNOFF_VDD)
set corner    $env(SIGNOFF_CORNER)
set period_s  [expr {1.0 / ($env(SIGNOFF_FREF_MHZ) * 1e6)}]
set target_hz [expr {32.0 / $period_s}]
if {![dict exists $loop::dco_presets $corner]} {
    fail "no DCO tail code for the corner '$corner'"
}
set tail [dict get $loop::dco_presets $corner tail]
if {[catch {loop::replica_guess $corner $env(SIGNOFF_FREF_MHZ)} replica]} {
    fail $replica
}
if {$loop::divider_preset_state ne {0 0 0}} {
    fail "the settling-run divider releases from state 0 only"
}

# The fit runs the transistor clock path with the TDC and replica as their
# input loads, the alignment pass the settling-run clock path with the same
# loads, and the lock pass that clock path with the TDC and replica.
set top      [file join $root analog top imatra_top.spice]
set settle   [file join $root bench loop settle]
set loads    [list [file join $root bench loop alignment tdc_core.spice] \
                   [file join $root bench loop alignment replica.spice]]
set base     [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $top]
set fit_includes [concat $base [list [file join $root analog dco dco.spice] \
                                     [file join $root analog divider divider.spice]] $loads]
set clock_path   [list [file join $settle dco.spice] [file join $settle divider.spice]]
set alignment_includes [concat $base $clock_path $loads]
set includes [concat $base [list [file join $root analog replica replica.spice] \
                                 [file join $root analog tdc tdc_core.spice]] $clock_path]

set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
foreach {name files} [list lock $includes fit $fit_includes] {
    if {[catch {loop::device_count [concat [lrange $files 1 end] [list $stdcells]] imatra_top} count]} {
        fail $count
    }
    set devices($name) $count
}

set logic_vvp [file join $root build logic imatra_logic.vvp]
if {![file exists $logic_vvp]} {
    fail "$logic_vvp is missing; make logic builds it"
}

# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

# The band search and the fine fit of the loop benches, whose fine run
# records the divider from its first point.
set fit_settings [dict create \
    includes   $fit_includes \
    options    $loop::options \
    parameters [dict create vreg_s_preset [dict get $replica supply_s] \
                            vreg_f_preset [dict get $replica supply_f]] \
    vdd        $vdd \
    tail       $tail \
    initial    [dict create xtop.tankp [expr {$vdd + 0.02}] xtop.tankn [expr {$vdd - 0.02}] \
                            xtop.vreg_s [dict get $replica supply_s] \
                            xtop.vreg_f [dict get $replica supply_f]] \
    tmax_s     $loop::time_step_s \
    waves      1]

loop::write_spiceinit $dir
set start [clock milliseconds]
if {[catch {loop::tuning_presets $dir $fit_settings $target_hz} tuning]} {
    fail $tuning
}
set fit      [dict get $tuning fit]
set measured [dict get $tuning points]
if {[catch {settle::divider_delays [file join $dir fine_waves.txt] $settle::delay_after_s} delays]} {
    fail $delays
}
set fit_wall_s [expr {([clock milliseconds] - $start) / 1000.0}]

set drift_hz 0
foreach point $measured {
    if {abs([lindex $point 3]) > abs($drift_hz)} {
        set drift_hz [lindex $point 3]
    }
}
loop::write_tuning_table [file join $dir fit_table.txt] $measured
set channel [open [file join $dir fit_table.txt] a]
puts $channel "# divider trace, DIV back to the tank edge (ns)"
foreach pair [dict get $delays trace] {
    puts $channel [format "# %-7s %.4f" [lindex $pair 0] [expr {[lindex $pair 1] * 1e9}]]
}
close $channel

puts [format "kdco_khz = %.1f" [dict get $fit khz_per_fine]]
puts [format "coarse_step_mhz = %.2f" [dict get $fit step_mhz]]
puts [format "f_preset_ghz = %.5f" [expr {[dict get $fit preset_hz] / 1e9}]]
puts [format "divider_delay_ps = %.1f" [expr {[dict get $delays divider_s] * 1e12}]]
puts [format "divider_core_delay_ps = %.1f" [expr {[dict get $delays core_s] * 1e12}]]
puts "preset_coarse = [dict get $fit coarse]"
puts "preset_fine = [dict get $fit preset_fine]"
puts [format "fit_drift_mhz = %.3f" [expr {$drift_hz / 1e6}]]
puts [format "fit_wall_s = %.0f" $fit_wall_s]
flush stdout

# -----------------------------------------------------------------------------
# Settling run
# -----------------------------------------------------------------------------

if {[catch {loop::gains [dict get $fit khz_per_fine]} gains]} {
    fail $gains
}
lassign $gains kp ki

set parameters [dict merge \
    [dict create vreg_s_preset [dict get $replica supply_s] vreg_f_preset [dict get $replica supply_f]] \
    [settle::dco_parameters $fit] \
    [dict create div_core_delay_s [format %.4e [dict get $delays core_s]] \
                 div_hold_cycles $settle::hold_cycles]]
set base [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $top]

set settings [dict create \
    includes           $includes \
    alignment_includes $alignment_includes \
    parameters         $parameters \
    vdd                $vdd \
    period_s           $period_s \
    preset_state       $loop::divider_preset_state \
    kp                 $kp \
    ki                 $ki \
    acquire            $loop::acquire_schedule \
    preset_fine        [dict get $fit preset_fine] \
    preset_coarse      [dict get $fit coarse] \
    preset_tail        $tail \
    logic_vvp          $logic_vvp \
    initial            [dict create] \
    alignment_initial  [loop::initial_state 0 0 $vdd $replica] \
    words_total        [loop::words_total $loop::settling_words] \
    tmax_s             $settle::time_step_s \
    ref_delay_s        $loop::alignment_ref_s \
    first_rise         0 \
    last_rise          -1]
dict set settings release_s [expr {$loop::alignment_ref_s - (1.0 - $settle::hold_cycles) * $period_s}]
dict set settings hold_cycles $settle::logic_hold_cycles
if {[catch {loop::compile_preset_logic $root $dir $settings settle} settings]} {
    fail $settings
}

# alignment pass
if {[catch {settle::align_pass $dir $settings} alignment]} {
    fail $alignment
}
set target_s [expr {$settle::start_lag_steps * $period_s / 323.0}]
set shift_s [settle::release_shift [dict get $alignment lag_s] $target_s \
                 [dict get $alignment release_period_s] [dict get $alignment final_period_s]]
dict set settings release_s [expr {[dict get $settings release_s] + $shift_s}]
puts stderr [format "alignment pass: %.0f s, DIV lag %.1f ps, release moved by %.1f ps" \
    [dict get $alignment wall_s] [expr {[dict get $alignment lag_s] * 1e12}] [expr {$shift_s * 1e12}]]

# replica pass, whose state starts the lock pass with REF and DIV going on
# from it
if {[catch {loop::replica_pass $dir [dict create \
        includes    [loop::replica_includes $root $base] \
        vdd         $vdd \
        period_s    $period_s \
        ref_delay_s [dict get $settings ref_delay_s] \
        initial     [loop::initial_state 1 0 $vdd $replica] \
        tmax_s      $loop::replica_time_step_s]} replica_pass]} {
    fail $replica_pass
}
dict set settings initial [dict get $replica_pass state]
set settled [loop::replica_rails $replica_pass]

# lock pass
set first_edge [loop::edge_first_word $settings]
set t_first [loop::ref_edge_time $settings $first_edge]
set half [expr {$vdd / 2.0}]
dict set settings lock_title   "Imatra-Lock settling run, behavioural DCO and divider"
dict set settings lock_control [join [list \
    "meas tran start_ref when v(xtop.ref_core)=$half rise=[expr {$first_edge + 1}]" \
    [format "meas tran start_div when v(xtop.div)=%g rise=1 td=%.6e" $half [expr {$t_first - $period_s / 2.0}]] \
    "meas tran start_vreg_s find v(xtop.vreg_s) at=\$&start_ref" \
    "meas tran start_vreg_f find v(xtop.vreg_f) at=\$&start_ref" \
    "echo \"\$&start_ref \$&start_div \$&start_vreg_s \$&start_vreg_f\" > start_lag.txt" \
    [loop::run_rails_control $settings]] \n]
if {[catch {loop::lock_pass $dir $settings} lock]} {
    fail $lock
}
set wall_s [expr {([clock milliseconds] - $start) / 1000.0}]

set samples [dict get $lock samples]
loop::write_records $dir $samples [expr {2 * ($loop::acquire_schedule & 0xff)}]
set words {}
set bubbles 0
foreach sample $samples {
    lappend words [dict get $sample word]
    incr bubbles [dict get $sample bubble]
}
if {[catch {loop::figures $words} figures]} {
    fail $figures
}
# DIV's lag and the line rails at the first word's REF edge
set first_word [string trim [loop::read_file [file join $dir start_lag.txt]]]
if {[llength $first_word] != 4} {
    fail "lock pass measured '$first_word' at the first word"
}
foreach value $first_word {
    if {![settle::is_number $value]} {
        fail "lock pass measured '$first_word' at the first word"
    }
}
lassign $first_word start_ref start_div start_vreg_s start_vreg_f
set start_lag_s [expr {$start_div - $start_ref}]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set simulated_ns [expr {[dict get $lock simulated_s] * 1e9}]
foreach name {error_lsb start_error_lsb words settle_words} {
    puts "$name = [dict get $figures $name]"
}
puts "bubbles = $bubbles"
puts [format "wall_s = %.0f" $wall_s]
puts [format "align_wall_s = %.0f" [dict get $alignment wall_s]]
puts [format "lock_wall_s = %.0f" [dict get $lock wall_s]]
puts [format "lock_simulated_ns = %.1f" $simulated_ns]
puts [format "s_per_ns = %.2f" [expr {[dict get $lock wall_s] / $simulated_ns}]]
puts [format "align_lag_ps = %.2f" [expr {[dict get $alignment lag_s] * 1e12}]]
puts [format "release_shift_ps = %.1f" [expr {$shift_s * 1e12}]]
puts [format "start_lag_ps = %.2f" [expr {$start_lag_s * 1e12}]]
puts [format "start_vreg_s_mv = %.2f" [expr {($start_vreg_s - [dict get $settled supply_s]) * 1e3}]]
puts [format "start_vreg_f_mv = %.2f" [expr {($start_vreg_f - [dict get $settled supply_f]) * 1e3}]]
puts [format "model_divider_delay_ps = %.1f" [expr {[dict get $alignment model_delay_s] * 1e12}]]
if {[catch {loop::read_run_rails [file join $dir run_rails.txt]} rails]} {
    fail $rails
}
loop::print_run_rails $rails
loop::print_replica_pass $replica_pass
puts "tuning_points = [llength $measured]"
puts "kp = $kp"
puts "ki = $ki"
foreach name {lock fit} {
    dict for {kind count} $devices($name) {
        puts "devices_${name}_$kind = $count"
    }
}
