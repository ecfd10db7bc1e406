# Low-swing characterisation

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source char/char.tcl
source char/liberty.tcl
source char/verilog.tcl

set cases [file normalize tests/cases/lowswing]
set project_root $root
set runs [file normalize build/tests/lowswing_runs]
set scratch [file normalize build/tests/lowswing_scratch]
file mkdir $runs $scratch
configure -tmpdir $scratch -verbose {pass error}
set work [makeDirectory lowswing_work]
puts "lowswing.test: levels, thresholds, the ideal clamp driver and the low-swing Liberty"

# Point the characteriser at a project tree and one of its configurations
proc use_config {folder path} {
    set ::root $folder
    set cells::root $folder
    set cells::config_path $path
    unset -nocomplain cells::config
}

# Lay out the fixture project with its results under build/char
proc fixture_root {name} {
    global cases
    set folder [makeDirectory $name]
    foreach part {cells signoff} {
        file copy [file join $cases project $part] [file join $folder $part]
    }
    file mkdir [file join $folder build]
    file copy [file join $cases project char] [file join $folder build char]
    return $folder
}

# Write a configuration of one corner whose tc_clamp entry carries the given lines
proc clamp_config {name lines} {
    global work
    set path [file join $work $name.toml]
    set file [open $path w]
    puts $file "# $name\n\n\[library\]\ncells = \[\"tc_clamp\"\]\n"
    puts $file "\[\[corner\]\]\nname = \"typ_1p20V_25C\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\n"
    puts $file "\[\[cell\]\]\nname = \"tc_clamp\"\n$lines"
    close $file
    return $path
}

proc clamp_description {} {
    global cases
    return [cells::describe_file [file join $cases clamp cell.tcl] tc_clamp]
}

# Levels of tc_clamp at a supply under a configuration
proc clamp_levels {name lines {vdd 1.2}} {
    global project_root
    use_config $project_root [clamp_config $name $lines]
    return [cells::levels [clamp_description] $vdd]
}

# Start a fresh run folder
proc run_folder {name} {
    global runs
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Characterise the ideal clamp driver once, with its levels bounded at 0.36 V and 0.84 V
proc clamp_arc {} {
    global clamp_arc_result cases project_root
    if {![info exists clamp_arc_result]} {
        use_config $project_root [clamp_config clamp {levels = {X = ["0.3 * vdd", "0.7 * vdd"]}}]
        set description [clamp_description]
        puts "lowswing.test: ngspice on tc_clamp A_X"
        set clamp_arc_result [measure_arc $description [cells::corner typ_1p20V_25C] \
            [lindex [dict get $description arcs] 0] [file join $cases clamp tc_clamp.spice] \
            [run_folder clamp_arc]]
    }
    return $clamp_arc_result
}

# Pick the values farther from the expected value than a share of it
proc far {values expected {share 0.02}} {
    set outside {}
    foreach value $values {
        if {abs($value - $expected) > $share * abs($expected)} {
            lappend outside $value
        }
    }
    return $outside
}

proc last_column {rows} {
    return [lmap row $rows {lindex $row end}]
}

proc header_value {text key} {
    if {![regexp "\\s$key : (\[^;\]+);" $text -> value]} {
        error "no $key in the header"
    }
    return $value
}

# Threshold keys of a Liberty header in order: input, output, slew lower and upper
proc header_thresholds {text} {
    lmap key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
        output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {header_value $text $key}
}

# Level expressions

test level-share {a share of vdd is evaluated at the corner's supply} -body {
    format %.6g [cells::level_value "0.35 * vdd" 1.2]
} -result 0.42

test level-offset {a distance from vdd is evaluated at the corner's supply} -body {
    format %.6g [cells::level_value "vdd - 0.3" 1.08]
} -result 0.78

test level-division {integers divide as doubles} -body {
    list [cells::level_value "1/2 * vdd" 1.2] [cells::level_value "vdd / 2" 1.2]
} -result {0.6 0.6}

test level-number {a plain number is a level} -body {
    cells::level_value 0.9 1.32
} -result 0.9

test level-unknown-name {a name other than vdd fails} -body {
    cells::level_value "0.25 * vcc" 1.2
} -returnCodes error -result {is no expression of vdd}

test level-unfinished {an unfinished expression fails} -body {
    cells::level_value "0.25 * vdd +" 1.2
} -returnCodes error -result {is no expression of vdd}

test level-empty {an empty expression fails} -body {
    cells::level_value " " 1.2
} -returnCodes error -result {is empty}

# Levels from the configuration

test levels-output {an output's levels are read as a low and a high in volts} -body {
    set levels [clamp_levels good {levels = {X = ["0.25 * vdd", "vdd - 0.3"]}}]
    list [dict keys $levels] [lmap value [dict get $levels X] {format %.6g $value}]
} -result {X {0.3 0.9}}

test levels-corner {the same levels follow another corner's supply} -body {
    lmap value [dict get [clamp_levels good {levels = {X = ["0.25 * vdd", "vdd - 0.3"]}} 1.08] X] {
        format %.6g $value
    }
} -result {0.27 0.78}

test levels-none {a cell without levels has none} -body {
    clamp_levels plain {}
} -result {}

test levels-reversed {a low above its high fails} -body {
    clamp_levels reversed {levels = {X = ["0.75 * vdd", "0.25 * vdd"]}}
} -returnCodes error -result {cells: tc_clamp levels of X put the low at 0.9 V, not below the high at 0.3 V (vdd = 1.2 V)}

test levels-equal {a low equal to its high fails} -body {
    clamp_levels equal {levels = {X = ["0.5 * vdd", "vdd / 2"]}}
} -returnCodes error -match glob -result {cells: tc_clamp levels of X put the low at 0.6 V, not below the high at 0.6 V*}

test levels-garbled {a garbled expression fails and is named} -body {
    clamp_levels garbled {levels = {X = ["0.25 * vdd", "0.75 * vdd)"]}}
} -returnCodes error -result {cells: tc_clamp high level of X "0.75 * vdd)" is no expression of vdd}

test levels-empty-expression {an empty expression fails and is named} -body {
    clamp_levels empty {levels = {X = ["", "0.75 * vdd"]}}
} -returnCodes error -result {cells: tc_clamp low level of X "" is empty}

test levels-missing-high {a pair without its high fails} -body {
    clamp_levels short {levels = {X = ["0.25 * vdd"]}}
} -returnCodes error -result {cells: tc_clamp levels of X must be two expressions, a low and a high}

test levels-missing-pair {a single expression in place of a pair fails} -body {
    clamp_levels single {levels = {X = "0.25 * vdd"}}
} -returnCodes error -result {cells: tc_clamp levels of X must be two expressions, a low and a high}

test levels-unknown-pin {levels of a pin the cell lacks fail} -body {
    clamp_levels pin {levels = {Y = ["0.25 * vdd", "0.75 * vdd"]}}
} -returnCodes error -result {cells: tc_clamp has levels for Y, which is no pin of the cell}

# Thresholds from levels against hand calculations
#
# Bounds of 0.36 V and 0.84 V at 1.2 V: the middle is 0.6 V (50%), 20% of the span lies at
# 0.456 V (38%) and 80% at 0.744 V (62%).

test thresholds-hand {the bounds of a clamped output give its thresholds} -body {
    measure::thresholds {} {0.36 0.84} 1.2 0.2 0.8
} -result {input 50.0 output 50.0 lower 38.0 upper 62.0}

test thresholds-near-ground {levels near ground give low thresholds} -body {
    measure::thresholds {} {0.1 0.5} 1.2 0.2 0.8
} -result {input 25.0 output 25.0 lower 15.0 upper 35.0}

test thresholds-near-supply {levels near VDD give high thresholds} -body {
    measure::thresholds {} {0.7 1.1} 1.2 0.2 0.8
} -result {input 75.0 output 75.0 lower 65.0 upper 85.0}

test thresholds-input-levels {an input driven between its levels has its threshold at their middle} -body {
    dict get [measure::thresholds {0.1 0.9} {} 1.2 0.2 0.8] input
} -result 41.7

test thresholds-reversed {output levels given high first fail} -body {
    measure::thresholds {} {0.905 0.292} 1.2 0.2 0.8
} -returnCodes error -result {measure: the output high level 0.292 V is not above its low level 0.905 V}

test ramp-hand {the ramp is the slew over the thresholds' share of VDD} -body {
    format %.6g [measure::ramp 0.1 {input 50 output 50 lower 35 upper 65} {0.0 1.2} 1.2]
} -result 0.333333

test ramp-input-levels {an input between its levels ramps over their swing} -body {
    format %.6g [measure::ramp 0.1 {input 50 output 50 lower 35 upper 65} {0.3 0.9} 1.2]
} -result 0.166667

test ramp-outside-input {slew thresholds outside the input's levels fail} -body {
    measure::ramp 0.1 {input 50 output 50 lower 20 upper 80} {0.3 0.9} 1.2
} -returnCodes error -result {measure: the slew thresholds at 0.24 V and 0.96 V do not lie inside the input's levels of 0.3 V and 0.9 V}

# Resting levels against bounds of 0.3 V and 0.9 V

test rest-low-inside {a low level just under its bound passes} -body {
    format %.4f [measure::rest_levels X 0.2999 0.95 0.3 0.9]
} -result 0.6501

test rest-low-past {a low level just over its bound fails} -body {
    measure::rest_levels X 0.3001 0.95 0.3 0.9
} -returnCodes error -result {measure: X rests at 0.3001 V low, above its bound of 0.3 V}

test rest-high-inside {a high level just over its bound passes} -body {
    format %.4f [measure::rest_levels X 0.25 0.9001 0.3 0.9]
} -result 0.6501

test rest-high-past {a high level just under its bound fails} -body {
    measure::rest_levels X 0.25 0.8999 0.3 0.9
} -returnCodes error -result {measure: X rests at 0.8999 V high, below its bound of 0.9 V}

test rest-reversed {levels in the wrong order fail as no swing} -body {
    measure::rest_levels X 0.9 0.3 0.95 0.25
} -returnCodes error -result {measure: X rests at 0.9 V low and 0.3 V high, so it does not swing}

# Ideal clamp driver
#
# X swings between 0.3 V and 0.9 V through 1k up and 3k down, with tau = 1k x 1 pF = 1 ns
# at the largest load. X crosses the middle of 0.6 V after tau ln 1.5, and the slew
# thresholds at 38% and 62% of 1.2 V (0.456 V and 0.744 V) are tau ln(0.744 / 0.456) apart.

set tau 1.0
set log15 [expr {log(1.5)}]
set slew_log [expr {log(0.744 / 0.456)}]

test clamp-levels {the levels are measured and the thresholds follow the bounds} -body {
    set result [clamp_arc]
    list [dict get $result levels] [dict get $result thresholds] [format %.2f [dict get $result middle]]
} -result {{0.3 0.9} {input 50.0 output 50.0 lower 38.0 upper 62.0} 50.00}

test clamp-rise-delay {rise delay at 1 pF is tau ln 1.5} -body {
    far [last_column [dict get [clamp_arc] rise_delay]] [expr {$tau * $log15}]
} -result {}

test clamp-fall-delay {fall delay at 1 pF is 3 tau ln 1.5} -body {
    far [last_column [dict get [clamp_arc] fall_delay]] [expr {3 * $tau * $log15}]
} -result {}

test clamp-rise-transition {rise between 38% and 62% of VDD at 1 pF is tau ln(0.744 / 0.456)} -body {
    far [last_column [dict get [clamp_arc] rise_transition]] [expr {$tau * $slew_log}]
} -result {}

test clamp-fall-transition {fall between 62% and 38% of VDD at 1 pF is 3 tau ln(0.744 / 0.456)} -body {
    far [last_column [dict get [clamp_arc] fall_transition]] [expr {3 * $tau * $slew_log}]
} -result {}

test clamp-load-share {the supply gives the load CL VDD Vswing within 2%} -body {
    set result [clamp_arc]
    set outside {}
    foreach table {rise_energy fall_energy} {
        foreach row [dict get $result $table] {
            foreach load [dict get $result loads] energy $row {
                if {abs($energy) > 0.02 * $load * 1.2 * 0.6} {
                    lappend outside "$table $load pF: $energy pJ"
                }
            }
        }
    }
    set outside
} -result {}

test clamp-capacitance {the input charges 10 fF over its swing} -body {
    far [concat {*}[dict get [clamp_arc] rise_capacitance] {*}[dict get [clamp_arc] fall_capacitance]] 0.01
} -result {}

test clamp-bound-fails {a clamp that rests above its bound fails before the grid is walked} -setup {
    use_config $project_root [clamp_config low_bound {levels = {X = ["0.2 * vdd", "0.7 * vdd"]}}]
    set folder [run_folder clamp_bound]
} -body {
    set description [clamp_description]
    puts "lowswing.test: ngspice on tc_clamp A_X with a low bound of 0.24 V"
    set status [catch {measure_arc $description [cells::corner typ_1p20V_25C] \
        [lindex [dict get $description arcs] 0] [file join $cases clamp tc_clamp.spice] $folder} message]
    set file [open [file join $folder arc.log] r]
    set log [read $file]
    close $file
    list $status $message [regexp -line {^raw } $log]
} -result {1 {measure: X of tc_clamp at typ_1p20V_25C rests at 0.3 V low, above its bound of 0.24 V} 0}

test clamp-input-drive {an input with levels is driven between them and measured at their middle} -body {
    use_config $project_root [clamp_config input {levels = {A = ["0.25 * vdd", "0.75 * vdd"]}}]
    set description [clamp_description]
    set deck [arc_deck $description [cells::corner typ_1p20V_25C] [lindex [dict get $description arcs] 0] \
        [file join $cases clamp tc_clamp.spice]]
    list [regexp -inline -line {^vin .*$} $deck] [regexp -inline -line {^let in_pct .*$} $deck] \
        [regexp -inline -line {^let ramp .*$} $deck]
} -result {{{vin a 0 pulse(0.3 0.9 0 1p 1p 1 2)}} {{let in_pct = 50.0}} {{let ramp = $slew * 0.6 / (upper_level - lower_level)}}}

test clamp-input-leakage {an input with levels rests at them for leakage} -body {
    use_config $project_root [clamp_config input {levels = {A = ["0.25 * vdd", "0.75 * vdd"]}}]
    puts "lowswing.test: ngspice on tc_clamp leakage with A between 0.3 V and 0.9 V"
    set folder [run_folder clamp_leakage]
    measure_leakage [clamp_description] [cells::corner typ_1p20V_25C] \
        [file join $cases clamp tc_clamp.spice] $folder
    set file [open [file join $folder leakage.sp] r]
    set deck [read $file]
    close $file
    regexp -all -inline -line {^alter va dc = .*$} $deck
} -result {{alter va dc = 0.3} {alter va dc = 0.9}}

# Settling time

# Write the clamp's description with extra lines into the work folder
proc clamp_cell {name lines} {
    global cases work
    set file [open [file join $cases clamp cell.tcl] r]
    set text [read $file]
    close $file
    set path [file join $work $name.tcl]
    set file [open $path w]
    puts $file "$text\n$lines"
    close $file
    return $path
}

test settle-base-default {a description without a fixed settling time waits 0.5 ns} -body {
    dict get [cells::describe_file [clamp_cell base_default {}] tc_clamp] settle_base
} -result 0.5

test settle-base-given {a fixed settling time is read in ns} -body {
    dict get [cells::describe_file [clamp_cell base_given {set cell(settle_base) 60.0}] tc_clamp] settle_base
} -result 60.0

test settle-base-garbled {a fixed settling time that is no positive number fails} -body {
    cells::describe_file [clamp_cell base_garbled {set cell(settle_base) -1}] tc_clamp
} -returnCodes error -match glob -result {cells: * cell(settle_base) must be a positive number of ns, not -1}

# Cell list

test names-entries {listed cells come first, then drawn entries in order} -body {
    use_config [fixture_root names] signoff/ls.toml
    cells::names
} -result {tc_buf tc_lsdrv}

test names-mixed {every drawn entry joins, each once} -body {
    use_config [fixture_root names_mixed] signoff/mixed.toml
    list [cells::names] [cells::jobs]
} -result {{tc_buf tc_lsdrv tc_lsdrv_b} {typ_1p20V_25C/tc_buf/A_X typ_1p20V_25C/tc_buf/leakage typ_1p20V_25C/tc_lsdrv/A_X typ_1p20V_25C/tc_lsdrv/leakage typ_1p20V_25C/tc_lsdrv_b/A_X typ_1p20V_25C/tc_lsdrv_b/leakage slow_1p08V_125C/tc_buf/A_X slow_1p08V_125C/tc_buf/leakage slow_1p08V_125C/tc_lsdrv/A_X slow_1p08V_125C/tc_lsdrv/leakage slow_1p08V_125C/tc_lsdrv_b/A_X slow_1p08V_125C/tc_lsdrv_b/leakage}}

test names-twice {an entry given twice fails} -body {
    set folder [fixture_root names_twice]
    set file [open [file join $folder signoff/ls.toml] a]
    puts $file "\n\[\[cell\]\]\nname = \"tc_lsdrv\""
    close $file
    use_config $folder signoff/ls.toml
    cells::names
} -returnCodes error -result {cells: [[cell]] tc_lsdrv is given twice}

test names-sketches {a configuration of schematic-only cells fails} -body {
    use_config $project_root [clamp_config sketch {layout = ""}]
    cells::names
} -returnCodes error -result {cells: no cell of the configuration has a layout}

# Liberty

test liberty-low-swing {the low-swing library's header carries the thresholds of its levels} -body {
    use_config [fixture_root liberty_ls] signoff/ls.toml
    header_thresholds [library_text tc_ls typ_1p20V_25C]
} -result {50.0 50.0 50.0 50.0 37.5 37.5 62.5 62.5}

test liberty-corner {each corner's library carries its own thresholds} -body {
    use_config [fixture_root liberty_corner] signoff/ls.toml
    set text [library_text tc_ls slow_1p08V_125C]
    list [regexp -inline {library \([^)]*\)} $text] [header_thresholds $text]
} -result {{{library (tc_ls_slow_1p08V_125C)}} {50.0 50.0 50.0 50.0 39.4 39.4 60.6 60.6}}

test liberty-full-swing {the full-swing library keeps 50% and 20% to 80%} -body {
    use_config [fixture_root liberty_full] signoff/ls.toml
    header_thresholds [library_text tc typ_1p20V_25C]
} -result {50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0}

test liberty-different-thresholds {a library whose cells need different thresholds fails} -body {
    use_config [fixture_root liberty_mixed] signoff/mixed.toml
    library_text tc_ls typ_1p20V_25C
} -returnCodes error -result {liberty: the cells of one library need one set of thresholds at typ_1p20V_25C, but tc_lsdrv A_X at input 50.0%, output 50.0%, slew 37.5% to 62.5%, tc_lsdrv_b A_X at input 47.9%, output 47.9%, slew 34.2% to 61.7%}

test liberty-no-thresholds {a result without thresholds fails} -setup {
    set folder [fixture_root liberty_old]
    set path [file join $folder build/char/typ_1p20V_25C/tc_lsdrv/A_X/result.tcl]
    set result [cells::read_result $path]
    cells::write_result $path [dict remove $result thresholds]
} -body {
    use_config $folder signoff/ls.toml
    library_text tc_ls typ_1p20V_25C
} -returnCodes error -match glob -result {liberty: */tc_lsdrv/A_X/result.tcl has no thresholds*}

test verilog-low-swing {the specify delays come from the library that holds the cell} -body {
    use_config [fixture_root verilog] signoff/ls.toml
    set paths {}
    foreach library {tc tc_ls} {
        set path [file join $work ${library}_typ_1p20V_25C.lib]
        set file [open $path w]
        puts $file [library_text $library typ_1p20V_25C]
        close $file
        lappend paths $path
    }
    verilog::arcs $paths tc_lsdrv
} -result {{A X {} 0.54 0.63}}

use_config $project_root signoff/ivlane.toml
cleanupTests
