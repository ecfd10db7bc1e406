# Documents and cell views

namespace eval report {}

# Write a Markdown table
#
# Each column is a title and an alignment (left or right), and each row holds
# one cell a column.
proc report::table {columns rows} {
    if {[llength $columns] == 0} {
        error "report: a table needs columns"
    }
    if {[llength $rows] == 0} {
        error "report: a table needs rows"
    }

    # Write the head and its rule
    set head "|"
    set rule "|"
    foreach column $columns {
        if {[llength $column] != 2} {
            error "report: column \"$column\" is not a title and an alignment"
        }
        lassign $column title align
        switch -- $align {
            left {append rule "---|"}
            right {append rule "---:|"}
            default {error "report: column $title is aligned $align, not left or right"}
        }
        append head " [cell $title] |"
    }
    set text "$head\n$rule\n"

    # Write the rows
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            error "report: row \"$row\" has [llength $row] cells for [llength $columns] columns"
        }
        append text "| [join [lmap value $row {cell $value}] { | }] |\n"
    }
    return $text
}

# Check that a table cell can stand between bars
proc report::cell {text} {
    if {[regexp {[|\n]} $text] || [string trim $text] eq ""} {
        error "report: table cell \"$text\" is empty or holds a bar or a line break"
    }
    return $text
}

# Write a table of figures with a row for each layout entry and a column for each name
#
# Each layout entry is a label, the key of the figure and its format. The
# figures are a dict by name and key.
proc report::figure_table {figures names layout} {
    set columns {{figure left}}
    foreach name $names {
        lappend columns [list $name right]
    }
    set rows {}
    foreach entry $layout {
        if {[llength $entry] != 3} {
            error "report: layout entry {$entry} is not a label, a key and a format"
        }
        lassign $entry label key style
        set row [list $label]
        foreach name $names {
            if {![dict exists $figures $name $key]} {
                error "report: no figure $key for $name"
            }
            set value [dict get $figures $name $key]
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "report: figure $key of $name is not a finite number ($value)"
            }
            if {[catch {format $style $value} formatted]} {
                error "report: can't format figure $key with '$style'"
            }
            lappend row $formatted
        }
        lappend rows $row
    }
    return [table $columns $rows]
}

# Fill a paragraph to a width, keeping each number with its unit
proc report::paragraph {text {width 100}} {
    set units {fF|pF|GHz|MHz|um2|um|ns|ps|mV|V|C|nW|uW|fJ|pJ}
    regsub -all "(\[0-9\]) ($units)\\y" $text "\\1\u00a0\\2" text
    set lines {}
    set line ""
    foreach word [regexp -all -inline {[^ \t\n]+} $text] {
        if {$line eq ""} {
            set line $word
        } elseif {[string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            append line " $word"
        }
    }
    if {$line eq ""} {
        error "report: empty paragraph"
    }
    lappend lines $line
    return "[string map [list \u00a0 " "] [join $lines \n]]\n"
}

# Name a run by its commit and date
#
# A tree with changes other than the excluded paths is named uncommitted, so
# the figures are not taken for those of the commit.
proc report::run_name {folder excluded} {
    set here [pwd]
    if {![file isdirectory $folder]} {
        error "report: no folder $folder"
    }
    cd $folder
    set status [catch {
        set commit [exec git rev-parse --short HEAD 2>@1]
        set changes [exec git status --porcelain -- . {*}[lmap path $excluded {
            string cat ":(exclude)" $path
        }] 2>@1]
    } message]
    cd $here
    if {$status} {
        error "report: can't name the run from git in $folder: [lindex [split $message \n] 0]"
    }
    return [run_text $commit [clock seconds] $changes]
}

# Phrase the run from a commit, a time and git's list of changes
proc report::run_text {commit seconds changes} {
    if {![regexp {^[0-9a-f]{4,40}$} $commit]} {
        error "report: '$commit' is not a commit"
    }
    if {![string is entier -strict $seconds]} {
        error "report: '$seconds' is not a time in seconds"
    }
    set date [clock format $seconds -format "%a %b %d %H:%M:%S UTC %Y" -gmt 1]
    if {[string trim $changes] eq ""} {
        return "at commit $commit on $date"
    }
    return "from an uncommitted tree (on commit $commit) on $date"
}

# Write a file in full or not at all
proc report::write {path text} {
    file mkdir [file dirname $path]
    set file [open $path.tmp w]
    puts -nonewline $file $text
    close $file
    file rename -force $path.tmp $path
}

# Format a figure, or pass on the reason it is missing
proc report::figure_text {value style} {
    if {[string is double -strict $value]} {
        return [format $style $value]
    }
    return $value
}

# Read a macro's width and height in um from a LEF file
proc report::lef_size {path macro} {
    if {![file exists $path]} {
        error "report: no LEF $path"
    }
    set file [open $path r]
    set lines [split [read $file] \n]
    close $file

    # Take the SIZE between the macro's first and END lines
    set state before
    set size {}
    foreach line $lines {
        set words [regexp -all -inline {[^\s;]+} $line]
        lassign $words keyword name
        if {$state eq "before"} {
            if {$keyword eq "MACRO" && $name eq $macro} {
                set state inside
            }
        } elseif {$keyword eq "END" && $name eq $macro} {
            set state after
            break
        } elseif {$keyword eq "SIZE"} {
            if {[llength $words] != 4 || [lindex $words 2] ne "BY"
                    || ![string is double -strict [lindex $words 1]]
                    || ![string is double -strict [lindex $words 3]]} {
                error "report: can't read \"[string trim $line]\" of $macro in $path"
            }
            set size [list [lindex $words 1] [lindex $words 3]]
        }
    }
    switch -- $state {
        before {error "report: no macro $macro in $path"}
        inside {error "report: macro $macro in $path has no END"}
    }
    if {$size eq ""} {
        error "report: no SIZE for $macro in $path"
    }
    return $size
}
