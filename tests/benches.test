# iv_lsdrv_4 bench decks

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
puts "benches.test: figures of benches/lsdrv_hold.sp, lsdrv_swing.sp and lsdrv_idle.sp with ideal stand-in cells"

set root [pwd]
set cases [file normalize tests/cases/benches]
set scratch [file normalize build/tests/bench_runs]
file mkdir $scratch
configure -tmpdir $scratch
set ngspice ngspice
set limit 60
set runs 0
set cache {}

# Stand-in values, the same as in tests/cases/benches
set vdd 1.2
set low 0.30
set high 0.85
set ramp 100e-12
set delay 20e-12
set resistor 100.0

# Run a bench with stand-in cells and return its log
# Edits are pairs of deck text and its replacement, and each must occur exactly once.
proc run_bench {bench cells {edits {}}} {
    global root cases ngspice limit runs vdd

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

    # Write the deck, with a title line because ngspice drops the first line
    set folder [makeDirectory run[incr runs]-$bench-[expr {$cells eq "" ? "none" : $cells}]]
    set lines [list "* $bench with stand-in cells $cells" ".param vdd=$vdd"]
    if {$cells ne ""} {
        lappend lines ".include [file join $cases $cells.spice]"
    }
    set file [open [file join $folder deck.sp] w]
    puts $file [join $lines \n]
    puts -nonewline $file $text
    close $file
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1"
    puts $file "set sourcepath = ( $cases )"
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

# Run a bench once for each set of cells and edits, and keep its log
proc bench_log {bench cells {edits {}}} {
    global cache
    set key [list $bench $cells $edits]
    if {![dict exists $cache $key]} {
        dict set cache $key [run_bench $bench $cells $edits]
    }
    return [dict get $cache $key]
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

# Hand model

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

# Give the time constant at a time from a list of start times and time constants
proc tau_at {taus time} {
    set tau [lindex $taus 1]
    foreach {start value} $taus {
        if {$start <= $time} {
            set tau $value
        }
    }
    return $tau
}

# Follow X through the RC exponential of each linear piece of the source
# X starts at the source voltage at the first point.
proc x_at {points taus time} {
    set starts {}
    foreach {point value} $points {
        lappend starts $point
    }
    foreach {start tau} $taus {
        lappend starts $start
    }
    set starts [lsort -real -unique $starts]
    set now [lindex $starts 0]
    set x [source_at $points $now]
    foreach next [concat [lrange $starts 1 end] [list $time]] {
        if {$next > $time} {
            set next $time
        }
        if {$next <= $now} continue
        set from [source_at $points $now]
        set to [source_at $points $next]
        set slope [expr {($to - $from) / ($next - $now)}]
        set tau [tau_at $taus $now]
        set x [expr {$to - $slope * $tau + ($x - $from + $slope * $tau) * exp(-($next - $now) / $tau)}]
        set now $next
    }
    return $x
}

# Find when X crosses a level between two times, by bisection
proc crossing {points taus level from to} {
    set sense [expr {[x_at $points $taus $from] > $level ? -1 : 1}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($from + $to) / 2}]
        if {$sense * ([x_at $points $taus $middle] - $level) < 0} {
            set from $middle
        } else {
            set to $middle
        }
    }
    return [expr {($from + $to) / 2}]
}

# Start times of the edges of A, each with its sense
proc a_edges {bench} {
    global delay
    if {$bench eq "lsdrv_hold"} {
        return [list [expr {1e-9 + $delay}] rise [expr {21e-9 + $delay}] fall]
    }
    set cycles [expr {$bench eq "lsdrv_idle" ? 11 : 12}]
    set edges {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend edges [expr {0.5e-9 + 2e-9 * $cycle + $delay}] fall
        lappend edges [expr {1.5e-9 + 2e-9 * $cycle + $delay}] rise
    }
    return $edges
}

# Source points of a stand-in that moves its source while A is inside a share of VDD
proc source_points {start edges {window {0 1}} {levels {}}} {
    global low high ramp
    if {$levels eq ""} {
        set levels [list $low $high]
    }
    lassign $levels bottom top
    lassign $window first last
    set points [list 0.0 [expr {$start eq "high" ? $top : $bottom}]]
    foreach {time sense} $edges {
        if {$sense eq "rise"} {
            lappend points [expr {$time + $first * $ramp}] $bottom [expr {$time + $last * $ramp}] $top
        } else {
            lappend points [expr {$time + (1 - $last) * $ramp}] $top \
                [expr {$time + (1 - $first) * $ramp}] $bottom
        }
    }
    return $points
}

# Hold figures of a stand-in with one resistor
proc hold_hand {resistor} {
    global vdd
    set points [source_points low [a_edges lsdrv_hold]]
    set taus [list 0.0 [expr {$resistor * 1e-12}]]
    dict create x_high_drop [expr {$vdd - [x_at $points $taus 11.05e-9]}] \
        x_low [x_at $points $taus 31.05e-9]
}

# Swing figures from the samples of both copies
# Ohms lists start times and resistances, and capacitors the loads of x1 and x5.
proc swing_hand {points ohms {capacitors {1e-12 5e-12}}} {
    set samples {}
    foreach capacitor $capacitors copy {x1 x5} {
        set taus [lmap {start value} $ohms {list $start [expr {$value * $capacitor}]}]
        set taus [concat {*}$taus]
        foreach cycle {prior last} high_time {20.5e-9 22.5e-9} {
            dict set samples $copy $cycle high [x_at $points $taus $high_time]
            dict set samples $copy $cycle low [x_at $points $taus [expr {$high_time + 1e-9}]]
        }
    }
    set swings {}
    set moves {}
    foreach cycle {prior last} {
        foreach copy {x1 x5} {
            lappend swings [expr {[dict get $samples $copy $cycle high] - [dict get $samples $copy $cycle low]}]
        }
        foreach level {low high} {
            lappend moves [expr {abs([dict get $samples x1 $cycle $level] - [dict get $samples x5 $cycle $level])}]
        }
    }
    set swing [tcl::mathfunc::min {*}$swings]
    set values [dict create swing $swing]
    if {$swing > 0} {
        dict set values level_shift [expr {[tcl::mathfunc::max {*}$moves] / $swing}]
    }
    return [list $values $samples]
}

# Idle figures of the ideal or a leaking stand-in
proc idle_hand {{leak none}} {
    global vdd low high ramp delay resistor
    set taus [list 0.0 [expr {$resistor * 1e-12}]]
    set points [source_points high [a_edges lsdrv_idle]]
    set steady_high [x_at $points $taus 20.5e-9]
    set steady_low [x_at $points $taus 21.5e-9]
    set middle [expr {($steady_high + $steady_low) / 2}]

    # Time the steady edges from A at half VDD
    set fall_start [expr {20.5e-9 + $delay}]
    set rise_start [expr {21.5e-9 + $delay}]
    set fall_steady [expr {[crossing $points $taus $middle $fall_start 21.5e-9] - $fall_start - $ramp / 2}]
    set rise_steady [expr {[crossing $points $taus $middle $rise_start 22.5e-9] - $rise_start - $ramp / 2}]

    # Take the idle levels at each idle edge, where X has settled
    set levels {}
    foreach time {100.0215e-6 200.0215e-6} {
        set creep [expr {0.1 * (1 - exp(-($time - 1e-6) / 20e-6))}]
        lappend levels [list [expr {$leak eq "low" ? $low - $creep : $low}] \
            [expr {$leak eq "high" ? $high + $creep : $high}]]
    }
    set idle_high [lindex $levels 0 1]
    set idle_low [lindex $levels 1 0]

    # Time each idle edge from its settled level, in time from the edge of A
    set fall_points [source_points high {0.0 fall} {0 1} [lindex $levels 0]]
    set rise_points [source_points low {0.0 rise} {0 1} [lindex $levels 1]]
    set fall_idle [expr {[crossing $fall_points $taus $middle 0.0 1e-9] - $ramp / 2}]
    set rise_idle [expr {[crossing $rise_points $taus $middle 0.0 1e-9] - $ramp / 2}]

    dict create x_high_drop [expr {$vdd - $idle_high}] x_low $idle_low \
        first_edge_ratio [expr {max($fall_idle / $fall_steady, $rise_idle / $rise_steady)}] \
        fall_ratio [expr {$fall_idle / $fall_steady}] rise_ratio [expr {$rise_idle / $rise_steady}]
}

# Test helper

test helper-no-dut {a deck without the stand-in iv_lsdrv_4 fails with the ngspice error} -body {
    run_bench lsdrv_hold ""
} -returnCodes error -match glob -result {benches: ngspice failed on lsdrv_hold: *unknown subckt*iv_lsdrv_4*}

test helper-no-deck {a bench that does not exist fails} -body {
    run_bench lsdrv_none ideal
} -returnCodes error -result "benches: no deck $root/benches/lsdrv_none.sp"

test helper-no-stand-in {a stand-in that does not exist fails} -body {
    run_bench lsdrv_hold none
} -returnCodes error -result "benches: no stand-in $cases/none.spice"

test helper-no-ngspice {a missing simulator fails} -setup {
    set ngspice nongspice
} -body {
    run_bench lsdrv_hold ideal
} -cleanup {
    set ngspice ngspice
} -returnCodes error -result {benches: no nongspice on the path}

test helper-time-out {a run that outlasts its time limit fails} -setup {
    set limit 0.001
} -body {
    run_bench lsdrv_idle ideal
} -cleanup {
    set limit 60
} -returnCodes error -result {benches: ngspice timed out after 0.001 s on lsdrv_idle}

test helper-edit-missing {an edit whose text is not in the deck fails} -body {
    run_bench lsdrv_swing ideal {{cx1 x1 0 2p} {cx1 x1 0 3p}}
} -returnCodes error -result {benches: 'cx1 x1 0 2p' occurs 0 times in lsdrv_swing.sp}

test helper-figures {the figure lines of a log are read and the measure lines with them} -body {
    set file [open $cases/logs/swing.log r]
    set log [read $file]
    close $file
    figures $log {swing level_shift high_1p_prior}
} -result {swing 0.39892 level_shift 0.18923 high_1p_prior 0.8499477}

foreach {name expected} {
    no_figure {benches: no figure swing in the log}
    unsubstituted {benches: figure swing reads '$&swing', which is not a number}
    nan {benches: figure swing reads 'nan', which is not a number}
    unit {benches: figure swing reads '0.39892 V', which is not a number}
    twice {benches: figure swing is given 2 times}
} {
    test helper-garbled-$name "a garbled log ($name) fails" -body {
        set file [open $cases/logs/$name.log r]
        set log [read $file]
        close $file
        figures $log {swing level_shift}
    } -returnCodes error -result $expected
}

# Hold levels

puts "hold levels"

test hold-ideal {x_low and x_high_drop of the 100 ohm stand-in are 0.30 V and 0.35 V} -body {
    set values [figures [bench_log lsdrv_hold ideal] {x_low x_high_drop}]
    list [differing $values [hold_hand 100] 1e-3] [differing $values {x_low 0.30 x_high_drop 0.35} 1e-3]
} -result {{} {}}

test hold-tail {the 2 kohm stand-in is read on its RC tail 10 ns after each edge of A} -body {
    set values [figures [bench_log lsdrv_hold tail] {x_low x_high_drop}]
    differing $values [hold_hand 2000] 2e-4
} -result {}

# Swing and level shift

puts "swing and level shift"

# Compare a swing run with the hand figures
proc swing_case {cells points ohms {edits {}} {capacitors {1e-12 5e-12}}} {
    set values [figures [bench_log lsdrv_swing $cells $edits] {swing level_shift}]
    lassign [swing_hand $points $ohms $capacitors] expected
    concat [differing [dict filter $values key swing] [dict filter $expected key swing] 1e-3] \
        [differing [dict filter $values key level_shift] [dict filter $expected key level_shift] 1e-3]
}

set ideal_points [source_points high [a_edges lsdrv_swing]]

test swing-ideal {swing and level_shift of the ideal stand-in} -body {
    swing_case ideal $ideal_points {0.0 100}
} -result {}

test swing-loads-swapped {the same figures with the capacitors of the copies swapped} -body {
    list [swing_case ideal $ideal_points {0.0 100} {{cx1 x1 0 1p} {cx1 x1 0 5p} {cx5 x5 0 5p} {cx5 x5 0 1p}} \
        {5e-12 1e-12}] [dict get [lindex [swing_hand $ideal_points {0.0 100} {5e-12 1e-12}] 0] swing]
} -match glob -result {{} 0.398*}

# Step the output resistor so that each sample in turn moves most between the loads
# Each case checks its own premise, the greatest move by 3 mV and the lesser swing of the cycles.
foreach {cells window schedule cycle level} {
    move_last_low {0 1} {0.0 100 21.95e-9 150} last low
    move_last_high {0 1} {0.0 100 20.95e-9 150} last high
    move_prior_high {0 1} {0.0 150 20.95e-9 100} prior high
    move_prior_low {0 0.5} {0.0 150 21.95e-9 100} prior low
} {
    test swing-$cells "the $level level of the $cycle cycle moves most and the $cycle cycle swings least" -body {
        set points [source_points high [a_edges lsdrv_swing] $window]
        set samples [lindex [swing_hand $points $schedule] 1]
        set moves {}
        set swings {}
        foreach name {prior last} {
            foreach side {low high} {
                lappend moves [expr {abs([dict get $samples x1 $name $side] - [dict get $samples x5 $name $side])}] \
                    $name-$side
            }
            dict set swings $name [expr {[dict get $samples x5 $name high] - [dict get $samples x5 $name low]}]
        }
        set moves [lsort -real -decreasing -stride 2 $moves]
        set other [expr {$cycle eq "prior" ? "last" : "prior"}]
        list [swing_case $cells $points $schedule] [lindex $moves 1] \
            [expr {[lindex $moves 0] > [lindex $moves 2] + 3e-3}] \
            [expr {[dict get $swings $cycle] < [dict get $swings $other] - 0.01}]
    } -result [list {} $cycle-$level 1 1]
}

test swing-small {a swing of 7 mV still gives level_shift} -body {
    set points [source_points high [a_edges lsdrv_swing] {0 1} {0.595 0.605}]
    list [swing_case small $points {0.0 100}] \
        [format %.4f [dict get [lindex [swing_hand $points {0.0 100}] 0] swing]]
} -result {{} 0.0073}

test swing-stuck {an X that does not move swings 0 V and gives no level_shift} -body {
    set log [bench_log lsdrv_swing stuck]
    list [figures $log swing] [regexp -line {^\s*level_shift\s*=} $log] \
        [regexp -line {^level_shift is not given, because the least swing is 0 V$} $log]
} -result {{swing 0.0} 0 1}

# Toggle X on every second falling edge of A, so X1 is low at one high sample
foreach {cells first_rise cycle} {alternate_prior 0.52e-9 prior alternate_last 2.52e-9 last} {
    set points [list 0.0 $low]
    for {set rise $first_rise} {$rise < 24e-9} {set rise [expr {$rise + 4e-9}]} {
        lappend points $rise $low [expr {$rise + $ramp}] $high [expr {$rise + 2e-9}] $high \
            [expr {$rise + 2e-9 + $ramp}] $low
    }
    set alternate_points($cells) $points

    test swing-$cells "X toggled every second cycle swings negative in the $cycle cycle and gives no level_shift" -body {
        set log [bench_log lsdrv_swing $cells]
        set expected [dict get [lindex [swing_hand $alternate_points($cells) {0.0 100}] 0] swing]
        set swing [dict get [figures $log swing] swing]
        list [expr {abs($swing - $expected) < 1e-3}] [expr {$expected < -0.5}] \
            [regexp -line {^\s*level_shift\s*=} $log] \
            [regexp -line {^level_shift is not given, because the least swing is -0\.5\d* V$} $log]
    } -result {1 1 0 1}
}

# Idle levels and first edge

puts "idle levels and first edge"

test idle-ideal {idle levels of the ideal stand-in and a first edge ratio of 1} -body {
    set values [figures [bench_log lsdrv_idle ideal] {x_low x_high_drop first_edge_ratio}]
    set expected [idle_hand]
    list [differing $values [dict filter $expected key x_low x_high_drop] 1e-3] \
        [differing $values {x_low 0.30 x_high_drop 0.35} 1e-3] \
        [differing $values {first_edge_ratio 1.0} 0.01]
} -result {{} {} {}}

test idle-leak-high {a high level that creeps up while idle slows the first fall} -body {
    set values [figures [bench_log lsdrv_idle leak_high] {x_low x_high_drop first_edge_ratio}]
    set expected [idle_hand high]
    list [differing $values [dict filter $expected key x_low x_high_drop] 1e-3] \
        [differing $values [dict filter $expected key first_edge_ratio] \
            [expr {0.02 * [dict get $expected first_edge_ratio]}]] \
        [expr {[dict get $expected fall_ratio] > 1.1 && [dict get $expected rise_ratio] < 1}]
} -result {{} {} 1}

test idle-leak-low {a low level that creeps down while idle slows the first rise} -body {
    set values [figures [bench_log lsdrv_idle leak_low] {x_low x_high_drop first_edge_ratio}]
    set expected [idle_hand low]
    list [differing $values [dict filter $expected key x_low x_high_drop] 1e-3] \
        [differing $values [dict filter $expected key first_edge_ratio] \
            [expr {0.02 * [dict get $expected first_edge_ratio]}]] \
        [expr {[dict get $expected rise_ratio] > 1.1 && [dict get $expected fall_ratio] < 1}]
} -result {{} {} 1}

# Closed forms

puts "closed forms"

# Check the swing against the periodic RC solution of the 5 pF copy
# The source ramps over 100 ps, which scales each exponential by sinh(x) / x with x the
# half ramp over tau. X is sampled 20 ps before each source ramp starts.
test hand-swing {the swing is high less low of the 5 pF copy, 0.3989 V, not its negative or double} -body {
    set half [expr {($high - $low) / 2}]
    set tau 0.5e-9
    set x [expr {$ramp / (2 * $tau)}]
    set scale [expr {sinh($x) / $x}]
    set start [expr {$half - 2 * $half * $scale * exp(-(1e-9 - $ramp / 2) / $tau) / (1 + exp(-1e-9 / $tau))}]
    set sample [expr {$half - 2 * $half * $scale * exp(-(1e-9 - $ramp / 2 - $delay) / $tau) \
        + ($half - $start) * exp(-(1e-9 - $delay) / $tau)}]
    set hand [expr {2 * $sample}]
    set swing [dict get [figures [bench_log lsdrv_swing ideal] swing] swing]
    list [format %.4f $hand] [expr {abs($swing - $hand) < 1e-3}]
} -result {0.3989 1}

# Check the ratio against the delays of a step source, ln of the start over the middle
test hand-first-edge {the first edge ratio of the creeping high level is near the step value} -body {
    set creep [expr {0.1 * (1 - exp(-(100.0215e-6 - 1e-6) / 20e-6))}]
    set middle [expr {($low + $high) / 2}]
    set hand [expr {log(($high + $creep - $low) / ($middle - $low)) / log(($high - $low) / ($middle - $low))}]
    set ratio [dict get [figures [bench_log lsdrv_idle leak_high] first_edge_ratio] first_edge_ratio]
    list [format %.3f $hand] [expr {abs($ratio / $hand - 1) < 0.03}]
} -result {1.239 1}

cleanupTests
