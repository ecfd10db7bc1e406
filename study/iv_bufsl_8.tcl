# iv_bufsl_8 header study

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char/spice.tcl]
source [file join $root char/measure.tcl]
source [file join $root char/report.tcl]
source [file join $root char/config.tcl]

# Set the header widths in um, the loads in pF and the stimulus
set widths {10 20 40 60 80 100 120 140 160 180 200 300 400}
set loads {0.1 0.3 1.0}
set edge 100e-12
set step 5e-12
set swing_limit 0.01

# Give each load a period long enough for the narrowest header at ss to bring X within the
# swing limit of each rail. The measured cycle is the second, so the first settles any
# start-up transient.
set periods {0.1 10e-9 0.3 20e-9 1.0 60e-9}

# Choose the least width whose delays at the largest load stay within this share of the same
# cell with an ideal header, at every corner and on both edges. A width must also keep its mean
# standby leakage over both states of A within the leakage share of that of sg13g2_buf_8, and
# where no such width meets the delay share, the widest of them is taken. The leakage share
# keeps a tenth below the S10 bound, because the junction current that dominates at ss grows
# with the drawn diffusions, which the schematic only estimates.
set choice_load 1.0
set choice_share 1.25
set leak_limit 0.9

# Set the header device and the row rules that bound it
set header_device MH0
set header_model sg13_hv_pmos
set rules {
    Gat.a4 0.40 NW.c1 0.62 TGO.a 0.27 TGO.b 0.27 TGO.c 0.34 TGO.e 0.86
    Cnt.a 0.16 Cnt.c 0.07 Cnt.f 0.11
}

# Set the thin-oxide part from sg13g2_buf_8, 6.24 um wide with 11 PMOS fingers, scaled to the
# PMOS fingers of iv_bufsl_8. The NMOS fingers fit below the header strip in the PWell.
set kit_width 6.24
set kit_pmos_fingers 11

# Name each lane by a tag used in node names
set cell iv_bufsl_8
set reference sg13g2_buf_8
set driver sg13g2_inv_4
set ports {
    sg13g2_buf_8 {X A VDD VSS}
    sg13g2_inv_4 {Y A VDD VSS}
}

# List the lanes as tag, netlist name and label
proc lanes {} {
    global widths cell reference
    set lanes {}
    foreach width $widths {
        lappend lanes w$width ${cell}_w$width "$width um"
    }
    lappend lanes ideal ${cell}_ideal "ideal header" buf $reference $reference
    return $lanes
}

# Say whether a lane has a SLEEP pin
proc gated {tag} {
    return [expr {$tag ne "buf"}]
}

# Find the header card in a subcircuit, which must be the only one of its name and of the
# thick-oxide model
proc header_index {cards} {
    global header_device header_model
    set found {}
    for {set index 1} {$index < [llength $cards]} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $cards $index]]
        if {[string equal -nocase [lindex $words 0] $header_device]} {
            lappend found $index
        }
    }
    if {[llength $found] != 1} {
        error "the schematic has [llength $found] devices named $header_device, not one"
    }
    set index [lindex $found 0]
    set words [regexp -all -inline {\S+} [lindex $cards $index]]
    if {[lsearch -exact -nocase $words $header_model] < 0} {
        error "the header $header_device is no $header_model: [lindex $cards $index]"
    }
    return $index
}

# Count the header fingers for a width, each at most the finger width that the row allows
proc header_fingers {width finger} {
    measure::number width $width
    measure::number finger $finger
    if {$width <= 0 || $finger <= 0} {
        error "the header width $width um and finger $finger um must be positive"
    }
    return [expr {int(ceil($width / $finger - 1e-9))}]
}

# Write one variant of the schematic for ngspice, with the header resized or shorted
#
# A width of "ideal" replaces the header by a zero-volt source between its drain and source.
proc variant_netlist {cdl path name width finger} {
    global cell
    set cards [spice::subcircuit $cdl $cell]
    set index [header_index $cards]
    set words [regexp -all -inline {\S+} [lindex $cards $index]]
    lassign $words device drain gate source
    if {$width eq "ideal"} {
        set card "Vheader $drain $source 0"
    } else {
        set fingers [header_fingers $width $finger]
        set card X$device
        foreach word [lrange $words 1 end] {
            if {[regexp -nocase {^w=} $word]} {
                set word [format "w=%.2fu" $width]
            } elseif {[regexp -nocase {^ng=} $word]} {
                set word ng=$fingers
            }
            append card " $word"
        }
    }
    set header [lindex $cards 0]
    regsub -nocase {^(\.subckt\s+)\S+} $header "\\1$name" header
    set lines [list "* $cell schematic, header [expr {$width eq "ideal" ? "ideal" : "$width um"}]" \
        $header]
    for {set other 1} {$other < [llength $cards]} {incr other} {
        if {$other == $index} {
            lappend lines $card
        } elseif {[string match -nocase m* [lindex $cards $other]]} {
            lappend lines X[lindex $cards $other]
        } else {
            lappend lines [lindex $cards $other]
        }
    }
    lappend lines ".ends $name"
    report::write $path "[join $lines \n]\n"
    return $path
}

# Find the header width in the schematic
proc schematic_width {cdl} {
    global cell
    set cards [spice::subcircuit $cdl $cell]
    set words [regexp -all -inline {\S+} [lindex $cards [header_index $cards]]]
    set found [lsearch -inline -nocase -regexp $words {^w=}]
    if {$found eq ""} {
        error "the header in $cdl has no width"
    }
    return [expr {[spice::value [string range $found 2 end]] * 1e6}]
}

# Write the deck of one corner
proc deck_text {process temp vdd netlists} {
    global edge step loads periods driver
    set title "iv_bufsl_8 header widths beside sg13g2_buf_8 at $process, $temp C, $vdd V"
    set lines [list [spice::header $title $process $temp $vdd $netlists]]
    set first [dict get $periods [lindex $loads 0]]
    lappend lines "" "Vin in 0 pulse([spice::pulse 0 $vdd $edge $first])" "Vdrive drive 0 $vdd"
    foreach {tag name label} [lanes] {
        lappend lines "" "* $label"
        lappend lines "Xdrive$tag a$tag in drive 0 $driver" "Vdd$tag vdd$tag 0 $vdd"
        if {[gated $tag]} {
            lappend lines "Vsleep$tag sleep$tag 0 0"
            lappend lines "Xdut$tag x$tag a$tag sleep$tag vdd$tag 0 $name"
        } else {
            lappend lines "Xdut$tag x$tag a$tag vdd$tag 0 $name"
        }
        lappend lines "Cload$tag x$tag 0 [lindex $loads 0]p"
    }
    lappend lines "" ".control"

    # Time both edges of the second cycle at each load with SLEEP = 0. The driver inverts, so
    # A falls after the source rises at the start of the cycle and rises half a period later.
    set half [format %g [expr {$vdd / 2.0}]]
    foreach load $loads {
        set period [dict get $periods $load]
        set fall_start [format %g $period]
        set rise_start [format %g [expr {1.5 * $period}]]
        set end [format %g [expr {2 * $period}]]
        lappend lines "alter @vin\[pulse\] = \[ [spice::pulse 0 $vdd $edge $period] \]"
        foreach {tag name label} [lanes] {
            lappend lines "alter cload$tag = ${load}p"
        }
        lappend lines "tran [format %g $step] $end"
        foreach {tag name label} [lanes] {
            foreach direction {fall rise} start [list $fall_start $rise_start] {
                lappend lines {*}[spice::crossing in_$direction$tag a$tag $half $direction $start]
                lappend lines {*}[spice::crossing out_$direction$tag x$tag $half $direction $start]
            }
            lappend lines "meas tran top$tag max v(x$tag) from=$fall_start to=$end"
            lappend lines "meas tran bottom$tag min v(x$tag) from=$fall_start to=$end"
            foreach measure [delay_names] {
                lappend lines "echo \"delay $load $tag $measure \$&$measure$tag\""
            }
        }
    }

    # Hold SLEEP high and the source at each rail. The driver inverts, so A is high while the
    # source is low.
    foreach {tag name label} [lanes] {
        if {[gated $tag]} {
            lappend lines "alter vsleep$tag dc = $vdd"
        }
    }
    foreach source [list 0 $vdd] state {high low} {
        lappend lines "alter vin dc = $source" "op"
        foreach {tag name label} [lanes] {
            lappend lines "let input$tag = v(a$tag)" "let supply$tag = i(vdd$tag)" \
                "let output$tag = v(x$tag)"
            foreach measure [leak_names] {
                lappend lines "echo \"leak $state $tag $measure \$&$measure$tag\""
            }
        }
    }

    # Toggle A with SLEEP still high, at the lightest load, and take the highest X
    set period [dict get $periods [lindex $loads 0]]
    lappend lines "alter @vin\[pulse\] = \[ [spice::pulse 0 $vdd $edge $period] \]"
    foreach {tag name label} [lanes] {
        lappend lines "alter cload$tag = [lindex $loads 0]p"
    }
    lappend lines "tran [format %g $step] [format %g [expr {2 * $period}]]"
    foreach {tag name label} [lanes] {
        if {![gated $tag]} continue
        lappend lines "meas tran parked$tag max v(x$tag)" \
            "meas tran low$tag min v(a$tag)" "meas tran high$tag max v(a$tag)"
        foreach measure [park_names] {
            lappend lines "echo \"park $tag $measure \$&$measure$tag\""
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# List the measures echoed for each lane
proc delay_names {} {
    return {in_fall out_fall in_rise out_rise top bottom}
}

proc leak_names {} {
    return {input supply output}
}

proc park_names {} {
    return {parked low high}
}

# Read the log of one corner
interp alias {} corner_log {} spice::read_log

# Pick the measures of one lane at a load, state or none
proc point {values key} {
    if {![dict exists $values $key]} {
        error "no measures for $key"
    }
    return [dict get $values $key]
}

# Turn the log of one corner into delays in ps, leakage in nW and the parked level of X
proc corner_figures {log vdd} {
    global loads swing_limit
    set delays [spice::values $log delay [delay_names]]
    set leaks [spice::values $log leak [leak_names]]
    set parks [spice::values $log park [park_names]]
    set figures {}
    foreach {tag name label} [lanes] {
        foreach load $loads {
            set point [point $delays [list $load $tag]]
            if {[catch {
                measure::full_swing X [dict get $point top] [dict get $point bottom] 0.0 $vdd \
                    $swing_limit
            } message]} {
                error [format "%s (%s at %g pF), lengthen its period" $message $label $load]
            }
            foreach direction {rise fall} {
                set delay [measure::delay [dict get $point in_$direction] \
                    [dict get $point out_$direction]]
                if {$delay <= 0} {
                    error [format "%s has a %s delay of %.4g ps at %g pF" \
                        $label $direction [expr {$delay * 1e12}] $load]
                }
                dict set figures $tag $direction,$load [expr {$delay * 1e12}]
            }
        }

        # Check that A sits at its rail and that X is parked in both states
        foreach state {low high} target [list 0.0 $vdd] {
            set point [point $leaks [list $state $tag]]
            measure::settled "A of $label in standby, $state" [dict get $point input] \
                $target $vdd $swing_limit
            if {[gated $tag]} {
                measure::settled "X of $label in standby, A $state" [dict get $point output] \
                    0.0 $vdd $swing_limit
            }
            dict set figures $tag leak,$state \
                [expr {[measure::leakage [dict get $point supply] $vdd] * 1e9}]
        }
        dict set figures $tag leak,mean [measure::mean [list [dict get $figures $tag leak,low] \
            [dict get $figures $tag leak,high]]]

        if {[gated $tag]} {
            set point [point $parks $tag]
            measure::full_swing "A of $label while parked" [dict get $point high] \
                [dict get $point low] 0.0 $vdd $swing_limit
            dict set figures $tag park [expr {[dict get $point parked] / $vdd}]
        }
    }
    return $figures
}

# Pick the header width from its delays and leakage ratios
#
# The delays are a dict by width and then by corner and edge, and the ideal delays a dict by
# corner and edge. The ratios are a dict by width and then by corner. A width whose ratio
# exceeds the leakage limit at any corner is never taken. Of the others, the least width whose
# every delay is at most the share times the ideal delay at the same corner and edge is taken,
# with the reason "delay". Where none meets the share, the widest is taken, with the reason
# "leakage". The result is the width and the reason, or empty where no width meets the limit.
proc choose_width {delays ideal share ratios limit} {
    measure::number share $share
    measure::number limit $limit
    if {$share < 1.0} {
        error "a delay share of $share is below that of the ideal header"
    }
    set least ""
    set widest ""
    dict for {width edges} $delays {
        measure::number width $width
        if {[dict size $edges] == 0} {
            error "the header of $width um has no delays"
        }
        if {![dict exists $ratios $width] || [dict size [dict get $ratios $width]] == 0} {
            error "the header of $width um has no leakage ratio"
        }
        set leaks 0
        dict for {corner ratio} [dict get $ratios $width] {
            if {[measure::number "leakage ratio of $width um at $corner" $ratio] > $limit} {
                set leaks 1
            }
        }
        set meets 1
        dict for {key delay} $edges {
            if {![dict exists $ideal $key]} {
                error "the ideal header has no delay for $key"
            }
            set bound [expr {$share * [measure::number "ideal $key" [dict get $ideal $key]]}]
            if {[measure::number "$key of $width um" $delay] > $bound} {
                set meets 0
            }
        }
        if {$leaks} continue
        if {$widest eq "" || $width > $widest} {
            set widest $width
        }
        if {$meets && ($least eq "" || $width < $least)} {
            set least $width
        }
    }
    if {$least ne ""} {
        return [list $least delay]
    }
    if {$widest ne ""} {
        return [list $widest leakage]
    }
    return {}
}

# Gather the mean leakage ratios to sg13g2_buf_8 by width and corner
proc choice_ratios {corner_figures} {
    global widths
    set ratios {}
    dict for {process figures} $corner_figures {
        foreach width $widths {
            dict set ratios $width $process [leak_ratio $figures w$width mean]
        }
    }
    return $ratios
}

# Gather the delays at one load by width and by corner and edge, and those of the ideal header
proc choice_delays {corner_figures load} {
    global widths
    set delays {}
    set ideal {}
    dict for {process figures} $corner_figures {
        foreach direction {rise fall} {
            set key "$process $direction"
            foreach width $widths {
                dict set delays $width $key [dict get $figures w$width $direction,$load]
            }
            dict set ideal $key [dict get $figures ideal $direction,$load]
        }
    }
    return [list $delays $ideal]
}

# Estimate the length of row that a header strip takes, in um
#
# The fingers share their diffusions, each with one contact. ThickGateOx extends past the end
# diffusions, keeps clear of the thin-oxide PMOS beside it and keeps half of its own spacing
# from the cell edge, so two abutted cells keep the whole spacing between them.
proc header_strip {fingers rules} {
    set contacted [expr {[dict get $rules Cnt.a] + 2 * [dict get $rules Cnt.f]}]
    set end [expr {[dict get $rules Cnt.f] + [dict get $rules Cnt.a] + [dict get $rules Cnt.c]}]
    set pitch [expr {[dict get $rules Gat.a4] + $contacted}]
    set activ [expr {$fingers * [dict get $rules Gat.a4] + ($fingers - 1) * $contacted
        + 2 * $end}]
    set oxide [expr {$activ + 2 * [dict get $rules TGO.a]}]
    set strip [expr {$oxide + [dict get $rules TGO.b] + [dict get $rules TGO.e] / 2.0}]
    return [dict create pitch $pitch activ $activ oxide $oxide strip $strip]
}

# Read the row from the template that tech/template.py writes
proc row_template {path} {
    if {![file exists $path]} {
        error "no template $path, run make build/template.tcl"
    }
    set names {site_height site_width nwell_y0 tap_vdd_y0}
    set reader [interp create -safe]
    set status [catch {
        $reader invokehidden source $path
        lmap name $names {$reader eval [list set template($name)]}
    } values]
    interp delete $reader
    if {$status} {
        error "can't read the row from $path: $values"
    }
    foreach name $names value $values {
        measure::number "$name of $path" $value
    }
    return [dict create {*}[concat {*}[lmap key {height site nwell_bottom tap_bottom} \
        value $values {list $key $value}]]]
}

# Height of the tallest header finger that the row allows, in um
#
# The finger sits inside NW.c1 from the bottom of the NWell, and its ThickGateOx must enclose
# the gate by TGO.c and keep TGO.b from the tap under the VDD rail.
proc header_finger {rules row} {
    set bottom [expr {[dict get $row nwell_bottom] + [dict get $rules NW.c1]}]
    set top [expr {[dict get $row tap_bottom] - [dict get $rules TGO.b] - [dict get $rules TGO.c]}]
    set finger [expr {round(($top - $bottom) * 1000) / 1000.0}]
    if {$finger <= 0} {
        error "the row leaves no height for a header finger"
    }
    return $finger
}

# Estimate the cell for a header width
#
# The other thick-oxide PMOS fingers share the header's ThickGateOx region and its VDD
# diffusion, so each adds one pitch to the strip.
proc cell_estimate {width thin_fingers thick_fingers} {
    global rules row kit_width kit_pmos_fingers
    set finger [header_finger $rules $row]
    set fingers [header_fingers $width $finger]
    set strip [header_strip [expr {$fingers + $thick_fingers}] $rules]
    set thin [expr {$kit_width * $thin_fingers / double($kit_pmos_fingers)}]
    set site [dict get $row site]
    set length [expr {ceil(([dict get $strip strip] + $thin) / $site - 1e-9) * $site}]
    return [dict merge $strip [dict create finger $finger fingers $fingers \
        thick $thick_fingers thin $thin length $length \
        area [expr {$length * [dict get $row height]}]]]
}

# Count the PMOS fingers of one model in the schematic, leaving out the header
proc pmos_fingers {cdl model} {
    global cell header_device
    set count 0
    foreach card [lrange [spice::subcircuit $cdl $cell] 1 end] {
        set words [regexp -all -inline {\S+} $card]
        if {[lsearch -exact -nocase $words $model] < 0} continue
        if {[string equal -nocase [lindex $words 0] $header_device]} continue
        set fingers [lsearch -inline -nocase -regexp $words {^ng=}]
        if {$fingers eq "" || ![string is integer -strict [string range $fingers 3 end]]} {
            error "[lindex $words 0] of $cell has no finger count"
        }
        incr count [string range $fingers 3 end]
    }
    return $count
}

# Write the delay table of one corner
proc delay_table {figures process} {
    global loads
    set columns {{header left}}
    foreach load $loads {
        lappend columns [list "rise, [format %g $load] pF (ps)" right] \
            [list "fall, [format %g $load] pF (ps)" right]
    }
    set rows {}
    foreach {tag name label} [lanes] {
        set row [list $label]
        foreach load $loads {
            foreach direction {rise fall} {
                lappend row [format %.1f [dict get $figures $process $tag $direction,$load]]
            }
        }
        lappend rows $row
    }
    return [report::table $columns $rows]
}

# Write the leakage table of one corner, with the ratios to sg13g2_buf_8
proc leak_table {figures process} {
    set columns {{header left} {"A low (nW)" right} {"A high (nW)" right} {"mean (nW)" right}
        {"mean ratio" right} {"worse state ratio" right}}
    set rows {}
    foreach {tag name label} [lanes] {
        set values [dict get $figures $process]
        set row [list $label]
        foreach state {low high mean} {
            lappend row [format %.3f [dict get $values $tag leak,$state]]
        }
        lappend row [format %.3f [leak_ratio $values $tag mean]] \
            [format %.3f [leak_ratio $values $tag {low high}]]
        lappend rows $row
    }
    return [report::table $columns $rows]
}

# Ratio of standby leakage to that of sg13g2_buf_8, the greatest over the given states
proc leak_ratio {figures tag states} {
    return [measure::greatest [lmap state $states {
        expr {[dict get $figures $tag leak,$state] / [dict get $figures buf leak,$state]}
    }]]
}

# Highest parked X over every width, in percent of VDD
proc parked_share {figures} {
    return [expr {100 * [measure::greatest [lmap {tag name label} [lanes] {
        expr {[gated $tag] ? [dict get $figures $tag park] : 0}
    }]]}]
}

# Write the document
proc document_text {corner_figures processes choice estimate made seconds} {
    global root widths choice_load choice_share leak_limit rules row
    set text "# iv_bufsl_8 header\n\n"
    append text [report::paragraph "iv_bufsl_8 gives X = A while SLEEP is low and holds X low\
        while SLEEP is high. Its output stage is that of sg13g2_buf_8 (5.92 um NMOS, 8.96 um\
        PMOS), and the sources of its PMOS sit on a virtual supply that an sg13_hv_pmos\
        header feeds from VDD. A NAND of A and the inverted SLEEP drives the output stage\
        from the same virtual supply. Two small inverters on VDD drive the header gate and the\
        parking NMOS from SLEEP, so the header is fully on while awake and off with VGS = 0 in\
        standby. The PMOS of the first inverter, which is off in standby, is an sg13_hv_pmos as\
        well. The thick-oxide header leaks far less than a thin-oxide device of its width,\
        but it also conducts far less, so it must be wide, and this study sets its width."]

    append text "\n## Test bench\n\n"
    append text [report::paragraph "Each corner is one ngspice run with its own models, supply\
        and temperature. The run holds iv_bufsl_8 at every header width, iv_bufsl_8 with the\
        header replaced by a short (the ideal header), and the extracted sg13g2_buf_8, each with\
        its own supply. iv_bufsl_8 is simulated from its schematic, because only the schematic\
        can take every header width. A square wave with 100 ps edges drives every cell through its own extracted\
        sg13g2_inv_4. The header is at its least length, and its finger count follows from\
        the finger height that the row allows."]
    append text \n
    append text [report::paragraph "A delay runs from A crossing half of VDD to X crossing half\
        of VDD on the same edge, with SLEEP low. Each load is simulated with a period long\
        enough for X to come within 1% of both rails. Standby leakage is VDD times the supply\
        current at the DC operating point with SLEEP high and A held low or high. The same run\
        then toggles A with SLEEP high to check that X stays parked."]

    foreach process $processes {
        append text "\n## Delay at $process\n\n"
        append text [delay_table $corner_figures $process]
    }

    foreach process $processes {
        append text "\n## Standby leakage at $process\n\n"
        append text [leak_table $corner_figures $process]
    }
    append text \n
    set parks [lmap process $processes {
        format "%.2f%% of VDD at %s" [parked_share [dict get $corner_figures $process]] \
            $process
    }]
    append text [report::paragraph "Each ratio divides by sg13g2_buf_8 in the same run, the mean\
        ratio by its mean over both states of A and the worse state ratio state by state. The\
        ideal header row is the cell without a header, so the difference to each width is what\
        the header saves. With SLEEP high and A toggling, the highest X over every width is\
        [join $parks { and }]."]

    append text "\n## Choice\n\n"
    set share [format %.0f%% [expr {100 * ($choice_share - 1)}]]
    set bound [format %.0f%% [expr {100 * $leak_limit}]]
    if {[llength $choice] == 0} {
        append text [report::paragraph "No width keeps the mean standby leakage within $bound of\
            that of sg13g2_buf_8 at every corner, so no header is chosen."]
    } else {
        lassign $choice chosen reason
        if {$reason eq "delay"} {
            append text [report::paragraph [format "The header is %g um wide, the least width of\
                the list whose rise and fall delays at %g pF stay within %s of those of the\
                ideal header at both corners, and whose mean standby leakage stays within %s of\
                that of sg13g2_buf_8." $chosen $choice_load $share $bound]]
        } else {
            append text [report::paragraph [format "The header is %g um wide. No width that keeps\
                the mean standby leakage within %s of that of sg13g2_buf_8 at both corners keeps\
                the delays at %g pF within %s of the ideal header, so the widest such width is\
                taken, which has the least delay. A wider header conducts more, but at ss it\
                also leaks more. The bound keeps a tenth below S10, because the junction current\
                that dominates at ss grows with the drawn diffusions, which the schematic only\
                estimates." $chosen $bound $choice_load $share]]
        }
        set delays [lmap process $processes {
            set figures [dict get $corner_figures $process]
            format "%.2f at %s" [expr {[dict get $figures w$chosen rise,$choice_load] \
                / [dict get $figures ideal rise,$choice_load]}] $process
        }]
        set ratios [lmap process $processes {
            set figures [dict get $corner_figures $process]
            format "%.3f (mean) and %.3f (worse state) at %s" \
                [leak_ratio $figures w$chosen mean] [leak_ratio $figures w$chosen {low high}] \
                $process
        }]
        append text \n
        append text [report::paragraph [format "At %g um the rise delay at %g pF is %s times that\
            of the ideal header, and the leakage ratio to sg13g2_buf_8 is %s." $chosen \
            $choice_load [join $delays { and }] [join $ratios { and }]]]
    }

    if {[llength $choice] > 0} {
        append text "\n## Area\n\n"
        append text [report::paragraph [format "Each header finger is at most %.2f um. Its\
            diffusion must lie NW.c1 (%.2f um) inside the NWell, whose edge is at %.2f um, and\
            its ThickGateOx must enclose the gate by TGO.c (%.2f um) and keep TGO.b (%.2f um)\
            from the tap under the VDD rail at %.2f um. The gate length is Gat.a4 (%.2f um),\
            and each shared diffusion holds one contact (Cnt.a, %.2f um) at Cnt.f (%.2f um)\
            from both gates, which gives a pitch of %.2f um. The end diffusions add Cnt.c (%.2f\
            um), and the ThickGateOx region extends TGO.a (%.2f um) past them. It keeps TGO.b\
            from the thin-oxide PMOS beside it and half of TGO.e (%.2f um) from the cell edge,\
            so abutted cells keep the full spacing. The other thick-oxide PMOS share the region\
            and the VDD diffusion at its end, so each of their fingers adds one pitch." \
            [dict get $estimate finger] [dict get $rules NW.c1] [dict get $row nwell_bottom] \
            [dict get $rules TGO.c] [dict get $rules TGO.b] [dict get $row tap_bottom] \
            [dict get $rules Gat.a4] [dict get $rules Cnt.a] \
            [dict get $rules Cnt.f] [dict get $estimate pitch] [dict get $rules Cnt.c] \
            [dict get $rules TGO.a] [dict get $rules TGO.e]]]
        append text \n
        append text [report::table {{item left} {value right}} [list \
            [list "header fingers" [dict get $estimate fingers]] \
            [list "other thick-oxide fingers" [dict get $estimate thick]] \
            [list "header diffusion length (um)" [format %.2f [dict get $estimate activ]]] \
            [list "ThickGateOx length (um)" [format %.2f [dict get $estimate oxide]]] \
            [list "row length of the header (um)" [format %.2f [dict get $estimate strip]]] \
            [list "thin-oxide PMOS part (um)" [format %.2f [dict get $estimate thin]]] \
            [list "cell width (um)" [format %.2f [dict get $estimate length]]] \
            [list "cell area (um2)" [format %.1f [dict get $estimate area]]]]]
        append text \n
        append text [report::paragraph "The thin-oxide PMOS part is sg13g2_buf_8 (6.24 um, 11\
            PMOS fingers) scaled to the PMOS fingers of iv_bufsl_8, and the estimate places the\
            NMOS devices in the PWell below the header strip."]
        lassign [report::lef_size [file join $root cells/iv_bufsl_8/iv_bufsl_8.lef] iv_bufsl_8] \
            drawn_width drawn_height
        append text \n
        append text [report::paragraph [format "The drawn cell is %.2f um by %.2f um (%.1f um2),\
            wider than the estimate, because the capacitor MCD on vvdd needs its thick-oxide gate\
            area in the PWell half of the row, where its diffusion can be only 0.44 um tall\
            between TGO.a and TGO.b from the VSS tap and NW.d1 from the NWell, so its fingers run\
            past the east end of the header." $drawn_width $drawn_height \
            [expr {$drawn_width * $drawn_height}]]]
    }

    append text "\n## Run\n\n"
    append text [report::paragraph [format "These figures were made by `tclsh\
        study/iv_bufsl_8.tcl` %s, which took %.0f s. It extracts sg13g2_buf_8 and sg13g2_inv_4\
        with `signoff extract signoff/kit.toml` where their netlists are missing. The decks,\
        logs and schematic netlists are left in build/study/iv_bufsl_8, one folder a\
        corner." $made $seconds]]
    return $text
}

# Extract the kit netlists that are missing, and check their ports
proc extracted_netlists {folder} {
    global ports
    set missing [lmap kit [dict keys $ports] {
        if {[file exists [file join $folder $kit.spice]]} continue
        set kit
    }]
    if {[llength $missing] > 0} {
        puts "bufsl study: signoff extract signoff/kit.toml $missing"
        if {[catch {exec signoff extract signoff/kit.toml {*}$missing 2>@1} output]} {
            error "signoff extract signoff/kit.toml $missing failed: $output"
        }
    }
    set netlists {}
    dict for {kit order} $ports {
        set path [file join $folder $kit.spice]
        if {![file exists $path]} {
            error "$path is missing after signoff extract"
        }
        lappend netlists [spice::checked_netlist $path $kit $order]
    }
    return $netlists
}

# Run the study and write the document
proc study {} {
    global root env widths cell choice_load choice_share leak_limit rules row
    set started [clock milliseconds]
    cd $root
    if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}
    set env(PDK) ihp-sg13g2
    set folder $root/build/study/iv_bufsl_8
    set document doc/study/iv_bufsl_8.md
    set cdl cells/iv_bufsl_8/iv_bufsl_8.cdl
    file mkdir $folder

    # Read the corners, of which the study takes tt and ss
    set corners {}
    foreach corner [config::corners [config::load signoff/ivlane.toml]] {
        if {[dict get $corner process] in {tt ss}} {
            lappend corners $corner
        }
    }
    if {[lmap corner $corners {dict get $corner process}] ne {tt ss}} {
        error "the study expects the corners tt and ss, in that order"
    }

    # Read the row, then write one schematic a header width and find the kit netlists
    set row [row_template build/template.tcl]
    spice::checked_netlist $cdl $cell {X A SLEEP VDD VSS}
    set finger [header_finger $rules $row]
    set netlists [extracted_netlists $root/build/extracted]
    foreach width [concat $widths ideal] {
        set name ${cell}_[expr {$width eq "ideal" ? "ideal" : "w$width"}]
        lappend netlists [variant_netlist $cdl $folder/$name.spice $name $width $finger]
    }

    # Run one deck a corner
    set corner_figures {}
    foreach corner $corners {
        set process [dict get $corner process]
        set vdd [dict get $corner vdd]
        set run $folder/$process
        file mkdir $run
        report::write $run/$process.sp \
            "[deck_text $process [dict get $corner temp] $vdd $netlists]\n"
        puts "bufsl study: ngspice on $run/$process.sp ..."
        set begun [clock milliseconds]
        spice::run $run $process.sp
        puts [format "bufsl study: %s finished in %.1f s" $process \
            [expr {([clock milliseconds] - $begun) / 1000.0}]]
        if {[catch {corner_figures [corner_log $run/$process.log] $vdd} result]} {
            error "$process: $result"
        }
        dict set corner_figures $process $result
    }

    # Choose the width and estimate its area
    lassign [choice_delays $corner_figures $choice_load] delays ideal
    set choice [choose_width $delays $ideal $choice_share [choice_ratios $corner_figures] \
        $leak_limit]
    set estimate {}
    if {[llength $choice] == 0} {
        puts "bufsl study: no width meets the leakage limit"
    } else {
        lassign $choice chosen reason
        set estimate [cell_estimate $chosen [pmos_fingers $cdl sg13_lv_pmos] \
            [pmos_fingers $cdl sg13_hv_pmos]]
        puts [format "bufsl study: chose %g um by %s, %d fingers, cell about %.2f um wide" \
            $chosen $reason [dict get $estimate fingers] [dict get $estimate length]]
        set drawn [schematic_width $cdl]
        if {abs($drawn - $chosen) > 1e-6} {
            puts [format "bufsl study: the schematic has a %g um header, not the chosen %g um" \
                $drawn $chosen]
        }
    }

    # Write the document
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set made [report::run_name $root [list $document]]
    report::write $document [document_text $corner_figures {tt ss} $choice $estimate $made \
        $seconds]
    puts [format "bufsl study: wrote %s in %.0f s" $document $seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch study message]} {
        puts stderr "bufsl study: $message"
        exit 1
    }
}
