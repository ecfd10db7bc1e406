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

# Report the worst slack of each corner and the ivlane arcs on the worst paths
foreach corner $corners {
    set setup [worst_slack -corner $corner -max]
    set hold [worst_slack -corner $corner -min]
    puts [format "timing: %s setup %.3f ns hold %.3f ns" $corner $setup $hold]
}
foreach corner $corners {
    foreach driver {driver_full driver_0} {
        puts "timing: path through $driver at $corner"
        report_checks -corner $corner -path_delay max -through [get_pins $driver/X] -format full -digits 3
    }
}

# Report the routed length and layers of each long net
report_wire_length -net {lane[0] lane[1] lane[2] lane[3] lane[4] lane[5] lane[6] lane[7] full_line} \
    -detailed_route -verbose
