# iv_lsdrv_4 study

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source study/iv_lsdrv_4.tcl
puts "lsdrv_study.test: deck, figures, levels and document of study/iv_lsdrv_4.tcl, netlist checks"

if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}
set cases tests/cases/lsdrv
set runs [file normalize build/tests/lsdrv_runs]
file mkdir $runs

# Build the measures of one point, low-swing or full-swing, with changes
proc transient {kind vdd args} {
    if {$kind eq "low"} {
        set values {charge -1.5e-12 low8 0.30 high8 0.90 low9 0.32 high9 0.88}
    } else {
        set values [list charge -2.6e-12 low8 0.0 high8 $vdd low9 0.001 high9 [expr {$vdd - 0.001}]]
    }
    lappend values in_fall8 5e-11 in_rise8 5e-11 in_fall9 5e-11 in_rise9 5e-11
    return [dict merge $values $args]
}

# Build the edge measures the same way
proc edges {kind vdd args} {
    set level [expr {$kind eq "low" ? 0.60 : $vdd / 2.0}]
    set values [list level $level out_fall8 2.1e-10 out_rise8 2.8e-10 out_fall9 2.2e-10 \
        out_rise9 2.7e-10]
    return [dict merge $values $args]
}

# Round the figures of a point
proc rounded {figures names} {
    lmap name $names {
        set value [dict get $figures $name]
        if {[string is double -strict $value]} {
            format %.4f $value
        } else {
            set value
        }
    }
}

# Write the log of one corner, with lines taken out or changed
proc log_text {{drop {}} {changes {}}} {
    global cells
    set lines {}
    foreach {bench vdd load} [benches] {
        foreach {tag cell kind} $cells {
            set key "$cell $vdd $load"
            dict for {name value} [transient $kind $vdd] {
                lappend lines "study $key $name $value"
            }
            dict for {name value} [edges $kind $vdd] {
                lappend lines "edge $key $name $value"
            }
            foreach state {high low} input [list $vdd 0.0] {
                lappend lines "rest $key $state input $input" "rest $key $state supply -1e-9"
            }
        }
    }
    set lines [lsearch -all -inline -not -glob $lines $drop]
    foreach {pattern line} $changes {
        lset lines [lsearch -glob $lines $pattern] $line
    }
    return [join $lines \n]
}

# Schematic for ngspice

test schematic-instances {each CDL transistor becomes an instance and other cards stay} -body {
    set path [spice::schematic_netlist $cases/small.cdl small_cdl $runs/small.spice]
    set file [open $path r]
    set lines [lrange [split [read $file] \n] 1 end]
    close $file
    set lines
} -result {{.SUBCKT small_cdl X A VDD VSS} {XMP0 X A VDD VDD sg13_lv_pmos m=1 w=2.00u l=130.00n  ng=2} {XMN0 X A VSS VSS sg13_lv_nmos m=1 w=0.15u l=10.00u ng=1} {R0 X VSS 1Meg} {.ends small_cdl} {}}

test schematic-renamed {the schematic can be written under another name} -body {
    set path [spice::schematic_netlist $cases/small.cdl small_cdl $runs/renamed.spice small_schematic]
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file
    list [lindex $lines 1] [lindex $lines end-1]
} -result {{.SUBCKT small_schematic X A VDD VSS} {.ends small_schematic}}

test schematic-missing {a CDL without the cell fails} -body {
    spice::schematic_netlist $cases/small.cdl iv_lsdrv_4 $runs/missing.spice
} -returnCodes error -result "spice: $cases/small.cdl has no subcircuit iv_lsdrv_4"

test sizes-read {widths and lengths in um and the fingers of each transistor} -body {
    dict map {name size} [device_sizes $cases/small.cdl small_cdl] {
        lmap value $size {format %g $value}
    }
} -result {MP0 {2 0.13 2} MN0 {0.15 10 1}}

test sizes-no-length {a transistor without a length fails} -body {
    device_sizes $cases/nolength.cdl nolength
} -returnCodes error -result {MP0 of nolength has no width or length}

# Deck

set deck [deck_text tt 25 {a.spice b.spice c.spice}]

test deck-echoes {every cell, supply and load echoes each measure and static value} -body {
    set missing {}
    foreach {bench vdd load} [benches] {
        foreach {tag cell kind} $cells {
            foreach {tag_name names} [list study [transient_names] edge [edge_names]] {
                foreach name $names {
                    if {![string match "*echo \"$tag_name $cell $vdd $load $name *" $deck]} {
                        lappend missing "$tag_name $cell $vdd $load $name"
                    }
                }
            }
            foreach state {low high} {
                foreach name {input supply} {
                    if {![string match "*echo \"rest $cell $vdd $load $state $name *" $deck]} {
                        lappend missing "rest $cell $vdd $load $state $name"
                    }
                }
            }
        }
    }
    set missing
} -result {}

test deck-benches {each supply and load has its own source, supplies and load} -body {
    regexp -all -inline -line {^(?:Vin5|Vdrive5|Vddls5|Vddkit5|Cloadls5|Cloadkit5) .*$} $deck
} -result {{Vin5 in5 0 pulse(0 0.8 0 1e-10 1e-10 9e-10 2e-09)} {Vdrive5 drive5 0 0.8} {Vddls5 vddls5 0 0.8} {Cloadls5 xls5 0 1p} {Vddkit5 vddkit5 0 0.8} {Cloadkit5 xkit5 0 1p}}

test deck-window {the last two cycles are sampled at each source edge and integrated} -body {
    list [regexp -all -inline -line {^tran .*$} $deck] \
        [regexp -all -inline -line {^meas tran (?:charge|low.|high.)_ls1 .*$} $deck]
} -result {{{tran 5e-12 2e-08}} {{meas tran charge_ls1 integ i(vddls1) from=1.6e-08 to=2e-08} {meas tran low8_ls1 find v(xls1) at=1.7e-08} {meas tran high8_ls1 find v(xls1) at=1.8e-08} {meas tran low9_ls1 find v(xls1) at=1.9e-08} {meas tran high9_ls1 find v(xls1) at=2e-08}}}

test deck-thresholds {the low-swing cell is timed at its middle and the kit cell at half VDD} -body {
    regexp -all -inline -line {^let level_(?:ls1|kit1|kit5) .*$} $deck
} -result {{let level_ls1 = (low_ls1 + high_ls1) / 2} {let level_kit1 = 0.6} {let level_kit5 = 0.4}}

test deck-guard {output crossings are measured only inside the guard} -body {
    set lines [split $deck \n]
    set first [lsearch -exact $lines "if (low_ls3 < level_ls3) & (high_ls3 > level_ls3)"]
    list [lindex $lines $first+1] [lindex $lines $first+14]
} -result {{meas tran out_fall8_ls3 when v(xls3)=$&level_ls3 fall=1 td=1.6e-08} end}

test deck-static {the source is held low for A high and at VDD for A low} -body {
    regexp -all -inline -line {^alter vin[15] .*$} $deck
} -result {{alter vin1 dc = 0} {alter vin5 dc = 0} {alter vin1 dc = 1.2} {alter vin5 dc = 0.8}}

# Figures of one point

test figures-low {levels, swing, delays and energy of a low-swing point} -body {
    rounded [bench_figures low 1.2 1 [transient low 1.2] [edges low 1.2]] \
        {low high swing rise fall energy share internal}
} -result {0.3200 0.8800 0.5600 230.0000 170.0000 0.9000 0.6720 0.2280}

test figures-delay-order {the longer delay is taken from either cycle} -body {
    set edges [edges low 1.2 out_fall8 2.3e-10 out_rise8 2.6e-10]
    rounded [bench_figures low 1.2 1 [transient low 1.2] $edges] {rise fall}
} -result {220.0000 180.0000}

test figures-full {a full-swing point is timed at half VDD and charges CL x VDD^2} -body {
    rounded [bench_figures full 1.2 1 [transient full 1.2] [edges full 1.2]] \
        {low high swing energy share internal}
} -result {0.0010 1.1990 1.1980 1.5600 1.4400 0.1200}

test figures-full-inside {a full-swing point 11.9 mV short of VDD keeps its share} -body {
    set transient [transient full 1.2 high8 1.1881 high9 1.1881]
    rounded [bench_figures full 1.2 1 $transient [edges full 1.2]] {share}
} -result 1.4400

test figures-full-past {a full-swing point 12.1 mV short of VDD has a partial swing} -body {
    set transient [transient full 1.2 high8 1.1879]
    rounded [bench_figures full 1.2 1 $transient [edges full 1.2]] {rise share internal}
} -result {230.0000 {partial swing} {partial swing}}

test figures-inverted {a low sample above the high one reads no swing and keeps its energy} -body {
    set transient [transient low 0.8 low8 0.535 low9 0.53 high8 0.207 high9 0.21]
    rounded [bench_figures low 0.8 5 $transient {}] {low high swing rise fall energy share internal}
} -result {0.5350 0.2070 {no swing} {no swing} {no swing} 0.6000 {no swing} {no swing}}

test figures-least-inside {a swing of 50.1 mV is measured} -body {
    set transient [transient low 0.8 low8 0.30 low9 0.30 high8 0.3501 high9 0.3501]
    set edges [edges low 0.8 level 0.32505]
    rounded [bench_figures low 0.8 1 $transient $edges] {swing}
} -result 0.0501

test figures-least-past {a swing of 49.9 mV reads no swing} -body {
    set transient [transient low 0.8 low8 0.30 low9 0.30 high8 0.3499 high9 0.3499]
    rounded [bench_figures low 0.8 1 $transient [edges low 0.8 level 0.32495]] {swing rise}
} -result {{no swing} {no swing}}

test figures-kit-threshold {a full-swing point that stays below half VDD reads no swing} -body {
    set transient [transient full 1.0 low8 0.212 low9 0.212 high8 0.484 high9 0.484]
    rounded [bench_figures full 1.0 5 $transient {}] {swing fall}
} -result {{no swing} {no swing}}

test figures-no-edges {a swinging point without edge measures fails} -body {
    bench_figures low 1.2 1 [transient low 1.2] {}
} -returnCodes error -result {X swings 0.560 V but the log has no edge measures}

test figures-wrong-level {edges measured at half VDD for uneven low-swing levels fail} -body {
    set transient [transient low 1.2 low8 0.338 low9 0.338 high8 0.897 high9 0.897]
    bench_figures low 1.2 1 $transient [edges low 1.2]
} -returnCodes error -match glob -result {measure: the crossing at 0.6 V is not the middle*}

test figures-delay-zero {an output crossing with the input crossing fails} -body {
    bench_figures low 1.2 1 [transient low 1.2] [edges low 1.2 out_fall9 5e-11]
} -returnCodes error -result {fall delay of 0 ps in cycle 9}

test figures-garbled {a charge that is no number fails} -body {
    bench_figures low 1.2 1 [transient low 1.2 charge 1.5e-12x] [edges low 1.2]
} -returnCodes error -result {measure: charge is not a finite number (1.5e-12x)}

# Figures of a corner from its log

test log-figures {the log of a corner gives figures and static currents for every point} -body {
    set figures [corner_figures [log_text]]
    list [llength [dict keys $figures]] \
        [rounded [dict get $figures {iv_lsdrv_4 1.0 5}] {swing rise static_low static_high}] \
        [rounded [dict get $figures {sg13g2_buf_16 0.8 1}] {swing share}]
} -result {18 {0.5600 230.0000 1.0000 1.0000} {0.7980 0.6400}}

test log-no-swing {a point without edge lines and with crossed levels reads no swing} -body {
    set log [log_text "edge iv_lsdrv_4 0.8 5 *" {
        "study iv_lsdrv_4 0.8 5 low8 *" "study iv_lsdrv_4 0.8 5 low8 0.535"
        "study iv_lsdrv_4 0.8 5 high9 *" "study iv_lsdrv_4 0.8 5 high9 0.21"}]
    rounded [dict get [corner_figures $log] {iv_lsdrv_4 0.8 5}] {swing rise}
} -result {{no swing} {no swing}}

test log-no-edges {a swinging point without edge lines fails} -body {
    corner_figures [log_text "edge iv_lsdrv_4 1.0 1 *"]
} -returnCodes error -result {iv_lsdrv_4 at 1.0 V and 1 pF: X swings 0.560 V but the log has no edge measures}

test log-missing-point {a point without measures fails} -body {
    corner_figures [log_text "* sg13g2_buf_16 0.8 5 *"]
} -returnCodes error -result {no measures for sg13g2_buf_16 0.8 5}

test log-missing-name {a point that lacks one measure fails} -body {
    corner_figures [log_text "study iv_lsdrv_4 1.2 1 in_rise9 *"]
} -returnCodes error -result {spice: in_rise9 missing for iv_lsdrv_4 1.2 1}

test log-garbled {a value that is no number fails} -body {
    corner_figures [log_text {} {"study iv_lsdrv_4 1.2 5 high8 *" "study iv_lsdrv_4 1.2 5 high8 0.9.0"}]
} -returnCodes error -result {spice: high8 is not a number in "study iv_lsdrv_4 1.2 5 high8 0.9.0"}

test log-empty {a log without measures fails} -body {
    corner_figures "ngspice stopped\n"
} -returnCodes error -result {spice: no "study" lines in the log}

test log-missing-static {a point without its static measures fails} -body {
    corner_figures [log_text "rest sg13g2_buf_16 1.0 1 low *"]
} -returnCodes error -result {no static measures for sg13g2_buf_16 1.0 1 low}

test log-static-absorbed {a supply that absorbs power at rest fails} -body {
    corner_figures [log_text {} {"rest iv_lsdrv_4 1.2 1 low supply *" "rest iv_lsdrv_4 1.2 1 low supply 1e-9"}]
} -returnCodes error -match glob -result {*absorbs power*}

test log-static-input {A off its rail at a static point fails} -body {
    corner_figures [log_text {} {"rest iv_lsdrv_4 1.2 1 high input *" "rest iv_lsdrv_4 1.2 1 high input 1.18"}]
} -returnCodes error -match glob -result {measure: A of iv_lsdrv_4 at 1.2 V, 1 pF and A high is *}

# Proposed levels

# Build corner figures from lows and drops at 1.2 V and 1.0 V, with one point that does not swing
proc level_figures {low12 drop12 low10 drop10} {
    set figures {}
    foreach process {tt ss} {
        dict set figures $process {iv_lsdrv_4 1.2 1} [list low $low12 high [expr {1.2 - $drop12}] swing 0.6]
        dict set figures $process {iv_lsdrv_4 1.0 1} [list low $low10 high [expr {1.0 - $drop10}] swing 0.5]
        dict set figures $process {iv_lsdrv_4 0.8 1} {low 0.5 high 0.2 swing {no swing}}
        dict set figures $process {sg13g2_buf_16 1.2 1} {low 0.0 high 1.2 swing 1.2}
    }
    return $figures
}

test levels-share {levels that scale with VDD are proposed as shares} -body {
    set proposal [levels_proposal [level_figures 0.30 0.30 0.25 0.25] {1.2 1.0}]
    list [dict get $proposal low expression] [dict get $proposal high expression] \
        [dict get $proposal points]
} -result {{0.25 * vdd} {0.75 * vdd} 4}

test levels-distance {levels at fixed distances from the rails are proposed as distances} -body {
    set proposal [levels_proposal [level_figures 0.30 0.25 0.30 0.25] {1.2 1.0}]
    list [dict get $proposal low expression] [dict get $proposal high expression]
} -result {0.30 {vdd - 0.25}}

test levels-mixed {each level takes its own form} -body {
    set proposal [levels_proposal [level_figures 0.30 0.25 0.25 0.25] {1.2 1.0}]
    list [dict get $proposal low expression] [dict get $proposal high expression] \
        [format %.4f [dict get $proposal low share_miss]] \
        [format %.4f [dict get $proposal low distance_miss]]
} -result {{0.25 * vdd} {vdd - 0.25} 0.0000 0.0300}

test levels-no-points {no swinging point at the given supplies fails} -body {
    levels_proposal [level_figures 0.30 0.30 0.25 0.25] {0.8}
} -returnCodes error -result {no swinging points of iv_lsdrv_4 at 0.8 V}

# Kit netlists

test kit-found {both kit netlists are found} -body {
    lmap path [kit_netlists tests/cases/study/extracted] {file tail $path}
} -result {sg13g2_buf_16.spice sg13g2_inv_4.spice}

test kit-missing {a missing kit netlist fails} -body {
    kit_netlists tests/cases/study/partial
} -returnCodes error -result {tests/cases/study/partial/sg13g2_inv_4.spice is missing, run signoff extract signoff/kit.toml sg13g2_buf_16 sg13g2_inv_4}

test kit-swapped {a kit netlist with its ports in another order fails} -body {
    kit_netlists tests/cases/study/swapped
} -returnCodes error -result {spice: sg13g2_buf_16 in tests/cases/study/swapped/sg13g2_buf_16.spice has the ports A X VDD VSS, not X A VDD VSS}

test checked-netlist {a netlist whose ports match is returned} -body {
    spice::checked_netlist $cases/small.cdl small_cdl {X A VDD VSS}
} -result tests/cases/lsdrv/small.cdl

test checked-netlist-order {a port order that differs fails} -body {
    spice::checked_netlist $cases/small.cdl small_cdl {A X VDD VSS}
} -returnCodes error -result {spice: small_cdl in tests/cases/lsdrv/small.cdl has the ports X A VDD VSS, not A X VDD VSS}

test checked-netlist-missing {a missing netlist fails} -body {
    spice::checked_netlist $cases/none.cdl small_cdl {X A VDD VSS}
} -returnCodes error -result {spice: no netlist tests/cases/lsdrv/none.cdl}

# Side-by-side runs

test run-corners {each deck runs in its own ngspice and its log is returned} -body {
    set folder [file join $runs corners]
    file mkdir $folder
    foreach name {one two} {
        report::write $folder/$name.sp "* $name\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"deck $name\"\n.endc\n.end\n"
    }
    set logs [run_corners $folder {one.sp two.sp}]
    list [dict keys $logs] [regexp -line {^deck two$} [dict get $logs two.sp]]
} -result {{one.sp two.sp} 1}

test run-corners-failed {a deck that ngspice can't run fails after the others finish} -body {
    set folder [file join $runs corners]
    file mkdir $folder
    report::write $folder/good.sp "* good\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    report::write $folder/bad.sp "* bad\n.include \"missing.spice\"\n.end\n"
    run_corners $folder {bad.sp good.sp}
} -returnCodes error -match glob -result {ngspice on bad.sp failed: study: spice: */bad.sp failed: *}

# Document

set corner_figures {}
foreach process {tt ss ff} {
    dict set corner_figures $process [corner_figures [log_text "edge iv_lsdrv_4 0.8 5 *" {
        "study iv_lsdrv_4 0.8 5 low8 *" "study iv_lsdrv_4 0.8 5 low8 0.535"
        "study iv_lsdrv_4 0.8 5 high9 *" "study iv_lsdrv_4 0.8 5 high9 0.21"}]]
}
set sizes [device_sizes cells/iv_lsdrv_4/iv_lsdrv_4.cdl iv_lsdrv_4]
set text [document_text $sizes $corner_figures {0.35 {vdd - 0.35}} "at commit 65607fc on a day" 123.4]
set flat [regsub -all {\s+} $text " "]

test document-sections {the document has its sections in order} -body {
    regexp -all -inline -line {^#+ .*$} $text
} -result {{# iv_lsdrv_4 sizing study} {## Test bench} {## Results} {### tt, 25 C} {### ss, 125 C} {### ff, -40 C} {## Layout against schematic} {## Energy per bit} {## Static current} {## Levels for characterisation} {## Run}}

test document-missing {points that do not swing are named in the text and the table} -body {
    list [regexp {X of iv_lsdrv_4 does not swing at tt 0.8 V 5 pF, ss 0.8 V 5 pF and ff 0.8 V 5 pF\.} $flat] \
        [regexp -all {\| 0.8 \| 5 \| iv_lsdrv_4 \| 0.535 \| 0.210 \| no swing \|} $text]
} -result {1 3}

test document-ratio {the energy per bit ratio compares the two cells at tt, 1.2 V and 1 pF} -body {
    regexp {iv_lsdrv_4 takes 0.450 pJ a bit and sg13g2_buf_16 0.780 pJ, a ratio of 0.58} $flat
} -result 1

test document-layout {the extracted cell is compared with its schematic at tt and 1.2 V} -body {
    regexp {At 1 pF the extracted cell gives rise 230.0 ps against 230.0 ps \(1.00\), fall 170.0 ps against 170.0 ps \(1.00\), and swings 0.560 V against 0.560 V\.} $flat
} -result 1

test document-layout-verb {equal delays are said to change, not to slow} -body {
    list [regexp {the wiring of the layout changes iv_lsdrv_4} $flat] \
        [regexp {the wiring of the layout slows} $flat]
} -result {1 0}

test document-layout-slower {longer delays of the extracted cell at both loads are said to slow it} -body {
    set slower $corner_figures
    foreach load {1 5} {
        foreach name {rise fall} {
            set key [list iv_lsdrv_4 1.2 $load]
            dict set slower tt $key $name [expr {[dict get $slower tt $key $name] * 1.1}]
        }
    }
    set other [document_text $sizes $slower {0.35 {vdd - 0.35}} "at commit 65607fc on a day" 123.4]
    regexp {the wiring of the layout slows iv_lsdrv_4} [regsub -all {\s+} $other " "]
} -result 1

test document-sizes {the sizes are read from the schematic} -body {
    regexp {MU10 has 120 um of PMOS in 99 fingers and MD10 60 um of NMOS in 75 fingers} $flat
} -result 1

test document-levels {the proposal is given as a levels entry} -body {
    regexp {The proposed levels entry of X is \["[^"]+", "[^"]+"\]\.} $flat
} -result 1

test document-bound {the configured levels are given beside the fit at 1.2 V} -body {
    regexp {It is \["0.35", "vdd - 0.35"\], which is 0.35 V and 0.85 V at 1.2 V\.} $flat
} -result 1

test document-lines {the run is named and every line outside a table keeps within 100 columns} -body {
    list [regexp {made by `tclsh study/iv_lsdrv_4.tcl` at commit 65607fc on a day, which took 123 s} $flat] \
        [lsort -unique [lmap line [split $text \n] {
            expr {[string match |* $line] || [string length $line] <= 100}
        }]]
} -result {1 1}

# Ideal cells against hand calculations
#
# tc_clamp holds 1 pF at 0.3 V and 0.9 V through 200 ohm up and 600 ohm down, and tc_buf swings
# it rail to rail through 100 ohm up and 150 ohm down. Each has 1 Meg between its rails.

# Run the ideal cells once through the study's deck and figures
proc ideal_figures {} {
    global ideal supplies loads cells driver cases runs
    if {![info exists ideal]} {
        set saved [list $supplies $loads $cells $driver]
        set supplies {1.2}
        set loads {1}
        set cells {ls tc_clamp low kit tc_buf full}
        set driver tc_inv
        set folder [file join $runs ideal]
        file delete -force $folder
        file mkdir $folder
        report::write $folder/ideal.sp "[deck_text tt 25 [list [file normalize $cases/ideal.spice]]]\n"
        puts "lsdrv_study.test: ngspice on the ideal cells"
        set status [catch {corner_figures [spice::run $folder ideal.sp]} result]
        lassign $saved supplies loads cells driver
        if {$status} {
            error $result
        }
        set ideal $result
    }
    return $ideal
}

# Pick the figures that miss a hand value by more than a share of it
proc far {point expected {share 0.02}} {
    set outside {}
    dict for {name value} $expected {
        set figure [dict get $point $name]
        if {![string is double -strict $figure] || abs($figure - $value) > $share * abs($value)} {
            lappend outside "$name $figure"
        }
    }
    return $outside
}

set ln1_5 [expr {log(1.5)}]
set ln2 [expr {log(2.0)}]

test ideal-clamp-levels {the clamp gives its levels and their swing} -body {
    far [dict get [ideal_figures] {tc_clamp 1.2 1}] {low 0.3 high 0.9 swing 0.6}
} -result {}

test ideal-clamp-energy {the supply gives CL x VDD x Vswing a cycle, 0.72 pJ} -body {
    far [dict get [ideal_figures] {tc_clamp 1.2 1}] [list energy [expr {1.0 * 1.2 * 0.6}] \
        share [expr {1.0 * 1.2 * 0.6}]]
} -result {}

test ideal-clamp-internal {the clamp's internal energy is within 2% of the load share of zero} -body {
    expr {abs([dict get [ideal_figures] {tc_clamp 1.2 1} internal]) < 0.02 * 0.72}
} -result 1

test ideal-clamp-delays {X reaches the middle of its swing after RC ln 1.5, up and down} -body {
    far [dict get [ideal_figures] {tc_clamp 1.2 1}] [list rise [expr {200 * 1e-12 * $ln1_5 * 1e12}] \
        fall [expr {600 * 1e-12 * $ln1_5 * 1e12}]]
} -result {}

test ideal-buffer {the full-swing cell gives CL x VDD^2 a cycle and RC ln 2 delays} -body {
    far [dict get [ideal_figures] {tc_buf 1.2 1}] [list high 1.2 energy 1.44 share 1.44 \
        rise [expr {100 * $ln2}] fall [expr {150 * $ln2}]]
} -result {}

test ideal-buffer-low {the full-swing cell settles within 1% of VDD above ground} -body {
    expr {[dict get [ideal_figures] {tc_buf 1.2 1} low] < 0.012}
} -result 1

test ideal-static {both cells draw VDD over 1 Meg at rest in each state} -body {
    set outside {}
    foreach cell {tc_clamp tc_buf} {
        lappend outside {*}[far [dict get [ideal_figures] [list $cell 1.2 1]] \
            {static_low 1200.0 static_high 1200.0}]
    }
    set outside
} -result {}

cleanupTests
