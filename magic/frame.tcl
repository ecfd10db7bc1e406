# Row frame for ivlane cells

# Read the kit's row template
source build/template.tcl

# Round to the 0.005 um grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint one layer over a box given in um
proc paint_box {layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# Place a port label on a box given in um
proc port_box {name index class use x0 y0 x1 y1 layer} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
    port make $index
    port use $use
    port class $class
}

# Paint one layer
proc m1 {x0 y0 x1 y1} {paint_box m1 $x0 $y0 $x1 $y1}
proc m2 {x0 y0 x1 y1} {paint_box m2 $x0 $y0 $x1 $y1}
proc poly {x0 y0 x1 y1} {paint_box poly $x0 $y0 $x1 $y1}

# Place a 0.16 um contact with its lower edge at y
proc cut {type x y} {
    paint_box $type [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$y + 0.16}]
}

# Place a Via1 centred on x y, its pads running along x (h) or y (v)
#
# Magic cuts a 0.19 um Via1 only inside a via area with a 0.005 um border, so
# the area is drawn 0.20 um square.
proc via {x y {run h}} {
    if {$run eq "h"} {
        lassign {0.145 0.105 0.145 0.10} m1x m1y m2x m2y
    } else {
        lassign {0.105 0.145 0.10 0.145} m1x m1y m2x m2y
    }
    m1 [expr {$x - $m1x}] [expr {$y - $m1y}] [expr {$x + $m1x}] [expr {$y + $m1y}]
    m2 [expr {$x - $m2x}] [expr {$y - $m2y}] [expr {$x + $m2x}] [expr {$y + $m2y}]
    paint_box via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Place a poly contact with its cut's lower edge at y
proc polycut {x y} {
    poly [expr {$x - 0.15}] [expr {$y - 0.07}] [expr {$x + 0.15}] [expr {$y + 0.23}]
    m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.16}]
    cut pc $x $y
}

# Draw a source or drain column: contacts at the lower edges given, metal from y0 to y1
proc column {type x cuts y0 y1 {half 0.08}} {
    m1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    foreach y $cuts {
        cut $type $x $y
    }
}

# Draw the gate finger right of the column at x
proc finger {x y0 y1} {
    poly [expr {$x + 0.19}] $y0 [expr {$x + 0.32}] $y1
}

# Draw a Metal2 line segment
proc line {span x0 x1} {
    lassign $span y0 y1
    m2 $x0 $y0 $x1 $y1
}

# Draw rails, taps, NWell band and boundary for a cell of so many sites
proc draw_frame {sites} {
    global template
    set width [expr {$sites * $template(site_width)}]
    set height $template(site_height)

    # Draw the supply rails
    paint_box m1 0 $template(rail_vss_y0) $width $template(rail_vss_y1)
    paint_box m1 0 $template(rail_vdd_y0) $width $template(rail_vdd_y1)

    # Draw the NWell band
    set overhang $template(nwell_overhang)
    paint_box nwell -$overhang $template(nwell_y0) [expr {$width + $overhang}] $template(nwell_y1)

    # Draw both taps with a contact under every site
    paint_box psd 0 $template(tap_vss_y0) $width $template(tap_vss_y1)
    paint_box nsd 0 $template(tap_vdd_y0) $width $template(tap_vdd_y1)
    set vss_mid [expr {($template(tap_vss_y0) + $template(tap_vss_y1)) / 2.0}]
    set vdd_mid [expr {($template(tap_vdd_y0) + $template(tap_vdd_y1)) / 2.0}]
    for {set site 0} {$site < $sites} {incr site} {
        set x [expr {$site * $template(site_width) + $template(site_width) / 2.0}]
        paint_box psc [expr {$x - 0.08}] [expr {$vss_mid - 0.08}] [expr {$x + 0.08}] [expr {$vss_mid + 0.08}]
        paint_box nsc [expr {$x - 0.08}] [expr {$vdd_mid - 0.08}] [expr {$x + 0.08}] [expr {$vdd_mid + 0.08}]
    }

    # Label the rails
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    port_box VDD 3 inout power 0 $template(rail_vdd_y0) $width $template(rail_vdd_y1) m1
    port_box VSS 4 inout ground 0 $template(rail_vss_y0) $width $template(rail_vss_y1) m1

    # Fix the abutment box
    box 0um 0um [grid $width]um [grid $height]um
    property FIXED_BBOX [box values]
    return $width
}

# Write the pSD bands of the frame into a saved .mag
#
# Magic 8.3.629 saves a MASKHINTS_PSD property with no values, although it
# reads one correctly, so the line is added to the file after the save. The
# bands are what abutment sees, so they cross both side edges at the kit's
# heights.
proc write_psd_hints {path width} {
    global template
    set overhang $template(psd_overhang)
    set file [open $path r]
    set text [read $file]
    close $file

    # Find the file's unit
    set scale 100.0
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set scale [expr {100.0 * $denominator / $numerator}]
    }

    # Build the hint rectangles in file units
    set values {}
    foreach {y0 y1} [list $template(psd_low_y0) $template(psd_low_y1) \
                          $template(psd_high_y0) $template(psd_high_y1)] {
        foreach value [list -$overhang $y0 [expr {$width + $overhang}] $y1] {
            lappend values [expr {round($value * $scale)}]
        }
    }

    # Add the property line
    regsub -all -line {^string MASKHINTS_PSD.*\n} $text {} text
    set count [regsub -line {^<< properties >>$} $text "<< properties >>\nstring MASKHINTS_PSD [join $values]" text]
    if {$count != 1} {
        error "frame: no properties section in $path"
    }
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Path that a generator writes, cells/CELL/CELL.mag or $env(LAYOUT_OUT)
proc generator_output {cell} {
    global env
    if {[info exists env(LAYOUT_OUT)]} {
        return $env(LAYOUT_OUT)
    }
    return cells/$cell/$cell.mag
}

# Save a generated layout with its pSD bands and a generator line
proc save_generated {cell output width} {
    global template
    box 0um 0um [grid $width]um $template(site_height)um
    save $output
    write_psd_hints $output $width
    set file [open $output r]
    set text [read $file]
    close $file
    set file [open $output w]
    puts -nonewline $file "# Generated by cells/$cell/gen.tcl. Edit the generator, not this file.\n$text"
    close $file
    puts "gen: wrote $output ([grid $width] x $template(site_height) um)"
}
