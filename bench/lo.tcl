# lo: code search for 1.00 GHz on the whole macro, then wake-up at that code

source [file join [file dirname [info script]] lib bench.tcl]

set folder [bench::env SIGNOFF_DIR]
set target 1.0e9

# search runs: PD released at 5 ns, frequency read once settled, 50 ns after release
set searchRelease 5e-9
set searchFrom 55e-9
set searchStop 85e-9

# final run: 60 ns of late window, the 50 cycles that the wake-up measure needs, after the
# 150 ns allowed for wake-up
set release 20e-9
set lateFrom 170e-9
set stop 230e-9

proc run_macro {name code release stop} {
    global folder
    set deck [file join $folder $name.sp]
    set data [file join $folder $name.dat]
    set channel [open $deck w]
    puts $channel [bench::preamble "lo bench, $name at code $code"]
    puts $channel [string map [list @CODE@ $code @RELEASE@ $release @STOP@ $stop @DATA@ $data] {
.param code=@CODE@
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pdin 0 pwl(0 {vdd} @RELEASE@ {vdd} '@RELEASE@ + 100p' 0)
xb pdin vdd vbench 0 loip loin loqp loqn div whelo_bench

.control
save v(xb.pd) v(loip) v(loin) v(loqp) v(loqn) v(div) i(vdd) i(v.xb.xref.vmeter)
tran 20p @STOP@ 0 20p
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(xb.pd) v(loip) v(loin) v(loqp) v(loqn) v(div) i(vdd) i(v.xb.xref.vmeter)
.endc
.end}]
    close $channel
    bench::ngspice $deck [file join $folder $name.log]
    measure::read_wave $data -until $stop
}

proc lo_difference {wave which} {
    measure::difference [measure::column $wave v(lo${which}p)] [measure::column $wave v(lo${which}n)]
}

# progress goes to stderr, which signoff keeps in the run's command log
proc progress {message} {
    puts stderr "lo: $message"
    flush stderr
}

# binary search, MSB first, keeping a bit while the frequency is at most the target
set measured [dict create]
proc frequency_at {code} {
    global measured searchRelease searchFrom searchStop
    if {![dict exists $measured $code]} {
        set wave [run_macro search_$code $code $searchRelease $searchStop]
        dict set measured $code [measure::frequency [measure::column $wave time] \
            [lo_difference $wave i] $searchFrom $searchStop]
        progress [format "code %3d gives %7.2f MHz" $code [expr {[dict get $measured $code] / 1e6}]]
    }
    dict get $measured $code
}

set code 0
for {set bit 6} {$bit >= 0} {incr bit -1} {
    set trial [expr {$code | (1 << $bit)}]
    set frequency [frequency_at $trial]
    if {$frequency <= $target} {
        set code $trial
        set verdict kept
    } else {
        set verdict dropped
    }
    progress "bit $bit $verdict"
}
set best $code
foreach candidate [list $code [expr {$code + 1}]] {
    if {$candidate <= 127 && abs([frequency_at $candidate] - $target) < abs([frequency_at $best] - $target)} {
        set best $candidate
    }
}
progress "code $best is nearest to [expr {$target / 1e6}] MHz, wake-up run at that code"

# wake-up at the chosen code
set wave [run_macro final $best $release $stop]
set time [measure::column $wave time]
set inPhase [lo_difference $wave i]
set frequency [measure::frequency $time $inPhase $lateFrom $stop]

bench::figure code $best %d
bench::figure lo_mhz [expr {$frequency / 1e6}]

if {$frequency > 0} {
    set wake [measure::wake $time [measure::column $wave v(xb.pd)] $inPhase -late $lateFrom]
    bench::figure wake_ns [expr {$wake * 1e9}]
    set lag [measure::lag $time $inPhase [lo_difference $wave q] $lateFrom $stop]
    bench::figure lag_deg $lag
    set middle [expr {[bench::env SIGNOFF_VDD] / 2.0}]
    bench::figure duty_pct [expr {100.0 * [measure::duty_cycle $time [measure::column $wave v(loip)] \
        $middle $lateFrom $stop]}]
    bench::figure div_ratio [measure::division_ratio $time $inPhase \
        [measure::column $wave v(div)] [expr {$release + 40e-9}] $stop 0.0 [expr {[bench::env SIGNOFF_VDD] / 2.0}]]
} else {
    puts stderr "lo: no oscillation at code $best, so wake-up, lag and division are not measured"
}

# supply power over the late window, the bench reference's own branch included
set vdd [bench::env SIGNOFF_VDD]
set macro [measure::average $time [measure::column $wave i(vdd)] $lateFrom $stop]
set reference [measure::average $time [measure::column $wave i(v.xb.xref.vmeter)] $lateFrom $stop]
bench::figure active_mw [expr {-$vdd * ($macro - $reference) * 1e3}]

# the divider at the top code, where the LO is fastest
progress "code 127 run for the divider"
set wave [run_macro top 127 $searchRelease 110e-9]
set time [measure::column $wave time]
if {[measure::frequency $time [lo_difference $wave i] 60e-9 110e-9] > 0} {
    bench::figure top_mhz [expr {[measure::frequency $time [lo_difference $wave i] 60e-9 110e-9] / 1e6}]
    bench::figure div_ratio_top [measure::division_ratio $time [lo_difference $wave i] \
        [measure::column $wave v(div)] 60e-9 110e-9 0.0 [expr {$vdd / 2.0}]]
}
