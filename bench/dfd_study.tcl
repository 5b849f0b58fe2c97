# ==========================================================================
#  dfd_study.tcl -- dfd circuit study: variants of both forms, five corners
# ==========================================================================
# usage: tclsh bench/dfd_study.tcl -out DIR [-jobs N] [-only NAME,...]
#                                  [-corners C,...] [-variants FILE]
#
# Each variant is a form of the diode-footed OR8 with some sizes changed,
# some netlist lines edited and a VREF rule. Its schematic is written by
# cells/schematic.tcl from the size file with the changes applied, and the
# study bench measures it on that schematic at each study corner. The fd
# cell is measured on its extracted netlist beside them, since the delay
# limit is a multiple of its delay. DIR gets one folder a run and
# table.txt, one row a variant and corner with each limit's verdict.

namespace eval ivdo::dfd {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $ivdo::dfd::root cells schematic.tcl]
source [file join $ivdo::dfd::root sim corners.tcl]
source [file join $ivdo::dfd::root bench figures.tcl]

namespace eval ivdo::dfd {
    # the plan's three study corners and the two skewed ones, where the
    # delay (fs) and the precharge fight of M5 and MP (sf) are worst
    variable corners {tt_025C_1v80 ss_100C_1v60 ff_100C_1v95 fs_025C_1v80 sf_025C_1v80}
    variable fd      ivdo__fd_or8_1
    variable driver  sky130_fd_sc_hd__clkbuf_4

    # Limits of plan section 7.2 that the study holds every form to:
    #   figure             sense  limit
    variable limits {
        hold_x_pct         max    10
        x_prehigh_pct      max    10
        x_high_pct         min    90
        x_high_long_pct    min    90
        leak_eval_nw       max    100
        leak_pre_nw        max    100
        leak_evaluated_nw  max    100
        una_mv             min    600
        x_kick_ns          max    0.5
        tp_ratio           max    3
    }
}

# ==========================================================================
#  variants
# ==========================================================================

# A variants file holds lines
#   variant NAME FORM VREF {DEVICE KIND W L ...} {EDIT ...} NOTE
# where each EDIT is {PATTERN REPLACEMENT}, a regsub on the written
# schematic, or {+ LINE}, a line added before .ends; VREF is a value or an
# expression of vdd.
proc ivdo::dfd::variants {path} {
    if {![file readable $path]} {
        error "dfd: cannot read variants $path"
    }
    set text [read_file $path]
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} count] || $count != 7 || [lindex $line 0] ne "variant"} {
            error "dfd: $path:$number: expected 'variant NAME FORM VREF SIZES EDITS NOTE'"
        }
        lassign $line - name form vref sizes edits note
        if {[dict exists $found $name]} {
            error "dfd: $path:$number: variant $name is given twice"
        }
        if {[llength $sizes] % 4 != 0} {
            error "dfd: $path:$number: sizes of $name are not DEVICE KIND W L groups"
        }
        foreach edit $edits {
            if {[llength $edit] != 2} {
                error "dfd: $path:$number: edit '$edit' of $name is not {PATTERN REPLACEMENT}"
            }
        }
        dict set found $name [dict create form $form vref $vref sizes $sizes edits $edits note $note]
    }
    if {[dict size $found] == 0} {
        error "dfd: $path holds no variant"
    }
    return $found
}

# schematic text of one variant; every edit must change the text
proc ivdo::dfd::schematic {variant} {
    variable root
    ivdo::sizes::load [file join $root cells sizes.tcl]
    set form [dict get $variant form]
    if {$form ni [ivdo::sizes::schematics] || [lindex [ivdo::sizes::name_parts $form] 0] ne "dfd"} {
        error "dfd: $form is no dfd form of the size file"
    }
    foreach {device kind w l} [dict get $variant sizes] {
        ivdo::sizes::resize $form $device $kind $w $l "variant"
    }
    set text [ivdo::schematic::netlist $form]
    foreach edit [dict get $variant edits] {
        lassign $edit pattern replacement
        if {$pattern eq "+"} {
            set pattern {^(\.ends .*)$}
            set replacement "[string map {\\ \\\\ & \\&} $replacement]\n\\1"
        }
        if {[regsub -all -line -- $pattern $text $replacement text] == 0} {
            error "dfd: edit '$pattern' changes nothing in $form"
        }
    }
    return $text
}

# ==========================================================================
#  runs
# ==========================================================================

# Run commands side by side, at most jobs at once; each is {key folder
# argv}. Returns key -> figures dict, or key -> {error MESSAGE FIGURES}
# with the figures the bench printed before it failed.
proc ivdo::dfd::pool {commands jobs} {
    variable state
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "dfd: jobs '$jobs' is not a positive count"
    }
    if {$jobs > $ivdo::ngspice::cap} {
        error "dfd: jobs $jobs is over the cap of $ivdo::ngspice::cap runs at once"
    }
    set state(waiting) $commands
    set state(running) 0
    set state(results) [dict create]
    while {[llength $state(waiting)] || $state(running)} {
        while {$state(running) < $jobs && [llength $state(waiting)]} {
            set command [lindex $state(waiting) 0]
            set state(waiting) [lrange $state(waiting) 1 end]
            lassign $command key folder argv
            file mkdir $folder
            set channel [open |[concat $argv [list 2> [file join $folder stderr.txt]]] r]
            fconfigure $channel -blocking 0
            set state(out,$channel) {}
            fileevent $channel readable [list ivdo::dfd::gather $channel $key $folder]
            incr state(running)
        }
        vwait ivdo::dfd::state(running)
    }
    return $state(results)
}

# One run's output as it comes; at its end, its result. Any error here
# ends that run as a failure, since an error in an event handler would
# leave the pool waiting for good.
proc ivdo::dfd::gather {channel key folder} {
    variable state
    if {[catch {
        append state(out,$channel) [read $channel]
        set done [eof $channel]
    } message]} {
        catch {close $channel}
        finish $key [list error "reading the bench's output: $message" {}]
        return
    }
    if {!$done} return
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set text $state(out,$channel)
    unset state(out,$channel)
    if {[catch {
        set handle [open [file join $folder figures.txt] w]
        puts -nonewline $handle $text
        close $handle
    } written]} {
        finish $key [list error "writing figures.txt: $written" {}]
        return
    }
    if {$failed} {
        set reason [string trim [lindex [split [read_file [file join $folder stderr.txt]] \n] 0]]
        if {$reason eq ""} {
            set reason $message
        }
        set partial {}
        if {[string trim $text] ne "" && [catch {figures $text} partial]} {
            set partial {}
        }
        finish $key [list error $reason $partial]
    } elseif {[catch {figures $text} parsed]} {
        finish $key [list error $parsed {}]
    } else {
        finish $key $parsed
    }
}

proc ivdo::dfd::finish {key result} {
    variable state
    dict set state(results) $key $result
    incr state(running) -1
}

# a file's text, empty when it cannot be read
proc ivdo::dfd::read_file {path} {
    if {![file readable $path]} {
        return ""
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# 'name = value' lines to a dict; any other line is an error
proc ivdo::dfd::figures {text} {
    set found [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} [string trim $line] - name value]} {
            error "dfd: bench line '$line' is not 'name = value'"
        }
        dict set found $name [ivdo::figures::number $name $value]
    }
    if {[dict size $found] == 0} {
        error "dfd: the bench printed no figure"
    }
    return $found
}

# whether the study holds a figure to a limit
proc ivdo::dfd::limited {name} {
    variable limits
    foreach {figure sense limit} $limits {
        if {$figure eq $name} {
            return 1
        }
    }
    return 0
}

# Verdict of one figure: ok, miss, or - where the row has no such figure.
# A run whose UNA difference stayed negative up to VDD prints una_top_mv
# in place of una_mv, which then misses.
proc ivdo::dfd::verdict {figures name} {
    variable limits
    foreach {figure sense limit} $limits {
        if {$figure ne $name} continue
        if {![dict exists $figures $name]} {
            if {$name eq "una_mv" && [dict exists $figures una_top_mv]} {
                return miss
            }
            return -
        }
        set value [dict get $figures $name]
        if {($sense eq "max" && $value <= $limit) || ($sense eq "min" && $value >= $limit)} {
            return ok
        }
        return miss
    }
    error "dfd: no limit on $name"
}

# Delay over fd's at the same corner, as tp_ratio, in every result that
# has a delay; a failed fd run leaves no reference and is an error.
proc ivdo::dfd::ratios {results} {
    dict for {key figures} $results {
        lassign $key name corner
        if {$name eq "fd"} continue
        if {![dict exists $results [list fd $corner]]} {
            error "dfd: no fd run at $corner"
        }
        set reference [dict get $results [list fd $corner]]
        if {[lindex $reference 0] eq "error"} {
            error "dfd: the fd run at $corner failed: [lindex $reference 1]"
        }
        set failure {}
        if {[lindex $figures 0] eq "error"} {
            lassign $figures - failure figures
        }
        if {[dict exists $figures tp_ps]} {
            dict set figures tp_ratio [expr {double([dict get $figures tp_ps]) / [dict get $reference tp_ps]}]
        }
        if {$failure ne ""} {
            set figures [list error $failure $figures]
        }
        dict set results $key $figures
    }
    return $results
}

# ==========================================================================
#  table
# ==========================================================================

proc ivdo::dfd::table {variants results corners} {
    variable limits
    set columns {tp_ps tp_ratio hold_x_pct x_prehigh_pct x_high_pct x_high_long_pct
        dyn_low_mv leak_eval_nw leak_pre_nw leak_evaluated_nw leak_prehigh_nw
        eclk_fj x_kick_ns x_kick_peak_pct kg_restore_pct kg_kick_pct una_mv una_top_mv}
    set lines [list \
        "# dfd circuit study: one row a variant and corner" \
        "# Generated by bench/dfd_study.tcl; do not edit. A figure past its" \
        "# limit is marked *; the last column counts the misses." \
        "# limits: [join [lmap {f s l} $limits {expr {"$f $s $l"}}] {, }]" \
        ""]
    lappend lines [format "%-14s %-13s %-7s %s misses" variant corner vref [join $columns " "]]
    dict for {name variant} $variants {
        foreach corner $corners {
            set key [list $name $corner]
            if {![dict exists $results $key]} continue
            set figures [dict get $results $key]
            set failure {}
            if {[lindex $figures 0] eq "error"} {
                lassign $figures - failure figures
            }
            set cells {}
            set misses 0
            foreach column $columns {
                set text -
                if {[dict exists $figures $column]} {
                    set text [format %.4g [dict get $figures $column]]
                }
                if {[limited $column] && [verdict $figures $column] eq "miss"} {
                    append text *
                    incr misses
                }
                lappend cells $text
            }
            set row [format "%-14s %-13s %-7s %s %d" $name $corner \
                [dict get $variant vref] [join $cells " "] $misses]
            if {$failure ne ""} {
                append row " error: $failure"
            }
            lappend lines $row
        }
    }
    return [join $lines \n]
}

# ==========================================================================
#  command line
# ==========================================================================

proc ivdo::dfd::main {argv} {
    variable root
    variable corners
    variable fd
    variable driver
    set options [dict create -out {} -jobs 4 -only {} -corners [join $corners ,] \
        -variants [file join $root bench dfd_variants.tcl]]
    if {[llength $argv] % 2} {
        error "dfd: option '[lindex $argv end]' has no value"
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "dfd: unknown option '$key'"
        }
        dict set options $key $value
    }
    set out [dict get $options -out]
    if {$out eq ""} {
        error "usage: dfd_study.tcl -out DIR \[-jobs N\] \[-only NAME,...\] \[-corners C,...\] \[-variants FILE\]"
    }
    set chosen [split [dict get $options -corners] ,]
    foreach corner $chosen {
        if {$corner ni [ivdo::corners::names]} {
            error "dfd: unknown corner '$corner'"
        }
    }
    set variants [variants [dict get $options -variants]]
    set only [split [dict get $options -only] ,]
    foreach name $only {
        if {![dict exists $variants $name]} {
            error "dfd: no variant '$name'"
        }
    }
    set clkbuf [file join $root build extracted $driver.spice]

    set commands {}
    foreach corner $chosen {
        lappend commands [list [list fd $corner] [file join $out fd $corner] \
            [list [info nameofexecutable] [file join $root bench study.tcl] $fd \
                -corner $corner -dir [file join $out fd $corner]]]
    }
    dict for {name variant} $variants {
        if {$only ne "" && $name ni $only} continue
        file mkdir [file join $out $name]
        set netlist [file join $out $name schematic.spice]
        set handle [open $netlist w]
        puts -nonewline $handle [schematic $variant]
        close $handle
        foreach corner $chosen {
            set folder [file join $out $name $corner]
            lappend commands [list [list $name $corner] $folder \
                [list [info nameofexecutable] [file join $root bench study.tcl] \
                    [dict get $variant form] -corner $corner -netlist $netlist \
                    -netlist $clkbuf -vref [dict get $variant vref] -dir $folder]]
        }
    }
    set results [ratios [pool $commands [dict get $options -jobs]]]
    set table [table [dict merge [dict create fd {vref -}] $variants] $results $chosen]
    set handle [open [file join $out table.txt] w]
    puts $handle $table
    close $handle
    puts $table
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ivdo::dfd::main $argv} message]} {
        puts stderr "dfd: $message"
        exit 1
    }
}
