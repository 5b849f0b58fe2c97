# ==========================================================================
#  fom.tcl -- figure of merit of dfd_or8 against fd_or8
# ==========================================================================
# usage: tclsh bench/fom.tcl [VALUES_CSV]
#
# Reads the figures that signoff printed (build/signoff/ivdo/spec/values.csv,
# columns row,where,value,unit,netlist) and prints, at each corner where
# dfd_or8 has a delay row, the figure of merit of plan section 7.2:
#   fom = (UNA / UNA_fd) / ((P / P_fd) * (tp / tp_fd)^2)
# with UNA una_mv, P power_uw and tp tp_ps of each cell at that corner.
# Where values.csv holds no una_mv of dfd_or8 at a corner but holds
# dfd_or8_una_top_mv there (at ss its bench prints una_top_mv, since no
# pulse up to VDD flips X), fom is not defined and the line says so. With
# neither, or both, it is an error. Every row that fom reads must be
# measured on the layout's netlist. A missing file, a missing figure, a
# row of another netlist and a garbled line are errors. Lines that start
# with # are notes.

namespace eval ivdo::fom {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # rows of each figure: fd_or8 has one row a figure, dfd_or8's delay
    # and UNA have a row a corner
    #   figure  unit  fd_or8            dfd_or8
    variable figures {
        una     mV    fd_or8_una_mv     {tt_025C_1v80 dfd_or8_una_mv_tt ss_100C_1v60 dfd_or8_una_mv_ss}
        power   uW    fd_or8_power_uw   dfd_or8_power_uw
        tp      ps    fd_or8_tp_ps      {tt_025C_1v80 dfd_or8_tp_ps_tt ss_100C_1v60 dfd_or8_tp_ps_ss}
    }

    # dfd_or8's UNA difference at VDD, printed in place of una_mv, a row
    # a corner
    variable una_top {tt_025C_1v80 dfd_or8_una_top_mv_tt ss_100C_1v60 dfd_or8_una_top_mv_ss}

    # the netlist column of every row that fom reads
    variable netlist layout
}

# values.csv as a dict {row where} -> {value unit netlist}. signoff ends
# its lines in CR LF.
proc ivdo::fom::read_values {path} {
    if {![file readable $path]} {
        error "fom: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set header [string trim [lindex $lines 0]]
    if {$header ne "row,where,value,unit,netlist"} {
        error "fom: $path:1: header '$header' is not row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "fom: $path:$number: '$line' has [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq "" || ![string is double -strict $value]
                || [string tolower $value] in {nan inf -inf +inf}} {
            error "fom: $path:$number: '$line' is not ROW,WHERE,NUMBER,UNIT,NETLIST"
        }
        if {[dict exists $values [list $row $where]]} {
            error "fom: $path:$number: $row at $where is given twice"
        }
        dict set values [list $row $where] [list $value $unit $netlist]
    }
    return $values
}

# one row's value, which must be there, in its unit and measured on the
# layout's netlist
proc ivdo::fom::entry {values row where unit} {
    variable netlist
    if {![dict exists $values [list $row $where]]} {
        error "fom: no $row at $where"
    }
    lassign [dict get $values [list $row $where]] value stated from
    if {$stated ne $unit} {
        error "fom: $row at $where is in '$stated', not $unit"
    }
    if {$from ne $netlist} {
        error "fom: $row at $where is measured on the '$from' netlist, not $netlist"
    }
    return $value
}

# one figure's value, an entry that must be positive
proc ivdo::fom::value {values row where unit} {
    set value [entry $values $row $where $unit]
    if {!($value > 0)} {
        error "fom: $row at $where is $value $unit, not positive"
    }
    return $value
}

# fom of plan section 7.2 from the figures of both cells
proc ivdo::fom::formula {una una_fd power power_fd tp tp_fd} {
    foreach quantity [list $una $una_fd $power $power_fd $tp $tp_fd] {
        if {![string is double -strict $quantity] || !($quantity > 0)} {
            error "fom: '$quantity' is no positive figure"
        }
    }
    return [expr {(double($una) / $una_fd) / ((double($power) / $power_fd) * (double($tp) / $tp_fd) ** 2)}]
}

# The lines to print: one a corner where dfd_or8 has a delay row, in the
# order of the rows. Each is {corner fom} or {corner {} reason}.
proc ivdo::fom::corners {values} {
    variable figures
    variable una_top
    set tops $una_top
    set rows [dict create]
    foreach {figure unit fd dfd} $figures {
        dict set rows $figure [list $unit $fd $dfd]
    }
    set results {}
    foreach {corner delay} [lindex [dict get $rows tp] 2] {
        set found [dict create]
        foreach figure {una power tp} {
            lassign [dict get $rows $figure] unit fd dfd
            if {$figure in {una tp}} {
                if {![dict exists $dfd $corner]} {
                    error "fom: no $figure row of dfd_or8 at $corner"
                }
                set dfd [dict get $dfd $corner]
            }
            dict set found ${figure}_fd [value $values $fd $corner $unit]
            if {$figure ne "una"} {
                dict set found $figure [value $values $dfd $corner $unit]
                continue
            }

            # dfd_or8's UNA, or its difference at VDD in its place
            if {![dict exists $tops $corner]} {
                error "fom: no una_top_mv row of dfd_or8 at $corner"
            }
            set una_top [dict get $tops $corner]
            set has_una [dict exists $values [list $dfd $corner]]
            set has_top [dict exists $values [list $una_top $corner]]
            if {$has_una && $has_top} {
                error "fom: values.csv holds both $dfd and $una_top at $corner"
            }
            if {$has_una} {
                dict set found una [value $values $dfd $corner $unit]
            } elseif {$has_top} {
                set top [entry $values $una_top $corner $unit]
                if {!($top < 0)} {
                    error "fom: $una_top at $corner is $top $unit, not below 0"
                }
                dict set found top $top
            } else {
                error "fom: no $dfd at $corner, and no $una_top there to say why"
            }
        }
        if {[dict exists $found top]} {
            set una [lindex [dict get $rows una] 2]
            lappend results [list $corner {} "values.csv holds no [dict get $una $corner] there,\
                only $una_top = [dict get $found top] mV, the difference at VDD where no pulse up to VDD flips X"]
            continue
        }
        dict with found {}
        lappend results [list $corner [formula $una $una_fd $power $power_fd $tp $tp_fd]]
    }
    return $results
}

proc ivdo::fom::main {argv} {
    variable root
    if {[llength $argv] > 1} {
        error "usage: fom.tcl \[VALUES_CSV\]"
    }
    set path [lindex $argv 0]
    if {$path eq ""} {
        set path [file join $root build signoff ivdo spec values.csv]
    }
    foreach result [corners [read_values $path]] {
        lassign $result corner fom reason
        if {$fom eq ""} {
            puts "fom dfd_or8 over fd_or8 at $corner: not defined, $reason"
        } else {
            puts "fom dfd_or8 over fd_or8 at $corner = [format %.4g $fom]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ivdo::fom::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
