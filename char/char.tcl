# Cell characterisation with ngspice
#
# Usage, from the project root:
#   tclsh char/char.tcl arc CELL CORNER ARC
#   tclsh char/char.tcl leakage CELL CORNER
#   tclsh char/char.tcl job CORNER/CELL/ARC
#   tclsh char/char.tcl cells | jobs | corners | libraries

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char/spice.tcl]
source [file join $root char/measure.tcl]
source [file join $root char/cells.tcl]

# Thresholds and limits
set lower_threshold 0.2
set upper_threshold 0.8
set settle_limit 0.01

# Write the deck of one arc
proc arc_deck {description corner arc netlist} {
    global lower_threshold upper_threshold
    set name [dict get $description name]
    set vdd [dict get $corner vdd]
    set related [dict get $arc related]
    set output [dict get $arc output]
    set sense [dict get $arc sense]

    set lines [list [spice::header "$name [dict get $arc name] at [dict get $corner name]" \
        [dict get $corner process] [dict get $corner temp] $vdd]]
    lappend lines ".include \"$netlist\""
    lappend lines [dut_line $description $netlist]
    lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"
    lappend lines "vin [string tolower $related] 0 pulse(0 $vdd 0 1p 1p 1 2)"
    dict for {pin level} [dict get $arc when] {
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 [expr {$level ? $vdd : 0}]"
    }
    lappend lines "cload [string tolower $output] 0 1f"

    # Output edge directions follow the arc's sense
    if {$sense eq "positive_unate"} {
        set out1 rise
        set out2 fall
    } else {
        set out1 fall
        set out2 rise
    }
    set in [string tolower $related]
    set out [string tolower $output]
    set middle [expr {$vdd / 2.0}]
    set lower [expr {$vdd * $lower_threshold}]
    set upper [expr {$vdd * $upper_threshold}]
    set share [expr {$upper_threshold - $lower_threshold}]
    set settle [dict get $description settle]

    lappend lines ".control"

    # Measure the supply current at rest in both input states
    lappend lines "op" "let current = vvdd#branch" "echo \"rest low current \$&current\"" "destroy all"
    lappend lines "alter @vin\[pulse\] = \[ $vdd 0 0 1p 1p 1 2 \]"
    lappend lines "op" "let current = vvdd#branch" "echo \"rest high current \$&current\"" "destroy all"

    # Walk the grid, one transient with both input edges a point
    lappend lines "foreach slew [join [dict get $description slew_keys]]"
    lappend lines "foreach load [join [dict get $description load_keys]]"
    lappend lines "let ramp = \$slew / $share"
    lappend lines "let half = 5e-10 + ramp / 2 + [expr {$settle * 1e3}] * \$load"
    lappend lines "let start = 1e-10"
    lappend lines "let middle = start + ramp + half"
    lappend lines "let finish = middle + ramp + half"
    lappend lines "let step = ramp / 5"
    lappend lines "if step < 5e-12" "let step = 5e-12" "end"
    lappend lines "if step > 1e-11" "let step = 1e-11" "end"

    # End on a whole number of steps, well past the last measure, because a
    # stop time that falls just after an odd step aborts the run at the very end
    lappend lines "let stop = step * ceil((finish + 2e-10) / step)"
    lappend lines "alter @vin\[pulse\] = \[ 0 $vdd \$&start \$&ramp \$&ramp \$&half 1 \]"
    lappend lines "alter cload = \$load"
    lappend lines "tran \$&step \$&stop"
    lappend lines "meas tran in1 when v($in)=$middle rise=1"
    lappend lines "meas tran out1 when v($out)=$middle $out1=1"
    lappend lines "meas tran lower1 when v($out)=$lower $out1=1"
    lappend lines "meas tran upper1 when v($out)=$upper $out1=1"
    lappend lines "meas tran in2 when v($in)=$middle fall=1 td=\$&middle"
    lappend lines "meas tran out2 when v($out)=$middle $out2=1 td=\$&middle"
    lappend lines "meas tran lower2 when v($out)=$lower $out2=1 td=\$&middle"
    lappend lines "meas tran upper2 when v($out)=$upper $out2=1 td=\$&middle"
    lappend lines "meas tran supply1 integ i(vvdd) from=0 to=\$&middle"
    lappend lines "meas tran supply2 integ i(vvdd) from=\$&middle to=\$&finish"
    lappend lines "meas tran charge1 integ i(vin) from=0 to=\$&middle"
    lappend lines "meas tran charge2 integ i(vin) from=\$&middle to=\$&finish"
    lappend lines "meas tran level0 find v($out) at=\$&start"
    lappend lines "meas tran level1 find v($out) at=\$&middle"
    lappend lines "meas tran level2 find v($out) at=\$&finish"

    # Print crossing times from the start of their own edge, because echo
    # keeps six digits and absolute times near 30 ns would lose 0.1 ps
    foreach measure [raw_names] {
        if {[regexp {^(in|out|lower|upper)([12])$} $measure -> kind edge]} {
            set origin [expr {$edge == 1 ? "start" : "middle"}]
            lappend lines "let relative = $measure - $origin"
            lappend lines "echo \"raw \$slew \$load $measure \$&relative\""
        } else {
            lappend lines "echo \"raw \$slew \$load $measure \$&$measure\""
        }
    }
    lappend lines "destroy all" "end" "end" ".endc" ".end"
    return [join $lines \n]
}

proc raw_names {} {
    return {in1 out1 lower1 upper1 in2 out2 lower2 upper2 supply1 supply2 charge1 charge2
        level0 level1 level2 start middle finish}
}

# Instance line of the cell under test, with nodes named after its ports
proc dut_line {description netlist} {
    set name [dict get $description name]
    set nodes [lmap port [spice::ports $netlist $name] {string tolower $port}]
    return "xdut [join $nodes] $name"
}

# Turn the raw measures of one arc into tables
proc arc_tables {description corner arc log} {
    global lower_threshold upper_threshold settle_limit
    set vdd [dict get $corner vdd]
    set rest [spice::values $log rest {current}]
    set leakage [measure::mean [list \
        [measure::leakage [dict get $rest low current] $vdd] \
        [measure::leakage [dict get $rest high current] $vdd]]]
    set raw [spice::values $log raw [raw_names]]

    if {[dict get $arc sense] eq "positive_unate"} {
        set directions {rise fall}
    } else {
        set directions {fall rise}
    }
    set levels [list 0.0 $vdd]
    if {[lindex $directions 0] eq "fall"} {
        set levels [list $vdd 0.0]
    }

    set tables {}
    foreach slew_key [dict get $description slew_keys] {
        foreach name {rise_delay fall_delay rise_transition fall_transition rise_energy fall_energy
                rise_capacitance fall_capacitance} {
            set row($name) {}
        }
        foreach load_key [dict get $description load_keys] {
            if {![dict exists $raw [list $slew_key $load_key]]} {
                error "char: no measures at slew $slew_key s, load $load_key F"
            }
            set point [dict get $raw [list $slew_key $load_key]]
            set load $load_key

            set status [catch {
                # Check the output rests at its rails around both edges
                set first [lindex $levels 0]
                set second [lindex $levels 1]
                measure::settled "output before the first edge" [dict get $point level0] $first $vdd $settle_limit
                measure::settled "output after the first edge" [dict get $point level1] $second $vdd $settle_limit
                measure::settled "output after the second edge" [dict get $point level2] $first $vdd $settle_limit

                foreach edge {1 2} direction $directions window_start {start middle} window_end {middle finish} {
                    set delay [measure::delay [dict get $point in$edge] [dict get $point out$edge]]
                    set transition [measure::slew [dict get $point lower$edge] [dict get $point upper$edge] $direction]
                    set window [expr {[dict get $point $window_end] - ($edge == 1 ? 0.0 : [dict get $point $window_start])}]
                    set supply [measure::supply_energy [dict get $point supply$edge] $vdd]
                    set share [measure::load_share $load $vdd $vdd $direction]
                    set energy [measure::internal_energy $supply $leakage $window $share]
                    set capacitance [measure::capacitance [dict get $point charge$edge] $vdd]
                    set input_direction [expr {$edge == 1 ? "rise" : "fall"}]

                    lappend row(${direction}_delay) [expr {$delay * 1e9}]
                    lappend row(${direction}_transition) [expr {$transition * 1e9}]
                    lappend row(${direction}_energy) [expr {$energy * 1e12}]
                    lappend row(${input_direction}_capacitance) [expr {$capacitance * 1e12}]
                }
            } message]
            if {$status} {
                error "$message (slew $slew_key s, load $load_key F)"
            }
        }
        foreach name [array names row] {
            dict lappend tables $name $row($name)
        }
    }
    return $tables
}

# Characterise one arc and return its result
proc measure_arc {description corner arc netlist folder} {
    set start [clock milliseconds]
    file mkdir $folder
    set deck [open [file join $folder arc.sp] w]
    puts $deck [arc_deck $description $corner $arc $netlist]
    close $deck
    set log [spice::run $folder arc.sp]
    set tables [arc_tables $description $corner $arc $log]

    set result [dict create cell [dict get $description name] corner [dict get $corner name] \
        arc [dict get $arc name] related [dict get $arc related] output [dict get $arc output] \
        sense [dict get $arc sense] when [dict get $arc when] \
        slews [dict get $description slews] loads [dict get $description loads] \
        seconds [expr {([clock milliseconds] - $start) / 1000.0}]]
    return [dict merge $result $tables]
}

# Measure the leakage of every input state and return the powers in pW
proc measure_leakage {description corner netlist folder} {
    set name [dict get $description name]
    set vdd [dict get $corner vdd]
    set inputs [dict get $description inputs]
    file mkdir $folder

    set lines [list [spice::header "$name leakage at [dict get $corner name]" \
        [dict get $corner process] [dict get $corner temp] $vdd]]
    lappend lines ".include \"$netlist\"" [dut_line $description $netlist]
    lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"
    foreach pin $inputs {
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 0"
    }
    lappend lines ".control"
    set states [cells::input_states $inputs]
    foreach state $states {
        foreach pin $inputs value $state {
            lappend lines "alter v[string tolower $pin] dc = [expr {$value ? $vdd : 0}]"
        }
        lappend lines "op" "let current = vvdd#branch"
        lappend lines "echo \"state [join $state {}] current \$&current\"" "destroy all"
    }
    lappend lines ".endc" ".end"
    set deck [open [file join $folder leakage.sp] w]
    puts $deck [join $lines \n]
    close $deck

    set log [spice::run $folder leakage.sp]
    set values [spice::values $log state {current}]
    set powers {}
    foreach state $states {
        set key [join $state {}]
        if {![dict exists $values $key]} {
            error "char: no leakage for state $key"
        }
        dict set powers $key [expr {[measure::leakage [dict get $values $key current] $vdd] * 1e12}]
    }
    return [dict create cell $name corner [dict get $corner name] inputs $inputs power $powers]
}

# Characterise one arc of a library cell at a corner
proc run_arc {cell_name corner_name arc_name} {
    global root
    set description [cells::describe $cell_name]
    set corner [cells::corner $corner_name]
    set arc [cells::arc $description $arc_name]
    set netlist [file join $root build/extracted/$cell_name.spice]
    set folder [file join $root build/char/$corner_name/$cell_name/$arc_name]

    puts "char: $cell_name $arc_name at $corner_name"
    set result [measure_arc $description $corner $arc $netlist $folder]
    cells::write_result [file join $folder result.tcl] $result
    puts [format "char: %s %s at %s done in %.1f s" $cell_name $arc_name $corner_name [dict get $result seconds]]
}

# Measure the leakage of a library cell at a corner
proc run_leakage {cell_name corner_name} {
    global root
    set description [cells::describe $cell_name]
    set corner [cells::corner $corner_name]
    set netlist [file join $root build/extracted/$cell_name.spice]
    set folder [file join $root build/char/$corner_name/$cell_name/leakage]

    puts "char: $cell_name leakage at $corner_name"
    set result [measure_leakage $description $corner $netlist $folder]
    cells::write_result [file join $folder result.tcl] $result
    puts "char: $cell_name leakage at $corner_name done"
}

# Dispatch
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[catch {
        switch -- $command {
            arc {run_arc {*}[lrange $argv 1 3]}
            leakage {run_leakage {*}[lrange $argv 1 2]}
            job {
                lassign [split [lindex $argv 1] /] corner cell arc
                if {$arc eq "leakage"} {
                    run_leakage $cell $corner
                } else {
                    run_arc $cell $corner $arc
                }
            }
            cells {puts [join [cells::names] \n]}
            jobs {puts [join [cells::jobs] \n]}
            corners {puts [join [cells::corner_names] \n]}
            libraries {puts [join [lsort -unique [lmap cell [cells::names] {dict get [cells::describe $cell] library}]] \n]}
            default {error "usage: char.tcl arc CELL CORNER ARC | leakage CELL CORNER | job CORNER/CELL/ARC | cells | jobs | corners | libraries"}
        }
    } message]} {
        puts stderr "char: $message"
        exit 1
    }
}
