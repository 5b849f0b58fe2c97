# ==========================================================================
#  xcheck.test -- dfd_or8 study figures against second methods at tt
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set build [file join $root build test xcheck]
source [file join $root bench study.tcl]
source [file join $root tests hand.tcl]

set dfd     ivdo__dfd_or8_1
set typical tt_025C_1v80
set driver  sky130_fd_sc_hd__clkbuf_4
set vdd     [ivdo::corners::field $typical vdd]
file mkdir $build

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# a built netlist that a test needs; missing, the test fails
proc extracted {name} {
    set path [file join $::root build extracted $name.spice]
    if {![file readable $path]} {
        error "$path not found; run make extract first"
    }
    return $path
}

# each check's two values go to pairs.txt in the build folder
set pairs [open [file join $build pairs.txt] w]
fconfigure $pairs -buffering line

proc record {name bench hand tolerance} {
    puts $::pairs [format "%-24s bench %-12.6g second %-12.6g tolerance %s" $name $bench $hand $tolerance]
}

proc within {measured reference share} {
    set error [expr {abs($measured - $reference) / abs($reference)}]
    expr {$error <= $share ? "within" : "off by [format %.1f [expr {100 * $error}]] %"}
}

# ==========================================================================
#  the bench run and the session of second methods
# ==========================================================================

# One bench run of the drawn cell at tt, shared by every check below: its
# figures, and its per-input values as a dict of the values.txt lines
proc dfd_run {} {
    if {![info exists ::dfd_figures]} {
        set folder [file join $::build bench]
        if {[catch {exec [info nameofexecutable] [file join $::root bench study.tcl] $::dfd \
                -corner $::typical -dir $folder 2>@1} output]} {
            error "bench run failed: $output"
        }
        set figures [dict create]
        foreach line [split $output \n] {
            if {![regexp {^(\w+) = (\S+)$} $line - name value]} {
                error "bench printed an unparsed line: '$line'"
            }
            dict set figures $name $value
        }
        set values [dict create]
        foreach line [split [slurp [file join $folder values.txt]] \n] {
            if {[regexp {^(kick|stuck) (\w+) (\S+)$} $line - group key value]} {
                dict set values $group $key $value
            }
        }
        set ::dfd_figures [list $figures $values]
    }
    return $::dfd_figures
}

proc figure {name} {
    return [dict get [lindex [dfd_run] 0] $name]
}

proc kick_value {key} {
    return [dict get [lindex [dfd_run] 1] kick $key]
}

proc stuck_value {key} {
    set values [lindex [dfd_run] 1]
    if {![dict exists $values stuck $key]} {
        error "the bench's values.txt has no line 'stuck $key'"
    }
    return [dict get $values stuck $key]
}

# The bench's own deck of the drawn cell with only the kick run's waves
# (cycle 0 evaluates A0, cycle 1 holds the kick), and beside it
#   RLOSS  a path from X to ground, 1e15 ohm until a case sets it
#   MN's copy on its own drain and gate sources, for MN's DC curve
#   A0's leg over M2's copy fed from IFOOT, for M2's DC curve
# with the sizes of the schematic. One ngspice session runs them all.
proc second_deck {} {
    set subject [ivdo::study::subject $::dfd]
    set data [dict get $subject data]
    lassign [ivdo::stimulus::kick_plan $data] clock edges pulse
    set waves [dict create]
    foreach run [ivdo::study::runs $subject] {
        foreach pin [concat CLK $data] {
            dict set waves $run $pin {}
        }
    }
    dict set waves k $edges
    dict set waves k CLK $clock
    dict set waves kick $pulse
    set files [list [extracted $::dfd] [extracted $::driver]]
    set deck [ivdo::study::deck $subject [ivdo::corners::deck_lines $::typical] $files $::vdd $waves]

    set schematic [slurp [file join $::root cells $::dfd.spice]]
    foreach device {MN MLEG0 M2} {
        if {![regexp -line "^X$device\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+(\\S+\\s+w=\\S+\\s+l=\\S+)\\s*$" \
                $schematic - size($device)]} {
            error "no line of $device in the schematic"
        }
    }
    set lines [list "RLOSS x 0 1e15" \
        "VMND mnd 0 0" "VMNG mng 0 0" "XMNCOPY mnd mng 0 0 $size(MN)" \
        "IFOOT 0 dync dc 0" "XLEGCOPY dync vpwr footc 0 $size(MLEG0)" \
        "XM2COPY footc footc 0 0 $size(M2)"]
    return [string map [list "\n.end\n" "\n[join $lines \n]\n.end\n"] $deck]
}

proc second {} {
    if {![info exists ::second_session]} {
        set ::second_session [ivdo::session::start [file join $::build second] [second_deck]]
    }
    return $::second_session
}

proc command {text} {
    return [ivdo::session::command [second] $text]
}

proc printed {name} {
    return [ivdo::session::value [command "print $name"] $name]
}

proc measured {name text} {
    return [ivdo::session::measure [second] "meas tran $name $text"]
}

# the kick run of the bench in the session, at a charge of per_volt C/V
proc bench_kick {per_volt} {
    set subject [ivdo::study::subject $::dfd]
    lassign [ivdo::stimulus::kick_plan [dict get $subject data]] - - - begin end window
    set saved $ivdo::study::kick_charge
    set ivdo::study::kick_charge $per_volt
    set failed [catch {ivdo::study::kick [second] $subject \
        [list [extracted $::dfd] [extracted $::driver]] $::vdd $begin $end $window} result]
    set ivdo::study::kick_charge $saved
    if {$failed} {
        error $result
    }
    return $result
}

# The kick run's waves without the kick, once: DYN's slope over the 100 ps
# before the bench reads dyn_low_mv in cycle 0, and X where the pulse
# starts. The slope is a secant: at the read point itself A0's fall starts
# and pulls DYN down through the leg's gate. Besides them, for the cases
# of a read on the wrong side of a clock edge, DYN and KG in cycle 1's
# precharge where the clock source starts to rise, and CLKB where the
# bench reads kg_restore_pct.
proc quiet_run {} {
    if {![info exists ::quiet]} {
        set subject [ivdo::study::subject $::dfd]
        lassign [ivdo::stimulus::kick_plan [dict get $subject data]] - - - begin - window
        ivdo::study::select [second] $subject k $::vdd $::vdd 0
        command "tran 1p [ivdo::study::fmt $window] 0 [ivdo::study::fmt $ivdo::study::fine_step]"
        set read [expr {[ivdo::stimulus::clock_fall 0] - $ivdo::stimulus::before_fall \
            - $ivdo::stimulus::ramp / 2.0}]
        set span 100e-12
        set start [expr {$begin - $ivdo::stimulus::ramp / 2.0}]
        set late  [measured dyn_late "find v(xdut.dyn) at=[ivdo::study::fmt $read]"]
        set early [measured dyn_early "find v(xdut.dyn) at=[ivdo::study::fmt [expr {$read - $span}]]"]
        set precharge [ivdo::study::fmt [ivdo::stimulus::precharge_end 1]]
        set kg_read   [ivdo::study::fmt [expr {$begin - $ivdo::stimulus::ramp}]]
        set ::quiet [dict create \
            slope         [expr {($late - $early) / $span}] \
            x_start       [measured x_start "find v(x) at=[ivdo::study::fmt $start]"] \
            dyn_precharge [measured dyn_precharge "find v(xdut.dyn) at=$precharge"] \
            kg_precharge  [measured kg_precharge "find v(xdut.kg) at=$precharge"] \
            clkb_kg_read  [measured clkb_kg_read "find v(xdut.clkb) at=$kg_read"]]
    }
    return $::quiet
}

# MN's DC curve with its gate at KG's level before the kick: a list of
# {volts amps}, the current out of X at X's level
proc mn_curve {} {
    if {![info exists ::mn_curve]} {
        command "alter @vmng\[dc\] = [kick_value kg_before]\ndc vmnd -0.3 0.9 0.005\nlet mn_out = -i(vmnd)"
        set curve {}
        foreach line [split [command "set width=200\nset height=100000\nprint mn_out"] \n] {
            if {[regexp {^\s*\d+\s+(\S+)\s+(\S+)\s*$} $line - volts amps]
                    && [string is double -strict $volts] && [string is double -strict $amps]} {
                lappend curve [list $volts $amps]
            }
        }
        if {[llength $curve] != 241} {
            error "MN's DC curve has [llength $curve] points, not 241"
        }
        set ::mn_curve $curve
    }
    return $::mn_curve
}

# MN's current at X's level, on the curve's even 5 mV steps
proc mn_current {curve volts} {
    set first [lindex $curve 0 0]
    set index [expr {int(floor(($volts - $first) / 0.005))}]
    if {$index < 0 || $index >= [llength $curve] - 1} {
        error "X at $volts V is outside MN's DC curve"
    }
    lassign [lindex $curve $index] qx qy
    lassign [lindex $curve [expr {$index + 1}]] px py
    return [expr {$qy + ($py - $qy) * ($volts - $qx) / ($px - $qx)}]
}

# a piecewise-linear {x y} list read at x
proc ivdo::hand::interpolate {curve x} {
    set previous {}
    foreach point $curve {
        lassign $point px py
        if {$previous ne "" && $x <= $px} {
            lassign $previous qx qy
            return [expr {$qy + ($py - $qy) * ($x - $qx) / ($px - $qx)}]
        }
        set previous $point
    }
    error "hand: $x is outside the curve"
}

# ==========================================================================
#  hand model of the kick
# ==========================================================================

# X as one node: its capacitance from the netlist (the cell's X and the
# 5 fF load), the stated current pulse in, MN's DC current out, from X's
# level where the pulse starts. Returns {peak above}, V and s, with above
# the time X spends over 10 % of VDD.
proc hand_kick {per_volt} {
    set subject [ivdo::study::subject $::dfd]
    lassign [ivdo::stimulus::kick_plan [dict get $subject data]] - - pulse begin end window
    set capacitance [expr {[ivdo::hand::node_capacitance [extracted $::dfd] X] \
        + $ivdo::study::load_farads}]
    set amps [expr {$per_volt * $::vdd / ($end - $begin)}]
    set unit {}
    foreach {time level} [ivdo::stimulus::pwl $pulse] {
        lappend unit [list $time $level]
    }
    lappend unit [list [expr {2 * $window}] 0]
    set curve [mn_curve]
    set level [expr {0.1 * $::vdd}]

    set step 0.5e-12
    set time [expr {$begin - $ivdo::stimulus::ramp / 2.0}]
    set volts [dict get [quiet_run] x_start]
    set peak $volts
    set rise {}
    set fall {}
    while {$time < $window} {
        set in  [expr {$amps * [ivdo::hand::interpolate $unit $time]}]
        set out [mn_current $curve $volts]
        set next [expr {$volts + $step * ($in - $out) / $capacitance}]
        if {$volts <= $level && $next > $level && $rise eq ""} {
            set rise [expr {$time + $step * ($level - $volts) / ($next - $volts)}]
        }
        if {$volts > $level && $next <= $level && $rise ne ""} {
            set fall [expr {$time + $step * ($volts - $level) / ($volts - $next)}]
        }
        set volts $next
        set peak [expr {max($peak, $volts)}]
        set time [expr {$time + $step}]
    }
    if {$rise eq ""} {
        return [list $peak 0.0]
    }
    if {$fall eq ""} {
        set fall $window
    }
    return [list $peak [expr {$fall - $rise}]]
}

# ==========================================================================
#  cross-checks, each at one point
# ==========================================================================

# dyn_low_mv's second method, M2's DC curve (plan, section 7.5), mV: at
# the end of evaluation DYN and FOOT fall together, so the current
# through A0's leg and M2 is (C_DYN + C_FOOT) times DYN's slope, with both
# capacitances from the netlist. The leg over M2's copy at that current
# gives DYN's level.
#
# Limit of the method: M2's DC curve moves only about 32 mV per factor of
# 2 in current, so it does not resolve the discharge current. At tt the
# curve read at twice the current still passes the 30 mV. What the check
# catches is the figure itself off by a factor of 2 or read on the wrong
# side of a clock edge, the cases below.
proc dyn_low_hand {} {
    if {![info exists ::dyn_low_hand]} {
        set slope [dict get [quiet_run] slope]
        if {!($slope < 0)} {
            error "DYN rises at $slope V/s where dyn_low_mv is read"
        }
        set capacitance [ivdo::hand::node_capacitance [extracted $::dfd] {dyn foot}]
        set current [expr {-$capacitance * $slope}]
        command "alter @ifoot\[dc\] = $current\nop\nlet dyn_dc = v(dync)\nalter @ifoot\[dc\] = 0"
        set ::dyn_low_hand [expr {1e3 * [printed dyn_dc]}]
    }
    return $::dyn_low_hand
}

# a reading of dyn_low_mv against the second method, 30 mV
proc dyn_low_check {name reading} {
    set hand [dyn_low_hand]
    record $name $reading $hand "30 mV"
    set gap [expr {abs($reading - $hand)}]
    expr {$gap <= 30.0 ? "within" : "off by [format %.1f $gap] mV"}
}

test xcheck-dyn-low {dyn_low_mv is within 30 mV of M2's DC curve at the discharge current} -body {
    dyn_low_check dyn_low_mv [figure dyn_low_mv]
} -result within

test xcheck-dyn-low-halved {dyn_low_mv halved fails the check against M2's DC curve} -body {
    dyn_low_check dyn_low_halved [expr {[figure dyn_low_mv] / 2.0}]
} -match glob -result {off by *}

test xcheck-dyn-low-doubled {dyn_low_mv doubled fails the check against M2's DC curve} -body {
    dyn_low_check dyn_low_doubled [expr {[figure dyn_low_mv] * 2.0}]
} -match glob -result {off by *}

# DYN read in cycle 1's precharge, at VDD, as a read past the clock's
# fall would give it
test xcheck-dyn-low-precharge {DYN read in precharge fails the check against M2's DC curve} -body {
    dyn_low_check dyn_low_precharge [expr {1e3 * [dict get [quiet_run] dyn_precharge]}]
} -match glob -result {off by *}

# x_kick_ns against the time MN's DC current takes to remove the charge,
# in the one-node model of X. At the stated charge X peaks just past
# 10 %, where the time above it turns on a few millivolts, so both run at
# twice that charge (kick_charge), where X spends about 0.26 ns above it.
# 25 %: the model's capacitance is within 10 % of the small-signal one,
# and MN's gate is held at KG's level before the kick while KG dips 6 %.
test xcheck-kick-ns {x_kick_ns at twice the charge is within 25 % of MN's removal time} -body {
    set per_volt [expr {2 * $ivdo::study::kick_charge}]
    set bench [expr {1e9 * [dict get [bench_kick $per_volt] above]}]
    set hand [expr {1e9 * [lindex [hand_kick $per_volt] 1]}]
    record x_kick_ns $bench $hand "25 %"
    within $bench $hand 0.25
} -result within

# x_kick_peak_pct against the stated charge over X's capacitance, less
# what MN's DC current takes during the pulse (about half at tt). 20 %:
# the capacitance as above, and CLKB's fall couples about -4 % of the
# charge into X as the pulse starts, which the model leaves out.
test xcheck-kick-peak {x_kick_peak_pct is within 20 % of the charge over X's capacitance} -body {
    set hand [ivdo::figures::percent [lindex [hand_kick $ivdo::study::kick_charge] 0] $vdd]
    record x_kick_peak_pct [figure x_kick_peak_pct] $hand "20 %"
    within [figure x_kick_peak_pct] $hand 0.20
} -result within

# x_high_long_pct against X at an operating point with CLK and A0 high,
# where the NOR holds KG low and MN off. The long hold is 1 ms, past every
# settling, so both read X's static level. 0.5 % of VDD.
test xcheck-x-high-long {x_high_long_pct is within 0.5 % of VDD of an operating point} -body {
    set subject [ivdo::study::subject $dfd]
    ivdo::study::select [second] $subject k $vdd $vdd 0
    command "alter @vw_k_clk\[dc\] = 1\nalter @vw_k_a0\[dc\] = 1\nop\nlet x_dc = v(x)"
    command "alter @vw_k_clk\[dc\] = 0\nalter @vw_k_a0\[dc\] = 0"
    set hand [ivdo::figures::percent [printed x_dc] $vdd]
    record x_high_long_pct [figure x_high_long_pct] $hand "0.5 % of VDD"
    set gap [expr {abs([figure x_high_long_pct] - $hand)}]
    expr {$gap <= 0.5 ? "within" : "off by [format %.2f $gap] % of VDD"}
} -result within

# kg_restore_pct's second method, % of VREF: KG at the operating point in
# precharge, where MKGR and the NOR put VREF on it, less the dip that
# CLKB's fall couples onto it by the time the bench reads KG, 0.167 ns
# after the clock source rises, with CLKB about halfway down. The dip is
# CLKB's swing from its precharge level to its level there in the run
# without the kick, times the CLKB-KG capacitance (the extracted
# capacitors and MKGR's gate overlap) over KG's capacitance, both from
# the netlist. Returns {level dip vref}, % and V.
#
# MKGR's channel is left out: in precharge its gate is 0.70 V over KG
# against a threshold of 0.94 V, its body 1.1 V below, so the channel
# holds no charge to give KG. Also left out, at tt: CLK's rise through
# the CLK-KG capacitor (about 21 mV up), X and FOOT dipping with CLKB
# (about 9 mV down), and KG still 13 mV short of VREF in the run as the
# clock source rises. They nearly cancel.
proc kg_restore_hand {} {
    if {![info exists ::kg_hand]} {
        set clkb_read [dict get [quiet_run] clkb_kg_read]
        command "op\nlet kg_dc = v(xdut.kg)\nlet clkb_dc = v(xdut.clkb)\nlet vref_dc = v(vref)"
        set vref [printed vref_dc]
        set level [expr {100.0 * [printed kg_dc] / $vref}]
        set swing [expr {[printed clkb_dc] - $clkb_read}]
        set coupling [ivdo::hand::coupling_capacitance [extracted $::dfd] kg clkb]
        set total [ivdo::hand::node_capacitance [extracted $::dfd] kg]
        set ::kg_hand [list $level [expr {100.0 * $coupling * $swing / $total / $vref}] $vref]
    }
    return $::kg_hand
}

# A reading of kg_restore_pct against the second method: its dip under
# the precharge level within 25 % of the model's. A read just before CLK
# rises shows under a third of the dip, and a dip half or twice the
# model's is 50 % or 100 % off.
proc kg_restore_check {name reading} {
    lassign [kg_restore_hand] level dip
    set measured [expr {$level - $reading}]
    record $name $measured $dip "25 % of the dip"
    within $measured $dip 0.25
}

test xcheck-kg-restore {kg_restore_pct's dip under precharge is within 25 % of CLKB's coupling} -body {
    kg_restore_check kg_restore_dip [figure kg_restore_pct]
} -result within

# KG in cycle 1's precharge, as the clock source starts to rise: a read
# on the wrong side of the clock edge
test xcheck-kg-restore-early {KG read just before CLK rises fails the check} -body {
    set vref [lindex [kg_restore_hand] 2]
    kg_restore_check kg_restore_early [expr {100.0 * [dict get [quiet_run] kg_precharge] / $vref}]
} -match glob -result {off by *}

test xcheck-kg-restore-doubled {kg_restore_pct with its dip doubled fails the check} -body {
    set level [lindex [kg_restore_hand] 0]
    kg_restore_check kg_restore_doubled [expr {$level - 2.0 * ($level - [figure kg_restore_pct])}]
} -match glob -result {off by *}

test xcheck-kg-restore-halved {kg_restore_pct with its dip halved fails the check} -body {
    set level [lindex [kg_restore_hand] 0]
    kg_restore_check kg_restore_halved [expr {$level - 0.5 * ($level - [figure kg_restore_pct])}]
} -match glob -result {off by *}

# X's capacitance as the stuck operating point reads it, by an AC point
# with X at 0 V and DYN at VDD, against X's capacitance at zero bias from
# the netlist. 15 %.
proc stuck_capacitance_check {name reading} {
    set hand [ivdo::hand::node_capacitance [extracted $::dfd] X]
    record $name $reading $hand "15 %"
    within $reading $hand 0.15
}

test xcheck-stuck-capacitance {the stuck run's X capacitance is within 15 % of the netlist's} -body {
    stuck_capacitance_check stuck_capacitance [stuck_value capacitance]
} -result within

test xcheck-stuck-capacitance-halved {the stuck run's X capacitance halved fails the check} -body {
    stuck_capacitance_check stuck_capacitance_halved [expr {[stuck_value capacitance] / 2.0}]
} -match glob -result {off by *}

# ==========================================================================
#  the kick's charge check
# ==========================================================================

test xcheck-kick-charge {the bench's kick reads the stated charge on the drawn cell} -body {
    set charge [kick_value charge]
    record kick_charge $charge [expr {$ivdo::study::kick_charge * $vdd}] "10 %"
    within $charge [expr {$ivdo::study::kick_charge * $vdd}] $ivdo::study::kick_tolerance
} -result within

# a path of 20 kohm from X to ground takes part of the kick, which the
# check does not count: it must fail
test xcheck-kick-lost {a kick that loses part of its charge fails the check} -body {
    command "alter @rloss\[resistance\] = 20e3"
    set failed [catch {bench_kick $ivdo::study::kick_charge} message]
    command "alter @rloss\[resistance\] = 1e15"
    if {[regexp {put (\S+) C on X} $message - lost]} {
        record kick_charge_lost $lost [expr {$ivdo::study::kick_charge * $vdd}] "10 %"
    }
    list $failed $message
} -match glob -result {1 {*kick put * C on X, not the stated 5.4e-15 C within 10 %}}

if {[info exists second_session]} {
    ivdo::session::stop $second_session
}
close $pairs
cleanupTests
