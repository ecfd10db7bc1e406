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

# Shares of the levels' span for slews, and the settling and middle limits
set lower_threshold 0.2
set upper_threshold 0.8
set settle_limit 0.01
set middle_limit 0.01

# Low and high level that an input is driven at, its configured levels or the rails
proc drive_levels {levels pin vdd} {
    if {[dict exists $levels $pin]} {
        return [lmap value [dict get $levels $pin] {volts $value}]
    }
    return [list 0.0 $vdd]
}

# Spell a voltage for a deck without the last bits of a product such as 0.75 * 1.2
proc volts {value} {
    return [format %.9g $value]
}

# Input states of an arc at rest, named by the related input
proc rest_states {sense} {
    if {$sense eq "positive_unate"} {
        return {low high}
    }
    return {high low}
}

# Levels and thresholds of an arc, known before any run
#
# The input levels are the ones it is driven at. The output bounds are its configured levels,
# or empty for an output that swings between the rails.
proc arc_levels {description corner arc} {
    global lower_threshold upper_threshold
    set vdd [dict get $corner vdd]
    set levels [cells::levels $description $vdd]
    set related [dict get $arc related]
    set output [dict get $arc output]
    set pairs [lmap pin [list $related $output] {
        expr {[dict exists $levels $pin] ? [dict get $levels $pin] : {}}
    }]
    set thresholds [measure::thresholds {*}$pairs $vdd $lower_threshold $upper_threshold]
    set input [drive_levels $levels $related $vdd]
    measure::ramp 1.0 $thresholds $input $vdd
    return [dict create input $input bounds [lindex $pairs 1] thresholds $thresholds]
}

# Write the deck of one arc
#
# Each input edge has a transient of its own that starts from the operating point, so the
# output starts at exactly the level that the op measures. A clamped output then reaches that
# level again only on its bias current, which can take a microsecond.
proc arc_deck {description corner arc netlist} {
    global middle_limit
    set name [dict get $description name]
    set vdd [dict get $corner vdd]
    set levels [cells::levels $description $vdd]
    set related [dict get $arc related]
    set output [dict get $arc output]
    set sense [dict get $arc sense]
    set in [string tolower $related]
    set out [string tolower $output]
    set known [arc_levels $description $corner $arc]
    lassign [dict get $known input] in_low in_high
    set bounds [dict get $known bounds]
    set thresholds [dict get $known thresholds]

    set lines [list [spice::header "$name [dict get $arc name] at [dict get $corner name]" \
        [dict get $corner process] [dict get $corner temp] $vdd]]

    # Integrate by Gear and tighten the step control, because the step may grow to a hundredth
    # of a long settling window. Trapezoidal steps that long ring in the source currents, which
    # spoils the energy and input charge, and the default tolerances make slews up to 10% long.
    lappend lines ".option method=gear trtol=1 reltol=1e-4"
    lappend lines ".include \"$netlist\""
    lappend lines [dut_line $description $netlist]
    lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"
    lappend lines "vin $in 0 pulse($in_low $in_high 0 1p 1p 1 2)"
    dict for {pin level} [dict get $arc when] {
        lassign [drive_levels $levels $pin $vdd] low high
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 [expr {$level ? $high : $low}]"
    }
    lappend lines "cload $out 0 1f"

    # Output edge directions follow the arc's sense
    if {$sense eq "positive_unate"} {
        set out1 rise
        set out2 fall
    } else {
        set out1 fall
        set out2 rise
    }
    set settle [dict get $description settle]
    set base [dict get $description settle_base]

    lappend lines ".control"

    # Measure the supply current and the output level at rest in both input states
    foreach state {low high} from [list $in_low $in_high] to [list $in_high $in_low] {
        lappend lines "alter @vin\[pulse\] = \[ $from $to 0 1p 1p 1 2 \]"
        lappend lines "op" "let current = vvdd#branch"
        lappend lines "let level = floor(v($out) * 1e4 + 0.5) / 1e4"
        lappend lines "echo \"rest $state current \$&current\"" "echo \"rest $state level \$&level\""
        lappend lines "set rest_$state = \"\$&level\"" "destroy all"
    }

    # Set the thresholds that the levels give
    foreach key {in out lower upper} word {input output lower upper} {
        lappend lines "let ${key}_pct = [dict get $thresholds $word]"
        lappend lines "let ${key}_level = ${key}_pct / 100 * $vdd"
        lappend lines "echo \"threshold pct $word \$&${key}_pct\""
    }

    # Skip the grid where the measured levels fail, so that the job reports them rather
    # than a failed measure
    set guarded [expr {[llength $bounds] == 2}]
    if {$guarded} {
        lassign [rest_states $sense] low_state high_state
        lassign $bounds most_low least_high
        lappend lines "let out_low = \$rest_$low_state" "let out_high = \$rest_$high_state"
        lappend lines "let outside = (out_low gt [format %.12g $most_low]) + (out_high lt [format %.12g $least_high])\
            + (out_low ge out_high) + (out_low ge lower_level) + (out_high le upper_level)\
            + (abs((out_low + out_high) / 2 - out_level) gt [format %.12g [expr {$middle_limit * $vdd}]])"
        lappend lines "if outside eq 0"
    }

    # Walk the grid, one transient an input edge
    lappend lines "foreach slew [join [dict get $description slew_keys]]"
    lappend lines "foreach load [join [dict get $description load_keys]]"
    lappend lines "let ramp = \$slew * [volts [expr {$in_high - $in_low}]] / (upper_level - lower_level)"
    lappend lines "let half = [format %.6g [expr {$base * 1e-9}]] + ramp / 2 + [format %.6g [expr {$settle * 1e3}]] * \$load"
    lappend lines "let start = 1e-10"
    lappend lines "let finish = start + ramp + half"
    lappend lines "let step = ramp / 5"
    lappend lines "if step < 5e-12" "let step = 5e-12" "end"
    lappend lines "if step > 1e-11" "let step = 1e-11" "end"
    lappend lines "let most = half / 100"
    lappend lines "if most < step" "let most = step" "end"

    # End on a whole number of steps, well past the last measure, because a
    # stop time that falls just after an odd step aborts the run at the very end
    lappend lines "let stop = step * ceil((finish + 2e-10) / step)"
    lappend lines "alter cload = \$load"
    foreach edge {1 2} from [list $in_low $in_high] to [list $in_high $in_low] \
            input {rise fall} direction [list $out1 $out2] before {0 2} after {1 3} {
        lappend lines "alter @vin\[pulse\] = \[ $from $to \$&start \$&ramp \$&ramp 1 2 \]"
        lappend lines "tran \$&step \$&stop 0 \$&most"
        lappend lines "meas tran in$edge when v($in)=\$&in_level $input=1"
        lappend lines "meas tran out$edge when v($out)=\$&out_level $direction=1"
        lappend lines "meas tran lower$edge when v($out)=\$&lower_level $direction=1"
        lappend lines "meas tran upper$edge when v($out)=\$&upper_level $direction=1"
        lappend lines "meas tran supply$edge integ i(vvdd) from=0 to=\$&finish"
        lappend lines "meas tran charge$edge integ i(vin) from=0 to=\$&finish"
        lappend lines "meas tran level$before find v($out) at=\$&start"
        lappend lines "meas tran level$after find v($out) at=\$&finish"

        # Print crossing times from the start of the edge, because echo keeps six digits
        foreach measure [edge_names $edge] {
            if {[regexp {^(in|out|lower|upper)[12]$} $measure]} {
                lappend lines "let relative = $measure - start"
                lappend lines "echo \"raw \$slew \$load $measure \$&relative\""
            } else {
                lappend lines "echo \"raw \$slew \$load $measure \$&$measure\""
            }
        }
        lappend lines "destroy all"
    }
    foreach measure {start finish ramp} {
        lappend lines "echo \"raw \$slew \$load $measure \$&$measure\""
    }
    lappend lines "end" "end"
    if {$guarded} {
        lappend lines "end"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Measures of one edge's transient
proc edge_names {edge} {
    set names [lmap kind {in out lower upper supply charge} {string cat $kind $edge}]
    if {$edge == 1} {
        lappend names level0 level1
    } else {
        lappend names level2 level3
    }
    return $names
}

proc raw_names {} {
    return [concat [edge_names 1] [edge_names 2] {start finish ramp}]
}

# Instance line of the cell under test, with nodes named after its ports
proc dut_line {description netlist} {
    set name [dict get $description name]
    set nodes [lmap port [spice::ports $netlist $name] {string tolower $port}]
    return "xdut [join $nodes] $name"
}

# Levels and thresholds of an arc from the rest lines of its log
#
# An output with levels is held to their bounds and to the thresholds at its measured resting
# levels. Any other output swings between the rails. The thresholds are checked against the
# ones that the deck printed and measured at.
proc arc_thresholds {description corner arc log} {
    global middle_limit
    set vdd [dict get $corner vdd]
    set output [dict get $arc output]
    set known [arc_levels $description $corner $arc]
    set input [dict get $known input]
    set thresholds [dict get $known thresholds]
    set rest [spice::values $log rest {current level}]

    set middle {}
    if {[llength [dict get $known bounds]] == 2} {
        lassign [rest_states [dict get $arc sense]] low_state high_state
        set low [dict get $rest $low_state level]
        set high [dict get $rest $high_state level]
        lassign [dict get $known bounds] most_low least_high
        set label "$output of [dict get $description name] at [dict get $corner name]"
        measure::rest_levels $label $low $high [format %.12g $most_low] [format %.12g $least_high]
        set middle [measure::rest_thresholds $label $low $high $thresholds $vdd $middle_limit]
    } else {
        set low 0.0
        set high $vdd
    }

    set printed [dict get [spice::values $log threshold {input output lower upper}] pct]
    dict for {key value} $thresholds {
        if {[dict get $printed $key] != $value} {
            error "char: the deck measured at a $key threshold of [dict get $printed $key]%,\
                but its levels give $value%"
        }
    }
    return [dict create input $input output [list $low $high] thresholds $thresholds middle $middle \
        power [dict map {state values} $rest {measure::leakage [dict get $values current] $vdd}]]
}

# Turn the raw measures of one arc into tables
proc arc_tables {description corner arc log} {
    global settle_limit
    set vdd [dict get $corner vdd]
    set found [arc_thresholds $description $corner $arc $log]
    set thresholds [dict get $found thresholds]
    set input [dict get $found input]
    lassign [dict get $found output] low high
    set swing [expr {$high - $low}]
    set input_swing [expr {[lindex $input 1] - [lindex $input 0]}]
    set raw [spice::values $log raw [raw_names]]

    # Output levels before and after each edge, and the input state it ends in
    if {[dict get $arc sense] eq "positive_unate"} {
        set directions {rise fall}
        set levels [list $low $high]
    } else {
        set directions {fall rise}
        set levels [list $high $low]
    }
    set first [lindex $levels 0]
    set second [lindex $levels 1]
    set targets [list $first $second $second $first]
    set ends {high low}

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
                # Check the ramp against the slew and the thresholds
                set ramp [measure::ramp $slew_key $thresholds $input $vdd]
                if {abs([dict get $point ramp] - $ramp) > 1e-5 * $ramp} {
                    error [format "char: the deck's input ramp of %.6g s is not the %.6g s that the thresholds give" \
                        [dict get $point ramp] $ramp]
                }

                # Check the output rests at its levels before and after both edges
                foreach index {0 1 2 3} target $targets \
                        label {"before the first edge" "after the first edge" "before the second edge" "after the second edge"} {
                    measure::settled "output $label" [dict get $point level$index] $target $swing $settle_limit
                }

                foreach edge {1 2} direction $directions state $ends {
                    set delay [measure::delay [dict get $point in$edge] [dict get $point out$edge]]
                    set transition [measure::slew [dict get $point lower$edge] [dict get $point upper$edge] $direction]
                    set window [dict get $point finish]
                    set supply [measure::supply_energy [dict get $point supply$edge] $vdd]
                    set share [measure::load_share $load $vdd $swing $direction]
                    set leakage [dict get $found power $state]
                    set energy [measure::internal_energy $supply $leakage $window $share]
                    set capacitance [measure::capacitance [dict get $point charge$edge] $input_swing]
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
    dict set tables thresholds $thresholds
    dict set tables levels [list $low $high]
    dict set tables middle [dict get $found middle]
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
    set levels [cells::levels $description $vdd]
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
            lassign [drive_levels $levels $pin $vdd] low high
            lappend lines "alter v[string tolower $pin] dc = [expr {$value ? $high : $low}]"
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
    set thresholds [dict get $result thresholds]
    puts [format "char: %s %s at %s measured at input %s%%, output %s%%, slew %s%% to %s%% of VDD" \
        $cell_name $arc_name $corner_name {*}[lmap key {input output lower upper} {dict get $thresholds $key}]]
    if {[dict get $result middle] ne ""} {
        puts [format "char: %s %s at %s rests at %s V and %s V, with its middle at %.2f%% of VDD" \
            $cell_name $arc_name $corner_name {*}[dict get $result levels] [dict get $result middle]]
    }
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
