# cal: whelo_cal in Verilator through d_cosim, calibrating the DCO model of this corner

source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib dco_model.tcl]

set folder [bench::env SIGNOFF_DIR]
set vdd [bench::env SIGNOFF_VDD]
set target 1.0e9
set counts 250

# timeline: reset, PD release, one START pulse, then the late window read after DONE
set resetEnd 100e-9
set release 200e-9
set startAt 400e-9
set lateFrom 36e-6
set stop 38e-6

proc progress {message} {
    puts stderr "cal: $message"
    flush stderr
}

# model parameters from this corner's block runs
progress "block runs for the model's parameters"
set parameters [dco_model::parameters $folder]

# whelo_cal as a shared library for d_cosim
progress "Verilator build of whelo_cal"
set wrapper [file join $root bench cal whelo_cal_cosim.v]
set rtl [file join $root rtl whelo_cal.sv]
foreach source [list $wrapper $rtl] {
    if {![file readable $source]} {
        error "cal: cannot read $source"
    }
}
if {[catch {exec sh -c "cd '$folder' && ngspice vlnggen '$wrapper' '$rtl'" \
        > [file join $folder vlnggen.log] 2>@1} message]} {
    error "cal: vlnggen failed ($message), see [file join $folder vlnggen.log]"
}
set library [file join $folder whelo_cal_cosim.so]
if {![file exists $library]} {
    error "cal: vlnggen wrote no $library, see [file join $folder vlnggen.log]"
}

# deck: CLK32 and the controls through sky130hd buffers, the model, and the logic
set deck [file join $folder cal.sp]
set data [file join $folder cal.dat]
set codes {code6 code5 code4 code3 code2 code1 code0}
set flags {busy done range_error aborted}
set channel [open $deck w]
puts $channel [bench::preamble "cal bench, whelo_cal on the DCO model"]
puts $channel [dco_model::osdi]
puts $channel [string map [list @RESET@ $resetEnd @RELEASE@ $release @START@ $startAt \
        @LATE@ $lateFrom @STOP@ $stop @DATA@ $data @LIBRARY@ $library \
        @MODEL@ [dco_model::instance dco [list vdd 0 pd code0 code1 code2 code3 code4 code5 code6 loip loin loqp loqn div] $parameters] \
        @CODES@ $codes @FLAGS@ $flags] {
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* CLK32 at 32.000 MHz
vclk clkin 0 pulse(0 {vdd} 5n 100p 100p 15.525n 31.25n)
xclk clkin clk32 vbench 0 whelo_drv

* reset, power-down and start
vrst rstin 0 pwl(0 0 @RESET@ 0 '@RESET@ + 100p' {vdd})
xrst rstin rst_n vbench 0 whelo_drv
vpd pdin 0 pwl(0 {vdd} @RELEASE@ {vdd} '@RELEASE@ + 100p' 0)
xpd pdin pd vbench 0 whelo_drv
vstart startin 0 pwl(0 0 @START@ 0 '@START@ + 100p' {vdd} '@START@ + 100n' {vdd} '@START@ + 100.1n' 0)
xstart startin start vbench 0 whelo_drv

* DCO model, DIV into one flip-flop clock pin
* The LO outputs are left open. The logic sees only DIV, and loads on the LO would make every LO cycle
* set the time step, which costs about five times the run time.
@MODEL@
xdivload div vdd 0 whelo_div_load

* calibration logic, bridged at half the supply
abridgein [clk32 rst_n start pd div] [dclk32 drst_n dstart dpd ddiv] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
acal [dclk32 drst_n dstart dpd ddiv] [dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dbusy ddone drange_error daborted] null calibration
.model calibration d_cosim simulation="@LIBRARY@"
abridgeout [dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dbusy ddone drange_error daborted] [@CODES@ @FLAGS@] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.control
save v(div) v(done) v(busy) v(range_error) v(aborted) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* Only the late window is kept, and the flags and the code are read there. The step is left to ngspice,
* which resolves DIV's edges at the flip-flop's pin; a 50 ps limit changed the frequency by 0.01%.
tran 1n @STOP@ @LATE@
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(div) v(done) v(busy) v(range_error) v(aborted) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end}]
close $channel

progress "calibration run to [expr {$stop * 1e6}] us"
bench::ngspice $deck [file join $folder cal.log]
set wave [measure::read_wave $data -until $stop]
set time [measure::column $wave time]

# logic outputs at the end of the run, each a settled rail
proc level {wave name} {
    global vdd
    set value [lindex [measure::column $wave v($name)] end]
    if {$value < 0.1 * $vdd} {
        return 0
    } elseif {$value > 0.9 * $vdd} {
        return 1
    }
    error "cal: $name ends at $value V, neither rail"
}
set code 0
foreach name $codes {
    set code [expr {2 * $code + [level $wave $name]}]
}
foreach name $flags {
    set state($name) [level $wave $name]
}

# DONE must already be high when the late window opens
if {[lindex [measure::column $wave v(done)] 0] < 0.9 * $vdd} {
    set state(done) 0
}

# LO frequency from DIV's edges, 16 LO cycles each
set divided [lmap value [measure::column $wave v(div)] {expr {$value - 0.5 * $vdd}}]
set frequency [expr {16 * [measure::frequency $time $divided $lateFrom $stop]}]
if {$frequency <= 0} {
    error "cal: DIV does not toggle in the late window"
}
bench::figure code $code %d
bench::figure frequency_mhz [expr {$frequency / 1e6}]
bench::figure residual_mhz [expr {abs($frequency - $target) / 1e6}]
foreach name $flags {
    bench::figure $name $state($name) %d
}

# the flags have rows of their own, so a failed calibration is a missed row and not a failed run
if {!$state(done)} {
    puts stderr "cal: DONE was not high by [expr {$lateFrom * 1e6}] us"
}
if {$state(range_error) || $state(aborted)} {
    puts stderr "cal: the calibration ended with RANGE_ERROR $state(range_error) and ABORTED $state(aborted)"
}
