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

test schematic-or8-committed {writer output equals each committed schematic} -setup {
    ivdo::sizes::load [file join $root cells sizes.tcl]
} -body {
    set differ {}
    foreach cell [ivdo::sizes::schematics] {
        set written [ivdo::schematic::netlist $cell]
        if {$written ne [slurp [file join $root cells $cell.spice]]} {
            lappend differ $cell
        }
    }
    list [llength [ivdo::sizes::schematics]] $differ
} -result {3 {}}

# diode-footed forms

test schematic-dfd-ports {port order A0..A7 CLK VGND VNB VPB VPWR VREF X} -setup {
    ivdo::sizes::load [file join $root cells sizes.tcl]
} -body {
    list [ports [ivdo::schematic::netlist ivdo__dfd_or8_1]] \
        [ports [ivdo::schematic::netlist ivdo__dfd_or8_ref]]
} -result [lrepeat 2 {A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR VREF X}]

# drain gate source bulk of some devices
proc nodes {cell names} {
    set found [devices [ivdo::schematic::netlist $cell]]
    lmap name $names {
        if {![dict exists $found $name]} {
            list $name absent
        } else {
            list $name {*}[lrange [dict get $found $name] 1 4]
        }
    }
}

test schematic-dfd-reference {reference form: VREF inverter on FOOT, no DYN keeper} -setup {
    ivdo::sizes::load [file join $root cells sizes.tcl]
} -body {
    nodes ivdo__dfd_or8_ref {M4 M3 M2 MN MP M5 MKEEP M4X}
} -result {{M4 KG FOOT VREF VPB} {M3 KG FOOT VGND VNB} {M2 FOOT FOOT VGND VNB} {MN X KG VGND VNB} {MP X DYN VPWR VPB} {M5 X CLKB VGND VNB} {MKEEP absent} {M4X absent}}

test schematic-dfd-library {library form: NOR of FOOT and X on KG, its restore, three keepers in series on X} -setup {
    ivdo::sizes::load [file join $root cells sizes.tcl]
} -body {
    nodes ivdo__dfd_or8_1 {M4X M4 M3 M3X MKGR MKEEP1 MKEEP2 MKEEP3 MN}
} -result {{M4X KGX X VREF VPB} {M4 KG FOOT KGX VPB} {M3 KG FOOT VGND VNB} {M3X KG X VGND VNB} {MKGR VREF CLKB KG VNB} {MKEEP1 KEEP1 X VPWR VPB} {MKEEP2 KEEP2 X KEEP1 VPB} {MKEEP3 DYN X KEEP2 VPB} {MN X KG VGND VNB}}

test schematic-dfd-models {M2 and M3 of the library form are low-threshold, MP standard-threshold} -setup {
    ivdo::sizes::load [file join $root cells sizes.tcl]
} -body {
    set found [devices [ivdo::schematic::netlist ivdo__dfd_or8_1]]
    lmap name {M2 M3 MP} {lindex [dict get $found $name] 5}
} -result {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8}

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
} -returnCodes error -result {sizes: ivdo__inv_1 is not a cell name of the form ivdo__TOPOLOGY_orN_D or ivdo__TOPOLOGY_orN_ref}

test schematic-topology-not-built {a topology with no writer fails} -setup {
    ivdo::sizes::load [file join $cases generator_sizes.tcl]
} -body {
    ivdo::schematic::netlist ivdo__ccd_or8_1
} -returnCodes error -result {schematic: topology ccd is not built yet}

test schematic-dfd-missing-device {a dfd form short of a size fails} -setup {
    ivdo::sizes::load [file join $cases generator_sizes.tcl]
} -body {
    ivdo::schematic::netlist ivdo__dfd_or8_1
} -returnCodes error -match glob -result {sizes: no size for ivdo__dfd_or8_1 *}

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
