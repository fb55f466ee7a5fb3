#!/usr/bin/env tclsh
# Runs every tests/*.test in its own interpreter and totals the results.
# A failure listed in tests/misses (test name, then its reason) is printed as
# a known miss and does not fail the run; any other failure, a crash, a test
# file that reports no total, or a listed miss that now passes does.

set here [file dirname [file normalize [info script]]]
set misses [dict create]
set missFile [file join $here misses]
if {[file exists $missFile]} {
    set channel [open $missFile]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            puts stderr "tests/misses: cannot read '$line'"
            exit 2
        }
        dict set misses $name $reason
    }
    close $channel
}

set passed 0
set failed 0
set skipped 0
set bad 0
set failures {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        puts "[file tail $file]: no total was reported, so the file counts as failed"
        incr bad
        continue
    }
    if {$total == 0} {
        puts "[file tail $file]: ran no test"
        incr bad
    }
    incr passed $p
    incr skipped $s
    incr failed $f
    lappend failures {*}[regexp -all -inline -line {^==== (\S+) .* FAILED$} $output]
}

set unlisted 0
foreach {line name} $failures {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        puts "failed: $name"
        incr unlisted
    }
}
dict for {name reason} $misses {
    if {[lsearch -exact [lmap {line n} $failures {set n}] $name] < 0} {
        puts "tests/misses lists $name, which did not fail: remove it"
        incr bad
    }
}

puts "$passed passed, $failed failed"
exit [expr {($unlisted > 0 || $bad > 0) ? 1 : 0}]
