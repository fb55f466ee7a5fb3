#!/usr/bin/env tclsh
# Writes the synthetic waveforms of the measurement tests into the folder given.
# Each is built from a known phase law or transfer function, so its frequency,
# lag, wake-up time or loop margin is known in closed form.

if {[llength $argv] != 1} {
    puts stderr "usage: generate.tcl OUTDIR"
    exit 2
}
set out [lindex $argv 0]
file mkdir $out
set pi [expr {acos(-1.0)}]

# phase law: frequency in Hz as a lambda of time, integrated by steps
proc write_case {path columns step stop body} {
    set channel [open $path w]
    puts $channel [join [concat time $columns] "  "]
    for {set n 0} {$n * $step <= $stop + 1e-18} {incr n} {
        set t [expr {$n * $step}]
        puts $channel [join [concat [format %.6e $t] [lmap v [apply $body $t] {format %.6e $v}]] "  "]
    }
    close $channel
}

# I and Q of a running phase, with amplitude 0.9 V a side about 0.9 V
proc quadrature {phase lag} {
    set q [expr {$phase - $lag * acos(-1.0) / 180.0}]
    list [expr {0.9 + 0.9 * sin($phase)}] [expr {0.9 - 0.9 * sin($phase)}] \
        [expr {0.9 + 0.9 * sin($q)}] [expr {0.9 - 0.9 * sin($q)}]
}

set lo {v(loip) v(loin) v(loqp) v(loqn)}

# steady tones
foreach {name frequency lag} {
    tone_1g_lag90 1.0e9 90.0
    tone_500m_lag90 0.5e9 90.0
    tone_1g_lag80 1.0e9 80.0
    tone_1g_lead90 1.0e9 -90.0
    tone_1g_lag175 1.0e9 175.0
} {
    write_case [file join $out $name.dat] $lo 5e-12 40e-9 \
        [list t "quadrature \[expr {[expr {2 * $pi * $frequency}] * \$t}\] $lag" ::]
}

# I with a 40% duty cycle at 1 GHz (shifted threshold), Q at 50% and 90 degrees behind,
# so rising edges lag 72 degrees and falling edges 108
proc skewed {t} {
    set phase [expr {2 * acos(-1.0) * 1e9 * $t}]
    set offset [expr {0.9 * sin(acos(-1.0) * 0.1)}]
    set i [expr {0.9 * sin($phase) - $offset}]
    set q [expr {0.9 * sin($phase - acos(-1.0) / 2)}]
    list [expr {0.9 + $i / 2}] [expr {0.9 - $i / 2}] [expr {0.9 + $q / 2}] [expr {0.9 - $q / 2}]
}
write_case [file join $out skewed_duty.dat] $lo 5e-12 40e-9 {t {skewed $t} ::}

# flat: a stalled ring, complete file
write_case [file join $out flat.dat] $lo 10e-12 40e-9 {t {list 0.2 1.6 0.2 1.6} ::}

# wake: PD falls at 10 ns (1.8 V to 0 V over 100 ps), the ring starts at 20 ns at
# 0.9 GHz and settles to 1.0 GHz with a 10 ns time constant, so it is within 1%
# from 20 + 10 ln 10 = 43.03 ns.
proc wake_phase {t start} {
    if {$t < $start} {
        return 0.0
    }
    set x [expr {$t - $start}]
    # integral of 1e9 * (1 - 0.1 exp(-x / 10 ns))
    expr {2 * acos(-1.0) * 1e9 * ($x - 0.1 * 10e-9 * (1 - exp(-$x / 10e-9)))}
}
proc pd_level {t} {
    if {$t < 10e-9} { return 1.8 }
    if {$t > 10.1e-9} { return 0.0 }
    expr {1.8 * (10.1e-9 - $t) / 0.1e-9}
}
proc wake_case {t start} {
    set phase [wake_phase $t $start]
    # forced state in PD: I+ low, I- high
    if {$t < $start} {
        set levels {0.0 1.8 0.0 1.8}
    } else {
        set s [expr {-cos($phase)}]
        set levels [list [expr {0.9 + 0.9 * $s}] [expr {0.9 - 0.9 * $s}] 0.9 0.9]
    }
    concat [list [pd_level $t]] $levels
}
write_case [file join $out wake_settling.dat] [concat v(pd) $lo] 5e-12 120e-9 {t {wake_case $t 20e-9} ::}

# starts at once on frequency, 5 ns after release
proc prompt_case {t} {
    set start 15e-9
    if {$t < $start} {
        set levels {0.0 1.8 0.0 1.8}
    } else {
        set s [expr {-cos(2 * acos(-1.0) * 1e9 * ($t - $start))}]
        set levels [list [expr {0.9 + 0.9 * $s}] [expr {0.9 - 0.9 * $s}] 0.9 0.9]
    }
    concat [list [pd_level $t]] $levels
}
write_case [file join $out wake_prompt.dat] [concat v(pd) $lo] 5e-12 120e-9 {t {prompt_case $t} ::}

# a ring that PD never stopped
proc running_case {t} {
    set s [expr {-cos(2 * acos(-1.0) * 1e9 * $t)}]
    list [pd_level $t] [expr {0.9 + 0.9 * $s}] [expr {0.9 - 0.9 * $s}] 0.9 0.9
}
write_case [file join $out wake_unstopped.dat] [concat v(pd) $lo] 5e-12 120e-9 {t {running_case $t} ::}

# staircase of codes: 20 ns a code from 10 ns, at 0.80, 0.81, 0.83 and 0.90 GHz
proc staircase {t} {
    set edges {10e-9 30e-9 50e-9 70e-9}
    set frequencies {0.80e9 0.81e9 0.83e9 0.90e9}
    set phase 0.0
    foreach edge $edges frequency $frequencies next [concat [lrange $edges 1 end] 1.0] {
        if {$t <= $edge} { break }
        set phase [expr {$phase + $frequency * (min($t, $next) - $edge)}]
    }
    set s [expr {sin(2 * acos(-1.0) * $phase)}]
    list [expr {0.9 + 0.9 * $s}] [expr {0.9 - 0.9 * $s}]
}
write_case [file join $out staircase.dat] {v(loip) v(loin)} 5e-12 90e-9 {t {staircase $t} ::}

# staircases whose frequency approaches each code's in first order with a 6 ns time constant, from
# 10 ns on, at 0.80 to 0.84 GHz in 10 MHz steps: rising and falling at 12 ns a code, rising at 40
proc settling_staircase {t dwell frequencies} {
    set tau 6e-9
    set phase [expr {[lindex $frequencies 0] * min($t, 10e-9)}]
    set now [lindex $frequencies 0]
    set slot 0
    foreach target $frequencies {
        set begin [expr {10e-9 + $slot * $dwell}]
        if {$t <= $begin} { break }
        set end [expr {$slot == [llength $frequencies] - 1 ? $t : min($t, $begin + $dwell)}]
        set span [expr {$end - $begin}]
        set phase [expr {$phase + $target * $span + ($now - $target) * $tau * (1 - exp(-$span / $tau))}]
        set now [expr {$target + ($now - $target) * exp(-$span / $tau)}]
        incr slot
    }
    set s [expr {sin(2 * acos(-1.0) * $phase)}]
    list [expr {0.9 + 0.9 * $s}] [expr {0.9 - 0.9 * $s}]
}
set rising {0.80e9 0.81e9 0.82e9 0.83e9 0.84e9}
write_case [file join $out settling_rising.dat] {v(loip) v(loin)} 5e-12 72e-9 \
    [list t "settling_staircase \$t 12e-9 [list $rising]" ::]
write_case [file join $out settling_falling.dat] {v(loip) v(loin)} 5e-12 72e-9 \
    [list t "settling_staircase \$t 12e-9 [list [lreverse $rising]]" ::]
write_case [file join $out settling_slow.dat] {v(loip) v(loin)} 5e-12 212e-9 \
    [list t "settling_staircase \$t 40e-9 [list $rising]" ::]

# LO at 1 GHz against divided outputs at exactly /16 and at /8
proc divided {t ratio} {
    set phase [expr {1e9 * $t}]
    set s [expr {sin(2 * acos(-1.0) * $phase)}]
    set d [expr {sin(2 * acos(-1.0) * $phase / $ratio) >= 0 ? 1.8 : 0.0}]
    list [expr {0.9 + 0.9 * $s}] [expr {0.9 - 0.9 * $s}] $d
}
write_case [file join $out divide_16.dat] {v(loip) v(loin) v(div)} 5e-12 100e-9 {t {divided $t 16} ::}
write_case [file join $out divide_8.dat] {v(loip) v(loin) v(div)} 5e-12 100e-9 {t {divided $t 8} ::}

# loop gain of two real poles, A0 / ((1 + jf/f1) (1 + jf/f2)), as the bias_loop
# bench writes it: 40 points a decade from 1 kHz to 1 GHz, in dB and degrees
proc two_pole {path gain f1 f2 complex} {
    set channel [open $path w]
    puts $channel "frequency  loop_db  loop_deg"
    for {set k 0} {$k <= 240} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 40.0)}]
        set db [expr {20 * log10($gain) - 10 * log10(1 + ($f / $f1) ** 2) - 10 * log10(1 + ($f / $f2) ** 2)}]
        set deg [expr {-(atan($f / $f1) + atan($f / $f2)) * 180.0 / acos(-1.0)}]
        set scale [expr {$complex ? [list $f 0.0] : $f}]
        puts $channel [join [lmap v [concat $scale $db $deg] {format %.6e $v}] "  "]
    }
    close $channel
}
two_pole [file join $out loop_two_pole.dat] 100.0 1e4 1e6 0
two_pole [file join $out loop_complex_scale.dat] 1000.0 1e4 1e6 1

set channel [open [file join $out loop_two_pole.dat]]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
set channel [open [file join $out loop_cut.dat] w]
puts -nonewline $channel "[join [lrange $lines 0 100] \n]\n[string range [lindex $lines 101] 0 15]"
close $channel

# damaged files, cut from a good one
set channel [open [file join $out tone_1g_lag90.dat]]
set good [read $channel]
close $channel
set lines [split [string trimright $good \n] \n]
set half [expr {[llength $lines] / 2}]

set channel [open [file join $out cut_at_row.dat] w]
puts $channel [join [lrange $lines 0 $half] \n]
close $channel

set channel [open [file join $out cut_mid_line.dat] w]
puts -nonewline $channel "[join [lrange $lines 0 $half] \n]\n[string range [lindex $lines $half+1] 0 20]"
close $channel

set channel [open [file join $out short_row.dat] w]
set row [lindex $lines 10]
puts $channel [join [concat [lrange $lines 0 9] [list [join [lrange [regexp -all -inline {\S+} $row] 0 2] "  "]] [lrange $lines 11 end]] \n]
close $channel
