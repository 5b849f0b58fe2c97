# ==========================================================================
#  sta.test -- fd_or8 Liberty as a clock sink in OpenSTA
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root  [file dirname $here]
source [file join $root cells kit.tcl]

# IVDO_LIB_DIR points the test at Liberty files outside the tree, such as
# a characteriser run that is not yet copied to lib/.
if {[info exists env(IVDO_LIB_DIR)] && $env(IVDO_LIB_DIR) ne ""} {
    set lib_dir [file normalize $env(IVDO_LIB_DIR)]
} else {
    set lib_dir [file join $root lib]
}
set corners {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}
set netlist [file join $cases sta_flop_cell_flop.v]

# Liberty file of one corner
proc liberty {corner} {
    set path [file join $::lib_dir ivdo__$corner.lib]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}

# the kit's tt Liberty, for the flops
proc kit_liberty {} {
    set path [ivdo::kit::path libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}

# exit status and output of TOOL, with NAME VALUE pairs added to its
# environment
proc run {environment tool args} {
    if {[auto_execok $tool] eq ""} {
        error "$tool not found on PATH"
    }
    set assignments {}
    foreach {name value} $environment {
        lappend assignments $name=$value
    }
    set status 0
    if {[catch {exec env {*}$assignments $tool {*}$args << "" 2>@1} output]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "$tool: $output"
        }
        set status [lindex $::errorCode 2]
    }
    return [list $status $output]
}

# read check

# Problems of one Liberty read: a non-zero exit, every line with a warning
# or an error, and a read that found no cell. The file's own path is
# masked first, so that a folder name cannot count as an error.
proc read_problems {tool path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    switch -- $tool {
        sta {
            lassign [run [list IVDO_LIBERTY $path] sta -no_init -no_splash -exit \
                [file join $::cases sta_read_liberty.tcl]] status output
            set read {^fact cell \S+$}
        }
        yosys {
            lassign [run {} yosys -p "read_liberty -lib \"$path\""] status output
            set read {^Imported [1-9]\d* cell types}
        }
        default {
            error "no read check for $tool"
        }
    }

    set problems {}
    if {$status != 0} {
        lappend problems "exit status $status"
    }
    set cells 0
    foreach line [split [string map [list $path FILE] $output] \n] {
        if {[regexp -nocase {warning|error} $line]} {
            lappend problems [string trim $line]
        }
        if {[regexp $read $line]} {
            incr cells
        }
    }
    if {$cells == 0} {
        lappend problems "no cell read"
    }
    return $problems
}

# flop-cell-flop facts

# Facts printed by tests/cases/sta_clock_sink.tcl for one Liberty file,
# kept for the run. Any line that is not a fact is an OpenSTA message, so
# it fails the run.
set facts_read [dict create]
proc clock_facts {path} {
    if {[dict exists $::facts_read $path]} {
        return [dict get $::facts_read $path]
    }
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set environment [list \
        IVDO_KIT_LIBERTY [kit_liberty] \
        IVDO_LIBERTY     $path \
        IVDO_NETLIST     $::netlist]
    lassign [run $environment sta -no_init -no_splash -exit \
        [file join $::cases sta_clock_sink.tcl]] status output
    if {$status != 0} {
        error "sta: exit status $status\n$output"
    }

    set facts [dict create]
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {lindex $line 0} word] || $word ne "fact"} {
            error "sta: not a fact: $line"
        }
        switch -- [lindex $line 1] {
            pin                 {dict set facts pin [lindex $line 2] [lrange $line 3 end]}
            register_clock_pins {dict set facts register_clock_pins [lindex $line 2]}
            through             {dict set facts through [lindex $line 2] [lindex $line 3]}
            path                {dict set facts path [lindex $line 2] [lindex $line 3] [lrange $line 4 end]}
            default             {error "sta: unknown fact: $line"}
        }
    }
    dict set ::facts_read $path $facts
    return $facts
}

# one fact; a missing one is an error
proc fact {facts args} {
    if {![dict exists $facts {*}$args]} {
        error "sta printed no fact $args"
    }
    return [dict get $facts {*}$args]
}

# Reasons why CLK is not a clock sink or X is not data. The pin property
# is_clock only reflects the Liberty clock attribute, so X on the clock
# network is read from clock_network and clocks.
proc clock_sink_failures {facts} {
    set failures {}
    if {[fact $facts pin dut/CLK is_clock] != 1} {
        lappend failures "dut/CLK has no clock attribute"
    }
    if {[fact $facts pin dut/CLK is_register_clock] != 1} {
        lappend failures "dut/CLK is not a register clock pin"
    }
    if {"dut/CLK" ni [fact $facts register_clock_pins]} {
        lappend failures "dut/CLK is not among all_registers -clock_pins"
    }
    if {[fact $facts pin dut/X is_clock] != 0} {
        lappend failures "dut/X has a clock attribute"
    }
    if {[fact $facts pin dut/X clock_network] != 0} {
        lappend failures "dut/X is on the clock network"
    }
    if {[fact $facts pin dut/X clocks] ne ""} {
        lappend failures "dut/X carries clock [fact $facts pin dut/X clocks]"
    }
    return $failures
}

# reasons why no timed path runs from dut/CLK through X to capture/D
proc path_failures {facts} {
    set failures {}
    foreach delay {min max} {
        if {[fact $facts through $delay] < 1} {
            lappend failures "no $delay path through dut/X"
        }
        foreach edge {rise fall} {
            if {![dict exists $facts path $delay $edge]} {
                lappend failures "no $delay path from dut/CLK $edge"
                continue
            }
            set path [dict get $facts path $delay $edge]
            if {[dict get $path end] ne "capture/D" || [dict get $path clock] ne "clk"} {
                lappend failures "$delay path from dut/CLK $edge ends at\
                    [dict get $path end] on clock [dict get $path clock]"
            }
        }
    }
    return $failures
}

# Liberty files in lib/

test sta-lib-files {lib/ holds the tt, ss and ff_n40C_1v95 Liberty files} -body {
    set missing {}
    foreach corner $corners {
        if {![file readable [file join $lib_dir ivdo__$corner.lib]]} {
            lappend missing ivdo__$corner.lib
        }
    }
    set missing
} -result {}

foreach corner $corners {
    test sta-read-$corner "OpenSTA reads ivdo__$corner.lib with no warning" -body {
        read_problems sta [liberty $corner]
    } -result {}

    test sta-yosys-read-$corner "Yosys reads ivdo__$corner.lib with no warning" -body {
        read_problems yosys [liberty $corner]
    } -result {}

    test sta-clock-sink-$corner "CLK is a register clock pin and X no clock at $corner" -body {
        clock_sink_failures [clock_facts [liberty $corner]]
    } -result {}

    test sta-path-$corner "paths from both CLK edges through X to capture at $corner" -body {
        path_failures [clock_facts [liberty $corner]]
    } -result {}
}

# the combinational CLK arc

test sta-combinational-clk {a combinational CLK arc puts X on the clock network} -body {
    clock_sink_failures [clock_facts [file join $cases sta_combinational_clk.lib]]
} -result {{dut/CLK has no clock attribute} {dut/CLK is not a register clock pin} {dut/CLK is not among all_registers -clock_pins} {dut/X is on the clock network} {dut/X carries clock clk}}

test sta-combinational-clk-paths {a combinational CLK arc launches no path from dut/CLK} -body {
    path_failures [clock_facts [file join $cases sta_combinational_clk.lib]]
} -result {{no min path from dut/CLK rise} {no min path from dut/CLK fall} {no max path from dut/CLK rise} {no max path from dut/CLK fall}}

# garbled Liberty

test sta-read-garbled {OpenSTA read check fails a Liberty with a syntax error} -body {
    set problems [read_problems sta [file join $cases lib_garbled.lib]]
    list [lindex $problems 0] [expr {[llength [lsearch -all -nocase $problems *error*]] > 0}]
} -result {{exit status 1} 1}

test sta-yosys-read-garbled {Yosys read check fails a Liberty with a syntax error} -body {
    set problems [read_problems yosys [file join $cases lib_garbled.lib]]
    list [lindex $problems 0] [expr {[llength [lsearch -all -nocase $problems *error*]] > 0}]
} -result {{exit status 1} 1}

cleanupTests
