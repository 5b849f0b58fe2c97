# ==========================================================================
#  bench.test -- study bench: picks, UNA search, failures, cross-checks
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root  [file dirname $here]
set build [file join $root build test bench]
source [file join $root bench study.tcl]
source [file join $root char grid.tcl]
source [file join $root char liberty_reader.tcl]
source [file join $root tests hand.tcl]

set cell    ivdo__fd_or8_1
set typical tt_025C_1v80
set driver  sky130_fd_sc_hd__clkbuf_4
file mkdir $build

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# a built view that a test needs; missing, the test fails
proc built {path} {
    if {![file readable $path]} {
        error "$path not found; run make extract and make lib first"
    }
    return $path
}

proc extracted {name} {
    return [built [file join $::root build extracted $name.spice]]
}

# exit status and output of the bench's command line
proc bench_command {environment args} {
    set assignments {}
    foreach {name value} $environment {
        lappend assignments $name=$value
    }
    set status 0
    if {[catch {exec env {*}$assignments [info nameofexecutable] \
            [file join $::root bench study.tcl] {*}$args 2>@1} output]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "bench: $output"
        }
        set status [lindex $::errorCode 2]
    }
    return [list $status $output]
}

# figures of a bench run that must succeed
proc bench_figures {args} {
    lassign [bench_command {} {*}$args] status output
    if {$status != 0} {
        error "bench run failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line - name value]} {
            error "bench printed an unparsed line: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# one bound of a row in signoff/ivdo.toml
proc spec_limit {row key} {
    set text [slurp [file join $::root signoff ivdo.toml]]
    foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set end [string first {[[} $text $start]
        set body [string range $text $start [expr {$end < 0 ? "end" : $end - 1}]]
        if {[regexp "name\\s*=\\s*\"$row\"" $body]
                && [regexp "\\m$key\\s*=\\s*(\\S+)" $body - value]} {
            return $value
        }
    }
    error "no $key of row $row in signoff/ivdo.toml"
}

proc within {measured reference share} {
    set error [expr {abs($measured - $reference) / abs($reference)}]
    expr {$error <= $share ? "within" : "off by [format %.1f [expr {100 * $error}]] %"}
}

# ==========================================================================
#  worst-of picks
# ==========================================================================

test bench-pick-greatest-first {the greater of two unequal values, first} -body {
    ivdo::figures::pick {A0 2e-10 A1 1e-10} greatest
} -result {A0 2e-10}

test bench-pick-greatest-second {the greater of two unequal values, second} -body {
    ivdo::figures::pick {A0 1e-10 A1 2e-10} greatest
} -result {A1 2e-10}

test bench-pick-least-first {the lesser of two unequal values, first} -body {
    ivdo::figures::pick {A0 1.70 A1 1.79} least
} -result {A0 1.70}

test bench-pick-least-second {the lesser of two unequal values, second} -body {
    ivdo::figures::pick {A0 1.79 A1 1.70} least
} -result {A1 1.70}

test bench-pick-tie {of equal values the first stands} -body {
    ivdo::figures::pick {A0 1.5 A1 1.5} greatest
} -result {A0 1.5}

test bench-pick-garbled {a value that is no number is an error} -body {
    ivdo::figures::pick {A0 1.5 A1 nan} greatest
} -returnCodes error -match glob -result {*A1 is 'nan', not a finite number*}

test bench-pick-empty {nothing to pick from is an error} -body {
    ivdo::figures::pick {} least
} -returnCodes error -match glob -result {*nothing to pick from*}

test bench-pick-sense {an unknown sense is an error} -body {
    ivdo::figures::pick {A0 1} worst
} -returnCodes error -match glob -result {*greatest or least*}

# measured values of a clocked subject, all alike but those a test sets
proc measured {args} {
    set timing [dict create \
        tp      {A0 1.9e-10 A1 1.9e-10} \
        x_high  {A0 1.8 A1 1.8} \
        tpre    {one 2.0e-10 all 2.0e-10} \
        tclk    {A0 1.9e-10 A1 1.9e-10} \
        prehigh {{one from_high} 1e-6 {all from_high} 1e-6 {one from_low} 1e-6 {all from_low} 1e-6} \
        energy  {idle 6e-15 switch 58e-15} \
        power_j 5.12e-13 power_s 6.4e-8 clock_charge 3.3e-15]
    set static [dict create pre 2.7e-12 eval 3.1e-12 \
        {evaluated one} 5.2e-12 {evaluated all} 5.2e-12 \
        {prehigh one from_high} 2.9e-12 {prehigh all from_high} 2.9e-12 \
        {prehigh one from_low} 2.9e-12 {prehigh all from_low} 2.9e-12]
    foreach {path value} $args {
        if {[lindex $path 0] eq "static"} {
            dict set static [lindex $path 1] $value
        } else {
            dict set timing {*}$path $value
        }
    }
    return [dict create timing $timing static $static hold_x 1e-8 una 0.84]
}

proc figure {measured name} {
    format %.6g [dict get [ivdo::study::assemble $measured 1.8 1] $name]
}

test bench-prehigh-from-high {x_prehigh_pct takes X high at the start when it is worse} -body {
    figure [measured {prehigh {all from_high}} 0.09] x_prehigh_pct
} -result 5

test bench-prehigh-from-low {x_prehigh_pct takes X low at the start when it is worse} -body {
    figure [measured {prehigh {one from_low}} 0.09] x_prehigh_pct
} -result 5

test bench-leak-prehigh-first {leak_prehigh_nw takes A0 alone when it is worse} -body {
    figure [measured {static {prehigh one from_high}} 4e-12] leak_prehigh_nw
} -result 0.004

test bench-leak-prehigh-second {leak_prehigh_nw takes all inputs when they are worse} -body {
    figure [measured {static {prehigh all from_low}} 4e-12] leak_prehigh_nw
} -result 0.004

test bench-leak-evaluated-first {leak_evaluated_nw takes A0 alone when it is worse} -body {
    figure [measured {static {evaluated one}} 6e-12] leak_evaluated_nw
} -result 0.006

test bench-leak-evaluated-second {leak_evaluated_nw takes all inputs when they are worse} -body {
    figure [measured {static {evaluated all}} 6e-12] leak_evaluated_nw
} -result 0.006

test bench-tp-worst-first {tp_ps is the slower input, first} -body {
    figure [measured {tp A0} 2.1e-10] tp_ps
} -result 210

test bench-tp-worst-second {tp_ps is the slower input, second} -body {
    figure [measured {tp A1} 2.1e-10] tp_ps
} -result 210

test bench-x-high-least-first {x_high_pct is the lower of the inputs' levels, first} -body {
    figure [measured {x_high A0} 1.62] x_high_pct
} -result 90

test bench-x-high-least-second {x_high_pct is the lower of the inputs' levels, second} -body {
    figure [measured {x_high A1} 1.62] x_high_pct
} -result 90

test bench-tpre-one {tpre_ps takes A0 alone high when it is slower} -body {
    figure [measured {tpre one} 2.6e-10] tpre_ps
} -result 260

test bench-tpre-all {tpre_ps takes every input high when it is slower} -body {
    figure [measured {tpre all} 2.6e-10] tpre_ps
} -result 260

test bench-tclk-worst-first {tclk_ps is the slower input, first} -body {
    figure [measured {tclk A0} 2.5e-10] tclk_ps
} -result 250

test bench-tclk-worst-second {tclk_ps is the slower input, second} -body {
    figure [measured {tclk A1} 2.5e-10] tclk_ps
} -result 250

test bench-units {energies, charge, power and leakage in the units of their names} -body {
    set figures [ivdo::study::assemble [measured] 1.8 1]
    lmap name {cclk_ff eclk_fj ecycle_fj power_uw leak_eval_nw una_mv} {
        format %.4g [dict get $figures $name]
    }
} -result {1.833 6 58 8 0.0031 840}

test bench-missing-hold {a clocked subject with no hold value is an error} -body {
    ivdo::study::assemble [dict remove [measured] hold_x] 1.8 1
} -returnCodes error -match glob -result {*hold_x*}

# measured values whose UNA search ended at the top of its bracket
proc topped {top} {
    set measured [dict remove [measured] una]
    dict set measured una_top $top
    return $measured
}

test bench-una-top-figure {a difference negative at VDD prints una_top_mv and no una_mv} -body {
    set figures [ivdo::study::assemble [topped -0.0123] 1.8 1]
    list [format %.6g [dict get $figures una_top_mv]] [dict exists $figures una_mv]
} -result {-12.3 0}

test bench-una-top-inside {a difference of -1 uV at VDD is printed} -body {
    format %.6g [dict get [ivdo::study::assemble [topped -1e-6] 1.8 1] una_top_mv]
} -result -0.001

test bench-una-top-past {a top difference of zero is an error} -body {
    ivdo::study::assemble [topped 0.0] 1.8 1
} -returnCodes error -match glob -result {*difference at VDD is 0.0 V, not below 0*}

test bench-una-top-nan {a top difference that is no number is an error} -body {
    ivdo::study::assemble [topped nan] 1.8 1
} -returnCodes error -match glob -result {*difference at VDD is 'nan'*}

test bench-una-top-both {a UNA and a top difference together are an error} -body {
    ivdo::study::assemble [dict merge [measured] {una_top -0.01}] 1.8 1
} -returnCodes error -match glob -result {*both a root and the top of its bracket*}

test bench-settled-low {X 0.99 % of VDD above ground is at rest} -body {
    ivdo::figures::settled X 0.01782 1.8
} -result 0.01782

test bench-settled-low-past {X 1.01 % of VDD above ground is not at rest} -body {
    ivdo::figures::settled X 0.01818 1.8
} -returnCodes error -match glob -result {*not within 1 % of a rail*}

test bench-settled-high {X 0.99 % of VDD below VDD is at rest} -body {
    ivdo::figures::settled X 1.78218 1.8
} -result 1.78218

test bench-settled-high-past {X 1.01 % of VDD below VDD is not at rest} -body {
    ivdo::figures::settled X 1.78182 1.8
} -returnCodes error -match glob -result {*not within 1 % of a rail*}

# ==========================================================================
#  UNA search
# ==========================================================================

# difference of a circuit whose X average passes the noise's at root V
proc straight {root amplitude} {
    expr {$amplitude - $root}
}

test bench-una-root {the search ends within 1 mV of the root} -body {
    set found [ivdo::figures::una {straight 0.4137} 1.8]
    expr {abs([dict get $found una] - 0.4137) <= 0.001 && [dict get $found probes] <= 13}
} -result 1

test bench-una-low-inside {a root just above 50 mV is found} -body {
    set found [ivdo::figures::una {straight 0.051} 1.8]
    expr {abs([dict get $found una] - 0.051) <= 0.001}
} -result 1

test bench-una-low-past {a root just below 50 mV is a failed bracket} -body {
    ivdo::figures::una {straight 0.049} 1.8
} -returnCodes error -match glob -result {*UNA bracket fails*}

test bench-una-low-zero {a difference of zero at 50 mV is a failed bracket} -body {
    ivdo::figures::una {straight 0.05} 1.8
} -returnCodes error -match glob -result {*UNA bracket fails*}

test bench-una-high-inside {a root just below VDD is found} -body {
    set found [ivdo::figures::una {straight 1.799} 1.8]
    list [lsort [dict keys $found]] [expr {abs([dict get $found una] - 1.799) <= 0.001}]
} -result {{probes una} 1}

test bench-una-high-zero {a difference of zero at VDD bisects to VDD} -body {
    set found [ivdo::figures::una {straight 1.8} 1.8]
    list [lsort [dict keys $found]] [expr {abs([dict get $found una] - 1.8) <= 0.001}]
} -result {{probes una} 1}

test bench-una-high-past {a difference just below zero at VDD is the top of the bracket, with no UNA} -body {
    set found [ivdo::figures::una {straight 1.8001} 1.8]
    list [lsort [dict keys $found]] [format %.4g [dict get $found top]] [dict get $found probes]
} -result {{probes top} -0.0001 2}

# a difference that reads nan at VDD only
proc garbled_top {amplitude} {
    expr {$amplitude >= 1.8 ? "nan" : -0.1}
}

test bench-una-probe-top-garbled {a difference at VDD that is no number is an error} -body {
    ivdo::figures::una garbled_top 1.8
} -returnCodes error -match glob -result {*difference at 1.8 V is 'nan'*}

proc falling {amplitude} {
    expr {0.4 - $amplitude}
}

test bench-una-inverted {a difference that falls with the amplitude is a failed bracket} -body {
    ivdo::figures::una falling 1.8
} -returnCodes error -match glob -result {*must be negative, then positive*}

proc garbled {amplitude} {
    return nan
}

test bench-una-garbled {a probe that gives no number is an error} -body {
    ivdo::figures::una garbled 1.8
} -returnCodes error -match glob -result {*not a finite number*}

test bench-sweep-root {the sweep's crossing of a straight line is exact} -body {
    format %.6f [ivdo::figures::una_sweep {straight 0.4137} 1.8 0.01]
} -result 0.413700

test bench-sweep-first-positive {a sweep positive at its first point is an error} -body {
    ivdo::figures::una_sweep {straight 0.049} 1.8 0.01
} -returnCodes error -match glob -result {*not negative at 0.05 V*}

test bench-sweep-never {a sweep that never turns positive is an error} -body {
    ivdo::figures::una_sweep {straight 1.9} 1.8 0.01
} -returnCodes error -match glob -result {*never turns positive*}

# ==========================================================================
#  delays inside their windows
# ==========================================================================

# a canned delay measure, and one that must not be called
proc canned {value} {
    return $value
}

proc not_read {} {
    error "the delay was read though X does not cross"
}

test bench-window-rise-inside {X just past 50 % inside the window: the measured delay stands} -body {
    ivdo::figures::windowed rise 0.9 0.01 0.9001 6.5e-9 8e-9 {canned 8.08e-10}
} -result {8.08e-10 0}

test bench-window-rise-past {X just short of 50 % inside the window: the bound, with no read} -body {
    lassign [ivdo::figures::windowed rise 0.9 0.01 0.8999 6.5e-9 8e-9 not_read] delay bounded
    list [format %.6g $delay] $bounded
} -result {1.5e-09 1}

test bench-window-fall-inside {X just under 50 % inside the window: the measured delay stands} -body {
    ivdo::figures::windowed fall 0.9 1.79 0.8999 8.05e-9 9.96e-9 {canned 2.5e-10}
} -result {2.5e-10 0}

test bench-window-fall-past {X just over 50 % inside the window: the bound} -body {
    lassign [ivdo::figures::windowed fall 0.9 1.79 0.9001 8.05e-9 9.96e-9 not_read] delay bounded
    list [format %.6g $delay] $bounded
} -result {1.91e-09 1}

test bench-window-far-side {X already past 50 % at the edge: the bound} -body {
    lassign [ivdo::figures::windowed rise 0.9 0.9001 1.8 6.5e-9 8e-9 not_read] delay bounded
    list [format %.6g $delay] $bounded
} -result {1.5e-09 1}

test bench-window-near-side {X just short of 50 % at the edge: the delay is read} -body {
    ivdo::figures::windowed rise 0.9 0.8999 1.8 6.5e-9 8e-9 {canned 2e-11}
} -result {2e-11 0}

test bench-window-fall-far-side {X already under 50 % at a falling edge, as when it never rose: the bound} -body {
    lassign [ivdo::figures::windowed fall 0.9 0.8999 0.0 8.05e-9 9.96e-9 not_read] delay bounded
    list [format %.6g $delay] $bounded
} -result {1.91e-09 1}

test bench-window-end-inside {a crossing at the window's end is read} -body {
    ivdo::figures::windowed rise 0.9 0.01 1.8 6.5e-9 8e-9 {canned 1.5e-9}
} -result {1.5e-9 0}

test bench-window-end-past {a crossing just after the window's end is an error} -body {
    ivdo::figures::windowed rise 0.9 0.01 1.8 6.5e-9 8e-9 {canned 1.5001e-9}
} -returnCodes error -match glob -result {*after the window's end*}

test bench-window-garbled {an extreme that is no number is an error} -body {
    ivdo::figures::windowed rise 0.9 0.01 nan 6.5e-9 8e-9 not_read
} -returnCodes error -match glob -result {*extreme in the window is 'nan'*}

test bench-window-delay-garbled {a delay read that is no number is an error} -body {
    ivdo::figures::windowed rise 0.9 0.01 1.8 6.5e-9 8e-9 {canned {}}
} -returnCodes error -match glob -result {*delay is ''*}

test bench-window-sense {an unknown sense is an error} -body {
    ivdo::figures::windowed up 0.9 0.01 1.8 6.5e-9 8e-9 not_read
} -returnCodes error -match glob -result {*rise or fall, not 'up'*}

test bench-window-empty {a window that ends at its edge is an error} -body {
    ivdo::figures::windowed rise 0.9 0.01 1.8 8e-9 8e-9 not_read
} -returnCodes error -match glob -result {*not after its edge*}

test bench-window-bound-first {tp_ps is an input's bound where it is the greatest, first} -body {
    figure [measured {tp A0} 1.5e-9] tp_ps
} -result 1500

test bench-window-bound-second {tp_ps is an input's bound where it is the greatest, second} -body {
    figure [measured {tp A1} 1.5e-9] tp_ps
} -result 1500

# Each delay's edge lies inside its window and each window inside its
# cycles: the evaluation ends at the clock source's fall, the precharge
# after it at the next rise, and a window without a clock before the next
# edge. The bench moves a clocked end on to CLK at the cell.
test bench-window-plan-clocked {each clocked window holds its edge and ends in its own cycle pair} -body {
    set data {A0 A1 A2 A3 A4 A5 A6 A7}
    lassign [ivdo::stimulus::timing_plan $data 1] plan roles
    set edges [ivdo::stimulus::input_edges $plan $data]
    set wrong {}
    dict for {pin k} [dict get $roles tp] {
        lassign [ivdo::stimulus::window evaluation $k] start end
        set edge {}
        foreach pair [dict get $edges $pin] {
            lassign $pair time level
            if {$level == 1 && $time > [ivdo::stimulus::cycle_start $k]
                    && $time < [ivdo::stimulus::cycle_start [expr {$k + 1}]]} {
                set edge $time
            }
        }
        if {$edge eq "" || !($start < $edge && $edge < $end && $end == [ivdo::stimulus::clock_fall $k])} {
            lappend wrong "tp $pin"
        }
    }
    dict for {state k} [dict get $roles tpre] {
        lassign [ivdo::stimulus::window precharge $k] start end
        if {!($start == [ivdo::stimulus::clock_fall $k] && $end == [ivdo::stimulus::clock_rise [expr {$k + 1}]])} {
            lappend wrong "tpre $state"
        }
    }
    set wrong
} -result {}

test bench-window-plan-unclocked {without a clock the rise and fall windows hold their edges and meet} -body {
    set ramp $ivdo::stimulus::ramp
    lassign [ivdo::stimulus::window high 3] start middle
    lassign [ivdo::stimulus::window low 3] from end
    set rise [expr {[ivdo::stimulus::clock_rise 3] + $ivdo::stimulus::after_clock}]
    set fall [expr {[ivdo::stimulus::clock_fall 3] - $ivdo::stimulus::before_fall}]
    set next [expr {[ivdo::stimulus::clock_rise 4] + $ivdo::stimulus::after_clock - $ramp / 2.0}]
    list [expr {$start < $rise - $ramp / 2.0}] [expr {$middle == $from}] \
        [expr {$middle < $fall && $fall < $end && $end < $next}]
} -result {1 1 1}

test bench-window-unknown {an unknown window is an error} -body {
    ivdo::stimulus::window later 3
} -returnCodes error -match glob -result {*unknown window 'later'*}

# ==========================================================================
#  stimulus
# ==========================================================================

test bench-pwl-apart {edges one ramp apart are accepted} -body {
    llength [ivdo::stimulus::pwl {{1e-9 1} {1.0834e-9 0}}]
} -result 10

test bench-pwl-overlap {edges just under one ramp apart are refused} -body {
    ivdo::stimulus::pwl {{1e-9 1} {1.0833e-9 0}}
} -returnCodes error -match glob -result {*overlaps the one before*}

test bench-pwl-garbled {an edge that is no time is refused} -body {
    ivdo::stimulus::pwl {{1e-9x 1}}
} -returnCodes error -match glob -result {*is not {time 0|1}*}

test bench-pwl-level {an edge to the level it leaves is refused} -body {
    ivdo::stimulus::pwl {{1e-9 1} {2e-9 1}}
} -returnCodes error -match glob -result {*leaves the level unchanged*}

test bench-edges-pin {a cycle that moves an unknown pin is refused} -body {
    ivdo::stimulus::input_edges {{eval A9}} {A0 A1}
} -returnCodes error -match glob -result {*moves 'A9', which is no input*}

test bench-edges-kind {an unknown cycle kind is refused} -body {
    ivdo::stimulus::input_edges {{hover A0}} {A0 A1}
} -returnCodes error -match glob -result {*unknown cycle kind 'hover'*}

test bench-plan-clocked {the clocked plan times every input and both starting states} -body {
    set data {A0 A1 A2 A3 A4 A5 A6 A7}
    lassign [ivdo::stimulus::timing_plan $data 1] plan roles
    set edges [ivdo::stimulus::input_edges $plan $data]
    foreach pin $data {
        ivdo::stimulus::pwl [dict get $edges $pin]
    }
    list [llength $plan] [dict size [dict get $roles tp]] [dict size [dict get $roles tclk]] \
        [lsort [dict keys [dict get $roles prehigh]]]
} -result {39 8 8 {{all from_high} {all from_low} {one from_high} {one from_low}}}

test bench-plan-static {the static plan holds eight states, each for its own hold} -body {
    lassign [ivdo::stimulus::static_plan {A0 A1 A2} 1] clock edges stops
    ivdo::stimulus::pwl $clock
    dict for {pin list} $edges {
        ivdo::stimulus::pwl $list
    }
    set times [lmap stop $stops {expr {round([lindex $stop 1] / $ivdo::stimulus::static_hold)}}]
    list [llength $stops] $times
} -result {8 {1 2 3 4 5 6 7 8}}

# ==========================================================================
#  dfd figures: DYN's level, the long evaluation and the kick on X
# ==========================================================================

# measured values of a dfd form: those of measured plus the dfd runs
proc dfd_measured {args} {
    set kick [dict create peak 0.36 kg_before 0.9 kg_low 0.882 above 1.5e-10 vref 1.0]
    set extra [dict create long_x 1.79]
    set rest {}
    foreach {path value} $args {
        switch -- [lindex $path 0] {
            kick    { dict set kick [lindex $path 1] $value }
            long_x  { dict set extra long_x $value }
            default { lappend rest $path $value }
        }
    }
    set measured [measured {*}$rest]
    if {![dict exists $measured timing dyn_low]} {
        dict set measured timing dyn_low {A0 0.60 A1 0.60}
    }
    return [dict merge $measured $extra [dict create kick $kick]]
}

test bench-dyn-low-first {dyn_low_mv takes the higher DYN, first input} -body {
    figure [dfd_measured {dyn_low} {A0 0.65 A1 0.60}] dyn_low_mv
} -result 650

test bench-dyn-low-second {dyn_low_mv takes the higher DYN, second input} -body {
    figure [dfd_measured {dyn_low} {A0 0.60 A1 0.65}] dyn_low_mv
} -result 650

test bench-x-high-long {x_high_long_pct is the least X over the long evaluation} -body {
    figure [dfd_measured long_x 1.62] x_high_long_pct
} -result 90

# The long run's coarse step starts its minimum past the begin point, so
# the begin point's own X is taken beside it (design review, section 14,
# D4): X of 1.4368 V at begin (89.8 % of 1.6 V) under a minimum of
# 1.5097 V must read under 90 %
test bench-long-least-begin {X at the begin point below the minimum counts} -body {
    format %.4f [ivdo::figures::long_least 1.4368 1.5097]
} -result 1.4368

test bench-long-least-minimum {the minimum below X at the begin point counts} -body {
    format %.4f [ivdo::figures::long_least 1.5097 1.4368]
} -result 1.4368

test bench-long-least-garbled {a begin value that is no number is an error} -body {
    ivdo::figures::long_least nan 1.5
} -returnCodes error -result {figures: X at the long hold's begin is 'nan', not a finite number}

test bench-x-kick {x_kick_ns, its peak and KG's least level in their units} -body {
    set figures [ivdo::study::assemble [dfd_measured] 1.8 1]
    lmap name {x_kick_ns x_kick_peak_pct kg_restore_pct kg_kick_pct} {format %.6g [dict get $figures $name]}
} -result {0.15 20 90 98}

test bench-x-kick-garbled {a kick time that is no number is an error} -body {
    ivdo::study::assemble [dfd_measured {kick above} nan] 1.8 1
} -returnCodes error -match glob -result {*time above 10 % is 'nan'*}

test bench-kg-low-before {KG below ground before the kick reads as not restored, with no kick share} -body {
    set figures [ivdo::study::assemble [dfd_measured {kick kg_before} -0.06] 1.8 1]
    list [format %.6g [dict get $figures kg_restore_pct]] [dict exists $figures kg_kick_pct]
} -result {-6 0}

test bench-kg-vref-zero {a VREF of 0 V is an error} -body {
    ivdo::study::assemble [dfd_measured {kick vref} 0] 1.8 1
} -returnCodes error -match glob -result {*VREF is 0 V, not positive*}

test bench-fd-no-dfd-figures {a subject without the dfd runs prints no dfd figure} -body {
    set figures [ivdo::study::assemble [measured] 1.8 1]
    lmap name {dyn_low_mv x_high_long_pct x_kick_ns} {dict exists $figures $name}
} -result {0 0 0}

test bench-kick-charge-inside {a kick charge 0.99 % off the stated one is read} -body {
    ivdo::study::kick_charge 5.3466e-15 5.4e-15
} -result 5.3466e-15

test bench-kick-charge-past {a kick charge 1.01 % off the stated one is an error} -body {
    ivdo::study::kick_charge 5.3454e-15 5.4e-15
} -returnCodes error -match glob -result {*kick put 5.345e-15 C on X, not the stated 5.4e-15 C*}

test bench-kick-charge-garbled {a kick charge that is no number is an error} -body {
    ivdo::study::kick_charge {} 5.4e-15
} -returnCodes error -match glob -result {*kick charge is ''*}

test bench-kick-below {X lifted to 10 % of VDD spends no time above it} -body {
    ivdo::study::kick_above 0.18 {} {} 0.0 3.96e-9 1.8
} -result 0.0

test bench-kick-returns {X lifted just past 10 % and back: rise to fall} -body {
    format %.3g [ivdo::study::kick_above 0.181 2.3e-9 2.45e-9 0.179 3.96e-9 1.8]
} -result 1.5e-10

test bench-kick-still-high {X just above 10 % at the window's end: rise to the window's end} -body {
    format %.4g [ivdo::study::kick_above 0.5 2.3e-9 {} 0.181 3.96e-9 1.8]
} -result 1.66e-09

test bench-kick-no-rise {X lifted past 10 % with no rise read is an error} -body {
    ivdo::study::kick_above 0.5 {} {} 0.0 3.96e-9 1.8
} -returnCodes error -match glob -result {*X's rise is ''*}

test bench-kick-no-fall {X back under 10 % with no fall read is an error} -body {
    ivdo::study::kick_above 0.5 2.3e-9 {} 0.179 3.96e-9 1.8
} -returnCodes error -match glob -result {*X's fall is ''*}

test bench-kick-fall-first {a fall before the rise is an error} -body {
    ivdo::study::kick_above 0.5 2.3e-9 2.2e-9 0.0 3.96e-9 1.8
} -returnCodes error -match glob -result {*falls through 10 % of VDD at 2.2e-9 s, before it rises*}

test bench-kick-garbled {a peak that is no number is an error} -body {
    ivdo::study::kick_above nan {} {} 0.0 3.96e-9 1.8
} -returnCodes error -match glob -result {*X's peak is 'nan'*}

test bench-runs {fd runs four parts, a dfd form six} -body {
    list [ivdo::study::runs [ivdo::study::subject $cell]] \
        [ivdo::study::runs [ivdo::study::subject ivdo__dfd_or8_1]] \
        [ivdo::study::runs [ivdo::study::subject ivdo__dfd_or8_ref]]
} -result {{t s h u} {t s h u l k} {t s h u l k}}

test bench-probe-missing {a subject without a DYN node to probe is an error} -body {
    ivdo::study::probe [ivdo::study::subject $cell] dyn
} -returnCodes error -match glob -result {*ivdo__fd_or8_1 has no dyn node to probe*}

# ==========================================================================
#  dfd subject: its two tables and its probed nets
# ==========================================================================

# the subject of ivdo__dfd_or8_1 with a description of it in char/cells.tcl
# as well, restored afterwards
proc described {description} {
    set saved $ivdo::char::cells::table
    dict set ivdo::char::cells::table ivdo__dfd_or8_1 [dict merge {
        output     X
        function   "CLK&(A0|A1|A2|A3|A4|A5|A6|A7)"
        clock      CLK
        data       {A0 A1 A2 A3 A4 A5 A6 A7}
        precharge  "!CLK"
        bias       {VPWR vdd  VPB vdd  VGND 0  VNB 0}
        start      {dyn vdd}
        leakage    {{CLK} {}}
    } $description]
    set failed [catch {ivdo::study::subject ivdo__dfd_or8_1} result]
    set ivdo::char::cells::table $saved
    if {$failed} {
        error $result
    }
    return $result
}

proc dfd_parts {subject} {
    list [dict get $subject bias VREF] [dict get $subject probes] [dict get $subject extras] \
        [dict get $subject data]
}

test bench-subject-form {the form alone gives VREF 1.1 V, the probes and the dfd runs} -body {
    dfd_parts [ivdo::study::subject ivdo__dfd_or8_1]
} -result {1.1 {dyn DYN kg KG} {long kick} {A0 A1 A2 A3 A4 A5 A6 A7}}

test bench-subject-described {a description without VREF in its bias takes VREF and probes from the form} -body {
    dfd_parts [described {}]
} -result {1.1 {dyn DYN kg KG} {long kick} {A0 A1 A2 A3 A4 A5 A6 A7}}

test bench-subject-described-vref {a description with VREF at 1.1 V in its bias agrees} -body {
    dfd_parts [described {bias {VPWR vdd VPB vdd VGND 0 VNB 0 VREF 1.10}}]
} -result {1.10 {dyn DYN kg KG} {long kick} {A0 A1 A2 A3 A4 A5 A6 A7}}

test bench-subject-vref-differs {a description with VREF 1 mV off the form's is an error} -body {
    described {bias {VPWR vdd VPB vdd VGND 0 VNB 0 VREF 1.099}}
} -returnCodes error -match glob -result {*bias '1.099' on VREF in char/cells.tcl and '1.1' in the bench's forms*}

test bench-subject-vref-tracking {a description with VREF following vdd differs from a fixed 1.1 V} -body {
    described {bias {VPWR vdd VPB vdd VGND 0 VNB 0 VREF 0.55*vdd}}
} -returnCodes error -match glob -result {*bias '0.55*vdd' on VREF*}

test bench-subject-data-differs {a description with other data pins is an error} -body {
    described {data {A0 A1 A2 A3 A4 A5 A6}}
} -returnCodes error -match glob -result {*has data 'A0 A1 A2 A3 A4 A5 A6' in char/cells.tcl*}

test bench-subject-vref-garbled {a description whose VREF is no expression of vdd is an error} -body {
    described {bias {VPWR vdd VPB vdd VGND 0 VNB 0 VREF 1.1x}}
} -returnCodes error -match glob -result {*'1.1x', is no expression of vdd*}

test bench-probe-nets-schematic {the library schematic names every probed net} -body {
    ivdo::study::probed_nets [ivdo::study::subject ivdo__dfd_or8_1] \
        [list [file join $root cells ivdo__dfd_or8_1.spice]]
} -result {}

test bench-probe-nets-extracted {an extracted cell's labelled nets in lower case, on continued lines, are found} -body {
    ivdo::study::probed_nets [ivdo::study::subject ivdo__dfd_or8_1] \
        [list [file join $cases dfd_extracted_labels.spice]]
} -result {}

test bench-probe-nets-unlabelled {a probed net the extraction left unnamed stops the bench} -body {
    ivdo::study::probed_nets [ivdo::study::subject ivdo__dfd_or8_1] \
        [list [file join $cases dfd_unlabelled_kg.spice]]
} -returnCodes error -match glob -result {*ivdo__dfd_or8_1 has no net KG in its netlist to probe (kg)*}

test bench-probe-nets-missing {a missing netlist stops the probe check} -body {
    ivdo::study::probed_nets [ivdo::study::subject ivdo__dfd_or8_1] \
        [list [file join $build nowhere.spice]]
} -returnCodes error -match glob -result {*netlist *nowhere.spice not found*}

test bench-select-unknown-run {selecting a run the subject lacks is an error} -body {
    ivdo::study::select {} [ivdo::study::subject $cell] k 1.8 0
} -returnCodes error -match glob -result {*ivdo__fd_or8_1 has no run k*}

test bench-long-delay-garbled {the long run refuses a first-input delay that is no number} -body {
    ivdo::study::long {} [ivdo::study::subject ivdo__dfd_or8_1] 1.8 2.5e-9 1e-3 nan
} -returnCodes error -match glob -result {*delay of the first input is 'nan'*}

test bench-long-plan {the long run: the first input rises after the clock and stays high} -body {
    lassign [ivdo::stimulus::long_plan {A0 A1}] clock edges input end
    list [llength [dict get $edges A0]] [dict get $edges A1] \
        [expr {$input > [lindex $clock 0 0]}] [format %.6g [expr {$end - $input}]]
} -result {1 {} 1 0.001}

test bench-kick-plan {A0 evaluates in cycle 0 and the kick lies inside cycle 1's evaluation} -body {
    lassign [ivdo::stimulus::kick_plan {A0 A1}] clock edges pulse begin end window
    ivdo::stimulus::pwl $pulse
    ivdo::stimulus::pwl [dict get $edges A0]
    set ramp $ivdo::stimulus::ramp
    list [llength $clock] [llength [dict get $edges A0]] [dict get $edges A1] \
        [expr {[lindex [dict get $edges A0] 1 0] < [ivdo::stimulus::clock_fall 0]}] \
        [expr {$begin - $ramp / 2.0 > [ivdo::stimulus::clock_rise 1] + $ramp / 2.0}] \
        [expr {$end + $ramp / 2.0 < $window}] \
        [expr {abs($window - ([ivdo::stimulus::clock_fall 1] - $ramp / 2.0)) < 1e-15}] \
        [format %.3g [expr {$end - $begin}]]
} -result {4 2 {} 1 1 1 1 1e-10}

test bench-from-garbled {-from takes extracted or schematic only} -body {
    bench_command {} $cell -corner $typical -from layout
} -match glob -result {1 {*-from takes extracted or schematic, not 'layout'*}}

test bench-vref-no-pin {-vref on a subject without a VREF pin stops the bench} -body {
    bench_command {} $cell -corner $typical -vref 1.0 -dir [file join $build novref]
} -match glob -result {1 {*ivdo__fd_or8_1 has no VREF pin*}}

test bench-option-no-value {an option without its value stops the bench} -body {
    bench_command {} $cell -corner
} -match glob -result {1 {*option '-corner' has no value*}}

test bench-vref-garbled {a VREF rule that is no expression of vdd stops the bench} -body {
    bench_command {} ivdo__dfd_or8_1 -corner $typical -from schematic -vref vdd*x \
        -dir [file join $build vref_garbled]
} -match glob -result {1 {*bias of pin VREF of ivdo__dfd_or8_1, 'vdd*x', is no expression of vdd*}}

# ==========================================================================
#  session and command line
# ==========================================================================

test bench-value-garbled {a value of two points is refused} -body {
    ivdo::session::value "tp_a0 = 1.2.3e-10 targ= 1" tp_a0
} -returnCodes error -match glob -result {*not a finite number*}

test bench-value-nan {a value of nan is refused} -body {
    ivdo::session::value "tp_a0 = nan" tp_a0
} -returnCodes error -match glob -result {*not a finite number*}

test bench-value-missing {a value not printed is an error} -body {
    ivdo::session::value "other = 1.0" tp_a0
} -returnCodes error -match glob -result {*no value of tp_a0*}

# a session on a divider, which needs no models
proc divider {name} {
    ivdo::session::start [file join $::build $name] \
        "divider\nV1 a 0 pwl(0 0 1n 1)\nR1 a b 1k\nR2 b 0 1k\n.end\n"
}

test bench-session-measure {a measure of the divider reads half its input} -body {
    set session [divider measure]
    ivdo::session::command $session "tran 10p 2n"
    set value [ivdo::session::measure $session "meas tran half find v(b) at=1.5n"]
    ivdo::session::stop $session
    format %.3f $value
} -result 0.500

test bench-session-failed-measure {a measure that finds nothing is an error} -body {
    set session [divider failed]
    ivdo::session::command $session "tran 10p 2n"
    set failed [catch {ivdo::session::measure $session \
        "meas tran never when v(b)=3 rise=1"} message]
    ivdo::session::stop $session
    list $failed [string match {*'meas tran never*' failed*} $message]
} -result {1 1}

test bench-session-ended {ngspice ending during a command is an error} -body {
    set session [divider ended]
    set failed [catch {ivdo::session::command $session "quit"} message]
    catch {ivdo::session::stop $session}
    list $failed [string match {*ended during 'quit'*} $message]
} -result {1 1}

test bench-unknown-subject {an unknown subject stops the bench} -body {
    bench_command {} nosuch -corner $typical
} -match glob -result {1 {*no subject 'nosuch'*}}

test bench-unknown-option {an unknown option stops the bench} -body {
    bench_command {} $cell -corner $typical -speed 2
} -match glob -result {1 {*unknown option '-speed'*}}

test bench-netlist-missing {a missing netlist stops the bench} -body {
    bench_command {} $cell -corner $typical -dir [file join $build missing] \
        -netlist [file join $build nowhere.spice]
} -match glob -result {1 {*netlist *nowhere.spice not found*}}

test bench-netlist-no-cell {a netlist without the cell stops the bench} -body {
    bench_command {} $cell -corner $typical -dir [file join $build nocell] \
        -netlist [extracted $driver]
} -match glob -result {1 {*no netlist holds ivdo__fd_or8_1*}}

test bench-kit-wrong {a PDK naming another kit stops the bench} -body {
    bench_command {PDK nokit} $cell -corner $typical -dir [file join $build nokit]
} -match glob -result {1 {*PDK names kit 'nokit'*}}

test bench-signoff-partial {a signoff run lacking its header stops the bench} -body {
    bench_command [list SIGNOFF_NETLIST [extracted $cell] SIGNOFF_VDD 1.8 \
        SIGNOFF_DIR [file join $build partial] SIGNOFF_CORNER $typical] $cell
} -match glob -result {1 {*SIGNOFF_HEADER is not*}}

proc header {name vdd} {
    set path [file join $::build $name.spice]
    set handle [open $path w]
    puts $handle "* header\n.temp 25\n.param vdd=$vdd"
    close $handle
    return $path
}

test bench-supply-agrees {a header, a supply and a corner that agree pass} -body {
    ivdo::study::supply_agrees [header agree 1.6] ss_100C_1v60 1.6
} -result {}

test bench-supply-header {a header whose vdd differs from the run's stops the bench} -body {
    ivdo::study::supply_agrees [header differs 1.6] ss_100C_1v60 1.8
} -returnCodes error -match glob -result {*header sets vdd = 1.6 V, the run 1.8 V*}

test bench-supply-corner {a supply that is not the corner's stops the bench} -body {
    ivdo::study::supply_agrees [header corner 1.8] ss_100C_1v60 1.8
} -returnCodes error -match glob -result {*corner ss_100C_1v60 has VDD 1.6* V, the run 1.8 V*}

test bench-supply-none {a header with no vdd stops the bench} -body {
    set path [file join $build novdd.spice]
    set handle [open $path w]
    puts $handle "* header\n.temp 25"
    close $handle
    ivdo::study::supply_agrees $path tt_025C_1v80 1.8
} -returnCodes error -match glob -result {*sets no vdd*}

test bench-netlist-twice {a cell defined in two netlists stops the bench} -body {
    bench_command {} $cell -corner $typical -dir [file join $build twice] \
        -netlist [extracted $cell] -netlist [file join $root cells $cell.spice] \
        -netlist [extracted $driver]
} -match glob -result {1 {*ivdo__fd_or8_1 is defined in *extracted* and again in *cells*}}

test bench-subckt-continued {a .subckt line continued on + lines gives every port} -body {
    set path [file join $build continued.spice]
    set handle [open $path w]
    puts $handle ".subckt twoline A0 A1\n+ CLK VGND\n+ X\nR1 A0 X 1k\n.ends twoline"
    close $handle
    dict get [ivdo::study::subcircuits [list $path]] twoline
} -result {A0 A1 CLK VGND X}

# A cell whose X never rises: every delay is its window's bound and the
# UNA difference stays negative up to VDD, each a measured result that
# fails its row, so the bench ends with exit 0. This is a whole session
# of the bench, on two clock buffers and the stand-in's two resistors.
test bench-stuck-cell {a cell whose X never rises prints bounded delays and the top of the UNA bracket} -body {
    set folder [file join $build stuck]
    set figures [bench_figures $cell -corner $typical -dir $folder \
        -netlist [file join $cases char_stuck_cell.spice] -netlist [extracted $driver]]
    set bounds [regexp -all -line {^(tp|tclk|tpre) \{[^\}]+\} \S+ bound$} [slurp [file join $folder values.txt]]]
    list [expr {[dict get $figures tp_ps] > 1500 && [dict get $figures tp_ps] < 2000}] \
        [expr {[dict get $figures tclk_ps] > 1500}] \
        $bounds [dict exists $figures una_mv] [expr {[dict get $figures una_top_mv] < 0}]
} -result {1 1 18 0 1}

# ==========================================================================
#  cross-checks, each at one point
# ==========================================================================

# one bench run at tt with the 10 mV UNA sweep, shared by the checks below
proc typical_run {} {
    if {![info exists ::typical_figures]} {
        set ::typical_figures [bench_figures $::cell -corner $::typical \
            -dir [file join $::build typical] -sweep 0.01]
    }
    return $::typical_figures
}

proc typical_values {} {
    set values [dict create]
    foreach line [split [slurp [file join $::build typical values.txt]] \n] {
        if {[regexp {^static \{([^\}]+)\} (\S+)$} $line - state value]} {
            dict set values $state $value
        }
    }
    return $values
}

test bench-xcheck-tp {tp_ps is within 5 % of the Liberty table at 50 ps and 5 fF} -body {
    set tp [dict get [typical_run] tp_ps]
    set library [ivdo::liberty::read [built [file join $root build lib ivdo__$typical.lib]]]
    set slowest 0.0
    foreach arc [ivdo::liberty::timings [ivdo::liberty::pin [ivdo::liberty::cell $library $cell] X]] {
        if {![string match A* [dict get $arc related_pin]]} continue
        set table [dict get $arc tables cell_rise values]
        set slowest [expr {max($slowest, [ivdo::char::grid::interpolate $table 0.05 0.005])}]
    }
    within $tp [expr {1000.0 * $slowest}] 0.05
} -result within

test bench-xcheck-cclk {cclk_ff is within 25 % of the gate area on CLK} -body {
    set hand [ivdo::hand::gate_capacitance [file join $root cells $cell.spice] CLK]
    within [dict get [typical_run] cclk_ff] [expr {1e15 * $hand}] 0.25
} -result within

test bench-xcheck-eclk {eclk_fj is within 30 % of cclk_ff times VDD squared} -body {
    set figures [typical_run]
    set vdd [ivdo::corners::field $typical vdd]
    within [dict get $figures eclk_fj] [expr {[dict get $figures cclk_ff] * $vdd * $vdd}] 0.30
} -result within

# Each cycle's energy holds its own leakage, so the weighting needs no
# leakage term: half the cycles idle, half switch.
test bench-xcheck-power {power_uw is within 10 % of the weighted cycle energies} -body {
    set figures [typical_run]
    set weighted [expr {([dict get $figures eclk_fj] + [dict get $figures ecycle_fj]) / 2.0 \
        / ($ivdo::stimulus::period * 1e9)}]
    within [dict get $figures power_uw] $weighted 0.10
} -result within

test bench-xcheck-una {una_mv is within 10 mV of a 10 mV sweep} -body {
    set figures [typical_run]
    set gap [expr {abs([dict get $figures una_mv] - [dict get $figures una_sweep_mv])}]
    expr {$gap <= 10.0 ? "within" : "off by [format %.1f $gap] mV"}
} -result within

# static power of three states by operating points at the bench's gmin
test bench-xcheck-leak {static power is within 5 % of operating points} -body {
    set figures [typical_run]
    set values [typical_values]
    set vdd [ivdo::corners::field $typical vdd]
    set lines [list "leakage operating points" {*}[ivdo::corners::deck_lines $typical] \
        ".option gmin=1e-15 abstol=1e-15" ".include \"[extracted $cell]\"" \
        "VPWR vpwr 0 $vdd" "VCLK clk 0 0" "VA0 a0 0 0" \
        "XDUT a0 0 0 0 0 0 0 0 clk 0 0 vpwr vpwr x $cell" ".control"]
    foreach {state clock input} [list pre 0 0 eval $vdd 0 evaluated $vdd $vdd] {
        lappend lines "alter @vclk\[dc\] = $clock" "alter @va0\[dc\] = $input" "op" \
            "let p_$state = -$vdd*i(vpwr)" "print p_$state" "destroy all"
    }
    lappend lines ".endc" ".end" ""
    set ops [ivdo::ngspice::run [file join $build leak_op] op [join $lines \n] {p_pre p_eval p_evaluated}]
    list [within [expr {1e-9 * [dict get $figures leak_pre_nw]}] [dict get $ops p_pre] 0.05] \
        [within [expr {1e-9 * [dict get $figures leak_eval_nw]}] [dict get $ops p_eval] 0.05] \
        [within [dict get $values {evaluated one}] [dict get $ops p_evaluated] 0.05]
} -result {within within within}

# Two static paths of 1 uA each, added inside the cell at the corner where
# the bound is stated: one from VPWR and one from A0, which only draws
# while A0 is high.
test bench-leak-path {1 uA static paths at ff_100C_1v95 fail the static bound} -body {
    set vdd [ivdo::corners::field ff_100C_1v95 vdd]
    set text [slurp [extracted $cell]]
    set ohms [format %.6g [expr {$vdd / 1e-6}]]
    set path "RPATH VPWR VGND $ohms\nRINPUT A0 VGND $ohms\n.ends"
    set leaky [file join $build leaky.spice]
    set handle [open $leaky w]
    puts -nonewline $handle [regsub {\n\.ends} $text "\n$path"]
    close $handle
    set figures [bench_figures $cell -corner ff_100C_1v95 -dir [file join $build leaky] \
        -netlist $leaky -netlist [extracted $driver]]
    set bound [spec_limit fd_or8_leak_eval_nw max]
    list [within [dict get $figures leak_eval_nw] [expr {1e9 * $vdd * 1e-6}] 0.05] \
        [within [dict get $figures leak_evaluated_nw] [expr {2e9 * $vdd * 1e-6}] 0.05] \
        [expr {[dict get $figures leak_eval_nw] > $bound}]
} -result {within within 1}

cleanupTests
