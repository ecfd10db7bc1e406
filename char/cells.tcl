# Cell descriptions, corners and result files

# Load the configuration reader here, because char/char.tcl and char/liberty.tcl both source
# this file
source [file join [file dirname [file normalize [info script]]] config.tcl]

namespace eval cells {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config_path signoff/ivlane.toml
}

# Read the sign-off configuration once
proc cells::config {} {
    variable root
    variable config_path
    variable config
    if {![info exists config]} {
        set here [pwd]
        cd $root
        set status [catch {::config::load $config_path} result]
        cd $here
        if {$status} {
            error $result
        }
        set config $result
    }
    return $config
}

# Cells to characterise, in the configuration's order
#
# These are library.cells and then every [[cell]] entry not among them. A cell whose layout
# is "" has a schematic only, so it has no extracted netlist and is left out.
proc cells::names {} {
    set config [config]
    set names {}
    if {[dict exists $config library cells]} {
        set names [dict get $config library cells]
    }
    set entries {}
    foreach entry [entries] {
        set name [dict get $entry name]
        if {$name in $entries} {
            error "cells: \[\[cell\]\] $name is given twice"
        }
        lappend entries $name
        if {$name ni $names} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "cells: the configuration lists no cells"
    }
    set drawn [lmap name $names {expr {[drawn $name] ? $name : [continue]}}]
    if {[llength $drawn] == 0} {
        error "cells: no cell of the configuration has a layout"
    }
    return $drawn
}

# Entries of [[cell]], each with a name
proc cells::entries {} {
    set config [config]
    if {![dict exists $config cell]} {
        return {}
    }
    set entries [dict get $config cell]
    foreach entry $entries {
        if {[catch {dict exists $entry name} named] || !$named} {
            error "cells: a \[\[cell\]\] entry has no name"
        }
    }
    return $entries
}

# Entry of one cell, empty if it has none
proc cells::entry {name} {
    foreach entry [entries] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    return {}
}

# Whether a cell has a layout, by its own entry or else the library's
#
# A configuration that names no layout at all keeps the cell, as the test fixtures do.
proc cells::drawn {name} {
    set entry [entry $name]
    if {[dict exists $entry layout]} {
        return [expr {[dict get $entry layout] ne ""}]
    }
    set config [config]
    if {[dict exists $config library layout]} {
        return [expr {[dict get $config library layout] ne ""}]
    }
    return 1
}

# Levels of a cell's pins at a supply, from its configuration entry
#
# Each pin maps to its low and high level in volts. An output's pair gives the most that
# a 0 may be and the least that a 1 may be, and an input's pair the levels it is driven at.
proc cells::levels {description vdd} {
    set name [dict get $description name]
    set entry [entry $name]
    if {![dict exists $entry levels]} {
        return {}
    }
    set table [dict get $entry levels]
    if {[catch {dict size $table}]} {
        error "cells: $name levels must be a table of pins, not \"$table\""
    }
    set pins [concat [dict get $description inputs] [dict get $description outputs]]
    set levels {}
    dict for {pin pair} $table {
        if {$pin ni $pins} {
            error "cells: $name has levels for $pin, which is no pin of the cell"
        }
        if {[catch {llength $pair} count] || $count != 2} {
            error "cells: $name levels of $pin must be two expressions, a low and a high"
        }
        set values {}
        foreach text $pair side {low high} {
            if {[catch {level_value $text $vdd} value]} {
                error "cells: $name $side level of $pin \"$text\" $value"
            }
            lappend values $value
        }
        lassign $values low high
        if {$low >= $high} {
            error [format "cells: %s levels of %s put the low at %.4g V, not below the high at %.4g V (vdd = %s V)" \
                $name $pin $low $high $vdd]
        }
        dict set levels $pin $values
    }
    return $levels
}

# Value of a level expression at a supply, such as "0.35 * vdd" or "vdd - 0.3"
#
# Only numbers, vdd, + - * / and brackets are read. Every number is taken as a double, so
# 1/2 is a half and not Tcl's integer quotient.
proc cells::level_value {text vdd} {
    set pattern {\s+|vdd|(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|[-+*/()]}
    set tokens [regexp -all -inline $pattern $text]
    if {[string trim $text] eq ""} {
        error "is empty"
    }
    if {[join $tokens ""] ne $text} {
        error "is no expression of vdd"
    }
    set expression ""
    foreach token $tokens {
        if {$token eq "vdd"} {
            append expression "($vdd)"
        } elseif {[string is double -strict $token]} {
            append expression "double($token)"
        } else {
            append expression $token
        }
    }
    if {[catch {expr $expression} value] || ![string is double -strict $value]
            || $value != $value || abs($value) > 1e30} {
        error "is no expression of vdd"
    }
    return [expr {double($value)}]
}

# One corner of the configuration
proc cells::corner {name} {
    foreach corner [::config::corners [config]] {
        if {[dict get $corner name] eq $name} {
            foreach key {process vdd temp} {
                if {![dict exists $corner $key]} {
                    error "cells: corner $name has no $key"
                }
            }
            return $corner
        }
    }
    error "cells: no corner $name in the configuration"
}

proc cells::corner_names {} {
    return [lmap corner [::config::corners [config]] {dict get $corner name}]
}

# Read cells/CELL/cell.tcl into a dict
proc cells::describe {name} {
    variable root
    return [describe_file [file join $root cells $name cell.tcl] $name]
}

proc cells::describe_file {path name} {
    if {![file exists $path]} {
        error "cells: no description $path"
    }
    set reader [interp create -safe]
    set file [open $path r]
    set text [read $file]
    close $file
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "cells: $path: $message"
    }
    set fields {}
    foreach key {name library inputs outputs functions arcs slews loads settle settle_base} {
        if {[$reader eval [list info exists cell($key)]]} {
            dict set fields $key [$reader eval [list set cell($key)]]
        }
    }
    interp delete $reader

    # Fill defaults and check the fields
    foreach key {name inputs outputs functions arcs slews loads} {
        if {![dict exists $fields $key]} {
            error "cells: $path sets no cell($key)"
        }
    }
    if {[dict get $fields name] ne $name} {
        error "cells: $path describes [dict get $fields name], not $name"
    }
    if {![dict exists $fields library]} {
        dict set fields library ivlane
    }
    if {![dict exists $fields settle]} {
        dict set fields settle 0.6
    }
    if {![dict exists $fields settle_base]} {
        dict set fields settle_base 0.5
    }
    set settle [dict get $fields settle]
    if {![string is double -strict $settle] || $settle <= 0} {
        error "cells: $path cell(settle) must be a positive number of ns per pF, not $settle"
    }
    set base [dict get $fields settle_base]
    if {![string is double -strict $base] || $base <= 0} {
        error "cells: $path cell(settle_base) must be a positive number of ns, not $base"
    }
    foreach key {slews loads} {
        set values [dict get $fields $key]
        if {[llength $values] < 2} {
            error "cells: $path needs at least two $key"
        }
        set previous 0
        foreach value $values {
            if {![string is double -strict $value] || $value <= $previous} {
                error "cells: $path $key must be positive and rising: $values"
            }
            set previous $value
        }
    }

    # Spell the grid in SI units for ngspice
    dict set fields slew_keys [lmap value [dict get $fields slews] {format %.6g [expr {$value * 1e-9}]}]
    dict set fields load_keys [lmap value [dict get $fields loads] {format %.6g [expr {$value * 1e-12}]}]

    # Name and check the arcs
    set arcs {}
    foreach arc [dict get $fields arcs] {
        foreach key {related output sense} {
            if {![dict exists $arc $key]} {
                error "cells: $path has an arc without $key"
            }
        }
        if {![dict exists $arc when]} {
            dict set arc when {}
        }
        if {[dict get $arc sense] ni {positive_unate negative_unate}} {
            error "cells: $path arc sense [dict get $arc sense] is not supported"
        }
        if {[dict get $arc related] ni [dict get $fields inputs]} {
            error "cells: $path arc from [dict get $arc related], which is no input"
        }
        if {[dict get $arc output] ni [dict get $fields outputs]} {
            error "cells: $path arc to [dict get $arc output], which is no output"
        }
        set arc_name "[dict get $arc related]_[dict get $arc output]"
        dict for {pin level} [dict get $arc when] {
            append arc_name "_$pin$level"
        }
        dict set arc name $arc_name
        lappend arcs $arc
    }
    dict set fields arcs $arcs
    return $fields
}

proc cells::arc {description name} {
    foreach arc [dict get $description arcs] {
        if {[dict get $arc name] eq $name} {
            return $arc
        }
    }
    error "cells: [dict get $description name] has no arc $name"
}

# Every combination of input levels, first input most significant
proc cells::input_states {inputs} {
    set states {{}}
    foreach pin $inputs {
        set next {}
        foreach state $states {
            lappend next [concat $state 0] [concat $state 1]
        }
        set states $next
    }
    return $states
}

# Characterisation jobs, one line each, for the Makefile
proc cells::jobs {} {
    set jobs {}
    foreach corner [corner_names] {
        foreach name [names] {
            set description [describe $name]
            foreach arc [dict get $description arcs] {
                lappend jobs "$corner/$name/[dict get $arc name]"
            }
            lappend jobs "$corner/$name/leakage"
        }
    }
    return $jobs
}

# Result files hold one dict
proc cells::write_result {path result} {
    set file [open $path.tmp w]
    puts $file $result
    close $file
    file rename -force $path.tmp $path
}

proc cells::read_result {path} {
    if {![file exists $path]} {
        error "cells: no result $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    if {[catch {dict size $text}]} {
        error "cells: $path is not a result dict"
    }
    return $text
}
