# Unit test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
file mkdir build/tests
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# Read the listed misses
set misses {}
if {[file exists tests/known-misses]} {
    set file [open tests/known-misses r]
    foreach line [split [read $file] \n] {
        if {[regexp {^\s*#} $line] || [string trim $line] eq ""} continue
        lappend misses [lindex $line 0]
    }
    close $file
}

set passed 0
set failed 0
set missed 0
set failures {}

# Count one failing case against the list of misses
proc fail {name} {
    global misses failed missed failures
    if {$name in $misses} {
        incr missed
        puts "known miss: $name"
    } else {
        incr failed
        lappend failures $name
    }
}

# Run each tcltest file in its own shell
foreach path [lsort [glob -nocomplain tests/*.test]] {
    puts "== tcltest $path"
    catch {exec tclsh $path 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        fail "$path:run"
        continue
    }
    incr passed $ok

    # Name each failing case once, and count any failure that no name accounts for
    set names {}
    foreach {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    foreach name $names {
        fail "$path:$name"
    }
    for {set extra [llength $names]} {$extra < $bad} {incr extra} {
        fail "$path:unnamed-$extra"
    }
    if {$skipped > 0} {
        fail "$path:skipped"
    }
}

# Run the pytest suites
set report build/tests/pytest.xml
file delete $report
puts "== pytest tests"
catch {exec $python -m pytest -v -p no:cacheprovider tests --junitxml=$report 2>@1} output
puts $output
if {![file exists $report]} {
    fail "pytest:run"
} else {
    set file [open $report r]
    set xml [read $file]
    close $file
    foreach {case attributes body} [regexp -all -inline {<testcase ([^>]*?)(?:/>|>(.*?)</testcase>)} $xml] {
        regexp {classname="([^"]*)"} $attributes -> classname
        regexp {name="([^"]*)"} $attributes -> name
        if {[regexp {<(failure|error|skipped)} $body]} {
            fail "$classname::$name"
        } else {
            incr passed
        }
    }
}

# Report the totals
set summary "unit tests: $passed passed, $failed failed, $missed known misses"
foreach name $failures {
    puts "FAILED $name"
}
puts $summary
set file [open build/tests/summary.txt w]
puts $file $summary
close $file
exit [expr {$failed > 0}]
