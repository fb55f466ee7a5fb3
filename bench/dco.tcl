# dco: model parameters from block runs, then every code on transistors and on the model

source [file join [file dirname [info script]] lib dco_model.tcl]

set folder [bench::env SIGNOFF_DIR]

# each run's k-th code holds from its start + k * dwell and is read from settle to the end of it
set dwell 28e-9
set settle 22e-9
set count 128

# The ring follows a code step with a slow tail of up to 5.4 ns time constant (code_settle, ss_cold),
# so every code is read four time constants after its step. The codes are split into four runs,
# each from its own PD release, so they can run side by side. The run from code 0 starts later,
# because the start-up guard can hold the ring longer at the lowest currents.
set runs {
    codes_0 0 31 160e-9
    codes_32 32 63 100e-9
    codes_64 64 95 100e-9
    codes_96 96 127 100e-9
}

# The model follows a code at once, so its own staircase keeps the short dwell.
set modelStart 160e-9
set modelDwell 12e-9
set modelSettle 6e-9

proc progress {message} {
    puts stderr "dco: $message"
    flush stderr
}

# codes from first to last
proc codes {first last} {
    set result {}
    for {set code $first} {$code <= $last} {incr code} {
        lappend result $code
    }
    return $result
}

# PD release, the code bits and the LO loads of one staircase
proc stimulus {codes start dwell} {
    set lines [list ".param edge=100p" "" "vdd vdd 0 {vdd}" "vbench vbench 0 {vdd}" \
        "vpd pdin 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)" "xpd pdin pd vbench 0 whelo_drv" ""]

    # each bit holds its level through PD and switches at the start of a slot
    for {set bit 0} {$bit < 7} {incr bit} {
        set level [expr {([lindex $codes 0] >> $bit) & 1}]
        set points [list 0 [expr {$level ? "{vdd}" : 0}]]
        set slot 0
        foreach code $codes {
            set next [expr {($code >> $bit) & 1}]
            if {$next != $level} {
                set at [expr {$start + $slot * $dwell}]
                lappend points [format %.6g $at] [expr {$level ? "{vdd}" : 0}] \
                    "{[format %.6g $at] + edge}" [expr {$next ? "{vdd}" : 0}]
                set level $next
            }
            incr slot
        }
        lappend lines "vbit$bit in$bit 0 pwl([join $points])" "xdrv$bit in$bit code$bit vbench 0 whelo_drv"
    }
    lappend lines "" "cw_loip loip 0 5f" "cw_loin loin 0 5f" "cw_loqp loqp 0 5f" "cw_loqn loqn 0 5f" \
        "xloip loip 0 whelo_lo_load" "xloin loin 0 whelo_lo_load" "xloqp loqp 0 whelo_lo_load" \
        "xloqn loqn 0 whelo_lo_load"
    join $lines \n
}

# one staircase in a folder of its own, started in the background; returns the run's id
proc staircase {name title devices codes start dwell} {
    global folder
    set place [file join $folder $name]
    file mkdir $place
    set deck [file join $place $name.sp]
    set stop [expr {$start + [llength $codes] * $dwell + 2e-9}]
    set channel [open $deck w]
    puts $channel [bench::preamble $title]
    puts $channel $devices
    puts $channel [stimulus $codes $start $dwell]
    puts $channel [string map [list @STOP@ [format %.6g $stop] @DATA@ [file join $place $name.dat]] {.control
save v(loip) v(loin)
* 30 ps steps read the frequency within 0.2% of 20 ps ones (tt, extracted core) in 15% less time
tran 20p @STOP@ 0 30p
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(loip) v(loin)
.endc
.end}]
    close $channel
    bench::start $deck [file join $place $name.log]
}

# frequency of each code of a finished staircase, in the order of its codes, and the run's time
proc frequencies {name id codes start dwell settle} {
    global folder
    lassign [bench::wait $id] text seconds
    progress "$name took [format %.0f $seconds] s"
    set count [llength $codes]
    set wave [measure::read_wave [file join $folder $name $name.dat] -until [expr {$start + $count * $dwell}]]
    set frequencies [measure::code_frequencies [measure::column $wave time] \
        [measure::difference [measure::column $wave v(loip)] [measure::column $wave v(loin)]] \
        $start $dwell $settle $count]
    set stopped {}
    foreach frequency $frequencies code $codes {
        if {$frequency <= 0} {
            lappend stopped $code
        }
    }
    if {[llength $stopped] > 0} {
        error "dco: $name does not oscillate at codes $stopped"
    }
    list $frequencies $seconds
}

proc mhz {values} {
    lmap value $values {expr {$value / 1e6}}
}

set transistorDevices {
xref iref vdd 0 whelo_iref_src
xbias iref pd vbp vdd 0 whelo_bias
xdac code0 code1 code2 code3 code4 code5 code6 pd vbp itail vdd 0 whelo_dac
xcore itail pd loip loin loqp loqn vdd 0 whelo_core
cw_vbp vbp 0 10f
cw_itail itail 0 5f}

proc main {} {
    global folder runs count dwell settle modelStart modelDwell modelSettle transistorDevices
    set began [clock milliseconds]

    # transistors: the macro less its divider, with the top level's wire estimates
    set ids {}
    foreach {name first last start} $runs {
        lappend ids [staircase $name "dco: bias, DAC and core, codes $first to $last" $transistorDevices \
            [codes $first $last] $start $dwell]
    }

    # model parameters from this corner's block runs, beside the staircases
    set blocksBegan [clock milliseconds]
    set parameters [dco_model::parameters [file join $folder blocks]]
    progress "block runs done after [format %.0f [expr {([clock milliseconds] - $blocksBegan) / 1000.0}]] s"
    set channel [open [file join $folder model.params] w]
    dict for {name value} $parameters {
        puts $channel [format "%s %.9g" $name $value]
    }
    close $channel

    # model, with the divider's output left open
    set modelDevices [join [list [dco_model::osdi] [dco_model::instance dco \
        {vdd 0 pd code0 code1 code2 code3 code4 code5 code6 loip loin loqp loqn div} $parameters]] \n]
    set modelCodes [codes 0 [expr {$count - 1}]]
    set id [staircase model "dco: the DCO model, codes 0 to [expr {$count - 1}]" $modelDevices $modelCodes \
        $modelStart $modelDwell]
    set model [lindex [frequencies model $id $modelCodes $modelStart $modelDwell $modelSettle] 0]

    set transistors {}
    foreach {name first last start} $runs id $ids {
        lappend transistors {*}[lindex [frequencies $name $id [codes $first $last] $start $dwell $settle] 0]
    }
    progress "the ngspice runs took [format %.0f $bench::seconds] s in all, and the bench [format %.0f \
        [expr {([clock milliseconds] - $began) / 1000.0}]] s"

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
}

if {[catch main message options]} {
    bench::stop
    puts stderr [dict get $options -errorinfo]
    exit 1
}
