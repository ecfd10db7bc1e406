# Bus floorplan

namespace eval bus_floorplan {
    variable rows {}
    variable site_width 0
}

# Find each row of the core by its height
proc bus_floorplan::read_rows {} {
    variable rows
    variable site_width
    set block [ord::get_db_block]
    set rows {}
    foreach row [$block getRows] {
        lappend rows [list [lindex [$row getOrigin] 1] $row]
    }
    set rows [lsort -integer -index 0 $rows]
    set site_width [[[lindex $rows 0 1] getSite] getWidth]
}

# Place one instance at a row and a site, in the row's own orientation
proc bus_floorplan::place {name row_index site_index} {
    variable rows
    variable site_width
    set row [lindex $rows $row_index 1]
    lassign [$row getOrigin] x y
    set inst [[ord::get_db_block] findInst $name]
    if {$inst eq "NULL"} {
        error "floorplan: no instance $name in the netlist"
    }
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {$x + $site_index * $site_width}] $y
    $inst setPlacementStatus FIRM
}

# Place each lane's flip-flop and driver at the left edge of the lowest rows, so that the lane
# net crosses the whole core to its port on the right edge
proc bus_floorplan::place_all {} {
    variable rows
    read_rows
    set row_count [llength $rows]
    if {$row_count < 20} {
        error "floorplan: the core has $row_count rows, and the lanes need at least 20"
    }
    set last_site [expr {[[lindex $rows 0 1] getSiteCount] - 28}]
    for {set lane 0} {$lane < 8} {incr lane} {
        place launch_$lane $lane 1
        place driver_$lane $lane 29
    }

    # Place the full-swing line between the lanes' rows
    set middle [expr {$row_count / 2}]
    place launch_full [expr {$middle - 1}] 1
    place driver_full [expr {$middle - 1}] 29
    place capture_full $middle $last_site
    puts "floorplan: lane drivers placed in rows 0 to 7, the full-swing line in rows\
        [expr {$middle - 1}] and $middle, [expr {$last_site - 29}] sites apart"
}

bus_floorplan::place_all
