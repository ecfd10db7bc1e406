# TOML reader for the sign-off configuration

namespace eval toml {
    namespace export parse read_file load_config corners

    # Parser state, keyed by internal paths such as {k:corner i:0 k:vdd}
    variable Text ""
    variable Pos 0
    variable Line 1
    variable Source ""
    variable Current {}
    variable Kinds {}
    variable Children {}
    variable Values {}
    variable Types {}
    variable Lines {}
    variable Counts {}
}

# Parse a TOML text into a dict
proc toml::parse {text {source <string>}} {
    Parse $text $source
    return [Build {}]
}

# Read and parse one file
proc toml::read_file {path} {
    Parse [ReadText $path] $path
    return [Build {}]
}

# Read a configuration with its includes and merge them
proc toml::load_config {path} {
    set main [Load $path]
    set documents {}

    # Read the included files
    set includes {}
    if {[dict exists $main data include]} {
        set line [dict get $main lines {k:include}]
        set includes [dict get $main data include]
        switch -- [dict get $main types {k:include}] {
            string {set includes [list $includes]}
            array {}
            default {
                throw {TOML CONFIG} "toml: $path:$line: include must be a string or an array of strings"
            }
        }
        foreach name $includes {
            if {[catch {Load $name} document options]} {
                if {[lindex [dict get $options -errorcode] 1] eq "READ"} {
                    throw {TOML READ} "toml: $path:$line: cannot read include $name: [lindex [dict get $options -errorcode] 2]"
                }
                return -options $options $document
            }
            if {[dict exists $document data include]} {
                set nested [dict get $document lines {k:include}]
                throw {TOML CONFIG} "toml: $name:$nested: include is read only from the main file"
            }
            lappend documents $document
        }
        dict unset main data include
    }
    lappend documents $main

    # Merge in include order, then the main file
    set config {}
    set origins {}
    set shapes {}
    set corners {}
    foreach document $documents {
        set source [dict get $document source]
        dict for {key value} [dict get $document data] {
            set shape [dict get $document kinds [list k:$key]]
            if {$shape in {implicit dotted}} {
                set shape table
            }
            set here "$source:[dict get $document lines [list k:$key]]"
            if {[dict exists $shapes $key] && [dict get $shapes $key] ne $shape} {
                set words {array "an array of tables" table "a table" value "a value"}
                set first [dict get $origins [list $key]]
                throw {TOML CONFIG} "toml: $here: $key is [dict get $words $shape] here but [dict get $words [dict get $shapes $key]] in $first"
            }
            if {![dict exists $shapes $key]} {
                dict set shapes $key $shape
                dict set origins [list $key] $here
            }
            switch -- $shape {
                array {
                    if {$key eq "corner"} {
                        dict set config corner {}
                        set corners [MergeCorners $corners $document]
                    } else {
                        dict lappend config $key {*}$value
                    }
                }
                table {
                    if {![dict exists $config $key]} {
                        dict set config $key {}
                    }
                    dict for {name item} $value {
                        set there "$source:[dict get $document lines [list k:$key k:$name]]"
                        if {[dict exists $config $key $name]} {
                            set first [dict get $origins [list $key $name]]
                            throw {TOML CONFIG} "toml: $there: $key.$name is already defined in $first"
                        }
                        dict set config $key $name $item
                        dict set origins [list $key $name] $there
                    }
                }
                default {
                    if {[dict exists $config $key]} {
                        throw {TOML CONFIG} "toml: $here: $key is already defined in [dict get $origins [list $key]]"
                    }
                    dict set config $key $value
                }
            }
        }
    }

    # Place the corners where they first appeared
    if {[dict size $corners] > 0} {
        set list {}
        dict for {name corner} $corners {
            lappend list [dict get $corner values]
        }
        dict set config corner $list
    }
    return $config
}

# Return the list of corner dicts of a merged configuration
proc toml::corners {config} {
    if {![dict exists $config corner] || [llength [dict get $config corner]] == 0} {
        throw {TOML CONFIG} "toml: configuration: no \[\[corner\]\] entries"
    }
    return [dict get $config corner]
}

# Merge the corners of one document into the table of corners by name
proc toml::MergeCorners {corners document} {
    set source [dict get $document source]
    set index 0
    foreach corner [dict get $document data corner] {
        set path [list k:corner i:$index]
        incr index
        if {![dict exists $corner name]} {
            throw {TOML CONFIG} "toml: $source:[dict get $document lines $path]: corner has no name"
        }
        set name [dict get $corner name]
        if {![dict exists $corners $name]} {
            dict set corners $name {values {} origins {}}
        }
        dict for {key value} $corner {
            set here "$source:[dict get $document lines [list {*}$path k:$key]]"
            if {[dict exists $corners $name values $key]} {
                set old [dict get $corners $name values $key]
                if {![Same $old $value]} {
                    set there [dict get $corners $name origins $key]
                    throw {TOML CONFIG} "toml: $here: corner $name sets $key = $value, but $there sets $key = $old"
                }
                continue
            }
            dict set corners $name values $key $value
            dict set corners $name origins $key $here
        }
    }
    return $corners
}

# Compare two values, numbers by value
proc toml::Same {first second} {
    if {[string is double -strict $first] && [string is double -strict $second]} {
        return [expr {$first == $second}]
    }
    return [expr {$first eq $second}]
}

# Parse one file and keep its bookkeeping for the merge
proc toml::Load {path} {
    variable Kinds
    variable Types
    variable Lines
    Parse [ReadText $path] $path
    return [dict create source $path data [Build {}] kinds $Kinds types $Types lines $Lines]
}

# Read a whole file as UTF-8
proc toml::ReadText {path} {
    if {[catch {
        set channel [open $path r]
        try {
            fconfigure $channel -encoding utf-8
            set text [read $channel]
        } finally {
            close $channel
        }
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "POSIX"} {
            set message [lindex $code end]
        }
        throw [list TOML READ $message] "toml: $path: cannot read file: $message"
    }
    return $text
}

# Raise a parse error at a line
proc toml::Fail {message {line ""}} {
    variable Line
    variable Source
    if {$line eq ""} {
        set line $Line
    }
    throw {TOML PARSE} "toml: $Source:$line: $message"
}

# Scan the text line by line into the path tables
proc toml::Parse {text source} {
    variable Text [string map {\r\n \n} $text]
    variable Pos 0
    variable Line 1
    variable Source $source
    variable Current {}
    variable Kinds {{} table}
    variable Children {}
    variable Values {}
    variable Types {}
    variable Lines {{} 1}
    variable Counts {}

    while 1 {
        SkipSpace
        switch -- [string index $Text $Pos] {
            "" {
                break
            }
            "\n" {
                incr Pos
                incr Line
            }
            "#" {
                SkipComment
            }
            "\[" {
                Header
            }
            default {
                KeyValue
            }
        }
    }
}

# Skip spaces and tabs
proc toml::SkipSpace {} {
    variable Text
    variable Pos
    if {[regexp -start $Pos {\A[ \t]+} $Text blank]} {
        incr Pos [string length $blank]
    }
}

# Skip a comment up to the end of its line
proc toml::SkipComment {} {
    variable Text
    variable Pos
    set end [string first "\n" $Text $Pos]
    set Pos [expr {$end < 0 ? [string length $Text] : $end}]
}

# Skip spaces, newlines and comments inside an array
proc toml::SkipBlank {} {
    variable Text
    variable Pos
    variable Line
    while 1 {
        SkipSpace
        switch -- [string index $Text $Pos] {
            "\n" {
                incr Pos
                incr Line
            }
            "#" {
                SkipComment
            }
            default {
                return
            }
        }
    }
}

# Require the end of the line after a header or a value
proc toml::EndOfLine {what} {
    variable Text
    variable Pos
    variable Line
    SkipSpace
    if {[string index $Text $Pos] eq "#"} {
        SkipComment
    }
    switch -- [string index $Text $Pos] {
        "" {}
        "\n" {
            incr Pos
            incr Line
        }
        default {
            Fail "unexpected text after $what"
        }
    }
}

# Read a key, dotted or not, as a list of parts
proc toml::Key {} {
    variable Text
    variable Pos
    set keys {}
    while 1 {
        SkipSpace
        set char [string index $Text $Pos]
        if {$char eq "\""} {
            lappend keys [BasicString]
        } elseif {$char eq "'"} {
            lappend keys [LiteralString]
        } elseif {[regexp -start $Pos {\A[A-Za-z0-9_-]+} $Text bare]} {
            lappend keys $bare
            incr Pos [string length $bare]
        } else {
            Fail "expected a key"
        }
        SkipSpace
        if {[string index $Text $Pos] ne "."} {
            return $keys
        }
        incr Pos
    }
}

# Read a [table] or [[array.of.tables]] header
proc toml::Header {} {
    variable Text
    variable Pos
    variable Line
    variable Current
    variable Kinds
    variable Lines
    variable Counts

    set line $Line
    set array [expr {[string range $Text $Pos $Pos+1] eq "\[\["}]
    incr Pos [expr {$array ? 2 : 1}]
    set keys [Key]
    set close [expr {$array ? "\]\]" : "\]"}]
    if {[string range $Text $Pos [expr {$Pos + [string length $close] - 1}]] ne $close} {
        Fail "expected '$close' to close the table header"
    }
    incr Pos [string length $close]
    EndOfLine "the table header"
    set name [join $keys .]

    # Walk down to the parent table
    set path {}
    foreach key [lrange $keys 0 end-1] {
        lappend path k:$key
        if {![dict exists $Kinds $path]} {
            Create $path implicit $line
            continue
        }
        switch -- [dict get $Kinds $path] {
            array {
                lappend path i:[expr {[dict get $Counts $path] - 1}]
            }
            value {
                Fail "[Name $path] is a value on line [dict get $Lines $path], not a table"
            }
        }
    }
    lappend path k:[lindex $keys end]

    # Add an element to an array of tables
    if {$array} {
        if {![dict exists $Kinds $path]} {
            Create $path array $line
            dict set Counts $path 0
        } elseif {[dict get $Kinds $path] ne "array"} {
            Fail "$name is already defined on line [dict get $Lines $path], not as an array of tables"
        }
        set index [dict get $Counts $path]
        dict incr Counts $path
        lappend path i:$index
        dict set Kinds $path table
        dict set Lines $path $line
        set Current $path
        return
    }

    # Define a table once
    if {![dict exists $Kinds $path]} {
        Create $path table $line
    } elseif {[dict get $Kinds $path] eq "implicit"} {
        dict set Kinds $path table
        dict set Lines $path $line
    } else {
        Fail "$name is already defined on line [dict get $Lines $path]"
    }
    set Current $path
}

# Read a key = value line into the current table
proc toml::KeyValue {} {
    variable Text
    variable Pos
    variable Line
    variable Current
    variable Kinds
    variable Values
    variable Types
    variable Lines

    set line $Line
    set keys [Key]
    if {[string index $Text $Pos] ne "="} {
        Fail "expected '=' after key [join $keys .]"
    }
    incr Pos
    SkipSpace
    lassign [Value] type value

    # Create the tables of a dotted key
    set path $Current
    foreach key [lrange $keys 0 end-1] {
        lappend path k:$key
        if {![dict exists $Kinds $path]} {
            Create $path dotted $line
        } elseif {[dict get $Kinds $path] ne "dotted"} {
            Fail "[Name $path] is already defined on line [dict get $Lines $path]" $line
        }
    }
    lappend path k:[lindex $keys end]
    if {[dict exists $Kinds $path]} {
        Fail "duplicate key [Name $path], first defined on line [dict get $Lines $path]" $line
    }

    Create $path value $line
    dict set Values $path $value
    dict set Types $path $type
    EndOfLine "the value"
}

# Record a new key under its parent table
proc toml::Create {path kind line} {
    variable Kinds
    variable Children
    variable Lines
    dict set Kinds $path $kind
    dict set Lines $path $line
    dict lappend Children [lrange $path 0 end-1] [string range [lindex $path end] 2 end]
}

# Spell an internal path as a dotted name
proc toml::Name {path} {
    set keys {}
    foreach step $path {
        if {[string match k:* $step]} {
            lappend keys [string range $step 2 end]
        }
    }
    return [join $keys .]
}

# Read one value and return its type and Tcl value
proc toml::Value {} {
    variable Text
    variable Pos
    switch -- [string index $Text $Pos] {
        "\"" {
            return [list string [BasicString]]
        }
        "'" {
            return [list string [LiteralString]]
        }
        "\[" {
            return [list array [Array]]
        }
        "\{" {
            return [list table [InlineTable]]
        }
        "" - "\n" - "#" {
            Fail "missing value"
        }
        default {
            return [Scalar]
        }
    }
}

# Read a "basic" string with escapes
proc toml::BasicString {} {
    variable Text
    variable Pos
    if {[string range $Text $Pos $Pos+2] eq {"""}} {
        Fail "multi-line strings are not supported"
    }
    incr Pos
    set result ""
    while 1 {
        if {[regexp -start $Pos {\A[^"\\\n]+} $Text run]} {
            append result $run
            incr Pos [string length $run]
        }
        switch -- [string index $Text $Pos] {
            "\"" {
                incr Pos
                return $result
            }
            "\\" {
                append result [Escape]
            }
            default {
                Fail "unterminated string"
            }
        }
    }
}

# Decode one backslash escape
proc toml::Escape {} {
    variable Text
    variable Pos
    set char [string index $Text $Pos+1]
    set simple {b \b t \t n \n f \f r \r \" \" \\ \\}
    if {[dict exists $simple $char]} {
        incr Pos 2
        return [dict get $simple $char]
    }
    if {$char in {u U}} {
        set width [dict get {u 4 U 8} $char]
    }
    if {$char in {u U} && [regexp -start [expr {$Pos + 2}] "\\A\[0-9A-Fa-f\]{$width}" $Text hex]} {
        incr Pos [expr {$width + 2}]
        return [format %c [scan $hex %x]]
    }
    Fail "invalid escape '\\$char' in string"
}

# Read a 'literal' string
proc toml::LiteralString {} {
    variable Text
    variable Pos
    if {[string range $Text $Pos $Pos+2] eq "'''"} {
        Fail "multi-line strings are not supported"
    }
    if {![regexp -start $Pos {\A'([^'\n]*)'} $Text whole content]} {
        Fail "unterminated string"
    }
    incr Pos [string length $whole]
    return $content
}

# Read an array, which may span lines
proc toml::Array {} {
    variable Text
    variable Pos
    variable Line
    set start $Line
    incr Pos
    set items {}
    while 1 {
        SkipBlank
        switch -- [string index $Text $Pos] {
            "" {
                Fail "unterminated array" $start
            }
            "\]" {
                incr Pos
                return $items
            }
        }
        lappend items [lindex [Value] 1]
        set end $Line
        SkipBlank
        switch -- [string index $Text $Pos] {
            "," {
                incr Pos
            }
            "\]" {
                incr Pos
                return $items
            }
            default {
                # A value on a later line means the bracket was never closed
                if {$Line == $end} {
                    Fail "expected ',' or '\]' in array"
                }
                Fail "unterminated array" $start
            }
        }
    }
}

# Read an inline table, which must close on its own line
proc toml::InlineTable {} {
    variable Text
    variable Pos
    incr Pos
    SkipSpace
    if {[string index $Text $Pos] eq "\}"} {
        incr Pos
        return {}
    }
    set result {}
    set dotted {}
    while 1 {
        SkipSpace
        if {[string index $Text $Pos] in {"" "\n"}} {
            Fail "inline table not closed on its line"
        }
        set keys [Key]
        if {[string index $Text $Pos] ne "="} {
            Fail "expected '=' after key [join $keys .]"
        }
        incr Pos
        SkipSpace
        set value [lindex [Value] 1]

        # Check the key against the keys already set
        for {set last 0} {$last < [llength $keys] - 1} {incr last} {
            set prefix [lrange $keys 0 $last]
            if {[dict exists $result {*}$prefix] && $prefix ni $dotted} {
                Fail "duplicate key [join $prefix .] in inline table"
            }
            lappend dotted $prefix
        }
        if {[dict exists $result {*}$keys]} {
            Fail "duplicate key [join $keys .] in inline table"
        }
        dict set result {*}$keys $value

        SkipSpace
        switch -- [string index $Text $Pos] {
            "," {
                incr Pos
            }
            "\}" {
                incr Pos
                return $result
            }
            "" - "\n" - "#" {
                Fail "inline table not closed on its line"
            }
            default {
                Fail "expected ',' or '\}' in inline table"
            }
        }
    }
}

# Read a number, boolean or date and keep the spelling of numbers
proc toml::Scalar {} {
    variable Text
    variable Pos
    if {![regexp -start $Pos {\A[^ \t\n,\]\}#]+} $Text token]} {
        Fail "missing value"
    }
    incr Pos [string length $token]

    set digits {[0-9](?:_?[0-9])*}
    set whole "(?:0|\[1-9\](?:_?\[0-9\])*)"
    if {$token in {true false}} {
        return [list boolean [expr {$token eq "true"}]]
    }
    if {[regexp {^[0-9]{4}-[0-9]{2}-[0-9]{2}} $token] || [regexp {^[0-9]{2}:[0-9]{2}} $token]} {
        Fail "dates and times are not supported ($token)"
    }
    if {[regexp "^\[+-\]?$whole\$" $token]
            || [regexp {^0x[0-9A-Fa-f](?:_?[0-9A-Fa-f])*$} $token]
            || [regexp {^0o[0-7](?:_?[0-7])*$} $token]
            || [regexp {^0b[01](?:_?[01])*$} $token]} {
        return [list integer [string map {_ {}} $token]]
    }
    if {[regexp "^\[+-\]?${whole}(?:\\.$digits)?(?:\[eE\]\[+-\]?$digits)?\$" $token]
            && [regexp {[.eE]} $token]} {
        return [list float [string map {_ {}} $token]]
    }
    if {[regexp {^[+-]?(?:inf|nan)$} $token]} {
        return [list float $token]
    }
    Fail "cannot parse value '$token'"
}

# Turn the path tables into nested dicts and lists
proc toml::Build {path} {
    variable Kinds
    variable Children
    variable Values
    variable Counts
    set result {}
    if {![dict exists $Children $path]} {
        return $result
    }
    foreach key [dict get $Children $path] {
        set child [list {*}$path k:$key]
        switch -- [dict get $Kinds $child] {
            value {
                dict set result $key [dict get $Values $child]
            }
            array {
                set items {}
                for {set index 0} {$index < [dict get $Counts $child]} {incr index} {
                    lappend items [Build [list {*}$child i:$index]]
                }
                dict set result $key $items
            }
            default {
                dict set result $key [Build $child]
            }
        }
    }
    return $result
}
