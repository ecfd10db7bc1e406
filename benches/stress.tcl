# Device stress on boosted nets

source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]

namespace eval stress {}

# Devices of a cell as dicts of name, type (n or p) and the nets d g s b
proc stress::devices {cdl cell} {
    set devices {}
    foreach card [spice::subcircuit $cdl $cell] {
        set words [regexp -all -inline {\S+} $card]

        # Refuse hierarchy, because the devices inside an instance would go unseen
        if {[string match -nocase x* [lindex $words 0]]} {
            error "stress: $cdl: $cell holds the instance [lindex $words 0], and only flat cells are read"
        }
        if {![string match -nocase m* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 6} {
            error "stress: $cdl: device card too short: $card"
        }
        lassign $words name drain gate source bulk model
        if {[string match -nocase *pmos* $model]} {
            set type p
        } elseif {[string match -nocase *nmos* $model]} {
            set type n
        } else {
            error "stress: $cdl: $name has the model $model, which is neither nmos nor pmos"
        }
        lappend devices [dict create name [string tolower $name] type $type \
            d [string tolower $drain] g [string tolower $gate] \
            s [string tolower $source] b [string tolower $bulk]]
    }
    if {[llength $devices] == 0} {
        error "stress: $cdl: no transistor in $cell"
    }
    return $devices
}

# Devices with a terminal on any of the nets
proc stress::touching {devices nets} {
    set nets [string tolower $nets]
    set found {}
    foreach device $devices {
        foreach terminal {d g s b} {
            if {[dict get $device $terminal] in $nets} {
                lappend found $device
                break
            }
        }
    }
    return $found
}

# Columns of a wrdata file written with wr_vecnames and wr_singlescale
#
# Returns a dict of lower-case name to its list of values. Any line that does
# not hold one number per column is an error.
proc stress::read_data {path} {
    if {![file exists $path]} {
        error "stress: no data file $path"
    }
    set file [open $path r]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[llength $lines] < 2} {
        error "stress: $path holds no samples"
    }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[lindex $names 0] ne "time"} {
        error "stress: $path does not start with a header line whose first column is time"
    }
    foreach name $names {
        dict set columns $name {}
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "stress: $path line $row holds [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![regexp $number $value]} {
                error "stress: $path line $row: '$value' is not a number"
            }
            dict lappend columns $name [expr {double($value)}]
        }
    }
    return $columns
}

# Lane prefixes of the columns, such as lane1 for lane1_n2
proc stress::lanes {columns} {
    set lanes {}
    foreach name [dict keys $columns] {
        if {[regexp {^(.+?)_} $name -> lane] && $lane ni $lanes} {
            lappend lanes $lane
        }
    }
    if {[llength $lanes] == 0} {
        error "stress: no LANE_NET column in the data"
    }
    return $lanes
}

proc stress::column {columns lane net} {
    set name ${lane}_$net
    if {![dict exists $columns $name]} {
        error "stress: the data has no column $name"
    }
    return [dict get $columns $name]
}

# Largest terminal voltage and junction forward bias of one device
proc stress::device_figures {device columns lanes} {
    set stress -Inf
    set junction -Inf
    foreach lane $lanes {
        foreach terminal {d g s b} {
            set $terminal [column $columns $lane [dict get $device $terminal]]
        }
        foreach vd $d vg $g vs $s vb $b {
            foreach value [list [expr {abs($vg - $vs)}] [expr {abs($vg - $vd)}] \
                    [expr {abs($vg - $vb)}] [expr {abs($vd - $vs)}]] {
                if {$value > $stress} {
                    set stress $value
                }
            }

            # p+ diffusion in an n-well is forward-biased above the well, n+ below the substrate
            if {[dict get $device type] eq "p"} {
                set biases [list [expr {$vs - $vb}] [expr {$vd - $vb}]]
            } else {
                set biases [list [expr {$vb - $vs}] [expr {$vb - $vd}]]
            }
            foreach value $biases {
                if {$value > $junction} {
                    set junction $value
                }
            }
        }
    }
    return [list $stress $junction]
}

# Largest excess of a net over VDD, sample by sample
proc stress::over_vdd {net columns lanes} {
    set over -Inf
    foreach lane $lanes {
        foreach value [column $columns $lane $net] supply [column $columns $lane vdd] {
            if {$value - $supply > $over} {
                set over [expr {$value - $supply}]
            }
        }
    }
    return $over
}

# Print DEVICE_stress (largest |VGS|, |VGD|, |VGB| or |VDS|) and DEVICE_junction
# (largest forward bias of a source or drain junction) for every device on NETS,
# then NET_over_vdd for each net. The data file defaults to stress.txt in
# $SIGNOFF_DIR, where the bench's wrdata leaves it.
proc stress::main {arguments} {
    set data ""
    set words {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        if {$word eq "-data"} {
            incr index
            if {$index >= [llength $arguments]} {
                error "stress: -data needs a file"
            }
            set data [lindex $arguments $index]
        } else {
            lappend words $word
        }
    }
    if {[llength $words] < 3} {
        error "usage: tclsh benches/stress.tcl CDL CELL NET ... \[-data FILE\]"
    }
    set nets [string tolower [lrange $words 2 end]]
    if {$data eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "stress: no -data FILE and no SIGNOFF_DIR"
        }
        set data [file join $::env(SIGNOFF_DIR) stress.txt]
    }

    # Find the devices on the boosted nets
    set devices [touching [devices [lindex $words 0] [lindex $words 1]] $nets]
    if {[llength $devices] == 0} {
        error "stress: no device of [lindex $words 1] touches [join $nets {, }]"
    }

    # Read the waveforms and print the figures
    set columns [read_data $data]
    set lanes [lanes $columns]
    set lines {}
    foreach device $devices {
        lassign [device_figures $device $columns $lanes] stress junction
        lappend lines [format "%s_stress = %.4f" [dict get $device name] $stress]
        lappend lines [format "%s_junction = %.4f" [dict get $device name] $junction]
    }
    foreach net $nets {
        lappend lines [format "%s_over_vdd = %.4f" $net [over_vdd $net $columns $lanes]]
    }

    # Print nothing until every figure is known, so a failed read leaves no partial set
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
