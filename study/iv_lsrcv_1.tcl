# iv_lsrcv_1 receiver study

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char/spice.tcl]
source [file join $root char/measure.tcl]
source [file join $root char/report.tcl]
source [file join $root char/config.tcl]
package require csv

# Set the loads and stimulus
set loads {50 100 200 500}
set period 2e-9
set edge 100e-12

# Step at most 10 ps, which moved no delay by more than 1 ps from a 5 ps step at tt and halves
# the run time
set step 10e-12
set cycles 6
set settle_limit 0.01
set least_swing 0.05

# Time a lane only where X reaches within 10% of VDD of each rail. A lane that barely passes
# half VDD may miss a crossing in one of the cycles, and a failed measure voids the run.
set timed_share 0.1

# Model the wire as Metal3 in three pi sections, per um of length
set wire_length 1000
set wire_resistance 1.54329
set wire_capacitance 0.182832e-15

# Sample node 2 of the receiver before A falls, at tt and ss with the lightest load
set window_lead 100e-12
set window_corners {tt ss}
set window_load 50
set window_limit 0.1
set boosted_pmos {MU0 MU1 MU8}

# Hold A at the levels of the lightest lane
set held_load 50
set held_states {low high}

# Give each cell a tag for its nodes, its netlist name and its label. The receiver is the one
# whose node 2 is probed.
set cells {
    rcv iv_lsrcv_1_schematic {iv_lsrcv_1 (schematic)}
    rcvx iv_lsrcv_1 {iv_lsrcv_1 (extracted)}
    bufs sg13g2_buf_1_schematic {sg13g2_buf_1 (schematic)}
    buf sg13g2_buf_1 {sg13g2_buf_1 (extracted)}
}
set receiver iv_lsrcv_1_schematic
set driver sg13g2_inv_4
set line_driver iv_lsdrv_4
set extracted_folder build/extracted

# Name the sign-off benches and their rows
set stress_bench lsrcv_stress
set spec_benches {lsrcv_restore lsrcv_hold lsrcv_boost}

# Give each sign-off run its options and the netlist column of its values.csv. signoff writes
# layout there for a run on the extracted netlist.
set signoff_runs {
    schematic {options --schematic netlist schematic}
    extracted {options {} netlist layout}
}

# List the lanes, one for each cell and load
proc lanes {} {
    global cells loads
    set lanes {}
    foreach {tag cell label} $cells {
        foreach load $loads {
            lappend lanes $tag$load $cell $load
        }
    }
    return $lanes
}

# List the cycles that are measured, the last two
proc window {} {
    global cycles
    return [list [expr {$cycles - 2}] [expr {$cycles - 1}]]
}

# Write the pi-3 wire from the line driver's output to A of one lane
proc wire_cards {node} {
    global wire_length wire_resistance wire_capacitance
    set resistance [format %g [expr {$wire_resistance * $wire_length / 3.0}]]
    set end [format %g [expr {$wire_capacitance * $wire_length / 6.0}]]
    set inner [format %g [expr {$wire_capacitance * $wire_length / 3.0}]]
    return [list \
        "Cwire0$node w0$node 0 $end" \
        "Rwire1$node w0$node w1$node $resistance" \
        "Cwire1$node w1$node 0 $inner" \
        "Rwire2$node w1$node w2$node $resistance" \
        "Cwire2$node w2$node 0 $inner" \
        "Rwire3$node w2$node a$node $resistance" \
        "Cwire3$node a$node 0 $end"]
}

# Write the deck of one corner
proc deck_text {process temp vdd netlists} {
    global period edge step cycles driver line_driver receiver window_corners window_load
    set title "iv_lsrcv_1 beside sg13g2_buf_1 at $process, $temp C, $vdd V"
    set lines [list [spice::header $title $process $temp $vdd $netlists]]

    # Use KLU, because Sparse takes about twice as long on twelve extracted line drivers
    lappend lines ".option klu"

    # Give every lane its own driver, line driver, wire and receiver supply
    lappend lines "" "Vin in 0 pulse([spice::pulse 0 $vdd $edge $period])" "Vdrive drive 0 $vdd"
    foreach {node cell load} [lanes] {
        lappend lines "" "* $cell, $load fF"
        lappend lines "Xinv$node d$node in drive 0 $driver"
        lappend lines "Xline$node w0$node d$node drive 0 $line_driver"
        lappend lines {*}[wire_cards $node]
        lappend lines "Vdd$node vdd$node 0 $vdd"
        lappend lines "Xdut$node x$node a$node vdd$node 0 $cell"
        lappend lines "Cload$node x$node 0 ${load}f"
    }

    # Run half a period past the last cycle, so that a late rise of X still ends in the run
    set stop [expr {($cycles + 0.5) * $period}]
    lappend lines "" ".control" "tran [format %g $step] [format %g $stop]"
    foreach {node cell load} [lanes] {
        set probe [expr {$cell eq $receiver && $load == $window_load
            && $process in $window_corners}]
        lappend lines {*}[lane_measures $node "$cell $load" $vdd $probe]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Measure one lane over the last two cycles
#
# In cycle k A falls after the source edge at k periods and rises half a period later. The
# crossings are measured only where A swings and X comes near both rails, because a measure
# that finds no crossing voids the whole run.
proc lane_measures {node key vdd probe} {
    global period window_lead least_swing timed_share
    set window [window]
    set first [format %g [expr {[lindex $window 0] * $period}]]
    set end [format %g [expr {([lindex $window end] + 1) * $period}]]
    set half [expr {$vdd / 2.0}]
    set lines [list "meas tran charge_$node integ i(vdd$node) from=$first to=$end"]
    foreach {name function net} {a_low min a a_high max a x_low min x x_high max x} {
        lappend lines "meas tran ${name}_$node $function v($net$node) from=$first to=$end"
    }
    foreach name [transient_names] {
        lappend lines "echo \"study $key $name \$&${name}_$node\""
    }

    # Time A at the middle of its own swing and X at half VDD
    lappend lines "let level_$node = (a_low_$node + a_high_$node) / 2"
    set bottom [format %g [expr {$timed_share * $vdd}]]
    set top [format %g [expr {(1 - $timed_share) * $vdd}]]
    lappend lines "if (x_low_$node < $bottom) & (x_high_$node > $top)\
        & (a_high_$node - a_low_$node > $least_swing)"
    foreach k $window {
        set fall_start [format %g [expr {$k * $period}]]
        set rise_start [format %g [expr {($k + 0.5) * $period}]]
        lappend lines {*}[spice::crossing in_fall${k}_$node a$node \$&level_$node fall $fall_start]
        lappend lines {*}[spice::crossing in_rise${k}_$node a$node \$&level_$node rise $rise_start]
        lappend lines {*}[spice::crossing out_fall${k}_$node x$node $half fall $fall_start]
        lappend lines {*}[spice::crossing out_rise${k}_$node x$node $half rise $rise_start]
    }
    foreach name [edge_names] {
        lappend lines "echo \"edge $key $name \$&${name}_$node\""
    }

    # Sample node 2 a little before each falling crossing of A
    if {$probe} {
        foreach k $window {
            set lead [format %g [expr {$k * $period - $window_lead}]]
            lappend lines "let window_at${k}_$node = in_fall${k}_$node + $lead"
            lappend lines "meas tran node2_${k}_$node find v(xdut$node.n2)\
                at=\$&window_at${k}_$node"
        }
        foreach name [window_names] {
            lappend lines "echo \"window $key $name \$&${name}_$node\""
        }
    }
    lappend lines "end"
    return $lines
}

# List the measures echoed for each lane
proc transient_names {} {
    return {charge a_low a_high x_low x_high}
}

proc edge_names {} {
    return [concat level {*}[lmap k [window] {list in_fall$k in_rise$k out_fall$k out_rise$k}]]
}

proc window_names {} {
    return [lmap k [window] {string cat node2_ $k}]
}

# Turn the measures of one lane into figures in V, ps, fJ and uW
#
# Delay and PDP read "no swing" where X does not pass half VDD or A swings less than the least
# swing, and "partial swing" where X passes half VDD but is not timed. Energy and power are
# always given. A lane whose X stops short of a rail by more than the settle limit is not
# full, because its energy then holds less than CL x VDD^2.
proc lane_figures {vdd transient edges} {
    global period least_swing settle_limit timed_share
    foreach name [transient_names] {
        set $name [measure::number $name [dict get $transient $name]]
    }
    set energy [expr {[measure::supply_energy $charge $vdd] / [llength [window]]}]
    set figures [dict create a_low $a_low a_high $a_high x_low $x_low x_high $x_high \
        energy [expr {$energy * 1e15}] power [expr {$energy / $period * 1e6}] \
        full [expr {![catch {measure::full_swing X $x_high $x_low 0.0 $vdd $settle_limit}]}]]

    # Check that both nodes swing far enough to be timed
    set timed [expr {$a_high - $a_low > $least_swing && $x_low < $timed_share * $vdd
        && $x_high > (1 - $timed_share) * $vdd}]
    if {!$timed} {
        set passing [expr {$a_high - $a_low > $least_swing && $x_low < $vdd / 2.0
            && $x_high > $vdd / 2.0}]
        foreach name {rise fall delay pdp} {
            dict set figures $name [expr {$passing ? "partial swing" : "no swing"}]
        }
        return $figures
    }
    if {$edges eq ""} {
        error [format "X swings %.3f V to %.3f V but the log has no edge measures" $x_low $x_high]
    }
    set level [measure::number level [dict get $edges level]]
    if {abs($level - ($a_low + $a_high) / 2.0) > 0.01 * ($a_high - $a_low)} {
        error [format "A was timed at %.4g V, not the middle of %.4g V and %.4g V" \
            $level $a_low $a_high]
    }

    # Average each direction over the two cycles
    foreach direction {rise fall} {
        set delays {}
        foreach k [window] {
            set delay [measure::delay [dict get $edges in_$direction$k] \
                [dict get $edges out_$direction$k]]
            if {$delay <= 0 || $delay >= $period} {
                error [format "%s delay of %.4g ps in cycle %d is not within a period" \
                    $direction [expr {$delay * 1e12}] $k]
            }
            lappend delays $delay
        }
        dict set figures $direction [expr {[measure::mean $delays] * 1e12}]
    }
    set delay [expr {([dict get $figures rise] + [dict get $figures fall]) / 2.0}]
    dict set figures delay $delay
    dict set figures pdp [power_delay [dict get $figures power] $delay]
    return $figures
}

# Power-delay product in fJ from power in uW and delay in ps
proc power_delay {power delay} {
    measure::number power $power
    measure::number delay $delay
    return [expr {$power * $delay * 1e-3}]
}

# Greatest distance of node 2 below VDD over the samples
proc boost_gap {vdd samples} {
    return [measure::greatest [lmap sample $samples {
        expr {$vdd - [measure::number "node 2" $sample]}
    }]]
}

# Say whether a figure meets its limit, given as the most or the least it may be
proc limit_status {value limit side} {
    measure::number value $value
    measure::number limit $limit
    switch -- $side {
        max {return [expr {$value <= $limit ? "met" : "missed"}]}
        min {return [expr {$value >= $limit ? "met" : "missed"}]}
        default {error "a limit is a max or a min, not $side"}
    }
}

# Turn the log of one corner into figures by cell and load, and the boost gap if probed
proc corner_figures {log vdd probed} {
    global receiver window_load
    set transient [spice::values $log study [transient_names]]
    set edges {}
    if {[regexp -line {^edge } $log]} {
        set edges [spice::values $log edge [edge_names]]
    }
    set figures {}
    foreach {node cell load} [lanes] {
        set key [list $cell $load]
        if {![dict exists $transient $key]} {
            error "no measures for $cell at $load fF"
        }
        set lane_edges [expr {[dict exists $edges $key] ? [dict get $edges $key] : ""}]
        if {[catch {lane_figures $vdd [dict get $transient $key] $lane_edges} result]} {
            error "$cell at $load fF: $result"
        }
        dict set figures lanes $key $result
    }

    # Read the boost gap of the receiver
    if {$probed} {
        set key [list $receiver $window_load]
        if {![regexp -line {^window } $log]} {
            error "no node 2 samples of $receiver at $window_load fF, so the boost window\
                can't be read"
        }
        set samples [spice::values $log window [window_names]]
        if {![dict exists $samples $key]} {
            error "no node 2 samples of $receiver at $window_load fF"
        }
        set values [dict values [dict get $samples $key]]
        dict set figures window [dict create samples $values gap [boost_gap $vdd $values]]
    }
    return $figures
}

# Take the two levels of A for each cell from its lane at the held load
proc held_levels {figures} {
    global cells held_load
    set levels {}
    foreach {tag cell label} $cells {
        set key [list $cell $held_load]
        if {![dict exists $figures lanes $key]} {
            error "no lane of $cell at $held_load fF to take the levels of A from"
        }
        set low [measure::number "A low of $cell" [dict get $figures lanes $key a_low]]
        set high [measure::number "A high of $cell" [dict get $figures lanes $key a_high]]
        if {$low >= $high} {
            error [format "A of %s at %d fF swings from %.4g V to %.4g V, so it has no low and\
                high level to hold" $cell $held_load $low $high]
        }
        dict set levels $cell [dict create low $low high $high]
    }
    return $levels
}

# Write the operating-point deck of one corner, each cell once with A held at each level
proc held_deck {process temp vdd netlists levels} {
    global cells held_states receiver
    set title "iv_lsrcv_1 beside sg13g2_buf_1 with A held, at $process, $temp C, $vdd V"
    set lines [list [spice::header $title $process $temp $vdd $netlists]]
    foreach {tag cell label} $cells {
        foreach state $held_states {
            set node $tag$state
            set level [format %g [dict get $levels $cell $state]]
            lappend lines "" "* $cell, A held $state"
            lappend lines "Vdd$node vdd$node 0 $vdd" "Va$node a$node 0 $level"
            lappend lines "Xdut$node x$node a$node vdd$node 0 $cell"
        }
    }

    lappend lines "" ".control" "op"
    foreach {tag cell label} $cells {
        foreach state $held_states {
            set node $tag$state
            lappend lines "let supply_$node = i(vdd$node)" "let input_$node = i(va$node)" \
                "let x_$node = v(x$node)"
            foreach name [held_names] {
                lappend lines "echo \"held $cell $state $name \$&${name}_$node\""
            }
        }
    }

    # Read node 2 of the receiver held high, where MU8 holds it
    foreach {tag cell label} $cells {
        if {$cell ne $receiver} continue
        lappend lines "let node2_${tag}high = v(xdut${tag}high.n2)" \
            "echo \"kept $cell high node2 \$&node2_${tag}high\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# List the measures echoed for each held cell
proc held_names {} {
    return {supply input x}
}

# Turn the operating point of one corner into currents in nA
#
# Every cell must draw current from its own supply and rest with X at the rail that A is held
# at, within the settle limit, or the figure is of another state.
proc held_figures {log vdd levels} {
    global cells held_states receiver settle_limit
    set values [spice::values $log held [held_names]]
    set figures {}
    foreach {tag cell label} $cells {
        foreach state $held_states rail [list 0.0 $vdd] {
            set key [list $cell $state]
            if {![dict exists $values $key]} {
                error "no operating point of $cell with A held $state"
            }
            set point [dict get $values $key]
            set supply [expr {0.0 - [measure::number supply [dict get $point supply]] * 1e9}]
            if {$supply <= 0} {
                error [format "%s with A held %s takes %.4g nA from its supply, which must be\
                    positive" $cell $state $supply]
            }
            set x [measure::number X [dict get $point x]]
            if {abs($x - $rail) > $settle_limit * $vdd} {
                error [format "%s with A held %s at %.4g V rests with X at %.4g V, not at %g V" \
                    $cell $state [dict get $levels $cell $state] $x $rail]
            }
            dict set figures cells $cell $state [dict create level \
                [dict get $levels $cell $state] supply $supply x $x \
                into_line [expr {[measure::number input [dict get $point input]] * 1e9}]]
        }
    }

    # Read node 2 of the receiver
    if {![regexp -line {^kept } $log]} {
        error "no node 2 level of $receiver with A held high"
    }
    set kept [spice::values $log kept node2]
    if {![dict exists $kept [list $receiver high]]} {
        error "no node 2 level of $receiver with A held high"
    }
    dict set figures node2 [measure::number "node 2" [dict get $kept [list $receiver high] node2]]
    return $figures
}

# Read the log that ngspice left in a run folder
interp alias {} corner_log {} spice::read_log

# Read the devices of a CDL subcircuit, each under the comment line above its group
proc schematic_devices {cdl cell} {
    if {![file exists $cdl]} {
        error "no schematic $cdl"
    }
    set file [open $cdl r]
    set lines [split [read $file] \n]
    close $file

    # Collect the cards of the subcircuit, each with its group
    set state before
    set group ""
    set cards {}
    foreach line $lines {
        set text [string trim $line]
        if {$state eq "before"} {
            if {[regexp -nocase "^\\.subckt\\s+[string map {. \\.} $cell](\\s|\$)" $text]} {
                set state inside
            }
            continue
        }
        if {[regexp -nocase {^\.ends\y} $text]} {
            set state after
            break
        }
        if {$text eq "" || [string match {\*.*} $text]} continue
        if {[string match {\**} $text]} {
            set group [string trim [string range $text 1 end]]
        } elseif {[string match {+*} $text] && [llength $cards] > 0} {
            lset cards end 0 "[lindex $cards end 0] [string range $text 1 end]"
        } else {
            lappend cards [list $text $group]
        }
    }
    switch -- $state {
        before {error "$cdl has no subcircuit $cell"}
        inside {error "subcircuit $cell in $cdl has no .ends"}
    }

    # Read the nets, model and size of each transistor
    set devices {}
    foreach card $cards {
        lassign $card text group
        set words [regexp -all -inline {\S+} $text]
        if {![string match -nocase m* [lindex $words 0]]} continue
        if {[llength $words] < 6} {
            error "[lindex $words 0] of $cell has no model"
        }
        lassign $words name drain gate source bulk model
        if {![string match -nocase *nmos $model] && ![string match -nocase *pmos $model]} {
            error "$name of $cell has the model $model, which is neither NMOS nor PMOS"
        }
        set size {w "" l "" ng 1}
        foreach word [lrange $words 6 end] {
            if {[regexp -nocase {^(w|l|ng)=(\S+)$} $word -> key value]} {
                dict set size [string tolower $key] [spice::value $value]
            }
        }
        if {[dict get $size w] eq "" || [dict get $size l] eq ""} {
            error "$name of $cell has no width or length"
        }
        lappend devices [dict create name $name model $model group $group \
            nets [list $drain $gate $source $bulk] \
            w [expr {[dict get $size w] * 1e6}] l [expr {[dict get $size l] * 1e6}] \
            ng [expr {int([dict get $size ng])}]]
    }
    if {[llength $devices] == 0} {
        error "$cell in $cdl has no transistors"
    }
    return $devices
}

# Read a values.csv of signoff sim into a dict by row and point
#
# A missing file, a header without the row, where and value columns, a line that does not
# split into the header's columns, a value that is no finite number, a row given twice at a
# point or a value from another netlist than the expected one (schematic or layout) fails.
proc read_values {path netlist} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set file [open $path r]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[llength $lines] < 2} {
        error "$path holds no values"
    }
    set header [csv::split [lindex $lines 0]]
    foreach column {row where value netlist} {
        set index($column) [lsearch -exact $header $column]
        if {$index($column) < 0} {
            error "$path has no $column column"
        }
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![csv::iscomplete $line]} {
            error "$path line $number has an open quote"
        }
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "$path line $number holds [llength $fields] fields for [llength $header] columns"
        }
        set row [lindex $fields $index(row)]
        set point [lindex $fields $index(where)]
        set value [lindex $fields $index(value)]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "$path line $number: the value '$value' of $row is not a number"
        }
        if {[lindex $fields $index(netlist)] ne $netlist} {
            error "$path line $number: $row is from the [lindex $fields $index(netlist)]\
                netlist, not the $netlist"
        }
        if {[dict exists $values $row $point]} {
            error "$path gives $row twice at $point"
        }
        dict set values $row $point $value
    }
    return $values
}

# Take the values of a row at the expected points, failing on a missing row or point
proc row_values {values row points path} {
    if {![dict exists $values $row]} {
        error "$path has no row $row"
    }
    set found {}
    foreach point $points {
        if {![dict exists $values $row $point]} {
            error "$path has no value of $row at $point"
        }
        dict set found $point [dict get $values $row $point]
    }
    return $found
}

# Pick the point with the greatest value, the first of equals
proc worst_point {found} {
    if {[dict size $found] == 0} {
        error "no values to pick from"
    }
    set worst ""
    dict for {point value} $found {
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $point $value]
        }
    }
    return $worst
}

# List the points of a spec row as signoff names them, each corner with every combination of
# its at entry, names in order
proc row_points {row corners} {
    set combinations {{}}
    if {[dict exists $row at]} {
        set at [dict get $row at]
        foreach name [lsort [dict keys $at]] {
            set next {}
            foreach combination $combinations {
                foreach value [dict get $at $name] {
                    lappend next [concat $combination [list "$name=$value"]]
                }
            }
            set combinations $next
        }
    }
    set points {}
    foreach corner $corners {

        # Leave out the corners that the row names no run at
        if {[dict exists $row corners] && [dict get $corner name] ni [dict get $row corners]} {
            continue
        }
        foreach combination $combinations {
            lappend points [string trim "[dict get $corner name] [join $combination]"]
        }
    }
    return $points
}

# Find the spec rows of a bench
proc bench_rows {config bench} {
    set rows {}
    foreach row [dict get $config spec] {
        if {[string match $bench.* [dict get $row figure]]} {
            lappend rows $row
        }
    }
    if {[llength $rows] == 0} {
        error "the configuration has no spec rows of $bench"
    }
    return $rows
}

# Name a point as process, temperature and supply
proc point_label {point corners} {
    set words [regexp -all -inline {\S+} $point]
    set found ""
    foreach corner $corners {
        if {[dict get $corner name] eq [lindex $words 0]} {
            set found $corner
        }
    }
    if {$found eq ""} {
        error "the point $point is at no known corner"
    }
    set settings [dict create temp [dict get $found temp] vdd [dict get $found vdd]]
    foreach word [lrange $words 1 end] {
        if {![regexp {^(temp|vdd)=(\S+)$} $word -> name value]} {
            error "can't read '$word' of the point $point"
        }
        dict set settings $name $value
    }
    return "[dict get $found process], [dict get $settings temp] C, [dict get $settings vdd] V"
}

# Read the limit of a row
proc row_limit {row} {
    foreach side {max min} {
        if {[dict exists $row $side]} {
            return [list $side [dict get $row $side]]
        }
    }
    error "the row [dict get $row name] has no limit"
}

# Sum up the stress rows by device: worst terminal voltage and junction bias, their points
# and limits
proc stress_figures {values rows corners path} {
    set devices {}
    foreach row $rows {
        set name [dict get $row name]
        if {![regexp {^stress_lsrcv_([a-z0-9]+?)(_junction)?$} $name -> device junction]} {
            error "can't tell the device of the row $name"
        }
        set kind [expr {$junction eq "" ? "terminal" : "junction"}]
        lassign [row_limit $row] side limit
        if {$side ne "max"} {
            error "the row $name has no max"
        }
        set found [row_values $values $name [row_points $row $corners] $path]
        lassign [worst_point $found] point value
        dict set devices [string toupper $device] $kind [dict create value $value point $point \
            limit $limit status [limit_status $value $limit max] found $found]
    }
    dict for {device kinds} $devices {
        foreach kind {terminal junction} {
            if {![dict exists $kinds $kind]} {
                error "$device has no $kind stress row"
            }
        }
    }
    return $devices
}

# Find the highest PMOS diffusion over VDD at each stress point, and its device
proc diffusion_figures {devices names} {
    set points {}
    foreach name $names {
        if {![dict exists $devices $name junction]} {
            error "no junction row for $name"
        }
        dict for {point value} [dict get $devices $name junction found] {
            if {![dict exists $points $point] || $value > [dict get $points $point value]} {
                dict set points $point [dict create value $value device $name]
            }
        }
    }
    return $points
}

# Gather the values of the S4 and S12 rows at each corner
proc spec_figures {values rows corners path} {
    set figures {}
    foreach row $rows {
        set name [dict get $row name]
        lassign [row_limit $row] side limit
        set found [row_values $values $name [row_points $row $corners] $path]
        set status met
        dict for {point value} $found {
            if {[limit_status $value $limit $side] eq "missed"} {
                set status missed
            }
        }
        lappend figures [dict create name $name side $side limit $limit found $found \
            status $status]
    }
    return $figures
}

# Write the device table of the schematic
proc device_table {devices} {
    set columns {{device left} {type left} {"W (um)" right} {"L (um)" right} {fingers right}
        {"D G S B" left} {group left}}
    set rows {}
    foreach device $devices {
        lappend rows [list [dict get $device name] [dict get $device model] \
            [format %.2f [dict get $device w]] [format %.2f [dict get $device l]] \
            [dict get $device ng] [join [dict get $device nets]] [dict get $device group]]
    }
    return [report::table $columns $rows]
}

# Write the table of one corner, a row for each cell and load
proc corner_table {figures} {
    global cells loads
    set columns {{cell left} {"CL (fF)" right} {"A low (V)" right} {"A high (V)" right}
        {"X low (V)" right} {"X high (V)" right} {"rise (ps)" right} {"fall (ps)" right}
        {"mean (ps)" right} {"energy (fJ)" right} {"power (uW)" right} {"PDP (fJ)" right}}
    set rows {}
    foreach {tag cell label} $cells {
        foreach load $loads {
            set point [dict get $figures lanes [list $cell $load]]
            set row [list $label $load]
            foreach {name style} {a_low %.3f a_high %.3f x_low %.3f x_high %.3f rise %.1f
                    fall %.1f delay %.1f energy %.1f power %.1f pdp %.2f} {
                lappend row [report::figure_text [dict get $point $name] $style]
            }
            lappend rows $row
        }
    }
    return [report::table $columns $rows]
}

# Name the corners and loads at which the X of each cell stops short of a rail
proc partial_lanes {corner_figures} {
    global cells loads
    set partial {}
    foreach {tag cell label} $cells {
        set places {}
        dict for {process figures} $corner_figures {
            set short [lmap load $loads {
                if {[dict get $figures lanes [list $cell $load] full]} continue
                set load
            }]
            if {[llength $short] > 0} {
                lappend places "at $process with [sentence_list $short] fF"
            }
        }
        if {[llength $places] > 0} {
            dict set partial $label $places
        }
    }
    return $partial
}

# Compare the two schematics at every corner and load where both swing from rail to rail
proc schematic_comparison {corner_figures} {
    global loads
    set compared 0
    set less_energy 0
    set shorter 0
    dict for {process figures} $corner_figures {
        foreach load $loads {
            set ours [dict get $figures lanes [list iv_lsrcv_1_schematic $load]]
            set kit [dict get $figures lanes [list sg13g2_buf_1_schematic $load]]
            if {![comparable $ours] || ![comparable $kit]} continue
            incr compared
            incr less_energy [expr {[dict get $ours energy] < [dict get $kit energy]}]
            incr shorter [expr {[dict get $ours delay] < [dict get $kit delay]}]
        }
    }
    return [list $compared $less_energy $shorter]
}

# Find the largest load up to which a cell swings fully at every corner
proc full_reach {corner_figures cell} {
    global loads
    set reach ""
    foreach load [lsort -real $loads] {
        dict for {process figures} $corner_figures {
            if {![comparable [dict get $figures lanes [list $cell $load]]]} {
                return $reach
            }
        }
        set reach $load
    }
    return $reach
}

# Say whether a lane swings from rail to rail and was timed
proc comparable {point} {
    return [expr {[dict get $point full] && [string is double -strict [dict get $point delay]]}]
}

# Write a bulleted list, each item filled and its later lines indented
proc bullet_list {items} {
    set text ""
    foreach item $items {
        set lines [split [string trimright [report::paragraph $item 98] \n] \n]
        append text "- [lindex $lines 0]\n"
        foreach line [lrange $lines 1 end] {
            append text "  $line\n"
        }
    }
    return $text
}

# Join names into a sentence list
proc sentence_list {names} {
    if {[llength $names] > 1} {
        return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
    }
    return [lindex $names 0]
}

# Write the boost window tables
proc window_tables {corner_figures diffusion corners vdds junction_limit} {
    global window_corners window_limit
    set columns {{corner left} {"VDD (V)" right} {"node 2, cycle 1 (V)" right}
        {"node 2, cycle 2 (V)" right} {"VDD - node 2 (V)" right} {"limit (V)" right}
        {status left}}
    set rows {}
    foreach process $window_corners {
        set window [dict get $corner_figures $process window]
        set vdd [dict get $vdds $process]
        lappend rows [list $process $vdd {*}[lmap sample [dict get $window samples] {
            format %.4f $sample
        }] [format %.4f [dict get $window gap]] $window_limit \
            [limit_status [dict get $window gap] $window_limit max]]
    }
    set low [report::table $columns $rows]

    set runs [dict keys $diffusion]
    set columns {{"stress point" left}}
    foreach run $runs {
        lappend columns [list "highest PMOS diffusion over VDD, $run (V)" right] {device left}
    }
    lappend columns {"limit (V)" right} {status left}
    set rows {}
    dict for {point figure} [dict get $diffusion [lindex $runs 0]] {
        set row [list [point_label $point $corners]]
        set missed {}
        foreach run $runs {
            if {![dict exists $diffusion $run $point]} {
                error "the $run run has no PMOS diffusion figure at $point"
            }
            set figure [dict get $diffusion $run $point]
            lappend row [format %.4f [dict get $figure value]] [dict get $figure device]
            if {[limit_status [dict get $figure value] $junction_limit max] eq "missed"} {
                lappend missed $run
            }
        }
        lappend row $junction_limit [missed_text $missed]
        lappend rows $row
    }
    return [list $low [report::table $columns $rows]]
}

# Say met, or name what missed
proc missed_text {missed} {
    if {[llength $missed] == 0} {
        return met
    }
    return "missed ([join $missed { and }])"
}

# Check that every run gives the same names, in any order
proc same_names {found what} {
    set runs [dict keys $found]
    set first [lsort [dict get $found [lindex $runs 0]]]
    foreach run [lrange $runs 1 end] {
        if {[lsort [dict get $found $run]] ne $first} {
            error "the [lindex $runs 0] run gives the $what [join $first {, }] and the $run run\
                [join [lsort [dict get $found $run]] {, }]"
        }
    }
}

# Write the stress table, a row for each device with the runs side by side
proc stress_table {devices corners} {
    set runs [dict keys $devices]
    same_names [dict map {run figures} $devices {dict keys $figures}] devices
    set columns {{device left}}
    foreach heading {"largest terminal voltage" "largest junction forward bias"} {
        foreach run $runs {
            lappend columns [list "$heading, $run (V)" right] {at left}
        }
        lappend columns {"limit (V)" right}
    }
    lappend columns {status left}
    set rows {}
    foreach device [dict keys [dict get $devices [lindex $runs 0]]] {
        set row [list $device]
        set missed {}
        foreach kind {terminal junction} {
            foreach run $runs {
                set figure [dict get $devices $run $device $kind]
                lappend row [format %.4f [dict get $figure value]] \
                    [point_label [dict get $figure point] $corners]
                if {[dict get $figure status] eq "missed"} {
                    lappend missed "$run $kind"
                }
            }
            lappend row [dict get $devices [lindex $runs 0] $device $kind limit]
        }
        lappend row [missed_text $missed]
        lappend rows $row
    }
    return [report::table $columns $rows]
}

# Write the S4 and S12 table, a column for each corner and run
proc spec_table {figures corners} {
    set runs [dict keys $figures]
    set named [dict map {run entries} $figures {
        set byname {}
        foreach figure $entries {
            dict set byname [dict get $figure name] $figure
        }
        set byname
    }]
    same_names [dict map {run byname} $named {dict keys $byname}] rows
    set columns {{row left} {limit left}}
    foreach corner $corners {
        foreach run $runs {
            lappend columns [list "[dict get $corner process], $run" right]
        }
    }
    lappend columns {status left}
    set rows {}
    foreach name [dict keys [dict get $named [lindex $runs 0]]] {
        set first [dict get $named [lindex $runs 0] $name]
        set bound [expr {[dict get $first side] eq "max" ? "at most" : "at least"}]
        set row [list $name "$bound [dict get $first limit]"]
        foreach corner $corners {
            set point [dict get $corner name]
            foreach run $runs {
                set figure [dict get $named $run $name]
                if {[dict exists $figure found $point]} {
                    lappend row [format %.4f [dict get $figure found $point]]
                } else {
                    lappend row "not run"
                }
            }
        }
        set missed [lmap run $runs {
            if {[dict get $named $run $name status] eq "met"} continue
            set run
        }]
        lappend row [missed_text $missed]
        lappend rows $row
    }
    return [report::table $columns $rows]
}

# Write the held-input table, a row for each corner and cell
proc held_table {held corners} {
    global cells
    set columns {{corner left} {cell left} {"A held low (nA)" right} {"A held high (nA)" right}}
    set rows {}
    foreach corner $corners {
        set process [dict get $corner process]
        foreach {tag cell label} $cells {
            lappend rows [list $process $label {*}[lmap state {low high} {
                format %.1f [dict get $held $process cells $cell $state supply]
            }]]
        }
    }
    return [report::table $columns $rows]
}

# Name the corners at which a cell draws more with A held in one state than in the other
proc held_costlier {held cell state} {
    set other [expr {$state eq "low" ? "high" : "low"}]
    set found {}
    dict for {process figures} $held {
        set current [dict get $figures cells $cell]
        if {[dict get $current $state supply] > [dict get $current $other supply]} {
            lappend found $process
        }
    }
    return $found
}

# Say what the held-input table shows
proc held_findings {held devices} {
    global receiver
    set kit sg13g2_buf_1_schematic
    set ours [dict get $held tt cells $receiver]
    set theirs [dict get $held tt cells $kit]
    foreach device $devices {
        set width([dict get $device name]) [format %g [dict get $device w]]
    }
    set lows [held_costlier $held $receiver low]
    set highs [held_costlier $held $receiver high]
    set corners [dict size $held]
    if {[llength $lows] == $corners} {
        set costlier "with A held low at every corner"
    } elseif {[llength $highs] == $corners} {
        set costlier "with A held high at every corner"
    } else {
        set parts {}
        foreach state {low high} places [list $lows $highs] {
            if {[llength $places] > 0} {
                lappend parts "with A held $state at [sentence_list $places]"
            }
        }
        set costlier [join $parts " and "]
    }
    set sentences [list [format "iv_lsrcv_1 draws more %s (%.1f nA held low against %.1f nA\
        held high at tt)." $costlier [dict get $ours low supply] [dict get $ours high supply]]]
    if {"tt" in $lows} {
        lappend sentences [format "With A held low at about %.2f V, MD3, %s um wide, is in weak\
            inversion and conducts against MU4, which is fully on because M5 passes the same\
            level to node 2." [dict get $ours low level] $width(MD3)]
    }
    set returned [dict get $ours high into_line]
    if {$returned > 0} {
        lappend sentences [format "With A held high, MU4 is off, and %.1f nA of the %.1f nA at tt\
            flows from VDD through MU8 and M5 into A, so the line's driver must sink it." \
            $returned [dict get $ours high supply]]
    }
    set extracted [dict get $held tt cells iv_lsrcv_1]
    lappend sentences [format "The extracted iv_lsrcv_1 draws %.1f nA held low and %.1f nA held\
        high at tt." [dict get $extracted low supply] [dict get $extracted high supply]]
    lappend sentences [format "sg13g2_buf_1 draws %.1f nA with A held low and %.1f nA with A held\
        high at tt, because either level leaves one transistor of its input inverter in weak\
        inversion against the other, which is fully on." [dict get $theirs low supply] \
        [dict get $theirs high supply]]
    lappend sentences [format "On a lane held low iv_lsrcv_1 draws %.2f times the\
        current of sg13g2_buf_1 at tt, and on a lane held high %.2f times." \
        [measure::ratio "held low current" [dict get $ours low supply] \
            [dict get $theirs low supply]] \
        [measure::ratio "held high current" [dict get $ours high supply] \
            [dict get $theirs high supply]]]
    return [join $sentences]
}

# Say up to which load iv_lsrcv_1 swings fully at every corner, and where the next load misses
proc reach_text {corner_figures} {
    global loads
    set cell iv_lsrcv_1_schematic
    set reach [full_reach $corner_figures $cell]
    if {$reach eq ""} {
        return "iv_lsrcv_1 swings X from rail to rail at 500 MHz at every corner at none of the\
            loads, so you must buffer X or lower the rate."
    }
    set text "iv_lsrcv_1 swings X from rail to rail at 500 MHz at every corner only up to\
        $reach fF"
    set sorted [lsort -real $loads]
    if {$reach == [lindex $sorted 0]} {
        append text ", the lightest load of this study"
    }
    set next [lindex $sorted [lsearch -exact $sorted $reach]+1]
    if {$next eq ""} {
        return "$text."
    }
    set missed [lmap {process figures} $corner_figures {
        if {[comparable [dict get $figures lanes [list $cell $next]]]} continue
        set process
    }]
    return "$text. At $next fF it does not at [sentence_list $missed]."
}

# Write the document
proc document_text {devices corner_figures held stress spec corners made seconds} {
    global cells loads period wire_length wire_resistance wire_capacitance cycles window_lead
    global window_load window_limit settle_limit timed_share boosted_pmos stress_bench spec_benches
    global receiver held_load
    foreach device $devices {
        set name [dict get $device name]
        set width($name) [format %g [dict get $device w]]
        set length($name) [format %g [dict get $device l]]
        set fingers($name) [dict get $device ng]
    }
    foreach type {nmos pmos} {
        set widest($type) [format %.2f [measure::greatest [lmap device $devices {
            if {![string match *$type [dict get $device model]]} continue
            expr {[dict get $device w] / [dict get $device ng]}
        }]]]
    }
    set vdds {}
    foreach corner $corners {
        dict set vdds [dict get $corner process] [dict get $corner vdd]
    }
    set stress_figures [dict get $stress devices]
    set first [lindex [dict values [lindex [dict values $stress_figures] 0]] 0]
    set junction_limit [dict get $first junction limit]
    set terminal_limit [dict get $first terminal limit]

    set text "# iv_lsrcv_1 receiver study\n\n"
    append text [report::paragraph "iv_lsrcv_1 is the receiver at the far end of a low-swing\
        lane. It takes the line that iv_lsdrv_4 drives, which rests about a threshold away from\
        each rail, and restores it to full swing (X = A). It is rebuilt for SG13G2 from the\
        lf-converter of the thesis *Contributions to the CMOS design of drivers and logic-level\
        restorers in high-performance systems and interconnects* (chapter 4, section 4.2,\
        table 4.1). iv_lsrcv_1 is given both as its schematic and as the netlist that sign-off\
        extracts from its layout, side by side in every table but the boost window samples,\
        which probe node 2 of the schematic."]

    append text "\n## Circuit\n\n"
    append text [report::paragraph "The input stage is an inverter whose two halves take\
        different gates. MD3 pulls the inner node out down from A, and MU4 pulls it up with its\
        gate on node 2. While A is low, M5 passes the line to node 2, so MU4 turns on. While A\
        is high, node 2 must sit at VDD or above to turn MU4 off, because the line's high level\
        lies well below VDD. M5 brings node 2 up with the line to at most one threshold below\
        VDD, and the boost lifts it the rest of the way. nb is a full-swing copy of A, made\
        from out by the inverter XIB. While out is high, MU0 precharges node 1 to VDD. When A\
        rises, out falls, MU1 joins node 1 to node 2, and nb rises under the capacitor Cb (MCB,\
        an sg13_lv_nmos of $width(MCB) um by $length(MCB) um in $fingers(MCB) fingers, with its\
        gate plate on node 1 and its source and drain on nb). Cb lifts node 1 above VDD, and\
        node 1 lifts node 2 through MU1. MU8 is a weak keeper of node 2, and the output\
        inverter XIO gives X = not out."]
    append text \n
    append text [report::paragraph "The table lists every transistor as the schematic gives\
        it, with its nets in drain, gate, source and bulk order and the group that the\
        schematic puts it in. The schematic flattens its inverters, so XIB and XIO appear as\
        their PMOS (MP) and NMOS (MN)."]
    append text \n[device_table $devices]\n
    append text [report::paragraph "The widest finger is $widest(pmos) um for sg13_lv_pmos and\
        $widest(nmos) um for sg13_lv_nmos, within the row's finger widths of 1.22 um and\
        0.81 um."]

    append text "\n## Design decisions\n\n"
    append text [report::paragraph "The figure of the thesis is not part of its text, so the\
        wiring follows the prose of section 4.2. The cell departs from that section as listed\
        below, each time for the reason given."]
    append text \n
    set decisions [list \
        "Node 1 is precharged to VDD, and the gate plate of Cb sits on node 1. The thesis\
            precharges node 1 to Vddl, a diode drop below VDD, and boosts node 2. With the gate\
            plate on node 2, which starts one threshold below VDD, the sg13_lv_nmos capacitor\
            left inversion part way up its step, and 8 fF of wiring on node 2 in the first\
            layout held node 2 0.2 V below VDD. On node 1 Cb starts in deep inversion. The cell\
            therefore has no Vddl and no diode to make it." \
        "MU1 takes its gate from out, so it joins node 1 to node 2 as soon as out starts to fall,\
            and node 2 starts the boost near VDD. The thesis gates MU1 from a copy of out made by\
            a source driver, which the cell does not have either." \
        "Cb is fed from nb, an inner full-swing copy of A, so its step is VDD at every corner. A\
            Cb fed by the line's own step, which varies with the driver, the wire and the corner,\
            can't keep node 2 below VDD + 0.3 V at the fast corner." \
        "MU0 takes its gate from nb rather than from A. A gate on A would sit at the line's\
            far-end low level of 0.3 V to 0.4 V and leave MU0 barely on." \
        "M5 has its gate at VDD, so it clips node 2 at one threshold below VDD before the boost,\
            and the boosted level does not depend on the line's swing." \
        "Every PMOS, MU0 and MU1 included, sits in the row's NWell at VDD, where the thesis ties\
            the wells of MU0 and MU1 to node 1. A diffusion on node 1 or node 2 is then forward\
            biased by as much as that node rises above VDD, which the boost window below\
            bounds." \
        "MU8, which is not in the thesis, is a weak keeper ($width(MU8) um by $length(MU8) um)\
            that holds node 2 at VDD while out is low. Once the boost has leaked away, a 1 held\
            on A would otherwise let node 2 fall to the line's level through M5, and MU4 would\
            conduct against MD3. A 0 held on A needs no keeper, because M5 then holds node 2 at\
            the line's level." \
        "The output inverter XIO has the sizes of the output stage of sg13g2_buf_1, so the two\
            cells drive their loads alike." \
        "Cb sets the boost window. Its upper edge is the junction bound of the stress rows at\
            1.32 V and its lower edge is node 2 within 0.1 V of VDD at tt and ss. Wiring on node 2\
            lowers the boost by about 0.045 V for each 2 fF, so Cb was sized to keep both edges\
            with no wiring and with 6 fF added on node 2 and 2 fF on node 1 (design probes on the\
            schematic, not rerun here). The layout puts about 1.8 fF on node 2 and 1.0 fF on\
            node 1, and the tables below give both netlists."]
    set missed {}
    dict for {run figures} $stress_figures {
        dict for {device kinds} $figures {
            if {[dict get $kinds terminal status] ne "met" && $device ni $missed} {
                lappend missed $device
            }
        }
    }
    if {[llength $missed] == 0} {
        lappend decisions "No device was moved to the thick-oxide sg13_hv_nmos or sg13_hv_pmos.\
            Every stress row is within the thin-oxide rating of $terminal_limit V at every\
            stress point on both netlists, as the stress table below shows."
    } else {
        lappend decisions "No device was moved to the thick-oxide sg13_hv_nmos or sg13_hv_pmos,\
            but the stress table below shows [sentence_list $missed] past the thin-oxide rating\
            of $terminal_limit V, so that choice must be revisited."
    }
    append text [bullet_list $decisions]

    append text "\n## Test bench\n\n"
    append text [report::paragraph [format "Each corner is one ngspice run: tt at 25 C and\
        %s V, ss at 125 C and %s V, and ff at -40 C and %s V, with the models mos_tt, mos_ss\
        and mos_ff. In each run one 500 MHz source with 100 ps edges drives a lane for every\
        cell and load. A lane is sg13g2_inv_4, then iv_lsdrv_4, then %g um of Metal3 at %g ohm\
        and %g fF per um as three pi sections, then the receiver under test with its own\
        supply source, loaded by CL. sg13g2_inv_4 and iv_lsdrv_4 are the netlists that\
        sign-off extracts with rc parasitics from their layouts, and so are iv_lsrcv_1 and\
        sg13g2_buf_1 in the rows marked extracted. The rows marked schematic are the CDL of\
        each cell, with every transistor turned into an instance of the kit's model\
        subcircuit. Compare the two schematic rows for a like-for-like pair, and the two rows\
        of each cell for the effect of its layout." [dict get $vdds tt] [dict get $vdds ss] \
        [dict get $vdds ff] $wire_length $wire_resistance [expr {$wire_capacitance * 1e15}]]]
    append text \n
    append text [report::paragraph [format "A run lasts %d cycles and half a period more, so\
        that the last edge of X ends inside the run, and the last two whole cycles are\
        measured. A low and A high are the least and greatest voltage of A over those cycles,\
        and likewise for X. A delay runs from A crossing the middle of its own swing to X\
        crossing half VDD, and each of rise and fall is the mean of the two cycles. Energy per\
        cycle is VDD times the charge drawn from the receiver's own supply over the two\
        cycles, halved. Where X swings from rail to rail, the energy holds CL x VDD^2 (%g fJ\
        at %d fF and %s V) as well as the cell's own switching, short-circuit and static\
        current. Power is that energy over the %g ns period. The power-delay product is the\
        power times the mean of the rise and fall delays, as in section 4.3 of the thesis.\
        Energy that the receiver draws from the line is paid by iv_lsdrv_4 and is in neither\
        cell's figure." $cycles [expr {[lindex $loads 0] * [dict get $vdds tt] ** 2}] \
        [lindex $loads 0] [dict get $vdds tt] [expr {$period * 1e9}]]]
    append text \n
    append text [report::paragraph [format "X is timed only where it comes within %g%% of VDD\
        of each rail. Where it passes half VDD but stops short of that, the delay and the PDP\
        read partial swing, and where it does not pass half VDD they read no swing. Energy and\
        power are given in every case." [expr {$timed_share * 100}]]]
    dict for {label places} [partial_lanes $corner_figures] {
        append text \n
        append text [report::paragraph [format "For %s, X stops more than %g%% of VDD short of a\
            rail %s. There the load takes CL x VDD x (X high - X low) in a cycle rather than CL\
            x VDD^2." $label [expr {$settle_limit * 100}] [sentence_list $places]]]
    }

    append text "\n## Delay, energy and power-delay product\n"
    foreach corner $corners {
        set process [dict get $corner process]
        append text "\n### $process, [dict get $corner temp] C, [dict get $corner vdd] V\n\n"
        append text [corner_table [dict get $corner_figures $process]]
    }
    append text \n
    lassign [schematic_comparison $corner_figures] compared less_energy shorter
    set verdict ""
    if {$compared > 0 && $less_energy == 0 && $shorter == 0} {
        set verdict " In this lane sg13g2_buf_1 restores the line faster and with less energy\
            than iv_lsrcv_1 wherever both swing fully."
    }
    append text [report::paragraph "Over the three corners both schematics swing from rail to\
        rail and are timed at $compared of the [expr {[llength $loads] * 3}] points.\
        iv_lsrcv_1 takes less energy than sg13g2_buf_1 at $less_energy of them and has the\
        shorter mean delay at $shorter.$verdict"]
    append text \n
    set tt [dict get $corner_figures tt lanes]
    set sentences {}
    set left {}
    foreach load $loads {
        set ours [dict get $tt [list iv_lsrcv_1_schematic $load]]
        set kit [dict get $tt [list sg13g2_buf_1_schematic $load]]
        if {![comparable $ours] || ![comparable $kit]} {
            lappend left "$load fF"
            continue
        }
        lappend sentences [format "At %d fF iv_lsrcv_1 takes %.1f fJ a cycle against %.1f fJ\
            for sg13g2_buf_1 (%.2f times), with a mean delay of %.1f ps against %.1f ps and a\
            power-delay product of %.2f fJ against %.2f fJ." $load [dict get $ours energy] \
            [dict get $kit energy] [measure::ratio energy [dict get $ours energy] \
            [dict get $kit energy]] [dict get $ours delay] [dict get $kit delay] \
            [dict get $ours pdp] [dict get $kit pdp]]
    }
    if {[llength $left] > 0} {
        lappend sentences "At [sentence_list $left] at least one of them does not swing from\
            rail to rail, so they are not compared there."
    }
    append text [report::paragraph "At tt the two schematics compare as follows. [join $sentences]"]
    append text \n
    set lane [dict get $tt [list $receiver $window_load]]
    set kit_lane [dict get $tt [list sg13g2_buf_1_schematic $window_load]]
    set slow ""
    if {[comparable $lane] && [comparable $kit_lane]} {
        set slow [format "At tt and %d fF X of iv_lsrcv_1 falls in %.1f ps and rises in %.1f ps,\
            against %.1f ps for the fall of sg13g2_buf_1. " $window_load [dict get $lane fall] \
            [dict get $lane rise] [dict get $kit_lane fall]]
    }
    append text [report::paragraph "${slow}The fall is the slower edge, because when A falls M5\
        must empty node 2, and through MU1 node 1 and Cb, into the line until node 2 lies |Vtp|\
        below VDD, where MU4 turns on and out can rise. The line's driver sinks that charge on\
        every falling edge."]
    append text \n
    append text [report::paragraph "These figures were made by `tclsh study/iv_lsrcv_1.tcl`\
        $made."]

    append text "\n## Restoring and holding\n\n"
    append text [report::paragraph "The S4 rows hold the levels of X in steady 500 MHz operation,\
        with iv_lsdrv_4 driving iv_lsrcv_1 through 1 mm and through 440 um of the same wire,\
        each into 50 fF. The S12 rows hold them after A has been held at each level for\
        100 us, through 1 mm and with no wire. Both give the worst level of X as a share of\
        VDD, and each corner runs at its own supply and temperature. The row lsrcv_boost gives\
        VDD minus node 2 at the end of the high half-cycle, through 1 mm and with no wire at\
        50 fF, and binds at tt and ss only, the lower edge of the boost window below."]
    append text \n[spec_table $spec $corners]\n
    append text [report::paragraph "[runs_text $spec_benches], which the study ran $made."]

    append text "\n## Held input\n\n"
    append text [report::paragraph "An idle lane holds A at one of the line's far-end levels,\
        which lie well inside the rails, so the input stage of neither cell is fully off. The\
        table gives the current that each cell draws from its own supply with A held at the\
        far-end low and high level of the lane. The levels are A low and A high of the cell's own\
        $held_load fF lane at the same corner, as the corner tables above give them. Each corner\
        is one ngspice operating point at its own supply and temperature, in which every cell\
        has its own supply source and A is a DC source at the level."]
    append text \n
    set gaps [lmap corner $corners {
        set process [dict get $corner process]
        format "%.1f mV at %s" [expr {([dict get $vdds $process] \
            - [dict get $held $process node2]) * 1e3}] $process
    }]
    append text [report::paragraph "With A held high, iv_lsrcv_1 keeps MU4 off only while node 2\
        lies at VDD, and once the boost has leaked away the keeper MU8 holds it there. An\
        operating point reproduces that state, with node 2 below VDD by [sentence_list $gaps].\
        It can't show the boosted level above VDD, which the boost window below gives for\
        steady operation."]
    append text \n[held_table $held $corners]\n
    append text [report::paragraph [held_findings $held $devices]]
    append text \n
    append text [report::paragraph "These figures were made by `tclsh study/iv_lsrcv_1.tcl`\
        $made."]

    lassign [window_tables $corner_figures [dict get $stress diffusion] $corners $vdds \
        $junction_limit] low high
    append text "\n## Boost window\n\n"
    append text [report::paragraph [format "While A is high, node 2 must lie close enough to\
        VDD to hold MU4 off, and no higher above VDD than the PMOS diffusions on nodes 1 and 2\
        can take without forward-biasing their junctions to the NWell. Node 2 of the schematic\
        is sampled %g ps before A crosses the middle of its swing on its way down, which is the\
        end of the high half-cycle, with 1 mm of wire and %d fF at tt and ss. It must lie at\
        most %g V below VDD. The larger gap of the two measured cycles is taken, and a negative\
        gap means that node 2 lies above VDD. The row lsrcv_boost above gives the gap of both\
        netlists." \
        [expr {$window_lead * 1e12}] $window_load $window_limit]]
    append text \n$low\n
    append text [report::paragraph "These samples were made by `tclsh study/iv_lsrcv_1.tcl`\
        $made."]
    append text \n
    append text [report::paragraph "The upper edge is the highest PMOS diffusion on a boosted\
        net over VDD at each stress point, the greatest junction forward bias of\
        [sentence_list $boosted_pmos] there, for each netlist. It must stay at most\
        $junction_limit V."]
    append text \n$high\n
    append text [report::paragraph "[runs_text $stress_bench], which the study ran $made."]

    append text "\n## Device stress\n\n"
    append text [report::paragraph "The stress rows hold every device with a terminal on node 1\
        or node 2, the nets that can rise above VDD. iv_lsdrv_4 drives iv_lsrcv_1 at\
        500 MHz through 1 mm and with no wire, which gives the receiver the largest step, into\
        50 fF. The rows run at every corner at 1.32 V, at -40 C and at 125 C. The terminal\
        voltage is the largest of |VGS|, |VGD|, |VGB| and |VDS| over time and\
        both lanes, and the junction forward bias is that of the source or drain to the bulk,\
        negative where both stay reverse biased. Each is given at its worst point, for the\
        schematic and for the extracted netlist."]
    append text \n[stress_table $stress_figures $corners]\n
    append text [report::paragraph "[runs_text $stress_bench], which the study ran $made."]

    append text "\n## Limits\n\n"
    append text [report::paragraph "[reach_text $corner_figures] The cell therefore suits a short\
        local net, such as the input of a flip-flop, and a longer or heavier net must be buffered\
        after X. The S4 and S12 rows are run at 50 fF, so they cover no heavier load."]
    append text \n
    append text [report::paragraph "At 0.8 V iv_lsrcv_1 does not restore the line at 500 MHz.\
        `signoff sim signoff/ivlane.toml lsrcv_restore --at vdd=0.8`, run on the extracted\
        netlists of the present layout on 2026-12-20 and not rerun by this study, left the low\
        level of X at 43% of VDD at tt, where S4 allows 10%. At ss the far end of the line did\
        not swing, because iv_lsdrv_4 does not swing at 0.8 V there. A lower rate was not\
        tried."]

    append text "\n## Run\n\n"
    append text [report::paragraph [format "The study was run by `tclsh study/iv_lsrcv_1.tcl`\
        %s and took %.0f s on one core, sign-off runs included. It extracts sg13g2_buf_1 and\
        sg13g2_inv_4 with `signoff extract signoff/kit.toml sg13g2_buf_1 sg13g2_inv_4` and\
        iv_lsdrv_4 with `signoff extract signoff/ivlane.toml iv_lsdrv_4` where their netlists\
        are missing from build/extracted. It stops at once if build/extracted lacks\
        iv_lsrcv_1, so you must run `signoff extract signoff/ivlane.toml iv_lsrcv_1` on the\
        current layout first. The decks, logs and schematic netlists are left in\
        build/study/iv_lsrcv_1, and each sign-off run in its own folder under build/signoff."\
        $made $seconds]]
    return $text
}

# Extract the netlists that are missing
proc extracted_netlists {folder} {
    set netlists {}
    foreach {config cells} {signoff/kit.toml {sg13g2_buf_1 sg13g2_inv_4}
            signoff/ivlane.toml {iv_lsdrv_4}} {
        set missing [lmap cell $cells {
            if {[file exists [file join $folder $cell.spice]]} continue
            set cell
        }]
        if {[llength $missing] > 0} {
            puts "lsrcv study: signoff extract $config $missing"
            if {[catch {exec signoff extract $config {*}$missing 2>@1} output]} {
                error "signoff extract $config $missing failed: $output"
            }
        }
    }
    foreach {cell order} {sg13g2_inv_4 {Y A VDD VSS} iv_lsdrv_4 {X A VDD VSS}
            sg13g2_buf_1 {X A VDD VSS}} {
        set path [file join $folder $cell.spice]
        if {![file exists $path]} {
            error "$path is missing after signoff extract"
        }
        lappend netlists [spice::checked_netlist $path $cell $order]
    }
    return $netlists
}

# Check the extracted netlist of the receiver, which signoff extract must have written
proc receiver_netlist {folder} {
    set path [file join $folder iv_lsrcv_1.spice]
    if {![file exists $path]} {
        error "$path is missing, so the receiver has no extracted figures. Run\
            `signoff extract signoff/ivlane.toml iv_lsrcv_1` on its layout first."
    }
    return [spice::checked_netlist $path iv_lsrcv_1 {X A VDD VSS}]
}

# Give the signoff sim command of one bench and run, each run in its own folder
proc signoff_command {bench run} {
    global signoff_runs
    return [list signoff sim signoff/ivlane.toml $bench \
        {*}[dict get $signoff_runs $run options] -j 1 --out build/signoff/ivlane.sim.$bench.$run]
}

# Name the commands of some benches, run by run
proc runs_text {benches} {
    global signoff_runs
    set parts {}
    foreach run [dict keys $signoff_runs] {
        set commands [lmap bench $benches {
            string cat "`[signoff_command $bench $run]`"
        }]
        lappend parts "[sentence_list $commands] for the $run netlist"
    }
    return "These figures were made by [join $parts { and by }]"
}

# Say whether every row that signoff reports was measured, met or missed
proc rows_measured {output} {
    if {[regexp -line {^SIGNOFF ERROR} $output]} {
        return 0
    }
    set rows [regexp -all -inline -line {^row \S+, .*$} $output]
    if {[llength $rows] == 0} {
        return 0
    }
    foreach line $rows {
        if {![regexp {^row \S+, (?:met|missed)\y} $line]} {
            return 0
        }
    }
    return 1
}

# Run one sign-off bench and read its values, which must be of the run's netlist
#
# signoff sim exits non-zero when a row is missed as well as when a run fails. A missed row is
# a result that the tables show, so only a row that was not measured fails here.
proc signoff_values {bench run} {
    global root signoff_runs
    set command [signoff_command $bench $run]
    puts "lsrcv study: $command"
    set log [file join $root build/study/iv_lsrcv_1/signoff_$bench.$run.txt]
    file mkdir [file dirname $log]
    set started [clock milliseconds]
    set status [catch {exec {*}$command >& $log}]
    puts [format "lsrcv study: %s on the %s netlist finished in %.1f s" $bench $run \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    set file [open $log r]
    set output [string trim [read $file]]
    close $file
    if {$status && ![rows_measured $output]} {
        error "signoff sim $bench on the $run netlist failed:\
            [join [lrange [split $output \n] end-9 end] \n]"
    }
    if {$status} {
        puts "lsrcv study: $bench misses a row on the $run netlist, which the tables show"
    }
    return [read_values [file join $root [lindex $command end] spec/values.csv] \
        [dict get $signoff_runs $run netlist]]
}

# Run the study and write the document
proc study {} {
    global root env stress_bench spec_benches boosted_pmos window_corners signoff_runs
    global extracted_folder
    set started [clock milliseconds]
    cd $root
    if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}
    set env(PDK) ihp-sg13g2
    set folder $root/build/study/iv_lsrcv_1
    set document doc/study/iv_lsrcv_1.md
    set cdl cells/iv_lsrcv_1/iv_lsrcv_1.cdl
    set kit_cdl $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
    file mkdir $folder

    # Read the corners and rows
    set config [config::load signoff/ivlane.toml]
    set corners [config::corners $config]
    if {[lmap corner $corners {dict get $corner process}] ne {tt ss ff}} {
        error "the study expects the corners tt, ss and ff, in that order"
    }

    # Write the schematics and find the extracted netlists
    set receiver_extracted [receiver_netlist [file join $root $extracted_folder]]
    spice::checked_netlist $cdl iv_lsrcv_1 {X A VDD VSS}
    spice::checked_netlist $kit_cdl sg13g2_buf_1 {X A VDD VSS}
    set netlists [list \
        [spice::schematic_netlist $cdl iv_lsrcv_1 $folder/iv_lsrcv_1_schematic.spice \
            iv_lsrcv_1_schematic] \
        [spice::schematic_netlist $kit_cdl sg13g2_buf_1 $folder/sg13g2_buf_1_schematic.spice \
            sg13g2_buf_1_schematic] \
        {*}[extracted_netlists [file join $root $extracted_folder]] $receiver_extracted]
    set devices [schematic_devices $cdl iv_lsrcv_1]

    # Run one deck a corner, one after the other
    set corner_figures {}
    set held {}
    foreach corner $corners {
        set process [dict get $corner process]
        set vdd [dict get $corner vdd]
        set run $folder/$process
        file mkdir $run
        set deck [deck_text $process [dict get $corner temp] $vdd $netlists]
        report::write $run/$process.sp "$deck\n"
        puts "lsrcv study: ngspice on $run/$process.sp ..."
        set begun [clock milliseconds]
        spice::run $run $process.sp
        set log [corner_log $run/$process.log]
        puts [format "lsrcv study: %s finished in %.1f s" $process \
            [expr {([clock milliseconds] - $begun) / 1000.0}]]
        if {[catch {corner_figures $log $vdd [expr {$process in $window_corners}]} result]} {
            error "$process: $result"
        }
        dict set corner_figures $process $result

        # Hold A at the corner's own levels
        set levels [held_levels $result]
        set run $folder/held_$process
        file mkdir $run
        report::write $run/held_$process.sp \
            "[held_deck $process [dict get $corner temp] $vdd $netlists $levels]\n"
        puts "lsrcv study: ngspice on $run/held_$process.sp ..."
        spice::run $run held_$process.sp
        if {[catch {held_figures [corner_log $run/held_$process.log] $vdd $levels} result]} {
            error "$process, A held: $result"
        }
        dict set held $process $result
    }

    # Run every sign-off bench on both netlists, and fail after the last run if any failed
    set values {}
    set failures {}
    foreach bench [concat $stress_bench $spec_benches] {
        foreach run [dict keys $signoff_runs] {
            if {[catch {signoff_values $bench $run} result]} {
                puts "lsrcv study: $bench on the $run netlist failed"
                lappend failures $result
            } else {
                dict set values $bench $run $result
            }
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }

    # Read the rows of each run
    set stress {}
    set spec {}
    foreach run [dict keys $signoff_runs] {
        set path [lindex [signoff_command $stress_bench $run] end]/spec/values.csv
        set figures [stress_figures [dict get $values $stress_bench $run] \
            [bench_rows $config $stress_bench] $corners $path]
        dict set stress devices $run $figures
        dict set stress diffusion $run [diffusion_figures $figures $boosted_pmos]
        set rows {}
        foreach bench $spec_benches {
            set path [lindex [signoff_command $bench $run] end]/spec/values.csv
            lappend rows {*}[spec_figures [dict get $values $bench $run] \
                [bench_rows $config $bench] $corners $path]
        }
        dict set spec $run $rows
    }

    # Write the document
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set made [report::run_name $root [list $document]]
    report::write $document [document_text $devices $corner_figures $held $stress $spec \
        $corners $made $seconds]
    puts [format "lsrcv study: wrote %s in %.0f s" $document $seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch study message]} {
        puts stderr "lsrcv study: $message"
        exit 1
    }
}
