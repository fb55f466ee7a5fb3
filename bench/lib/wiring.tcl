# Wiring spread of the kit, and an extracted netlist with its capacitors scaled by it

source [file join [file dirname [info script]] bench.tcl]

namespace eval ::wiring {}

# Every entry of the OpenRCX tables: metal, table and spacing, then coupling and ground capacitance
proc ::wiring::Entries {path} {
    if {![file readable $path]} {
        error "wiring: cannot read the rule file $path"
    }
    set channel [open $path]
    set entries [dict create]
    set table ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^Metal (\d+) (\S+)\s*(\d*)$} $line -> metal kind level]} {
            set table [list $metal $kind $level]
        } elseif {[string match "END DIST*" $line]} {
            set table ""
        } elseif {$table ne "" && [llength $line] == 4 && [string is double -strict [lindex $line 0]]} {
            dict set entries [list {*}$table [lindex $line 0]] [lrange $line 1 2]
        }
    }
    close $channel
    if {[dict size $entries] == 0} {
        error "wiring: no capacitance tables in $path"
    }
    return $entries
}

# One factor for every extracted capacitor: the largest (max) or smallest (min) ratio to
# nominal of coupling plus ground capacitance over the kit's tables of li1 to met5 at
# spacings up to 3 um. Magic lumps every layer of a net into one capacitor, so the
# factor cannot follow the metal; the diagonal tables are left out, since they hold
# only the small corner terms.
proc ::wiring::factor {spread} {
    if {$spread ni {max min}} {
        error "wiring: spread '$spread' is neither max nor min"
    }
    set base [file join [bench::env PDK_ROOT] sky130A libs.tech openlane rules.openrcx.sky130A]
    set nominal [Entries $base.nom.calibre]
    set spreadEntries [Entries $base.$spread.calibre]
    set extreme ""
    dict for {key values} $nominal {
        lassign $key metal kind level spacing
        if {$metal > 5 || $kind ni {OVER UNDER} || $spacing > 3.0} continue
        if {![dict exists $spreadEntries $key]} {
            error "wiring: $base.$spread.calibre has no entry for $key"
        }
        set total [expr {[lindex $values 0] + [lindex $values 1]}]
        if {$total <= 0} continue
        set other [dict get $spreadEntries $key]
        set ratio [expr {([lindex $other 0] + [lindex $other 1]) / $total}]
        if {$extreme eq "" || ($spread eq "max" && $ratio > $extreme) || ($spread eq "min" && $ratio < $extreme)} {
            set extreme $ratio
        }
    }
    if {$extreme eq ""} {
        error "wiring: no comparable entries in the rule files"
    }
    return $extreme
}

# Copy of a netlist with every capacitor of one subcircuit scaled; returns the count and
# the total capacitance before scaling
proc ::wiring::scale {from to cell factor} {
    set channel [open $from]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set count 0
    set total 0.0
    set out {}
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^c} $line]} {
            if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
                error "wiring: cannot read the capacitor line '$line'"
            }
            set value [lindex $line 3]
            set total [expr {$total + $value}]
            incr count
            set line [format "%s %s %s %.6g" {*}[lrange $line 0 2] [expr {$value * $factor}]]
        }
        lappend out $line
    }
    if {$count == 0} {
        error "wiring: $from holds no capacitor in subcircuit $cell"
    }
    set channel [open $to w]
    puts $channel [join $out \n]
    close $channel
    return [list $count $total]
}
