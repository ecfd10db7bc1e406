# Low-swing input check

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source char/lowswing_check.tcl

set cases [file normalize tests/cases/lowswing_check]
set config [file join $cases lowswing.toml]
set scratch [file normalize build/tests/lowswing_check_scratch]
file mkdir $scratch
configure -tmpdir $scratch -verbose {pass error}
set work [makeDirectory lowswing_check_work]
puts "lowswing_check.test: verdicts, broken inputs and the ideal switch cell end to end"

# Run the check as make does and return its exit code and output
proc run_check {liberty netlist {cell tc_lsin}} {
    global config
    puts "lowswing_check.test: running the check on [file tail $liberty] and [file tail $netlist]"
    set status [catch {exec tclsh char/lowswing_check.tcl -config $config $liberty $cell $netlist typ_1p20V_25C 2>@1} output options]
    set code 0
    if {$status} {
        set code -1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
            regsub {\n?child process exited abnormally$} $output "" output
        }
    }
    return [list $code $output]
}

# Write the ideal cell's Liberty with one substitution
proc edited_liberty {name from to} {
    global cases work
    set file [open [file join $cases tc_lsin.lib] r]
    set text [read $file]
    close $file
    if {[string first $from $text] < 0} {
        error "edited_liberty: \"$from\" is not in tc_lsin.lib"
    }
    set path [file join $work $name.lib]
    set file [open $path w]
    puts -nonewline $file [string map [list $from $to] $text]
    close $file
    return $path
}

# Last line of an output, where the check gives its reason
proc last_line {output} {
    return [lindex [split [string trim $output] \n] end]
}

# Verdicts

test verdict-percent-inside-above {a table 4.9% above the simulation passes} -body {
    lowswing::verdict 0.1049 0.1
} -result pass

test verdict-percent-past-above {a table 5.1% above the simulation fails} -body {
    lowswing::verdict 0.1051 0.1
} -result fail

test verdict-percent-inside-below {a table 4.9% below the simulation passes} -body {
    lowswing::verdict 0.0951 0.1
} -result pass

test verdict-percent-past-below {a table 5.1% below the simulation fails} -body {
    lowswing::verdict 0.0949 0.1
} -result fail

test verdict-floor-inside-above {a table 1.9 ps above a 20 ps simulation passes} -body {
    lowswing::verdict 0.0219 0.020
} -result pass

test verdict-floor-past-above {a table 2.1 ps above a 20 ps simulation fails} -body {
    lowswing::verdict 0.0221 0.020
} -result fail

test verdict-floor-inside-below {a table 1.9 ps below a 20 ps simulation passes} -body {
    lowswing::verdict 0.0181 0.020
} -result pass

test verdict-floor-past-below {a table 2.1 ps below a 20 ps simulation fails} -body {
    lowswing::verdict 0.0179 0.020
} -result fail

test verdict-not-a-number {a value that is no number fails} -body {
    lowswing::verdict nan 0.1
} -returnCodes error -match glob -result {measure: table value is not a finite number*}

test loads-five {of five loads the middle and the largest are simulated} -body {
    lowswing::loads {0.002 0.005 0.012 0.025 0.05}
} -result {0.012 0.05}

test loads-two {of two loads both are simulated} -body {
    lowswing::loads {0.5 2.0}
} -result {0.5 2.0}

# Broken inputs

test missing-liberty {a missing Liberty file fails} -body {
    lassign [run_check [file join $work none.lib] [file join $cases tc_lsin.spice]] code output
    list $code [last_line $output]
} -match glob -result {1 {lowswing_check: no Liberty file */none.lib}}

test missing-cell {a Liberty without the cell fails} -body {
    set liberty [edited_liberty no_cell "cell (tc_lsin)" "cell (tc_other)"]
    lassign [run_check $liberty [file join $cases tc_lsin.spice]] code output
    list $code [last_line $output]
} -match glob -result {1 {lowswing_check: */no_cell.lib has no cell tc_lsin}}

test missing-table {a Liberty without the fall_transition table fails} -body {
    set liberty [edited_liberty no_table "fall_transition (table_tc_lsin)" "fall_power (table_tc_lsin)"]
    lassign [run_check $liberty [file join $cases tc_lsin.spice]] code output
    list $code [last_line $output]
} -result {1 {lowswing_check: tc_lsin A to X has 0 fall_transition tables, not one}}

test garbled-values {a values row with a letter in a number fails} -body {
    set liberty [edited_liberty garbled {"0.246574, 1.28629"} {"0.246574, 1.2862g"}]
    lassign [run_check $liberty [file join $cases tc_lsin.spice]] code output
    list $code [last_line $output]
} -result {1 {lowswing_check: tc_lsin A to X cell_rise values row 2 reads "0.246574, 1.2862g", which is not a list of numbers}}

test short-values {a values row with a value missing fails} -body {
    set liberty [edited_liberty short {"0.246574, 1.28629"} {"0.246574"}]
    lassign [run_check $liberty [file join $cases tc_lsin.spice]] code output
    list $code [last_line $output]
} -result {1 {lowswing_check: tc_lsin A to X cell_rise values row 2 has 1 values, not 2}}

test missing-threshold {a Liberty without a slew threshold fails} -body {
    set liberty [edited_liberty no_threshold "slew_upper_threshold_pct_fall : 62.5;" ""]
    lassign [run_check $liberty [file join $cases tc_lsin.spice]] code output
    list $code [last_line $output]
} -match glob -result {1 {lowswing_check: */no_threshold.lib has no slew_upper_threshold_pct_fall}}

test rail-input {a cell whose input has no levels fails} -body {
    set liberty [edited_liberty rail "cell (tc_lsin)" "cell (tc_rail)"]
    lassign [run_check $liberty [file join $cases tc_lsin.spice] tc_rail] code output
    list $code [last_line $output]
} -result {1 {lowswing_check: tc_rail has no input with levels in the configuration}}

test missing-netlist {a missing netlist fails} -body {
    lassign [run_check [file join $cases tc_lsin.lib] [file join $work none.spice]] code output
    list $code [last_line $output]
} -match glob -result {1 {lowswing_check: no netlist file */none.spice}}

test failed-measure {an output that never crosses its threshold fails the measure} -body {
    lassign [run_check [file join $cases tc_lsin.lib] [file join $cases tc_lsin_stuck.spice]] code output
    list $code [last_line $output]
} -match glob -result {1 {lowswing_check: spice: *check.sp failed: *out_0*failed!* (point 0 is the rise edge of X at slew 0.05 ns, load 0.5 pF)}}

test ngspice-error {a netlist that ngspice cannot read fails} -body {
    set netlist [file join $work tc_lsin_broken.spice]
    set file [open $netlist w]
    puts $file ".subckt tc_lsin X A VDD VSS\nsup VDD X A VSS nomodel\n.ends tc_lsin"
    close $file
    lassign [run_check [file join $cases tc_lsin.lib] $netlist] code output
    list $code [last_line $output]
} -match glob -result {1 {lowswing_check: spice: *check.sp failed: *}}

# Ideal cell against hand calculations
#
# Pull-up 1k, pull-down 3k, and both switches turn when A crosses 0.45 V, the lower slew
# threshold. A rises through it half a slew before it reaches 50%, and falls through it half a
# slew after. X crosses 50% after RC ln 2 and moves from 37.5% to 62.5% in RC ln(5/3).

proc hand_values {} {
    set values {}
    foreach slew {0.05 0.2} {
        foreach load {0.5 2} {
            foreach direction {rise fall} resistance {1.0 3.0} sign {-1 1} {
                set tau [expr {$resistance * $load}]
                dict set values "cell_$direction $slew $load" [expr {$tau * log(2.0) + $sign * $slew / 2.0}]
                dict set values "${direction}_transition $slew $load" [expr {$tau * log(5.0 / 3.0)}]
            }
        }
    }
    return $values
}

# Read the item lines of an output into a dict of simulated values and verdicts
proc items {output} {
    set items {}
    foreach line [split $output \n] {
        if {[regexp {^lowswing_check: (\S+)\s+slew (\S+)\s+load (\S+)\s+table\s+\S+ ns\s+ngspice\s+(\S+) ns\s+\S+\s+(pass|fail)$} \
                $line -> name slew load simulated verdict]} {
            dict set items "$name $slew $load" [list $simulated $verdict]
        }
    }
    return $items
}

proc ideal_run {} {
    global ideal_output cases
    if {![info exists ideal_output]} {
        set ideal_output [run_check [file join $cases tc_lsin.lib] [file join $cases tc_lsin.spice]]
    }
    return $ideal_output
}

test ideal-passes {the ideal cell passes against its hand-written tables} -body {
    lassign [ideal_run] code output
    list $code [regexp {tc_lsin at typ_1p20V_25C: 16 items, 16 pass, 0 fail} $output]
} -result {0 1}

test ideal-hand-values {every simulated delay and slew lies within 2% of the hand value} -body {
    lassign [ideal_run] code output
    set items [items $output]
    set outside {}
    dict for {key expected} [hand_values] {
        if {![dict exists $items $key]} {
            lappend outside "$key missing"
            continue
        }
        set simulated [lindex [dict get $items $key] 0]
        if {abs($simulated - $expected) > 0.02 * $expected} {
            lappend outside [format "%s: %.6f ns against %.6f ns" $key $simulated $expected]
        }
    }
    list [dict size $items] $outside
} -result {16 {}}

test ideal-planted-fault {a delay 10% above its hand value fails that item only} -body {
    set liberty [edited_liberty fault {"1.06472, 4.18388"} {"1.17119, 4.18388"}]
    lassign [run_check $liberty [file join $cases tc_lsin.spice]] code output
    set failed {}
    dict for {key item} [items $output] {
        if {[lindex $item 1] eq "fail"} {
            lappend failed $key
        }
    }
    list $code $failed
} -result {1 {{cell_fall 0.05 0.5}}}

cleanupTests
