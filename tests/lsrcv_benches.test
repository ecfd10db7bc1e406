# iv_lsrcv_1 bench decks and stress script

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
puts "lsrcv_benches.test: benches/stress.tcl on hand-written data, then lsrcv_stress.sp, lsrcv_restore.sp\
    and lsrcv_hold.sp with stand-in cells"

set root [pwd]
set cases [file normalize tests/cases/lsrcv]
set data [file join $cases data]
set drivers [file normalize tests/cases/benches]
set scratch [file normalize build/tests/lsrcv_runs]
file mkdir $scratch
configure -tmpdir $scratch
set ngspice ngspice
set limit 60
set runs 0
set cache {}

# Stand-in values, the same as in tests/cases/lsrcv and tests/cases/benches/ideal.spice
set vdd 1.2
set low [expr {0.05 * $vdd}]
set high [expr {0.95 * $vdd}]
set load 50e-15

# Run a bench with the ideal iv_lsdrv_4 and a stand-in iv_lsrcv_1, and return its folder
# Edits are pairs of deck text and its replacement, and each must occur exactly once.
proc run_bench {bench cells {edits {}}} {
    global root cases drivers ngspice limit runs vdd

    set path [file join $root benches $bench.sp]
    if {![file exists $path]} {
        error "benches: no deck $path"
    }
    foreach program [list $ngspice timeout] {
        if {[auto_execok $program] eq ""} {
            error "benches: no $program on the path"
        }
    }
    if {$cells ne "" && ![file exists [file join $cases $cells.spice]]} {
        error "benches: no stand-in [file join $cases $cells.spice]"
    }
    set file [open $path r]
    set text [read $file]
    close $file

    # Apply the edits
    foreach {old new} $edits {
        set count [llength [regexp -all -inline ***=$old $text]]
        if {$count != 1} {
            error "benches: '$old' occurs $count times in $bench.sp"
        }
    }
    set text [string map $edits $text]

    # Clear the folder, so that no file of an earlier run is read
    set name run[incr runs]-$bench-[expr {$cells eq "" ? "none" : $cells}]
    file delete -force [file join [temporaryDirectory] $name]
    set folder [makeDirectory $name]

    # Write the deck, with a title line because ngspice drops the first line
    set lines [list "* $bench with stand-in cells $cells" ".param vdd=$vdd" \
        ".include [file join $drivers ideal.spice]"]
    if {$cells ne ""} {
        lappend lines ".include [file join $cases $cells.spice]"
    }
    set file [open [file join $folder deck.sp] w]
    puts $file [join $lines \n]
    puts -nonewline $file $text
    close $file
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1"
    puts $file "set sourcepath = ( $drivers )"
    close $file

    # Run ngspice in the deck's folder
    set start [clock milliseconds]
    cd $folder
    set status [catch {exec timeout $limit $ngspice -b deck.sp >& run.log} message options]
    cd $root
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set log ""
    if {[file exists [file join $folder run.log]]} {
        set file [open [file join $folder run.log] r]
        set log [read $file]
        close $file
    }
    puts [format "  ngspice %s with %s: %.2f s" $bench [expr {$cells eq "" ? "no cells" : $cells}] $seconds]

    # Fail on a time-out or an error exit, with the first error line of the log
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code == 124} {
            error "benches: ngspice timed out after $limit s on $bench"
        }
        set first [lindex [regexp -inline -line {^.*[Ee]rror.*$} $log] 0]
        if {$first eq ""} {
            set first [string trim $message]
        }
        error "benches: ngspice failed on $bench: $first"
    }
    return $folder
}

# Run a bench once for each set of cells and edits, and keep its folder
proc bench_folder {bench cells {edits {}}} {
    global cache
    set key [list $bench $cells $edits]
    if {![dict exists $cache $key]} {
        dict set cache $key [run_bench $bench $cells $edits]
    }
    return [dict get $cache $key]
}

proc bench_log {bench cells {edits {}}} {
    set file [open [file join [bench_folder $bench $cells $edits] run.log] r]
    set log [read $file]
    close $file
    return $log
}

# Read the named figures of a log
proc figures {log names} {
    set values {}
    foreach name $names {
        set lines [regexp -all -inline -line "^\\s*$name\\s*=.*$" $log]
        if {[llength $lines] == 0} {
            error "benches: no figure $name in the log"
        }
        if {[llength $lines] > 1} {
            error "benches: figure $name is given [llength $lines] times"
        }
        regexp "^\\s*$name\\s*=\\s*(.*?)\\s*$" [lindex $lines 0] -> text
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
            error "benches: figure $name reads '$text', which is not a number"
        }
        dict set values $name [expr {double($text)}]
    }
    return $values
}

# Read the value of a measure line, which may go on with at=, targ= or trig=
proc measure {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> text] || ![string is double -strict $text]} {
        error "benches: no measure $name in the log"
    }
    return [expr {double($text)}]
}

# List the figures that differ from the hand values by more than the tolerance
proc differing {values expected tolerance} {
    set far {}
    dict for {name value} $expected {
        set read [dict get $values $name]
        if {abs($read - $value) > $tolerance} {
            lappend far [format "%s read %.6g, hand %.6g" $name $read $value]
        }
    }
    return $far
}

# Run the stress script and return its output
# A non-zero exit fails with its code and the message on stderr, and so does
# anything on stderr after a zero exit.
proc run_stress {arguments} {
    global root
    set errors [file join [temporaryDirectory] stress.err]
    file delete $errors
    set status [catch {exec tclsh [file join $root benches stress.tcl] {*}$arguments 2> $errors} output options]
    set message ""
    if {[file exists $errors]} {
        set file [open $errors r]
        set message [string trim [read $file]]
        close $file
        file delete $errors
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "stress: tclsh did not run: $output"
        }
        error "exit [lindex $code end]: $message"
    }
    if {$message ne ""} {
        error "stress: exit 0 with '$message' on stderr"
    }
    return $output
}

# Read every line of the script's output as NAME = NUMBER, in order
proc stress_figures {output} {
    set values {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = ([-+]?[0-9]+\.[0-9]{4})$} $line -> name value]} {
            error "stress: can't read the line '$line'"
        }
        if {[dict exists $values $name]} {
            error "stress: figure $name is given twice"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

proc stress_data {name {nets {boost mid}}} {
    global cases data
    stress_figures [run_stress [list [file join $cases small.cdl] pair {*}$nets -data [file join $data $name]]]
}

# Test helpers

puts "helpers"

test helper-no-deck {a bench that does not exist fails} -body {
    run_bench lsrcv_none levels
} -returnCodes error -result "benches: no deck $root/benches/lsrcv_none.sp"

test helper-no-stand-in {a stand-in that does not exist fails} -body {
    run_bench lsrcv_restore none
} -returnCodes error -result "benches: no stand-in $cases/none.spice"

test helper-no-receiver {a deck without the stand-in iv_lsrcv_1 fails with the ngspice error} -body {
    run_bench lsrcv_restore ""
} -returnCodes error -match glob -result {benches: ngspice failed on lsrcv_restore: *unknown subckt*iv_lsrcv_1*}

test helper-edit-missing {an edit whose text is not in the deck fails} -body {
    run_bench lsrcv_restore levels {{cx1 x1 0 5f} {cx1 x1 0 80f}}
} -returnCodes error -result {benches: 'cx1 x1 0 5f' occurs 0 times in lsrcv_restore.sp}

test helper-time-out {a run that outlasts its time limit fails} -setup {
    set limit 0.001
} -body {
    run_bench lsrcv_hold levels
} -cleanup {
    set limit 60
} -returnCodes error -result {benches: ngspice timed out after 0.001 s on lsrcv_hold}

test helper-stress-line {a line of the stress script that is not NAME = NUMBER fails} -body {
    stress_figures "mp1_stress = 1.2000\nmp1_junction = nan"
} -returnCodes error -result {stress: can't read the line 'mp1_junction = nan'}

# Stress script on hand-written data

puts "stress script on hand-written data"

# MP1 peaks at 1 ns on its VGD and its drain junction, and MN1 on its VGB at 1 ns and its
# drain junction at 2 ns
test stress-hand {figures of the PMOS and the NMOS of hand.txt} -body {
    set values [stress_data hand.txt]
    list [dict keys $values] [differing $values {mp1_stress 1.4 mp1_junction 0.2 mn1_stress 1.2 mn1_junction 0.1
        boost_over_vdd 0.2 mid_over_vdd -0.2} 1e-6]
} -result {{mp1_stress mp1_junction mn1_stress mn1_junction boost_over_vdd mid_over_vdd} {}}

test stress-left-out {MN2, with no terminal on boost or mid, is left out, and a gate on A is enough} -body {
    list [dict keys [stress_data hand.txt]] [dict keys [stress_data hand.txt A]]
} -result {{mp1_stress mp1_junction mn1_stress mn1_junction boost_over_vdd mid_over_vdd}\
    {mp1_stress mp1_junction mn2_stress mn2_junction a_over_vdd}}

# The large lane has every figure but the junction of MN1, which the small lane holds
foreach {name file} {first lane_first.txt second lane_second.txt} {
    test stress-lane-$name "the larger figure of the two lanes is kept, with the $name lane larger" -body {
        differing [stress_data $file] {mp1_stress 1.5 mp1_junction 0.3 mn1_stress 1.5 mn1_junction -0.9
            boost_over_vdd 0.3 mid_over_vdd 0.0} 1e-6
    } -result {}
}

foreach {term file expected} {VGS vgs.txt 1.3 VGD vgd.txt 1.35 VGB vgb.txt 1.25 VDS vds.txt 1.2} {
    test stress-term-[string tolower $term] "the stress of MP1 is its |$term| where that is largest" -body {
        dict get [stress_data $file] mp1_stress
    } -result $expected
}

foreach side {source drain} {
    test stress-junction-$side "the forward bias of the $side is read for a PMOS and an NMOS" -body {
        differing [stress_data $side.txt] {mp1_junction 0.25 mn1_junction 0.2} 1e-6
    } -result {}
}

test stress-past-limits {a stress of 1.66 V and a forward bias of 0.31 V are printed past 1.65 V and 0.3 V} -body {
    set output [run_stress [list $cases/small.cdl pair boost mid -data $data/past.txt]]
    set values [stress_figures $output]
    list [regexp -all -line {^mp1_stress = 1\.6600$|^mp1_junction = 0\.3100$} $output] \
        [expr {[dict get $values mp1_stress] > 1.65}] [expr {[dict get $values mp1_junction] > 0.3}]
} -result {2 1 1}

# VDD moves from 1.20 V to 1.32 V, so the larger excess is not at the larger boost
foreach {name file} {first over_first.txt last over_last.txt} {
    test stress-over-$name "boost_over_vdd is taken sample by sample, with the $name sample larger" -body {
        dict get [stress_data $file] boost_over_vdd
    } -result 0.2
}

# Failures of the stress script

puts "stress script failures"

foreach {name arguments expected} {
    no-file {small.cdl pair boost -data data/none.txt} {exit 1: stress: no data file DATA/none.txt}
    no-header {small.cdl pair boost -data data/noheader.txt}
        {exit 1: stress: DATA/noheader.txt does not start with a header line whose first column is time}
    word {small.cdl pair boost -data data/word.txt} {exit 1: stress: DATA/word.txt line 3: 'nan' is not a number}
    short-row {small.cdl pair boost -data data/short.txt} {exit 1: stress: DATA/short.txt line 3 holds 5 values for 7 columns}
    no-column {small.cdl pair boost -data data/nocolumn.txt} {exit 1: stress: the data has no column lane1_mid}
    no-lane {small.cdl pair boost -data data/nolane.txt} {exit 1: stress: no LANE_NET column in the data}
    no-device {small.cdl pair vddx -data data/hand.txt} {exit 1: stress: no device of pair touches vddx}
    no-cell {small.cdl none boost -data data/hand.txt} {exit 1: spice: CASES/small.cdl has no subcircuit none}
    odd-model {small.cdl odd boost -data data/hand.txt}
        {exit 1: stress: CASES/small.cdl: MV1 has the model sg13_hv_svaricap, which is neither nmos nor pmos}
    usage {small.cdl pair} {exit 1: usage: tclsh benches/stress.tcl CDL CELL NET ... [-data FILE]}
    nested {small.cdl nested boost -data data/hand.txt}
        {exit 1: stress: CASES/small.cdl: nested holds the instance X1, and only flat cells are read}
} {
    set paths [list small.cdl $cases/small.cdl data/ $data/]
    set expected [string map [list DATA $data CASES $cases] $expected]
    test stress-fail-$name "the stress script fails with a message ($name)" -body {
        run_stress [string map $paths $arguments]
    } -returnCodes error -result $expected
}

test stress-fail-partial {a column missing for the second device leaves no figure of the first on stdout} -body {
    set status [catch {exec tclsh [file join $root benches stress.tcl] [file join $cases small.cdl] partial boost \
        -data [file join $data nocolumn.txt] 2>@1} output]
    list $status $output
} -result {1 {stress: the data has no column lane1_mid
child process exited abnormally}}

test stress-fail-no-data-dir {with no -data and no SIGNOFF_DIR the stress script fails} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    run_stress [list $cases/small.cdl pair boost]
} -cleanup {
    array set env $saved
} -returnCodes error -result {exit 1: stress: no -data FILE and no SIGNOFF_DIR}

# Stress bench with known node voltages

puts "stress bench with known node voltages"

# Give the source voltage at a time, linear between points and flat beyond them
proc source_at {points time} {
    set previous_time {}
    foreach {point value} $points {
        if {$time < $point} {
            if {$previous_time eq ""} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($time - $previous_time) \
                / ($point - $previous_time)}]
        }
        set previous_time $point
        set previous_value $value
    }
    return $previous_value
}

# Nets of tests/cases/lsrcv/nodes.spice, in s and V
set known {
    n1 {0 1.20 3.8e-9 1.20 4.0e-9 1.56 5e-9 1.56 5.2e-9 1.30 9e-9 1.30 9.2e-9 1.20}
    n2 {0 0.35 4e-9 0.35 4.2e-9 1.52 5e-9 1.52 5.2e-9 0.40 8e-9 0.40 8.2e-9 1.30}
    nb {0 0.1 3.8e-9 0.1 3.9e-9 1.2 9e-9 1.2 9.1e-9 0.1}
    out {0 1.24 3.6e-9 1.24 3.7e-9 0 9.3e-9 0 9.4e-9 1.24}
    vdd {0 1.2}
    vss {0 0}
}

# Devices of the schematic on n1 or n2: type, drain, gate, source and bulk
set boosted {
    mu4 {p out n2 vdd vdd}
    m5 {n n2 vdd a vss}
    mcb {n nb n1 nb vss}
    mu0 {p n1 nb vdd vdd}
    mu1 {p n2 out n1 vdd}
    mu8 {p n2 out vdd vdd}
}

# A of the bare lane: the stand-in inverter delays IN by 20 ps and the ideal
# driver maps it from 0.85 V at IN = 0 to 0.30 V at IN = VDD.
proc bare_a {} {
    set points {}
    for {set cycle 0} {$cycle < 7} {incr cycle} {
        foreach {time value} {0.5e-9 0.85 0.6e-9 0.30 1.5e-9 0.30 1.6e-9 0.85} {
            lappend points [expr {$time + 2e-9 * $cycle + 20e-12}] $value
        }
    }
    return $points
}

# Stress and forward bias of one device from its terminal voltages
proc device_hand {type d g s b} {
    set stress [expr {max(abs($g - $s), abs($g - $d), abs($g - $b), abs($d - $s))}]
    if {$type eq "p"} {
        set junction [expr {max($s - $b, $d - $b)}]
    } else {
        set junction [expr {max($b - $s, $b - $d)}]
    }
    list $stress $junction
}

# Figures of the bare lane, and bounds of the 1 mm lane
# Every net is linear between the corners, so each figure peaks at a corner. A
# of the 1 mm lane is an RC copy of the driver, which stays within 0.30 V and
# 0.85 V, so its bound takes A at both.
proc stress_hand {} {
    global known boosted
    set result {}
    set waves [dict merge $known [dict create a [bare_a]]]
    set times {0.0 12.5e-9}
    dict for {net points} $waves {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]

    foreach lane {bare wire} {
        foreach choice [expr {$lane eq "bare" ? "exact" : {0.30 0.85}}] {
            foreach time $times {
                set at {}
                dict for {net points} $waves {
                    dict set at $net [source_at $points $time]
                }
                if {$choice ne "exact"} {
                    dict set at a $choice
                }
                set figures {}
                dict for {device terminals} $boosted {
                    lassign $terminals type d g s b
                    lassign [device_hand $type [dict get $at $d] [dict get $at $g] [dict get $at $s] \
                        [dict get $at $b]] stress junction
                    dict set figures ${device}_stress $stress
                    dict set figures ${device}_junction $junction
                }
                foreach net {n1 n2} {
                    dict set figures ${net}_over_vdd [expr {[dict get $at $net] - [dict get $at vdd]}]
                }
                dict for {name value} $figures {
                    if {![dict exists $result $lane $name] || $value > [dict get $result $lane $name]} {
                        dict set result $lane $name $value
                    }
                }
            }
        }
    }
    return $result
}

# Run the command that signoff gives for the bench, in the bench's folder
proc signoff_post {bench folder} {
    global root env
    set file [open [file join $root signoff ivlane.spec.toml] r]
    set text [read $file]
    close $file

    # Find the bench's table and its post line
    set start [string first "\nname = \"$bench\"\n" $text]
    if {$start < 0} {
        error "benches: no bench $bench in signoff/ivlane.spec.toml"
    }
    set table [string range $text $start end]
    set end [string first "\n\[" $table 1]
    if {$end > 0} {
        set table [string range $table 0 $end]
    }
    if {![regexp -line {^post = "([^"]*)"$} $table -> command]} {
        error "benches: no post command for $bench in signoff/ivlane.spec.toml"
    }
    set words [lassign $command program script]
    if {$program ne "tclsh" || $script ne "benches/stress.tcl"} {
        error "benches: post command '$command' does not run benches/stress.tcl"
    }
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $folder
    set status [catch {run_stress $words} output]
    unset env(SIGNOFF_DIR)
    array set env $saved
    if {$status} {
        error $output
    }
    return $output
}

set stress_names [list mu4_stress mu4_junction m5_stress m5_junction mcb_stress mcb_junction mu0_stress mu0_junction \
    mu1_stress mu1_junction mu8_stress mu8_junction n1_over_vdd n2_over_vdd]

test stress-bench-names {the signoff post command prints the six devices on n1 and n2 and the two nets} -body {
    dict keys [stress_figures [signoff_post lsrcv_stress [bench_folder lsrcv_stress nodes]]]
} -result $stress_names

test stress-bench-hand {every figure of the stress bench matches the hand values of the known nodes} -body {
    set values [stress_figures [signoff_post lsrcv_stress [bench_folder lsrcv_stress nodes]]]
    set hand [stress_hand]
    set above {}
    dict for {name value} [dict get $hand wire] {
        if {$value > [dict get $hand bare $name] + 1e-9} {
            lappend above $name
        }
    }
    list $above [differing $values [dict get $hand bare] 2e-4]
} -result {{} {}}

# Each value is worked from the waveforms of nodes.spice. Node 1 is boosted to 1.56 V while out
# is low, above node 2 at 1.52 V, so MU1 peaks on its VGS and MCB on its VGB. MU0 peaks on its
# VGD as nb falls under node 1, MU4 and MU8 on their VGD, and M5 on its VDS, with n2 at 1.52 V
# over A at 0.30 V.
test stress-bench-table {the figures of the stress bench match the worked table} -body {
    set values [stress_figures [signoff_post lsrcv_stress [bench_folder lsrcv_stress nodes]]]
    differing $values {
        mu4_stress 1.52 mu4_junction 0.04
        m5_stress 1.22 m5_junction -0.30
        mcb_stress 1.56 mcb_junction -0.10
        mu0_stress 1.15 mu0_junction 0.36
        mu1_stress 1.56 mu1_junction 0.36
        mu8_stress 1.52 mu8_junction 0.32
        n1_over_vdd 0.36 n2_over_vdd 0.32
    } 2e-4
} -result {}

# Restored levels

puts "restored levels"

# Levels of the RC stand-in in its periodic steady state
# The source switches at the middle of the swing of A, so it is a square wave of
# 1 ns half-cycles, and X comes within d = (high - low) k / (1 + k) of each
# level with k = exp(-1 ns / tau). The bench takes each extreme on the
# simulator's time points, up to 20 ps apart, where X turns sharply, so a low
# can read high and a high low by as much as X moves in 20 ps before the turn.
proc restore_hand {capacitors} {
    global vdd low high
    foreach capacitor $capacitors {
        set tau [expr {8e3 * $capacitor}]
        set k [expr {exp(-1e-9 / $tau)}]
        set short [expr {($high - $low) * $k / (1 + $k)}]
        lappend lows [expr {($low + $short) / $vdd}]
        lappend highs [expr {($high - $short) / $vdd}]
        lappend turns [expr {$short / $tau * 20e-12 / $vdd}]
    }
    dict create x_low_share [tcl::mathfunc::max {*}$lows] x_high_share [tcl::mathfunc::min {*}$highs] \
        turn [tcl::mathfunc::max {*}$turns]
}

# List the shares that are not within the turn of the hand values, on the side the turn allows
proc beyond_turn {values hand} {
    set far {}
    set turn [dict get $hand turn]
    foreach name {x_low_share x_high_share} sense {1 -1} {
        set excess [expr {$sense * ([dict get $values $name] - [dict get $hand $name])}]
        if {$excess < -1e-5 || $excess > $turn + 1e-5} {
            lappend far [format "%s read %.6g, hand %.6g, up to %.2g inside" $name [dict get $values $name] \
                [dict get $hand $name] $turn]
        }
    }
    return $far
}

test restore-levels {the set levels of the stand-in read as 0.05 and 0.95} -body {
    differing [figures [bench_log lsrcv_restore levels] {x_low_share x_high_share}] \
        {x_low_share 0.05 x_high_share 0.95} 1e-4
} -result {}

test restore-rc {the RC stand-in reads 0.1183 and 0.8817, its periodic steady state} -body {
    set hand [restore_hand [list $load $load]]
    list [format %.4f [dict get $hand x_low_share]] \
        [beyond_turn [figures [bench_log lsrcv_restore rc] {x_low_share x_high_share}] $hand]
} -result {0.1183 {}}

foreach {worse edits capacitors} [list \
    1 {{cx1 x1 0 50f} {cx1 x1 0 80f}} [list 80e-15 $load] \
    2 {{cx2 x2 0 50f} {cx2 x2 0 80f}} [list $load 80e-15]] {
    test restore-rc-lane$worse "lane $worse, loaded with 80 fF, sets both figures of the RC stand-in" -body {
        set hand [restore_hand $capacitors]
        list [format %.4f [dict get $hand x_low_share]] \
            [beyond_turn [figures [bench_log lsrcv_restore rc $edits] {x_low_share x_high_share}] $hand]
    } -result {0.2060 {}}
}

foreach {worse edits} {
    1 {{xdut1 x1 w13 vdd vss iv_lsrcv_1} {xdut1 x1 w13 vdd vss iv_lsrcv_1_weak}}
    2 {{xdut2 x2 w23 vdd vss iv_lsrcv_1} {xdut2 x2 w23 vdd vss iv_lsrcv_1_weak}}
} {
    test restore-weak-lane$worse "lane $worse with the weaker stand-in sets 0.10 and 0.90" -body {
        differing [figures [bench_log lsrcv_restore levels $edits] {x_low_share x_high_share}] \
            {x_low_share 0.10 x_high_share 0.90} 1e-4
    } -result {}
}

foreach {cycle cells} {first cycle_a second cycle_b} {
    test restore-$cycle-cycle "levels at 0.12 and 0.88 in the $cycle of the two cycles are read" -body {
        differing [figures [bench_log lsrcv_restore $cells] {x_low_share x_high_share}] \
            {x_low_share 0.12 x_high_share 0.88} 1e-4
    } -result {}
}

# A stuck lane must void the run, by an ngspice error or by a figure that is missing or not a number
set voided {^benches: (ngspice failed on lsrcv_(restore|hold)|no figure x_low_share|figure x_low_share reads)}

test restore-stuck {an X that stays at 0.3 VDD fails the bench} -body {
    figures [bench_log lsrcv_restore stuck] {x_low_share x_high_share}
} -returnCodes error -match regexp -result $voided

# A load of 1 uF keeps X of one lane at its level from the operating point
foreach lane {1 2} {
    test restore-stuck-lane$lane "lane $lane alone held by 1 uF fails the bench" -body {
        figures [bench_log lsrcv_restore rc [list "cx$lane x$lane 0 50f" "cx$lane x$lane 0 1u"]] \
            {x_low_share x_high_share}
    } -returnCodes error -match regexp -result $voided
}

# Held levels

puts "held levels"

# X one half-cycle after it crosses VDD / 2 on an RC edge, for each load, and the held levels
# The levels come to 1 ns of the RC tail whatever the delay of the edge.
proc hold_hand {capacitors {leak 0}} {
    global vdd low high
    set middle [expr {$vdd / 2}]
    foreach capacitor $capacitors {
        set tail [expr {exp(-1e-9 / (8e3 * $capacitor))}]
        lappend lows [expr {$low + ($middle - $low) * $tail}]
        lappend highs [expr {$high - ($high - $middle) * $tail}]

        # Let X leak toward VDD / 2 for the 99 us of each hold in droop.spice
        if {$leak} {
            set droop [expr {exp(-99e-6 / (2e9 * $capacitor))}]
            lappend lows [expr {$middle - ($middle - $low) * $droop}]
            lappend highs [expr {$middle + ($high - $middle) * $droop}]
        }
    }
    dict create x_low_share [expr {[tcl::mathfunc::max {*}$lows] / $vdd}] \
        x_high_share [expr {[tcl::mathfunc::min {*}$highs] / $vdd}]
}

# The simulator's steps along the RC tail read X up to 2.5 mV off its exponential, so
# the edge cases allow 3e-3.
test hold-rc {X of the RC stand-in 1 ns after each crossing reads 0.0869 and 0.9131} -body {
    set hand [hold_hand [list $load $load]]
    list [format %.4f [dict get $hand x_low_share]] \
        [differing [figures [bench_log lsrcv_hold rc] {x_low_share x_high_share}] $hand 3e-3]
} -result {0.0869 {}}

# Check first that the figure is the sample of the worse lane as the log gives it
foreach {worse edits capacitors} [list \
    1 {{cx1 x1 0 50f} {cx1 x1 0 80f}} [list 80e-15 $load] \
    2 {{cx2 x2 0 50f} {cx2 x2 0 80f}} [list $load 80e-15]] {
    test hold-rc-lane$worse "lane $worse, loaded with 80 fF, sets the edge samples" -body {
        set log [bench_log lsrcv_hold rc $edits]
        set values [figures $log {x_low_share x_high_share supply}]
        set samples [dict create edge_low$worse [measure $log edge_low$worse] \
            edge_high$worse [measure $log edge_high$worse]]
        set hand [hold_hand $capacitors]
        list [expr {abs([dict get $values x_low_share] * [dict get $values supply] \
                - [dict get $samples edge_low$worse]) < 1e-5
            && abs([dict get $values x_high_share] * [dict get $values supply] \
                - [dict get $samples edge_high$worse]) < 1e-5}] \
            [format %.4f [dict get $hand x_low_share]] \
            [differing [dict filter $values key x_*] $hand 3e-3]
    } -result {1 0.1443 {}}
}

test hold-droop {X that leaks to VDD / 2 through each hold reads its held levels, 0.3328 and 0.6672} -body {
    set hand [hold_hand [list $load $load] 1]
    list [format %.4f [dict get $hand x_low_share]] \
        [differing [figures [bench_log lsrcv_hold droop] {x_low_share x_high_share}] $hand 2e-4]
} -result {0.3328 {}}

# The 80 fF lane droops less, so the other lane is the worse one
foreach {worse edits capacitors} [list \
    1 {{cx2 x2 0 50f} {cx2 x2 0 80f}} [list $load 80e-15] \
    2 {{cx1 x1 0 50f} {cx1 x1 0 80f}} [list 80e-15 $load]] {
    test hold-droop-lane$worse "lane $worse, left at 50 fF, droops most and sets the held levels" -body {
        set log [bench_log lsrcv_hold droop $edits]
        set values [figures $log {x_low_share x_high_share supply}]
        set held [dict create held_low$worse [measure $log held_low$worse] \
            held_high$worse [measure $log held_high$worse]]
        set hand [hold_hand $capacitors 1]
        list [expr {abs([dict get $values x_low_share] * [dict get $values supply] \
                - [dict get $held held_low$worse]) < 1e-5
            && abs([dict get $values x_high_share] * [dict get $values supply] \
                - [dict get $held held_high$worse]) < 1e-5}] \
            [format %.4f [dict get $hand x_low_share]] \
            [differing [dict filter $values key x_*] $hand 2e-4]
    } -result {1 0.3328 {}}
}

test hold-stuck {an X that stays at 0.3 VDD fails the bench} -body {
    figures [bench_log lsrcv_hold stuck] {x_low_share x_high_share}
} -returnCodes error -match regexp -result $voided

foreach lane {1 2} {
    test hold-stuck-lane$lane "lane $lane alone held by 1 uF fails the bench" -body {
        figures [bench_log lsrcv_hold rc [list "cx$lane x$lane 0 50f" "cx$lane x$lane 0 1u"]] \
            {x_low_share x_high_share}
    } -returnCodes error -match regexp -result $voided
}


# Node 2 at the end of the high half-cycle

puts "boost window"

test boost-level {node 2 held at 1.15 V reads a gap of 0.05 V below VDD} -body {
    differing [figures [bench_log lsrcv_boost boost] node2_gap] [list node2_gap [expr {$vdd - 1.15}]] 1e-6
} -result {}

# The lower node 2 of either lane sets the gap, in both orders
foreach lane {1 2} wire {w13 w2} {
    test boost-sag-lane$lane "node 2 of lane $lane at 1.09 V sets a gap of 0.11 V, just past 0.1 V" -body {
        set edits [list "xdut$lane x$lane $wire vdd vss iv_lsrcv_1" "xdut$lane x$lane $wire vdd vss iv_lsrcv_1_sag"]
        differing [figures [bench_log lsrcv_boost boost $edits] node2_gap] [list node2_gap [expr {$vdd - 1.09}]] 1e-6
    } -result {}
}

test boost-over {node 2 above VDD in both lanes gives a negative gap} -body {
    set edits {{xdut1 x1 w13 vdd vss iv_lsrcv_1} {xdut1 x1 w13 vdd vss iv_lsrcv_1_over}
        {xdut2 x2 w2 vdd vss iv_lsrcv_1} {xdut2 x2 w2 vdd vss iv_lsrcv_1_over}}
    differing [figures [bench_log lsrcv_boost boost $edits] node2_gap] [list node2_gap [expr {$vdd - 1.25}]] 1e-6
} -result {}

# A line that never falls leaves no crossing to sample before, which must void the run
test boost-stuck-line {a lane whose line is tied to VDD fails the bench} -body {
    figures [bench_log lsrcv_boost boost {{xdrv2 w2 a2 vdd vss iv_lsdrv_4} {rtie w2 vdd 1}}] node2_gap
} -returnCodes error -match regexp -result {^benches: (ngspice failed on lsrcv_boost|no figure node2_gap|figure node2_gap reads)}

cleanupTests
