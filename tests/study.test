# iv_buf_24 study

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source study/iv_buf_24.tcl
puts "study.test: figures, table, text and netlist readers of study/iv_buf_24.tcl"

set cases tests/cases/study

# Build measures that give round figures, then apply the changes
proc transient {args} {
    set values {}
    foreach cell {iv_buf_24 sg13g2_buf_16} {
        foreach load {1.0 4.8} {
            dict set values [list $cell $load] {in_rise 1e-10 out_rise 3e-10 in_fall 1e-10
                out_fall 2.5e-10 charge -3e-12 top 1.2 bottom 0.0}
        }
    }
    foreach {key name value} $args {
        dict set values $key $name $value
    }
    return $values
}

# Build leakage points the same way
proc rest {args} {
    set values {}
    foreach cell {iv_buf_24 sg13g2_buf_16} {
        dict set values [list $cell low] {input 0.0 supply -2e-9}
        dict set values [list $cell high] {input 1.2 supply -1e-9}
    }
    foreach {key name value} $args {
        dict set values $key $name $value
    }
    return $values
}

# Round a figure for comparison
proc figure {figures cell key} {
    format %.4f [dict get $figures $cell $key]
}

# Figures

test figures-delay {delays run from the A crossing to the X crossing, in ps} -body {
    set figures [figures [transient] [rest]]
    list [figure $figures iv_buf_24 rise,1.0] [figure $figures sg13g2_buf_16 fall,4.8]
} -result {200.0000 150.0000}

test figures-energy {energy is half the two-cycle supply energy, internal less CL x VDD^2} -body {
    set figures [figures [transient {iv_buf_24 4.8} charge -1.2e-11] [rest]]
    list [figure $figures iv_buf_24 energy,1.0] [figure $figures iv_buf_24 internal,1.0] \
        [figure $figures iv_buf_24 energy,4.8] [figure $figures iv_buf_24 internal,4.8]
} -result {1.8000 0.3600 7.2000 0.2880}

test figures-leakage-mean {leakage of each A level and their mean, in nW} -body {
    set figures [figures [transient] [rest]]
    list [figure $figures iv_buf_24 leak,low] [figure $figures iv_buf_24 leak,high] \
        [figure $figures iv_buf_24 leak,mean]
} -result {2.4000 1.2000 1.8000}

test figures-leakage-swapped {the mean holds with the larger current at A high} -body {
    set rest [rest {sg13g2_buf_16 low} supply -1e-9 {sg13g2_buf_16 high} supply -2e-9]
    set figures [figures [transient] $rest]
    list [figure $figures sg13g2_buf_16 leak,low] [figure $figures sg13g2_buf_16 leak,high] \
        [figure $figures sg13g2_buf_16 leak,mean]
} -result {1.2000 2.4000 1.8000}

# Swing and level checks

test swing-top-inside {X 11.9 mV short of VDD passes} -body {
    dict exists [figures [transient {iv_buf_24 4.8} top 1.1881] [rest]] iv_buf_24 rise,4.8
} -result 1

test swing-top-past {X 12.1 mV short of VDD fails} -body {
    figures [transient {iv_buf_24 4.8} top 1.1879] [rest]
} -returnCodes error -match glob -result {*top of X*iv_buf_24 at 4.8 pF and 100 MHz, lengthen*}

test swing-bottom-inside {X 11.9 mV above ground passes} -body {
    set figures [figures [transient {sg13g2_buf_16 1.0} bottom 0.0119] [rest]]
    dict exists $figures sg13g2_buf_16 fall,1.0
} -result 1

test swing-bottom-past {X 12.1 mV above ground fails} -body {
    figures [transient {sg13g2_buf_16 1.0} bottom 0.0121] [rest]
} -returnCodes error -match glob -result {*bottom of X*sg13g2_buf_16 at 1 pF and 500 MHz*}

test swing-overshoot {an overshoot past either rail counts as a full swing} -body {
    dict exists [figures [transient {iv_buf_24 1.0} top 1.25 {iv_buf_24 1.0} bottom -0.05] [rest]] \
        iv_buf_24 rise,1.0
} -result 1

test delay-negative {an output crossing before the input crossing fails} -body {
    figures [transient {iv_buf_24 1.0} out_fall 0.9e-10] [rest]
} -returnCodes error -result {iv_buf_24 has a fall delay of -10 ps at 1 pF}

test delay-zero {an output crossing with the input crossing fails} -body {
    figures [transient {sg13g2_buf_16 4.8} out_rise 1e-10] [rest]
} -returnCodes error -result {sg13g2_buf_16 has a rise delay of 0 ps at 4.8 pF}

test leakage-input-off-rail {A between the rails at a leakage point fails} -body {
    figures [transient] [rest {iv_buf_24 high} input 1.18]
} -returnCodes error -match glob -result {*A of iv_buf_24 at the high leakage point*}

test leakage-absorbed {a supply that absorbs power at rest fails} -body {
    figures [transient] [rest {sg13g2_buf_16 low} supply 1e-9]
} -returnCodes error -match glob -result {*absorbs power*}

# Missing and garbled measures

test missing-load {a load with no measures fails} -body {
    figures [dict remove [transient] {sg13g2_buf_16 4.8}] [rest]
} -returnCodes error -result {no measures for sg13g2_buf_16 4.8}

test missing-level {a leakage level with no measures fails} -body {
    figures [transient] [dict remove [rest] {iv_buf_24 low}]
} -returnCodes error -result {no measures for iv_buf_24 low}

test garbled-top {a top level that is no number fails} -body {
    figures [transient {iv_buf_24 1.0} top 1.2x] [rest]
} -returnCodes error -match glob -result {measure: top is not a finite number*}

test log-to-figures {echo lines of a log are read into figures} -body {
    set log {}
    dict for {key names} [transient] {
        dict for {name value} $names {
            append log "study $key $name $value\n"
        }
    }
    dict for {key names} [rest] {
        dict for {name value} $names {
            append log "rest $key $name $value\n"
        }
    }
    set transient [spice::values $log study [transient_names]]
    set figures [figures $transient [spice::values $log rest {input supply}]]
    figure $figures sg13g2_buf_16 rise,4.8
} -result 200.0000

test log-missing-name {a log that lacks a charge fails} -body {
    set log "study iv_buf_24 1.0 in_rise 1e-10\nstudy iv_buf_24 1.0 out_rise 3e-10\n"
    spice::values $log study [transient_names]
} -returnCodes error -match glob -result {spice: * missing for iv_buf_24 1.0}

test log-empty-value {the echo of a failed measure, which has no value, fails} -body {
    set log "study iv_buf_24 1.0 in_rise 1e-10\nstudy iv_buf_24 1.0 top \n"
    spice::values $log study {in_rise top}
} -returnCodes error -match glob -result {spice: * is not a number*}

# Deck

test deck-echoes {the deck echoes every measure of each cell, load and leakage level} -body {
    set deck [deck_text netlist.spice cells.spice]
    set missing {}
    foreach cell {iv_buf_24 sg13g2_buf_16} {
        foreach load {1.0 4.8} {
            foreach name [transient_names] {
                if {![string match "*echo \"study $cell $load $name *" $deck]} {
                    lappend missing "$cell $load $name"
                }
            }
        }
        foreach level {low high} {
            foreach name {input supply} {
                if {![string match "*echo \"rest $cell $level $name *" $deck]} {
                    lappend missing "$cell $level $name"
                }
            }
        }
    }
    set missing
} -result {}

# Table and text

test table-rows {the table has a row per figure with its own precision} -body {
    set lines [split [table_text [figures [transient] [rest]]] \n]
    list [llength $lines] [lindex $lines 2] [lindex $lines 6] [lindex $lines 12]
} -result [list 14 {| rise delay, 1 pF (ps) | 200.0 | 200.0 |} \
    {| energy per cycle, 1 pF (pJ) | 1.800 | 1.800 |} {| leakage, mean (nW) | 1.80 | 1.80 |}]

test table-missing-figure {the table refuses a missing figure} -body {
    set figures [figures [transient] [rest]]
    dict unset figures sg13g2_buf_16 internal,4.8
    table_text $figures
} -returnCodes error -result {no figure internal,4.8 for sg13g2_buf_16}

test table-garbled-figure {the table refuses a figure that is no number} -body {
    set figures [figures [transient] [rest]]
    dict set figures iv_buf_24 leak,low n/a
    table_text $figures
} -returnCodes error -match glob -result {measure: iv_buf_24 leak,low is not a finite number*}

test paragraph-units {a number stays on the line of its unit} -body {
    paragraph "[string repeat x 94] at 4.8 pF"
} -result "[string repeat x 94] at\n4.8 pF\n"

test paragraph-width {no line passes 100 columns} -body {
    set widths {}
    foreach line [split [paragraph [string repeat "word " 60]] \n] {
        lappend widths [expr {[string length $line] <= 100}]
    }
    lsort -unique $widths
} -result 1

# Netlist and LEF readers

test metres-suffixes {SPICE suffixes scale to metres} -body {
    lmap text {1.22u 130n 2e-6 0.5m} {format %.3g [metres $text]}
} -result {1.22e-06 1.3e-07 2e-06 0.0005}

test metres-garbled {a value with an unknown suffix fails} -body {
    metres 1.22q
} -returnCodes error -result {can't read the value '1.22q'}

test widths-output-stage {only transistors on X count, with their multipliers} -body {
    set widths [output_widths $cases/buffer.spice study_buf]
    dict map {kind width} $widths {format %.2f [expr {$width * 1e6}]}
} -result {nmos 6.00 pmos 3.00}

test widths-missing-subckt {a subcircuit that is not in the netlist fails} -body {
    output_widths $cases/buffer.spice study_inv
} -returnCodes error -result "no subcircuit study_inv in $cases/buffer.spice"

test widths-garbled {a width that can't be read fails} -body {
    output_widths $cases/buffer.spice study_garbled
} -returnCodes error -result {can't read the value '2.0q'}

test lef-size {the size comes from the named macro} -body {
    lef_size $cases/buffer.lef study_buf
} -result {2.4 3.78}

test lef-missing-macro {a macro that is not in the LEF fails} -body {
    lef_size $cases/buffer.lef study_nand
} -returnCodes error -result "no SIZE for study_nand in $cases/buffer.lef"

cleanupTests
