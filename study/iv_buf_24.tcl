# iv_buf_24 against sg13g2_buf_16

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char/spice.tcl]
source [file join $root char/measure.tcl]
source [file join $root char/report.tcl]

# Set the supply and stimulus
set vdd 1.2
set edge 100e-12
set step 5e-12
set cycles 2
set swing_limit 0.01

# Give each load in pF its own period. At 500 MHz a 4.8 pF load is still far from the rails
# when the next edge arrives, so its delay and energy would describe a partial swing. It is
# run at 100 MHz instead, and every run is checked for a full swing.
set runs {{1.0 2e-9} {4.8 10e-9}}

# Name the cells by a short tag used in node names
set cells {24 iv_buf_24 16 sg13g2_buf_16}

# Port order the deck wires for each extracted netlist
set ports {iv_buf_24 {X A VDD VSS} sg13g2_buf_16 {X A VDD VSS} sg13g2_inv_4 {Y A VDD VSS}}

# Write the deck
proc deck_text {netlists} {
    global vdd edge step cells runs
    set half [expr {$vdd / 2}]
    set title "iv_buf_24 against sg13g2_buf_16 at tt, 1.2 V, 25 C"
    set lines [list [spice::header $title tt 25 $vdd $netlists] ""]
    lassign [lindex $runs 0] load period
    lappend lines "Vdrive vdrive 0 {vdd}" "Vin in 0 pulse([spice::pulse 0 $vdd $edge $period])"
    foreach {tag cell} $cells {
        lappend lines "" "* $cell with its own supply"
        lappend lines "Xdrive$tag a$tag in vdrive 0 sg13g2_inv_4"
        lappend lines "Vdd$tag vdd$tag 0 {vdd}"
        lappend lines "Xdut$tag x$tag a$tag vdd$tag 0 $cell"
        lappend lines "Cload$tag x$tag 0 ${load}p"
    }
    lappend lines "" ".control"

    # Measure each load over the 3rd and 4th cycles. The driver inverts, so A falls after the
    # source's rising edge at the start of a cycle and rises half a period later. Both crossings
    # of a delay are taken from that source edge on, which keeps the previous output edge out.
    foreach run $runs {
        lassign $run load period
        set fall_start [format %g [expr {2 * $period}]]
        set rise_start [format %g [expr {2.5 * $period}]]
        set end [format %g [expr {4 * $period}]]
        lappend lines "alter @vin\[pulse\] = \[ [spice::pulse 0 $vdd $edge $period] \]"
        foreach {tag cell} $cells {
            lappend lines "alter cload$tag = ${load}p"
        }
        lappend lines "tran [format %g $step] $end"
        foreach {tag cell} $cells {
            foreach direction {rise fall} start [list $rise_start $fall_start] {
                lappend lines {*}[spice::crossing in_$direction$tag a$tag $half $direction $start]
                lappend lines {*}[spice::crossing out_$direction$tag x$tag $half $direction $start]
            }
            lappend lines "meas tran charge$tag integ i(vdd$tag) from=$fall_start to=$end"
            lappend lines "meas tran top$tag max v(x$tag) from=$fall_start to=$end"
            lappend lines "meas tran bottom$tag min v(x$tag) from=$fall_start to=$end"
            foreach name [transient_names] {
                lappend lines "echo \"study $cell $load $name \$&$name$tag\""
            }
        }
    }

    # Hold the source at each rail for leakage. The driver inverts, so A is high while the
    # source is low.
    foreach source [list 0 $vdd] level {high low} {
        lappend lines "alter vin dc = $source" "op"
        foreach {tag cell} $cells {
            lappend lines "let input$tag = v(a$tag)" "let supply$tag = i(vdd$tag)"
            lappend lines "echo \"rest $cell $level input \$&input$tag\""
            lappend lines "echo \"rest $cell $level supply \$&supply$tag\""
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# List the measures echoed for each load
proc transient_names {} {
    return {in_rise out_rise in_fall out_fall charge top bottom}
}

# Pick the measures of one cell at a load or level
proc point {values key} {
    if {![dict exists $values $key]} {
        error "no measures for $key"
    }
    return [dict get $values $key]
}

# Turn the measures into figures in ps, pJ and nW
proc figures {transient rest} {
    global vdd cells runs cycles swing_limit
    set figures {}
    foreach {tag cell} $cells {
        foreach run $runs {
            lassign $run load period
            set point [point $transient [list $cell $load]]
            if {[catch {
                measure::full_swing X [dict get $point top] [dict get $point bottom] 0.0 $vdd \
                    $swing_limit
            } message]} {
                error [format "%s for %s at %g pF and %g MHz, lengthen the period" \
                    $message $cell $load [expr {1e-6 / $period}]]
            }

            foreach direction {rise fall} {
                set delay [measure::delay [dict get $point in_$direction] \
                    [dict get $point out_$direction]]
                if {$delay <= 0} {
                    error [format "%s has a %s delay of %.4g ps at %g pF" \
                        $cell $direction [expr {$delay * 1e12}] $load]
                }
                dict set figures $cell $direction,$load [expr {$delay * 1e12}]
            }

            set energy [expr {[measure::supply_energy [dict get $point charge] $vdd] / $cycles}]
            set share [measure::load_share [expr {$load * 1e-12}] $vdd $vdd rise]
            dict set figures $cell energy,$load [expr {$energy * 1e12}]
            dict set figures $cell internal,$load [expr {($energy - $share) * 1e12}]
        }

        set powers {}
        foreach level {low high} target [list 0.0 $vdd] {
            set point [point $rest [list $cell $level]]
            measure::settled "A of $cell at the $level leakage point" [dict get $point input] \
                $target $vdd $swing_limit
            set power [expr {[measure::leakage [dict get $point supply] $vdd] * 1e9}]
            dict set figures $cell leak,$level $power
            lappend powers $power
        }
        dict set figures $cell leak,mean [measure::mean $powers]
    }
    return $figures
}

# Write the results table
proc table_text {figures} {
    global cells runs
    set layout {}
    foreach run $runs {
        set load [lindex $run 0]
        lappend layout [list "rise delay, [format %g $load] pF (ps)" rise,$load %.1f]
        lappend layout [list "fall delay, [format %g $load] pF (ps)" fall,$load %.1f]
    }
    foreach run $runs {
        set load [lindex $run 0]
        lappend layout [list "energy per cycle, [format %g $load] pF (pJ)" energy,$load %.3f]
        lappend layout [list "internal energy per cycle, [format %g $load] pF (pJ)" \
            internal,$load %.3f]
    }
    lappend layout {"leakage, A low (nW)" leak,low %.2f}
    lappend layout {"leakage, A high (nW)" leak,high %.2f}
    lappend layout {"leakage, mean (nW)" leak,mean %.2f}

    return [report::figure_table $figures [lmap {tag cell} $cells {set cell}] $layout]
}

# Write the document
proc document_text {design figures made} {
    global runs
    foreach cell {iv_buf_24 sg13g2_buf_16} {
        lassign [dict get $design $cell size] width height
        set area($cell) "[format %g $width] um by [format %g $height] um\
            ([format %.2f [expr {$width * $height}]] um2)"
        set nmos($cell) [format %.2f [expr {[dict get $design $cell widths nmos] * 1e6}]]
        set pmos($cell) [format %.2f [expr {[dict get $design $cell widths pmos] * 1e6}]]
    }
    set rates {}
    foreach run $runs {
        lassign $run load period
        lappend rates [format "%g pF at %g MHz" $load [expr {1e-6 / $period}]]
    }

    set text "# iv_buf_24 beside sg13g2_buf_16\n\n"
    append text [report::paragraph "iv_buf_24 is a two-stage buffer (X = A) sized at 1.5 times\
        the kit's sg13g2_buf_16. Its output stage has $nmos(iv_buf_24) um of NMOS and\
        $pmos(iv_buf_24) um of PMOS, where sg13g2_buf_16 has $nmos(sg13g2_buf_16) um and\
        $pmos(sg13g2_buf_16) um. iv_buf_24 is $area(iv_buf_24), and sg13g2_buf_16 is\
        $area(sg13g2_buf_16)."]
    append text \n
    append text [report::paragraph "The widths are read from the schematics (the cell's CDL\
        netlist and the kit's SPICE netlist of sg13g2_stdcell), because the width of the output\
        stage is a property of the design. An rc-extracted netlist splits X into sub-nodes, so\
        its transistors can't be picked by the net they drive."]

    append text "\n## Test bench\n\n"
    append text [report::paragraph "Both cells are simulated in one ngspice run at the typical\
        corner (mos_tt, 1.2 V, 25 C). Every cell in the deck is the netlist that sign-off\
        extracts with rc parasitics from its layout, so each figure includes the resistance and\
        capacitance of the cell's own wiring. A single ideal source, a square wave with 100 ps\
        edges, drives each cell through its own sg13g2_inv_4, which is extracted from the kit's\
        layout as well. Each cell has its own supply, and its energy holds only its own current.\
        The loads are simulated one after the other, [join $rates " and "]. The rate must let X\
        come within 1% of both rails in every cycle, because a partial swing shortens the delay\
        and lowers the energy. The script stops if it does not, which at 500 MHz is the case for\
        4.8 pF."]
    append text \n
    append text [report::paragraph "A rise delay is taken from A rising through 50% of VDD to X\
        rising through 50%, and a fall delay likewise from the falling edges. Energy per cycle is\
        VDD times the cell's supply current, integrated over the 3rd and 4th cycles and halved.\
        The internal energy is that less CL x VDD^2. Leakage is VDD times the supply current at\
        the DC operating point with A held low or high."]

    append text "\n## Results\n\n[table_text $figures]\n"
    append text [report::paragraph "These figures were made by `tclsh study/iv_buf_24.tcl`\
        $made. You can repeat them with `make study`, which first extracts the three netlists\
        (iv_buf_24 with `make extract`, the kit cells with `signoff extract signoff/kit.toml\
        sg13g2_buf_16 sg13g2_inv_4`) and then runs the same command from the project root. The\
        deck and the ngspice log are left in build/study/iv_buf_24."]
    return $text
}

# Find the extracted netlists and check they wire as the deck does
proc extracted_netlists {folder} {
    global ports
    set netlists {}
    dict for {cell order} $ports {
        set path [file join $folder $cell.spice]
        if {![file exists $path]} {
            error "$path is missing, run make study"
        }
        set found [spice::ports $path $cell]
        if {$found ne $order} {
            error "$cell in $path has the ports $found, not $order"
        }
        lappend netlists $path
    }
    return $netlists
}

# Run the study and write the document
proc study {} {
    global root env
    cd $root

    # Locate the kit and the views
    if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}
    set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
    set schematics [list iv_buf_24 cells/iv_buf_24/iv_buf_24.cdl \
        sg13g2_buf_16 $kit/spice/sg13g2_stdcell.spice]
    set lefs [list iv_buf_24 cells/iv_buf_24/iv_buf_24.lef \
        sg13g2_buf_16 $kit/lef/sg13g2_stdcell.lef]
    set folder $root/build/study/iv_buf_24
    set document doc/study/iv_buf_24.md

    # Read the output stages from the schematics and the sizes from the LEF
    set netlists [extracted_netlists $root/build/extracted]
    foreach cell {iv_buf_24 sg13g2_buf_16} {
        dict set design $cell widths [spice::net_widths [dict get $schematics $cell] $cell X]
        dict set design $cell size [report::lef_size [dict get $lefs $cell] $cell]
    }

    # Run ngspice
    report::write $folder/deck.sp "[deck_text $netlists]\n"
    puts "study: running ngspice in build/study/iv_buf_24 ..."
    set started [clock milliseconds]
    set log [spice::run $folder deck.sp]
    puts [format "study: ngspice finished in %.1f s" \
        [expr {([clock milliseconds] - $started) / 1000.0}]]

    # Work out the figures
    set transient [spice::values $log study [transient_names]]
    set rest [spice::values $log rest {input supply}]
    set figures [figures $transient $rest]

    # Write the document
    report::write $document [document_text $design $figures [report::run_name $root $document]]
    puts "study: wrote $document"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch study message]} {
        puts stderr "study: $message"
        exit 1
    }
}
