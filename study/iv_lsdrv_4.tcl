# iv_lsdrv_4 sizing study

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char/spice.tcl]
source [file join $root char/measure.tcl]
source [file join $root char/report.tcl]
source [file join $root char/cells.tcl]

# Set the corners, supplies, loads and stimulus
set corners {tt 25 ss 125 ff -40}
set supplies {1.2 1.0 0.8}
set loads {1 5}
set period 2e-9
set edge 100e-12
set step 5e-12
set cycles 10
set settle_limit 0.01

# Count a swing under 50 mV, half the least swing that the spec asks for at 0.8 V, as none
set least_swing 0.05

# Fit the proposed levels of X at the supplies nearest the library's corners (1.08 V to 1.32 V)
set level_supplies {1.2 1.0}

# Give each cell a tag for its nodes and a kind. A low-swing cell is timed at the middle of its
# own swing and charges its load by that swing, a full-swing cell is timed at half VDD and charges
# it by VDD. iv_lsdrv_4 is the netlist extracted from the layout, iv_lsdrv_4_schematic the CDL.
set cells {sch iv_lsdrv_4_schematic low ls iv_lsdrv_4 low kit sg13g2_buf_16 full}
set schematic_name iv_lsdrv_4_schematic
set driver sg13g2_inv_4

# Number the benches, one for each supply and load
proc benches {} {
    global supplies loads
    set benches {}
    foreach vdd $supplies {
        foreach load $loads {
            lappend benches [expr {[llength $benches] / 3 + 1}] $vdd $load
        }
    }
    return $benches
}

# List the cycles that are measured, the last two
proc window {} {
    global cycles
    return [list [expr {$cycles - 2}] [expr {$cycles - 1}]]
}

# Write the deck of one corner
proc deck_text {process temp netlists} {
    global supplies period edge step cycles cells driver
    set title "iv_lsdrv_4 beside sg13g2_buf_16 at $process, $temp C"
    set lines [list [spice::header $title $process $temp [lindex $supplies 0] $netlists]]

    # Give every supply and load its own source and drivers, and every cell its own supply
    foreach {bench vdd load} [benches] {
        lappend lines "" "* $vdd V, $load pF"
        lappend lines "Vin$bench in$bench 0 pulse([spice::pulse 0 $vdd $edge $period])"
        lappend lines "Vdrive$bench drive$bench 0 $vdd"
        foreach {tag cell kind} $cells {
            set node $tag$bench
            lappend lines "Xdrive$node a$node in$bench drive$bench 0 $driver"
            lappend lines "Vdd$node vdd$node 0 $vdd"
            lappend lines "Xdut$node x$node a$node vdd$node 0 $cell"
            lappend lines "Cload$node x$node 0 ${load}p"
        }
    }

    lappend lines "" ".control" "tran [format %g $step] [format %g [expr {$cycles * $period}]]"
    foreach {bench vdd load} [benches] {
        foreach {tag cell kind} $cells {
            lappend lines {*}[bench_measures $tag$bench "$cell $vdd $load" $kind $vdd]
        }
    }

    # Hold each source at a rail for the static current. The driver inverts, so A is high
    # while the source is low.
    foreach state {high low} {
        foreach {bench vdd load} [benches] {
            lappend lines "alter vin$bench dc = [expr {$state eq "high" ? 0 : $vdd}]"
        }
        lappend lines "op"
        foreach {bench vdd load} [benches] {
            foreach {tag cell kind} $cells {
                set node $tag$bench
                lappend lines "let input_$node = v(a$node)" "let supply_$node = i(vdd$node)"
                foreach name {input supply} {
                    lappend lines "echo \"rest $cell $vdd $load $state $name \$&${name}_$node\""
                }
            }
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Measure one cell over the last two cycles
#
# In cycle k A falls after the source edge at k periods and rises half a period later. X is
# sampled at the start of each source edge, which ends its half-cycle. The crossings of X are
# measured only where the worst levels lie on both sides of its threshold, because a measure
# that finds no crossing voids the whole run.
proc bench_measures {node key kind vdd} {
    global period
    set window [window]
    set first [format %g [expr {[lindex $window 0] * $period}]]
    set end [format %g [expr {([lindex $window end] + 1) * $period}]]
    set half [expr {$vdd / 2.0}]
    set lines [list "meas tran charge_$node integ i(vdd$node) from=$first to=$end"]
    foreach k $window {
        set fall_start [format %g [expr {$k * $period}]]
        set rise_start [format %g [expr {($k + 0.5) * $period}]]
        set next [format %g [expr {($k + 1) * $period}]]
        lappend lines "meas tran low${k}_$node find v(x$node) at=$rise_start"
        lappend lines "meas tran high${k}_$node find v(x$node) at=$next"
        lappend lines {*}[spice::crossing in_fall${k}_$node a$node $half fall $fall_start]
        lappend lines {*}[spice::crossing in_rise${k}_$node a$node $half rise $rise_start]
    }
    foreach name [transient_names] {
        lappend lines "echo \"study $key $name \$&${name}_$node\""
    }

    # Find the worst levels and the threshold
    foreach level {low high} {
        lappend lines "compose ${level}s_$node values [join [lmap k $window {
            string cat \$& $level$k _$node
        }]]"
    }
    lappend lines "let low_$node = vecmax(lows_$node)" "let high_$node = vecmin(highs_$node)"
    if {$kind eq "low"} {
        lappend lines "let level_$node = (low_$node + high_$node) / 2"
    } else {
        lappend lines "let level_$node = $half"
    }

    lappend lines "if (low_$node < level_$node) & (high_$node > level_$node)"
    foreach k $window {
        set fall_start [format %g [expr {$k * $period}]]
        set rise_start [format %g [expr {($k + 0.5) * $period}]]
        lappend lines {*}[spice::crossing out_fall${k}_$node x$node \$&level_$node fall $fall_start]
        lappend lines {*}[spice::crossing out_rise${k}_$node x$node \$&level_$node rise $rise_start]
    }
    foreach name [edge_names] {
        lappend lines "echo \"edge $key $name \$&${name}_$node\""
    }
    lappend lines "end"
    return $lines
}

# List the measures echoed for each cell, supply and load
proc transient_names {} {
    return [concat charge {*}[lmap k [window] {list low$k high$k in_fall$k in_rise$k}]]
}

proc edge_names {} {
    return [concat level {*}[lmap k [window] {list out_fall$k out_rise$k}]]
}

# Turn the measures of one cell at a supply and load into figures in V, ps and pJ
#
# A figure that needs a swing reads "no swing" where X does not pass its threshold or swings
# less than the least swing. A full-swing cell that stops short of a rail by more than the
# settle limit has no CL x VDD^2 share, so its share and internal energy read "partial swing".
# Every other failure stops the study.
proc bench_figures {kind vdd load transient edges} {
    global least_swing settle_limit
    set lows [lmap k [window] {dict get $transient low$k}]
    set highs [lmap k [window] {dict get $transient high$k}]
    lassign [measure::levels $lows $highs] low high
    set charge [dict get $transient charge]
    set energy [expr {[measure::supply_energy $charge $vdd] / [llength [window]]}]
    set figures [dict create low $low high $high energy [expr {$energy * 1e12}]]

    # Check the swing against the threshold
    set level [expr {$kind eq "low" ? ($low + $high) / 2.0 : $vdd / 2.0}]
    try {
        set swing [measure::swing $low $high $level $least_swing]
    } trap {MEASURE NOSWING} {} {
        foreach name {swing rise fall share internal} {
            dict set figures $name "no swing"
        }
        return $figures
    }
    if {$edges eq ""} {
        error [format "X swings %.3f V but the log has no edge measures" $swing]
    }

    # Take the longer delay of the two cycles
    foreach direction {rise fall} {
        set delays {}
        foreach k [window] {
            set input [dict get $transient in_$direction$k]
            set output [dict get $edges out_$direction$k]
            if {$kind eq "low"} {
                set delay [measure::middle_delay $input $output [dict get $edges level] $low $high]
            } else {
                set delay [measure::delay $input $output]
            }
            if {$delay <= 0} {
                error [format "%s delay of %.4g ps in cycle %d" \
                    $direction [expr {$delay * 1e12}] $k]
            }
            lappend delays $delay
        }
        dict set figures $direction [expr {[measure::greatest $delays] * 1e12}]
    }

    # Take the load's share by the swing, or by VDD where a full-swing cell reaches both rails
    dict set figures swing $swing
    set capacitance [expr {$load * 1e-12}]
    if {$kind eq "low"} {
        set share [measure::swing_load_share $capacitance $vdd $low $high]
    } elseif {[catch {measure::full_swing X $high $low 0.0 $vdd $settle_limit}]} {
        dict set figures share "partial swing"
        dict set figures internal "partial swing"
        return $figures
    } else {
        set share [measure::load_share $capacitance $vdd $vdd rise]
    }
    dict set figures share [expr {$share * 1e12}]
    dict set figures internal [expr {($energy - $share) * 1e12}]
    return $figures
}

# Turn the log of one corner into figures by cell, supply and load, and static currents in nA
proc corner_figures {log} {
    global cells settle_limit
    set transient [spice::values $log study [transient_names]]
    set edges {}
    if {[regexp -line {^edge } $log]} {
        set edges [spice::values $log edge [edge_names]]
    }
    set rest [spice::values $log rest {input supply}]

    set figures {}
    foreach {bench vdd load} [benches] {
        foreach {tag cell kind} $cells {
            set key [list $cell $vdd $load]
            if {![dict exists $transient $key]} {
                error "no measures for $key"
            }
            set point_edges [expr {[dict exists $edges $key] ? [dict get $edges $key] : ""}]
            if {[catch {bench_figures $kind $vdd $load [dict get $transient $key] $point_edges} \
                    result]} {
                error "$cell at $vdd V and $load pF: $result"
            }
            dict set figures $key $result

            # Check the input rail and the sense of each static current
            foreach state {low high} target [list 0.0 $vdd] {
                set state_key [list {*}$key $state]
                if {![dict exists $rest $state_key]} {
                    error "no static measures for $state_key"
                }
                set point [dict get $rest $state_key]
                measure::settled "A of $cell at $vdd V, $load pF and A $state" \
                    [dict get $point input] $target $vdd $settle_limit
                measure::leakage [dict get $point supply] $vdd
                dict set figures $key static_$state [expr {-[dict get $point supply] * 1e9}]
            }
        }
    }
    return $figures
}

# Read the width, length and fingers of each transistor of a schematic, in um
proc device_sizes {netlist cell} {
    set sizes {}
    foreach card [lrange [spice::subcircuit $netlist $cell] 1 end] {
        set words [regexp -all -inline {\S+} $card]
        if {![string match -nocase m* [lindex $words 0]]} continue
        set size {w "" l "" ng 1}
        foreach word $words {
            if {[regexp -nocase {^(w|l|ng)=(\S+)$} $word -> key value]} {
                dict set size [string tolower $key] [spice::value $value]
            }
        }
        if {[dict get $size w] eq "" || [dict get $size l] eq ""} {
            error "[lindex $words 0] of $cell has no width or length"
        }
        dict set sizes [lindex $words 0] [list [expr {[dict get $size w] * 1e6}] \
            [expr {[dict get $size l] * 1e6}] [expr {int([dict get $size ng])}]]
    }
    return $sizes
}

# Propose the levels of X as expressions of vdd
#
# Each level is tried as a fixed distance from its rail and as a share of VDD, both from the
# mean over the swinging points at the given supplies. The form whose worst miss is smaller
# is taken.
proc levels_proposal {corner_figures supplies} {
    set points {}
    dict for {process figures} $corner_figures {
        foreach vdd $supplies {
            dict for {key point} $figures {
                lassign $key cell point_vdd load
                if {$cell ne "iv_lsdrv_4" || $point_vdd != $vdd} continue
                if {![string is double -strict [dict get $point swing]]} continue
                set drop [expr {$vdd - [dict get $point high]}]
                lappend points [list $vdd [dict get $point low] $drop]
            }
        }
    }
    if {[llength $points] == 0} {
        error "no swinging points of iv_lsdrv_4 at [join $supplies {, }] V"
    }

    set proposal {}
    foreach level {low high} index {1 2} {
        set distances [lmap point $points {lindex $point $index}]
        set shares [lmap point $points {expr {[lindex $point $index] / [lindex $point 0]}}]
        set distance [format %.2f [measure::mean $distances]]
        set share [format %.2f [measure::mean $shares]]
        set distance_miss [measure::greatest [lmap value $distances {
            expr {abs($value - $distance)}
        }]]
        set share_miss [measure::greatest [lmap point $points {
            expr {abs([lindex $point $index] - $share * [lindex $point 0])}
        }]]
        if {$share_miss < $distance_miss && $level eq "low"} {
            set expression "$share * vdd"
        } elseif {$share_miss < $distance_miss} {
            set expression "[format %.2f [expr {1 - $share}]] * vdd"
        } elseif {$level eq "low"} {
            set expression $distance
        } else {
            set expression "vdd - $distance"
        }
        dict set proposal $level [dict create expression $expression \
            distance_miss $distance_miss share_miss $share_miss \
            least [measure::least $distances] greatest [measure::greatest $distances]]
    }
    dict set proposal points [llength $points]
    return $proposal
}

# Write the table of one corner, a row for each supply, load and cell
proc corner_table {figures} {
    global cells
    set columns {{"VDD (V)" right} {"CL (pF)" right} {cell left} {"low (V)" right}
        {"high (V)" right} {"swing (V)" right} {"rise (ps)" right} {"fall (ps)" right}
        {"energy (pJ)" right} {"load share (pJ)" right} {"internal (pJ)" right}}
    set rows {}
    foreach {bench vdd load} [benches] {
        foreach {tag cell kind} $cells {
            set point [dict get $figures [list $cell $vdd $load]]
            set row [list $vdd $load $cell]
            foreach {name style} {low %.3f high %.3f swing %.3f rise %.1f fall %.1f energy %.3f
                    share %.3f internal %.3f} {
                lappend row [report::figure_text [dict get $point $name] $style]
            }
            lappend rows $row
        }
    }
    return [report::table $columns $rows]
}

# Write the static current table, a row for each corner and supply
proc static_table {corner_figures} {
    global cells loads supplies
    set columns {{corner left} {"VDD (V)" right}}
    foreach {tag cell kind} $cells {
        lappend columns [list "$cell, A low (nA)" right] [list "$cell, A high (nA)" right]
    }
    set rows {}
    dict for {process figures} $corner_figures {
        foreach vdd $supplies {
            set row [list $process $vdd]
            foreach {tag cell kind} $cells {
                set point [dict get $figures [list $cell $vdd [lindex $loads 0]]]
                lappend row [format %.2f [dict get $point static_low]] \
                    [format %.2f [dict get $point static_high]]
            }
            lappend rows $row
        }
    }
    return [report::table $columns $rows]
}

# Name the points of a cell whose figures read "no swing" or "partial swing"
proc missing_points {corner_figures cell reason} {
    set names {}
    dict for {process figures} $corner_figures {
        dict for {key point} $figures {
            lassign $key point_cell vdd load
            if {$point_cell eq $cell && $reason in [dict values $point]} {
                lappend names "$process $vdd V $load pF"
            }
        }
    }
    if {[llength $names] > 1} {
        return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
    }
    return [lindex $names 0]
}

# Write the document
proc document_text {sizes corner_figures configured made seconds} {
    global corners cells level_supplies least_swing settle_limit
    foreach name {MU10 MD10 MU11 MD11 MU7 MD7 MU12 MD12} {
        lassign [dict get $sizes $name] width($name) length($name) fingers($name)
        set width($name) [format %g $width($name)]
    }

    set text "# iv_lsdrv_4 sizing study\n\n"
    append text [report::paragraph "iv_lsdrv_4 is a low-swing driver (X = A) rebuilt for SG13G2\
        from the mj-driver of the thesis *Contributions to the CMOS design of drivers and\
        logic-level restorers in high-performance systems and interconnects* (chapter 3, sections\
        3.2 and 3.3, table 3.1). Just after each input edge a boosted output device pulls X hard\
        towards the far rail. Once X has crossed the threshold of a feedback inverter, the same\
        device is wired as a diode and holds X, so X stays near the NMOS threshold when low and\
        about one PMOS threshold below VDD when high. The load is then charged by the swing\
        rather than by VDD."]
    append text \n
    append text [report::paragraph "The figure of the thesis is not part of its text, so the\
        wiring follows the prose of section 3.3. XIM1 and XIM2 give ou1 and od1, both not A, and\
        XIF1 gives of1, which is not X. The up path forms ou3 = nand(A, of1) and ou2 = not ou3,\
        and the down path od3 = nor(A, of1) and od2 = not od3. ou2 is high, and od2 low, only from\
        the input edge until X has crossed the threshold of XIF1. For that time MU7 or MD7 pulls\
        the gate of MU10 or MD10 to the far rail, and afterwards MU11 (gate ou1) or MD11 (gate\
        od1) joins that gate to X, which makes the output device diode-connected. MU8 and MD8\
        take their gate from A, because the prose leaves it open and that gate must turn off\
        MU10 and MD10 for the half-cycle in which the other pair holds X."]
    append text \n
    append text [report::paragraph "MU10 has $width(MU10) um of PMOS in $fingers(MU10) fingers\
        and MD10 $width(MD10) um of NMOS in $fingers(MD10) fingers, which keeps every finger\
        within the finger widths of the row (1.22 um PMOS, 0.81 um NMOS). The clamp switches are\
        MU11 ($width(MU11) um) and MD11 ($width(MD11) um). MU7 ($width(MU7) um) is kept narrow\
        against MU11, and MD7 ($width(MD7) um) against MD11. While the boost is on, the clamp\
        switch then holds the output gate close to X once X is near its level, so the output\
        device turns itself off at the clamp level and X does not overshoot it. Every wide device\
        keeps its fingers in the schematic, because a single-finger clamp switch restores the\
        output gate too slowly and X then overshoots."]
    append text \n
    append text [report::paragraph "MU12 and MD12 ($width(MU12) um by $length(MU12) um) are not\
        in the thesis. They feed the clamp that holds X with a small bias current, so that a line\
        that idles keeps its level, because a bare 4 um diode discharges 1 pF to 0.12 V in 35 us.\
        That current flows at rest and is most of the cell's static current."]

    append text "\n## Test bench\n\n"
    append text [report::paragraph "Each corner is one ngspice run, tt at 25 C, ss at 125 C and\
        ff at -40 C with the models mos_tt, mos_ss and mos_ff. A run holds a bench for every\
        supply (1.2 V, 1.0 V and 0.8 V) and load (1 pF and 5 pF). In each bench one source, a\
        500 MHz square wave with 100 ps edges, drives iv_lsdrv_4 and the kit's sg13g2_buf_16,\
        each through its own sg13g2_inv_4, and each cell has its own supply, so its energy holds\
        only its own current. iv_lsdrv_4 is simulated twice in the same run. The rows named\
        iv_lsdrv_4 are the netlist that sign-off extracts with rc parasitics from its layout,\
        and the rows named iv_lsdrv_4_schematic are its CDL, with each transistor turned into an\
        instance of the kit's model subcircuit. sg13g2_buf_16 and the drivers are the netlists\
        that sign-off extracts with rc parasitics from the kit's layout, so the kit buffer and\
        the extracted iv_lsdrv_4 both carry the resistance and capacitance of their wiring."]
    append text \n
    append text [report::paragraph "A run lasts 10 cycles, and the last two are measured. X is\
        sampled at the start of each source edge, which ends a half-cycle. The low level is the\
        higher of the two low samples and the high level the lower of the two high samples, so\
        the swing is the least of the two cycles. A delay runs from A crossing 50% of VDD to X\
        crossing the middle of its own levels (for sg13g2_buf_16, 50% of VDD), and the longer\
        of the two cycles is given. Energy per cycle is VDD times the cell's supply current\
        integrated over the two cycles, halved. The load's share is CL x VDD x Vswing for\
        iv_lsdrv_4 and CL x VDD^2 for sg13g2_buf_16, and the internal energy is the energy less\
        that share. Static current is the supply current at the DC operating point with A held\
        low or high."]
    append text \n
    append text [report::paragraph [format "A figure that needs a swing reads \"no swing\" where\
        the levels of X do not lie on both sides of its threshold, or where X swings less than\
        %g mV. For sg13g2_buf_16 the load's share and the internal energy read \"partial\
        swing\" where X stops more than %g%% of VDD short of a rail, because CL x VDD^2 would\
        then overstate the share." [expr {$least_swing * 1e3}] [expr {$settle_limit * 100}]]]

    append text "\n## Results\n"
    foreach {process temp} $corners {
        append text "\n### $process, $temp C\n\n[corner_table [dict get $corner_figures $process]]"
    }
    append text \n
    foreach {tag cell kind} $cells {
        set points [missing_points $corner_figures $cell "no swing"]
        if {$points ne ""} {
            append text [report::paragraph "X of $cell does not swing at $points."]
            append text \n
        }
    }
    set crossed 0
    dict for {process figures} $corner_figures {
        dict for {key point} $figures {
            incr crossed [expr {[dict get $point low] > [dict get $point high]}]
        }
    }
    if {$crossed > 0} {
        append text [report::paragraph "Where the low sample lies above the high one, X is still\
            moving towards the level of one half-cycle when the next begins."]
    }
    set points [missing_points $corner_figures sg13g2_buf_16 "partial swing"]
    if {$points ne ""} {
        append text \n
        append text [report::paragraph "X of sg13g2_buf_16 stops short of a rail at $points."]
    }

    # Compare the layout with the schematic at the typical corner
    set typical [dict get $corner_figures tt]
    append text "\n## Layout against schematic\n\n"
    set sentences {}
    set ratios {}
    foreach load {1 5} {
        set drawn [dict get $typical [list iv_lsdrv_4 1.2 $load]]
        set drafted [dict get $typical [list iv_lsdrv_4_schematic 1.2 $load]]
        set parts {}
        foreach name {rise fall} {
            if {![string is double -strict [dict get $drawn $name]]
                    || ![string is double -strict [dict get $drafted $name]]} {
                lappend parts "no $name delay to compare"
                continue
            }
            set ratio [measure::ratio "$name delay" [dict get $drawn $name] [dict get $drafted $name]]
            lappend ratios $ratio
            lappend parts [format "%s %.1f ps against %.1f ps (%.2f)" $name [dict get $drawn $name] \
                [dict get $drafted $name] $ratio]
        }
        lappend sentences [format "At %s pF the extracted cell gives %s, and swings %s V against\
            %s V." $load [join $parts ", "] [report::figure_text [dict get $drawn swing] %.3f] \
            [report::figure_text [dict get $drafted swing] %.3f]]
    }
    # Say "slows" only where every delay of the extracted cell is longer
    set verb changes
    if {[llength $ratios] > 0 && [measure::least $ratios] > 1.0} {
        set verb slows
    }
    append text [report::paragraph "At tt, 1.2 V the wiring of the layout $verb iv_lsdrv_4 as\
        follows, with the ratio of extracted to schematic delay in parentheses. [join $sentences { }]"]

    # Compare the energy per bit at the typical corner
    set ours [dict get $typical {iv_lsdrv_4 1.2 1}]
    set kit [dict get $typical {sg13g2_buf_16 1.2 1}]
    set ratio [measure::ratio "energy per bit" [dict get $ours energy] [dict get $kit energy]]
    append text "\n## Energy per bit\n\n"
    append text [report::paragraph [format "The square wave carries two bits a cycle, so the\
        energy per bit is half the energy per cycle. At tt, 1.2 V and 1 pF the extracted iv_lsdrv_4 takes\
        %.3f pJ a bit and sg13g2_buf_16 %.3f pJ, a ratio of %.2f. In a cycle iv_lsdrv_4 spends\
        %.3f pJ on the load against %.3f pJ for sg13g2_buf_16, but %.3f pJ inside the cell\
        against %.3f pJ." [expr {[dict get $ours energy] / 2}] \
        [expr {[dict get $kit energy] / 2}] $ratio [dict get $ours share] [dict get $kit share] \
        [dict get $ours internal] [dict get $kit internal]]]

    append text "\n## Static current\n\n[static_table $corner_figures]\n"
    append text [report::paragraph "The static current of iv_lsdrv_4 is mostly the bias of MU12\
        or MD12 flowing through the clamp that holds X, and it is the cell's leakage. Its leakage\
        power is VDD times the current in the table."]

    # Propose the levels
    set proposal [levels_proposal $corner_figures $level_supplies]
    set low [dict get $proposal low]
    set high [dict get $proposal high]
    append text "\n## Levels for characterisation\n\n"
    append text [report::paragraph "The proposed levels entry of X is\
        \[\"[dict get $low expression]\", \"[dict get $high expression]\"\]."]
    append text \n
    append text [report::paragraph [format "The levels were fitted to the %d points at %s V where\
        X swings, in every corner and at both loads, because the library's corners run at\
        1.08 V to 1.32 V. Each level was tried as a fixed distance from its rail and as a share\
        of VDD, from the mean of the points, and the form with the smaller worst miss was taken.\
        The low level lies %.3f V to %.3f V above ground, and a share of VDD misses it by at most\
        %.0f mV where a fixed distance misses it by %.0f mV. The high level lies %.3f V to\
        %.3f V below VDD, and a share misses it by at most %.0f mV where a fixed distance misses\
        it by %.0f mV. The points at 0.8 V are left out, because no corner of the library runs\
        that low." [dict get $proposal points] [join $level_supplies " V and "] \
        [dict get $low least] [dict get $low greatest] [expr {[dict get $low share_miss] * 1e3}] \
        [expr {[dict get $low distance_miss] * 1e3}] [dict get $high least] \
        [dict get $high greatest] [expr {[dict get $high share_miss] * 1e3}] \
        [expr {[dict get $high distance_miss] * 1e3}]]]

    append text \n
    lassign $configured most_low least_high
    set at [lmap expression $configured {format %.2f [cells::level_value $expression 1.2]}]
    append text [report::paragraph [format "signoff reads the levels entry of an output as the\
        most that a 0 may be and the least that a 1 may be, and characterisation times X between\
        its measured resting levels, so the entry in signoff/ivlane.toml is a bound with a margin\
        over the corner spread rather than the fit. It is \[\"%s\", \"%s\"\], which is %s V\
        and %s V at 1.2 V." $most_low $least_high {*}$at]]

    append text "\n## Run\n\n"
    append text [report::paragraph [format "These figures were made by `tclsh\
        study/iv_lsdrv_4.tcl` %s, which took %.0f s with the three corners run side by side.\
        You can repeat them with `make study`, which first extracts the kit cells with `signoff\
        extract signoff/kit.toml sg13g2_buf_16 sg13g2_inv_4` and iv_lsdrv_4 with `make extract`.\
        The decks, the logs and the schematic netlist for ngspice are left in\
        build/study/iv_lsdrv_4." $made $seconds]]
    return $text
}

# Find the kit's extracted netlists and check they wire as the deck does
proc kit_netlists {folder} {
    set netlists {}
    set cells {sg13g2_buf_16 sg13g2_inv_4}
    foreach cell $cells order {{X A VDD VSS} {Y A VDD VSS}} {
        set path [file join $folder $cell.spice]
        if {![file exists $path]} {
            error "$path is missing, run signoff extract signoff/kit.toml $cells"
        }
        lappend netlists [spice::checked_netlist $path $cell $order]
    }
    return $netlists
}

# Run the corners side by side, each in its own tclsh and ngspice, and return their logs
proc run_corners {folder decks} {
    global script
    set pipes {}
    foreach deck $decks {
        puts "study: running ngspice on $deck in $folder ..."
        dict set pipes $deck [open |[list [info nameofexecutable] $script run $folder $deck 2>@1] r]
    }

    # Wait for every run before a failure is raised, so that none is left behind
    set logs {}
    set failures {}
    dict for {deck pipe} $pipes {
        set output [string trim [read $pipe]]
        if {[catch {close $pipe}]} {
            lappend failures "ngspice on $deck failed: $output"
            continue
        }
        puts "study: $output"
        set file [open [file join $folder [file rootname $deck].log] r]
        dict set logs $deck [read $file]
        close $file
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $logs
}

# Run the study and write the document
proc study {} {
    global root env corners schematic_name
    cd $root
    if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}
    set folder $root/build/study/iv_lsdrv_4
    set document doc/study/iv_lsdrv_4.md
    set cdl cells/iv_lsdrv_4/iv_lsdrv_4.cdl

    # Check the netlists and write the schematic for ngspice
    spice::checked_netlist $cdl iv_lsdrv_4 {X A VDD VSS}
    set extracted $root/build/extracted/iv_lsdrv_4.spice
    if {![file exists $extracted]} {
        error "$extracted is missing, run make extract"
    }
    file mkdir $folder
    set netlists [list \
        [spice::schematic_netlist $cdl iv_lsdrv_4 $folder/$schematic_name.spice $schematic_name] \
        [spice::checked_netlist $extracted iv_lsdrv_4 {X A VDD VSS}] \
        {*}[kit_netlists $root/build/extracted]]

    # Write one deck a corner and run them
    set decks {}
    foreach {process temp} $corners {
        report::write $folder/$process.sp "[deck_text $process $temp $netlists]\n"
        lappend decks $process.sp
    }
    set started [clock milliseconds]
    set logs [run_corners $folder $decks]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "study: ngspice finished in %.1f s" $seconds]

    # Work out the figures and write the document
    set corner_figures {}
    foreach {process temp} $corners {
        if {[catch {corner_figures [dict get $logs $process.sp]} result]} {
            error "$process: $result"
        }
        dict set corner_figures $process $result
    }
    set made [report::run_name $root [list $document]]
    set entry [cells::entry iv_lsdrv_4]
    if {![dict exists $entry levels X]} {
        error "signoff/ivlane.toml gives iv_lsdrv_4 no levels for X"
    }
    report::write $document [document_text [device_sizes $cdl iv_lsdrv_4] $corner_figures \
        [dict get $entry levels X] $made $seconds]
    puts "study: wrote $document"
}

# Run one deck for run_corners, or else the whole study
set script [file normalize [info script]]
if {[info exists argv0] && [file normalize $argv0] eq $script} {
    if {[lindex $argv 0] eq "run"} {
        set status [catch {
            lassign [lrange $argv 1 end] folder deck
            set started [clock milliseconds]
            spice::run $folder $deck
            set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
            puts [format "%s finished in %.1f s" $deck $seconds]
        } message]
    } else {
        set status [catch study message]
    }
    if {$status} {
        puts stderr "study: $message"
        exit 1
    }
}
