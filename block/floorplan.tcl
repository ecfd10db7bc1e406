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

# Place each lane's launching flip-flop and driver at the left edge of one of the lowest rows,
# and its receiver and capturing flip-flop at the right edge of a top row, so that every lane
# crosses the core diagonally over the same number of rows
proc bus_floorplan::place_all {} {
    variable rows
    variable site_width
    read_rows
    set row_count [llength $rows]
    if {$row_count < 20} {
        error "floorplan: the core has $row_count rows, and the lanes need at least 20"
    }
    set site_count [[lindex $rows 0 1] getSiteCount]
    set last_site [expr {$site_count - 28}]
    set receiver [[ord::get_db_block] findInst receiver_0]
    if {$receiver eq "NULL"} {
        error "floorplan: no instance receiver_0 in the netlist"
    }
    set receiver_sites [expr {[[$receiver getMaster] getWidth] / $site_width}]
    set receiver_site [expr {$site_count - 1 - $receiver_sites}]
    set capture_site [expr {$receiver_site - 28}]
    set top_row [expr {$row_count - 8}]
    for {set lane 0} {$lane < 8} {incr lane} {
        place launch_$lane $lane 1
        place driver_$lane $lane 29
        place capture_$lane [expr {$top_row + $lane}] $capture_site
        place receiver_$lane [expr {$top_row + $lane}] $receiver_site
    }
    puts "floorplan: lane drivers placed in rows 0 to 7, their receivers in rows $top_row to\
        [expr {$top_row + 7}] at site $receiver_site"

    # Place the full-swing line between the lanes' rows
    set middle [expr {$row_count / 2}]
    place launch_full [expr {$middle - 1}] 1
    place driver_full [expr {$middle - 1}] 29
    place capture_full $middle $last_site
    puts "floorplan: full-swing line placed in rows [expr {$middle - 1}] and $middle,\
        [expr {$last_site - 29}] sites apart"
}

bus_floorplan::place_all
