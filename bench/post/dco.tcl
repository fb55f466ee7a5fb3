# dco post: frequency of every code, range and largest step

source [file join [file dirname [info script]] .. lib bench.tcl]

lassign [bench::arguments "START DWELL SETTLE COUNT" 4] start dwell settle count
set folder [bench::env SIGNOFF_DIR]

set stop [expr {$start + $count * $dwell}]
set wave [measure::read_wave [file join $folder dco.dat] -until $stop]
set time [measure::column $wave time]
set difference [measure::difference [measure::column $wave v(loip)] [measure::column $wave v(loin)]]
set frequencies [measure::code_frequencies $time $difference $start $dwell $settle $count]

# per-code table for the datasheet
set channel [open [file join $folder dco_codes.csv] w]
puts $channel "code,mhz"
set code 0
foreach frequency $frequencies {
    puts $channel [format "%d,%.3f" $code [expr {$frequency / 1e6}]]
    incr code
}
close $channel

lassign [measure::largest_step $frequencies] step where
bench::figure f_low_mhz [expr {[tcl::mathfunc::min {*}$frequencies] / 1e6}]
bench::figure f_high_mhz [expr {[tcl::mathfunc::max {*}$frequencies] / 1e6}]
bench::figure max_step_mhz [expr {$step / 1e6}]
bench::figure max_step_code $where %d
bench::figure f_code0_mhz [expr {[lindex $frequencies 0] / 1e6}]
bench::figure f_code127_mhz [expr {[lindex $frequencies end] / 1e6}]
