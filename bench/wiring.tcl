# wiring: whole macro at one code, the extracted core's capacitors scaled to the kit's wiring spread

source [file join [file dirname [info script]] lib wiring.tcl]

set folder [bench::env SIGNOFF_DIR]
# wiring = 1 takes the kit's maximum wiring, -1 its minimum and 0 the extraction as it is, since
# signoff passes every parameter to ngspice as a number
set spreads {1 max -1 min 0 nom}
set wiring [bench::env SIGNOFF_WIRING]
if {![string is double -strict $wiring] || ![dict exists $spreads [expr {int($wiring)}]] || $wiring != int($wiring)} {
    error "wiring: wiring '$wiring' is none of 1 (maximum), -1 (minimum) and 0 (nominal)"
}
set spread [dict get $spreads [expr {int($wiring)}]]
# signoff passes parameters as reals (127.0)
set code [bench::env SIGNOFF_CODE]
if {![string is double -strict $code] || $code != round($code) || $code < 0 || $code > 127} {
    error "wiring: code '$code' is not a code of 0 to 127"
}
set code [expr {int(round($code))}]

set factor [expr {$spread eq "nom" ? 1.0 : [wiring::factor $spread]}]
set netlist [file join $folder scaled.spice]
lassign [wiring::scale [bench::env SIGNOFF_NETLIST] $netlist whelo_core $factor] count total
bench::figure wire_factor $factor %.4f
bench::figure wire_count $count %d
bench::figure wire_ff [expr {$total * 1e15}]

# same stimulus and window as the range_end deck
set deck [file join $folder wiring.sp]
set data [file join $folder wiring.dat]
set channel [open $deck w]
puts $channel [join [list "* wiring: code $code with the core's wiring at $spread" \
    ".include [bench::env SIGNOFF_HEADER]" ".include $netlist" \
    ".include $root/cells/whelo.spice" ".include $root/bench/fixtures.spice"] \n]
puts $channel [string map [list @CODE@ $code @DATA@ $data] {
.param code=@CODE@
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xb pdin vdd vbench 0 loip loin loqp loqn div whelo_bench

.control
save v(loip) v(loin)
tran 20p 110n 0 20p
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(loip) v(loin)
.endc
.end}]
close $channel
bench::ngspice $deck [file join $folder wiring.log]

set wave [measure::read_wave $data -until 110e-9]
set frequency [measure::frequency [measure::column $wave time] \
    [measure::difference [measure::column $wave v(loip)] [measure::column $wave v(loin)]] 80e-9 110e-9]
if {$frequency == 0} {
    error "wiring: no oscillation at code $code with the $spread wiring"
}
bench::figure lo_mhz [expr {$frequency / 1e6}]
