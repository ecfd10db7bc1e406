# iv_bufsl_8 header study

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source study/iv_bufsl_8.tcl
puts "bufsl_study.test: logs, width choice, header netlists, row estimate and a stand-in run\
    of study/iv_bufsl_8.tcl"

if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}
set cases tests/cases/bufsl_study
set runs [file normalize build/tests/bufsl_runs]
file mkdir $runs

# Shrink the study to two widths and two loads
set widths {10 20}
set loads {0.1 1.0}

# Give each lane its measures, the rise delay growing as the header narrows
proc lane_values {tag} {
    set rise [dict get {w10 3.0e-9 w20 1.5e-9 ideal 4.9e-10 buf 4.8e-10} $tag]
    return [dict create in_fall 8.6e-11 out_fall 4.4e-10 in_rise 8.7e-11 \
        out_rise [format %g [expr {$rise + 8.7e-11}]] top 1.2001 bottom -0.004]
}

# Write the log of one corner, with lines taken out or changed
proc log_text {{drop {}} {changes {}}} {
    global loads
    set lines {"Circuit: iv_bufsl_8 header widths beside sg13g2_buf_8" "No. of Data Rows : 24001"}
    foreach load $loads {
        foreach {tag name label} [lanes] {
            dict for {measure value} [lane_values $tag] {
                lappend lines "delay $load $tag $measure $value"
            }
        }
    }
    foreach state {high low} input {1.2 0.0} {
        foreach {tag name label} [lanes] {
            set supply [dict get {w10 -1.0e-10 w20 -1.1e-10 ideal -7.3e-10 buf -4.0e-10} $tag]
            if {$tag eq "buf" && $state eq "low"} {
                set supply -6.0e-10
            }
            lappend lines "leak $state $tag input $input" "leak $state $tag supply $supply" \
                "leak $state $tag output [expr {$tag eq "buf" ? $input : 1.3e-08}]"
        }
    }
    foreach {tag name label} [lanes] {
        if {![gated $tag]} continue
        lappend lines "park $tag parked 0.0135" "park $tag low -0.023" "park $tag high 1.233"
    }
    set lines [lsearch -all -inline -not -glob $lines $drop]
    foreach {pattern line} $changes {
        lset lines [lsearch -glob $lines $pattern] $line
    }
    return [join $lines \n]
}

# Round some figures of one lane
proc rounded {figures tag names} {
    lmap name $names {format %.3f [dict get $figures $tag $name]}
}

# Log reading

test log-delays {each delay is output less input, in ps} -body {
    rounded [corner_figures [log_text] 1.2] w10 {rise,1.0 fall,1.0 rise,0.1}
} -result {3000.000 354.000 3000.000}

test log-leakage {leakage is VDD times the supply current, in nW, and its mean} -body {
    rounded [corner_figures [log_text] 1.2] buf {leak,high leak,low leak,mean}
} -result {0.480 0.720 0.600}

test log-park {the parked level is the highest X over VDD} -body {
    rounded [corner_figures [log_text] 1.2] w20 {park}
} -result 0.011

test log-file {the case log reads as the generated one} -body {
    rounded [corner_figures [corner_log $cases/tt_log.txt] 1.2] ideal {rise,1.0 leak,low}
} -result {490.000 0.876}

test log-file-missing {a missing log file fails} -body {
    corner_log $cases/ss_log.txt
} -returnCodes error -result {no log tests/cases/bufsl_study/ss_log.txt}

test log-file-garbled {a log file with a value that is no number fails} -body {
    corner_figures [corner_log $cases/garbled_log.txt] 1.2
} -returnCodes error -result {spice: out_rise is not a number in "delay 1.0 w20 out_rise 1.58e-9.2"}

test log-empty {a log without delay lines fails} -body {
    corner_figures "Circuit: iv_bufsl_8\nerror: no such vector" 1.2
} -returnCodes error -result {spice: no "delay" lines in the log}

test log-missing-name {a lane that lacks one measure fails} -body {
    corner_figures [log_text {delay 1.0 ideal out_rise *}] 1.2
} -returnCodes error -result {spice: out_rise missing for 1.0 ideal}

test log-missing-lane {a lane without delay measures fails} -body {
    corner_figures [log_text {delay 0.1 w20 *}] 1.2
} -returnCodes error -result {no measures for 0.1 w20}

test log-missing-park {a gated lane without a parked level fails} -body {
    corner_figures [log_text {park w10 *}] 1.2
} -returnCodes error -result {no measures for w10}

test log-partial-swing {an X that stops short of VDD fails} -body {
    corner_figures [log_text {} {{delay 1.0 w10 top *} {delay 1.0 w10 top 1.18}}] 1.2
} -returnCodes error -result {measure: top of X is 0.02 V from 1.2 V, more than 0.01 of the swing (10 um at 1 pF), lengthen its period}

test log-unparked {an X that is not low in standby fails} -body {
    corner_figures [log_text {} {{leak low w20 output *} {leak low w20 output 0.6}}] 1.2
} -returnCodes error -result {measure: X of 20 um in standby, A low is 0.6 V from 0 V, more than 0.01 of the swing}

test log-negative-delay {an output that crosses before its input fails} -body {
    corner_figures [log_text {} {{delay 0.1 buf out_fall *} {delay 0.1 buf out_fall 5e-11}}] 1.2
} -returnCodes error -result {sg13g2_buf_8 has a fall delay of -36 ps at 0.1 pF}

# Width choice

set ideal {{tt rise} 400.0 {tt fall} 430.0 {ss rise} 700.0 {ss fall} 750.0}

# Give one width its delays, with the tt rise changed
proc delays {rise} {
    return [dict create {tt rise} $rise {tt fall} 431.0 {ss rise} 720.0 {ss fall} 751.0]
}

# Give two widths their leakage ratios, with the ss ratio of each changed
proc ratios {narrow wide} {
    return [dict create 100 [dict create tt 0.2 ss $narrow] 200 [dict create tt 0.3 ss $wide]]
}

test choice-just-inside {a rise at 1.1 times the ideal less 0.1 ps meets the share} -body {
    choose_width [dict create 100 [delays 439.9] 200 [delays 420.0]] $ideal 1.1 \
        [ratios 0.5 0.6] 0.9
} -result {100 delay}

test choice-just-outside {a rise at 1.1 times the ideal plus 0.1 ps misses it} -body {
    choose_width [dict create 100 [delays 440.1] 200 [delays 420.0]] $ideal 1.1 \
        [ratios 0.5 0.6] 0.9
} -result {200 delay}

test choice-outside-reversed {the same with the wider header listed first} -body {
    choose_width [dict create 200 [delays 420.0] 100 [delays 440.1]] $ideal 1.1 \
        [ratios 0.5 0.6] 0.9
} -result {200 delay}

test choice-least {of two widths that meet, the narrower is taken in either order} -body {
    list [choose_width [dict create 100 [delays 430.0] 200 [delays 420.0]] $ideal 1.1 \
            [ratios 0.5 0.6] 0.9] \
        [choose_width [dict create 200 [delays 420.0] 100 [delays 430.0]] $ideal 1.1 \
            [ratios 0.5 0.6] 0.9]
} -result {{100 delay} {100 delay}}

test choice-one-corner {a width that misses only at ss is not taken} -body {
    choose_width [dict create 100 [dict replace [delays 430.0] {ss fall} 830.0] \
        200 [delays 420.0]] $ideal 1.1 [ratios 0.5 0.6] 0.9
} -result {200 delay}

test choice-leak-at-limit {where no width meets the share, the widest at the leakage limit is taken} -body {
    choose_width [dict create 100 [delays 500.0] 200 [delays 460.0]] $ideal 1.1 \
        [ratios 0.5 0.9] 0.9
} -result {200 leakage}

test choice-leak-past-limit {a ratio just past the limit drops the wider header} -body {
    choose_width [dict create 100 [delays 500.0] 200 [delays 460.0]] $ideal 1.1 \
        [ratios 0.5 0.9001] 0.9
} -result {100 leakage}

test choice-leak-past-reversed {the same with the wider header listed first} -body {
    choose_width [dict create 200 [delays 460.0] 100 [delays 500.0]] $ideal 1.1 \
        [ratios 0.5 0.9001] 0.9
} -result {100 leakage}

test choice-leak-before-delay {a width that meets the share but leaks too much is not taken} -body {
    choose_width [dict create 100 [delays 430.0] 200 [delays 420.0]] $ideal 1.1 \
        [ratios 0.95 0.6] 0.9
} -result {200 delay}

test choice-none {no width within the leakage limit gives an empty choice} -body {
    choose_width [dict create 100 [delays 430.0] 200 [delays 420.0]] $ideal 1.1 \
        [ratios 0.95 0.91] 0.9
} -result {}

test choice-missing-ideal {a delay that the ideal header lacks fails} -body {
    choose_width [dict create 100 [delays 430.0]] [dict remove $ideal {ss fall}] 1.1 \
        [ratios 0.5 0.6] 0.9
} -returnCodes error -result {the ideal header has no delay for ss fall}

test choice-missing-ratio {a width without a leakage ratio fails} -body {
    choose_width [dict create 300 [delays 430.0]] $ideal 1.1 [ratios 0.5 0.6] 0.9
} -returnCodes error -result {the header of 300 um has no leakage ratio}

test choice-garbled {a delay that is no number fails} -body {
    choose_width [dict create 100 [delays 4x0]] $ideal 1.1 [ratios 0.5 0.6] 0.9
} -returnCodes error -result {measure: tt rise of 100 um is not a finite number (4x0)}

test choice-garbled-ratio {a ratio that is no number fails} -body {
    choose_width [dict create 100 [delays 430.0]] $ideal 1.1 [ratios 0.5x 0.6] 0.9
} -returnCodes error -result {measure: leakage ratio of 100 um at ss is not a finite number (0.5x)}

test choice-share-below-one {a share below one fails} -body {
    choose_width [dict create 100 [delays 430.0]] $ideal 0.9 [ratios 0.5 0.6] 0.9
} -returnCodes error -result {a delay share of 0.9 is below that of the ideal header}

test leak-ratio-order {the greater ratio of the two states is taken, in either order} -body {
    list [format %.3f [leak_ratio {w10 {leak,low 2.0 leak,high 1.0} buf {leak,low 4.0 leak,high 1.0}} w10 {low high}]] \
        [format %.3f [leak_ratio {w10 {leak,low 1.0 leak,high 2.0} buf {leak,low 1.0 leak,high 4.0}} w10 {low high}]]
} -result {1.000 1.000}

test parked-greatest {the highest parked X over the lanes is taken, in either order} -body {
    list [format %.2f [parked_share {w10 {park 0.02} w20 {park 0.01} ideal {park 0.005}}]] \
        [format %.2f [parked_share {w10 {park 0.01} w20 {park 0.02} ideal {park 0.005}}]]
} -result {2.00 2.00}

test leak-ratio-mean {the mean ratio divides the means} -body {
    format %.3f [dict get [choice_ratios [dict create ss [corner_figures [log_text] 1.2]]] 10 ss]
} -result 0.200

# Header netlists and the row estimate

test variant-resized {the header takes the width and its finger count} -body {
    variant_netlist cells/iv_bufsl_8/iv_bufsl_8.cdl $runs/w40.spice iv_bufsl_8_w40 40 0.65
    set file [open $runs/w40.spice r]
    set text [read $file]
    close $file
    list [lindex [regexp -inline -line {^XMH0 .*$} $text] 0] \
        [lindex [regexp -inline -line -nocase {^\.subckt .*$} $text] 0]
} -result {{XMH0 vvdd sleep_b VDD VDD sg13_hv_pmos m=1 w=40.00u l=400.00n ng=62} {.SUBCKT iv_bufsl_8_w40 X A SLEEP VDD VSS}}

test variant-ideal {the ideal header is a zero-volt source in place of MH0} -body {
    variant_netlist cells/iv_bufsl_8/iv_bufsl_8.cdl $runs/ideal.spice iv_bufsl_8_ideal ideal 0.65
    set file [open $runs/ideal.spice r]
    set text [read $file]
    close $file
    list [lindex [regexp -inline -line {^Vheader .*$} $text] 0] \
        [regexp -all -line -nocase {^XMH0 } $text]
} -result {{Vheader vvdd VDD 0} 0}

test variant-two-headers {a schematic with two devices named as the header fails} -body {
    variant_netlist $cases/two_headers.cdl $runs/two.spice iv_bufsl_8_w10 10 0.65
} -returnCodes error -result {the schematic has 2 devices named MH0, not one}

test variant-no-header {a schematic without a header fails} -body {
    variant_netlist $cases/no_header.cdl $runs/none.spice iv_bufsl_8_w10 10 0.65
} -returnCodes error -result {the schematic has 0 devices named MH0, not one}

test variant-thin-header {a header drawn as a thin-oxide device fails} -body {
    variant_netlist $cases/thin_header.cdl $runs/thin.spice iv_bufsl_8_w10 10 0.65
} -returnCodes error -result {the header MH0 is no sg13_hv_pmos: MH0 vvdd SLEEP VDD VDD sg13_lv_pmos m=1 w=10.00u l=130.00n ng=9}

test fingers-limit {a width just over a whole number of fingers takes one more} -body {
    list [header_fingers 6.5 0.65] [header_fingers 6.51 0.65]
} -result {10 11}

set row [row_template $cases/template.tcl]

test template-row {the row is read from the template} -body {
    set row
} -result {height 3.780 site 0.480 nwell_bottom 1.750 tap_bottom 3.630}

test template-missing {a missing template fails} -body {
    row_template $cases/none.tcl
} -returnCodes error -result {no template tests/cases/bufsl_study/none.tcl, run make build/template.tcl}

test template-garbled {a template value that is no number fails} -body {
    row_template $cases/garbled_template.tcl
} -returnCodes error -result {measure: nwell_y0 of tests/cases/bufsl_study/garbled_template.tcl is not a finite number (1.75.0)}

test finger-height {the row leaves 0.65 um between NW.c1 and the tap} -body {
    header_finger $rules $row
} -result 0.65

test strip-one-finger {one finger, worked by hand from the rules} -body {
    lmap key {pitch activ oxide strip} {format %.2f [dict get [header_strip 1 $rules] $key]}
} -result {0.78 1.08 1.62 2.32}

test pmos-fingers {the schematic has 13 thin-oxide PMOS fingers and one other thick-oxide finger} -body {
    list [pmos_fingers cells/iv_bufsl_8/iv_bufsl_8.cdl sg13_lv_pmos] \
        [pmos_fingers cells/iv_bufsl_8/iv_bufsl_8.cdl sg13_hv_pmos]
} -result {13 1}

test estimate-hand {a 6.5 um header is 10 fingers, 11 with MPS0, worked by hand} -body {
    set estimate [cell_estimate 6.5 11 1]
    lmap key {fingers oxide strip thin length area} {format %.2f [dict get $estimate $key]}
} -result {10.00 9.42 10.12 6.24 16.80 63.50}

# Stand-in run

# Run the deck on ideal stand-ins, whose delay is R C ln 2 and whose leakage is VDD^2 / R
test standin-run {a 1k and 1 pF stand-in gives 693 ps and a 1.2G leak 1.2 nW, within 2%} -body {
    set folder $runs/standin
    file mkdir $folder
    set widths {10}
    set loads {1.0}
    report::write $folder/tt.sp "[deck_text tt 25 1.2 [list [file normalize \
        $cases/standin.spice]]]\n"
    puts "bufsl_study.test: ngspice on the stand-in deck ..."
    spice::run $folder tt.sp
    set figures [corner_figures [corner_log $folder/tt.log] 1.2]
    set expected [dict create w10,rise,1.0 [expr {1e3 * 1e-12 * log(2) * 1e12}] \
        w10,fall,1.0 [expr {1e3 * 1e-12 * log(2) * 1e12}] \
        buf,rise,1.0 [expr {500 * 1e-12 * log(2) * 1e12}] \
        w10,leak,low [expr {1.2 * 1.2 / 1.2e9 * 1e9}] \
        ideal,leak,high [expr {1.2 * 1.2 / 600e6 * 1e9}]]
    set misses {}
    dict for {key value} $expected {
        lassign [split $key ,] tag name load
        set name [expr {$load eq "" ? $name : "$name,$load"}]
        set found [dict get $figures $tag $name]
        if {abs($found - $value) > 0.02 * $value} {
            lappend misses [format "%s %s: %.4g, not %.4g" $tag $name $found $value]
        }
    }
    set misses
} -cleanup {
    set widths {10 20}
    set loads {0.1 1.0}
} -result {}

cleanupTests
