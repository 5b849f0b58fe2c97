# ==========================================================================
#  held.test -- X held until CLK falls: extracted cells against the models
# ==========================================================================
# Each cell runs in ngspice on its extracted netlist and its committed
# Verilog model runs in Icarus (-gspecify), on one sequence of three
# evaluations: no input high, then A3 high for a pulse that falls inside
# the evaluation, then no input high. CLK comes through the extracted
# clkbuf_4 in ngspice and straight from its source in Icarus. Edges are
# those of the study bench (ivdo::stimulus::pwl, 50 ps from 20 % to
# 80 %), X carries 5 fF and each held pin, such as dfd_or8's VREF, is at
# its voltage of char/cells.tcl (a 1 in Icarus above VDD/2). X is read as
# a logic level 20 ps before each clock source fall and in the middle of
# the precharge after the pulse. An ngspice level more than 10 % of VDD
# from both rails is no level, and fails the case.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set build [file join $root build test held]
source [file join $root bench study.tcl]
file mkdir $build

set driver sky130_fd_sc_hd__clkbuf_4

# Sequence of one case, in ns from the start: the evaluation's length
# (the clock source's high and low halves are equal), when A3 rises after
# the clock source rises, and how long it stays high. dfd_or8 at ss takes
# a long evaluation and pulse, since its delay there is 1456 ps
# (datasheet, section 6.5) and a 0.5 ns pulse leaves X at 45 mV.
#   name         cell             corner         half  start  width
set cases {
    fd_tt        ivdo__fd_or8_1   tt_025C_1v80   2.0   0.5    0.5
    fd_ss        ivdo__fd_or8_1   ss_100C_1v60   2.0   0.5    0.5
    dfd_tt       ivdo__dfd_or8_1  tt_025C_1v80   2.0   0.5    0.5
    dfd_ss       ivdo__dfd_or8_1  ss_100C_1v60   10.0  0.5    6.0
}

# a built netlist that a test needs; missing, the test fails
proc extracted {name} {
    set path [file join $::root build extracted $name.spice]
    if {![file readable $path]} {
        error "$path not found; run make extract first"
    }
    return $path
}

# times in ns of the clock source's edges and of the reads; three cycles,
# each a precharge half then an evaluation half
proc timeline {half start width} {
    set rises {}
    set falls {}
    for {set k 0} {$k < 3} {incr k} {
        lappend rises [expr {(2 * $k + 1) * $half}]
        lappend falls [expr {(2 * $k + 2) * $half}]
    }
    set pulse [list [expr {[lindex $rises 1] + $start}] [expr {[lindex $rises 1] + $start + $width}]]
    if {[lindex $pulse 1] > [lindex $falls 1] - 0.5} {
        error [format "held: A3 falls at %.4g ns, less than 0.5 ns before CLK falls at %.4g ns" \
            [lindex $pulse 1] [lindex $falls 1]]
    }
    set reads [list \
        [expr {[lindex $falls 0] - 0.02}] \
        [expr {[lindex $falls 1] - 0.02}] \
        [expr {[lindex $falls 1] + $half / 2.0}] \
        [expr {[lindex $falls 2] - 0.02}]]
    return [dict create rises $rises falls $falls pulse $pulse reads $reads \
        stop [expr {[lindex $falls 2] + $half / 2.0}]]
}

# pwl of a signal at 0 V, then at VOLTS between each pair of EDGES (ns),
# with the study bench's ramps centred on the edges
proc pwl_points {edges volts} {
    set unit {}
    foreach {up down} $edges {
        lappend unit [list [expr {$up * 1e-9}] 1] [list [expr {$down * 1e-9}] 0]
    }
    set points {}
    foreach {time level} [ivdo::stimulus::pwl $unit] {
        lappend points $time [expr {$level * $volts}]
    }
    return "pwl([join $points])"
}

# held pins of CELL and their volts, from char/cells.tcl
proc held_pins {cell} {
    return [ivdo::char::cells::held $cell]
}

# ==========================================================================
#  ngspice
# ==========================================================================

# deck of one case on the extracted cell; measures x0 .. x3 at the reads
proc deck {cell corner times} {
    set vdd   [ivdo::corners::field $corner vdd]
    set files [list [extracted $::driver] [extracted $cell]]
    set known [ivdo::study::subcircuits $files]
    set lines [list "* held X: $cell at $corner" {*}[ivdo::corners::deck_lines $corner] \
        ".option method=gear reltol=1e-4"]
    foreach path $files {
        lappend lines ".include \"$path\""
    }
    lappend lines "VPWR vpwr 0 {vdd}"
    set map [dict create CLK clk A3 a3 X x VPWR vpwr VPB vpwr VGND 0 VNB 0]
    dict for {pin volts} [held_pins $cell] {
        set node [string tolower $pin]
        lappend lines "[ivdo::study::source_name $node] $node 0 $volts"
        dict set map $pin $node
    }
    set clock {}
    foreach up [dict get $times rises] down [dict get $times falls] {
        lappend clock $up $down
    }
    lappend lines "VCLK clkin 0 [pwl_points $clock $vdd]"
    lappend lines "VA3 a3 0 [pwl_points [dict get $times pulse] $vdd]"
    lappend lines [ivdo::study::instance XDRIVE $::driver [dict get $known $::driver] \
        [dict create A clkin VGND 0 VNB 0 VPB vpwr VPWR vpwr X clk]]
    foreach pin {A0 A1 A2 A4 A5 A6 A7} {
        dict set map $pin 0
    }
    lappend lines [ivdo::study::instance XDUT $cell [dict get $known [string tolower $cell]] $map]
    lappend lines "CLOAD x 0 5f" ".tran 10p [dict get $times stop]n"
    set i 0
    foreach read [dict get $times reads] {
        lappend lines ".meas tran x$i find v(x) at=${read}n"
        incr i
    }
    lappend lines ".end" ""
    return [join $lines \n]
}

# logic level of X in volts; between 10 % and 90 % of VDD it is no level
proc level {volts vdd} {
    if {$volts < 0.1 * $vdd} {
        return 0
    }
    if {$volts > 0.9 * $vdd} {
        return 1
    }
    error "held: X at [format %.3f $volts] V is no logic level at VDD $vdd V"
}

# levels of X at the reads of every case, one ngspice run each, at once
proc spice_levels {} {
    if {[info exists ::spice_done]} {
        return $::spice_done
    }
    set runs {}
    foreach {name cell corner half start width} $::cases {
        set times [timeline $half $start $width]
        lappend runs [list $name [deck $cell $corner $times] {x0 x1 x2 x3}]
    }
    set outcomes [ivdo::ngspice::parallel [file join $::build spice] $runs]
    set ::spice_done [dict create]
    foreach {name cell corner half start width} $::cases {
        set outcome [dict get $outcomes $name]
        if {![dict get $outcome ok]} {
            dict set ::spice_done $name [list error [dict get $outcome error]]
            continue
        }
        set vdd [ivdo::corners::field $corner vdd]
        set levels {}
        foreach measure {x0 x1 x2 x3} {
            lappend levels [level [dict get $outcome measures $measure] $vdd]
        }
        dict set ::spice_done $name [list ok $levels]
    }
    return $::spice_done
}

# ==========================================================================
#  Icarus
# ==========================================================================

# testbench of one case: the model with its inputs switching at the
# middle of the same edges
proc testbench {cell corner times} {
    set lines [list "`timescale 1ns/1ps" "module held_tb;" \
        "    reg CLK = 1'b0, A3 = 1'b0;" "    wire X;"]
    set ports {.CLK(CLK), .A0(1'b0), .A1(1'b0), .A2(1'b0), .A3(A3), .A4(1'b0), .A5(1'b0), .A6(1'b0), .A7(1'b0)}
    set vdd [ivdo::corners::field $corner vdd]
    dict for {pin volts} [held_pins $cell] {
        append ports ", .$pin\(1'b[expr {$volts > $vdd / 2.0}])"
    }
    lappend lines "    $cell dut ($ports, .X(X));"
    foreach up [dict get $times rises] down [dict get $times falls] {
        lappend lines "    initial #$up CLK = 1'b1;" "    initial #$down CLK = 1'b0;"
    }
    lassign [dict get $times pulse] up down
    lappend lines "    initial #$up A3 = 1'b1;" "    initial #$down A3 = 1'b0;"
    set i 0
    foreach read [dict get $times reads] {
        lappend lines "    initial #$read \$display(\"x$i %b\", X);"
        incr i
    }
    lappend lines "    initial #[dict get $times stop] \$finish;" "endmodule" ""
    return [join $lines \n]
}

# levels of X at the reads of the model of CELL, by default the committed one
proc model_levels {name cell corner times {model ""}} {
    if {$model eq ""} {
        set model [file join $::root cells $cell.v]
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool not found on PATH"
        }
    }
    set folder [file join $::build model $name]
    file delete -force $folder
    file mkdir $folder
    set bench [file join $folder tb.v]
    set handle [open $bench w]
    puts -nonewline $handle [testbench $cell $corner $times]
    close $handle
    set image [file join $folder tb.vvp]
    exec iverilog -gspecify -o $image $bench $model 2>@1
    set output [exec vvp -n $image]
    set levels {}
    for {set i 0} {$i < 4} {incr i} {
        if {![regexp -line "^x$i (\[01xz\])\$" $output - value]} {
            error "held: Icarus printed no read x$i: $output"
        }
        lappend levels $value
    }
    return $levels
}

# both level lists of one case
proc compare {name} {
    set index [lsearch -exact $::cases $name]
    lassign [lrange $::cases $index $index+5] - cell corner half start width
    lassign [dict get [spice_levels] $name] status levels
    if {$status ne "ok"} {
        error $levels
    }
    list ngspice $levels model [model_levels $name $cell $corner [timeline $half $start $width]]
}

# ==========================================================================
#  Tests
# ==========================================================================

test held-fd-tt {fd_or8 at tt: X stays high after A3 falls, until CLK falls} -body {
    compare fd_tt
} -result {ngspice {0 1 0 0} model {0 1 0 0}}

test held-fd-ss {fd_or8 at ss: X stays high after A3 falls, until CLK falls} -body {
    compare fd_ss
} -result {ngspice {0 1 0 0} model {0 1 0 0}}

test held-dfd-tt {dfd_or8 at tt: a 0.5 ns pulse on A3 leaves X high until CLK falls} -body {
    compare dfd_tt
} -result {ngspice {0 1 0 0} model {0 1 0 0}}

test held-dfd-ss {dfd_or8 at ss: X stays high after A3 falls, until CLK falls} -body {
    compare dfd_ss
} -result {ngspice {0 1 0 0} model {0 1 0 0}}

test held-pulse-late {a pulse that falls less than 0.5 ns before CLK falls is refused} -body {
    timeline 2.0 1.2 0.4
} -returnCodes error -result {held: A3 falls at 7.6 ns, less than 0.5 ns before CLK falls at 8 ns}

test held-pulse-edge {a pulse that falls 0.5 ns before CLK falls is taken} -body {
    dict get [timeline 2.0 1.0 0.5] pulse
} -result {7.0 7.5}

test held-level-between {X between 10 % and 90 % of VDD is no level} -body {
    list [level 0.17 1.8] [level 1.63 1.8] [catch {level 0.19 1.8} message] $message
} -result {0 1 1 {held: X at 0.190 V is no logic level at VDD 1.8 V}}

test held-missing-netlist {a missing extracted netlist is an error} -body {
    extracted ivdo__nokit_or8_1
} -returnCodes error -match glob -result {*ivdo__nokit_or8_1.spice not found; run make extract first}

test held-missing-model {a missing model fails in Icarus} -body {
    model_levels missing ivdo__fd_or8_1 tt_025C_1v80 [timeline 2.0 0.5 0.5] [file join $::here cases held_absent.v]
} -returnCodes error -match glob -result {*held_absent.v*}

test held-model-stops {a model that ends the run before the reads fails} -body {
    model_levels stops ivdo__fd_or8_1 tt_025C_1v80 [timeline 2.0 0.5 0.5] [file join $::here cases held_stops.v]
} -returnCodes error -match glob -result {held: Icarus printed no read x0:*}

cleanupTests
