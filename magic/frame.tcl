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
