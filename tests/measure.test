# Swing checks

package require tcltest
namespace import ::tcltest::*

cd [file dirname [file dirname [file normalize [info script]]]]
source char/measure.tcl
puts "measure.test: full-swing check of char/measure.tcl"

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

cleanupTests
