# Netlist and deck helpers

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source char/spice.tcl
puts "spice.test: values, subcircuits, widths and deck lines of char/spice.tcl"

set cases tests/cases/spice
set netlist $cases/buffer.spice

# Print widths in um
proc microns {widths} {
    dict map {kind width} $widths {format %.2f [expr {$width * 1e6}]}
}

# Values with suffixes

test value-suffixes {every scale suffix, either case} -body {
    lmap text {1.22u 130n 2e-6 0.5m 3k 1.5P 4f 2a 1t 1G .5u -1.2 1.} {format %.4g [spice::value $text]}
} -result {1.22e-06 1.3e-07 2e-06 0.0005 3000 1.5e-12 4e-15 2e-18 1e+12 1e+09 5e-07 -1.2 1}

test value-mega-milli {meg is mega and m is milli, in either order} -body {
    list [spice::value 2Meg] [spice::value 2M] [spice::value 2m] [spice::value 2MEG]
} -result {2000000.0 0.002 0.002 2000000.0}

test value-unknown-suffix {a value with an unknown suffix fails} -body {
    spice::value 1.22q
} -returnCodes error -result {spice: can't read the value '1.22q'}

test value-trailing-unit {a unit after the suffix is refused} -body {
    spice::value 1.22um
} -returnCodes error -result {spice: can't read the value '1.22um'}

test value-empty {an empty value fails} -body {
    spice::value ""
} -returnCodes error -result {spice: can't read the value ''}

test value-garbled {a value with two points or a bare exponent fails} -body {
    list [catch {spice::value 1.2.3}] [catch {spice::value 1e}] [catch {spice::value u}]
} -result {1 1 1}

# Subcircuits and ports

test subcircuit-cards {continued cards are joined and comments dropped} -body {
    lrange [spice::subcircuit $netlist study_cdl] 0 2
} -result {{.SUBCKT study_cdl x a vdd  vss} {MN0 net1 a vss vss sg13_lv_nmos m=1 w=1u l=130.00n ng=1} {MN1 x net1 vss vss sg13_lv_nmos m=2  w=3u l=130.00n ng=4}}

test subcircuit-named-ends {an .ends that names its subcircuit closes it} -body {
    llength [spice::subcircuit $netlist study_extracted]
} -result 5

test subcircuit-missing {a subcircuit that is not in the netlist fails} -body {
    spice::subcircuit $netlist study_inv
} -returnCodes error -result "spice: $netlist has no subcircuit study_inv"

test subcircuit-prefix {a name that only starts another subcircuit's is not found} -body {
    spice::subcircuit $netlist study_bu
} -returnCodes error -result "spice: $netlist has no subcircuit study_bu"

test subcircuit-open {a subcircuit without .ends fails} -body {
    spice::subcircuit $netlist study_open
} -returnCodes error -result "spice: subcircuit study_open in $netlist has no .ends"

test subcircuit-no-file {a netlist that does not exist fails} -body {
    spice::subcircuit $cases/none.spice study_buf
} -returnCodes error -result "spice: no netlist $cases/none.spice"

test ports-order {ports keep their order in capitals} -body {
    list [spice::ports $netlist study_buf] [spice::ports $netlist study_cdl]
} -result {{X A VDD VSS} {X A VDD VSS}}

test ports-params {parameters after the ports are no ports} -body {
    spice::ports $netlist study_params
} -result {X A VDD VSS}

# Widths on a net

test widths-output-stage {only transistors on X count, with their multipliers} -body {
    microns [spice::net_widths $netlist study_buf X]
} -result {nmos 6.00 pmos 3.00}

test widths-cdl {M cards of a CDL netlist count, and a resistor on X does not} -body {
    microns [spice::net_widths $netlist study_cdl X]
} -result {nmos 6.00 pmos 4.50}

test widths-inner-net {the first stage is found by its own net} -body {
    microns [spice::net_widths $netlist study_buf net1]
} -result {nmos 1.00 pmos 1.50}

test widths-extracted {a net split into sub-nodes has no transistors and fails} -body {
    spice::net_widths $netlist study_extracted X
} -returnCodes error -result "spice: no transistor of study_extracted in $netlist has a drain or source on X"

test widths-hierarchy {an instance that drives the net fails} -body {
    spice::net_widths $netlist study_hierarchy X
} -returnCodes error -result {spice: Xstage of study_hierarchy drives X through study_buf, and only flat subcircuits can be read}

test widths-unknown-model {a transistor whose model is neither NMOS nor PMOS fails} -body {
    spice::net_widths $netlist study_unknown_model X
} -returnCodes error -result {spice: transistor MN1 of study_unknown_model has the model nch, which is neither NMOS nor PMOS}

test widths-garbled {a width that can't be read fails} -body {
    spice::net_widths $netlist study_garbled X
} -returnCodes error -result {spice: can't read the value '2.0q'}

test widths-no-width {a transistor without a width fails} -body {
    spice::net_widths $netlist study_no_width X
} -returnCodes error -result {spice: transistor XN1 of study_no_width has no width}

test widths-three-nodes {a transistor with three nodes fails} -body {
    spice::net_widths $netlist study_three_nodes X
} -returnCodes error -result {spice: transistor XN1 of study_three_nodes has 3 nodes, not 4}

# Deck lines

test header-includes {netlists follow the model sections in their order} -body {
    set env(PDK_ROOT) /opt/pdk
    lrange [split [spice::header title tt 25 1.2 {a.spice b.spice}] \n] 5 end
} -result {{.param vdd=1.2} {.include "a.spice"} {.include "b.spice"}}

test header-no-includes {a header without netlists ends at the supply} -body {
    set env(PDK_ROOT) /opt/pdk
    lindex [split [spice::header title tt 25 1.2] \n] end
} -result {.param vdd=1.2}

test pulse-text {a 2 ns period with 100 ps edges stays high for 900 ps} -body {
    spice::pulse 0 1.2 100e-12 2e-9
} -result {0 1.2 0 1e-10 1e-10 9e-10 2e-09}

test pulse-just-long-enough {a period just over two edges passes} -body {
    lindex [spice::pulse 0 1.2 100e-12 200.2e-12] 5
} -result 1e-13

test pulse-too-short {a period of two edges leaves no high level and fails} -body {
    spice::pulse 0 1.2 100e-12 200e-12
} -returnCodes error -result {spice: a 2e-10 s period leaves no high level between 1e-10 s edges}

test pulse-no-edge {an edge of zero fails} -body {
    spice::pulse 0 1.2 0 2e-9
} -returnCodes error -result {spice: pulse edge is not positive (0)}

test pulse-garbled {a period that is no number fails} -body {
    spice::pulse 0 1.2 100e-12 2ns
} -returnCodes error -result {spice: pulse period is not a number (2ns)}

test crossing-lines {a crossing is measured from its start and shifted to it} -body {
    spice::crossing out_rise24 x24 0.6 rise 5e-09
} -result {{meas tran out_rise24 when v(x24)=0.6 rise=1 td=5e-09} {let out_rise24 = out_rise24 - 5e-09}}

test crossing-direction {an unknown direction fails} -body {
    spice::crossing out x 0.6 both 0
} -returnCodes error -result {spice: direction must be rise or fall, not both}

cleanupTests
