# Timing of the routed bus at every corner

set results $::env(BLOCK_RESULTS)
set corners {typ slow fast}

# Read the libraries of each corner, kit and ivlane together
define_corners {*}$corners
foreach corner $corners {
    set variable "[string toupper $corner]_LIBS"
    if {![info exists ::env($variable)] || [llength $::env($variable)] == 0} {
        puts stderr "timing: no libraries in $variable"
        exit 1
    }
    foreach library $::env($variable) {
        read_liberty -corner $corner $library
    }
}

# Read the routed block and its parasitics
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
foreach corner $corners {
    read_spef -corner $corner $results/6_final.spef
}

# Report the worst slack of each corner and the path through iv_buf_24
foreach corner $corners {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    puts [format "timing: %s setup %.3f ns hold %.3f ns" $corner $setup $hold]
}
foreach corner $corners {
    puts "timing: path through driver_full at $corner"
    report_checks -corner $corner -path_delay max -through [get_pins driver_full/X] -format full -digits 3
}

# Find the path of lane 0 from launch_0 through its driver, its lane net and its receiver to
# capture_0, and fail when the netlist no longer holds it
proc lane_path {corner delay} {
    set through {}
    foreach pin {driver_0/A driver_0/X receiver_0/A receiver_0/X} {
        lappend through -through [get_pins $pin]
    }
    set paths [find_timing_paths -corner $corner -path_delay $delay -from [get_pins launch_0/CLK] \
        {*}$through -to [get_pins capture_0/D]]
    if {[llength $paths] == 0} {
        puts stderr "timing: no $delay path of lane 0 at $corner"
        exit 1
    }
    return [lindex $paths 0]
}

# Read the arrival at each pin of a path
proc arrivals {path} {
    set times {}
    foreach point [get_property $path points] {
        dict set times [get_full_name [get_property $point pin]] [get_property $point arrival]
    }
    foreach pin {launch_0/Q driver_0/A driver_0/X receiver_0/A receiver_0/X capture_0/D} {
        if {![dict exists $times $pin]} {
            puts stderr "timing: the path of lane 0 has no point at $pin"
            exit 1
        }
    }
    return $times
}

# Report lane 0 in full at every corner, then its stage delays on one line a check. The path
# is read before report_checks, which frees the paths that find_timing_paths returned.
set summary {}
foreach corner $corners {
    foreach delay {max min} {
        set path [lane_path $corner $delay]
        set times [arrivals $path]
        lappend summary [format "lane: %s %s launch_0 Q %.3f, driver_0 A to X %.3f,\
            lane\[0\] %.3f, receiver_0 A to X %.3f, capture_0 D %.3f, slack %.3f ns" \
            $corner $delay [dict get $times launch_0/Q] \
            [expr {[dict get $times driver_0/X] - [dict get $times driver_0/A]}] \
            [expr {[dict get $times receiver_0/A] - [dict get $times driver_0/X]}] \
            [expr {[dict get $times receiver_0/X] - [dict get $times receiver_0/A]}] \
            [dict get $times capture_0/D] [get_property $path slack]]

        puts "timing: lane 0 at $corner, path delay $delay"
        report_checks -corner $corner -path_delay $delay -from [get_pins launch_0/CLK] \
            -through [get_pins driver_0/A] -through [get_pins driver_0/X] \
            -through [get_pins receiver_0/A] -through [get_pins receiver_0/X] \
            -to [get_pins capture_0/D] -format full -digits 3 -fields {input_pins slew cap}
    }
}
puts [join $summary \n]

# Report the routed length and layers of each long net
report_wire_length -net {lane[0] lane[1] lane[2] lane[3] lane[4] lane[5] lane[6] lane[7] full_line} \
    -detailed_route -verbose
