# ==========================================================================
#  layout.test -- footed domino layouts and primitives in Magic
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root  [file dirname $here]
set build [file join $root build test layout run]
source [file join $root cells schematic.tcl]
source [file join $root layout lib rules.tcl]
source [file join $root cells kit.tcl]
cd $root

set grid [ivdo::rules::get grid]
set site [ivdo::rules::get site_width]

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Magic session

# One Magic process runs every case of the driver, then layout/build.tcl
# for the OR8; its output and exit status are kept for all the tests.
proc session {} {
    global build cases env
    if {[info exists ::session]} {
        return $::session
    }
    if {[auto_execok magic] eq ""} {
        error "magic not found on PATH"
    }
    set rc [ivdo::kit::path libs.tech magic sky130A.magicrc]
    if {![file readable $rc]} {
        error "cannot read $rc"
    }
    file delete -force $build
    file mkdir $build
    set env(IVDO_BUILD) $build
    set env(IVDO_CELLS) ivdo__fd_or8_1
    set env(IVDO_RULES_COPIES) [list \
        rule_copy         [rules_copy m1_spacing 0.16] \
        gate_pitch_short  [rules_copy gate_pitch 0.21] \
        poly_spacing_wide [rules_copy poly_spacing 0.26]]
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $rc \
            [file join $cases layout_driver.tcl] << "" 2>@1} output]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "magic: $output"
        }
        set status [lindex $::errorCode 2]
    }
    set ::session [dict create output $output status $status]
    return $::session
}

# copy of layout/lib/rules.tcl in the run folder with one value changed
proc rules_copy {name value} {
    set text [slurp [file join $::root layout lib rules.tcl]]
    if {[regsub -line "^(\\s+$name\\s+)\\S+(\\s+\\S+)\$" $text "\\1$value\\2" text] != 1} {
        error "rules.tcl has no single line for $name"
    }
    set path [file join $::build rules_$name.tcl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# outcome of one driver case: ok or error, and its result
proc outcome {name} {
    foreach line [split [dict get [session] output] \n] {
        if {[string match "ivdo-case *" $line] && [lindex $line 1] eq $name} {
            return [lrange $line 2 3]
        }
    }
    error "driver printed no line for case $name"
}

# views

proc mag {cell {folder ""}} {
    return [slurp [file join $::build $folder mag $cell.mag]]
}

proc lef {cell} {
    return [slurp [file join $::build lef $cell.lef]]
}

# width and height in um from FIXED_BBOX, in grid units at magscale 1 2
proc mag_size {text} {
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "mag: magscale is not 1 2"
    }
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text - x1 y1 x2 y2]} {
        error "mag: no FIXED_BBOX"
    }
    return [list [expr {($x2 - $x1) * $::grid}] [expr {($y2 - $y1) * $::grid}]]
}

# box of a label in um
proc mag_label_box {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line - x1 y1 x2 y2 label]
                && $label eq $name} {
            lappend found [list [expr {$x1 * $::grid}] [expr {$y1 * $::grid}] \
                [expr {$x2 * $::grid}] [expr {$y2 * $::grid}]]
        }
    }
    if {[llength $found] != 1} {
        error "mag: [llength $found] labels named $name"
    }
    return [lindex $found 0]
}

proc lef_size {text} {
    if {![regexp -line {^\s*SIZE (\S+) BY (\S+) ;$} $text - width height]} {
        error "lef: no SIZE"
    }
    return [list $width $height]
}

# labels of the top cell in file order: name, layer and port index ("" if none)
proc mag_labels {text} {
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^rlabel (\S+) -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)$} $line - layer name]} {
            lappend labels [list $name $layer ""]
        } elseif {[regexp {^port (\d+) } $line - index] && [llength $labels] > 0} {
            lset labels end 2 $index
        }
    }
    return $labels
}

# port names by port index
proc mag_ports {text} {
    set ports {}
    foreach label [mag_labels $text] {
        lassign $label name - index
        if {$index ne ""} {
            lappend ports [list $index $name]
        }
    }
    set names {}
    foreach port [lsort -integer -index 0 $ports] {
        lappend names [lindex $port 1]
    }
    return $names
}

# pins in file order, each a dict: name layers shape
proc lef_pins {text} {
    set pins {}
    set pin ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^PIN (\S+)$} $line - name]} {
            set pin [dict create name $name layers {} shape ""]
        } elseif {$pin eq ""} {
            continue
        } elseif {[regexp {^LAYER (\S+) ;$} $line - layer]} {
            dict lappend pin layers $layer
        } elseif {[regexp {^SHAPE (\S+) ;$} $line - shape]} {
            dict set pin shape $shape
        } elseif {$line eq "END [dict get $pin name]"} {
            lappend pins $pin
            set pin ""
        }
    }
    return $pins
}

# OBS rectangles by layer, each {x1 y1 x2 y2}
proc lef_obstructions {text} {
    set found [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "OBS"} {
            set inside 1
        } elseif {!$inside} {
            continue
        } elseif {$line eq "END"} {
            break
        } elseif {[regexp {^LAYER (\S+) ;$} $line - layer]} {
            dict set found $layer {}
        } elseif {[regexp {^RECT (\S+) (\S+) (\S+) (\S+) ;$} $line - x1 y1 x2 y2]} {
            dict lappend found $layer [list $x1 $y1 $x2 $y2]
        }
    }
    return $found
}

# whole sites
proc on_sites {width} {
    set sites [expr {$width / $::site}]
    return [expr {abs($sites - round($sites)) < 1e-6}]
}

# ports of the writer's OR8
proc schematic_ports {} {
    ivdo::sizes::load [file join $::root cells sizes.tcl]
    foreach line [split [ivdo::schematic::netlist ivdo__fd_or8_1] \n] {
        if {[string match ".subckt *" $line]} {
            return [lrange $line 2 end]
        }
    }
    error "schematic: no .subckt line"
}

# session

test layout-session {driver and layout/build.tcl run to the end} -body {
    set output [dict get [session] output]
    list [dict get [session] status] \
        [string match "*ivdo-cases done*" $output] \
        [regexp -line {^build: ivdo__fd_or8_1 width \S+ um$} $output]
} -result {0 1 1}

# OR8 from cells/sizes.tcl

test layout-or8-size {width on the 0.46 site, height 2.72, mag and LEF agree} -body {
    session
    lassign [mag_size [mag ivdo__fd_or8_1]] width height
    lassign [lef_size [lef ivdo__fd_or8_1]] lef_width lef_height
    list [on_sites $width] [format %.3f $height] \
        [expr {abs($width - $lef_width) < 1e-6}] [format %.3f $lef_height]
} -result {1 2.720 1 2.720}

test layout-or8-pin-layers {pin layers and rail shape in the LEF} -body {
    session
    set pins [dict create]
    foreach pin [lef_pins [lef ivdo__fd_or8_1]] {
        dict set pins [dict get $pin name] $pin
    }
    set wanted {VGND met1 ABUTMENT VPWR met1 ABUTMENT VPB nwell "" VNB pwell "" X li1 ""}
    for {set i 7} {$i >= 0} {incr i -1} {
        set wanted [linsert $wanted 0 A$i li1 ""]
    }
    lappend wanted CLK li1 ""
    set wrong {}
    foreach {name layer shape} $wanted {
        if {![dict exists $pins $name]} {
            lappend wrong "$name missing"
            continue
        }
        set pin [dict get $pins $name]
        if {[dict get $pin layers] ne $layer} {
            lappend wrong "$name on [dict get $pin layers], not $layer alone"
        }
        if {[dict get $pin shape] ne $shape} {
            lappend wrong "$name shape '[dict get $pin shape]', not '$shape'"
        }
    }
    set wrong
} -result {}

test layout-or8-rails-obstruct {li1 rails of both edges stand in OBS, as in the kit} -body {
    session
    lassign [lef_size [lef ivdo__fd_or8_1]] width height
    set half [ivdo::rules::get rail_li_half]
    set rails {}
    foreach rect [dict get [lef_obstructions [lef ivdo__fd_or8_1]] li1] {
        lassign $rect x1 y1 x2 y2
        foreach y [list 0 $height] {
            if {abs($x1) < 1e-6 && abs($x2 - $width) < 1e-6
                    && abs($y1 - ($y - $half)) < 1e-6 && abs($y2 - ($y + $half)) < 1e-6} {
                lappend rails $y
            }
        }
    }
    lsort -real $rails
} -result {0 2.720}

test layout-or8-port-order {mag port indices follow the schematic's ports} -body {
    session
    set ports [mag_ports [mag ivdo__fd_or8_1]]
    list [expr {$ports eq [schematic_ports]}] $ports
} -result {1 {A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X}}

test layout-or8-lef-order {LEF pins follow the schematic's ports} -body {
    session
    set names {}
    foreach pin [lef_pins [lef ivdo__fd_or8_1]] {
        lappend names [dict get $pin name]
    }
    expr {$names eq [schematic_ports]}
} -result 1

test layout-or8-net-labels {DYN and FOOT labels in the top cell} -body {
    session
    set found {}
    foreach label [mag_labels [mag ivdo__fd_or8_1]] {
        lassign $label name layer index
        if {$name in {DYN FOOT} && $index eq ""} {
            lappend found $name
        }
    }
    lsort $found
} -result {DYN FOOT}

test layout-or8-mask-hints {mask hints carry four values across the cell} -body {
    session
    set text [mag ivdo__fd_or8_1]
    set width [expr {round([lindex [mag_size $text] 0] / 0.005)}]
    set found {}
    foreach layer {HVTP PSDM NSDM} {
        if {![regexp -line "^string MASKHINTS_$layer (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+)\$" \
                $text - x1 y1 x2 y2]} {
            lappend found $layer none
            continue
        }
        lappend found $layer [expr {$x1 == 0 && $x2 == $width && $y2 > $y1}]
    }
    set found
} -result {HVTP 1 PSDM 1 NSDM 1}

# fan-in 16 from tests/cases/generator_sizes.tcl

test layout-or16-builds {fan-in 16 builds on the site grid} -body {
    lassign [outcome or16] code width
    lassign [mag_size [mag ivdo__fd_or16_1]] mag_width
    list $code [on_sites $width] [expr {abs($width - $mag_width) < 1e-6}]
} -result {ok 1 1}

test layout-or16-wider {fan-in 16 is wider than fan-in 8} -body {
    lassign [outcome or16] code width
    lassign [lef_size [lef ivdo__fd_or8_1]] width8
    list $code [expr {$width > $width8 + 1e-6}]
} -result {ok 1}

test layout-or16-ports {fan-in 16 ports A0..A15 CLK and supplies} -body {
    outcome or16
    mag_ports [mag ivdo__fd_or16_1]
} -result {A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 CLK VGND VNB VPB VPWR X}

# failures

test layout-keeper-wide {a keeper as wide as the inverter pfet fails} -body {
    outcome keeper_wide
} -result {error {fd_or: the keeper pad needs MKEEP narrower than MINVP}}

test layout-bridge-misses {an inverter pfet of 1.00 takes the X bridge off the keeper pad} -body {
    outcome bridge_misses
} -result {error {fd_or: the X bridge at 1.445 to 1.615 misses the keeper pad at 1.69}}

test layout-ccd-not-built {a topology with no generator fails} -body {
    outcome ccd_not_built
} -result {error {layout: topology ccd is not built yet (ivdo__ccd_or8_1)}}

test layout-not-a-cell {a name outside the pattern fails} -body {
    outcome not_a_cell
} -result {error {sizes: ivdo__inv_1 is not a cell name of the form ivdo__TOPOLOGY_orN_D or ivdo__TOPOLOGY_orN_ref}}

test layout-ref-form {a published reference form is never drawn} -body {
    outcome ref_form
} -result {error {layout: ivdo__dfd_or8_ref is a published reference form, measured on its schematic and never drawn}}

test layout-odd-fanin {fan-in 7 fails in the generator} -body {
    outcome or7
} -result {error {fd_or: fan-in 7 must be even so that the strip ends on FOOT}}

test layout-fingers {a size of two fingers fails in the generator} -body {
    outcome or4_fingers
} -result {error {fd_or: MINVP has 2 fingers; the generator draws one finger a device}}

test layout-strip-no-room {wide gate beside a narrow one at 0.23 pitch fails} -body {
    outcome strip_no_room
} -result {error {strip: no room for the step between WIDE and NARROW}}

test layout-strip-room {the same gates at 0.34 pitch draw} -body {
    outcome strip_room
} -result {ok {WIDE NARROW}}

test layout-gate-column-misaligned {n and p gates 0.05 apart fail} -body {
    outcome gate_column_misaligned
} -match glob -result {error {gate_column: the n gate 3.00 0.17 3.15 0.85 and p gate 3.05 * are not aligned}}

test layout-gate-column-aligned {aligned n and p gates join} -body {
    outcome gate_column_aligned
} -result {ok {}}

# dfd OR8 from cells/sizes.tcl

# ports of the writer's dfd OR8
proc dfd_ports {} {
    ivdo::sizes::load [file join $::root cells sizes.tcl]
    foreach line [split [ivdo::schematic::netlist ivdo__dfd_or8_1] \n] {
        if {[string match ".subckt *" $line]} {
            return [lrange $line 2 end]
        }
    }
    error "schematic: no .subckt line"
}

# one LEF pin's block of lines
proc lef_pin_block {text name} {
    if {![regexp "\n\\s*PIN $name\n(.*?)\n\\s*END $name\n" $text - block]} {
        error "lef: no pin $name"
    }
    return $block
}

test layout-dfd-size {dfd OR8 on the site grid, 2.72 tall, LEF agrees} -body {
    lassign [outcome dfd] code width
    lassign [mag_size [mag ivdo__dfd_or8_1]] mag_width height
    lassign [lef_size [lef ivdo__dfd_or8_1]] lef_width
    list $code [on_sites $width] [expr {abs($width - $mag_width) < 1e-6}] \
        [expr {abs($width - $lef_width) < 1e-6}] [format %.3f $height] \
        [expr {round($width / $site)}]
} -result {ok 1 1 1 2.720 37}

test layout-dfd-port-order {mag ports and LEF pins follow the schematic's ports} -body {
    outcome dfd
    set names {}
    foreach pin [lef_pins [lef ivdo__dfd_or8_1]] {
        lappend names [dict get $pin name]
    }
    set ports [mag_ports [mag ivdo__dfd_or8_1]]
    list [expr {$ports eq [dfd_ports]}] [expr {$names eq $ports}] $ports
} -result {1 1 {A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR VREF X}}

test layout-dfd-vref-pin {VREF is an input signal pin on met2 alone} -body {
    outcome dfd
    set block [lef_pin_block [lef ivdo__dfd_or8_1] VREF]
    list [regexp -line {^\s*DIRECTION INPUT ;$} $block] [regexp -line {^\s*USE SIGNAL ;$} $block] \
        [lsort -unique [regexp -all -inline -line {LAYER \S+} $block]]
} -result {1 1 {{LAYER met2}}}

test layout-dfd-signal-pins-li1 {every other signal pin is on li1 alone} -body {
    outcome dfd
    set wrong {}
    foreach pin [lef_pins [lef ivdo__dfd_or8_1]] {
        set name [dict get $pin name]
        if {$name in {VGND VNB VPB VPWR VREF}} continue
        if {[dict get $pin layers] ne "li1"} {
            lappend wrong $name [dict get $pin layers]
        }
    }
    set wrong
} -result {}

# VREF's met2 column leaves every li1 signal pin a part outside it, with
# room for a via1 landing and met2 spacing (0.13 + 0.14) on either side,
# where the router can take the pin up past met1
test layout-dfd-vref-own-track {every li1 signal pin reaches out from under VREF} -body {
    outcome dfd
    set text [lef ivdo__dfd_or8_1]
    regexp {RECT (\S+) \S+ (\S+) \S+ ;} [lef_pin_block $text VREF] - vx1 vx2
    set low  [expr {$vx1 - 0.27}]
    set high [expr {$vx2 + 0.27}]
    set blocked {}
    foreach pin [lef_pins $text] {
        set name [dict get $pin name]
        if {[dict get $pin layers] ne "li1"} continue
        set free 0
        foreach {- x1 x2} [regexp -all -inline {RECT (\S+) \S+ (\S+) \S+ ;} [lef_pin_block $text $name]] {
            if {$x1 < $low || $x2 > $high} {
                set free 1
            }
        }
        if {!$free} {
            lappend blocked $name
        }
    }
    set blocked
} -result {}

# the kit's met2 tracks of sky130_fd_sc_hd: x = 0.23 + 0.46 n
test layout-dfd-vref-on-track {VREF's met2 column is centred on a met2 track} -body {
    outcome dfd
    regexp {RECT (\S+) \S+ (\S+) \S+ ;} [lef_pin_block [lef ivdo__dfd_or8_1] VREF] - x1 x2
    set tracks [expr {(($x1 + $x2) / 2.0 - 0.23) / 0.46}]
    list [format %.2f [expr {($x1 + $x2) / 2.0}]] [expr {abs($tracks - round($tracks)) < 1e-6}]
} -result {4.37 1}

test layout-track-on {a point on a met2 track stays} -body {
    outcome track_on
} -result {ok 4.37}

test layout-track-past {a point just past a met2 track goes to the next} -body {
    outcome track_past
} -result {ok 4.83}

test layout-track-layer {a layer with no track grid fails} -body {
    outcome track_layer
} -result {error {dfd_or: no track grid for met5}}

test layout-dfd-net-labels {DYN, FOOT, KG and CLKB labelled, with no port} -body {
    outcome dfd
    set found {}
    foreach label [mag_labels [mag ivdo__dfd_or8_1]] {
        lassign $label name layer index
        if {$name in {DYN FOOT KG CLKB} && $index eq ""} {
            lappend found $name
        }
    }
    lsort $found
} -result {CLKB DYN FOOT KG}

test layout-dfd-hvtp-hints {HVTP hint as four rectangles, cut around MP} -body {
    outcome dfd
    regexp -line {^string MASKHINTS_HVTP (.*)$} [mag ivdo__dfd_or8_1] - values
    llength $values
} -result 16

test layout-dfd-m5-four {M5 of 2.00, four fingers of 0.50, fails} -body {
    outcome dfd_m5_four
} -result {error {dfd_or: M5 is drawn as two fingers, not 4}}

test layout-dfd-m3-nf {M3 given two fingers in the size file fails} -body {
    outcome dfd_m3_nf
} -result {error {dfd_or: M3 has 2 fingers in the size file; the generator folds devices itself}}

# fingers at the band and just past it
test layout-dfd-fingers-at {1.30 in a band of 0.65 is two fingers} -body {
    outcome fingers_at
} -result {ok {2 0.65}}

test layout-dfd-fingers-past {1.32 in a band of 0.65 is three fingers} -body {
    outcome fingers_past
} -result {ok {3 0.44}}

test layout-dfd-fingers-none {no finger count on the grid fails} -body {
    outcome fingers_none
} -result {error {dfd_or: no finger count splits 1.00 um into fingers of at most 0.001 um on the grid}}

# implant hints
test layout-hint-odd {three values fail} -body {
    outcome hint_odd
} -result {error {row: HVTP rectangles need four values each, not '0 1.25 2'}}

test layout-hint-garbled {a value that is no number fails} -body {
    outcome hint_garbled
} -result {error {row: HVTP rectangle value 'x' is not a number}}

test layout-hint-empty-rect {a rectangle with x2 under x1 fails} -body {
    outcome hint_empty_rect
} -result {error {row: HVTP rectangle 2 1.25 0 2.72 is empty}}

test layout-hint-none {an empty list for one layer fails} -body {
    outcome hint_none
} -result {error {row: HVTP rectangles need four values each, not ''}}

test layout-hint-layer {a layer that is no implant fails} -body {
    outcome hint_layer
} -result {error {row: no implant hint layer 'NOPE'}}

test layout-hint-set {an LVTN hint joins the bands} -body {
    outcome hint_set
} -result {ok {1 0.19 2 1.05}}

test layout-hint-reset {the reset leaves the kit's three bands} -body {
    outcome hint_reset
} -result {ok {HVTP PSDM NSDM}}

test layout-pad-shape {a pad shape the generator lacks fails} -body {
    outcome pad_shape
} -result {error {dfd_or: no pad shape round}}

# a rule changed in a copy of rules.tcl

# m1.2 from 0.14 to 0.16 adds 0.02 under the FOOT bus and 0.02 between the
# buses, and the pad rows stand on the DYN bus
test layout-rule-copy-moves {m1.2 raised 0.02 moves FOOT, DYN and CLK} -body {
    lassign [outcome rule_copy] code width
    set moves {}
    foreach name {FOOT DYN CLK A1} {
        lassign [mag_label_box [mag ivdo__fd_or8_1] $name] x1 y1
        lassign [mag_label_box [mag ivdo__fd_or8_1 rule_copy] $name] u1 v1
        lappend moves $name [format %.3f [expr {$u1 - $x1}]] [format %.3f [expr {$v1 - $y1}]]
    }
    list $code $width $moves
} -result {ok 6.44 {FOOT 0.000 0.020 DYN 0.000 0.040 CLK 0.000 0.040 A1 0.000 0.040}}

# gate_pitch against licon.11 (0.215 at L 0.15) and against the leg pads,
# (0.135 + poly.2 + 0.075) / 2, which poly.2 of 0.26 puts at 0.235
test layout-rule-gate-pitch-short {gate_pitch 0.21, under licon.11, fails} -body {
    outcome gate_pitch_short
} -result {error {fd_or: gate_pitch 0.21 is under the 0.215 that MLEG needs (licon.11)}}

test layout-rule-poly-spacing-wide {poly.2 of 0.26 leaves gate_pitch 0.23 short} -body {
    outcome poly_spacing_wide
} -result {error {fd_or: gate_pitch 0.23 is under the 0.235 that the leg pads need (poly.2)}}

# unknown layer names stop the build
test layout-layer-unknown-paint {paint on a layer the kit lacks fails} -body {
    outcome layer_unknown_paint
} -result {error {draw: technology sky130A has no layer 'nolayer'}}

test layout-layer-unknown-label {a label on a layer the kit lacks fails} -body {
    outcome layer_unknown_label
} -result {error {draw: technology sky130A has no layer 'nolayer'}}

test layout-layer-alias {a kit alias such as polycont is a layer} -body {
    outcome layer_alias
} -result {ok polycont}

test layout-rule-copy-one-line {a rule name with no line in rules.tcl fails} -body {
    rules_copy no_such_rule 0.16
} -returnCodes error -result {rules.tcl has no single line for no_such_rule}

cleanupTests
