# Verilog specify writer
#
# Usage, from the project root:
#   tclsh char/verilog.tcl CELL OUTPUT LIBERTY...
# The function part is read from cells/CELL/CELL.v and the delays from the
# Liberty file that holds the cell, at the middle point of each table.

namespace eval verilog {}

# Body of the group that opens at a brace
proc verilog::group_body {text open} {
    set depth 0
    set length [string length $text]
    for {set index $open} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text [expr {$open + 1}] [expr {$index - 1}]]
                }
            }
        }
    }
    error "verilog: unbalanced braces in the Liberty file"
}

# Bodies of every group of a kind, with their arguments
proc verilog::groups {text kind} {
    set found {}
    foreach {match start} [regexp -all -indices -inline "(?:^|\[\\s;\{\])$kind\\s*\\((\[^)\]*)\\)\\s*\\\{" $text] {
        set argument [string trim [string range $text {*}$start] "\" "]
        set open [expr {[lindex $match 1]}]
        lappend found $argument [group_body $text $open]
    }
    return $found
}

# Middle value of a table group
proc verilog::middle {body name} {
    if {![regexp {values\s*\(([^;]*)\)\s*;} $body -> values]} {
        error "verilog: $name has no values"
    }
    set rows [regexp -all -inline {"[^"]*"} $values]
    if {[llength $rows] == 0} {
        error "verilog: $name has an empty table"
    }
    set row [split [string trim [lindex $rows [expr {[llength $rows] / 2}]] \"] ,]
    set value [string trim [lindex $row [expr {[llength $row] / 2}]]]
    if {![string is double -strict $value]} {
        error "verilog: $name holds \"$value\""
    }
    return $value
}

# Timing arcs of one cell as {related output when rise fall}
proc verilog::arcs {libraries cell} {
    set cells {}
    foreach liberty $libraries {
        if {![file exists $liberty]} {
            error "verilog: no Liberty file $liberty"
        }
        set file [open $liberty r]
        set text [read $file]
        close $file
        set cells [groups $text cell]
        if {[dict exists $cells $cell]} {
            break
        }
    }
    if {![dict exists $cells $cell]} {
        error "verilog: no cell $cell in [join $libraries {, }]"
    }
    set arcs {}
    foreach {pin body} [groups [dict get $cells $cell] pin] {
        foreach {unused timing} [groups $body timing] {
            if {![regexp {related_pin\s*:\s*"([^"]+)"} $timing -> related]} {
                error "verilog: $cell pin $pin has a timing group without related_pin"
            }
            set when ""
            regexp {\swhen\s*:\s*"([^"]+)"} $timing -> when
            set tables [groups $timing cell_rise]
            lappend tables {*}[groups $timing cell_fall]
            if {[llength $tables] != 4} {
                error "verilog: $cell arc $related to $pin needs one cell_rise and one cell_fall"
            }
            set rise [middle [lindex [groups $timing cell_rise] 1] "$cell $related to $pin cell_rise"]
            set fall [middle [lindex [groups $timing cell_fall] 1] "$cell $related to $pin cell_fall"]
            lappend arcs [list $related $pin $when $rise $fall]
        }
    }
    if {[llength $arcs] == 0} {
        error "verilog: $cell has no timing arcs"
    }
    return $arcs
}

# Verilog condition for a Liberty when
proc verilog::condition {when} {
    set terms {}
    foreach term [split $when &] {
        set term [string trim $term]
        if {[string index $term 0] eq "!"} {
            lappend terms "[string range $term 1 end] == 1'b0"
        } else {
            lappend terms "$term == 1'b1"
        }
    }
    return [join $terms " && "]
}

# Model text with a fresh specify block
proc verilog::model {source arcs} {
    if {![file exists $source]} {
        error "verilog: no model $source"
    }
    set file [open $source r]
    set text [read $file]
    close $file
    regsub {\n[ \t]*?specify\n.*?endspecify\n} $text "\n" text
    if {![regexp -indices {\nendmodule} $text position]} {
        error "verilog: $source has no endmodule"
    }
    set lines [list "" "  specify"]
    foreach arc $arcs {
        lassign $arc related output when rise fall
        set path [format "(%s => %s) = (%.4f, %.4f);" $related $output $rise $fall]
        if {$when ne ""} {
            set path "if ([condition $when]) $path"
        }
        lappend lines "    $path"
    }
    lappend lines "  endspecify"
    set cut [lindex $position 0]
    return "[string trimright [string range $text 0 [expr {$cut - 1}]]]\n[join $lines \n]\n[string range $text [expr {$cut + 1}] end]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: verilog.tcl CELL OUTPUT LIBERTY..."
        exit 1
    }
    set libraries [lassign $argv cell output]
    if {[catch {verilog::model cells/$cell/$cell.v [verilog::arcs $libraries $cell]} text]} {
        puts stderr $text
        exit 1
    }
    file mkdir [file dirname $output]
    set file [open $output w]
    puts -nonewline $file $text
    close $file
    puts "verilog: wrote $output"
}
