# Characterisation procedures

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source char/char.tcl

set cases [file normalize tests/cases/char]
set runs [file normalize build/tests/char_runs]
set scratch [file normalize build/tests/char_scratch]
file mkdir $runs $scratch
configure -tmpdir $scratch
set work [makeDirectory char_work]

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

# Take the last value of every row, the largest load of each slew
proc last_column {rows} {
    return [lmap row $rows {lindex $row end}]
}

# Start a fresh run folder
proc run_folder {name} {
    global runs
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Read the ideal cell, its corner and netlist
proc ideal {} {
    global cases
    return [list [cells::describe_file [file join $cases ideal cell.tcl] tc_ideal] \
        [cells::corner typ_1p20V_25C] [file join $cases ideal tc_ideal.spice]]
}

# Characterise the ideal cell once
proc ideal_arc {} {
    global ideal_arc_result
    if {![info exists ideal_arc_result]} {
        lassign [ideal] description corner netlist
        puts "char.test: ngspice on tc_ideal A_X"
        set ideal_arc_result [measure_arc $description $corner [lindex [dict get $description arcs] 0] \
            $netlist [run_folder ideal_arc]]
    }
    return $ideal_arc_result
}

proc ideal_leakage {} {
    global ideal_leakage_result
    if {![info exists ideal_leakage_result]} {
        lassign [ideal] description corner netlist
        puts "char.test: ngspice on tc_ideal leakage"
        set ideal_leakage_result [measure_leakage $description $corner $netlist [run_folder ideal_leakage]]
    }
    return $ideal_leakage_result
}

# Run the partial swing deck once
proc swing {} {
    global cases swing_values
    if {![info exists swing_values]} {
        set folder [run_folder swing]
        file copy [file join $cases swing.sp] $folder
        puts "char.test: ngspice on swing.sp"
        set log [spice::run $folder swing.sp]
        set swing_values [dict get [spice::values $log swing {charge final}] load]
    }
    return $swing_values
}

# Write a cell description into the work folder
proc sample_cell {name fields {extra {}}} {
    global work
    set path [file join $work $name.tcl]
    set file [open $path w]
    dict for {key value} $fields {
        puts $file [list set cell($key) $value]
    }
    puts $file $extra
    close $file
    return $path
}

set good_cell {
    name tc_cell
    inputs {A B}
    outputs X
    functions {X A&B}
    arcs {{related A output X sense positive_unate when {B 1}}}
    slews {0.05 0.5}
    loads {0.1 1.0}
}

# Write the good description with one field changed
proc garbled_cell {name key value} {
    global good_cell
    return [sample_cell $name [dict replace $good_cell $key $value]]
}

# Ideal cell against hand calculations
#
# Pull-up 1k, pull-down 3k, both switches turn at 0.6 V, which is half of VDD.

set vdd 1.2
set largest_load 1.0e-12
set log2 [expr {log(2.0)}]
set log4 [expr {log(4.0)}]

test ideal-leakage {both input states leak VDD squared over 1 Meg} -body {
    far [dict values [dict get [ideal_leakage] power]] [expr {$vdd * $vdd / 1e6 * 1e12}]
} -result {}

test ideal-leakage-states {leakage is given for both input states} -body {
    dict keys [dict get [ideal_leakage] power]
} -result {0 1}

test ideal-capacitance {rising and falling input charge 10 fF over the swing} -body {
    set result [ideal_arc]
    list [far [concat {*}[dict get $result rise_capacitance]] 0.01] \
        [far [concat {*}[dict get $result fall_capacitance]] 0.01]
} -result {{} {}}

test ideal-rise-delay {rise delay at the largest load is ln2 times the pull-up RC} -body {
    far [last_column [dict get [ideal_arc] rise_delay]] [expr {1e3 * $largest_load * $log2 * 1e9}]
} -result {}

test ideal-fall-delay {fall delay at the largest load is ln2 times the pull-down RC} -body {
    far [last_column [dict get [ideal_arc] fall_delay]] [expr {3e3 * $largest_load * $log2 * 1e9}]
} -result {}

test ideal-rise-transition {20-80 rise at the largest load is ln4 times the pull-up RC} -body {
    far [last_column [dict get [ideal_arc] rise_transition]] [expr {1e3 * $largest_load * $log4 * 1e9}]
} -result {}

test ideal-fall-transition {20-80 fall at the largest load is ln4 times the pull-down RC} -body {
    far [last_column [dict get [ideal_arc] fall_transition]] [expr {3e3 * $largest_load * $log4 * 1e9}]
} -result {}

test ideal-energy {internal energy of both edges is within 2% of CL VDD squared of zero} -body {
    set result [ideal_arc]
    set outside {}
    foreach table {rise_energy fall_energy} {
        foreach row [dict get $result $table] {
            foreach load [dict get $result loads] energy $row {
                if {abs($energy) > 0.02 * $load * $vdd * $vdd} {
                    lappend outside "$table $load pF: $energy pJ"
                }
            }
        }
    }
    set outside
} -result {}

test swing-stop {the partial swing deck stops its load at 0.8 V} -body {
    far [dict get [swing] final] 0.8
} -result {}

test swing-energy {a supply gives CL VDD Vswing to a partial swing} -body {
    far [measure::supply_energy [dict get [swing] charge] $vdd] [expr {1e-12 * $vdd * 0.8}]
} -result {}

# Measure procedures

test settled-past-limit {a node just past the settling limit fails} -body {
    measure::settled level [expr {1.2 - 0.012 - 1e-6}] 1.2 1.2 0.01
} -returnCodes error -match glob -result {measure: level is *}

test settled-inside-limit {a node just inside the settling limit passes} -body {
    expr {[measure::settled level [expr {1.2 - 0.012 + 1e-6}] 1.2 1.2 0.01] < 0.012}
} -result 1

test settled-above-target {a node just past the limit above its target fails} -body {
    measure::settled level [expr {0.012 + 1e-6}] 0.0 1.2 0.01
} -returnCodes error -match glob -result {measure: level is *}

test slew-rise {a rising slew is the upper less the lower time} -body {
    format %.6g [measure::slew 1e-9 3e-9 rise]
} -result 2e-09

test slew-fall {a falling slew is the lower less the upper time} -body {
    format %.6g [measure::slew 3e-9 1e-9 fall]
} -result 2e-09

test slew-zero {a slew of zero fails} -body {
    measure::slew 1e-9 1e-9 rise
} -returnCodes error -match glob -result {measure: rise slew is not positive*}

test slew-negative {a negative slew fails} -body {
    measure::slew 1e-9 3e-9 fall
} -returnCodes error -match glob -result {measure: fall slew is not positive*}

test slew-direction {an unknown direction fails} -body {
    measure::slew 1e-9 3e-9 up
} -returnCodes error -match glob -result {measure: direction must be*}

test delay-difference {a delay is the output less the input time} -body {
    format %.6g [measure::delay 1e-9 1.25e-9]
} -result 2.5e-10

test supply-energy-sign {a delivering supply integrates negative and gives positive energy} -body {
    measure::supply_energy -1e-12 1.2
} -result 1.2e-12

test load-share {the load takes C VDD swing on a rising edge only} -body {
    list [measure::load_share 1e-12 1.2 1.2 rise] [measure::load_share 1e-12 1.2 1.2 fall]
} -result {1.44e-12 0.0}

test leakage-delivering {a supply that delivers current leaks power} -body {
    format %.6g [measure::leakage -1e-6 1.2]
} -result 1.2e-06

test leakage-absorbing {a supply that absorbs power at rest fails} -body {
    measure::leakage 1e-15 1.2
} -returnCodes error -match glob -result {measure: supply absorbs power*}

test capacitance-charge {capacitance is the charge over the swing, either sign} -body {
    list [measure::capacitance -1.2e-14 1.2] [measure::capacitance 1.2e-14 1.2]
} -result {1e-14 1e-14}

test capacitance-zero-swing {a capacitance over no swing fails} -body {
    measure::capacitance 1e-14 0
} -returnCodes error -match glob -result {measure: swing is not positive*}

test energy-window-zero {internal energy over no window fails} -body {
    measure::internal_energy 1e-12 1e-6 0 0.0
} -returnCodes error -match glob -result {measure: energy window is not positive*}

test energy-window-small {internal energy over a short window subtracts leakage and load} -body {
    format %.6g [measure::internal_energy 2e-12 1e-6 1e-9 0.5e-12]
} -result 1.499e-12

test greatest-both-orders {greatest picks the larger value in either order} -body {
    list [measure::greatest {0.025 0.031}] [measure::greatest {0.031 0.025}]
} -result {0.031 0.031}

test least-both-orders {least picks the smaller value in either order} -body {
    list [measure::least {0.025 0.031}] [measure::least {0.031 0.025}]
} -result {0.025 0.025}

test mean-unequal {mean of unequal values in either order} -body {
    list [measure::mean {1.0 2.0 6.0}] [measure::mean {6.0 2.0 1.0}]
} -result {3.0 3.0}

test greatest-non-number {a value that is no number fails} -body {
    measure::greatest {0.025 abc}
} -returnCodes error -match glob -result {measure: value is not a finite number*}

test least-non-number {a value that is no number fails} -body {
    measure::least {abc 0.025}
} -returnCodes error -match glob -result {measure: value is not a finite number*}

test mean-non-number {a value that is no number fails} -body {
    measure::mean {1.0 NaN}
} -returnCodes error -match glob -result {measure: value is not a finite number*}

test greatest-empty {an empty list fails} -body {
    measure::greatest {}
} -returnCodes error -result {measure: no values}

test delay-non-number {a delay from a missing measure fails} -body {
    measure::delay 1e-9 {}
} -returnCodes error -match glob -result {measure: output_time is not a finite number*}

# Log reading

set value_log {
Circuit: * tc
raw 5e-11 1e-13 in1 1.2e-10
raw 5e-11 1e-13 out1 2.5e-10
raw 5e-11 1e-12 in1 1.2e-10
raw 5e-11 1e-12 out1 9.0e-10
}

test values-good {tagged lines are read by key and name} -body {
    spice::values $value_log raw {in1 out1}
} -result {{5e-11 1e-13} {in1 1.2e-10 out1 2.5e-10} {5e-11 1e-12} {in1 1.2e-10 out1 9.0e-10}}

test values-not-number {a value that is no number fails} -body {
    spice::values [string map {9.0e-10 failed} $value_log] raw {in1 out1}
} -returnCodes error -match glob -result {spice: out1 is not a number*}

test values-empty-value {a value line whose variable expanded to nothing fails} -body {
    spice::values "raw 5e-11 1e-13 in1 1.2e-10\nraw 5e-11 1e-13 out1 " raw {in1 out1}
} -returnCodes error -match glob -result {spice: *is not a number*}

test values-missing-name {an expected name that never appears fails} -body {
    spice::values $value_log raw {in1 out1 supply1}
} -returnCodes error -match glob -result {spice: supply1 missing*}

test values-missing-at-one-key {a name missing at one grid point fails} -body {
    spice::values [string map {"1e-12 out1" "1e-12 out2"} $value_log] raw {in1 out1}
} -returnCodes error -match glob -result {spice: out1 missing for 5e-11 1e-12}

test values-twice {a name given twice fails} -body {
    spice::values "$value_log\nraw 5e-11 1e-13 out1 2.6e-10" raw {in1 out1}
} -returnCodes error -match glob -result {spice: out1 given twice*}

test values-no-tag {a log without tagged lines fails} -body {
    spice::values "Circuit: * tc\nNo. of Data Rows : 2011\n" raw {in1}
} -returnCodes error -result {spice: no "raw" lines in the log}

test errors-failed-measure {a failed measure is found} -body {
    spice::errors "No. of Data Rows : 232\n meas tran out1 when v(x)=0.6 rise=1 failed!\nraw 1 2 out1 "
} -result {{meas tran out1 when v(x)=0.6 rise=1 failed!}}

test errors-timestep {a timestep too small is found} -body {
    spice::errors "doAnalyses: TRAN:  Timestep too small; time = 1.0013e-09, timestep = 1.25e-19: trouble with node \"x\"\ntran simulation(s) aborted"
} -result {{doAnalyses: TRAN:  Timestep too small; time = 1.0013e-09, timestep = 1.25e-19: trouble with node "x"} {tran simulation(s) aborted}}

test errors-error-line {a line that starts with Error is found} -body {
    spice::errors "Circuit: * tc\nError: measure  out1  when(WHEN) : out of interval\nraw 1 2 out1 1e-9"
} -result {{Error: measure  out1  when(WHEN) : out of interval}}

test errors-clean {a clean log has no errors} -body {
    spice::errors $value_log
} -result {}

# ngspice runs

test run-missing-deck {a deck that does not exist fails} -body {
    spice::run [run_folder missing] nodeck.sp
} -returnCodes error -match glob -result {spice: *nodeck.sp failed*}

test run-unknown-model {a deck with an unknown model fails} -setup {
    set folder [run_folder unknown]
    set file [open [file join $folder unknown.sp] w]
    puts $file "* Unknown model\nv1 a 0 1.2\nr1 a b 1k\nq1 b b 0 nokit_npn\n.control\nop\necho \"value b level \$&v(b)\"\n.endc\n.end"
    close $file
} -body {
    puts "char.test: ngspice on unknown.sp"
    spice::run $folder unknown.sp
} -returnCodes error -match glob -result {spice: *unknown.sp failed*}

# Cell descriptions

test describe-good {a good description reads with defaults and SI grid keys} -body {
    set description [cells::describe_file [sample_cell good $good_cell] tc_cell]
    list [dict get $description library] [dict get $description settle] \
        [dict get $description slew_keys] [dict get $description load_keys] \
        [dict get [lindex [dict get $description arcs] 0] name]
} -result {ivlane 0.6 {5e-11 5e-10} {1e-13 1e-12} A_X_B1}

test describe-missing-file {a missing description fails} -body {
    cells::describe_file [file join $work none.tcl] tc_cell
} -returnCodes error -match glob -result {cells: no description *}

test describe-missing-arcs {a description without arcs fails} -body {
    cells::describe_file [sample_cell no_arcs [dict remove $good_cell arcs]] tc_cell
} -returnCodes error -match glob -result {cells: * sets no cell(arcs)}

test describe-falling-grid {a falling grid fails} -body {
    cells::describe_file [garbled_cell falling loads {1.0 0.1}] tc_cell
} -returnCodes error -match glob -result {cells: * loads must be positive and rising*}

test describe-repeated-grid {a grid with a repeated point fails} -body {
    cells::describe_file [garbled_cell repeated slews {0.05 0.05}] tc_cell
} -returnCodes error -match glob -result {cells: * slews must be positive and rising*}

test describe-zero-grid {a grid that starts at zero fails} -body {
    cells::describe_file [garbled_cell zero loads {0 1.0}] tc_cell
} -returnCodes error -match glob -result {cells: * loads must be positive and rising*}

test describe-non-numeric-grid {a grid point that is no number fails} -body {
    cells::describe_file [garbled_cell word slews {0.05 fast}] tc_cell
} -returnCodes error -match glob -result {cells: * slews must be positive and rising*}

test describe-short-grid {a grid of one point fails} -body {
    cells::describe_file [garbled_cell short loads 0.1] tc_cell
} -returnCodes error -match glob -result {cells: * needs at least two loads}

test describe-arc-from-output {an arc from a pin that is no input fails} -body {
    cells::describe_file [garbled_cell from_output arcs {{related X output X sense positive_unate}}] tc_cell
} -returnCodes error -match glob -result {cells: * arc from X, which is no input}

test describe-sense {an unsupported sense fails} -body {
    cells::describe_file [garbled_cell sense arcs {{related A output X sense non_unate}}] tc_cell
} -returnCodes error -match glob -result {cells: * sense non_unate is not supported}

test describe-arc-not-dict {an arc that is no key and value list fails} -body {
    cells::describe_file [garbled_cell odd_arc arcs {{related A output X sense}}] tc_cell
} -returnCodes error -match glob -result {cells: *}

test describe-settle-non-numeric {a settling time that is no number fails} -body {
    cells::describe_file [garbled_cell settle settle long] tc_cell
} -returnCodes error -match glob -result {cells: *}

test describe-wrong-name {a description of another cell fails} -body {
    cells::describe_file [sample_cell good $good_cell] tc_other
} -returnCodes error -match glob -result {cells: * describes tc_cell, not tc_other}

test describe-script-error {a description that does not evaluate fails} -body {
    cells::describe_file [sample_cell broken $good_cell "set cell(loads"] tc_cell
} -returnCodes error -match glob -result {cells: *}

# Thresholds from configured levels

# Point the characteriser at a configuration of one corner whose tc_ideal entry carries the given lines
proc ideal_config {name vdd lines} {
    global work
    set path [file join $work $name.toml]
    set file [open $path w]
    puts $file "# $name\n\n\[library\]\ncells = \[\"tc_ideal\"\]\n"
    puts $file "\[\[corner\]\]\nname = \"corner_$name\"\nprocess = \"tt\"\nvdd = $vdd\ntemp = 25\n"
    puts $file "\[\[cell\]\]\nname = \"tc_ideal\"\n$lines"
    close $file
    set cells::config_path $path
    unset -nocomplain cells::config
    return [cells::corner corner_$name]
}

proc ideal_description {} {
    global cases
    return [cells::describe_file [file join $cases ideal cell.tcl] tc_ideal]
}

# Deck of the ideal cell under a configuration
proc ideal_deck {name vdd lines} {
    global cases
    set corner [ideal_config $name $vdd $lines]
    set description [ideal_description]
    return [arc_deck $description $corner [lindex [dict get $description arcs] 0] \
        [file join $cases ideal tc_ideal.spice]]
}

proc deck_thresholds {deck} {
    return [regexp -all -inline -line {^let \w+_pct = .*$} $deck]
}

set swing_levels {levels = {X = ["0.35", "vdd - 0.35"]}}

test deck-rails {a cell without levels is given 50% and 20% to 80% as constants} -body {
    deck_thresholds [ideal_deck rails 1.2 {}]
} -result {{let in_pct = 50.0} {let out_pct = 50.0} {let lower_pct = 20.0} {let upper_pct = 80.0}}

test deck-output-levels {output levels at 1.08 V give the deck one-decimal thresholds} -body {
    deck_thresholds [ideal_deck output 1.08 $swing_levels]
} -result {{let in_pct = 50.0} {let out_pct = 50.0} {let lower_pct = 39.4} {let upper_pct = 60.6}}

test deck-output-guard {a deck of an output with levels skips its grid past the 1% middle} -body {
    lindex [regexp -inline -line {^let outside = .*$} [ideal_deck guard 1.2 $swing_levels]] 0
} -match glob -result {*(abs((out_low + out_high) / 2 - out_level) gt 0.012)}

test deck-input-levels {input levels at 1.32 V drive the input and set the thresholds} -body {
    set deck [ideal_deck input 1.32 {levels = {A = ["0.35", "vdd - 0.35"]}}]
    list [regexp -inline -line {^vin .*$} $deck] [deck_thresholds $deck] [regexp -line {^let outside} $deck]
} -result {{{vin a 0 pulse(0.35 0.97 0 1p 1p 1 2)}} {{let in_pct = 50.0} {let out_pct = 50.0} {let lower_pct = 35.9} {let upper_pct = 64.1}} 0}

test deck-levels-differ {input and output levels that give different thresholds fail before a run} -body {
    ideal_deck differ 1.2 {levels = {A = ["0.35", "vdd - 0.35"], X = ["0.3", "vdd - 0.3"]}}
} -returnCodes error -result {measure: the input levels give 50.0%, slew 37.5% to 62.5% but the output levels give 50.0%, slew 35.0% to 65.0% of VDD}

# Resting levels and printed thresholds read back from a log

set rest_log {
rest low current -1e-06
rest low level 0.2612
rest high current -1.1e-06
rest high level 0.9281
threshold pct input 50
threshold pct output 50
threshold pct lower 37.5
threshold pct upper 62.5
}

# Read the log's levels and thresholds with one line replaced
proc read_rest {changes} {
    global rest_log swing_levels
    set corner [ideal_config rest 1.2 $swing_levels]
    set description [ideal_description]
    return [arc_thresholds $description $corner [lindex [dict get $description arcs] 0] \
        [string map $changes $rest_log]]
}

test rest-log {the measured levels give their middle and the configured thresholds stand} -body {
    set found [read_rest {}]
    list [dict get $found output] [dict get $found thresholds] [format %.2f [dict get $found middle]]
} -result {{0.2612 0.9281} {input 50.0 output 50.0 lower 37.5 upper 62.5} 49.55}

test rest-log-middle-past {levels whose middle lies 1.01% of VDD off the delay threshold fail} -body {
    read_rest {"high level 0.9281" "high level 0.9146"}
} -returnCodes error -result {measure: the middle of the levels of X of tc_ideal at corner_rest lies at 48.99% of VDD, more than 1% of VDD from its delay threshold of 50.0%}

test rest-log-middle-inside {levels whose middle lies 0.99% of VDD off the delay threshold pass} -body {
    format %.2f [dict get [read_rest {"high level 0.9281" "high level 0.9150"}] middle]
} -result 49.01

test rest-log-bound {a low level over its bound fails before the thresholds are checked} -body {
    read_rest {"low level 0.2612" "low level 0.3501"}
} -returnCodes error -result {measure: X of tc_ideal at corner_rest rests at 0.3501 V low, above its bound of 0.35 V}

test rest-log-printed {a deck that printed another threshold fails} -body {
    read_rest {"lower 37.5" "lower 38"}
} -returnCodes error -result {char: the deck measured at a lower threshold of 38%, but its levels give 37.5%}

test rest-log-missing {a log without the high resting level fails} -body {
    read_rest {"rest high level 0.9281" ""}
} -returnCodes error -match glob -result {spice: level missing*}

test rest-log-garbled {a resting level that is no number fails} -body {
    read_rest {"high level 0.9281" "high level failed"}
} -returnCodes error -match glob -result {spice: level is not a number*}

set cells::config_path signoff/ivlane.toml
unset -nocomplain cells::config

cleanupTests
