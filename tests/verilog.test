# Verilog specify writer

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source char/verilog.tcl

set cases [file normalize tests/cases/char/verilog]
set scratch [file normalize build/tests/verilog_scratch]
file mkdir $scratch
configure -tmpdir $scratch
set work [makeDirectory verilog_work]

proc read_text {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

proc write_text {name text} {
    global work
    set path [file join $work $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# Write the fixture Liberty with some text replaced
proc garbled_liberty {name map} {
    global cases
    return [write_text $name.lib [string map $map [read_text [file join $cases tc_buf.lib]]]]
}

# Build a square table body with distinct values
proc square_table {size} {
    set rows {}
    for {set row 0} {$row < $size} {incr row} {
        set values {}
        for {set column 0} {$column < $size} {incr column} {
            lappend values [expr {$row * 10 + $column + 1}]
        }
        lappend rows "\"[join $values {, }]\""
    }
    return "index_1 (\"1\");\nvalues ( \\\n  [join $rows ", \\\n  "] \\\n);"
}

# Middle of a table

test middle-three {the middle of a 3x3 table is row 2, column 2} -body {
    verilog::middle [square_table 3] table
} -result 12

test middle-five {the middle of a 5x5 table is row 3, column 3} -body {
    verilog::middle [square_table 5] table
} -result 23

test middle-one-line {a table written on one line reads the same} -body {
    verilog::middle {values ("1, 2, 3", "11, 12, 13", "21, 22, 23");} table
} -result 12

test middle-no-values {a table without values fails} -body {
    verilog::middle {index_1 ("1, 2");} table
} -returnCodes error -result {verilog: table has no values}

test middle-empty {a table without rows fails} -body {
    verilog::middle {values ();} table
} -returnCodes error -result {verilog: table has an empty table}

# Conditions

test condition-mixed {a negated and a plain term} -body {
    verilog::condition "!A&B"
} -result {A == 1'b0 && B == 1'b1}

test condition-single {a single plain term} -body {
    verilog::condition "B"
} -result {B == 1'b1}

# Model text

test model-replaces {the specify block is replaced by one from the arcs} -body {
    set text [verilog::model [file join $cases tc_buf.v] {{A X B 0.22 0.25} {B X !A 0.52 0.55}}]
    list [regexp -all -line {^\s*specify$} $text] [regexp -all -inline -line {^\s+(?:if|\().*$} $text]
} -result {1 {{    if (B == 1'b1) (A => X) = (0.2200, 0.2500);} {    if (A == 1'b0) (B => X) = (0.5200, 0.5500);}}}

test model-twice {a model written twice from the same arcs is the same text} -body {
    set arcs {{A X B 0.22 0.25} {B X A 0.52 0.55}}
    set first [verilog::model [file join $cases tc_buf.v] $arcs]
    set second [verilog::model [write_text twice.v $first] $arcs]
    expr {$first eq $second}
} -result 1

test model-keeps-body {the model outside the specify block is kept} -body {
    set text [verilog::model [file join $cases tc_buf.v] {{A X {} 0.22 0.25}}]
    regsub {\n\s*specify\n.*?endspecify\n} $text "\n" text
    regsub {\n\s*specify\n.*?endspecify\n} [read_text [file join $cases tc_buf.v]] "\n" original
    expr {$text eq $original}
} -result 1

test model-two-modules {a file with two modules keeps the second module} -body {
    set source [read_text [file join $cases tc_buf.v]]
    append source [string map {tc_buf tc_aux} $source]
    set text [verilog::model [write_text two.v $source] {{A X {} 0.22 0.25}}]
    list [regexp -all {\nmodule } $text] [regexp -all -line {^\s*specify$} $text]
} -result {2 2}

test model-no-endmodule {a model without endmodule fails} -body {
    verilog::model [write_text open.v [string map {endmodule {}} [read_text [file join $cases tc_buf.v]]]] {{A X {} 0.22 0.25}}
} -returnCodes error -match glob -result {verilog: * has no endmodule}

test model-missing {a missing model fails} -body {
    verilog::model [file join $work none.v] {{A X {} 0.22 0.25}}
} -returnCodes error -match glob -result {verilog: no model *}

# Arcs from Liberty

test arcs-good {every timing group gives its pins, condition and middle delays} -body {
    verilog::arcs [list [file join $cases tc_buf.lib]] tc_buf
} -result {{A X B 0.22 0.25} {B X A 0.52 0.55}}

test arcs-second-library {a cell is found in a later Liberty file} -body {
    verilog::arcs [list [garbled_liberty other {tc_buf tc_gate}] [file join $cases tc_buf.lib]] tc_buf
} -result {{A X B 0.22 0.25} {B X A 0.52 0.55}}

test arcs-missing-file {a missing Liberty file fails} -body {
    verilog::arcs [list [file join $work none.lib]] tc_buf
} -returnCodes error -match glob -result {verilog: no Liberty file *none.lib}

test arcs-no-cell {a Liberty without the cell fails} -body {
    verilog::arcs [list [garbled_liberty no_cell {tc_buf tc_gate}]] tc_buf
} -returnCodes error -match glob -result {verilog: no cell tc_buf in *}

test arcs-unbalanced {a Liberty cut before its last two closing braces fails} -body {
    set text [read_text [file join $cases tc_buf.lib]]
    set cut [string last "\}" $text [expr {[string last "\}" $text] - 1}]]
    verilog::arcs [list [write_text unbalanced.lib [string range $text 0 [expr {$cut - 1}]]]] tc_buf
} -returnCodes error -result {verilog: unbalanced braces in the Liberty file}

test arcs-no-related-pin {a timing group without related_pin fails} -body {
    verilog::arcs [list [garbled_liberty no_related {{related_pin : "B";} {}}]] tc_buf
} -returnCodes error -result {verilog: tc_buf pin X has a timing group without related_pin}

test arcs-middle-not-number {a table whose middle value is no number fails} -body {
    verilog::arcs [list [garbled_liberty not_number {"0.21, 0.22, 0.23" "0.21, n/a, 0.23"}]] tc_buf
} -returnCodes error -result {verilog: tc_buf A to X cell_rise holds "n/a"}

test arcs-missing-fall {a timing group without cell_fall fails} -body {
    verilog::arcs [list [garbled_liberty no_fall {{cell_fall (table_tc_buf) {
          index_1 ("0.05, 0.5, 1");
          index_2 ("0.1, 1, 2");
          values ("0.44, 0.45, 0.46", "0.54, 0.55, 0.56", "0.64, 0.65, 0.66");
        }} {}}]] tc_buf
} -returnCodes error -result {verilog: tc_buf arc B to X needs one cell_rise and one cell_fall}

cleanupTests
