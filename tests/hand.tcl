# ==========================================================================
#  hand.tcl -- hand calculations the cross-check tests compare against
# ==========================================================================

namespace eval ivdo::hand {
    # toxe and cgso of the first bin of each model in the kit's combined
    # library at tt, and its junction capacitance at zero bias: bottom
    # (cjs, F/m2), sidewall (cjsws, F/m) and gate edge (cjswgs, F/m)
    variable models {
        sky130_fd_pr__nfet_01v8     {toxe 4.148e-9 overlap 2.449068e-10 cj 1.35e-3   cjsw 3.6735e-11 cjswg 2.3823e-10}
        sky130_fd_pr__nfet_01v8_lvt {toxe 4.148e-9 overlap 2.392894e-10 cj 1.21e-3   cjsw 3.2303e-11 cjswg 1.7953e-10}
        sky130_fd_pr__pfet_01v8     {toxe 4.23e-9  overlap 5.248925e-11 cj 7.408e-4  cjsw 9.9261e-11 cjswg 2.4006e-10}
        sky130_fd_pr__pfet_01v8_hvt {toxe 4.23e-9  overlap 5.93202e-11  cj 7.461e-4  cjsw 9.2783e-11 cjswg 2.4794e-10}
    }
}

# Gate capacitance on one net of a schematic, F: channel area times the
# oxide capacitance, plus both overlaps.
proc ivdo::hand::gate_capacitance {schematic net} {
    variable models
    set oxide [expr {3.9 * 8.854e-12}]
    set handle [open $schematic r]
    set text [read $handle]
    close $handle

    set total 0.0
    foreach line [split $text \n] {
        if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)} $line \
                - drain gate source body model width length]} continue
        if {$gate ne $net} continue
        if {![dict exists $models $model]} {
            error "hand: no oxide figures for $model"
        }
        set area [expr {$width * $length * 1e-12}]
        set toxe [dict get $models $model toxe]
        set overlap [dict get $models $model overlap]
        set total [expr {$total + $oxide / $toxe * $area + 2 * $overlap * $width * 1e-6}]
    }
    if {$total == 0} {
        error "hand: no device of $schematic has its gate on $net"
    }
    return $total
}

# Second method of the stuck operating point, from a schematic's device
# lines at one corner: the DYN keeper's three devices, gates at 0 V, feed
# a node d that VD sweeps, against the leg MLEG0, gate at VDD, into the
# footer M2 beside M1 off; and MP alone, drain at 0 V, gate swept by VG.
# The deck prints dyn_parts, where the keeper's current meets the leg's,
# and trip_parts, where MP drives current (A) into its drain.
proc ivdo::hand::stuck_parts {schematic corner current} {
    set nets {KEEP1 k1 KEEP2 k2 X 0 VPWR vpwr VPB vpwr DYN d A0 vpwr FOOT f VGND 0 VNB 0 CLKB 0}
    set parts {XMKEEP1 XMKEEP2 XMKEEP3 XMLEG0 XM2 XM1 XMP}
    set handle [open $schematic r]
    set text [read $handle]
    close $handle

    set found {}
    set devices {}
    foreach line [split $text \n] {
        if {![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)$} $line \
                - name drain gate source body model width length]} continue
        if {$name ni $parts} continue
        set map $nets
        if {$name eq "XMP"} {
            set map [dict merge $nets {DYN g X xp}]
        }
        set nodes {}
        foreach net [list $drain $gate $source $body] {
            if {![dict exists $map $net]} {
                error "hand: $name of $schematic is on $net, which the parts do not have"
            }
            lappend nodes [dict get $map $net]
        }
        lappend devices "$name [join $nodes] $model w=$width l=$length"
        lappend found $name
    }
    foreach name $parts {
        if {$name ni $found} {
            error "hand: $schematic has no $name"
        }
    }

    set vdd [ivdo::corners::field $corner vdd]
    set lines [list "stuck parts" {*}[ivdo::corners::deck_lines $corner] \
        ".option gmin=1e-15 abstol=1e-15" \
        "VPWR vpwr 0 {vdd}" "VD d 0 0" "VG g 0 0" "VX xp 0 0" {*}$devices \
        ".control" \
        "dc vd 0 $vdd 0.001" \
        "let balance = i(vd)" \
        "meas dc dyn_parts when balance=0 cross=1" \
        "dc vg $vdd 0 -0.001" \
        "let mp = i(vx)" \
        "meas dc trip_parts when mp=$current cross=1" \
        ".endc" ".end" ""]
    return [join $lines \n]
}

# Words of each line of an extracted netlist, lower case, with its
# continuation lines joined to the line before
proc ivdo::hand::extracted_words {extracted} {
    set handle [open $extracted r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    return [lmap line [split [string tolower $text] \n] {regexp -all -inline {\S+} $line}]
}

# Capacitance of a set of nets of an extracted cell to every other net, F,
# at zero bias: the extracted wire capacitors with one end in the set, the
# gate of each device gated from the set (channel and both overlaps), and
# each drain or source in the set (bottom, sidewall and gate edge of its
# junction, and its overlap). Nets are matched without case.
proc ivdo::hand::node_capacitance {extracted nets} {
    variable models
    set oxide [expr {3.9 * 8.854e-12}]
    set nets [string tolower $nets]
    set total 0.0
    set devices 0
    foreach words [extracted_words $extracted] {
        if {[regexp {^c} [lindex $words 0]] && [llength $words] == 4} {
            lassign $words - a b farads
            if {($a in $nets) != ($b in $nets)} {
                set total [expr {$total + $farads}]
            }
            continue
        }
        if {![regexp {^x} [lindex $words 0]] || [llength $words] < 6} continue
        lassign $words - drain gate source body model
        if {![dict exists $models $model]} continue
        set size [dict create]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $word - key value]} {
                dict set size $key $value
            }
        }
        foreach key {w l ad pd as ps} {
            if {![dict exists $size $key]} {
                error "hand: '[join $words]' has no $key"
            }
        }
        set w [expr {[dict get $size w] * 1e-6}]
        set l [expr {[dict get $size l] * 1e-6}]
        set figures [dict get $models $model]
        dict with figures {}
        if {$gate in $nets} {
            set total [expr {$total + $oxide / $toxe * $w * $l + 2 * $overlap * $w}]
            incr devices
        }
        foreach {end area perimeter} [list $drain ad pd $source as ps] {
            if {$end ni $nets} continue
            set a [expr {[dict get $size $area] * 1e-12}]
            set p [expr {[dict get $size $perimeter] * 1e-6}]
            set total [expr {$total + $cj * $a + $cjsw * max(0.0, $p - $w) + $cjswg * $w + $overlap * $w}]
            incr devices
        }
    }
    if {$devices == 0} {
        error "hand: no device of $extracted has a gate, drain or source on $nets"
    }
    return $total
}

# Capacitance between two nets of an extracted cell, F, at zero bias: the
# extracted wire capacitors that join them, and the gate overlap of each
# device gated from one net with a drain or source on the other. Channels
# are left out, since whether one couples depends on the bias. Nets are
# matched without case.
proc ivdo::hand::coupling_capacitance {extracted net other} {
    variable models
    set net   [string tolower $net]
    set other [string tolower $other]
    set total 0.0
    set found 0
    foreach words [extracted_words $extracted] {
        set line [join $words]
        if {[regexp {^c} [lindex $words 0]] && [llength $words] == 4} {
            lassign $words - a b farads
            if {[lsort [list $a $b]] eq [lsort [list $net $other]]} {
                set total [expr {$total + $farads}]
                incr found
            }
            continue
        }
        if {![regexp {^x} [lindex $words 0]] || [llength $words] < 6} continue
        lassign $words - drain gate source body model
        if {![dict exists $models $model]} continue
        foreach {from to} [list $other $net $net $other] {
            if {$gate ne $from} continue
            foreach end [list $drain $source] {
                if {$end ne $to} continue
                if {![regexp {(?:^|\s)w=(\S+)} $line - width]} {
                    error "hand: $line has no w"
                }
                set total [expr {$total + [dict get $models $model overlap] * $width * 1e-6}]
                incr found
            }
        }
    }
    if {$found == 0} {
        error "hand: no capacitor or device of $extracted joins $net and $other"
    }
    return $total
}
