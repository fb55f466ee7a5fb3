# guard filter peak on a running ring, with the frequency that shows it runs

source [file join [file dirname [info script]] .. lib bench.tcl]

lassign [bench::arguments "FILE FILTER FROM STOP" 4] file filter from stop
set folder [bench::env SIGNOFF_DIR]

set wave [measure::read_wave [file join $folder $file] -until $stop]
set time [measure::column $wave time]
set supply [measure::average $time [measure::column $wave v(vdd)] [lindex $time 0] $stop]
set inPhase [measure::difference [measure::column $wave v(loip)] [measure::column $wave v(loin)]]

# a ring that stopped would leave the filter low and pass, so no peak is printed without one
set frequency [measure::frequency $time $inPhase $from $stop]
if {$frequency == 0} {
    error "quiet: no oscillation in $file from $from to $stop s"
}
bench::figure lo_mhz [expr {$frequency / 1e6}]
set peak [measure::peak $time [measure::column $wave $filter] $from $stop]
bench::figure filter_frac [expr {$peak / $supply}]
