# Block Liberty check

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source block/liberty_check.tcl
puts "block.test: Liberty check of the routed netlist"

set cases tests/cases/block

# Run the script as make does
proc check {args} {
    set status [catch {exec tclsh block/liberty_check.tcl {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [string trim $output]
}

test instances {every instance is read with its master, escaped names included} -body {
    netlist_instances $cases/routed.v
} -result {launch_0 nokit_dff_1 driver_full iv_buf_24 {\clkbuf_0_clk[1]} nokit_buf_4 capture_0 nokit_dff_1}

test cells-quoted {quoted and bare cell names are both read} -body {
    liberty_cells $cases/kit.lib
} -result {nokit_buf_4 nokit_dff_1}

test all-present {no instance is missing when both libraries are read} -body {
    missing_cells $cases/routed.v [list $cases/kit.lib $cases/own.lib]
} -result {}

test own-missing {the ivlane instance is named when its library is left out} -body {
    missing_cells $cases/routed.v [list $cases/kit.lib]
} -result {{driver_full (iv_buf_24)}}

test order {the libraries may come in either order} -body {
    missing_cells $cases/routed.v [list $cases/own.lib $cases/kit.lib]
} -result {}

test script-pass {the script passes and counts the instances} -body {
    check $cases/routed.v $cases/kit.lib $cases/own.lib
} -result {0 {liberty check: every one of 4 instances has a Liberty cell}}

test script-fail {the script fails and names the instance without a cell} -body {
    check $cases/routed.v $cases/own.lib
} -result {1 {liberty check: 3 instances have no Liberty cell: launch_0 (nokit_dff_1), \clkbuf_0_clk[1] (nokit_buf_4), capture_0 (nokit_dff_1)}}

test missing-netlist {a missing netlist fails} -body {
    check $cases/absent.v $cases/kit.lib
} -result [list 1 "liberty check: no netlist $cases/absent.v"]

test missing-library {a missing Liberty file fails} -body {
    check $cases/routed.v $cases/absent.lib
} -result [list 1 "liberty check: no Liberty file $cases/absent.lib"]

test garbled-library {a Liberty file without cells fails} -body {
    check $cases/routed.v $cases/garbled.lib
} -result [list 1 "liberty check: $cases/garbled.lib defines no cell"]

test garbled-netlist {a netlist without a module fails} -body {
    check $cases/nomodule.v $cases/kit.lib
} -result [list 1 "liberty check: $cases/nomodule.v holds no module"]

test usage {the script wants a netlist and at least one library} -body {
    check $cases/routed.v
} -result {1 {usage: liberty_check.tcl NETLIST LIBERTY...}}

cleanupTests
