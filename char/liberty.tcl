# Liberty writer
#
# Usage, from the project root:
#   tclsh char/liberty.tcl LIBRARY CORNER OUTPUT

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char/cells.tcl]
source [file join $root char/measure.tcl]
source [file join $root char/report.tcl]

proc number {value} {
    return [format %.6g $value]
}

proc index_text {values} {
    return "(\"[join [lmap value $values {number $value}] {, }]\")"
}

# Write a two-dimensional table
proc table_text {indent kind template slews loads rows} {
    set lines [list "$indent$kind ($template) \{"]
    lappend lines "$indent  index_1 [index_text $slews];"
    lappend lines "$indent  index_2 [index_text $loads];"
    set text_rows [lmap row $rows {format {"%s"} [join [lmap value $row {number $value}] {, }]}]
    lappend lines "$indent  values ( \\"
    set last [expr {[llength $text_rows] - 1}]
    foreach row $text_rows index [lsequence $last] {
        lappend lines "$indent    $row[expr {$index < $last ? ", \\" : " \\"}]"
    }
    lappend lines "$indent  );" "$indent\}"
    return [join $lines \n]
}

proc lsequence {last} {
    set values {}
    for {set index 0} {$index <= $last} {incr index} {
        lappend values $index
    }
    return $values
}

# Liberty condition for one input state
proc when_text {inputs state} {
    return [join [lmap pin $inputs value $state {expr {$value ? $pin : "!$pin"}}] &]
}

# Cell area from the committed LEF
proc lef_area {name} {
    global root
    lassign [report::lef_size [file join $root cells $name $name.lef] $name] width height
    return [expr {$width * $height}]
}

# Write one cell group
proc cell_text {name corner_name} {
    global root
    set description [cells::describe $name]
    set folder [file join $root build/char $corner_name $name]
    set leakage [cells::read_result [file join $folder leakage result.tcl]]
    set inputs [dict get $description inputs]
    set template "table_$name"

    set lines [list "  cell ($name) \{"]
    lappend lines "    area : [number [lef_area $name]];"
    set powers [dict get $leakage power]
    lappend lines "    cell_leakage_power : [number [measure::mean [dict values $powers]]];"
    foreach state [cells::input_states $inputs] {
        lappend lines "    leakage_power () \{"
        lappend lines "      value : [number [dict get $powers [join $state {}]]];"
        lappend lines "      when : \"[when_text $inputs $state]\";"
        lappend lines "    \}"
    }

    # Gather the arcs of each pin
    set arcs {}
    foreach arc [dict get $description arcs] {
        set result [cells::read_result [file join $folder [dict get $arc name] result.tcl]]
        dict lappend arcs [dict get $arc output] $result
    }

    # Input pins take the greatest capacitance over every arc and grid point
    foreach pin $inputs {
        set rise {}
        set fall {}
        dict for {output results} $arcs {
            foreach result $results {
                if {[dict get $result related] eq $pin} {
                    lappend rise {*}[concat {*}[dict get $result rise_capacitance]]
                    lappend fall {*}[concat {*}[dict get $result fall_capacitance]]
                }
            }
        }
        if {[llength $rise] == 0} {
            error "liberty: $name pin $pin has no measured capacitance"
        }
        set rise_capacitance [measure::greatest $rise]
        set fall_capacitance [measure::greatest $fall]
        lappend lines "    pin ($pin) \{"
        lappend lines "      direction : input;"
        lappend lines "      capacitance : [number [measure::greatest [list $rise_capacitance $fall_capacitance]]];"
        lappend lines "      rise_capacitance : [number $rise_capacitance];"
        lappend lines "      fall_capacitance : [number $fall_capacitance];"
        lappend lines "      max_transition : [number [lindex [dict get $description slews] end]];"
        lappend lines "    \}"
    }

    foreach pin [dict get $description outputs] {
        lappend lines "    pin ($pin) \{"
        lappend lines "      direction : output;"
        lappend lines "      function : \"[dict get [dict get $description functions] $pin]\";"
        lappend lines "      max_capacitance : [number [lindex [dict get $description loads] end]];"
        lappend lines "      min_capacitance : [number [lindex [dict get $description loads] 0]];"
        if {![dict exists $arcs $pin]} {
            error "liberty: $name output $pin has no arc"
        }
        foreach result [dict get $arcs $pin] {
            set slews [dict get $result slews]
            set loads [dict get $result loads]
            set when [dict get $result when]
            lappend lines "      timing () \{"
            lappend lines "        related_pin : \"[dict get $result related]\";"
            lappend lines "        timing_sense : [dict get $result sense];"
            lappend lines "        timing_type : combinational;"
            if {[dict size $when] > 0} {
                lappend lines "        when : \"[when_text [dict keys $when] [dict values $when]]\";"
                lappend lines "        sdf_cond : \"[when_text [dict keys $when] [dict values $when]]\";"
            }
            lappend lines [table_text "        " cell_rise $template $slews $loads [dict get $result rise_delay]]
            lappend lines [table_text "        " rise_transition $template $slews $loads [dict get $result rise_transition]]
            lappend lines [table_text "        " cell_fall $template $slews $loads [dict get $result fall_delay]]
            lappend lines [table_text "        " fall_transition $template $slews $loads [dict get $result fall_transition]]
            lappend lines "      \}"
            lappend lines "      internal_power () \{"
            lappend lines "        related_pin : \"[dict get $result related]\";"
            if {[dict size $when] > 0} {
                lappend lines "        when : \"[when_text [dict keys $when] [dict values $when]]\";"
            }
            lappend lines [table_text "        " rise_power energy_$name $slews $loads [dict get $result rise_energy]]
            lappend lines [table_text "        " fall_power energy_$name $slews $loads [dict get $result fall_energy]]
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

# Thresholds that every arc of a library's cells was measured at, in percent of VDD
#
# Each is written with one decimal, as the decks were given it. A Liberty file has one set of
# thresholds, so cells whose levels need different ones cannot share a library.
proc library_thresholds {members corner_name} {
    global root
    set found {}
    foreach cell $members {
        foreach arc [dict get [cells::describe $cell] arcs] {
            set path [file join $root build/char $corner_name $cell [dict get $arc name] result.tcl]
            set result [cells::read_result $path]
            if {![dict exists $result thresholds]} {
                error "liberty: $path has no thresholds, so it comes from an older characteriser"
            }
            set thresholds [dict get $result thresholds]
            lappend found "$cell [dict get $arc name]" [lmap key {input output lower upper} {
                if {![dict exists $thresholds $key] || ![string is double -strict [dict get $thresholds $key]]} {
                    error "liberty: $path has no $key threshold in percent ($thresholds)"
                }
                format %.1f [dict get $thresholds $key]
            }]
        }
    }
    set first [lindex $found 1]
    foreach {name values} $found {
        if {$values ne $first} {
            set spelled [lmap {name values} $found {
                format "%s at input %s%%, output %s%%, slew %s%% to %s%%" $name {*}$values
            }]
            error "liberty: the cells of one library need one set of thresholds at $corner_name,\
                but [join $spelled {, }]"
        }
    }
    return [dict create input [lindex $first 0] output [lindex $first 1] lower [lindex $first 2] \
        upper [lindex $first 3]]
}

# Write a whole library for one corner
proc library_text {library corner_name} {
    set corner [cells::corner $corner_name]
    set name "${library}_$corner_name"
    set members {}
    foreach cell [cells::names] {
        if {[dict get [cells::describe $cell] library] eq $library} {
            lappend members $cell
        }
    }
    if {[llength $members] == 0} {
        error "liberty: library $library has no cells"
    }

    set thresholds [library_thresholds $members $corner_name]
    set vdd [number [dict get $corner vdd]]
    set temp [number [dict get $corner temp]]
    set lines [list "library ($name) \{"]
    lappend lines "  comment : \"Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract\";"
    foreach {key value} {
        delay_model table_lookup
        capacitive_load_unit (1,pf)
        current_unit "\"1uA\""
        leakage_power_unit "\"1pW\""
        pulling_resistance_unit "\"1kohm\""
        time_unit "\"1ns\""
        voltage_unit "\"1V\""
        default_cell_leakage_power 0
        default_fanout_load 1
        default_inout_pin_cap 0.006
        default_input_pin_cap 0.006
        default_output_pin_cap 0
        input_threshold_pct_fall input
        input_threshold_pct_rise input
        output_threshold_pct_fall output
        output_threshold_pct_rise output
        slew_derate_from_library 1
        slew_lower_threshold_pct_fall lower
        slew_lower_threshold_pct_rise lower
        slew_upper_threshold_pct_fall upper
        slew_upper_threshold_pct_rise upper
        nom_process 1
    } {
        if {[dict exists $thresholds $value]} {
            set value [dict get $thresholds $value]
        }
        if {$key eq "capacitive_load_unit"} {
            lappend lines "  capacitive_load_unit (1,pf);"
        } else {
            lappend lines "  $key : $value;"
        }
    }
    lappend lines "  nom_temperature : $temp;" "  nom_voltage : $vdd;"
    lappend lines "  operating_conditions ($name) \{" "    process : 1;" "    temperature : $temp;" \
        "    voltage : $vdd;" "  \}" "  default_operating_conditions : $name;"

    # Templates, one pair a cell because grids follow each cell's drive
    foreach cell $members {
        set description [cells::describe $cell]
        foreach {kind template first} [list lu_table_template table_$cell input_net_transition \
                power_lut_template energy_$cell input_transition_time] {
            lappend lines "  $kind ($template) \{"
            lappend lines "    variable_1 : $first;"
            lappend lines "    variable_2 : total_output_net_capacitance;"
            lappend lines "    index_1 [index_text [dict get $description slews]];"
            lappend lines "    index_2 [index_text [dict get $description loads]];"
            lappend lines "  \}"
        }
    }
    foreach cell $members {
        lappend lines [cell_text $cell $corner_name]
    }
    lappend lines "\}"
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: liberty.tcl LIBRARY CORNER OUTPUT"
        exit 1
    }
    lassign $argv library corner output
    if {[catch {library_text $library $corner} text]} {
        puts stderr "liberty: $text"
        exit 1
    }
    file mkdir [file dirname $output]
    set file [open $output.tmp w]
    puts $file $text
    close $file
    file rename -force $output.tmp $output
    puts "liberty: wrote $output"
}
