# ==========================================================================
#  schematic.test -- schematic writer against its committed netlist
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root  [file dirname $here]
source [file join $root cells schematic.tcl]

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ports of the .subckt line
proc ports {text} {
    foreach line [split $text \n] {
        if {[string match ".subckt *" $line]} {
            return [lrange $line 2 end]
        }
    }
    error "no .subckt line"
}

# device lines by instance name
proc devices {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)\s} $line - name]} {
            dict set found $name $line
        }
    }
    return $found
}

# committed netlist

test schematic-or8-committed {writer output equals cells/ivdo__fd_or8_1.spice} -setup {
    ivdo::sizes::load [file join $root cells sizes.tcl]
} -body {
    set written [ivdo::schematic::netlist ivdo__fd_or8_1]
    set committed [slurp [file join $root cells ivdo__fd_or8_1.spice]]
    expr {$written eq $committed}
} -result 1

# fan-in 16

test schematic-or16-legs {sixteen legs MLEG0 to MLEG15 on A0 to A15} -setup {
    ivdo::sizes::load [file join $cases generator_sizes.tcl]
} -body {
    set found [devices [ivdo::schematic::netlist ivdo__fd_or16_1]]
    set legs {}
    dict for {name line} $found {
        if {[regexp {^MLEG\d+$} $name]} {
            lappend legs [lrange $line 1 3]
        }
    }
    list [llength $legs] [lindex $legs 0] [lindex $legs end]
} -result {16 {DYN A0 FOOT} {DYN A15 FOOT}}

test schematic-or16-ports {port order A0..A15 CLK VGND VNB VPB VPWR X} -setup {
    ivdo::sizes::load [file join $cases generator_sizes.tcl]
} -body {
    ports [ivdo::schematic::netlist ivdo__fd_or16_1]
} -result {A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 CLK VGND VNB VPB VPWR X}

# failures

test schematic-unknown-cell {cell name with no generator fails} -setup {
    ivdo::sizes::load [file join $root cells sizes.tcl]
} -body {
    ivdo::schematic::netlist ivdo__inv_1
} -returnCodes error -result {sizes: ivdo__inv_1 is not a cell name of the form ivdo__TOPOLOGY_orN_D}

test schematic-topology-not-built {dfd with sizes given fails} -setup {
    ivdo::sizes::load [file join $cases generator_sizes.tcl]
} -body {
    ivdo::schematic::netlist ivdo__dfd_or8_1
} -returnCodes error -result {schematic: topology dfd is not built yet}

test schematic-missing-device {device absent from the size file fails} -setup {
    ivdo::sizes::load [file join $cases schematic_sizes_missing.tcl]
} -body {
    ivdo::schematic::netlist ivdo__fd_or8_1
} -returnCodes error -result {sizes: no size for ivdo__fd_or8_1 MKEEP}

# fingers

test schematic-nf-two {nf 2 writes m=2} -setup {
    ivdo::sizes::load [file join $cases generator_sizes.tcl]
} -body {
    set found [devices [ivdo::schematic::netlist ivdo__fd_or4_1]]
    list [lrange [dict get $found MINVP] end-2 end] [lindex [dict get $found MINVN] end]
} -result {{w=0.84 l=0.15 m=2} l=0.15}

cleanupTests
