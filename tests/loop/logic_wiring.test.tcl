# =============================================================================
# logic_wiring.test.tcl      Loop deck's logic boundary on known TDC words
# =============================================================================

set root [file normalize [file join [file dirname [info script]] .. ..]]
set here [file join $root tests]
source [file join $here checks.tcl]
source [file join $root bench loop loop_deck.tcl]

# run folder, build/wiring unless given
set dir [file join $root build wiring]
if {[llength $argv] > 0} {
    set dir [file normalize [lindex $argv 0]]
}

# -----------------------------------------------------------------------------
# Words and timing
# -----------------------------------------------------------------------------

set words {}
foreach line [split [read_case logic_wiring_words.txt] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^([01]{15})\s+([-+]?[0-9]+)$} [string trim $line] -> bits word]} {
        puts "FAIL case line '$line' is not 15 bits and a word"
        incr failures
        finish logic_wiring
    }
    lappend words $bits $word
}
set count [expr {[llength $words] / 2}]

# Each word is held from 0.3 ns after its REF edge, taken by the word clock
# 1.3 ns after the edge, as the TDC's shifter gives it, and read three
# quarters of a period after the edge. The hold outlasts the words, so the
# codes stay at their presets.
set vdd          1.2
set period       [expr {1.0 / 240e6}]
set first_edge   2
set word_delay   0.3e-9
set clock_delay  1.3e-9
set read_delay   [expr {0.75 * $period}]
set preset_fine   140
set preset_coarse 20

set settings [dict create \
    vdd           $vdd \
    period_s      $period \
    ref_delay_s   1e-9 \
    preset_state  {0 0 0} \
    preset_tail   5 \
    kp            430 \
    ki            500 \
    preset_fine   $preset_fine \
    preset_coarse $preset_coarse \
    hold_cycles   [expr {$first_edge + $count + 4}] \
    stimulus_path wiring_stimulus.txt]

# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------

# The logic is compiled into a folder named with a capital letter and named
# by its full path, so the deck's reference must survive ngspice's lower-casing.
file mkdir $dir
file delete -force [file join $dir Logic] [file join $dir wiring_logic.vvp] \
    [file join $dir wiring_levels.txt] [file join $dir wiring.log]
file mkdir [file join $dir Logic]
if {[catch {loop::compile_preset_logic $root [file join $dir Logic] $settings wiring} compiled]} {
    puts "FAIL logic build: $compiled"
    incr failures
    finish logic_wiring
}
dict set settings logic_vvp [file join $dir Logic [dict get $compiled logic_vvp]]

loop::write_spiceinit $dir
loop::write_file [file join $dir wiring_stimulus.txt] [loop::logic_stimulus $settings]

# word table: q14 to q0, then the word clock
set changes {}
for {set edge 0} {$edge < $first_edge + $count + 1} {incr edge} {
    set rise [expr {[loop::ref_edge_time $settings $edge] + $clock_delay}]
    lappend changes [list $rise clock 1] [list [expr {$rise + $period / 2.0}] clock 0]
}
set index 0
foreach {bits word} $words {
    set edge [expr {$first_edge + $index}]
    lappend changes [list [expr {[loop::ref_edge_time $settings $edge] + $word_delay}] bits $bits]
    incr index
}
set held [string repeat 0 15]
set clock 0
set table [format "%.6e %s\n" 0 [string trim [string repeat " 0s" 16]]]
foreach change [lsort -real -index 0 $changes] {
    lassign $change time what value
    if {$what eq "clock"} {
        set clock $value
    } else {
        set held $value
    }
    set states {}
    for {set k 14} {$k >= 0} {incr k -1} {
        lappend states [string index $held $k]s
    }
    lappend states ${clock}s
    append table [format "%.6e %s\n" $time [join $states { }]]
}
loop::write_file [file join $dir wiring_word.txt] $table

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
set cells  [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set t_read [expr {[loop::ref_edge_time $settings $first_edge] + $read_delay}]
set t_stop [expr {[loop::ref_edge_time $settings [expr {$first_edge + $count}]]}]

set text "Imatra-Lock logic wiring test on a stand-in top\n\n"
append text ".lib $models mos_tt\n.include $cells\n"
append text ".include [file join $root tests dcosim wiring_top.spice]\n"
append text ".param vdd=$vdd\n"
append text "\n* supplies\nvdd vdd 0 {vdd}\nvss vss 0 0\n"
append text "\n* reference through its source impedance\n"
append text [format "vref ref_source 0 pulse(0 {vdd} %.6e %.3e %.3e %.6e %.6e)\n" \
    [dict get $settings ref_delay_s] $loop::ref_edge_s $loop::ref_edge_s \
    [expr {$period / 2.0 - $loop::ref_edge_s}] $period]
append text "rref ref_source ref_in $loop::ref_source_ohm\n"
append text [loop::logic_boundary $settings]
append text "\n* word read back\n"
append text "aword_read \[[loop::range_nodes word 5]\] \[[loop::range_nodes word_level 5]\] output_bridge\n"

set columns [loop::range_nodes word_level 5]
for {set bit 0} {$bit < 8} {incr bit} {
    lappend columns f$bit
}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend columns c$bit
}
append text "\n.control\nset num_threads=1\n"
append text "save [join $columns { }]\n"
append text [format "tran 10p %.6e 0 10p\n" $t_stop]
append text "echo \"# time word4-word0 f0-f7 c0-c5\" > wiring_levels.txt\n"
append text "let read = 0\nwhile read < $count\n"
append text [format "  let t_read = %.6e + read * %.6e\n" $t_read $period]
set row "\$&t_read"
set i 0
foreach column $columns {
    append text "  let level$i = -1\n  meas tran level$i find v($column) at=\$&t_read\n"
    append row " \$&level$i"
    incr i
}
append text "  echo \"$row\" >> wiring_levels.txt\n"
append text "  let read = read + 1\nend\nquit 0\n.endc\n.end\n"
loop::write_file [file join $dir wiring.cir] $text

# -----------------------------------------------------------------------------
# Run and checks
# -----------------------------------------------------------------------------

if {[catch {loop::run_ngspice $dir wiring.cir} wall_s]} {
    puts "FAIL logic run: $wall_s"
    incr failures
    finish logic_wiring
}

set rows {}
if {[catch {loop::read_file [file join $dir wiring_levels.txt]} levels]} {
    set levels ""
}
foreach line [split $levels \n] {
    if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
        lappend rows $line
    }
}
expect_near "rows read back" [llength $rows] $count 0

# Levels are bits only within a tenth of the supply of a rail.
proc bit_value {level} {
    if {![string is double -strict $level]} {
        return x
    }
    if {$level < 0.1 * $::vdd} {
        return 0
    }
    if {$level > 0.9 * $::vdd} {
        return 1
    }
    return x
}

set index 0
foreach {bits want} $words {
    set row [lindex $rows $index]
    set values {}
    foreach level [lrange $row 1 end] {
        lappend values [bit_value $level]
    }
    if {[llength $values] != 19 || "x" in $values} {
        puts "FAIL word $index ($bits): levels '$row' are not 19 rail levels"
        incr checks
        incr failures
        incr index
        continue
    }
    set word [expr {[lindex $values 0] ? -16 : 0}]
    foreach bit [lrange $values 1 4] weight {8 4 2 1} {
        incr word [expr {$bit * $weight}]
    }
    set fine 0
    set coarse 0
    for {set bit 0} {$bit < 8} {incr bit} {
        incr fine [expr {[lindex $values [expr {5 + $bit}]] << $bit}]
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        incr coarse [expr {[lindex $values [expr {13 + $bit}]] << $bit}]
    }
    puts [format "q0-q14 %s  word %+3d  want %+3d  fine %3d  coarse %2d" $bits $word $want $fine $coarse]
    expect_near "word of $bits" $word $want 0
    expect_near "fine code at the top with $bits" $fine $preset_fine 0
    expect_near "coarse code at the top with $bits" $coarse $preset_coarse 0
    incr index
}

puts [format "logic wiring run: %d words in %.1f s" $count $wall_s]
finish logic_wiring
