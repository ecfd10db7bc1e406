# Figures from raw ngspice measures

namespace eval measure {}

# Check that a value is a finite number
proc measure::number {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
        error "measure: $name is not a finite number ($value)"
    }
    return $value
}

# Delay between two threshold crossings
proc measure::delay {input_time output_time} {
    number input_time $input_time
    number output_time $output_time
    return [expr {$output_time - $input_time}]
}

# Transition time between the lower and upper thresholds
proc measure::slew {lower_time upper_time direction} {
    number lower_time $lower_time
    number upper_time $upper_time
    switch -- $direction {
        rise {set slew [expr {$upper_time - $lower_time}]}
        fall {set slew [expr {$lower_time - $upper_time}]}
        default {error "measure: direction must be rise or fall, not $direction"}
    }
    if {$slew <= 0} {
        error "measure: $direction slew is not positive ($slew)"
    }
    return $slew
}

# Energy drawn from a supply, given the integral of its source current
#
# ngspice counts the current of a voltage source positive into its plus node,
# so a supply that delivers charge integrates to a negative value.
proc measure::supply_energy {charge volts} {
    number charge $charge
    number volts $volts
    return [expr {-$charge * $volts}]
}

# Energy that charges the load on one output edge
proc measure::load_share {load volts swing direction} {
    switch -- $direction {
        rise {return [expr {$load * $volts * $swing}]}
        fall {return 0.0}
        default {error "measure: direction must be rise or fall, not $direction"}
    }
}

# Threshold a share of the way from a low to a high level, in percent of VDD to one decimal
proc measure::threshold {low high share volts} {
    foreach name {low high share volts} {
        number $name [set $name]
    }
    if {$volts <= 0} {
        error "measure: the supply is not positive ($volts V)"
    }
    return [format %.1f [expr {floor(1000.0 * ($low + $share * ($high - $low)) / $volts + 0.5) / 10.0}]]
}

# Liberty thresholds of an arc from the levels of its input and output
#
# Each of input and output is a low and a high in volts, or empty where the pin swings
# between the rails. A pin with levels puts both delay thresholds at their middle and the
# slew thresholds at the lower and upper shares of their span. Where neither pin has levels
# the rails stand in for them. Input and output levels that give different thresholds fail,
# because a Liberty file has one set.
proc measure::thresholds {input output volts lower upper} {
    number volts $volts
    if {$volts <= 0} {
        error "measure: the supply is not positive ($volts V)"
    }
    if {!([string is double -strict $lower] && [string is double -strict $upper]
            && $lower > 0 && $lower < $upper && $upper < 1)} {
        error "measure: the slew shares $lower and $upper do not lie in order between 0 and 1"
    }

    # Thresholds of each pin with levels
    set found {}
    foreach name {input output} {
        set pair [set $name]
        if {[llength $pair] == 0} {
            continue
        }
        if {[llength $pair] != 2} {
            error "measure: the $name levels are not a low and a high ($pair)"
        }
        lassign $pair low high
        number "$name low" $low
        number "$name high" $high
        if {$high <= $low} {
            error "measure: the $name high level $high V is not above its low level $low V"
        }
        set middle [threshold $low $high 0.5 $volts]
        dict set found $name [dict create input $middle output $middle \
            lower [threshold $low $high $lower $volts] upper [threshold $low $high $upper $volts]]
    }

    # Hold the two pins to one set
    if {[dict size $found] == 2 && [dict get $found input] ne [dict get $found output]} {
        set spelled [lmap name {input output} {
            format "the %s levels give %s%%, slew %s%% to %s%%" $name \
                {*}[dict values [dict remove [dict get $found $name] input]]
        }]
        error "measure: [join $spelled { but }] of VDD"
    }
    if {[dict size $found] == 0} {
        return [thresholds {} [list 0.0 $volts] $volts $lower $upper]
    }
    return [lindex [dict values $found] 0]
}

# Full length of an input ramp whose slew between the thresholds is given
#
# The input moves between its own low and high level, and both slew thresholds must lie
# inside them.
proc measure::ramp {slew thresholds input volts} {
    number slew $slew
    number volts $volts
    lassign $input low high
    number "input low" $low
    number "input high" $high
    set lower [expr {[dict get $thresholds lower] / 100.0 * $volts}]
    set upper [expr {[dict get $thresholds upper] / 100.0 * $volts}]
    if {$lower <= $low || $upper >= $high || $upper <= $lower} {
        error [format "measure: the slew thresholds at %.4g V and %.4g V do not lie inside the input's levels of %.4g V and %.4g V" \
            $lower $upper $low $high]
    }
    return [expr {$slew * ($high - $low) / ($upper - $lower)}]
}

# Check that the resting levels of a low-swing output lie within its bounds
#
# The bounds are the most that a 0 may be and the least that a 1 may be. The swing is
# returned.
proc measure::rest_levels {name low high most_low least_high} {
    number "low level of $name" $low
    number "high level of $name" $high
    number "bound of the low level of $name" $most_low
    number "bound of the high level of $name" $least_high
    if {$low >= $high} {
        error [format "measure: %s rests at %.4g V low and %.4g V high, so it does not swing" \
            $name $low $high]
    }
    if {$low > $most_low} {
        error [format "measure: %s rests at %.4g V low, above its bound of %.4g V" $name $low $most_low]
    }
    if {$high < $least_high} {
        error [format "measure: %s rests at %.4g V high, below its bound of %.4g V" $name $high $least_high]
    }
    return [expr {$high - $low}]
}

# Check that the resting levels of an output with levels fit the library's thresholds
#
# The middle of the levels must lie within a share of VDD of the delay threshold, and each
# level must lie outside the slew thresholds, or the output would never cross them. The
# middle is returned in percent of VDD.
proc measure::rest_thresholds {name low high thresholds volts limit} {
    number "low level of $name" $low
    number "high level of $name" $high
    number volts $volts
    number limit $limit
    foreach key {output lower upper} {
        if {![dict exists $thresholds $key]} {
            error "measure: the thresholds of $name have no $key value ($thresholds)"
        }
        number "$key threshold of $name" [dict get $thresholds $key]
    }
    if {$volts <= 0} {
        error "measure: the supply is not positive ($volts V)"
    }
    set middle [expr {($low + $high) / 2.0}]
    set delay_level [expr {[dict get $thresholds output] / 100.0 * $volts}]
    if {abs($middle - $delay_level) > $limit * $volts} {
        error [format "measure: the middle of the levels of %s lies at %.2f%% of VDD, more than %.3g%% of VDD from its delay threshold of %s%%" \
            $name [expr {100.0 * $middle / $volts}] [expr {100.0 * $limit}] [dict get $thresholds output]]
    }
    set lower_level [expr {[dict get $thresholds lower] / 100.0 * $volts}]
    set upper_level [expr {[dict get $thresholds upper] / 100.0 * $volts}]
    if {$low >= $lower_level} {
        error [format "measure: %s rests at %.4g V low, not below its lower slew threshold of %.4g V (%s%%)" \
            $name $low $lower_level [dict get $thresholds lower]]
    }
    if {$high <= $upper_level} {
        error [format "measure: %s rests at %.4g V high, not above its upper slew threshold of %.4g V (%s%%)" \
            $name $high $upper_level [dict get $thresholds upper]]
    }
    return [expr {100.0 * $middle / $volts}]
}

# Internal energy of one edge
proc measure::internal_energy {supply leakage window load_share} {
    foreach name {supply leakage window load_share} {
        number $name [set $name]
    }
    if {$window <= 0} {
        error "measure: energy window is not positive ($window)"
    }
    return [expr {$supply - $leakage * $window - $load_share}]
}

# Capacitance from the charge of one edge
proc measure::capacitance {charge swing} {
    number charge $charge
    number swing $swing
    if {$swing <= 0} {
        error "measure: swing is not positive ($swing)"
    }
    return [expr {abs($charge) / $swing}]
}

# Leakage power of a supply at an operating point
proc measure::leakage {current volts} {
    number current $current
    number volts $volts
    set power [expr {-$current * $volts}]
    if {$power < 0} {
        error "measure: supply absorbs power at rest ($power W)"
    }
    return $power
}

# Check that a node has settled near its target before an edge
proc measure::settled {name value target swing limit} {
    number $name $value
    set error [expr {abs($value - $target)}]
    if {$error > $limit * $swing} {
        error [format "measure: %s is %.4g V from %.4g V, more than %.3g of the swing" \
            $name $error $target $limit]
    }
    return $error
}

# Check that a node swung from rail to rail
#
# An overshoot past a rail counts as reaching it, so the extremes are clipped
# to the rails before they are compared.
proc measure::full_swing {name top bottom low high limit} {
    number "top of $name" $top
    number "bottom of $name" $bottom
    number "lower rail of $name" $low
    number "upper rail of $name" $high
    if {$high <= $low} {
        error "measure: the rails of $name are $low V and $high V"
    }
    set swing [expr {$high - $low}]
    settled "top of $name" [expr {min($top, $high)}] $high $swing $limit
    settled "bottom of $name" [expr {max($bottom, $low)}] $low $swing $limit
    return $swing
}

# Greatest, least and mean of a list
proc measure::extreme {values comparison} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    set found [number value [lindex $values 0]]
    foreach value $values {
        if {[expr [list [number value $value] $comparison $found]]} {
            set found $value
        }
    }
    return $found
}

proc measure::greatest {values} {
    return [extreme $values >]
}

proc measure::least {values} {
    return [extreme $values <]
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number value $value]}]
    }
    return [expr {$sum / [llength $values]}]
}

# Levels of a low-swing node from its samples at the end of each half-cycle
#
# The worst of each is taken, the highest low and the lowest high, so the swing is the least
# that the samples show.
proc measure::levels {lows highs} {
    if {[llength $lows] == 0 || [llength $highs] == 0} {
        error "measure: levels need samples of both halves of a cycle"
    }
    return [list [greatest $lows] [least $highs]]
}

# Swing between two levels that pass a threshold
#
# A node that swings less than the least swing, or whose levels lie on one side of its
# threshold, fails with the error code MEASURE NOSWING, so a study can report it as such.
proc measure::swing {low high level least} {
    foreach name {low high level least} {
        number $name [set $name]
    }
    set swing [expr {$high - $low}]
    if {$swing < $least} {
        return -code error -errorcode {MEASURE NOSWING} \
            [format "measure: no swing, %.4g V from %.4g V to %.4g V is less than %.4g V" \
                $swing $low $high $least]
    }
    if {$low >= $level || $high <= $level} {
        return -code error -errorcode {MEASURE NOSWING} \
            [format "measure: no swing, %.4g V to %.4g V does not pass the threshold of %.4g V" \
                $low $high $level]
    }
    return $swing
}

# Larger move of either level between two loads over the lesser swing
#
# Each load is given as its low and high level.
proc measure::level_shift {first second} {
    foreach name {first second} {
        if {[llength [set $name]] != 2} {
            error "measure: the $name load's levels are not a low and a high ([set $name])"
        }
    }
    lassign $first low1 high1
    lassign $second low2 high2
    set move [greatest [list [expr {abs([number low $low1] - [number low $low2])}] \
        [expr {abs([number high $high1] - [number high $high2])}]]]
    set swing [least [list [expr {$high1 - $low1}] [expr {$high2 - $low2}]]]
    if {$swing <= 0} {
        error "measure: the lesser swing is not positive ($swing V)"
    }
    return [expr {$move / $swing}]
}

# Delay to an output crossing at the middle of its swing
#
# The crossing level must lie within 1% of the swing from the middle, to catch a crossing
# measured at another threshold.
proc measure::middle_delay {input_time output_time level low high} {
    foreach name {level low high} {
        number $name [set $name]
    }
    if {$high <= $low} {
        error "measure: the high level $high V is not above the low level $low V"
    }
    set middle [expr {($low + $high) / 2.0}]
    if {abs($level - $middle) > 0.01 * ($high - $low)} {
        error [format "measure: the crossing at %.4g V is not the middle of %.4g V and %.4g V" \
            $level $low $high]
    }
    return [delay $input_time $output_time]
}

# Energy that charges the load of a low-swing node in one cycle
proc measure::swing_load_share {load volts low high} {
    foreach name {load volts low high} {
        number $name [set $name]
    }
    set swing [expr {$high - $low}]
    if {$swing <= 0} {
        error "measure: swing is not positive ($swing)"
    }
    return [expr {[load_share $load $volts $swing rise] + [load_share $load $volts $swing fall]}]
}

# Check that an idle node lies in a window of distances from its rail
#
# The side is low for a node held above the lower rail and high for one held below the
# upper rail. The distance is returned.
proc measure::idle_level {name level rail side nearest farthest} {
    foreach value {level rail nearest farthest} {
        number "$value of $name" [set $value]
    }
    switch -- $side {
        low {set distance [expr {$level - $rail}]}
        high {set distance [expr {$rail - $level}]}
        default {error "measure: side must be low or high, not $side"}
    }
    if {$distance < $nearest || $distance > $farthest} {
        error [format "measure: %s is %.4g V from the %s rail, outside %.4g V to %.4g V" \
            $name $distance $side $nearest $farthest]
    }
    return $distance
}

# Ratio of a figure to a positive reference
proc measure::ratio {name value reference} {
    number $name $value
    number "reference of $name" $reference
    if {$reference <= 0} {
        error "measure: the reference of $name is not positive ($reference)"
    }
    return [expr {$value / $reference}]
}

# Delay of the first edge after an idle time over the reference delay
proc measure::first_edge_ratio {delay reference} {
    number "first edge delay" $delay
    if {$delay <= 0} {
        error "measure: the first edge delay is not positive ($delay)"
    }
    return [ratio "first edge delay" $delay $reference]
}
