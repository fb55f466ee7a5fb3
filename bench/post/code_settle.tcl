# time constant of the ring after each code step of the code_settle deck

source [file join [file dirname [info script]] .. lib bench.tcl]

lassign [bench::arguments FILE 1] file
set folder [bench::env SIGNOFF_DIR]

# step time, codes before and after, each step held 60 ns
set steps {
    160e-9 0 1
    220e-9 1 0
    360e-9 63 64
    420e-9 64 63
    560e-9 126 127
    620e-9 127 126
}
set hold 60e-9
set stop 680e-9

# The fit leaves out the first 3 ns, where a fast part of the response shows. A carry is not
# fitted at all, because most of it is that fast part, with a glitch of some 30 MHz while the
# bits cross and a small slow tail.
set skip 3e-9

set wave [measure::read_wave [file join $folder $file] -until $stop]
set time [measure::column $wave time]
set difference [measure::difference [measure::column $wave v(loip)] [measure::column $wave v(loin)]]

# what a 6 ns read misses of the frequency over the last 20 ns of the hold, after a settle of
# 6 ns (the former dco sweep) and of 22 ns (the present one)
set largest 0.0
foreach {step from to} $steps {
    set name ${from}_$to
    set end [expr {$step + $hold}]
    set final [measure::frequency $time $difference [expr {$end - 20e-9}] $end]
    set before [measure::frequency $time $difference [expr {$step - 20e-9}] $step]
    bench::figure step_${name}_mhz [expr {($final - $before) / 1e6}]
    set sign [expr {$final >= $before ? 1 : -1}]
    foreach settle {6e-9 22e-9} label {early late} {
        set read [measure::frequency $time $difference [expr {$step + $settle}] [expr {$step + $settle + 6e-9}]]
        bench::figure ${label}_miss_${name}_mhz [expr {$sign * ($final - $read) / 1e6}]
    }
    if {($from ^ $to) == 1} {
        set tau [dict get [measure::time_constant $time $difference $step $end -skip $skip] tau]
        bench::figure tau_${name}_ns [expr {$tau * 1e9}]
        set largest [expr {max($largest, $tau)}]
    }
}
bench::figure tau_max_ns [expr {$largest * 1e9}]
