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

# one ngspice run, in the run folder, with one thread and any further lines of .spiceinit
proc ::bench::ngspice {deck log {settings {}}} {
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
    set status [catch {
        exec sh -c "cd '$folder' && ngspice -b '[file tail $deck]' > '$log' 2>&1"
    } message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $deck: $message (log $log)"
    }
    foreach pattern {{*Error:*} {*ERROR:*} {*Transient solution failed*} {*timestep too small*} {*simulation(s) aborted*}} {
        if {[string match $pattern $text]} {
            error "ngspice reported a failure in $log"
        }
    }
    return $text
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
