# bias_wake post: VBP and ITAIL settling to 0.5% after PD release

source [file join [file dirname [info script]] .. lib bench.tcl]

lassign [bench::arguments "LATE STOP" 2] lateFrom stop
set folder [bench::env SIGNOFF_DIR]

set wave [measure::read_wave [file join $folder bias_wake.dat] -until $stop]
set time [measure::column $wave time]
set pd [measure::column $wave v(pd)]

set half [expr {[bench::env SIGNOFF_VDD] / 2.0}]
set falls {}
foreach edge [measure::crossings $time $pd -level $half] {
    if {[lindex $edge 1] == -1} {
        lappend falls [lindex $edge 0]
    }
}
if {[llength $falls] != 1} {
    error "bias_wake: PD falls [llength $falls] times, not once"
}
set release [lindex $falls 0]

set itail [lmap current [measure::column $wave i(vmeter)] {expr {$current * 1e6}}]
bench::figure itail_ua [measure::average $time $itail $lateFrom $stop]
bench::figure wake_vbp_ns [expr {1e9 * [measure::settling $time [measure::column $wave v(vbp)] $release $lateFrom 0.005]}]
bench::figure wake_itail_ns [expr {1e9 * [measure::settling $time $itail $release $lateFrom 0.005]}]
