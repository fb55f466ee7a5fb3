# push post: frequency change per 100 mV of supply

source [file join [file dirname [info script]] .. lib bench.tcl]

lassign [bench::arguments "FROM STOP" 2] from stop
set folder [bench::env SIGNOFF_DIR]

foreach side {high low} {
    set wave [measure::read_wave [file join $folder $side.dat] -until $stop]
    set difference [measure::difference [measure::column $wave v(loip)] [measure::column $wave v(loin)]]
    set frequency($side) [measure::frequency [measure::column $wave time] $difference $from $stop]
    if {$frequency($side) == 0} {
        error "push: no oscillation at the $side supply"
    }
    bench::figure ${side}_mhz [expr {$frequency($side) / 1e6}]
}
# the two supplies are 200 mV apart
bench::figure mhz_per_100mv [expr {abs($frequency(high) - $frequency(low)) / 2e6}]
