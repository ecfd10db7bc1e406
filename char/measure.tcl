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
