# Low-swing input timing re-simulation
#
# Usage, from the project root:
#   tclsh char/lowswing_check.tcl ?-config TOML? LIBERTY CELL NETLIST CORNER

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char/spice.tcl]
source [file join $root char/measure.tcl]
source [file join $root char/cells.tcl]

namespace eval lowswing {
    variable share 0.05
    variable floor 0.002
    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

# Liberty reading

# Split Liberty text into words, strings and punctuation
proc lowswing::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        if {![regexp -start $position -indices {\S} $text found]} break
        set position [lindex $found 0]
        set char [string index $text $position]
        if {$char eq "\""} {
            set end [string first "\"" $text $position+1]
            if {$end < 0} {
                error "an unterminated string near \"[string range $text $position $position+40]\""
            }
            lappend tokens [list string [string range $text $position+1 $end-1]]
            set position [expr {$end + 1}]
        } elseif {$char in {( ) \{ \} : ; ,}} {
            lappend tokens [list $char $char]
            incr position
        } elseif {[regexp -start $position -indices {[^\s"(){}:;,]+} $text found]
                && [lindex $found 0] == $position} {
            lappend tokens [list word [string range $text {*}$found]]
            set position [expr {[lindex $found 1] + 1}]
        } else {
            error "an unreadable character near \"[string range $text $position $position+40]\""
        }
    }
    return $tokens
}

# Parse one group body into a dict of attributes, complex attributes and groups
#
# Each group is a dict of type, args and body. Tokens are consumed from the list in the
# caller's variable.
proc lowswing::body {tokensName closing} {
    upvar 1 $tokensName tokens
    set attributes {}
    set complex {}
    set groups {}
    while {1} {
        if {[llength $tokens] == 0} {
            if {$closing} {
                error "a group is not closed"
            }
            break
        }
        lassign [lindex $tokens 0] kind value
        if {$kind eq "\}"} {
            if {!$closing} {
                error "a \} closes no group"
            }
            set tokens [lrange $tokens 1 end]
            break
        }
        if {$kind eq ";"} {
            set tokens [lrange $tokens 1 end]
            continue
        }
        if {$kind ne "word"} {
            error "\"$value\" where a name was expected"
        }
        set name $value
        lassign [lindex $tokens 1] kind value
        set tokens [lrange $tokens 2 end]
        switch -- $kind {
            : {
                set words {}
                while {[llength $tokens] > 0 && [lindex $tokens 0 0] ni {; \}}} {
                    lappend words [lindex $tokens 0 1]
                    set tokens [lrange $tokens 1 end]
                }
                if {[llength $words] != 1} {
                    error "attribute $name has the value \"[join $words]\""
                }
                dict set attributes $name [lindex $words 0]
            }
            ( {
                set args {}
                while {1} {
                    if {[llength $tokens] == 0} {
                        error "the arguments of $name are not closed"
                    }
                    lassign [lindex $tokens 0] kind value
                    set tokens [lrange $tokens 1 end]
                    if {$kind eq ")"} break
                    if {$kind eq ","} continue
                    if {$kind ni {word string}} {
                        error "\"$value\" in the arguments of $name"
                    }
                    lappend args $value
                }
                if {[llength $tokens] > 0 && [lindex $tokens 0 0] eq "\{"} {
                    set tokens [lrange $tokens 1 end]
                    lappend groups [dict create type $name args $args body [body tokens 1]]
                } else {
                    dict lappend complex $name $args
                }
            }
            default {
                error "\"$value\" after the name $name"
            }
        }
    }
    return [dict create attributes $attributes complex $complex groups $groups]
}

proc lowswing::read_liberty {path} {
    if {![file exists $path]} {
        error "no Liberty file $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    if {[catch {
        set tokens [tokens $text]
        set top [body tokens 0]
    } message]} {
        error "$path: $message"
    }
    set libraries [children $top library]
    if {[llength $libraries] != 1} {
        error "$path holds [llength $libraries] library groups, not one"
    }
    return [lindex $libraries 0]
}

# Groups of one type under a group, optionally with given arguments
proc lowswing::children {group type {args_wanted ""}} {
    if {[dict exists $group body]} {
        set group [dict get $group body]
    }
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] ne $type} continue
        if {$args_wanted ne "" && [dict get $child args] ne $args_wanted} continue
        lappend found $child
    }
    return $found
}

proc lowswing::attribute {group name} {
    set attributes [dict get $group body attributes]
    if {![dict exists $attributes $name]} {
        return ""
    }
    return [dict get $attributes $name]
}

# Slew and delay thresholds of a library in percent, by edge
proc lowswing::thresholds {library path} {
    set thresholds {}
    foreach direction {rise fall} {
        foreach key {input output lower upper} name [list input_threshold_pct output_threshold_pct \
                slew_lower_threshold_pct slew_upper_threshold_pct] {
            set value [attribute $library ${name}_$direction]
            if {$value eq ""} {
                error "$path has no ${name}_$direction"
            }
            if {![string is double -strict $value] || $value <= 0 || $value >= 100} {
                error "$path gives ${name}_$direction as \"$value\", not a percentage"
            }
            dict set thresholds $direction $key $value
        }
        if {[dict get $thresholds $direction lower] >= [dict get $thresholds $direction upper]} {
            error "$path puts the lower $direction slew threshold at or above the upper one"
        }
    }
    return $thresholds
}

# Numbers of one quoted Liberty list
proc lowswing::numbers {text label} {
    set values {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![string is double -strict $word]} {
            error "$label reads \"$text\", which is not a list of numbers"
        }
        lappend values $word
    }
    return $values
}

# One table of a timing group as its index_1, index_2 and rows
proc lowswing::table {timing name label} {
    set groups [children $timing $name]
    if {[llength $groups] != 1} {
        error "$label has [llength $groups] $name tables, not one"
    }
    set complex [dict get [lindex $groups 0] body complex]
    set table {}
    foreach key {index_1 index_2} {
        if {![dict exists $complex $key] || [llength [dict get $complex $key]] != 1
                || [llength [lindex [dict get $complex $key] 0]] != 1} {
            error "$label $name has no single $key"
        }
        set values [numbers [lindex [dict get $complex $key] 0 0] "$label $name $key"]
        set previous 0
        foreach value $values {
            if {$value <= $previous} {
                error "$label $name $key must be positive and rising: [join $values {, }]"
            }
            set previous $value
        }
        dict set table $key $values
    }
    if {![dict exists $complex values] || [llength [dict get $complex values]] != 1} {
        error "$label $name has no values"
    }
    set rows [lindex [dict get $complex values] 0]
    set count [llength [dict get $table index_1]]
    set width [llength [dict get $table index_2]]
    if {[llength $rows] != $count} {
        error "$label $name has [llength $rows] rows of values, not $count"
    }
    set values {}
    foreach text $rows number [indices $count] {
        set row [numbers $text "$label $name values row [expr {$number + 1}]"]
        if {[llength $row] != $width} {
            error "$label $name values row [expr {$number + 1}] has [llength $row] values, not $width"
        }
        lappend values $row
    }
    dict set table values $values
    return $table
}

proc lowswing::indices {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# Arc of a cell from an input with levels, with its sense and tables
proc lowswing::arc {library path cell vdd} {
    variable tables
    set cells [children $library cell [list $cell]]
    if {[llength $cells] != 1} {
        error "$path has no cell $cell"
    }
    set group [lindex $cells 0]

    # Sort the pins and read the configured levels
    set inputs {}
    set outputs {}
    foreach pin [children $group pin] {
        set name [lindex [dict get $pin args] 0]
        switch -- [attribute $pin direction] {
            input {lappend inputs $name}
            output {lappend outputs $name}
        }
    }
    set levels [cells::levels [dict create name $cell inputs $inputs outputs $outputs] $vdd]
    set low_swing [lmap pin $inputs {expr {[dict exists $levels $pin] ? $pin : [continue]}}]
    if {[llength $low_swing] == 0} {
        error "$cell has no input with levels in the configuration"
    }

    # Find the one timing arc from a low-swing input
    set arcs {}
    foreach output $outputs {
        foreach timing [children [lindex [children $group pin [list $output]] 0] timing] {
            if {[attribute $timing related_pin] in $low_swing} {
                lappend arcs [list $output $timing]
            }
        }
    }
    if {[llength $arcs] != 1} {
        error "$path has [llength $arcs] timing arcs of $cell from [join $low_swing {, }], not one"
    }
    lassign [lindex $arcs 0] output timing
    set related [attribute $timing related_pin]
    if {[llength $inputs] != 1} {
        error "$cell has the inputs [join $inputs {, }], and only a cell with one input can be driven here"
    }
    set sense [attribute $timing timing_sense]
    if {$sense ni {positive_unate negative_unate}} {
        error "$cell arc $related to $output has the sense \"$sense\", not positive_unate or negative_unate"
    }

    set arc [dict create related $related output $output sense $sense input [dict get $levels $related]]
    set label "$cell $related to $output"
    foreach name $tables {
        dict set arc tables $name [table $timing $name $label]
    }
    set first [dict get $arc tables cell_rise]
    foreach name $tables {
        foreach key {index_1 index_2} {
            if {[dict get $arc tables $name $key] ne [dict get $first $key]} {
                error "$label: $name and cell_rise have different $key"
            }
        }
    }
    dict set arc slews [dict get $first index_1]
    dict set arc loads [dict get $first index_2]
    return $arc
}

# Comparison

# Verdict on one table value against its simulation, both in ns
#
# The 5% is a share of the simulated value, as signoff takes it of ngspice.
proc lowswing::verdict {table simulated} {
    variable share
    variable floor
    measure::number "table value" $table
    measure::number "simulated value" $simulated
    set allowed [expr {max($share * abs($simulated), $floor)}]
    return [expr {abs($table - $simulated) <= $allowed ? "pass" : "fail"}]
}

# Loads to simulate, the middle one and the largest
proc lowswing::loads {loads} {
    set middle [lindex $loads [expr {([llength $loads] - 1) / 2}]]
    return [lsort -real -unique [list $middle [lindex $loads end]]]
}

# Deck

# Points of the check, each an output edge, slew and load with its table indices
proc lowswing::points {arc} {
    set points {}
    set loads [dict get $arc loads]
    foreach direction {rise fall} {
        foreach slew [dict get $arc slews] row [indices [llength [dict get $arc slews]]] {
            foreach load [loads $loads] {
                lappend points [dict create direction $direction slew $slew load $load \
                    row $row column [lsearch -exact -real $loads $load]]
            }
        }
    }
    return $points
}

# Input edge that gives an output edge
proc lowswing::input_edge {sense direction} {
    if {$sense eq "positive_unate"} {
        return $direction
    }
    return [expr {$direction eq "rise" ? "fall" : "rise"}]
}

proc lowswing::volts {value} {
    return [format %.9g $value]
}

proc lowswing::deck {arc points thresholds corner cell netlist} {
    set vdd [dict get $corner vdd]
    set in [string tolower [dict get $arc related]]
    set out [string tolower [dict get $arc output]]
    lassign [dict get $arc input] low high
    set pins [list [dict get $arc related] [dict get $arc output] VDD VSS]
    set ports [spice::ports $netlist $cell]
    foreach port $ports {
        if {$port ni $pins} {
            error "$netlist: $cell has the port $port, and only [join $pins {, }] can be connected"
        }
    }

    set lines [list [spice::header "$cell low-swing input check at [dict get $corner name]" \
        [dict get $corner process] [dict get $corner temp] $vdd [list $netlist]]]

    # Integrate as characterisation does, so that both read the same waveforms
    lappend lines ".option method=gear trtol=1 reltol=1e-4"
    lappend lines "xdut [join [lmap port $ports {string tolower $port}]] $cell"
    lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0"
    lappend lines "vin $in 0 pulse([volts $low] [volts $high] 0 1p 1p 1 2)"
    lappend lines "cload $out 0 1f"
    lappend lines ".control"

    set start 1e-10
    foreach point $points number [indices [llength $points]] {
        set direction [dict get $point direction]
        set input [input_edge [dict get $arc sense] $direction]
        set ramp_thresholds [dict get $thresholds $input]
        set ramp [measure::ramp [expr {[dict get $point slew] * 1e-9}] $ramp_thresholds [list $low $high] $vdd]
        lassign [expr {$input eq "rise" ? [list $low $high] : [list $high $low]}] from to

        # Follow the edge for 1 ns plus four times the table's delay and slew
        set row [dict get $point row]
        set column [dict get $point column]
        set expected 0.0
        foreach name [list cell_$direction ${direction}_transition] {
            set value [lindex [dict get $arc tables $name values] $row $column]
            set expected [expr {$expected + max($value, 0.0)}]
        }
        set step [expr {min(max($ramp / 5.0, 5e-12), 1e-11)}]
        set stop [expr {$step * ceil(($start + $ramp + 1e-9 + 4e-9 * $expected) / $step)}]

        lappend lines "alter cload = [format %.6g [expr {[dict get $point load] * 1e-12}]]"
        lappend lines "alter @vin\[pulse\] = \[ [volts $from] [volts $to] $start [format %.9g $ramp] [format %.9g $ramp] 1 2 \]"
        lappend lines "tran [format %.6g $step] [format %.6g $stop] 0 [format %.6g $step]"
        set level(in) [expr {[dict get $thresholds $input input] / 100.0 * $vdd}]
        foreach key {out lower upper} word {output lower upper} {
            set level($key) [expr {[dict get $thresholds $direction $word] / 100.0 * $vdd}]
        }
        lappend lines "meas tran in_$number when v($in)=[volts $level(in)] $input=1"
        foreach key {out lower upper} {
            lappend lines "meas tran ${key}_$number when v($out)=[volts $level($key)] $direction=1"
        }
        lappend lines "let delay = out_$number - in_$number"
        if {$direction eq "rise"} {
            lappend lines "let slew = upper_$number - lower_$number"
        } else {
            lappend lines "let slew = lower_$number - upper_$number"
        }
        lappend lines "echo \"point $number delay \$&delay\"" "echo \"point $number slew \$&slew\""
        lappend lines "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Check

proc lowswing::check {liberty cell netlist corner_name} {
    global root
    variable share
    variable floor
    set begin [clock milliseconds]

    foreach {label path} [list Liberty $liberty netlist $netlist] {
        if {![file exists $path]} {
            error "no $label file $path"
        }
    }
    set corner [cells::corner $corner_name]
    set vdd [dict get $corner vdd]

    # Read the thresholds and the arc's tables
    set library [read_liberty $liberty]
    set thresholds [thresholds $library $liberty]
    set arc [arc $library $liberty $cell $vdd]
    set points [points $arc]
    lassign [dict get $arc input] low high
    puts [format "lowswing_check: %s %s to %s at %s, input %.4g V to %.4g V, %d points" \
        $cell [dict get $arc related] [dict get $arc output] $corner_name $low $high [llength $points]]
    foreach direction {rise fall} {
        puts [format "lowswing_check: %s thresholds %s%% in, %s%% out, slew %s%% to %s%% of VDD" \
            $direction {*}[lmap key {input output lower upper} {dict get $thresholds $direction $key}]]
    }

    # Write and run the deck in a fresh folder
    set folder [file join $root build lowswing_check $corner_name $cell]
    file delete -force $folder
    file mkdir $folder
    set file [open [file join $folder check.sp] w]
    puts $file [deck $arc $points $thresholds $corner $cell $netlist]
    close $file
    puts "lowswing_check: ngspice on $folder/check.sp"
    if {[catch {spice::run $folder check.sp} log]} {
        if {[regexp {\y(?:in|out|lower|upper)_([0-9]+)\y} $log -> number]} {
            set point [lindex $points $number]
            append log [format " (point %d is the %s edge of %s at slew %s ns, load %s pF)" $number \
                [dict get $point direction] [dict get $arc output] [dict get $point slew] [dict get $point load]]
        }
        error $log
    }
    set values [spice::values $log point {delay slew}]

    # Compare every item with its table
    set passed 0
    set failed 0
    foreach point $points number [indices [llength $points]] {
        if {![dict exists $values $number]} {
            error "ngspice printed no values for point $number"
        }
        set direction [dict get $point direction]
        foreach name [list cell_$direction ${direction}_transition] key {delay slew} {
            set table [lindex [dict get $arc tables $name values] [dict get $point row] [dict get $point column]]
            set simulated [expr {[dict get $values $number $key] * 1e9}]
            if {$simulated <= 0} {
                error [format "%s at slew %s ns, load %s pF simulates to %.4g ns, which is not positive" \
                    $name [dict get $point slew] [dict get $point load] $simulated]
            }
            set verdict [verdict $table $simulated]
            incr [expr {$verdict eq "pass" ? "passed" : "failed"}]
            puts [format "lowswing_check: %-15s slew %-6s load %-6s table %9.6f ns  ngspice %9.6f ns  %+6.2f%%  %s" \
                $name [dict get $point slew] [dict get $point load] $table $simulated \
                [expr {100.0 * ($table - $simulated) / $simulated}] $verdict]
        }
    }
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    puts [format "lowswing_check: %s at %s: %d items, %d pass, %d fail (limit %g%% or %g ps) in %.1f s" \
        $cell $corner_name [expr {$passed + $failed}] $passed $failed [expr {100 * $share}] \
        [expr {1000 * $floor}] $seconds]
    return $failed
}

# Read the arguments and run
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments $argv
    if {[lindex $arguments 0] eq "-config"} {
        set cells::config_path [file normalize [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 4} {
        puts stderr "usage: lowswing_check.tcl ?-config TOML? LIBERTY CELL NETLIST CORNER"
        exit 2
    }
    lassign $arguments liberty cell netlist corner
    if {[catch {lowswing::check [file normalize $liberty] $cell [file normalize $netlist] $corner} failed]} {
        puts stderr "lowswing_check: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
