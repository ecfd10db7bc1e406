# Document helpers and LEF sizes

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source char/report.tcl
puts "report.test: tables, paragraphs, run names and LEF sizes of char/report.tcl"

set cases tests/cases/report
set lef $cases/buffer.lef
set scratch [file normalize build/tests/report_scratch]
file mkdir $scratch
configure -tmpdir $scratch

set columns {{figure left} {iv_buf_24 right} {sg13g2_buf_16 right}}

# Tables

test table-layout {a head, a rule with each alignment and a line a row} -body {
    report::table $columns {{"rise delay (ps)" 180.3 229.7} {"leakage (nW)" 1.79 1.24}}
} -result "| figure | iv_buf_24 | sg13g2_buf_16 |\n|---|---:|---:|\n| rise delay (ps) | 180.3 | 229.7 |\n| leakage (nW) | 1.79 | 1.24 |\n"

test table-one-column {a single left column} -body {
    report::table {{cell left}} {iv_buf_24}
} -result "| cell |\n|---|\n| iv_buf_24 |\n"

test table-short-row {a row one cell short fails} -body {
    report::table $columns {{delay 180.3}}
} -returnCodes error -result {report: row "delay 180.3" has 2 cells for 3 columns}

test table-long-row {a row one cell long fails} -body {
    report::table $columns {{delay 180.3 229.7 0.78}}
} -returnCodes error -result {report: row "delay 180.3 229.7 0.78" has 4 cells for 3 columns}

test table-no-columns {a table without columns fails} -body {
    report::table {} {{delay}}
} -returnCodes error -result {report: a table needs columns}

test table-no-rows {a table without rows fails} -body {
    report::table $columns {}
} -returnCodes error -result {report: a table needs rows}

test table-alignment {an alignment other than left or right fails} -body {
    report::table {{figure center}} {{delay}}
} -returnCodes error -result {report: column figure is aligned center, not left or right}

test table-column-garbled {a column without an alignment fails} -body {
    report::table {figure} {{delay}}
} -returnCodes error -result {report: column "figure" is not a title and an alignment}

test table-bar {a cell holding a bar fails} -body {
    report::table {{figure left}} {{"a | b"}}
} -returnCodes error -result {report: table cell "a | b" is empty or holds a bar or a line break}

test table-empty-cell {an empty cell fails} -body {
    report::table {{figure left} {value right}} {{delay ""}}
} -returnCodes error -result {report: table cell "" is empty or holds a bar or a line break}

# Tables of figures

set figures {a {delay 180.34 leak 1.786} b {delay 229.66 leak 1.2}}
set layout {{"delay (ps)" delay %.1f} {"leakage (nW)" leak %.2f}}

test figures-table {a row for each entry, formatted in its own style} -body {
    report::figure_table $figures {a b} $layout
} -result "| figure | a | b |\n|---|---:|---:|\n| delay (ps) | 180.3 | 229.7 |\n| leakage (nW) | 1.79 | 1.20 |\n"

test figures-table-order {the columns follow the names in either order} -body {
    lindex [split [report::figure_table $figures {b a} $layout] \n] 2
} -result {| delay (ps) | 229.7 | 180.3 |}

test figures-table-missing {a missing figure fails} -body {
    report::figure_table [dict remove $figures b] {a b} $layout
} -returnCodes error -result {report: no figure delay for b}

test figures-table-garbled {a figure that is no number fails} -body {
    report::figure_table [dict set figures a leak n/a] {a b} $layout
} -returnCodes error -result {report: figure leak of a is not a finite number (n/a)}

test figures-table-infinite {an infinite figure fails} -body {
    report::figure_table [dict set figures b delay Inf] {a b} $layout
} -returnCodes error -result {report: figure delay of b is not a finite number (Inf)}

test figures-table-entry {a layout entry without a format fails} -body {
    report::figure_table $figures {a b} {{"delay (ps)" delay}}
} -returnCodes error -result {report: layout entry {"delay (ps)" delay} is not a label, a key and a format}

test figures-table-format {a format that can't take a number fails} -body {
    report::figure_table $figures {a b} {{"delay (ps)" delay %q}}
} -returnCodes error -result {report: can't format figure delay with '%q'}

# Paragraphs

test paragraph-units {a number stays on the line of its unit} -body {
    report::paragraph "[string repeat x 94] at 4.8 pF"
} -result "[string repeat x 94] at\n4.8 pF\n"

test paragraph-width {no line passes 100 columns} -body {
    set widths {}
    foreach line [split [report::paragraph [string repeat "word " 60]] \n] {
        lappend widths [expr {[string length $line] <= 100}]
    }
    lsort -unique $widths
} -result 1

test paragraph-exact-width {a line of exactly 100 columns stays whole} -body {
    report::paragraph "[string repeat x 95] abcd"
} -result "[string repeat x 95] abcd\n"

test paragraph-past-width {a line of 101 columns breaks before its last word} -body {
    report::paragraph "[string repeat x 95] abcde"
} -result "[string repeat x 95]\nabcde\n"

test paragraph-own-width {a narrower width is kept} -body {
    report::paragraph "iv_buf_24 is 16.32 um wide" 15
} -result "iv_buf_24 is\n16.32 um wide\n"

test paragraph-long-word {a word longer than the width stands on its own line} -body {
    report::paragraph "a [string repeat y 120] b"
} -result "a\n[string repeat y 120]\nb\n"

test paragraph-empty {an empty paragraph fails} -body {
    report::paragraph " \n "
} -returnCodes error -result {report: empty paragraph}

# Run names

test run-clean {a clean tree is named by its commit} -body {
    report::run_text 65607fc 0 ""
} -result {at commit 65607fc on Thu Jan 01 00:00:00 UTC 1970}

test run-uncommitted {a tree with changes is named uncommitted} -body {
    report::run_text 65607fc 86400 " M char/spice.tcl\n"
} -result {from an uncommitted tree (on commit 65607fc) on Fri Jan 02 00:00:00 UTC 1970}

test run-garbled-commit {a commit that is no hash fails} -body {
    report::run_text "fatal: bad revision" 0 ""
} -returnCodes error -result {report: 'fatal: bad revision' is not a commit}

test run-empty-commit {an empty commit fails} -body {
    report::run_text "" 0 ""
} -returnCodes error -result {report: '' is not a commit}

test run-garbled-time {a time that is no whole number fails} -body {
    report::run_text 65607fc 1.5 ""
} -returnCodes error -result {report: '1.5' is not a time in seconds}

test run-project {the project tree is named from git} -body {
    regexp {^(at commit|from an uncommitted tree \(on commit) [0-9a-f]+\)? on .* UTC [0-9]{4}$} \
        [report::run_name . {}]
} -result 1

test run-outside-git {a folder outside git fails} -setup {
    set outside [file join /tmp report_test_[pid]]
    file mkdir $outside
} -body {
    report::run_name $outside {}
} -cleanup {
    file delete -force $outside
} -returnCodes error -match glob -result {report: can't name the run from git in /tmp/report_test_*: fatal: not a git repository*}

test run-no-git {a missing git fails} -setup {
    set path $env(PATH)
    set env(PATH) /nonexistent
} -body {
    report::run_name . {}
} -cleanup {
    set env(PATH) $path
} -returnCodes error -match glob -result {report: can't name the run from git in .: couldn't execute "git"*}

test run-no-folder {a folder that does not exist fails} -body {
    report::run_name $scratch/none {}
} -returnCodes error -result "report: no folder $scratch/none"

# Files

test write-whole {a file is written in full in a new folder} -body {
    report::write $scratch/write/doc.md "# title\n"
    set file [open $scratch/write/doc.md r]
    set text [read $file]
    close $file
    list $text [file exists $scratch/write/doc.md.tmp]
} -cleanup {
    file delete -force $scratch/write
} -result [list "# title\n" 0]

# LEF sizes

test lef-size {the size comes from the named macro} -body {
    report::lef_size $lef study_buf
} -result {2.4 3.78}

test lef-neighbours {macros whose names start the same, before and after, keep their own sizes} -body {
    list [report::lef_size $lef study_buf_2] [report::lef_size $lef study_buf_4]
} -result {{4.8 3.78} {9.6 3.78}}

test lef-missing-macro {a macro that is not in the LEF fails} -body {
    report::lef_size $lef study_nand
} -returnCodes error -result "report: no macro study_nand in $lef"

test lef-no-size {a macro without SIZE fails} -body {
    report::lef_size $lef study_sizeless
} -returnCodes error -result "report: no SIZE for study_sizeless in $lef"

test lef-garbled-size {a SIZE without a height fails} -body {
    report::lef_size $lef study_garbled
} -returnCodes error -result "report: can't read \"SIZE 2.4 BY ;\" of study_garbled in $lef"

test lef-no-end {a macro without its END fails} -body {
    report::lef_size $lef study_open
} -returnCodes error -result "report: macro study_open in $lef has no END"

test lef-no-file {a LEF that does not exist fails} -body {
    report::lef_size $cases/none.lef study_buf
} -returnCodes error -result "report: no LEF $cases/none.lef"

cleanupTests
