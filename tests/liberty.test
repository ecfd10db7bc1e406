# Liberty writer

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source char/liberty.tcl
puts "liberty.test: the Liberty writer on fixture results"

set scratch [file normalize build/tests/liberty_scratch]
file mkdir $scratch
configure -tmpdir $scratch

# Lay out the fixture results as a project tree
#
# The fixture keeps its results under char/ because the project ignores every
# folder named build, and the writer reads them from ROOT/build/char.
proc fixture_root {name} {
    set folder [makeDirectory $name]
    foreach part {cells signoff} {
        file copy tests/cases/char/liberty/$part [file join $folder $part]
    }
    file mkdir [file join $folder build]
    file copy tests/cases/char/liberty/char [file join $folder build char]
    return $folder
}

# Point the writer at a fixture tree
proc use_root {folder} {
    set ::root $folder
    set cells::root $folder
    set cells::config_path signoff/tc.toml
    unset -nocomplain cells::config
}

set fixture [fixture_root liberty_root]
use_root $fixture

# Read one attribute of a pin group
proc pin_value {text pin key} {
    set pattern [format {pin \(%s\) \{[^\}]*\s%s : ([^;]+);} $pin $key]
    if {![regexp $pattern $text -> value]} {
        error "no $key in pin $pin"
    }
    return $value
}

# Conditions

test when-high {a high input is named bare} -body {
    when_text {A} {1}
} -result A

test when-low {a low input is negated} -body {
    when_text {A} {0}
} -result !A

test when-every-state {every state of two inputs, first input most significant} -body {
    lmap state [cells::input_states {A B}] {when_text {A B} $state}
} -result {!A&!B !A&B A&!B A&B}

test when-three-inputs {three inputs keep their order} -body {
    when_text {A B C} {1 0 1}
} -result A&!B&C

# Tables

test table-layout {a table holds both indices and one quoted line a row} -body {
    table_text "  " cell_rise table_tc {0.05 0.5} {0.1 1.0} {{0.11 0.52} {0.13 0.54}}
} -result [join [list \
    "  cell_rise (table_tc) \{" \
    "    index_1 (\"0.05, 0.5\");" \
    "    index_2 (\"0.1, 1\");" \
    "    values ( \\" \
    "      \"0.11, 0.52\", \\" \
    "      \"0.13, 0.54\" \\" \
    "    );" \
    "  \}"] \n]

test table-one-row {a single row ends without a comma} -body {
    table_text "" rise_power energy_tc {0.05} {0.1 1.0} {{1e-5 123456789}}
} -result [join [list \
    "rise_power (energy_tc) \{" \
    "  index_1 (\"0.05\");" \
    "  index_2 (\"0.1, 1\");" \
    "  values ( \\" \
    "    \"1e-05, 1.23457e+08\" \\" \
    "  );" \
    "\}"] \n]

# Library from fixture results

test library-one-cell {the library holds exactly one group for its one cell} -body {
    set text [library_text tc typ_1p20V_25C]
    list [regexp -all {\scell \(} $text] [regexp -all {\scell \(tc_buf\) \{} $text]
} -result {1 1}

test library-area {the cell area is the LEF size} -body {
    regexp {cell \(tc_buf\) \{\s*area : ([^;]+);} [library_text tc typ_1p20V_25C] -> area
    expr {abs($area - 16.32 * 3.78) <= 0.01}
} -result 1

test library-capacitance-rise {pin capacitance is the rising one when it is greater} -body {
    set text [library_text tc typ_1p20V_25C]
    list [pin_value $text A capacitance] [pin_value $text A rise_capacitance] [pin_value $text A fall_capacitance]
} -result {0.024 0.024 0.022}

test library-capacitance-fall {pin capacitance is the falling one when it is greater} -body {
    set text [library_text tc slow_1p08V_125C]
    list [pin_value $text A capacitance] [pin_value $text A rise_capacitance] [pin_value $text A fall_capacitance]
} -result {0.026 0.022 0.026}

test library-leakage {leakage is given a state and as the mean} -body {
    set text [library_text tc typ_1p20V_25C]
    list [regexp -inline {\scell_leakage_power : [^;]+;} $text] \
        [regexp -all -inline {value : [^;]+;\s*when : "[^"]+";} $text]
} -result {{{ cell_leakage_power : 1500;}} {{value : 2000;
      when : "!A";} {value : 1000;
      when : "A";}}}

test library-delay-tables {the cell_rise table carries the arc's rise delays} -body {
    set text [library_text tc typ_1p20V_25C]
    regexp {cell_rise \(table_tc_buf\) \{[^\}]*\}} $text table
    regexp -all -inline {"[^"]*"} [lindex [regexp -inline {values \([^;]*\);} $table] 0]
} -result {{"0.11, 0.52"} {"0.13, 0.54"}}

test library-corner-conditions {the operating conditions follow the corner} -body {
    set text [library_text tc slow_1p08V_125C]
    regexp -all -inline {nom_(?:temperature|voltage) : [^;]+;} $text
} -result {{nom_temperature : 125;} {nom_voltage : 1.08;}}

test library-missing-result {a missing arc result fails} -setup {
    set broken [fixture_root liberty_broken]
    file delete [file join $broken build char typ_1p20V_25C tc_buf A_X result.tcl]
    use_root $broken
} -body {
    library_text tc typ_1p20V_25C
} -cleanup {
    use_root $fixture
} -returnCodes error -match glob -result {cells: no result *A_X/result.tcl}

test library-garbled-result {a result that is no dict fails} -setup {
    set broken [fixture_root liberty_garbled]
    set file [open [file join $broken build char typ_1p20V_25C tc_buf leakage result.tcl] w]
    puts $file "cell tc_buf corner"
    close $file
    use_root $broken
} -body {
    library_text tc typ_1p20V_25C
} -cleanup {
    use_root $fixture
} -returnCodes error -match glob -result {cells: * is not a result dict}

test library-unknown-corner {a corner the configuration lacks fails} -body {
    library_text tc nocorner
} -returnCodes error -result {cells: no corner nocorner in the configuration}

test library-unknown-library {a library without cells fails} -body {
    library_text nolibrary typ_1p20V_25C
} -returnCodes error -result {liberty: library nolibrary has no cells}

# Thresholds in the header

# Rewrite the thresholds of the fixture's typical arc in a fresh tree
proc threshold_root {name thresholds} {
    set folder [fixture_root $name]
    set path [file join $folder build char typ_1p20V_25C tc_buf A_X result.tcl]
    set result [cells::read_result $path]
    cells::write_result $path [dict replace $result thresholds $thresholds]
    use_root $folder
    return $folder
}

proc header_thresholds {text} {
    lmap key {input output slew_lower slew_upper} {
        regexp -inline "${key}_threshold_pct_rise : \[^;\]+;" $text
    }
}

test library-thresholds-decimal {whole-percent thresholds are written with one decimal} -body {
    header_thresholds [library_text tc typ_1p20V_25C]
} -result {{{input_threshold_pct_rise : 50.0;}} {{output_threshold_pct_rise : 50.0;}} {{slew_lower_threshold_pct_rise : 20.0;}} {{slew_upper_threshold_pct_rise : 80.0;}}}

test library-thresholds-tenths {thresholds of a low-swing arc keep their tenths} -setup {
    threshold_root liberty_tenths {input 50.0 output 50.0 lower 39.4 upper 60.6}
} -body {
    header_thresholds [library_text tc typ_1p20V_25C]
} -cleanup {
    use_root $fixture
} -result {{{input_threshold_pct_rise : 50.0;}} {{output_threshold_pct_rise : 50.0;}} {{slew_lower_threshold_pct_rise : 39.4;}} {{slew_upper_threshold_pct_rise : 60.6;}}}

test library-thresholds-garbled {a threshold that is no number fails} -setup {
    threshold_root liberty_garbled_threshold {input 50.0 output 50.0 lower 39,4 upper 60.6}
} -body {
    library_text tc typ_1p20V_25C
} -cleanup {
    use_root $fixture
} -returnCodes error -match glob -result {liberty: */A_X/result.tcl has no lower threshold in percent (input 50.0 output 50.0 lower 39,4 upper 60.6)}

test library-thresholds-missing {thresholds without an upper value fail} -setup {
    threshold_root liberty_missing_threshold {input 50.0 output 50.0 lower 39.4}
} -body {
    library_text tc typ_1p20V_25C
} -cleanup {
    use_root $fixture
} -returnCodes error -match glob -result {liberty: */A_X/result.tcl has no upper threshold in percent*}

cleanupTests
