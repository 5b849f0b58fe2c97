# ==========================================================================
#  figures.tcl -- picks, units and the UNA search of the study bench
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] .. sim ngspice.tcl]

namespace eval ivdo::figures {
    # UNA search: bracket ends and resolution, V
    variable una_low        0.05
    variable una_resolution 0.001
}

proc ivdo::figures::number {what value} {
    if {![ivdo::ngspice::finite $value]} {
        error "figures: $what is '$value', not a finite number"
    }
    return $value
}

# The entry of a dict name -> value with the greatest (or least) value, as
# {name value}; of equal values the first stands.
proc ivdo::figures::pick {values sense} {
    if {$sense ni {greatest least}} {
        error "figures: pick takes greatest or least, not '$sense'"
    }
    if {[dict size $values] == 0} {
        error "figures: nothing to pick from"
    }
    set chosen {}
    dict for {name value} $values {
        number $name $value
        if {$chosen eq ""
                || ($sense eq "greatest" && $value > [lindex $chosen 1])
                || ($sense eq "least" && $value < [lindex $chosen 1])} {
            set chosen [list $name $value]
        }
    }
    return $chosen
}

# Lowest X over the long hold: the lesser of X at the hold's begin point
# and the run's minimum, whose coarse step starts past that point
proc ivdo::figures::long_least {at_begin least} {
    return [lindex [pick [dict create "X at the long hold's begin" $at_begin \
        "least X over the long hold" $least] least] 1]
}

# share of the supply, %
proc ivdo::figures::percent {volts vdd} {
    number "supply" $vdd
    if {$vdd <= 0} {
        error "figures: supply $vdd V is not positive"
    }
    return [expr {100.0 * [number "level" $volts] / $vdd}]
}

# an output at rest: within 1 % of VDD of either rail
proc ivdo::figures::settled {what volts vdd} {
    number $what $volts
    set margin [expr {0.01 * $vdd}]
    if {$volts > $margin && $volts < $vdd - $margin} {
        error [format "figures: %s is %.4g V, not within 1 %% of a rail" $what $volts]
    }
    return $volts
}

# charge a supply delivers, from the integral of its current; ngspice's
# current of a source flows into its positive node
proc ivdo::figures::delivered {integral} {
    return [expr {-[number "integral" $integral]}]
}

# UNA by bisection. difference is a command prefix that takes an amplitude
# in V and returns the average of X less the average of the noise over the
# evaluation phase. It must be negative at the low end, or the bracket is
# an error. A difference still negative at vdd is a measured result, the
# top of the bracket: the dict {top V probes N} holds it, and no UNA.
# Otherwise the dict {una V probes N} holds the amplitude.
proc ivdo::figures::una {difference vdd} {
    variable una_low
    variable una_resolution
    set low  $una_low
    set high [number "supply" $vdd]
    if {$high <= $low} {
        error "figures: UNA bracket $low V to $high V is empty"
    }

    set at_low [number "difference at $low V" [{*}$difference $low]]
    if {!($at_low < 0)} {
        error [format "figures: UNA bracket fails: difference %.4g V at %g V; it must be negative, then positive" \
            $at_low $low]
    }
    set at_high [number "difference at $high V" [{*}$difference $high]]
    set probes 2
    if {$at_high < 0} {
        return [dict create top $at_high probes $probes]
    }

    while {$high - $low > $una_resolution} {
        set middle [expr {($low + $high) / 2.0}]
        set at_middle [number "difference at $middle V" [{*}$difference $middle]]
        incr probes
        if {$at_middle < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict create una [expr {($low + $high) / 2.0}] probes $probes]
}

# The first amplitude of a sweep where the difference turns positive, V.
# A sweep that never turns is an error.
proc ivdo::figures::una_sweep {difference vdd step} {
    variable una_low
    set steps [expr {int(floor(($vdd - $una_low) / $step + 1e-9))}]
    set previous {}
    for {set i 0} {$i <= $steps} {incr i} {
        set amplitude [expr {$una_low + $i * $step}]
        set value [number "difference at $amplitude V" [{*}$difference $amplitude]]
        if {$value >= 0} {
            if {$previous eq ""} {
                error "figures: the sweep is not negative at $amplitude V, its first point"
            }
            # crossing by straight line between the two points
            return [expr {$amplitude - $step * $value / ($value - $previous)}]
        }
        set previous $value
    }
    error "figures: the sweep never turns positive up to $vdd V"
}

# A delay confined to its window. sense is rise or fall, the way X crosses
# the level. X crosses inside the window where it stands on the near side
# of the level at the edge and its extreme from the edge to the window's
# end (the highest X for rise, the lowest for fall) lies past the level.
# Then measure, a command prefix, gives the delay from the edge, and the
# crossing must lie by the window's end. Otherwise the delay is the bound,
# the time from the edge to the window's end. Returns {delay bounded}.
proc ivdo::figures::windowed {sense level at_edge extreme edge end measure} {
    if {$sense ni {rise fall}} {
        error "figures: a delay's sense is rise or fall, not '$sense'"
    }
    foreach {what value} [list level $level "X at the edge" $at_edge \
            "X's extreme in the window" $extreme edge $edge "window's end" $end] {
        number $what $value
    }
    if {$end <= $edge} {
        error "figures: the window ends at $end s, not after its edge at $edge s"
    }
    if {$sense eq "rise"} {
        set crosses [expr {$at_edge < $level && $extreme > $level}]
    } else {
        set crosses [expr {$at_edge > $level && $extreme < $level}]
    }
    if {!$crosses} {
        return [list [expr {$end - $edge}] 1]
    }

    set delay [number "delay" [{*}$measure]]
    if {$edge + $delay > $end} {
        error "figures: X crosses at [expr {$edge + $delay}] s, after the window's end at $end s"
    }
    return [list $delay 0]
}
