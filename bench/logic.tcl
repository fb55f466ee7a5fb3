# logic: the calibration's self-checking testbench and its reset test, in Icarus

source [file join [file dirname [info script]] lib bench.tcl]

set folder [bench::env SIGNOFF_DIR]
set design [file join $root rtl whelo_cal.sv]
set benches [file join $root bench logic]

# compiles and runs one top, and returns the numbers of its summary line
proc simulate {name top sources arguments pattern} {
    global folder
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    if {[catch {exec iverilog -g2012 -Wall -o $image -s $top {*}$sources 2>@1} message]} {
        error "iverilog failed on $top: $message"
    }
    if {[catch {exec vvp -n $image {*}$arguments > $log 2>@1} message]} {
        error "vvp failed on $top, log $log: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    puts stderr $text
    if {[string match {*FATAL*} $text] || [string match {*\$fatal*} $text]} {
        error "$top stopped on a fatal error, log $log"
    }
    if {![regexp -line $pattern $text -> first second]} {
        error "$top printed no summary line, log $log"
    }
    list $first $second
}

lassign [simulate bench whelo_cal_tb \
    [list $design [file join $benches whelo_dco_behaviour.sv] [file join $benches whelo_cal_tb.sv]] \
    [list +curves=[file join $root tests cases]] \
    {^summary: failures (\d+) checks (\d+)$}] failures checks
if {$checks == 0} {
    error "the testbench made no check"
}

lassign [simulate reset whelo_cal_reset_tb \
    [list $design [file join $benches whelo_cal_reset_tb.sv]] {} \
    {^summary: unknown_outputs (\d+)()$}] unknown

bench::figure failures $failures %d
bench::figure unknown_outputs $unknown %d
