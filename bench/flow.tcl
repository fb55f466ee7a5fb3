# flow: whelo_cal through the stock OpenROAD flow on sky130hd, figures from its final reports

source [file join [file dirname [info script]] lib bench.tcl]
package require json

set folder [bench::env SIGNOFF_DIR]
set flowHome [bench::env FLOW_HOME]
bench::env PDK_ROOT
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not installed, so the flow cannot run"
    }
}
if {![file exists [file join $flowHome Makefile]]} {
    error "FLOW_HOME ($flowHome) holds no flow Makefile"
}

# results, logs, reports and objects stay in the run folder
set work [file join $folder orfs]
set log [file join $folder flow.log]
puts stderr "flow: running the stock flow, log $log"
if {[catch {exec make -f [file join $flowHome Makefile] DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=2 > $log 2>@1} message]} {
    error "the flow failed, log $log: $message"
}

proc metrics {stage} {
    global work
    set path [file join $work logs sky130hd whelo_cal base $stage.json]
    if {![file exists $path]} {
        error "the flow wrote no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    json::json2dict $text
}

proc value {metrics key} {
    if {![dict exists $metrics $key]} {
        error "the flow's metrics have no $key"
    }
    set number [dict get $metrics $key]
    if {![string is double -strict $number]} {
        error "the flow's $key is '$number', not a number"
    }
    return $number
}

set route [metrics 5_2_route]
set final [metrics 6_report]

# slack over both corners, which the final report loads together
set setup [value $final finish__timing__setup__ws]
set hold [value $final finish__timing__hold__ws]

# routing DRC, antenna nets and pins, and the electrical checks of the final report
set violations 0
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets
        detailedroute__antenna__violating__pins} {
    incr violations [expr {int([value $route $key])}]
}
foreach key {finish__timing__drv__max_slew finish__timing__drv__max_cap finish__timing__drv__max_fanout} {
    incr violations [expr {int([value $final $key])}]
}

# the same slacks in the final text report, as a cross-check of the metrics
set report [file join $work reports sky130hd whelo_cal base 6_finish.rpt]
if {![file exists $report]} {
    error "the flow wrote no $report"
}
set channel [open $report]
set text [read $channel]
close $channel
if {![regexp -line {^worst slack max (\S+)$} $text -> reported] || ![string is double -strict $reported]} {
    error "no worst setup slack in $report"
}
if {abs($reported - $setup) > 0.01} {
    error "setup slack of $reported ns in $report against $setup ns in the metrics"
}
foreach corner {slow fast} {
    if {![string match "*Corner: $corner*" $text]} {
        error "$report has no path at the $corner corner"
    }
}

# cells less taps and fill, and their area
set cells [expr {int([value $final finish__design__instance__count__stdcell])
    - int([value $final finish__design__instance__count__class:tap_cell])}]
set area [expr {[value $final finish__design__instance__area__stdcell]
    - [value $final finish__design__instance__area__class:tap_cell]}]

bench::figure violations $violations %d
bench::figure setup_slack_ns $setup %.3f
bench::figure hold_slack_ns $hold %.3f
bench::figure cells $cells %d
bench::figure area_um2 $area %.1f
