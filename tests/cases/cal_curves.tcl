#!/usr/bin/env tclsh
# Writes the DCO curves of the logic bench from the recorded code sweeps of the extracted core.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]

# nominal DAC, and the codes whose frequency becomes a point of f(I)
set offset 32.5e-6
set lsb 0.5e-6
set pointCodes {0 16 32 48 64 80 96 112 127}

proc read_sweep {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "code,mhz"} {
        error "$path does not start with the header code,mhz"
    }
    set sweep [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] code mhz
        if {![string is integer -strict $code] || ![string is double -strict $mhz] || $mhz <= 0} {
            error "$path has a bad line: $line"
        }
        dict set sweep $code $mhz
    }
    if {[dict size $sweep] != 128} {
        error "$path has [dict size $sweep] codes, not 128"
    }
    return $sweep
}

proc write_curve {name source bits points} {
    global cases offset
    set channel [open [file join $cases cal_$name.curve] w]
    puts $channel "# written by tests/cases/cal_curves.tcl from $source"
    puts $channel [format "offset %.4e" $offset]
    for {set k 0} {$k < 7} {incr k} {
        puts $channel [format "bit %d %.4e" $k [lindex $bits $k]]
    }
    foreach {current frequency} $points {
        puts $channel [format "point %.4e %.6e" $current $frequency]
    }
    close $channel
}

set nominal {}
for {set k 0} {$k < 7} {incr k} {
    lappend nominal [expr {$lsb * (1 << $k)}]
}

foreach corner {tt ss_cold ff_hot} {
    set source runs/dco_codes_$corner.csv
    set sweep [read_sweep [file join $root $source]]
    set points {}
    foreach code $pointCodes {
        lappend points [expr {$offset + $code * $lsb}] [expr {[dict get $sweep $code] * 1e6}]
    }
    write_curve $corner $source $nominal $points
    if {$corner eq "tt"} {
        set typical $points
    }
}

# tt's f(I) with the MSB 2.5 uA short, so code 64 runs below code 63
write_curve carry_negative "runs/dco_codes_tt.csv, MSB at 29.5 uA" \
    [lreplace $nominal 6 6 29.5e-6] $typical

# tt's f(I) at a fifth of its frequency, below the stopped-LO floor at every code up to 64
set crawl {}
foreach {current frequency} $typical {
    lappend crawl $current [expr {$frequency / 5.0}]
}
write_curve crawl "runs/dco_codes_tt.csv, at a fifth of the frequency" $nominal $crawl
