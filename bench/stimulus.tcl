# ==========================================================================
#  stimulus.tcl -- clock and input waveforms of the study bench
# ==========================================================================
# Waveforms have unit height; the bench scales each run's set by a
# selector source. Every edge is centred on its time and is a straight
# ramp of 50 ps from 20 % to 80 %, but the data inputs' edges outside the
# UNA run, whose length the bench's -edge sets.

source [file join [file dirname [file normalize [info script]]] .. sim ngspice.tcl]

namespace eval ivdo::stimulus {
    # times in s
    variable period  4e-9
    variable ramp    [expr {50e-12 / 0.6}]

    # data inputs' ramp, set by input_edge; the clock, the UNA pulses and
    # the kick keep ramp
    variable input_ramp $ramp

    # input edges against the clock source's edges
    variable after_clock   0.5e-9
    variable before_clock  0.1e-9
    variable before_fall   0.25e-9
    variable in_precharge  0.25e-9

    # Energy windows start this far into a precharge phase, where the last
    # cycle's output has settled and the next edges have not begun. The
    # kit tree's X falls 1.4 ns after its input at ss.
    variable quiet   1.8e-9

    # clock charge window about the clock's rising edge
    variable charge_before 0.5e-9
    variable charge_after  1e-9

    # x_prehigh_pct is read over the end of a precharge phase
    variable prehigh_window 0.5e-9

    # UNA pulse: start after the clock source is high, flat top
    variable pulse_delay 100e-12
    variable pulse_top   1e-9

    # hold run: input edge after the clock edge, and the hold itself
    variable hold_delay  0.5e-9
    variable hold_time   1e-3
    variable hold_guard  1e-9

    # static run: length of each held state
    variable static_hold 1e-3

    # kick run: a unit pulse of this length between the 50 % points of its
    # edges, after the clock edge; X is read until the clock falls
    variable kick_delay  0.25e-9
    variable kick_length 0.1e-9
}

# clock source edges of cycle k (50 % points)
proc ivdo::stimulus::clock_rise {k} {
    variable period
    return [expr {$k * $period + $period / 2.0}]
}

proc ivdo::stimulus::clock_fall {k} {
    variable period
    return [expr {($k + 1) * $period}]
}

proc ivdo::stimulus::cycle_start {k} {
    variable period
    return [expr {$k * $period}]
}

# end of cycle k's precharge phase: the clock source leaves 0
proc ivdo::stimulus::precharge_end {k} {
    variable ramp
    return [expr {[clock_rise $k] - $ramp / 2.0}]
}

# Window {start end} of a delay read in cycle k, so that no delay is read
# from a later cycle's edge:
#   evaluation  clocked X rising: from the end of the precharge phase to
#               the clock source's 50 % fall
#   precharge   clocked X falling: from that fall to the clock source's
#               next 50 % rise
#   high        X of a subject without a clock rising: from the quiet
#               point of the cycle to the start of the input's fall
#   low         its X falling: from there to the next cycle's quiet point
# The bench ends a clocked window where CLK at the cell crosses 50 % after
# the clock source's edge, since the buffer delays it.
proc ivdo::stimulus::window {kind k} {
    variable quiet
    variable before_fall
    variable input_ramp
    set falling [expr {[clock_fall $k] - $before_fall - $input_ramp / 2.0}]
    switch -- $kind {
        evaluation { return [list [precharge_end $k] [clock_fall $k]] }
        precharge  { return [list [clock_fall $k] [clock_rise [expr {$k + 1}]]] }
        high       { return [list [expr {[cycle_start $k] + $quiet}] $falling] }
        low        { return [list $falling [expr {[cycle_start [expr {$k + 1}]] + $quiet}]] }
        default    { error "stimulus: unknown window '$kind'" }
    }
}

# Data inputs' ramp from its 20 % to 80 % time in ps. An input's fall must
# end before the clock source starts to fall, so that no input is still
# high in the precharge after an evaluation; that bounds the edge at
# 250 ps.
proc ivdo::stimulus::input_edge {ps} {
    variable ramp
    variable input_ramp
    variable before_fall
    set longest [expr {1e12 * 0.6 * 2.0 * ($before_fall - $ramp / 2.0)}]
    if {![ivdo::ngspice::finite $ps] || $ps <= 0 || $ps > $longest * (1 + 1e-9)} {
        error [format "stimulus: an input edge is a 20 %% to 80 %% time above 0 ps and up to %.4g ps, not '%s'" \
            $longest $ps]
    }
    set input_ramp [expr {1e-12 * $ps / 0.6}]
    return $input_ramp
}

# pwl pairs of a unit waveform from edges {time level}, starting low, each
# edge a ramp of length s (the clock's ramp if none is given)
proc ivdo::stimulus::pwl {edges {length {}}} {
    variable ramp
    if {$length eq ""} {
        set length $ramp
    }
    foreach edge $edges {
        lassign $edge time next
        if {[llength $edge] != 2 || ![ivdo::ngspice::finite $time] || $next ni {0 1}} {
            error "stimulus: edge '$edge' is not {time 0|1}"
        }
    }
    set points {0 0}
    set level 0
    set last 0.0
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time next
        if {$next == $level} {
            error "stimulus: edge at $time to $next leaves the level unchanged"
        }
        set begin [expr {$time - $length / 2.0}]
        if {$begin < $last} {
            error "stimulus: edge at $time overlaps the one before"
        }
        lappend points [format %.12g $begin] $level [format %.12g [expr {$time + $length / 2.0}]] $next
        set level $next
        set last [expr {$time + $length / 2.0}]
    }
    return $points
}

# Clock edges of n cycles from a precharge start: it rises in the middle of
# each cycle and falls at its end.
proc ivdo::stimulus::clock_edges {cycles} {
    set edges {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend edges [list [clock_rise $k] 1] [list [clock_fall $k] 0]
    }
    return $edges
}

# Input edges of a list of cycles, each {kind pins}:
#   idle     nothing moves
#   eval     pins rise in evaluation and fall before the clock falls
#   clocked  pins rise just before the clock rises, fall as eval
#   carry    pins rise in evaluation and stay high into the next cycle
#   held     pins, high from the cycle before, fall as eval
#   early    pins rise early in precharge, fall as eval
# Returns a dict pin -> edges.
proc ivdo::stimulus::input_edges {plan pins} {
    variable after_clock
    variable before_clock
    variable before_fall
    variable in_precharge
    set edges [dict create]
    foreach pin $pins {
        dict set edges $pin {}
    }
    set k 0
    foreach cycle $plan {
        lassign $cycle kind moving
        foreach pin $moving {
            if {$pin ni $pins} {
                error "stimulus: cycle $k moves '$pin', which is no input"
            }
        }
        set rise [dict create \
            eval    [expr {[clock_rise $k] + $after_clock}] \
            clocked [expr {[clock_rise $k] - $before_clock}] \
            carry   [expr {[clock_rise $k] + $after_clock}] \
            early   [expr {[cycle_start $k] + $in_precharge}]]
        set fall [expr {[clock_fall $k] - $before_fall}]
        switch -- $kind {
            idle {}
            eval - clocked - early {
                foreach pin $moving {
                    dict lappend edges $pin [list [dict get $rise $kind] 1] [list $fall 0]
                }
            }
            carry {
                foreach pin $moving {
                    dict lappend edges $pin [list [dict get $rise $kind] 1]
                }
            }
            held {
                foreach pin $moving {
                    dict lappend edges $pin [list $fall 0]
                }
            }
            default {
                error "stimulus: unknown cycle kind '$kind'"
            }
        }
        incr k
    }
    return $edges
}

# Cycles of the timing run and where each figure is read. A clocked
# subject adds CLK-to-X cycles and the four precharge phases with inputs
# high. Returns {plan roles}; roles map a name to a cycle or cycles.
proc ivdo::stimulus::timing_plan {data clocked} {
    set first [lindex $data 0]
    set plan {}
    set roles [dict create]

    # power: the first input rises in every second evaluation
    for {set k 0} {$k < 16} {incr k} {
        lappend plan [expr {$k % 2 ? [list eval $first] : [list idle {}]}]
    }
    dict set roles power  {0 16}
    dict set roles idle   2
    dict set roles switch 3
    dict set roles tp [dict create $first 1]

    foreach pin [lrange $data 1 end] {
        dict set roles tp $pin [llength $plan]
        lappend plan [list eval $pin]
    }
    if {!$clocked} {
        return [list $plan $roles]
    }

    foreach pin $data {
        dict set roles tclk $pin [llength $plan]
        lappend plan [list clocked $pin]
    }

    # precharge with inputs high, from X high and from X low; the clock
    # falls with the inputs still high at the end of each carry cycle
    foreach {name pins} [list one [list $first] all $data] {
        dict set roles tpre $name [llength $plan]
        dict set roles prehigh "$name from_high" [expr {[llength $plan] + 1}]
        lappend plan [list carry $pins] [list held $pins]
    }
    foreach {name pins} [list one [list $first] all $data] {
        dict set roles prehigh "$name from_low" [expr {[llength $plan] + 1}]
        lappend plan [list idle {}] [list early $pins]
    }
    return [list $plan $roles]
}

# Static run: each state is held for static_hold and read at its end.
# Returns {clock input_edges stops} with stops a list {name time}.
proc ivdo::stimulus::static_plan {data clocked} {
    variable static_hold
    set first [lindex $data 0]
    set hold  $static_hold
    set step  1e-9
    set clock {}
    set edges [dict create]
    foreach pin $data {
        dict set edges $pin {}
    }
    set stops {}

    if {!$clocked} {
        lappend stops [list low $hold]
        dict lappend edges $first [list [expr {$hold + $step}] 1]
        lappend stops [list high [expr {2 * $hold}]]
        return [list $clock $edges $stops]
    }

    # precharge, then evaluation with inputs low
    lappend stops [list pre $hold]
    lappend clock [list [expr {$hold + $step}] 1]
    lappend stops [list eval [expr {2 * $hold}]]

    # the first input evaluates, then the clock falls with it high
    dict lappend edges $first [list [expr {2 * $hold + $step}] 1]
    lappend stops [list "evaluated one" [expr {3 * $hold}]]
    lappend clock [list [expr {3 * $hold + $step}] 0]
    lappend stops [list "prehigh one from_high" [expr {4 * $hold}]]

    # all inputs: the clock rises with the first high, the rest follow
    lappend clock [list [expr {4 * $hold + $step}] 1]
    foreach pin [lrange $data 1 end] {
        dict lappend edges $pin [list [expr {4 * $hold + 2 * $step}] 1]
    }
    lappend stops [list "evaluated all" [expr {5 * $hold}]]
    lappend clock [list [expr {5 * $hold + $step}] 0]
    lappend stops [list "prehigh all from_high" [expr {6 * $hold}]]

    # from X low: inputs fall, an idle evaluation, then inputs rise in
    # precharge
    foreach {name pins base} [list one [list $first] 6 all $data 7] {
        set start [expr {$base * $hold}]
        foreach pin $data {
            if {[lindex [dict get $edges $pin] end 1] == 1} {
                dict lappend edges $pin [list [expr {$start + $step}] 0]
            }
        }
        lappend clock [list [expr {$start + 2 * $step}] 1] [list [expr {$start + 4 * $step}] 0]
        foreach pin $pins {
            dict lappend edges $pin [list [expr {$start + 4.25 * $step}] 1]
        }
        lappend stops [list "prehigh $name from_low" [expr {($base + 1) * $hold}]]
    }
    return [list $clock $edges $stops]
}

# hold run: the clock rises, then every input steps to its hold level
proc ivdo::stimulus::hold_plan {data} {
    variable hold_delay
    variable hold_time
    variable hold_guard
    variable input_ramp
    set rise  [clock_rise 0]
    set input [expr {$rise + $hold_delay}]
    set edges [dict create]
    foreach pin $data {
        dict set edges $pin [list [list $input 1]]
    }
    set from [expr {$input + $input_ramp / 2.0 + $hold_guard}]
    return [list [list [list $rise 1]] $edges $from [expr {$input + $hold_time}]]
}

# long run: the clock rises, then the first input rises and stays high
# for the hold; returns {clock edges rise end}
proc ivdo::stimulus::long_plan {data} {
    variable hold_delay
    variable hold_time
    set rise  [clock_rise 0]
    set input [expr {$rise + $hold_delay}]
    set edges [dict create]
    foreach pin $data {
        dict set edges $pin {}
    }
    dict set edges [lindex $data 0] [list [list $input 1]]
    return [list [list [list $rise 1]] $edges $input [expr {$input + $hold_time}]]
}

# Kick run: the first input evaluates in cycle 0, then in cycle 1 the
# inputs stay low and a unit pulse drives the kick source, so the kick
# meets KG as the precharge after an evaluation left it. Returns {clock
# edges pulse begin end window}, with begin and end the 50 % points of the
# pulse and window the end of cycle 1's evaluation, where the clock source
# starts to fall.
proc ivdo::stimulus::kick_plan {data} {
    variable kick_delay
    variable kick_length
    variable after_clock
    variable before_fall
    variable ramp
    set begin [expr {[clock_rise 1] + $kick_delay}]
    set end   [expr {$begin + $kick_length}]
    set edges [dict create]
    foreach pin $data {
        dict set edges $pin {}
    }
    dict set edges [lindex $data 0] [list \
        [list [expr {[clock_rise 0] + $after_clock}] 1] \
        [list [expr {[clock_fall 0] - $before_fall}] 0]]
    set window [expr {[clock_fall 1] - $ramp / 2.0}]
    return [list [clock_edges 2] $edges [list [list $begin 1] [list $end 0]] $begin $end $window]
}

# UNA run: one precharge, then a unit trapezoid on every input; the
# averages are taken over the evaluation phase
proc ivdo::stimulus::una_plan {data} {
    variable ramp
    variable pulse_delay
    variable pulse_top
    set start [expr {[clock_rise 0] + $ramp / 2.0 + $pulse_delay}]
    set up    [expr {$start + $ramp / 2.0}]
    set down  [expr {$up + $ramp / 2.0 + $pulse_top + $ramp / 2.0}]
    set edges [dict create]
    foreach pin $data {
        dict set edges $pin [list [list $up 1] [list $down 0]]
    }
    set clock [list [list [clock_rise 0] 1]]
    return [list $clock $edges [clock_rise 0] [clock_fall 0]]
}
