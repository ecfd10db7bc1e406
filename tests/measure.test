# Swing checks

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source char/measure.tcl
puts "measure.test: swing, level, threshold and ratio checks of char/measure.tcl"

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

# Thresholds from levels
#
# The levels of iv_lsdrv_4 are 0.35 V and VDD - 0.35 V, so the slew thresholds lie at
# 0.45 V and 0.75 V at 1.2 V, 0.426 V and 0.654 V at 1.08 V, and 0.474 V and 0.846 V at 1.32 V.

test thresholds-typical {output levels at 1.2 V give 50% and 37.5% to 62.5%} -body {
    measure::thresholds {} {0.35 0.85} 1.2 0.2 0.8
} -result {input 50.0 output 50.0 lower 37.5 upper 62.5}

test thresholds-slow {output levels at 1.08 V round to 39.4% and 60.6%} -body {
    measure::thresholds {} {0.35 0.73} 1.08 0.2 0.8
} -result {input 50.0 output 50.0 lower 39.4 upper 60.6}

test thresholds-fast {output levels at 1.32 V round to 35.9% and 64.1%} -body {
    measure::thresholds {} {0.35 0.97} 1.32 0.2 0.8
} -result {input 50.0 output 50.0 lower 35.9 upper 64.1}

test thresholds-rails {an arc without levels keeps 50% and 20% to 80% at every supply} -body {
    list [measure::thresholds {} {} 1.2 0.2 0.8] [measure::thresholds {} {} 1.08 0.2 0.8] \
        [measure::thresholds {} {} 1.32 0.2 0.8]
} -result {{input 50.0 output 50.0 lower 20.0 upper 80.0} {input 50.0 output 50.0 lower 20.0 upper 80.0} {input 50.0 output 50.0 lower 20.0 upper 80.0}}

test thresholds-input-only {input levels alone give the same set as output levels alone} -body {
    list [measure::thresholds {0.35 0.73} {} 1.08 0.2 0.8] [measure::thresholds {} {0.35 0.73} 1.08 0.2 0.8]
} -result {{input 50.0 output 50.0 lower 39.4 upper 60.6} {input 50.0 output 50.0 lower 39.4 upper 60.6}}

test thresholds-both-equal {input and output levels that agree pass} -body {
    measure::thresholds {0.35 0.97} {0.35 0.97} 1.32 0.2 0.8
} -result {input 50.0 output 50.0 lower 35.9 upper 64.1}

test thresholds-both-differ {input and output levels that disagree fail} -body {
    measure::thresholds {0.35 0.85} {0.3 0.9} 1.2 0.2 0.8
} -returnCodes error -result {measure: the input levels give 50.0%, slew 37.5% to 62.5% but the output levels give 50.0%, slew 35.0% to 65.0% of VDD}

test thresholds-both-differ-swapped {the same levels on the other pins fail as well} -body {
    measure::thresholds {0.3 0.9} {0.35 0.85} 1.2 0.2 0.8
} -returnCodes error -result {measure: the input levels give 50.0%, slew 35.0% to 65.0% but the output levels give 50.0%, slew 37.5% to 62.5% of VDD}

test thresholds-short-pair {a level pair of one value fails} -body {
    measure::thresholds {} {0.35} 1.2 0.2 0.8
} -returnCodes error -result {measure: the output levels are not a low and a high (0.35)}

test thresholds-garbled {a level that is no number fails} -body {
    measure::thresholds {0.35 vdd} {} 1.2 0.2 0.8
} -returnCodes error -result {measure: input high is not a finite number (vdd)}

test thresholds-no-supply {a supply of zero fails} -body {
    measure::thresholds {} {} 0.0 0.2 0.8
} -returnCodes error -result {measure: the supply is not positive (0.0 V)}

test thresholds-shares {slew shares out of order fail} -body {
    measure::thresholds {} {} 1.2 0.8 0.2
} -returnCodes error -result {measure: the slew shares 0.8 and 0.2 do not lie in order between 0 and 1}

# Rounding to one decimal, just each side of a half tenth

test threshold-round-up {37.451% of 1.08 V is written 37.5} -body {
    measure::threshold 0.0 1.08 0.37451 1.08
} -result 37.5

test threshold-round-down {37.449% of 1.08 V is written 37.4} -body {
    measure::threshold 0.0 1.08 0.37449 1.08
} -result 37.4

test threshold-round-up-fast {64.051% of 1.32 V is written 64.1} -body {
    measure::threshold 0.0 1.32 0.64051 1.32
} -result 64.1

test threshold-round-down-fast {64.049% of 1.32 V is written 64.0} -body {
    measure::threshold 0.0 1.32 0.64049 1.32
} -result 64.0

# Resting levels against the thresholds at 1.2 V, 50% and 37.5% to 62.5%
#
# The middle may lie 12 mV from 0.6 V. The low level must stay under 0.45 V and the high
# level over 0.75 V.

set typical {input 50.0 output 50.0 lower 37.5 upper 62.5}

test rest-middle {levels well inside every limit pass and give their middle in percent} -body {
    format %.2f [measure::rest_thresholds X 0.2612 0.9281 $typical 1.2 0.01]
} -result 49.55

test rest-middle-above-inside {a middle 11.9 mV above the delay threshold passes} -body {
    format %.3f [measure::rest_thresholds X 0.30 0.9238 $typical 1.2 0.01]
} -result 50.992

test rest-middle-above-past {a middle 12.1 mV above the delay threshold fails} -body {
    measure::rest_thresholds X 0.30 0.9242 $typical 1.2 0.01
} -returnCodes error -result {measure: the middle of the levels of X lies at 51.01% of VDD, more than 1% of VDD from its delay threshold of 50.0%}

test rest-middle-below-inside {a middle 11.9 mV below the delay threshold passes} -body {
    format %.3f [measure::rest_thresholds X 0.2762 0.90 $typical 1.2 0.01]
} -result 49.008

test rest-middle-below-past {a middle 12.1 mV below the delay threshold fails} -body {
    measure::rest_thresholds X 0.2758 0.90 $typical 1.2 0.01
} -returnCodes error -result {measure: the middle of the levels of X lies at 48.99% of VDD, more than 1% of VDD from its delay threshold of 50.0%}

test rest-low-under-slew {a low level just under the lower slew threshold passes} -body {
    format %.2f [measure::rest_thresholds X 0.4499 0.7599 $typical 1.2 0.01]
} -result 50.41

test rest-low-at-slew {a low level at the lower slew threshold fails} -body {
    measure::rest_thresholds X 0.45 0.76 $typical 1.2 0.01
} -returnCodes error -result {measure: X rests at 0.45 V low, not below its lower slew threshold of 0.45 V (37.5%)}

test rest-high-over-slew {a high level just over the upper slew threshold passes} -body {
    format %.2f [measure::rest_thresholds X 0.44 0.7501 $typical 1.2 0.01]
} -result 49.59

test rest-high-at-slew {a high level at the upper slew threshold fails} -body {
    measure::rest_thresholds X 0.44 0.75 $typical 1.2 0.01
} -returnCodes error -result {measure: X rests at 0.75 V high, not above its upper slew threshold of 0.75 V (62.5%)}

test rest-missing-level {a level that a failed op left empty fails} -body {
    measure::rest_thresholds X 0.2612 {} $typical 1.2 0.01
} -returnCodes error -result {measure: high level of X is not a finite number ()}

test rest-missing-threshold {thresholds without a lower value fail} -body {
    measure::rest_thresholds X 0.2612 0.9281 {input 50.0 output 50.0 upper 62.5} 1.2 0.01
} -returnCodes error -result {measure: the thresholds of X have no lower value (input 50.0 output 50.0 upper 62.5)}

test rest-garbled-threshold {a threshold that is no number fails} -body {
    measure::rest_thresholds X 0.2612 0.9281 {input 50.0 output 50.0 lower 37,5 upper 62.5} 1.2 0.01
} -returnCodes error -result {measure: lower threshold of X is not a finite number (37,5)}

cleanupTests
