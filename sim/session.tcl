# ==========================================================================
#  session.tcl -- one interactive ngspice session driven from Tcl
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval ivdo::session {
    # Lines that void a command besides ivdo::ngspice::failures. ngspice
    # prints a failed measure and an unknown vector only as warnings here.
    variable failures {
        {failed!}
        {out of interval}
        {not available or has zero length}
        {no such vector}
        {no such command}
        {is not a valid}
        {undefined parameter}
        {unable to open}
        {cannot open}
        {too (few|many) parameters}
        {too many args}
        {redefinition}
    }

    variable marker "ivdo-session-done"
}

# start ngspice on a deck in a fresh folder, without waiting for it
proc ivdo::session::launch {folder deck} {
    if {[auto_execok ngspice] eq ""} {
        error "session: ngspice not found on PATH"
    }
    set folder [ivdo::ngspice::prepare [file dirname $folder] [file tail $folder] $deck]
    set handle [::open [file join $folder .spiceinit] a]
    puts $handle "set noaskquit"
    ::close $handle

    # .spiceinit and HOME in the run folder, so neither the user's nor a
    # caller's start-up file (which may set ng_nomodcheck) is read. stderr
    # goes to a file of its own, as in ivdo::ngspice::start, and is read
    # after each command.
    set errors [file join $folder stderr.txt]
    set command [list env OMP_NUM_THREADS=1 HOME=$folder SPICE_USERINIT_DIR=$folder \
        TERM=dumb ngspice -p deck.spice 2> $errors]
    set here [pwd]
    cd $folder
    set failed [catch {::open |$command r+} channel]
    cd $here
    if {$failed} {
        error "session: cannot start ngspice in $folder: $channel"
    }
    fconfigure $channel -buffering line -translation auto

    set log [::open [file join $folder session.log] w]
    fconfigure $log -buffering line
    return [dict create channel $channel log $log folder $folder \
        errors [::open $errors r]]
}

# start ngspice on a deck in a fresh folder and wait for the deck to load
proc ivdo::session::start {folder deck} {
    set session [launch $folder $deck]
    if {[catch {command $session "echo deck loaded"} message]} {
        stop $session
        error $message
    }
    return $session
}

# send command lines, then the marker that ends their output
proc ivdo::session::send {session text} {
    variable marker
    set channel [dict get $session channel]
    puts [dict get $session log] "> $text"
    if {[catch {
        puts $channel $text
        puts $channel "echo $marker"
        flush $channel
    } message]} {
        error "session: ngspice in [dict get $session folder] stopped: $message"
    }
}

# Send one or more command lines and wait for their output. Any line that
# marks a failure, or the end of ngspice, is an error naming the command.
proc ivdo::session::command {session text} {
    send $session $text
    lassign [lines $session {}] done output
    return [judge $session $text $output $done]
}

# Output lines up to the marker, added to those read so far. Returns
# {done lines}; done is 0 where the lines ran out first, at the end of
# ngspice or, on a non-blocking channel, of what has come so far.
proc ivdo::session::lines {session output} {
    variable marker
    while {[gets [dict get $session channel] line] >= 0} {
        if {[string trim $line] eq $marker} {
            return [list 1 $output]
        }
        puts [dict get $session log] $line
        lappend output $line
    }
    return [list 0 $output]
}

# a command's output lines, checked with its stderr; the output as text
proc ivdo::session::judge {session text output done} {
    variable failures

    # stderr is unbuffered, so all of this command's is written by now
    set errors {}
    foreach line [split [read [dict get $session errors]] \n] {
        if {$line eq ""} continue
        puts [dict get $session log] "stderr: $line"
        lappend errors $line
    }
    if {!$done} {
        error "session: ngspice in [dict get $session folder] ended during '[first_line $text]'"
    }

    set patterns [concat $ivdo::ngspice::failures $failures]
    foreach line [concat $output $errors] {
        # the prompt echoes each command, whose words must not match
        if {[regexp {^(ngspice \d+ ->|<)} $line]} continue
        foreach pattern $patterns {
            if {[regexp -nocase -- $pattern $line]} {
                error "session: '[first_line $text]' failed: [string trim $line]\
                    (log [file join [dict get $session folder] session.log])"
            }
        }
    }
    return [join $output \n]
}

proc ivdo::session::first_line {text} {
    return [lindex [split [string trim $text] \n] 0]
}

# one meas line; its value, which must be a finite number
proc ivdo::session::measure {session line} {
    if {![regexp {^\s*meas\w*\s+\w+\s+(\w+)\s} $line - name]} {
        error "session: '$line' is no meas line"
    }
    return [value [command $session $line] $name]
}

# value printed as 'name = number' in a command's output
proc ivdo::session::value {output name} {
    foreach line [split $output \n] {
        if {[regexp -nocase "^\\s*${name}\\s*=\\s*(\\S+)" $line - value]} {
            if {![ivdo::ngspice::finite $value]} {
                error "session: $name is '$value', not a finite number"
            }
            return $value
        }
    }
    error "session: no value of $name in the output"
}

proc ivdo::session::stop {session} {
    set channel [dict get $session channel]
    catch {
        puts $channel quit
        flush $channel
    }
    catch {::close $channel}
    ::close [dict get $session errors]
    ::close [dict get $session log]
}

# --------------------------------------------------------------------------
#  sessions side by side
# --------------------------------------------------------------------------

# Run jobs {key folder deck}, at most `jobs` sessions at once. After the
# deck loads, and after each command, `step` is called as
# {*}$step KEY INDEX OUTPUT (INDEX 0 for the load) and returns the next
# command, or "" when the job is done. Output is read from every session
# as it comes, so no session stalls on a full pipe while another is
# awaited. Returns a dict key -> "" for a finished job or its error.
proc ivdo::session::parallel {list jobs step} {
    variable tasks
    variable outcomes
    variable running
    variable turn
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "session: job count '$jobs' is not a positive integer"
    }
    if {$jobs > $ivdo::ngspice::cap} {
        error "session: job count $jobs is over the cap of $ivdo::ngspice::cap"
    }

    set outcomes [dict create]
    foreach job $list {
        set key [lindex $job 0]
        if {[dict exists $outcomes $key]} {
            error "session: job $key given twice"
        }
        dict set outcomes $key waiting
    }

    set tasks    [dict create]
    set running  0
    set queue    $list
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $jobs} {
            set queue [lassign $queue job]
            lassign $job key folder deck
            dict set outcomes $key running
            if {[catch {launch $folder $deck} session]} {
                dict set outcomes $key $session
                continue
            }
            incr running
            post $key $session 0 "echo deck loaded" $step
        }
        if {$running > 0} {
            set turn 0
            vwait [namespace current]::turn
        }
    }
    return $outcomes
}

# send a command of a job and read its output as it comes
proc ivdo::session::post {key session index text step} {
    variable tasks
    set channel [dict get $session channel]
    if {[catch {send $session $text} message]} {
        close_job $key $session $message
        return
    }
    dict set tasks $channel [dict create key $key session $session index $index \
        text $text step $step output {}]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::gather $channel]
}

# lines of one session; at the marker, the job's next step
proc ivdo::session::gather {channel} {
    variable tasks
    set task [dict get $tasks $channel]
    dict with task {}

    lassign [lines $session $output] done output
    if {!$done && ![eof $channel]} {
        dict set tasks $channel output $output
        return
    }

    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    dict unset tasks $channel
    if {[catch {
        set result [judge $session $text $output $done]
        set next [{*}$step $key $index $result]
    } message]} {
        close_job $key $session $message
    } elseif {$next eq ""} {
        close_job $key $session ""
    } else {
        post $key $session [incr index] $next $step
    }
}

# end a job's session with its outcome
proc ivdo::session::close_job {key session outcome} {
    variable outcomes
    variable running
    variable turn
    stop $session
    dict set outcomes $key $outcome
    incr running -1
    incr turn
}
