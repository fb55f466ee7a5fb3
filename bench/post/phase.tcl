# frequency and lag of Q behind I over a late window of one waveform file

source [file join [file dirname [info script]] .. lib bench.tcl]

lassign [bench::arguments "FILE PREFIX FROM STOP" 4] file prefix from stop
set folder [bench::env SIGNOFF_DIR]

set wave [measure::read_wave [file join $folder $file] -until $stop]
set time [measure::column $wave time]
set inPhase [measure::difference [measure::column $wave v(loip)] [measure::column $wave v(loin)]]
set quadrature [measure::difference [measure::column $wave v(loqp)] [measure::column $wave v(loqn)]]

set frequency [measure::frequency $time $inPhase $from $stop]
bench::figure ${prefix}lo_mhz [expr {$frequency / 1e6}]
if {$frequency == 0} {
    # a stalled ring has no phase, so its phase rows stay unmeasured and fail
    puts stderr "phase: no oscillation in $file, so no lag is printed"
} else {
    set lag [measure::lag $time $inPhase $quadrature $from $stop]
    bench::figure ${prefix}lag_deg $lag
    bench::figure ${prefix}phase_error_deg [expr {$lag - 90.0}]
}
