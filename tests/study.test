# iv_buf_24 study

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source study/iv_buf_24.tcl
puts "study.test: figures, deck, table and text of study/iv_buf_24.tcl"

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
} -returnCodes error -match glob -result {measure: top of X is not a finite number*}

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
    set deck [deck_text {a.spice b.spice c.spice}]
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
} -returnCodes error -result {report: no figure internal,4.8 for sg13g2_buf_16}

test table-garbled-figure {the table refuses a figure that is no number} -body {
    set figures [figures [transient] [rest]]
    dict set figures iv_buf_24 leak,low n/a
    table_text $figures
} -returnCodes error -result {report: figure leak,low of iv_buf_24 is not a finite number (n/a)}

test deck-netlists {the deck includes the extracted netlists and no other cells} -body {
    set env(PDK_ROOT) /opt/pdk
    set deck [deck_text {a.spice b.spice c.spice}]
    list [regexp -all -inline -line {^\.include .*$} $deck] [string match *sg13g2_stdcell* $deck]
} -result {{{.include "a.spice"} {.include "b.spice"} {.include "c.spice"}} 0}

test deck-pulse {the source starts at the first period and each run alters it} -body {
    regexp -all -inline -line {^(?:Vin|alter @vin).*$} [deck_text {a.spice}]
} -result {{Vin in 0 pulse(0 1.2 0 1e-10 1e-10 9e-10 2e-09)} {alter @vin[pulse] = [ 0 1.2 0 1e-10 1e-10 9e-10 2e-09 ]} {alter @vin[pulse] = [ 0 1.2 0 1e-10 1e-10 4.9e-09 1e-08 ]}}

test deck-crossings {both cells' crossings start at the source edge of their run} -body {
    regexp -all -inline -line {^meas tran out_fall24 .*$} [deck_text {a.spice}]
} -result {{meas tran out_fall24 when v(x24)=0.6 fall=1 td=4e-09} {meas tran out_fall24 when v(x24)=0.6 fall=1 td=2e-08}}

# Extracted netlists

test netlists-found {the three netlists are found in the deck's order} -body {
    lmap path [extracted_netlists $cases/extracted] {file tail $path}
} -result {iv_buf_24.spice sg13g2_buf_16.spice sg13g2_inv_4.spice}

test netlists-missing {a missing netlist fails} -body {
    extracted_netlists $cases/partial
} -returnCodes error -result "$cases/partial/sg13g2_inv_4.spice is missing, run make study"

test netlists-swapped {a netlist whose ports are in another order fails} -body {
    extracted_netlists $cases/swapped
} -returnCodes error -result "sg13g2_buf_16 in $cases/swapped/sg13g2_buf_16.spice has the ports A X VDD VSS, not X A VDD VSS"

test netlists-garbled {a netlist cut off before .ends fails} -body {
    extracted_netlists $cases/garbled
} -returnCodes error -match glob -result {spice: subcircuit iv_buf_24 in */garbled/iv_buf_24.spice has no .ends}

# Document

set design {
    iv_buf_24 {widths {nmos 1.782e-5 pmos 2.684e-5} size {16.32 3.78}}
    sg13g2_buf_16 {widths {nmos 1.184e-5 pmos 1.792e-5} size {12 3.78}}
}

test document-design {the widths and sizes are quoted in um} -body {
    set text [document_text $design [figures [transient] [rest]] "at commit 65607fc on a day"]
    list [regexp {17\.82 um of NMOS and\s+26\.84 um of PMOS} $text] \
        [regexp {has 11\.84 um and\s+17\.92 um} $text] [regexp {\(61\.69\s+um2\)} $text]
} -result {1 1 1}

test document-lines {the document names the run and keeps every line within 100 columns} -body {
    set text [document_text $design [figures [transient] [rest]] "at commit 65607fc on a day"]
    list [regexp {made by `tclsh study/iv_buf_24.tcl` at\s+commit 65607fc on a day} $text] \
        [lsort -unique [lmap line [split $text \n] {expr {[string length $line] <= 100}}]]
} -result {1 1}

test document-missing-width {a design without widths fails} -body {
    document_text [dict remove $design sg13g2_buf_16] [figures [transient] [rest]] today
} -returnCodes error -match glob -result {key "sg13g2_buf_16" not known in dictionary}

cleanupTests
