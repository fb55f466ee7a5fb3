# Summary of the DAC carries and end currents over the mismatch samples of signoff sim runs
#
# usage: tclsh bench/post/dac_mismatch.tcl FOLDER ...
# Each FOLDER is a --out folder of "signoff sim signoff/whelo.toml dac_dc" with samples.
# Prints a markdown table of the carries, then one of ITAIL at codes 0 and 127.

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh [file tail [info script]] FOLDER ..."
    exit 2
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set carries {carry15_lsb carry31_lsb carry63_lsb}
set currents {itail0_ua itail127_ua}
set currentRows {}

proc statistics {list} {
    set count [llength $list]
    set mean [expr {[tcl::mathop::+ {*}$list] / double($count)}]
    set squares 0.0
    foreach value $list {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    # sample standard deviation, as signoff's sigma statistic uses
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

puts "| Corner | Carry | Samples | Seeds | Mean (LSB) | Sigma (LSB) | Min (LSB) | Max (LSB) | Mean + 3 sigma (LSB) |"
puts "|---|---|---|---|---|---|---|---|---|"

foreach folder $argv {
    set runs [lsort -dictionary [glob -nocomplain -type d [file join $folder spec dac_dc *_sample_*]]]
    if {[llength $runs] == 0} {
        puts stderr "dac_mismatch: no sample runs under $folder/spec/dac_dc"
        exit 1
    }
    set values [dict create]
    set seeds [dict create]
    foreach run $runs {
        if {![regexp {/([^/]+)_sample_\d+$} $run -> corner]} {
            puts stderr "dac_mismatch: cannot read the corner of $run"
            exit 1
        }
        if {![regexp {\.option seed=(\d+)} [read_text [file join $run run.sp]] -> seed]} {
            puts stderr "dac_mismatch: no seed in $run/run.sp"
            exit 1
        }
        dict lappend seeds $corner $seed
        set log [read_text [file join $run run.log]]
        foreach carry [concat $carries $currents] {
            set found [regexp -all -inline -line "^$carry = (\\S+)\\s*$" $log]
            if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
                puts stderr "dac_mismatch: $run/run.log has no single number for $carry"
                exit 1
            }
            dict lappend values $corner,$carry [lindex $found 1]
        }
    }
    foreach corner [dict keys $seeds] {
        set cornerSeeds [lsort -integer [dict get $seeds $corner]]
        set seedRange "[lindex $cornerSeeds 0] to [lindex $cornerSeeds end]"
        foreach carry $carries {
            set list [dict get $values $corner,$carry]
            set count [llength $list]
            if {$count < 2} {
                puts stderr "dac_mismatch: $corner has $count samples of $carry"
                exit 1
            }
            lassign [statistics $list] mean sigma
            set name [string map {carry "" _lsb ""} $carry]
            puts [format "| %s | %d to %d | %d | %s | %.3f | %.3f | %.3f | %.3f | %.3f |" \
                $corner [expr {$name - 0}] [expr {$name + 1}] $count $seedRange \
                $mean $sigma [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list] \
                [expr {$mean + 3 * $sigma}]]
        }
        foreach current $currents {
            set list [dict get $values $corner,$current]
            lassign [statistics $list] mean sigma
            set code [string map {itail "" _ua ""} $current]
            lappend currentRows [format "| %s | %d | %d | %s | %.3f | %.3f | %.2f |" \
                $corner $code [llength $list] $seedRange $mean $sigma [expr {100 * $sigma / $mean}]]
        }
    }
}

puts ""
puts "| Corner | Code | Samples | Seeds | ITAIL mean (uA) | Sigma (uA) | Sigma/mean (%) |"
puts "|---|---|---|---|---|---|---|"
foreach row $currentRows {
    puts $row
}
