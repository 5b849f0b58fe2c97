# ==========================================================================
#  ngspice.tcl -- one-thread ngspice runs in their own folders
# ==========================================================================

namespace eval ivdo::ngspice {
    # most runs at once, whatever nproc says
    variable cap 16

    # Log lines that mark a failed run, matched without regard to case. The
    # BSIM4 line is the wording of ngspice-45 when the model check rejects
    # a size (tests/fixtures/bsim4_check). The check is skipped where its
    # log file cannot be opened, and a rejected size would then run.
    variable failures {
        {\merror\M}
        {\mfatal\M}
        {could not find}
        {singular}
        {timestep too small}
        {detected during bsim4\S* parameter checking}
        {parameter checking skipped}
        {simulation\(s\) aborted}
        {no simulations run}
    }

    # Leave ng_nomodcheck unset: it skips the BSIM4 parameter check, and a
    # size the models reject would then run and print a current.
    variable spiceinit "set ngbehavior=hsa\nset num_threads=1\n"

    variable runs     [dict create]
    variable logs     [dict create]
    variable running  0
    variable finished 0

    # most runs in flight at once in the last call of parallel
    variable peak     0
}

# job count: nproc, capped
proc ivdo::ngspice::jobs {} {
    variable cap
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        set count 1
    }
    return [expr {min($count, $cap)}]
}

# most runs in flight at once in the last call of parallel
proc ivdo::ngspice::peak {} {
    variable peak
    return $peak
}

# fresh run folder holding the deck and a local .spiceinit
proc ivdo::ngspice::prepare {root name deck} {
    variable spiceinit
    set folder [file normalize [file join $root $name]]
    file delete -force $folder
    file mkdir $folder

    set handle [open [file join $folder deck.spice] w]
    puts -nonewline $handle $deck
    close $handle

    set handle [open [file join $folder .spiceinit] w]
    puts -nonewline $handle $spiceinit
    close $handle
    return $folder
}

# a finite decimal number; Tcl's own test also takes nan and inf
proc ivdo::ngspice::finite {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# name = value lines of a log, finite numbers only
proc ivdo::ngspice::measures {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)} $line - name value]
                && [finite $value]} {
            dict set found $name $value
        }
    }
    return $found
}

# measures of a finished run, or an error naming what went wrong; the
# failure patterns are looked for in stdout and stderr alike, measures in
# stdout only
proc ivdo::ngspice::check {name folder log status expected {errors ""}} {
    variable failures
    set where "ngspice: run $name ($folder)"

    set marked {}
    foreach line [concat [split $log \n] [split $errors \n]] {
        foreach pattern $failures {
            if {[regexp -nocase -- $pattern $line]} {
                lappend marked [string trim $line]
                break
            }
        }
    }
    if {[llength $marked] > 0} {
        error "$where: [join [lrange $marked 0 3] {; }]"
    }
    if {$status != 0} {
        error "$where: exit status $status"
    }
    return [expect $where $log $expected]
}

# measures of an output already checked for failures; each expected one
# must be there
proc ivdo::ngspice::expect {where log expected} {
    set found [measures $log]
    if {[dict size $found] == 0} {
        error "$where: no measure in the log"
    }
    foreach measure $expected {
        if {![dict exists $found $measure]} {
            error "$where: missing measure $measure"
        }
    }
    return $found
}

# start one run in the background
proc ivdo::ngspice::start {key} {
    variable runs
    variable logs
    variable running
    variable peak
    set folder [dict get $runs $key folder]
    dict set logs $key ""
    dict set runs $key started [clock milliseconds]

    # The pipe is opened from the run folder so ngspice reads its .spiceinit;
    # HOME points there too so no user .spiceinit is read. stderr goes to a
    # file of its own: the model check writes warnings there unbuffered,
    # which can land in the middle of a buffered measure line.
    set command [list env OMP_NUM_THREADS=1 HOME=$folder ngspice -b deck.spice \
        2> [file join $folder stderr.txt]]
    set here [pwd]
    cd $folder
    set failed [catch {open |$command r} channel]
    cd $here
    if {$failed} {
        dict append logs $key "cannot start ngspice: $channel\n"
        finish $key 127
        return
    }

    # A run that failed to start never ran, so only an open pipe counts.
    incr running
    set peak [expr {max($peak, $running)}]
    fconfigure $channel -blocking 0 -translation auto
    fileevent $channel readable [list [namespace current]::collect $key $channel]
}

# log output of one run; close it at the end of its output
proc ivdo::ngspice::collect {key channel} {
    variable logs
    variable running

    # An error here would stop the event loop's caller for good, so any
    # error ends the run as a failure.
    if {[catch {
        dict append logs $key [read $channel]
        set done [eof $channel]
    } message]} {
        dict append logs $key "\nerror: reading ngspice output: $message\n"
        set done 1
    }
    if {!$done} return

    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status 1
            dict append logs $key "\nerror: $message\n"
        }
    }
    incr running -1
    finish $key $status
}

# write the log and check the run
proc ivdo::ngspice::finish {key status} {
    variable runs
    variable logs
    variable finished
    set folder   [dict get $runs $key folder]
    set expected [dict get $runs $key expected]
    set log      [dict get $logs $key]
    set seconds  [format %.3f [expr {([clock milliseconds] - [dict get $runs $key started]) / 1000.0}]]

    if {[catch {
        set handle [open [file join $folder ngspice.log] w]
        puts -nonewline $handle $log
        close $handle
        set errors ""
        set path [file join $folder stderr.txt]
        if {[file exists $path]} {
            set handle [open $path r]
            set errors [read $handle]
            close $handle
        }
        check $key $folder $log $status $expected $errors
    } result]} {
        set outcome [dict create ok 0 error $result folder $folder seconds $seconds]
    } else {
        set outcome [dict create ok 1 measures $result folder $folder seconds $seconds]
    }
    dict set runs $key outcome $outcome
    set finished 1
}

# Run decks in parallel, at most jobs at a time, and jobs no more than the
# cap. Each run is a list {name deck expected}. Returns a dict name ->
# outcome, where an outcome is {ok 1 measures DICT folder PATH seconds S} or
# {ok 0 error TEXT folder PATH seconds S}, S being the run's own wall time
# from start to finish.
proc ivdo::ngspice::parallel {root list {jobs {}}} {
    variable runs
    variable logs
    variable running
    variable finished
    variable peak
    variable cap
    set peak 0
    if {$jobs eq ""} {
        set jobs [jobs]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "ngspice: job count '$jobs' is not a positive integer"
    }
    if {$jobs > $cap} {
        error "ngspice: job count $jobs is over the cap of $cap runs at once"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice: ngspice not found on PATH"
    }

    # run folders
    set runs [dict create]
    set logs [dict create]
    foreach run $list {
        lassign $run name deck expected
        if {[dict exists $runs $name]} {
            error "ngspice: run name $name given twice"
        }
        set folder [prepare $root $name $deck]
        dict set runs $name [dict create folder $folder expected $expected]
    }

    # at most jobs running at once
    set running 0
    set queue [dict keys $runs]
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $jobs} {
            set queue [lassign $queue key]
            start $key
        }
        if {$running > 0} {
            set finished 0
            vwait [namespace current]::finished
        }
    }

    # outcomes
    set outcomes [dict create]
    dict for {name run} $runs {
        dict set outcomes $name [dict get $run outcome]
    }
    return $outcomes
}

# one run; an error on any failure, else its measures
proc ivdo::ngspice::run {root name deck expected} {
    set outcome [dict get [parallel $root [list [list $name $deck $expected]] 1] $name]
    if {![dict get $outcome ok]} {
        error [dict get $outcome error]
    }
    return [dict get $outcome measures]
}
