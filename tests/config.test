# Configuration reader

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source char/config.tcl

set scratch [file normalize build/tests/config_scratch]
file mkdir $scratch
configure -tmpdir $scratch -verbose {body pass error}
set work [makeDirectory config_work]
set python [config::python]

# Write a TOML file into the work folder
proc sample {name text} {
    global work
    set path [file join $work $name.toml]
    set file [open $path wb]
    puts -nonewline $file $text
    close $file
    return $path
}

# Write a stand-in for Python that runs a shell body
proc fake_python {name body} {
    global work
    set path [file join $work $name]
    set file [open $path w]
    puts $file "#!/bin/sh\n$body"
    close $file
    file attributes $path -permissions 0755
    return $path
}

# Load with another PYTHON_EXE and put the old one back
proc load_with {python path} {
    global env
    set saved [array get env PYTHON_EXE]
    set env(PYTHON_EXE) $python
    try {
        return [config::load $path]
    } finally {
        unset env(PYTHON_EXE)
        array set env $saved
    }
}

# Pick one key from each corner
proc corner_keys {config key} {
    lmap corner [config::corners $config] {dict get $corner $key}
}

# Run the reader directly and return its exit status and message lines
proc reader {args} {
    global python
    set status [catch {exec $python char/config.py {*}$args} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code [split $output \n]]
}

# Project configuration

test project-corners {the project's configuration has its three corners in order} -body {
    set config [config::load signoff/ivlane.toml]
    list [corner_keys $config name] [corner_keys $config vdd] [corner_keys $config process] \
        [corner_keys $config temp] [corner_keys $config lib]
} -result [list {typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C} {1.2 1.08 1.32} {tt ss ff} \
    {25 125 -40} {{lib/ivlane_typ_1p20V_25C.lib lib/ivlane_ls_typ_1p20V_25C.lib} {lib/ivlane_slow_1p08V_125C.lib lib/ivlane_ls_slow_1p08V_125C.lib} {lib/ivlane_fast_1p32V_m40C.lib lib/ivlane_ls_fast_1p32V_m40C.lib}}]

test project-includes {the project's includes add their rows and leave no include key} -body {
    set config [config::load signoff/ivlane.toml]
    set file [open signoff/ivlane.spec.toml r]
    set rows [regexp -all -line {^\[\[spec\]\]\s*$} [read $file]]
    close $file
    list [expr {[llength [dict get $config spec]] == $rows}] [dict exists $config include] \
        [dict get $config kind] [dict get $config library cells]
} -result {1 0 cells iv_buf_24}

# Includes add up

set bench_a [sample bench_a "\[\[bench\]\]\nname = 'a1'\n"]
set bench_b [sample bench_b "\[\[bench\]\]\nname = 'b1'\n\n\[\[bench\]\]\nname = 'b2'\n"]
set main [sample bench_main "include = \['$bench_a', '$bench_b'\]\n\n\[\[bench\]\]\nname = 'm1'\n"]

test include-arrays {arrays of tables concatenate in include order, then the main file} -body {
    lmap bench [dict get [config::load $main] bench] {dict get $bench name}
} -result {a1 b1 b2 m1}

set main [sample bench_swapped "include = \['$bench_b', '$bench_a'\]\n\n\[\[bench\]\]\nname = 'm1'\n"]

test include-arrays-swapped {swapped includes concatenate in their new order} -body {
    lmap bench [dict get [config::load $main] bench] {dict get $bench name}
} -result {b1 b2 a1 m1}

set cells [sample table_cells "\[library\]\ncells = \['iv_buf_24'\]\n"]
set main [sample table_merge "include = '$cells'\n\n\[library\]\nlayout = 'cells/{cell}/{cell}.mag'\n"]

test include-tables {tables merge key by key} -body {
    dict get [config::load $main] library
} -result {cells iv_buf_24 layout cells/{cell}/{cell}.mag}

set kind [sample value_kind "kind = 'cells'\n"]
set main [sample value_main "include = \['$kind'\]\nkit = 'nokit'\n"]

test include-values {plain values from different files add up} -body {
    config::load $main
} -result {kind cells kit nokit}

test include-empty {an empty include array reads the main file alone} -body {
    config::load [sample include_empty "include = \[\]\nkit = 'nokit'\n"]
} -result {kit nokit}

test include-corners {corners merge by name, in the order each name first appears} -body {
    set limits [sample merge_limits {
        [[corner]]
        name = "typ"
        process = "tt"
        vdd = 1.2
        temp = 25

        [[corner]]
        name = "slow"
        vdd = 1.08
    }]
    set main [sample merge_main [string cat "include = '$limits'\n" {
        [[corner]]
        name = "fast"
        vdd = 1.32

        [[corner]]
        name = "typ"
        lib = ["typ.lib"]
    }]]
    config::corners [config::load $main]
} -result {{name typ process tt vdd 1.2 temp 25 lib typ.lib} {name slow vdd 1.08} {name fast vdd 1.32}}

set spelled_one [sample spelling_one "\[\[corner\]\]\nname = 'typ'\nvdd = 1.20\ntemp = 25\n"]
set spelled_two [sample spelling_two "\[\[corner\]\]\nname = 'typ'\nvdd = 1.2\ntemp = 25.0\n"]

test include-corners-spelling {numbers that agree by value do not conflict} -body {
    config::corners [config::load [sample spelling_main "include = \['$spelled_one', '$spelled_two'\]\n"]]
} -result {{name typ vdd 1.2 temp 25}}

# Conflicts between files

set one [sample conflict_one "\[\[corner\]\]\nname = 'typ'\nvdd = 1.2\nprocess = 'tt'\n"]
set two [sample conflict_two "\[\[corner\]\]\nname = 'typ'\nvdd = 1.3\nprocess = 'tt'\n"]
set three [sample conflict_three "\[\[corner\]\]\nname = 'typ'\nvdd = 1.2\nprocess = 'ss'\n"]

test conflict-corner {a corner key that differs between files fails} -body {
    config::load [sample conflict_a "include = \['$one', '$two'\]\n"]
} -returnCodes error -result "config: $two: corner typ sets vdd = 1.3, but $one sets vdd = 1.2"

test conflict-corner-swapped {the same conflict fails with the files swapped} -body {
    config::load [sample conflict_b "include = \['$two', '$one'\]\n"]
} -returnCodes error -result "config: $one: corner typ sets vdd = 1.2, but $two sets vdd = 1.3"

set main [sample conflict_main "include = '$one'\n\n\[\[corner\]\]\nname = 'typ'\nvdd = 1.20001\n"]

test conflict-corner-main {a corner key that the main file changes fails} -body {
    config::load $main
} -returnCodes error -result "config: $main: corner typ sets vdd = 1.20001, but $one sets vdd = 1.2"

test conflict-corner-string {a corner string that differs between files fails} -body {
    config::load [sample conflict_c "include = \['$one', '$three'\]\n"]
} -returnCodes error -result "config: $three: corner typ sets process = \"ss\", but $one sets process = \"tt\""

set twice [sample corner_twice "\[\[corner\]\]\nname = 'typ'\n\n\[\[corner\]\]\nname = 'typ'\n"]

test conflict-corner-same-file {a corner named twice in one file fails} -body {
    config::load $twice
} -returnCodes error -result "config: $twice: corner typ is given twice"

set cells_a [sample cells_a "\[library\]\ncells = \['iv_buf_24'\]\n"]
set cells_b [sample cells_b "\[library\]\ncells = \[\]\n"]

test conflict-table {a table key given in two files fails} -body {
    config::load [sample table_twice "include = \['$cells_a', '$cells_b'\]\n"]
} -returnCodes error -result "config: $cells_b: library.cells is already given in $cells_a"

test conflict-table-swapped {the same table key fails with the files swapped} -body {
    config::load [sample table_swapped "include = \['$cells_b', '$cells_a'\]\n"]
} -returnCodes error -result "config: $cells_a: library.cells is already given in $cells_b"

set main [sample table_main "include = '$cells_a'\n\n\[library\]\ncells = \['iv_buf_24'\]\n"]

test conflict-table-main {a table key given in an include and the main file fails} -body {
    config::load $main
} -returnCodes error -result "config: $main: library.cells is already given in $cells_a"

set kit [sample value_kit "kit = 'nokit'\n"]
set main [sample value_twice "include = '$kit'\nkit = 'nokit'\n"]

test conflict-value {a plain value given in two files fails} -body {
    config::load $main
} -returnCodes error -result "config: $main: kit is already given in $kit"

set main [sample shape_main "include = '$bench_a'\nbench = 'a1'\n"]

test conflict-shape {a key that is an array of tables in one file and a value in another fails} -body {
    config::load $main
} -returnCodes error -result "config: $main: bench is a value here but an array of tables in $bench_a"

# Missing files and corners

test missing-file {a missing main file fails and is named} -body {
    config::load [file join $work absent.toml]
} -returnCodes error -result "config: [file join $work absent.toml]: no such file"

set lost [sample lost "# lost include\ninclude = \['$one', 'signoff/absent.toml'\]\n"]

test missing-include {a missing include fails, naming both files} -body {
    config::load $lost
} -returnCodes error -result "config: signoff/absent.toml: no such file (included from $lost)"

test missing-directory {a folder in place of the file fails} -body {
    config::load $work
} -returnCodes error -result "config: $work: Is a directory"

test missing-corners {a configuration without corners fails} -body {
    config::corners [config::load [sample no_corners "kind = 'cells'\nkit = 'nokit'\n"]]
} -returnCodes error -result "config: the configuration has no \[\[corner\]\] entries"

test missing-corners-empty {an empty corner array fails} -body {
    config::corners [config::load [sample empty_corners "corner = \[\]\n"]]
} -returnCodes error -result "config: the configuration has no \[\[corner\]\] entries"

test missing-corners-one {a single corner is enough} -body {
    corner_keys [config::load $one] name
} -result typ

# Garbled input

test garbled-main {a garbled main file fails with its name and the line} -body {
    config::load [sample garbled "kind = \"cells\"\nkit = \"nokit\n"]
} -returnCodes error \
    -result "config: [file join $work garbled.toml]: not valid TOML: Illegal character '\\n' (at line 2, column 13)"

set bad [sample garbled_include "kit \"nokit\"\n"]

test garbled-include {a garbled include fails with its own name} -body {
    config::load [sample garbled_main "include = '$bad'\n"]
} -returnCodes error -match glob -result "config: $bad: not valid TOML: * (at line 1, column *)"

test garbled-duplicate {a key set twice in one table fails} -body {
    config::load [sample duplicate "\[\[corner\]\]\nname = 'typ'\nvdd = 1.2\nvdd = 1.08\n"]
} -returnCodes error -match glob -result "config: [file join $work duplicate.toml]: not valid TOML: * (at line 4, column *)"

test garbled-encoding {a file that is not UTF-8 fails} -body {
    config::load [sample latin "about = 'r\xe9sum\xe9'\n"]
} -returnCodes error -match glob -result "config: [file join $work latin.toml]: not UTF-8 text *"

test garbled-nan {a value that JSON cannot carry fails} -body {
    config::load [sample nan_value "ratio = nan\n"]
} -returnCodes error -match glob -result "config: [file join $work nan_value.toml]: cannot be written as JSON *"

test value-time {a time of day comes back in its TOML spelling} -body {
    config::load [sample time_value "start = 07:32:00\n"]
} -result {start 07:32:00}

test value-boolean {booleans come back as the strings true and false} -body {
    config::load [sample boolean_value "on = true\noff = false\n"]
} -result {on true off false}

# Types

set main [sample include_number "include = 5\n"]

test type-include-number {include that is a number fails} -body {
    config::load $main
} -returnCodes error -result "config: $main: include must be a string or an array of strings"

set main [sample include_mixed "include = \['$bench_a', 5\]\n"]

test type-include-mixed {include with a number among its strings fails} -body {
    config::load $main
} -returnCodes error -result "config: $main: include must be a string or an array of strings"

set inner [sample include_inner "include = '$bench_a'\n"]

test type-include-nested {an include in an included file fails} -body {
    config::load [sample include_outer "include = '$inner'\n"]
} -returnCodes error -result "config: $inner: include is read only from the main file"

set main [sample corner_no_name "\[\[corner\]\]\nname = 'typ'\n\n\[\[corner\]\]\nvdd = 1.2\n"]

test type-corner-no-name {a corner without a name fails} -body {
    config::load $main
} -returnCodes error -result "config: $main: corner 2 has no string name"

set main [sample corner_name_number "\[\[corner\]\]\nname = 120\n"]

test type-corner-name-number {a corner name that is a number fails} -body {
    config::load $main
} -returnCodes error -result "config: $main: corner 1 has no string name"

set main [sample corner_table "\[corner\]\nname = 'typ'\n"]

test type-corner-table {a corner table in place of an array of tables fails} -body {
    config::load $main
} -returnCodes error -result "config: $main: corner must be an array of tables (\[\[corner\]\])"

set main [sample vdd_string "\[\[corner\]\]\nname = 'typ'\nvdd = '1.2'\n"]

test type-corner-vdd-string {a corner vdd given as a string fails} -body {
    config::load $main
} -returnCodes error -result "config: $main: corner typ: vdd must be a finite number, not \"1.2\""

set main [sample vdd_boolean "\[\[corner\]\]\nname = 'typ'\nvdd = true\n"]

test type-corner-vdd-boolean {a corner vdd given as a boolean fails} -body {
    config::load $main
} -returnCodes error -result "config: $main: corner typ: vdd must be a finite number, not true"

set main [sample vdd_inf "\[\[corner\]\]\nname = 'typ'\nvdd = inf\n"]

test type-corner-vdd-infinite {a corner vdd of inf fails} -body {
    config::load $main
} -returnCodes error -result "config: $main: corner typ: vdd must be a finite number, not inf"

set main [sample temp_string "\[\[corner\]\]\nname = 'typ'\ntemp = '25'\n"]

test type-corner-temp-string {a corner temp given as a string fails} -body {
    config::load $main
} -returnCodes error -result "config: $main: corner typ: temp must be a finite number, not \"25\""

test type-corner-numbers {integer and negative corner numbers pass} -body {
    corner_keys [config::load [sample corner_numbers "\[\[corner\]\]\nname = 'cold'\nvdd = 1\ntemp = -40\n"]] temp
} -result -40

set main [sample process_number "\[\[corner\]\]\nname = 'typ'\nprocess = 1\n"]

test type-corner-process-number {a corner process that is a number fails} -body {
    config::load $main
} -returnCodes error -result "config: $main: corner typ: process must be a string, not 1"

set main [sample cells_string "\[library\]\ncells = 'iv_buf_24'\n"]

test type-cells-string {library.cells given as a string fails} -body {
    config::load $main
} -returnCodes error -result "config: $main: library.cells must be an array of strings"

set main [sample cells_mixed "\[library\]\ncells = \['iv_buf_24', 24\]\n"]

test type-cells-mixed {library.cells with a number among its strings fails} -body {
    config::load $main
} -returnCodes error -result "config: $main: library.cells must be an array of strings"

test type-cells-empty {an empty library.cells passes} -body {
    config::load $cells_b
} -result {library {cells {}}}

# Running the reader

test reader-one-line {a failing read prints exactly one line and exits 1} -body {
    reader [file join $work absent.toml]
} -result [list 1 [list "config: [file join $work absent.toml]: no such file"]]

test reader-usage {the reader without a file fails with its usage} -body {
    reader
} -result {2 {{config: usage: config.py CONFIG}}}

test reader-default-python {an unset PYTHON_EXE falls back to the EDA Python} -body {
    set saved [array get env PYTHON_EXE]
    unset -nocomplain env(PYTHON_EXE)
    set result [config::python]
    array set env $saved
    set result
} -result /opt/eda/bin/python3

test reader-no-python {a missing Python fails} -body {
    load_with [file join $work nopython] $one
} -returnCodes error -result "config: cannot run [file join $work nopython]: no such file or directory"

test reader-garbled-json {output that is not JSON fails} -body {
    load_with [fake_python garbled_json "echo 'corner typ'"] $one
} -returnCodes error -match glob -result "config: $one: *config.py printed no JSON object: corner typ"

test reader-broken-json {a JSON object cut short fails} -body {
    load_with [fake_python broken_json {printf '\173"kind": "cells", "kit":\n'}] $one
} -returnCodes error -match glob -result "config: $one: *config.py printed unreadable JSON: *"

test reader-silent-failure {a failing run without a message fails} -body {
    load_with [fake_python silent "exit 3"] $one
} -returnCodes error -match glob -result "config: $one: *config.py failed: child process exited abnormally"

test reader-stderr {a message on stderr fails the read even with exit status 0} -body {
    load_with [fake_python chatty "echo '{}'; echo 'warning: old Python' >&2"] $one
} -returnCodes error -match glob -result "config: $one: *config.py wrote to stderr: warning: old Python"

test reader-message {the reader's message reaches the Tcl error} -body {
    load_with [fake_python message "echo 'config: x.toml: made to fail' >&2; exit 1"] $one
} -returnCodes error -result "config: x.toml: made to fail"

cleanupTests
