# Tests of bench/listed_misses.tcl, the verdict of make lo, on printed runs in tests/cases/listed

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. bench listed_misses.tcl]
set listed [file join $here cases listed]

# exit status of the script on a printed run, with the tests' pending list unless given
proc verdict {output {pending pending} {name whelo}} {
    global script listed
    set status [catch {exec tclsh $script [file join $listed $output] [file join $listed $pending] $name} text options]
    if {$status == 0} {
        return 0
    }
    set code [lindex [dict get $options -errorcode] 0]
    if {$code ne "CHILDSTATUS"} {
        return "no exit status: $text"
    }
    lindex [dict get $options -errorcode] 2
}

test listed-all-met {a run whose rows are all met passes} -body {
    verdict all_met.txt
} -result 0

test listed-miss-listed {a miss listed under NAME:spec:ROW passes} -body {
    verdict listed_miss.txt
} -result 0

test listed-miss-unlisted {a miss that the pending list does not hold fails} -body {
    verdict unlisted_miss.txt
} -result 1

test listed-project-key {a project key without a colon does not cover a row of the configuration} -body {
    verdict project_key.txt
} -result 1

test listed-other-status {a row that is neither met nor missed fails} -body {
    verdict other_status.txt
} -result 1

test listed-no-rows {a run that judged no row did not finish, and fails} -body {
    verdict no_rows.txt
} -result 1

test listed-other-name {a miss listed for another configuration fails} -body {
    verdict listed_miss.txt pending whelo_core
} -result 1

test listed-missing-output {an output file that does not exist is an error} -body {
    verdict absent.txt
} -result 2

test listed-missing-pending {a pending list that does not exist is an error} -body {
    verdict listed_miss.txt absent
} -result 2

test listed-bad-name {a configuration name with a separator in it is an error} -body {
    verdict listed_miss.txt pending whelo:spec
} -result 2

cleanupTests
