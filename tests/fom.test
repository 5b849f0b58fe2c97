# ==========================================================================
#  fom.test -- figure of merit of dfd_or8 against fd_or8
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here     [file dirname [file normalize [info script]]]
set cases    [file join $here cases]
set root     [file dirname $here]
set fixture  [file join $here fixtures fom values.csv]
source [file join $root bench fom.tcl]

# exit status and output of the command line
proc fom_command {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root bench fom.tcl] {*}$args 2>@1} output]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "fom: $output"
        }
        set status [lindex $::errorCode 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# one figure of a values.csv, read here on its own; signoff ends its
# lines in CR LF
proc figure {path row where} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        set fields [split [string trimright $line \r] ,]
        if {[lindex $fields 0] eq $row && [lindex $fields 1] eq $where} {
            return [lindex $fields 2]
        }
    }
    error "no $row at $where in $path"
}

# The fixture holds no una_mv of dfd_or8 (see its README), so the formula
# is applied to fom_una_top.csv, the fixture with dfd_or8's una_mv at tt
# from the bench's output of the same run and its una_top_mv at ss.
set with_una [file join $cases fom_una_top.csv]

# plan section 7.2 in the test's own code, apart from the script, at tt
proc hand_tt {} {
    set tt tt_025C_1v80
    foreach {name row} {una dfd_or8_una_mv_tt una_fd fd_or8_una_mv power dfd_or8_power_uw
            power_fd fd_or8_power_uw tp dfd_or8_tp_ps_tt tp_fd fd_or8_tp_ps} {
        set $name [figure $::with_una $row $tt]
    }
    set ratio [expr {$tp / $tp_fd}]
    return [expr {($una / $una_fd) / ($power / $power_fd * $ratio * $ratio)}]
}

proc within {measured reference share} {
    set error [expr {abs($measured - $reference) / abs($reference)}]
    expr {$error <= $share ? "within" : "off by [format %.2f [expr {100 * $error}]] %"}
}

# fom at tt as the command line prints it
proc printed_tt {path} {
    lassign [fom_command $path] status output
    if {$status != 0} {
        error "fom failed: $output"
    }
    if {![regexp -line {^fom dfd_or8 over fd_or8 at tt_025C_1v80 = (\S+)$} $output - value]} {
        error "no fom at tt in '$output'"
    }
    return $value
}

test fom-formula-tt {fom at tt is within 0.1 % of the formula in the test's own code} -body {
    within [printed_tt $with_una] [hand_tt] 0.001
} -result within

test fom-not-defined-ss {fom at ss, where dfd_or8 has una_top_mv and no una_mv, is not defined} -body {
    lassign [fom_command $with_una] status output
    list $status [regexp -line {^fom dfd_or8 over fd_or8 at ss_100C_1v60: not defined, values.csv holds no dfd_or8_una_mv_ss there, only dfd_or8_una_top_mv_ss = } $output] \
        [regexp {at ss_100C_1v60 = } $output]
} -result {0 1 0}

# without una_top_mv a missing una_mv is no finding of the bench but a
# missing figure
test fom-no-una-ss {fom at ss with neither una_mv nor una_top_mv of dfd_or8 is an error} -body {
    fom_command [file join $cases fom_tt_una.csv]
} -result {1 {fom: no dfd_or8_una_mv_ss at ss_100C_1v60, and no dfd_or8_una_top_mv_ss there to say why}}

test fom-no-una-fixture {the fixture, with no UNA row of dfd_or8 at either corner, is an error} -body {
    fom_command $fixture
} -result {1 {fom: no dfd_or8_una_mv_tt at tt_025C_1v80, and no dfd_or8_una_top_mv_tt there to say why}}

# The fixture of run L2, whose rows are one a CI corner, is what make
# signoff reads: fom at tt from the formula in the test's own code, and
# at ss not defined
set fixture_l2 [file join $here fixtures fom values_L2.csv]

test fom-fixture-l2 {the fixture of run L2 gives fom at tt by the formula and none at ss} -body {
    set tt tt_025C_1v80
    foreach {name row} {una dfd_or8_una_mv_tt una_fd fd_or8_una_mv power dfd_or8_power_uw
            power_fd fd_or8_power_uw tp dfd_or8_tp_ps_tt tp_fd fd_or8_tp_ps} {
        set $name [figure $fixture_l2 $row $tt]
    }
    set hand [expr {($una / $una_fd) / ($power / $power_fd * ($tp / $tp_fd) ** 2)}]
    lassign [fom_command $fixture_l2] status output
    list $status [within [printed_tt $fixture_l2] $hand 0.001] \
        [regexp -line {^fom dfd_or8 over fd_or8 at ss_100C_1v60: not defined, .*only dfd_or8_una_top_mv_ss = -193.705 mV} $output]
} -result {0 within 1}

test fom-una-both {una_mv and una_top_mv of dfd_or8 at one corner are an error} -body {
    fom_command [file join $cases fom_una_both.csv]
} -result {1 {fom: values.csv holds both dfd_or8_una_mv_ss and dfd_or8_una_top_mv_ss at ss_100C_1v60}}

test fom-una-top-zero {a difference at VDD of 0 mV is an error} -body {
    fom_command [file join $cases fom_una_top_zero.csv]
} -result {1 {fom: dfd_or8_una_top_mv_ss at ss_100C_1v60 is 0 mV, not below 0}}

test fom-una-top {where dfd_or8 printed una_top_mv, the line gives it} -body {
    lassign [fom_command [file join $cases fom_una_top.csv]] status output
    list $status [regexp -line {at ss_100C_1v60: not defined, .*only dfd_or8_una_top_mv_ss = -193.705 mV} $output]
} -result {0 1}

# fd_or8's and dfd_or8's figures in each other's places
test fom-swapped-formula {fd_or8 and dfd_or8 swapped in the formula does not give the fom} -body {
    set tt tt_025C_1v80
    set values {}
    foreach row {fd_or8_una_mv dfd_or8_una_mv_tt fd_or8_power_uw dfd_or8_power_uw fd_or8_tp_ps dfd_or8_tp_ps_tt} {
        lappend values [figure $with_una $row $tt]
    }
    within [ivdo::fom::formula {*}$values] [hand_tt] 0.001
} -match glob -result {off by *}

# the same rows swapped in the file: fd_or8 then has no una_mv at ss
test fom-swapped-file {fd_or8 and dfd_or8 swapped in values.csv does not pass} -body {
    fom_command [file join $cases fom_swapped.csv]
} -result {1 {fom: no fd_or8_una_mv at ss_100C_1v60}}

# every row that fom reads must come from the layout's netlist
test fom-schematic-fd {a figure of fd_or8 from the schematic is an error} -body {
    fom_command [file join $cases fom_schematic_fd.csv]
} -result {1 {fom: fd_or8_power_uw at ss_100C_1v60 is measured on the 'schematic' netlist, not layout}}

test fom-schematic-dfd {a figure of dfd_or8 from the schematic is an error} -body {
    fom_command [file join $cases fom_schematic_dfd.csv]
} -result {1 {fom: dfd_or8_una_mv_tt at tt_025C_1v80 is measured on the 'schematic' netlist, not layout}}

test fom-schematic-top {dfd_or8's difference at VDD from the schematic is an error} -body {
    fom_command [file join $cases fom_schematic_top.csv]
} -result {1 {fom: dfd_or8_una_top_mv_ss at ss_100C_1v60 is measured on the 'schematic' netlist, not layout}}

test fom-formula-cells {the formula's own result for unequal cells, both orders} -body {
    list [format %.6g [ivdo::fom::formula 1200 800 20 10 600 200]] \
        [format %.6g [ivdo::fom::formula 800 1200 10 20 200 600]]
} -result {0.0833333 12}

test fom-missing-file {a missing values.csv is an error} -body {
    fom_command [file join $cases fom_nowhere.csv]
} -match glob -result {1 {fom: cannot read *fom_nowhere.csv}}

test fom-missing-fd {a missing figure of fd_or8 is an error} -body {
    fom_command [file join $cases fom_no_fd_power.csv]
} -match glob -result {1 {fom: no fd_or8_power_uw at tt_025C_1v80}}

test fom-missing-dfd-delay {a missing delay of dfd_or8 is an error} -body {
    fom_command [file join $cases fom_no_dfd_delay.csv]
} -match glob -result {1 {fom: no dfd_or8_tp_ps_ss at ss_100C_1v60}}

test fom-garbled-fields {a line short of a field is an error} -body {
    fom_command [file join $cases fom_garbled.csv]
} -match glob -result {1 {fom: *fom_garbled.csv:4: * has 4 fields, not 5}}

test fom-garbled-value {a value that is no number is an error} -body {
    fom_command [file join $cases fom_nan.csv]
} -match glob -result {1 {fom: *fom_nan.csv:3: * is not ROW,WHERE,NUMBER,UNIT,NETLIST}}

test fom-header {a file without the values.csv header is an error} -body {
    fom_command [file join $cases fom_header.csv]
} -match glob -result {1 {fom: *fom_header.csv:1: header * is not row,where,value,unit,netlist}}

test fom-unit {a figure in another unit is an error} -body {
    fom_command [file join $cases fom_unit.csv]
} -match glob -result {1 {fom: fd_or8_tp_ps at tt_025C_1v80 is in 'ns', not ps}}

test fom-twice {a figure given twice is an error} -body {
    fom_command [file join $cases fom_twice.csv]
} -match glob -result {1 {fom: *fom_twice.csv:*: fd_or8_una_mv at tt_025C_1v80 is given twice}}

cleanupTests
