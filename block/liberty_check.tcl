# Liberty check of a routed netlist

# Read the cell names that a Liberty file defines
proc liberty_cells {path} {
    if {![file readable $path]} {
        error "no Liberty file $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    set cells [regexp -all -inline -line {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{} $text]
    if {[llength $cells] == 0} {
        error "$path defines no cell"
    }
    return [lsort -unique [lmap {match name} $cells {set name}]]
}

# Read each instance and its master from a flat structural netlist
proc netlist_instances {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    if {![regexp {\ymodule\s+\S+} $text]} {
        error "$path holds no module"
    }
    set instances {}
    foreach {match master name} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(} $text] {
        if {$master in {module input output inout wire assign}} continue
        lappend instances $name $master
    }
    if {[llength $instances] == 0} {
        error "$path holds no instance"
    }
    return $instances
}

# Name every instance whose master no Liberty file defines
proc missing_cells {netlist libraries} {
    set known {}
    foreach library $libraries {
        foreach cell [liberty_cells $library] {
            dict set known $cell 1
        }
    }
    set missing {}
    foreach {name master} [netlist_instances $netlist] {
        if {![dict exists $known $master]} {
            lappend missing "$name ($master)"
        }
    }
    return $missing
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: liberty_check.tcl NETLIST LIBERTY..."
        exit 2
    }
    if {[catch {missing_cells [lindex $argv 0] [lrange $argv 1 end]} missing]} {
        puts stderr "liberty check: $missing"
        exit 1
    }
    if {[llength $missing] > 0} {
        puts stderr "liberty check: [llength $missing] instances have no Liberty cell: [join [lrange $missing 0 9] {, }]"
        exit 1
    }
    set count [expr {[llength [netlist_instances [lindex $argv 0]]] / 2}]
    puts "liberty check: every one of $count instances has a Liberty cell"
}
