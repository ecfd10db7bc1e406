# iv_buf_24 against sg13g2_buf_16

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char/spice.tcl]
source [file join $root char/measure.tcl]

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

# Read a width in metres from a SPICE value such as 1.22u
proc metres {text} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "can't read the value '$text'"
    }
    if {$suffix eq ""} {return $number}
    return [expr {$number * $scale([string tolower $suffix])}]
}

# Sum the output stage's NMOS and PMOS widths of a subcircuit
proc output_widths {path subckt} {
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file
    set first [lsearch -regexp -nocase $lines "^\\.subckt\\s+$subckt\\s"]
    if {$first < 0} {
        error "no subcircuit $subckt in $path"
    }
    set output [lindex [regexp -all -inline {\S+} [lindex $lines $first]] 2]
    set widths {nmos 0.0 pmos 0.0}
    foreach line [lrange $lines $first+1 end] {
        if {[string match -nocase .ends* $line]} break
        set words [regexp -all -inline {\S+} $line]
        lassign $words name drain gate source bulk model
        if {![string match -nocase x* $name] || ($drain ne $output && $source ne $output)} continue
        set kind [expr {[string match -nocase *pmos $model] ? "pmos" : "nmos"}]
        set width ""
        set multiplier 1
        foreach word [lrange $words 6 end] {
            regexp -nocase {^w=(\S+)$} $word -> width
            regexp -nocase {^m=(\S+)$} $word -> multiplier
        }
        dict set widths $kind [expr {[dict get $widths $kind] + [metres $width] * $multiplier}]
    }
    return $widths
}

# Read a macro's size from a LEF file
proc lef_size {path macro} {
    set file [open $path r]
    set text [read $file]
    close $file
    set start [string first "MACRO $macro\n" $text]
    set body [string range $text $start [string first "END $macro" $text $start]]
    if {$start < 0 || ![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $body -> width height]} {
        error "no SIZE for $macro in $path"
    }
    return [list $width $height]
}

# Shape the source for one period
proc pulse {period} {
    global vdd edge
    set high [expr {$period / 2 - $edge}]
    return [format "0 %g 0 %g %g %g %g" $vdd $edge $edge $high $period]
}

# Write the deck
proc deck_text {extracted stdcells} {
    global vdd step cells runs
    set half [expr {$vdd / 2}]
    set title "iv_buf_24 against sg13g2_buf_16 at tt, 1.2 V, 25 C"
    set lines [list [spice::header $title tt 25 $vdd] ""]
    lappend lines ".include $extracted" ".include $stdcells" ""
    lassign [lindex $runs 0] load period
    lappend lines "Vdrive vdrive 0 {vdd}" "Vin in 0 pulse([pulse $period])"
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
        lappend lines "alter @vin\[pulse\] = \[ [pulse $period] \]"
        foreach {tag cell} $cells {
            lappend lines "alter cload$tag = ${load}p"
        }
        lappend lines "tran [format %g $step] $end"
        foreach {tag cell} $cells {
            foreach direction {rise fall} start [list $rise_start $fall_start] {
                set crossing "$direction=1 td=$start"
                lappend lines "meas tran in_$direction$tag when v(a$tag)=$half $crossing"
                lappend lines "meas tran out_$direction$tag when v(x$tag)=$half $crossing"

                # Shift the crossings to the source edge, because echo keeps only six digits
                lappend lines "let in_$direction$tag = in_$direction$tag - $start"
                lappend lines "let out_$direction$tag = out_$direction$tag - $start"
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

            # Check X reached both rails, counting an overshoot past a rail as reaching it
            set top [expr {min([measure::number top [dict get $point top]], $vdd)}]
            set bottom [expr {max([measure::number bottom [dict get $point bottom]], 0.0)}]
            if {[catch {
                measure::settled "top of X" $top $vdd $vdd $swing_limit
                measure::settled "bottom of X" $bottom 0.0 $vdd $swing_limit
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
    set rows {}
    foreach run $runs {
        set load [lindex $run 0]
        lappend rows [list "rise delay, [format %g $load] pF (ps)" rise,$load %.1f]
        lappend rows [list "fall delay, [format %g $load] pF (ps)" fall,$load %.1f]
    }
    foreach run $runs {
        set load [lindex $run 0]
        lappend rows [list "energy per cycle, [format %g $load] pF (pJ)" energy,$load %.3f]
        lappend rows [list "internal energy per cycle, [format %g $load] pF (pJ)" \
            internal,$load %.3f]
    }
    lappend rows {"leakage, A low (nW)" leak,low %.2f}
    lappend rows {"leakage, A high (nW)" leak,high %.2f}
    lappend rows {"leakage, mean (nW)" leak,mean %.2f}

    set text "| figure | iv_buf_24 | sg13g2_buf_16 |\n|---|---:|---:|\n"
    foreach row $rows {
        lassign $row label key style
        append text "| $label |"
        foreach {tag cell} $cells {
            if {![dict exists $figures $cell $key]} {
                error "no figure $key for $cell"
            }
            set value [measure::number "$cell $key" [dict get $figures $cell $key]]
            append text " [format $style $value] |"
        }
        append text \n
    }
    return $text
}

# Fill a paragraph to 100 columns, keeping each number with its unit
proc paragraph {text} {
    regsub -all {([0-9]) (pF|MHz|um|ps|V|C)\y} $text "\\1\u00a0\\2" text
    set lines {}
    set line ""
    foreach word [regexp -all -inline {[^ \t\n]+} $text] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return "[string map [list \u00a0 " "] [join $lines \n]]\n"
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
    append text [paragraph "iv_buf_24 is a two-stage buffer (X = A) sized at 1.5 times the kit's\
        sg13g2_buf_16. Its output stage has $nmos(iv_buf_24) um of NMOS and $pmos(iv_buf_24) um of\
        PMOS, where sg13g2_buf_16 has $nmos(sg13g2_buf_16) um and $pmos(sg13g2_buf_16) um.\
        iv_buf_24 is $area(iv_buf_24), and sg13g2_buf_16 is $area(sg13g2_buf_16)."]

    append text "\n## Test bench\n\n"
    append text [paragraph "Both cells are simulated in one ngspice run at the typical corner\
        (mos_tt, 1.2 V, 25 C). A single ideal source, a square wave with 100 ps edges, drives each\
        cell through its own sg13g2_inv_4, so both cells see a real driver. Each cell has its own\
        supply, and its energy holds only its own current. The loads are simulated one after the\
        other, [join $rates " and "]. The rate must let X come within 1% of both rails in every\
        cycle, because a partial swing shortens the delay and lowers the energy. The script stops\
        if it does not, which at 500 MHz is the case for 4.8 pF."]
    append text \n
    append text [paragraph "A rise delay is taken from A rising through 50% of VDD to X rising\
        through 50%, and a fall delay likewise from the falling edges. Energy per cycle is VDD\
        times the cell's supply current, integrated over the 3rd and 4th cycles and halved. The\
        internal energy is that less CL x VDD^2. Leakage is VDD times the supply current at the DC\
        operating point with A held low or high."]

    append text "\n## Results\n\n[table_text $figures]\n"
    append text [paragraph "Note that iv_buf_24 is simulated from the netlist that sign-off\
        extracts (build/extracted/iv_buf_24.spice), which includes wiring capacitance.\
        sg13g2_buf_16 is simulated from the kit's schematic netlist, which has none, so its figures\
        leave out the load of its own wiring."]
    append text \n
    append text [paragraph "These figures were made by `tclsh study/iv_buf_24.tcl` $made.\
        You can run the same command from the project root once `make extract` has written the\
        extracted netlist. The deck and the ngspice log are left in build/study/iv_buf_24."]
    return $text
}

# Run the study and write the document
proc study {} {
    global root env
    cd $root

    # Locate the kit and the netlists
    if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}
    set kit $env(PDK_ROOT)/ihp-sg13g2
    set stdcells $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    set kit_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
    set extracted $root/build/extracted/iv_buf_24.spice
    set cell_lef $root/cells/iv_buf_24/iv_buf_24.lef
    set folder $root/build/study/iv_buf_24
    set document doc/study/iv_buf_24.md

    # Read the cells' output stages and sizes
    if {![file exists $extracted]} {
        error "build/extracted/iv_buf_24.spice is missing, run make extract first"
    }
    dict set design iv_buf_24 widths [output_widths $extracted iv_buf_24]
    dict set design sg13g2_buf_16 widths [output_widths $stdcells sg13g2_buf_16]
    dict set design iv_buf_24 size [lef_size $cell_lef iv_buf_24]
    dict set design sg13g2_buf_16 size [lef_size $kit_lef sg13g2_buf_16]

    # Run ngspice
    file mkdir $folder
    set file [open $folder/deck.sp w]
    puts $file [deck_text $extracted $stdcells]
    close $file
    puts "study: running ngspice in build/study/iv_buf_24 ..."
    set started [clock milliseconds]
    set log [spice::run $folder deck.sp]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "study: ngspice finished in %.1f s" $seconds]

    # Work out the figures
    set transient [spice::values $log study [transient_names]]
    set rest [spice::values $log rest {input supply}]
    set figures [figures $transient $rest]

    # Name the run
    set commit [exec git rev-parse --short HEAD]
    set date [exec date -u]
    if {[exec git status --porcelain -- . ":(exclude)$document"] eq ""} {
        set made "at commit $commit on $date"
    } else {
        set made "from an uncommitted tree (on commit $commit) on $date"
    }

    # Write the document
    file mkdir [file dirname $document]
    set file [open $document w]
    puts -nonewline $file [document_text $design $figures $made]
    close $file
    puts "study: wrote $document"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch study message]} {
        puts stderr "study: $message"
        exit 1
    }
}
