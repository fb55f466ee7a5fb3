# Verdict of a design run of signoff sim: OUTPUT is what it printed, PENDING the pending list, NAME the
# configuration's name. Exits 0 when the macro ran (at least one row was judged) and every row is either met
# or missed and listed under NAME:spec:ROW; exits 1 on an unlisted miss, a row of any other status, or no rows;
# exits 2 on bad arguments or an unreadable file.

proc fail {code message} {
    puts stderr "listed_misses: $message"
    exit $code
}

proc lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail 2 "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    split $text "\n"
}

if {[llength $argv] != 3} {
    fail 2 "usage: tclsh listed_misses.tcl OUTPUT PENDING NAME"
}
lassign $argv output pending name
if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
    fail 2 "'$name' is not a configuration name"
}

set keys {}
foreach line [lines $pending] {
    if {[regexp {^\s*(#|$)} $line]} continue
    lappend keys [lindex [split [string trim $line]] 0]
}

set met 0
set listed {}
set unlisted {}
set other {}
foreach line [lines $output] {
    if {![string match "row *" $line]} continue
    if {![regexp {^row ([A-Za-z0-9_]+), (\S+)} $line -> row status]} {
        lappend other $line
    } elseif {$status eq "met"} {
        incr met
    } elseif {$status eq "missed"} {
        set covered 0
        foreach key $keys {
            if {$key eq $name || $key eq "$name:spec" || [string match $key "$name:spec:$row"]} {
                set covered 1
            }
        }
        if {$covered} { lappend listed $row } else { lappend unlisted $row }
    } else {
        lappend other $line
    }
}

if {$met + [llength $listed] + [llength $unlisted] + [llength $other] == 0} {
    fail 1 "$output judges no row, so the run did not finish"
}
foreach line $other {
    puts stderr "listed_misses: not met and not a miss: $line"
}
foreach row $unlisted {
    puts stderr "listed_misses: $row is missed and not listed in $pending"
}
if {[llength $other] || [llength $unlisted]} {
    exit 1
}
if {[llength $listed]} {
    puts "$met rows met; missed and listed in $pending: [join $listed {, }]"
} else {
    puts "$met rows met"
}
exit 0
