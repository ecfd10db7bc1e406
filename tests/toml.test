# TOML reader

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source char/toml.tcl

set work [makeDirectory toml_work]

# Write a TOML file into the work folder
proc sample_toml {name text} {
    global work
    set path [file join $work $name.toml]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# Pick one key from each corner
proc corner_keys {config key} {
    lmap corner [toml::corners $config] {dict get $corner $key}
}

# Value kinds

test value-strings {basic strings decode escapes, literal strings do not} -body {
    toml::parse {
        basic = "tab\tquote\" backslash\\ e\u00e9"
        literal = 'C:\cells\n'
    }
} -result [list basic "tab\tquote\" backslash\\ e\u00e9" literal {C:\cells\n}]

test value-integers {integers keep their spelling} -body {
    toml::parse {counts = [125, -40, +7, 0, 0x1F, 1_000]}
} -result {counts {125 -40 +7 0 0x1F 1000}}

test value-floats {floats keep their spelling} -body {
    toml::parse {values = [1.08, -0.35, 1e-3, 6.02E+23, 0.60]}
} -result {values {1.08 -0.35 1e-3 6.02E+23 0.60}}

test value-booleans {booleans become 1 and 0} -body {
    toml::parse "on = true\noff = false"
} -result {on 1 off 0}

test value-nested-arrays {arrays nest and may be empty} -body {
    toml::parse {rows = [[1, 2], ["a b", 'c'], []]}
} -result {rows {{1 2} {{a b} c} {}}}

test value-multiline-array {an array spans lines with comments and a trailing comma} -body {
    toml::parse {
        vdd = [
            1.2,  # nominal
            1.0,
            0.8,
        ]
    }
} -result {vdd {1.2 1.0 0.8}}

test value-inline-table {inline tables become dicts} -body {
    toml::parse {levels = {A = ["0.35", "vdd - 0.35"], X = {low = 0.35, "high" = 0.85}}}
} -result {levels {A {0.35 {vdd - 0.35}} X {low 0.35 high 0.85}}}

# Tables and comments

test table-dotted-headers {dotted headers and quoted keys nest tables} -body {
    toml::parse {
        [library.views]
        lef = "x.lef"
        [library."a.b"]
        cell = 'iv_buf_24'
    }
} -result {library {views {lef x.lef} a.b {cell iv_buf_24}}}

test table-array {arrays of tables become lists of dicts} -body {
    toml::parse {
        [[cell]]
        name = "iv_buf_24"
        [cell.pins]
        A = "input"
        [[cell]]
        name = "iv_inv_24"
    }
} -result {cell {{name iv_buf_24 pins {A input}} {name iv_inv_24}}}

test comment-placement {a hash inside a string is kept, outside it starts a comment} -body {
    toml::parse {
        # whole line
        about = "S1 # and S2"  # trailing
        tag = 'x#y'
    }
} -result {about {S1 # and S2} tag x#y}

# Project configuration

test config-project {the sign-off configuration holds two corners and 26 spec rows} -body {
    set config [toml::load_config signoff/ivlane.toml]
    list [corner_keys $config name] [corner_keys $config vdd] \
        [llength [dict get $config spec]] [dict exists $config include]
} -result {{typ_1p20V_25C slow_1p08V_125C} {1.2 1.08} 26 0}

test config-merge-corner {a corner given in two files is merged by name} -body {
    set limits [sample_toml merge_limits {
        [[corner]]
        name = "typ"
        vdd = 1.2
        temp = 25
    }]
    set main [sample_toml merge_main [string cat "include = '$limits'\n" {
        [[corner]]
        name = "fast"
        vdd = 1.32
        [[corner]]
        name = "typ"
        lib = "typ.lib"
        vdd = 1.20
    }]]
    toml::corners [toml::load_config $main]
} -result {{name typ vdd 1.2 temp 25 lib typ.lib} {name fast vdd 1.32}}

set one [sample_toml conflict_one "\[\[corner\]\]\nname = 'typ'\nvdd = 1.2\n"]
set two [sample_toml conflict_two "\[\[corner\]\]\nname = 'typ'\nvdd = 1.3\n"]

test config-conflict-forward {a corner key that differs between files fails} -body {
    toml::load_config [sample_toml conflict_a "include = \['$one', '$two'\]\n"]
} -returnCodes error \
    -result "toml: $two:3: corner typ sets vdd = 1.3, but $one:3 sets vdd = 1.2"

test config-conflict-reverse {the same conflict fails with the files swapped} -body {
    toml::load_config [sample_toml conflict_b "include = \['$two', '$one'\]\n"]
} -returnCodes error \
    -result "toml: $one:3: corner typ sets vdd = 1.2, but $two:3 sets vdd = 1.3"

set first [sample_toml table_first "\[library\]\ncells = \['iv_buf_24'\]\n"]

test config-table-twice {a table key given in two files fails} -body {
    toml::load_config [sample_toml table_main "include = '$first'\n\n\[library\]\ncells = \[\]\n"]
} -returnCodes error -match glob -result "toml: *table_main.toml:4: library.cells is already defined in $first:2"

# Missing files

test missing-file {a missing file fails and is named} -body {
    toml::load_config [file join $work absent.toml]
} -returnCodes error -match glob -result "toml: *absent.toml: cannot read file: no such file or directory"

test missing-include {a missing include fails at its line} -body {
    toml::load_config [sample_toml lost "# lost include\ninclude = \['$one', 'signoff/absent.toml'\]\n"]
} -returnCodes error -match glob -result "toml: *lost.toml:2: cannot read include signoff/absent.toml: *"

test missing-corners {a configuration without corners fails} -body {
    toml::corners {kind cells}
} -returnCodes error -match glob -result "toml: *no \\\[\\\[corner\\\]\\\] entries"

# Garbled input

test garbled-string {an unterminated string fails at its line} -body {
    toml::parse "kind = \"cells\"\nkit = \"ihp-sg13g2\n" bad.toml
} -returnCodes error -result "toml: bad.toml:2: unterminated string"

test garbled-array {an unterminated array fails at its opening line} -body {
    toml::parse "\nvdd = \[1.2, 1.0\ntemp = 25\n" bad.toml
} -returnCodes error -result "toml: bad.toml:2: unterminated array"

test garbled-no-equals {a line without '=' fails} -body {
    toml::parse "kind = \"cells\"\n\nkit \"nokit\"\n" bad.toml
} -returnCodes error -result "toml: bad.toml:3: expected '=' after key kit"

test garbled-duplicate {a key set twice in one table fails} -body {
    toml::parse "\[\[corner\]\]\nvdd = 1.2\nvdd = 1.08\n" bad.toml
} -returnCodes error -result "toml: bad.toml:3: duplicate key corner.vdd, first defined on line 2"

test garbled-date {a date value is rejected} -body {
    toml::parse "# dates\nrelease = 2024-05-01\n" bad.toml
} -returnCodes error -result "toml: bad.toml:2: dates and times are not supported (2024-05-01)"

test garbled-multiline-string {a multi-line string is rejected} -body {
    toml::parse "about = \"\"\"text\"\"\"\n" bad.toml
} -returnCodes error -result "toml: bad.toml:1: multi-line strings are not supported"

test garbled-bare-word {an unquoted word as a value fails} -body {
    toml::parse "level = vdd - 0.35\n" bad.toml
} -returnCodes error -result "toml: bad.toml:1: cannot parse value 'vdd'"

cleanupTests
