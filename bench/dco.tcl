# dco: model parameters from block runs, then every code on transistors and on the model

source [file join [file dirname [info script]] lib dco_model.tcl]

set folder [bench::env SIGNOFF_DIR]

# code k holds from start + k * dwell and is read after settle
set start 160e-9
set dwell 12e-9
set settle 6e-9
set count 128
set stop 1700e-9

proc progress {message} {
    puts stderr "dco: $message"
    flush stderr
}

# PD release, the code counter and the LO loads, shared by both sweeps
set stimulus [string map [list @START@ $start @DWELL@ $dwell] {
.param start=@START@ dwell=@DWELL@ edge=100p

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pdin 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xpd pdin pd vbench 0 whelo_drv

* binary counter of pulse sources, bit j toggling every 2^j codes
vbit0 in0 0 pulse(0 {vdd} {start + 1 * dwell} {edge} {edge} {1 * dwell - edge} {2 * dwell})
vbit1 in1 0 pulse(0 {vdd} {start + 2 * dwell} {edge} {edge} {2 * dwell - edge} {4 * dwell})
vbit2 in2 0 pulse(0 {vdd} {start + 4 * dwell} {edge} {edge} {4 * dwell - edge} {8 * dwell})
vbit3 in3 0 pulse(0 {vdd} {start + 8 * dwell} {edge} {edge} {8 * dwell - edge} {16 * dwell})
vbit4 in4 0 pulse(0 {vdd} {start + 16 * dwell} {edge} {edge} {16 * dwell - edge} {32 * dwell})
vbit5 in5 0 pulse(0 {vdd} {start + 32 * dwell} {edge} {edge} {32 * dwell - edge} {64 * dwell})
vbit6 in6 0 pulse(0 {vdd} {start + 64 * dwell} {edge} {edge} {64 * dwell - edge} {128 * dwell})
xdrv0 in0 code0 vbench 0 whelo_drv
xdrv1 in1 code1 vbench 0 whelo_drv
xdrv2 in2 code2 vbench 0 whelo_drv
xdrv3 in3 code3 vbench 0 whelo_drv
xdrv4 in4 code4 vbench 0 whelo_drv
xdrv5 in5 code5 vbench 0 whelo_drv
xdrv6 in6 code6 vbench 0 whelo_drv

cw_loip loip 0 5f
cw_loin loin 0 5f
cw_loqp loqp 0 5f
cw_loqn loqn 0 5f
xloip loip 0 whelo_lo_load
xloin loin 0 whelo_lo_load
xloqp loqp 0 whelo_lo_load
xloqn loqn 0 whelo_lo_load
}]

# one sweep through every code, returning the frequency of each
proc sweep {name title devices} {
    global folder stimulus start dwell settle count stop
    set deck [file join $folder $name.sp]
    set data [file join $folder $name.dat]
    set channel [open $deck w]
    puts $channel [bench::preamble $title]
    puts $channel $devices
    puts $channel $stimulus
    puts $channel [string map [list @STOP@ $stop @DATA@ $data] {.control
save v(loip) v(loin)
* 30 ps steps read the frequency within 0.2% of 20 ps ones (tt, extracted core) in 15% less time
tran 20p @STOP@ 0 30p
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(loip) v(loin)
.endc
.end}]
    close $channel
    bench::ngspice $deck [file join $folder $name.log]

    set wave [measure::read_wave $data -until [expr {$start + $count * $dwell}]]
    set frequencies [measure::code_frequencies [measure::column $wave time] \
        [measure::difference [measure::column $wave v(loip)] [measure::column $wave v(loin)]] \
        $start $dwell $settle $count]
    set stopped {}
    set code 0
    foreach frequency $frequencies {
        if {$frequency <= 0} {
            lappend stopped $code
        }
        incr code
    }
    if {[llength $stopped] > 0} {
        error "dco: $name does not oscillate at codes $stopped"
    }
    return $frequencies
}

proc mhz {values} {
    lmap value $values {expr {$value / 1e6}}
}

# model parameters from this corner's block runs
set began [clock milliseconds]
set parameters [dco_model::parameters [file join $folder blocks]]
progress "block runs took [expr {([clock milliseconds] - $began) / 1000}] s"
set channel [open [file join $folder model.params] w]
dict for {name value} $parameters {
    puts $channel [format "%s %.9g" $name $value]
}
close $channel

# transistors: the macro less its divider, with the top level's wire estimates
set began [clock milliseconds]
set transistors [sweep transistors "dco: bias, DAC and core stepped through all 128 codes" {
xref iref vdd 0 whelo_iref_src
xbias iref pd vbp vdd 0 whelo_bias
xdac code0 code1 code2 code3 code4 code5 code6 pd vbp itail vdd 0 whelo_dac
xcore itail pd loip loin loqp loqn vdd 0 whelo_core
cw_vbp vbp 0 10f
cw_itail itail 0 5f}]
progress "transistor sweep took [expr {([clock milliseconds] - $began) / 1000}] s"

# model, with the divider's output left open
set began [clock milliseconds]
set model [sweep model "dco: the DCO model stepped through all 128 codes" [join [list [dco_model::osdi] \
    [dco_model::instance dco {vdd 0 pd code0 code1 code2 code3 code4 code5 code6 loip loin loqp loqn div} \
        $parameters]] \n]]
progress "model sweep took [expr {([clock milliseconds] - $began) / 1000}] s"

# per-code table for the datasheet
set channel [open [file join $folder dco_codes.csv] w]
puts $channel "code,transistor_mhz,model_mhz"
set code 0
foreach transistor [mhz $transistors] modelled [mhz $model] {
    puts $channel [format "%d,%.3f,%.3f" $code $transistor $modelled]
    incr code
}
close $channel

lassign [measure::largest_step $transistors] step where
bench::figure f_low_mhz [expr {[tcl::mathfunc::min {*}$transistors] / 1e6}]
bench::figure f_high_mhz [expr {[tcl::mathfunc::max {*}$transistors] / 1e6}]
bench::figure max_step_mhz [expr {$step / 1e6}]
bench::figure max_step_code $where %d
bench::figure f_code0_mhz [expr {[lindex $transistors 0] / 1e6}]
bench::figure f_code127_mhz [expr {[lindex $transistors end] / 1e6}]

lassign [measure::largest_deviation $transistors $model] error worst
bench::figure model_error_pct $error
bench::figure model_error_code $worst %d
bench::figure model_f_low_mhz [expr {[tcl::mathfunc::min {*}$model] / 1e6}]
bench::figure model_f_high_mhz [expr {[tcl::mathfunc::max {*}$model] / 1e6}]
