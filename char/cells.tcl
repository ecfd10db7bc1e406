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

# Cells of the library, in the configuration's order
proc cells::names {} {
    set config [config]
    if {![dict exists $config library cells]} {
        error "cells: the configuration lists no cells"
    }
    return [dict get $config library cells]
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
    foreach key {name library inputs outputs functions arcs slews loads settle} {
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
    set settle [dict get $fields settle]
    if {![string is double -strict $settle] || $settle <= 0} {
        error "cells: $path cell(settle) must be a positive number of ns per pF, not $settle"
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
