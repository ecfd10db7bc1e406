# ngspice set-up and log reading

namespace eval spice {}

# Model sections for a process corner, then the netlists
proc spice::header {title process temp vdd {includes {}}} {
    global env
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set lines [list "* $title"]
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process"
    lappend lines ".lib $models/cornerMOShv.lib mos_$process"
    lappend lines ".option seed=1"
    lappend lines ".temp $temp"
    lappend lines ".param vdd=$vdd"
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    return [join $lines \n]
}

# Write the start-up file that loads the kit's compact models
proc spice::write_init {folder} {
    global env
    set osdi [lsort [glob -nocomplain $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]]
    if {[llength $osdi] == 0} {
        error "spice: no OSDI models under $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi"
    }
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1"
    puts $file "set ng_nomodcheck"
    foreach path $osdi {
        puts $file "osdi $path"
    }
    close $file
}

# Read a number with an optional scale suffix, such as 1.22u or 2meg
#
# Note that SPICE reads m as milli and meg as mega. Any other letter after the
# number is refused, although SPICE would ignore it.
proc spice::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$}
    if {![regexp -nocase $pattern $text -> number suffix] || ![string is double -strict $number]} {
        error "spice: can't read the value '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Cards of one subcircuit, from .subckt to the card before .ends
#
# Continuation lines are joined to their card, and comment lines are dropped.
proc spice::subcircuit {netlist cell} {
    if {![file exists $netlist]} {
        error "spice: no netlist $netlist"
    }
    set file [open $netlist r]
    set text [read $file]
    close $file

    # Join continuation lines
    set cards {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*|$)} $line]} continue
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] $rest"
        } else {
            lappend cards [string trim $line]
        }
    }

    # Find the subcircuit and its end
    set first -1
    for {set index 0} {$index < [llength $cards]} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $cards $index]]
        if {$first < 0} {
            if {[string equal -nocase [lindex $words 0] .subckt]
                    && [string equal -nocase [lindex $words 1] $cell]} {
                set first $index
            }
        } elseif {[string equal -nocase [lindex $words 0] .ends]} {
            return [lrange $cards $first $index-1]
        }
    }
    if {$first < 0} {
        error "spice: $netlist has no subcircuit $cell"
    }
    error "spice: subcircuit $cell in $netlist has no .ends"
}

# Port order of a netlist's subcircuit
proc spice::ports {netlist cell} {
    set words [regexp -all -inline {\S+} [lindex [subcircuit $netlist $cell] 0]]
    set ports {}
    foreach word [lrange $words 2 end] {
        if {[string match -nocase params:* $word] || [string match *=* $word]} break
        lappend ports [string toupper $word]
    }
    return $ports
}

# Sum the NMOS and PMOS widths with a drain or source on one net
#
# The net must be named as it is in the netlist. An rc-extracted netlist splits
# nets into sub-nodes (X__label0xt17), so read the widths from the schematic.
proc spice::net_widths {netlist cell net} {
    set widths {nmos 0.0 pmos 0.0}
    set found 0
    foreach card [lrange [subcircuit $netlist $cell] 1 end] {
        set words [regexp -all -inline {\S+} $card]
        if {![string match -nocase {[mx]*} [lindex $words 0]]} continue

        # Split nodes and model from the parameters
        set first [lsearch -glob $words *=*]
        if {$first < 0} {
            set first [llength $words]
        }
        set model [lindex $words $first-1]
        if {[string match -nocase *pmos $model]} {
            set kind pmos
        } elseif {[string match -nocase *nmos $model]} {
            set kind nmos
        } elseif {[string match -nocase m* [lindex $words 0]]} {
            error "spice: transistor [lindex $words 0] of $cell has the model $model,\
                which is neither NMOS nor PMOS"
        } elseif {$first == [llength $words]
                && [lsearch -exact -nocase [lrange $words 1 end-1] $net] >= 0} {
            error "spice: [lindex $words 0] of $cell drives $net through $model,\
                and only flat subcircuits can be read"
        } else {
            continue
        }
        if {$first != 6} {
            error "spice: transistor [lindex $words 0] of $cell has [expr {$first - 2}] nodes, not 4"
        }
        lassign $words name drain gate source
        if {![string equal -nocase $drain $net] && ![string equal -nocase $source $net]} continue

        # Multiply the width by m
        set width ""
        set multiplier 1
        foreach word [lrange $words $first end] {
            regexp -nocase {^w=(\S+)$} $word -> width
            regexp -nocase {^m=(\S+)$} $word -> multiplier
        }
        if {$width eq ""} {
            error "spice: transistor $name of $cell has no width"
        }
        dict set widths $kind [expr {[dict get $widths $kind] + [value $width] * [value $multiplier]}]
        incr found
    }
    if {$found == 0} {
        error "spice: no transistor of $cell in $netlist has a drain or source on $net"
    }
    return $widths
}

# Pulse source for a square wave with equal edges and a half-period high
proc spice::pulse {low high edge period} {
    foreach name {low high edge period} {
        if {![string is double -strict [set $name]]} {
            error "spice: pulse $name is not a number ([set $name])"
        }
    }
    if {$edge <= 0} {
        error "spice: pulse edge is not positive ($edge)"
    }
    set width [expr {$period / 2.0 - $edge}]
    if {$width <= 0} {
        error [format "spice: a %g s period leaves no high level between %g s edges" $period $edge]
    }
    return [format "%g %g 0 %g %g %g %g" $low $high $edge $edge $width $period]
}

# Measure a crossing and shift it to the start of its window
#
# Shift the time in the deck, because echo prints only six digits and a time
# far into the run would lose its picoseconds.
proc spice::crossing {name node level direction start} {
    if {$direction ni {rise fall}} {
        error "spice: direction must be rise or fall, not $direction"
    }
    return [list "meas tran $name when v($node)=$level $direction=1 td=$start" \
        "let $name = $name - $start"]
}

# Run one deck in its folder and return the log
proc spice::run {folder deck} {
    global env
    set env(PDK) ihp-sg13g2
    write_init $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    set file [open [file join $folder [file rootname $deck].log] w]
    puts $file $log
    close $file
    set problems [errors $log]
    if {$status && [llength $problems] == 0} {
        lappend problems "ngspice exited with an error"
    }
    if {[llength $problems] > 0} {
        error "spice: $folder/$deck failed: [join [lrange $problems 0 4] {; }]"
    }
    return $log
}

# Read the log that ngspice left in a run folder
proc spice::read_log {path} {
    if {![file exists $path]} {
        error "no log $path"
    }
    set file [open $path r]
    set log [read $file]
    close $file
    return $log
}

# Lines of a log that void its results
proc spice::errors {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase {(^\s*error\y|^\s*fatal\y|failed!|timestep too small|simulation\(s\) aborted|interrupted due to error|no such vector|can't evaluate|undefined parameter|unable to open|not a valid|unknown model type|could not find a valid modelname)} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Read the tagged values of a log into a dict keyed by tag and name
#
# Each value line reads "TAG KEY... NAME VALUE". A name given twice, a value
# that is no number, or an expected name that never appears is an error.
proc spice::values {log tag expected} {
    set values {}
    foreach line [split $log \n] {
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] ne $tag} continue
        if {[llength $words] < 3} {
            error "spice: short value line \"$line\""
        }
        set key [lrange $words 1 end-2]
        set name [lindex $words end-1]
        set value [lindex $words end]
        if {![string is double -strict $value]} {
            error "spice: $name is not a number in \"$line\""
        }
        if {[dict exists $values $key $name]} {
            error "spice: $name given twice for $key"
        }
        dict set values $key $name $value
    }
    if {[dict size $values] == 0} {
        error "spice: no \"$tag\" lines in the log"
    }
    dict for {key names} $values {
        foreach name $expected {
            if {![dict exists $names $name]} {
                error "spice: $name missing for $key"
            }
        }
    }
    return $values
}

# Check the port order of a netlist's subcircuit and return the netlist
proc spice::checked_netlist {netlist cell order} {
    set found [ports $netlist $cell]
    if {$found ne $order} {
        error "spice: $cell in $netlist has the ports $found, not $order"
    }
    return $netlist
}

# Write a CDL cell for ngspice, each transistor an instance of the kit's subcircuit, under
# its own name so that an extracted cell of the same name can sit beside it
proc spice::schematic_netlist {cdl cell path {name ""}} {
    if {$name eq ""} {
        set name $cell
    }
    set cards [spice::subcircuit $cdl $cell]
    set header [lindex $cards 0]
    if {![regsub -nocase {^(\.subckt\s+)\S+} $header "\\1$name" header]} {
        error "$cdl: no .subckt card for $cell"
    }
    set lines [list "* $cell schematic, from $cdl" $header]
    foreach card [lrange $cards 1 end] {
        if {[string match -nocase m* $card]} {
            set card X$card
        }
        lappend lines $card
    }
    lappend lines ".ends $name"

    # Write through a temporary file, so a failed write leaves no partial netlist
    file mkdir [file dirname $path]
    set file [open $path.tmp w]
    puts $file [join $lines \n]
    close $file
    file rename -force $path.tmp $path
    return $path
}
