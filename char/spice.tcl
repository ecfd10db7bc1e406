# ngspice set-up and log reading

namespace eval spice {}

# Model sections for a process corner
proc spice::header {title process temp vdd} {
    global env
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set lines [list "* $title"]
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process"
    lappend lines ".lib $models/cornerMOShv.lib mos_$process"
    lappend lines ".option seed=1"
    lappend lines ".temp $temp"
    lappend lines ".param vdd=$vdd"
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

# Port order of a netlist's subcircuit
proc spice::ports {netlist cell} {
    if {![file exists $netlist]} {
        error "spice: no netlist $netlist"
    }
    set file [open $netlist r]
    set text [read $file]
    close $file
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "spice: $netlist has no subcircuit $cell"
    }
    return [lmap port $ports {string toupper $port}]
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
