# ==========================================================================
#  run.tcl -- runs every test file and counts the results
# ==========================================================================

set tests [file dirname [file normalize [info script]]]
set root  [file dirname $tests]
cd $root

# listed misses
set misses [dict create]
set path [file join $tests misses.txt]
if {[catch {open $path r} handle]} {
    puts "cannot read $path: $handle"
    puts "0 passed, 1 failed"
    exit 1
}
foreach line [split [read $handle] \n] {
    set text [string trim $line]
    if {$text eq "" || [string index $text 0] eq "#"} continue
    regexp {^(\S+)\s*(.*)$} $text - name reason
    dict set misses $name $reason
}
close $handle

# test files
set files [lsort [glob -nocomplain -directory $tests *.test]]
set passed {}
set failed {}
set broken {}

foreach file $files {
    set tail [file tail $file]

    # Each file runs in its own tclsh; tcltest prints one line per passed,
    # failed or skipped test, and a summary that the names must add up to.
    set command [list [info nameofexecutable] $file -verbose pbse 2>@1]
    if {[catch {open |$command r} channel]} {
        lappend broken "$tail: cannot start: $channel"
        continue
    }
    set names(pass) {}
    set names(fail) {}
    set names(skip) {}
    set summary {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line - name]} {
            lappend names(pass) $name
            continue
        }
        puts $line
        if {[regexp {^==== (\S+) FAILED$} $line - name]} {
            lappend names(fail) $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line - name]} {
            lappend names(skip) $name
        } elseif {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line - total pass skip fail]} {
            set summary [list $total $pass $skip $fail]
        }
    }
    if {[catch {close $channel} message]} {
        lappend broken "$tail: $message"
        continue
    }

    # names against the summary
    set counted [list [expr {[llength $names(pass)] + [llength $names(skip)] + [llength $names(fail)]}] \
        [llength $names(pass)] [llength $names(skip)] [llength $names(fail)]]
    if {$summary eq ""} {
        lappend broken "$tail: no tcltest summary"
        continue
    }
    if {$summary ne $counted} {
        lappend broken "$tail: summary $summary does not match the test lines $counted"
        continue
    }

    # A skipped test did not run, so it counts as a failure.
    lappend passed {*}$names(pass)
    lappend failed {*}$names(fail) {*}$names(skip)
}

# listed misses against the results
set unlisted {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name -- [dict get $misses $name]"
    } else {
        lappend unlisted $name
    }
}
dict for {name reason} $misses {
    if {$name in $passed} {
        puts "listed miss now passes: $name"
    } elseif {$name ni $failed} {
        puts "listed miss not run: $name"
    }
}
foreach name $unlisted {
    puts "failed: $name"
}

# A test file that errors out counts as one failure under its own name.
foreach problem $broken {
    puts "test file error: $problem"
    lappend unlisted [lindex [split $problem :] 0]
}

if {[llength $passed] + [llength $failed] == 0} {
    puts "no test ran"
}
puts "[llength $passed] passed, [llength $unlisted] failed"
if {[llength $unlisted] > 0 || [llength $passed] + [llength $failed] == 0} {
    exit 1
}
exit 0
