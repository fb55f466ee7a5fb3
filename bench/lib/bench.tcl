# Shared by the benches' Tcl commands and post scripts

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root measure]
package require whelo_measure

namespace eval ::bench {}

proc ::bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this through signoff"
    }
    return $::env($name)
}

# figures go out as "name = number", the form signoff reads
proc ::bench::figure {name value {format %.6g}} {
    if {![string is double -strict $value]} {
        error "figure $name is '$value', not a number"
    }
    puts [format "%s = $format" $name $value]
}

# ngspice runs
#
# A run starts in the background and is waited for by its id, so a bench can keep several going in
# their own folders. No more than WHELO_JOBS of them (5 unless set) run at once, and a run that
# fails stops every other before the error is raised, so no orphan keeps a core busy.
namespace eval ::bench {
    variable queue {}
    variable running [dict create]
    variable outcome
    variable count 0
    variable seconds 0.0
}

proc ::bench::Limit {} {
    set limit 5
    if {[info exists ::env(WHELO_JOBS)] && $::env(WHELO_JOBS) ne ""} {
        set limit $::env(WHELO_JOBS)
        if {![string is integer -strict $limit] || $limit < 1} {
            error "WHELO_JOBS is '$limit', not a count of runs"
        }
    }
    return $limit
}

# bench::start DECK LOG ?SETTINGS?: queue one ngspice run in the deck's folder, with one thread and
# any further lines of .spiceinit, and return its id
proc ::bench::start {deck log {settings {}} {place end}} {
    variable queue
    variable count
    set folder [file dirname $deck]
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "set ngbehavior=hsa"

    # Without ng_nomodcheck the BSIM4 check sets A2 to 1 and A1 to 0 in some ff bins, which moved the
    # ring by up to 0.3% at ff_hot against the deck benches, which signoff runs with it set.
    puts $init "set ng_nomodcheck"
    puts $init "set norefvalue"
    foreach line $settings {
        puts $init $line
    }
    close $init
    set id [incr count]
    set queue [linsert $queue $place [list $id $deck $log]]
    Launch
    return $id
}

proc ::bench::Launch {} {
    variable queue
    variable running
    while {[llength $queue] > 0 && [dict size $running] < [Limit]} {
        set queue [lassign $queue job]
        lassign $job id deck log
        set folder [file dirname $deck]

        # ngspice writes into the pipe, which the bench copies to the log, so the pipe ends only when
        # ngspice does and closing it never waits on a run that is still going
        set channel [open |[list sh -c "cd '$folder' && exec ngspice -b '[file tail $deck]' 2>&1"] r]
        set copy [open $log w]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list ::bench::Finished $id $channel $copy $deck $log]
        dict set running $id [list $channel [clock milliseconds] $copy]
    }
}

proc ::bench::Finished {id channel copy deck log} {
    variable running
    variable outcome
    puts -nonewline $copy [read $channel]
    if {![eof $channel]} {
        return
    }
    close $copy
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set seconds [expr {([clock milliseconds] - [lindex [dict get $running $id] 1]) / 1000.0}]
    set ::bench::seconds [expr {$::bench::seconds + $seconds}]
    dict unset running $id
    set outcome($id) [list $status $message $deck $log $seconds]

    # Launch from the event loop's idle time, after a waiting bench has had the chance to queue its next
    # run ahead of the others.
    after idle ::bench::Launch
}

# bench::wait ID: wait for a run, and return its log's text and its time in seconds
proc ::bench::wait {id} {
    variable outcome
    variable queue
    if {![info exists outcome($id)] && [lsearch -index 0 -exact $queue $id] < 0
            && ![dict exists $::bench::running $id]} {
        error "bench::wait: no run $id"
    }
    while {![info exists outcome($id)]} {
        vwait ::bench::outcome($id)
    }
    lassign $outcome($id) status message deck log seconds
    if {[catch {
        set channel [open $log]
        set text [read $channel]
        close $channel
    } problem]} {
        stop
        error "ngspice left no log for $deck: $problem"
    }
    if {$status} {
        stop
        error "ngspice failed on $deck: $message (log $log)"
    }
    foreach pattern {{*Error:*} {*ERROR:*} {*Transient solution failed*} {*timestep too small*} {*simulation(s) aborted*}} {
        if {[string match $pattern $text]} {
            stop
            error "ngspice reported a failure in $log"
        }
    }
    list $text $seconds
}

# bench::stop: end every run still going or queued
proc ::bench::stop {} {
    variable queue
    variable running
    set queue {}
    dict for {id entry} $running {
        lassign $entry channel began copy
        foreach process [pid $channel] {
            catch {exec kill $process}
        }
        catch {close $channel}
        catch {close $copy}
    }
    set running [dict create]
}

# one ngspice run, waited for, returning its log's text; it goes ahead of any queued run
proc ::bench::ngspice {deck log {settings {}}} {
    lindex [wait [start $deck $log $settings 0]] 0
}

# the header, the cells from signoff, the hand-written top and the fixtures
proc ::bench::preamble {title} {
    global root
    set lines [list "* $title"]
    lappend lines ".include [env SIGNOFF_HEADER]"
    lappend lines ".include [env SIGNOFF_NETLIST]"
    lappend lines ".include $root/cells/whelo.spice"
    lappend lines ".include $root/bench/fixtures.spice"
    join $lines \n
}

# a post script's own arguments, refused unless there are exactly count of them
proc ::bench::arguments {usage count} {
    if {[llength $::argv] != $count} {
        puts stderr "usage: [file tail $::argv0] $usage"
        exit 2
    }
    return $::argv
}
