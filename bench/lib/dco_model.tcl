# Parameters of the DCO model from block simulations, and its lines in a deck

source [file join [file dirname [info script]] bench.tcl]

namespace eval ::dco_model {
    variable library [file join $::root build model whelo_dco.osdi]
    variable pins {VDD VSS PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 LOIP LOIN LOQP LOQN DIV}

    # ring points span 0.9 of code 0's current to 1.05 of code 127's
    variable points 6
    variable below 0.9
    variable above 1.05

    # The ring wakes at the highest current and steps down from there, because at the lowest
    # current the start-up guard can hold it for longer than the bench waits. After a step the
    # frequency settles with 5 to 7 ns, so each step dwells 36 ns and is read over its last 8.
    variable release 5e-9
    variable first 60e-9
    variable dwell 36e-9
    variable window 8e-9
}

# dco_model::parameters FOLDER: block runs in FOLDER at the corner in SIGNOFF_*, giving a dict of parameters
proc ::dco_model::parameters {folder} {
    set channel [open [bench::env SIGNOFF_NETLIST]]
    set netlist [read $channel]
    close $channel
    foreach cell {whelo_bias whelo_dac whelo_core whelo_core_bias} {
        if {![regexp -nocase -line "^\\.subckt $cell\\s" $netlist]} {
            error "dco_model: SIGNOFF_NETLIST has no $cell; list it in the bench's cell key"
        }
    }
    file mkdir $folder
    set parameters [Dac $folder]
    dict set parameters tau_wake [Wake $folder]

    variable below
    variable above
    set top [dict get $parameters i_offset]
    for {set bit 0} {$bit < 7} {incr bit} {
        set top [expr {$top + [dict get $parameters i_bit$bit]}]
    }
    dict merge $parameters [Ring $folder [expr {$below * [dict get $parameters i_offset]}] [expr {$above * $top}]]
}

# dco_model::instance NAME NODES PARAMETERS: model card and instance line, NODES as VDD VSS PD CODE0..6 LOIP LOIN LOQP LOQN DIV
proc ::dco_model::instance {name nodes parameters} {
    variable pins
    if {[llength $nodes] != [llength $pins]} {
        error "dco_model::instance: [llength $nodes] nodes given for the [llength $pins] pins $pins"
    }
    set values {}
    dict for {key value} $parameters {
        if {![string is double -strict $value]} {
            error "dco_model::instance: parameter $key is '$value', not a number"
        }
        lappend values [format "%s=%.9g" $key $value]
    }
    return ".model ${name}_dco whelo_dco [join $values]\nN$name [join $nodes] ${name}_dco"
}

# dco_model::osdi: the control block that loads the compiled model, for the top of a deck
proc ::dco_model::osdi {} {
    variable library
    if {![file readable $library]} {
        error "dco_model: $library is missing; run make model"
    }
    return ".control\npre_osdi $library\n.endc"
}

# number printed by "print name" in an ngspice log
proc ::dco_model::Printed {text name log} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "dco_model: no number for $name in $log"
    }
    return $value
}

# DAC current at code 0 and at each bit alone, DC, into the core's own ITAIL diode
proc ::dco_model::Dac {folder} {
    set vdd [bench::env SIGNOFF_VDD]
    set lines [list [bench::preamble "dco model: bias and DAC into the core's ITAIL diode, DC"]]
    lappend lines {
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xref iref vdd 0 whelo_iref_src
xpd 0 pd vbench 0 whelo_drv}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend lines "vbit$bit in$bit 0 0" "xdrv$bit in$bit code$bit vbench 0 whelo_drv"
    }
    lappend lines {
xbias iref pd vbp vdd 0 whelo_bias
xdac code0 code1 code2 code3 code4 code5 code6 pd vbp itail vdd 0 whelo_dac
vmeter itail core_itail 0
xcore_bias core_itail pd head pdb vdd 0 whelo_core_bias

.control
set numdgt=10
op
let itail_code0 = i(vmeter)
print itail_code0}
    for {set bit 0} {$bit < 7} {incr bit} {
        set code [expr {1 << $bit}]
        if {$bit > 0} {
            lappend lines "alter vbit[expr {$bit - 1}] dc=0"
        }
        lappend lines "alter vbit$bit dc=$vdd" op "let itail_code$code = i(vmeter)" "print itail_code$code"
    }
    lappend lines .endc .end

    set deck [file join $folder dac.sp]
    set log [file join $folder dac.log]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set text [bench::ngspice $deck $log]

    set offset [Printed $text itail_code0 $log]
    if {$offset <= 0} {
        error "dco_model: the DAC gives $offset A at code 0"
    }
    set result [dict create i_offset $offset]
    for {set bit 0} {$bit < 7} {incr bit} {
        set current [expr {[Printed $text itail_code[expr {1 << $bit}] $log] - $offset}]
        if {$current <= 0} {
            error "dco_model: bit $bit of the DAC adds $current A"
        }
        dict set result i_bit$bit $current
    }
    return $result
}

# Time constant of the bias's wake: a first order that comes within 1% when ITAIL does, at code 64
proc ::dco_model::Wake {folder} {
    set stop 200e-9
    set lateFrom 150e-9
    set deck [file join $folder wake.sp]
    set data [file join $folder wake.dat]
    set channel [open $deck w]
    puts $channel [bench::preamble "dco model: bias and DAC waking from PD at code 64"]
    puts $channel [string map [list @STOP@ $stop @DATA@ $data] {
* Gear integration, because trapezoidal ringing on the 0 V meter reads as a slow ITAIL tail
.options method=gear

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xref iref vdd 0 whelo_iref_src
vpd pdin 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xpd pdin pd vbench 0 whelo_drv
vhigh high 0 {vdd}
xdrv0 0 code0 vbench 0 whelo_drv
xdrv1 0 code1 vbench 0 whelo_drv
xdrv2 0 code2 vbench 0 whelo_drv
xdrv3 0 code3 vbench 0 whelo_drv
xdrv4 0 code4 vbench 0 whelo_drv
xdrv5 0 code5 vbench 0 whelo_drv
xdrv6 high code6 vbench 0 whelo_drv

xbias iref pd vbp vdd 0 whelo_bias
xdac code0 code1 code2 code3 code4 code5 code6 pd vbp itail vdd 0 whelo_dac
cw_vbp vbp 0 10f
cw_itail itail 0 5f
vmeter itail core_itail 0
xcore_bias core_itail pd head pdb vdd 0 whelo_core_bias

.control
save v(pd) i(vmeter)
tran 0.05n @STOP@ 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(pd) i(vmeter)
.endc
.end}]
    close $channel
    bench::ngspice $deck [file join $folder wake.log]

    set wave [measure::read_wave $data -until $stop]
    set time [measure::column $wave time]
    set half [expr {[bench::env SIGNOFF_VDD] / 2.0}]
    set falls {}
    foreach edge [measure::crossings $time [measure::column $wave v(pd)] -level $half] {
        if {[lindex $edge 1] == -1} {
            lappend falls [lindex $edge 0]
        }
    }
    if {[llength $falls] != 1} {
        error "dco_model: PD falls [llength $falls] times in the wake run, not once"
    }
    set settle [measure::settling $time [measure::column $wave i(vmeter)] [lindex $falls 0] $lateFrom 0.01]
    if {$settle <= 0} {
        error "dco_model: ITAIL reads settled at PD release"
    }
    expr {$settle / log(100.0)}
}

# drawn core fed from a kit PMOS mirror, one current a step from highest to lowest
proc ::dco_model::Ring {folder lowest highest} {
    variable points
    variable release
    variable first
    variable dwell
    variable window

    set levels {}
    for {set k 0} {$k < $points} {incr k} {
        lappend levels [expr {$highest - $k * ($highest - $lowest) / ($points - 1)}]
    }
    set stop [expr {$first + ($points - 1) * $dwell}]
    set steps [list 0 [lindex $levels 0]]
    for {set k 1} {$k < $points} {incr k} {
        set at [expr {$first + ($k - 1) * $dwell}]
        lappend steps $at [lindex $levels $k-1] [expr {$at + 100e-12}] [lindex $levels $k]
    }

    set deck [file join $folder ring.sp]
    set data [file join $folder ring.dat]
    set channel [open $deck w]
    puts $channel [bench::preamble "dco model: drawn core at $points currents from a kit mirror"]
    puts $channel [string map [list @RELEASE@ $release @STEPS@ $steps @STOP@ $stop @DATA@ $data] {
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pdin 0 pwl(0 {vdd} @RELEASE@ {vdd} '@RELEASE@ + 100p' 0)
xpd pdin pd vbench 0 whelo_drv

* kit PMOS mirror, its diode and reference on a supply of their own
vmirror mirror 0 {vdd}
iset gate 0 pwl(@STEPS@)
xdiode gate gate mirror mirror sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xout drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
vmeter drain itail 0
cw_itail itail 0 5f

xcore itail pd loip loin loqp loqn vdd 0 whelo_core
cw_loip loip 0 5f
cw_loin loin 0 5f
cw_loqp loqp 0 5f
cw_loqn loqn 0 5f
xloip loip 0 whelo_lo_load
xloin loin 0 whelo_lo_load
xloqp loqp 0 whelo_lo_load
xloqn loqn 0 whelo_lo_load

.control
save v(loip) v(loin) i(vmeter)
tran 20p @STOP@ 0 30p
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(loip) v(loin) i(vmeter)
.endc
.end}]
    close $channel
    bench::ngspice $deck [file join $folder ring.log]

    set wave [measure::read_wave $data -until $stop]
    set time [measure::column $wave time]
    set difference [measure::difference [measure::column $wave v(loip)] [measure::column $wave v(loin)]]
    set meter [measure::column $wave i(vmeter)]
    set measured {}
    for {set k 0} {$k < $points} {incr k} {
        set to [expr {$first + $k * $dwell}]
        set from [expr {$to - $window}]
        set frequency [measure::frequency $time $difference $from $to]
        set current [measure::average $time $meter $from $to]
        if {$frequency <= 0} {
            error "dco_model: the ring does not run at [format %.2f [expr {$current * 1e6}]] uA"
        }
        lappend measured [list $current $frequency]
    }

    set result [dict create]
    set k 0
    set previous {0 0}
    foreach point [lsort -real -index 0 $measured] {
        lassign $point current frequency
        if {$current <= [lindex $previous 0] || $frequency <= [lindex $previous 1]} {
            error "dco_model: ring points do not rise together: $measured"
        }
        incr k
        dict set result i$k $current
        dict set result f$k $frequency
        set previous $point
    }
    return $result
}
