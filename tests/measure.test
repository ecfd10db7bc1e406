# Swing checks

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source char/measure.tcl
puts "measure.test: swing, level and ratio checks of char/measure.tcl"

# Limit of 1% on a 1.2 V swing, so 12 mV

test swing-full {a node at both rails passes with the swing} -body {
    measure::full_swing X 1.2 0.0 0.0 1.2 0.01
} -result 1.2

test swing-top-inside {a top 11.9 mV short of the upper rail passes} -body {
    measure::full_swing X 1.1881 0.0 0.0 1.2 0.01
} -result 1.2

test swing-top-past {a top 12.1 mV short of the upper rail fails} -body {
    measure::full_swing X 1.1879 0.0 0.0 1.2 0.01
} -returnCodes error -match glob -result {measure: top of X is 0.0121 V from 1.2 V*}

test swing-bottom-inside {a bottom 11.9 mV above the lower rail passes} -body {
    measure::full_swing X 1.2 0.0119 0.0 1.2 0.01
} -result 1.2

test swing-bottom-past {a bottom 12.1 mV above the lower rail fails} -body {
    measure::full_swing X 1.2 0.0121 0.0 1.2 0.01
} -returnCodes error -match glob -result {measure: bottom of X is 0.0121 V from 0 V*}

test swing-overshoot {an overshoot past either rail counts as reaching it} -body {
    measure::full_swing X 1.35 -0.2 0.0 1.2 0.01
} -result 1.2

test swing-raised-rail {a lower rail above ground is met within 1% of the swing between the rails} -body {
    list [measure::full_swing Y 1.2 0.2099 0.2 1.2 0.01] \
        [catch {measure::full_swing Y 1.2 0.2101 0.2 1.2 0.01}]
} -result {1.0 1}

test swing-rails-reversed {rails given upper first fail} -body {
    measure::full_swing X 1.2 0.0 1.2 0.0 0.01
} -returnCodes error -result {measure: the rails of X are 1.2 V and 0.0 V}

test swing-garbled-top {a top that is no number fails} -body {
    measure::full_swing X 1.2x 0.0 0.0 1.2 0.01
} -returnCodes error -result {measure: top of X is not a finite number (1.2x)}

test swing-missing-bottom {a bottom that a failed measure left empty fails} -body {
    measure::full_swing X 1.2 "" 0.0 1.2 0.01
} -returnCodes error -result {measure: bottom of X is not a finite number ()}

test swing-garbled-rail {a rail that is no number fails} -body {
    measure::full_swing X 1.2 0.0 0.0 VDD 0.01
} -returnCodes error -result {measure: upper rail of X is not a finite number (VDD)}

# Levels from end-of-half-cycle samples

test levels-worst {the highest low and the lowest high are taken} -body {
    measure::levels {0.30 0.34} {0.90 0.88}
} -result {0.34 0.88}

test levels-worst-swapped {the same levels come from samples in the other order} -body {
    measure::levels {0.34 0.30} {0.88 0.90}
} -result {0.34 0.88}

test levels-no-lows {no low samples fail} -body {
    measure::levels {} {0.90 0.88}
} -returnCodes error -result {measure: levels need samples of both halves of a cycle}

test levels-garbled {a sample that is no number fails} -body {
    measure::levels {0.30 0.3x} {0.90 0.88}
} -returnCodes error -result {measure: value is not a finite number (0.3x)}

# Swing past a threshold, 50 mV least

test swing-clamped {levels of 0.3 V and 0.9 V swing 0.6 V} -body {
    format %.4f [measure::swing 0.3 0.9 0.6 0.05]
} -result 0.6000

test swing-least-inside {a swing of 50.1 mV passes} -body {
    format %.4f [measure::swing 0.3 0.3501 0.32 0.05]
} -result 0.0501

test swing-least-past {a swing of 49.9 mV fails as no swing} -body {
    list [catch {measure::swing 0.3 0.3499 0.32 0.05} message options] \
        [dict get $options -errorcode] $message
} -result {1 {MEASURE NOSWING} {measure: no swing, 0.0499 V from 0.3 V to 0.3499 V is less than 0.05 V}}

test swing-inverted {a low level above the high level fails as no swing} -body {
    catch {measure::swing 0.535 0.207 0.371 0.05} message options
    dict get $options -errorcode
} -result {MEASURE NOSWING}

test swing-threshold-low-inside {a threshold just above the low level passes} -body {
    format %.2f [measure::swing 0.2 1.0 0.2001 0.05]
} -result 0.80

test swing-threshold-low-past {a threshold at the low level fails as no swing} -body {
    catch {measure::swing 0.2 1.0 0.2 0.05} message options
    list [dict get $options -errorcode] $message
} -result {{MEASURE NOSWING} {measure: no swing, 0.2 V to 1 V does not pass the threshold of 0.2 V}}

test swing-threshold-high-inside {a threshold just below the high level passes} -body {
    format %.2f [measure::swing 0.2 1.0 0.9999 0.05]
} -result 0.80

test swing-threshold-high-past {a threshold at the high level fails as no swing} -body {
    catch {measure::swing 0.2 1.0 1.0 0.05} message options
    dict get $options -errorcode
} -result {MEASURE NOSWING}

test swing-garbled {a missing level is an error, not a missing swing} -body {
    catch {measure::swing 0.3 "" 0.6 0.05} message options
    list [dict get $options -errorcode] $message
} -result {NONE {measure: high is not a finite number ()}}

# Level shift between two loads

test shift-low-moves {the low level's move over the lesser swing} -body {
    format %.4f [measure::level_shift {0.30 0.90} {0.36 0.88}]
} -result 0.1154

test shift-low-moves-swapped {the same shift with the loads in the other order} -body {
    format %.4f [measure::level_shift {0.36 0.88} {0.30 0.90}]
} -result 0.1154

test shift-high-moves {the high level's move over the lesser swing} -body {
    format %.4f [measure::level_shift {0.30 0.90} {0.31 0.80}]
} -result 0.2041

test shift-high-moves-swapped {the same shift with the loads in the other order} -body {
    format %.4f [measure::level_shift {0.31 0.80} {0.30 0.90}]
} -result 0.2041

test shift-no-swing {a lesser swing that is not positive fails} -body {
    measure::level_shift {0.30 0.90} {0.50 0.50}
} -returnCodes error -result {measure: the lesser swing is not positive (0.0 V)}

test shift-short {a load given one level fails} -body {
    measure::level_shift {0.30 0.90} {0.30}
} -returnCodes error -result {measure: the second load's levels are not a low and a high (0.30)}

test shift-garbled {a level that is no number fails} -body {
    measure::level_shift {0.30 0.90} {0.30 high}
} -returnCodes error -result {measure: high is not a finite number (high)}

# Delay to the middle of a swing

test middle-delay {the delay runs from the input to the output crossing} -body {
    format %.1f [expr {[measure::middle_delay 50e-12 280e-12 0.6 0.3 0.9] * 1e12}]
} -result 230.0

test middle-delay-above-inside {a crossing 5.9 mV above the middle of 0.6 V passes} -body {
    format %.1f [expr {[measure::middle_delay 0 1e-10 0.6059 0.3 0.9] * 1e12}]
} -result 100.0

test middle-delay-above-past {a crossing 6.1 mV above the middle of 0.6 V fails} -body {
    measure::middle_delay 0 1e-10 0.6061 0.3 0.9
} -returnCodes error -result {measure: the crossing at 0.6061 V is not the middle of 0.3 V and 0.9 V}

test middle-delay-below-inside {a crossing 5.9 mV below the middle passes} -body {
    format %.1f [expr {[measure::middle_delay 0 1e-10 0.5941 0.3 0.9] * 1e12}]
} -result 100.0

test middle-delay-below-past {a crossing 6.1 mV below the middle fails} -body {
    measure::middle_delay 0 1e-10 0.5939 0.3 0.9
} -returnCodes error -match glob -result {measure: the crossing at 0.5939 V is not the middle*}

test middle-delay-half-vdd {a crossing at half VDD is refused for a low-swing node} -body {
    measure::middle_delay 0 1e-10 0.6 0.338 0.897
} -returnCodes error -match glob -result {measure: the crossing at 0.6 V is not the middle*}

test middle-delay-inverted {levels with the high below the low fail} -body {
    measure::middle_delay 0 1e-10 0.6 0.9 0.3
} -returnCodes error -result {measure: the high level 0.3 V is not above the low level 0.9 V}

test middle-delay-garbled {an output time that is no number fails} -body {
    measure::middle_delay 0 {} 0.6 0.3 0.9
} -returnCodes error -result {measure: output_time is not a finite number ()}

# Load share of a low-swing node

test swing-share {1 pF swung from 0.3 V to 0.9 V on 1.2 V takes 0.72 pJ a cycle} -body {
    format %.4f [expr {[measure::swing_load_share 1e-12 1.2 0.3 0.9] * 1e12}]
} -result 0.7200

test swing-share-inverted {levels with the high below the low fail} -body {
    measure::swing_load_share 1e-12 1.2 0.9 0.3
} -returnCodes error -match glob -result {measure: swing is not positive (-0.6*)}

test swing-share-garbled {a load that is no number fails} -body {
    measure::swing_load_share 1p 1.2 0.3 0.9
} -returnCodes error -result {measure: load is not a finite number (1p)}

# Idle level in a window of 0.15 V to 0.60 V from the rail

test idle-low-near-inside {a low level 0.1501 V above ground passes} -body {
    format %.4f [measure::idle_level X 0.1501 0.0 low 0.15 0.60]
} -result 0.1501

test idle-low-near-past {a low level 0.1499 V above ground fails} -body {
    measure::idle_level X 0.1499 0.0 low 0.15 0.60
} -returnCodes error -result {measure: X is 0.1499 V from the low rail, outside 0.15 V to 0.6 V}

test idle-low-far-inside {a low level 0.5999 V above ground passes} -body {
    format %.4f [measure::idle_level X 0.5999 0.0 low 0.15 0.60]
} -result 0.5999

test idle-low-far-past {a low level 0.6001 V above ground fails} -body {
    measure::idle_level X 0.6001 0.0 low 0.15 0.60
} -returnCodes error -result {measure: X is 0.6001 V from the low rail, outside 0.15 V to 0.6 V}

test idle-high-near-inside {a high level 0.1501 V below 1.2 V passes} -body {
    format %.4f [measure::idle_level X 1.0499 1.2 high 0.15 0.60]
} -result 0.1501

test idle-high-near-past {a high level 0.1499 V below 1.2 V fails} -body {
    measure::idle_level X 1.0501 1.2 high 0.15 0.60
} -returnCodes error -result {measure: X is 0.1499 V from the high rail, outside 0.15 V to 0.6 V}

test idle-high-far-inside {a high level 0.5999 V below 1.2 V passes} -body {
    format %.4f [measure::idle_level X 0.6001 1.2 high 0.15 0.60]
} -result 0.5999

test idle-high-far-past {a high level 0.6001 V below 1.2 V fails} -body {
    measure::idle_level X 0.5999 1.2 high 0.15 0.60
} -returnCodes error -result {measure: X is 0.6001 V from the high rail, outside 0.15 V to 0.6 V}

test idle-past-rail {a low level below ground fails} -body {
    measure::idle_level X -0.2 0.0 low 0.15 0.60
} -returnCodes error -result {measure: X is -0.2 V from the low rail, outside 0.15 V to 0.6 V}

test idle-side {a side other than low or high fails} -body {
    measure::idle_level X 0.3 0.0 lower 0.15 0.60
} -returnCodes error -result {measure: side must be low or high, not lower}

test idle-garbled {a level that is no number fails} -body {
    measure::idle_level X n/a 0.0 low 0.15 0.60
} -returnCodes error -result {measure: level of X is not a finite number (n/a)}

# First-edge ratio

test first-edge-ratio {a first edge of 105 ps over 100 ps} -body {
    format %.4f [measure::first_edge_ratio 105e-12 100e-12]
} -result 1.0500

test first-edge-ratio-zero-reference {a reference delay of zero fails} -body {
    measure::first_edge_ratio 105e-12 0.0
} -returnCodes error -result {measure: the reference of first edge delay is not positive (0.0)}

test first-edge-ratio-negative-reference {a negative reference delay fails} -body {
    measure::first_edge_ratio 105e-12 -1e-12
} -returnCodes error -result {measure: the reference of first edge delay is not positive (-1e-12)}

test first-edge-ratio-negative-delay {a first edge before its input fails} -body {
    measure::first_edge_ratio -5e-12 100e-12
} -returnCodes error -result {measure: the first edge delay is not positive (-5e-12)}

test first-edge-ratio-garbled {a reference that is no number fails} -body {
    measure::first_edge_ratio 105e-12 {}
} -returnCodes error -result {measure: reference of first edge delay is not a finite number ()}

cleanupTests
