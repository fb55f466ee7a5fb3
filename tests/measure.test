# Tests of the measurement package against synthetic waveforms with known answers

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. measure]
package require whelo_measure

set cases [file join $here .. build cases]
exec tclsh [file join $here cases generate.tcl] $cases
set fixed [file join $here cases]

proc load {name args} {
    global cases
    measure::read_wave [file join $cases $name.dat] {*}$args
}
proc lo_diff {wave which} {
    measure::difference [measure::column $wave v(lo${which}p)] [measure::column $wave v(lo${which}n)]
}
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
proc error_code {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return "no error"
}

# reading
test read-good {a complete file gives every vector} -body {
    set wave [load tone_1g_lag90 -until 40e-9]
    list [dict get $wave names] [llength [measure::column $wave time]]
} -result {{time v(loip) v(loin) v(loqp) v(loqn)} 8001}

test read-missing {a missing file is an error} -body {
    error_code {measure::read_wave [file join $cases no_such_file.dat]}
} -result {MEASURE MISSING}

test read-empty {an empty file is an error} -body {
    error_code {measure::read_wave [file join $fixed empty.dat]}
} -result {MEASURE TRUNCATED}

test read-cut-row {a file cut at a row boundary fails against the run's end} -body {
    error_code {load cut_at_row -until 40e-9}
} -result {MEASURE TRUNCATED}

test read-cut-line {a file cut inside a line is an error} -body {
    error_code {load cut_mid_line}
} -result {MEASURE TRUNCATED}

test read-short-row {a row with missing fields is an error} -body {
    error_code {load short_row}
} -result {MEASURE GARBLED}

test read-garbled {a field that is no number is an error} -body {
    error_code {measure::read_wave [file join $fixed garbled.dat]}
} -result {MEASURE GARBLED}

test read-nan {a nan is an error} -body {
    error_code {measure::read_wave [file join $fixed nan.dat]}
} -result {MEASURE GARBLED}

test read-no-header {a file with no header is an error} -body {
    error_code {measure::read_wave [file join $fixed no_header.dat]}
} -result {MEASURE GARBLED}

test read-backwards {time that goes back is an error} -body {
    error_code {measure::read_wave [file join $fixed backwards.dat]}
} -result {MEASURE GARBLED}

test read-no-vector {asking for an absent vector is an error} -body {
    error_code {measure::column [load tone_1g_lag90] v(div)}
} -result {MEASURE MISSING}

# frequency
test frequency-1g {a 1.00 GHz tone reads 1.00 GHz} -body {
    set wave [load tone_1g_lag90]
    near [measure::frequency [measure::column $wave time] [lo_diff $wave i]] 1e9 1e5
} -result 1

test frequency-500m {a 0.50 GHz tone reads 0.50 GHz, not 1.00} -body {
    set wave [load tone_500m_lag90]
    near [measure::frequency [measure::column $wave time] [lo_diff $wave i]] 0.5e9 1e5
} -result 1

test frequency-window {a window of 10 ns still reads 1.00 GHz} -body {
    set wave [load tone_1g_lag90]
    near [measure::frequency [measure::column $wave time] [lo_diff $wave i] 20e-9 30e-9] 1e9 1e5
} -result 1

test frequency-flat {a complete waveform that never swings reads 0} -body {
    set wave [load flat -until 40e-9]
    measure::frequency [measure::column $wave time] [lo_diff $wave i]
} -result 0.0

# quadrature
test lag-90 {Q 90 degrees behind I reads +90} -body {
    set wave [load tone_1g_lag90]
    near [measure::lag [measure::column $wave time] [lo_diff $wave i] [lo_diff $wave q]] 90.0 0.05
} -result 1

test lag-80 {Q 80 degrees behind I reads +80} -body {
    set wave [load tone_1g_lag80]
    near [measure::lag [measure::column $wave time] [lo_diff $wave i] [lo_diff $wave q]] 80.0 0.05
} -result 1

test lag-swapped {I and Q swapped read -90} -body {
    set wave [load tone_1g_lag90]
    near [measure::lag [measure::column $wave time] [lo_diff $wave q] [lo_diff $wave i]] -90.0 0.05
} -result 1

test lag-lead {Q 90 degrees ahead of I reads -90} -body {
    set wave [load tone_1g_lead90]
    near [measure::lag [measure::column $wave time] [lo_diff $wave i] [lo_diff $wave q]] -90.0 0.05
} -result 1

test lag-inverted-q {Q with its sign swapped reads -90} -body {
    set wave [load tone_1g_lag90]
    set time [measure::column $wave time]
    set inverted [measure::difference [measure::column $wave v(loqn)] [measure::column $wave v(loqp)]]
    near [measure::lag $time [lo_diff $wave i] $inverted] -90.0 0.05
} -result 1

test lag-near-180 {a lag of 175 degrees stays at 175 through the averaging} -body {
    set wave [load tone_1g_lag175]
    near [measure::lag [measure::column $wave time] [lo_diff $wave i] [lo_diff $wave q]] 175.0 0.05
} -result 1

test lag-duty {a 40% duty cycle on I averages out between rising and falling edges} -body {
    set wave [load skewed_duty]
    near [measure::lag [measure::column $wave time] [lo_diff $wave i] [lo_diff $wave q]] 90.0 0.1
} -result 1

test lag-flat {a stalled ring has no lag} -body {
    set wave [load flat]
    error_code {measure::lag [measure::column $wave time] [lo_diff $wave i] [lo_diff $wave q]}
} -result {MEASURE NOOSC}

# wake-up
test wake-settling {settling from 0.9 to 1.0 GHz with 10 ns reads 33 ns after release} -body {
    set wave [load wake_settling -until 120e-9]
    set wake [measure::wake [measure::column $wave time] [measure::column $wave v(pd)] [lo_diff $wave i] -late 60e-9]
    # release at 10.05 ns, within 1% from 43.03 ns, so 32.98 ns give or take one cycle
    list [expr {$wake > 32.0e-9}] [expr {$wake < 34.1e-9}]
} -result {1 1}

test wake-prompt {a ring on frequency at once reads its start, not zero} -body {
    set wave [load wake_prompt]
    set wake [measure::wake [measure::column $wave time] [measure::column $wave v(pd)] [lo_diff $wave i] -late 60e-9]
    # release at 10.05 ns, first rising edge a quarter cycle after the start at 15 ns
    near $wake 5.20e-9 0.02e-9
} -result 1

test wake-unstopped {a ring that PD never stopped is an error} -body {
    set wave [load wake_unstopped]
    error_code {measure::wake [measure::column $wave time] [measure::column $wave v(pd)] [lo_diff $wave i] -late 60e-9}
} -result {MEASURE PDRUN}

test wake-short-window {a late window of fewer than 50 cycles is an error} -body {
    set wave [load wake_settling]
    error_code {measure::wake [measure::column $wave time] [measure::column $wave v(pd)] [lo_diff $wave i] -late 80e-9}
} -result {MEASURE SHORT}

test wake-pd-rising {PD that rises and never falls is an error} -body {
    set wave [load wake_settling]
    set inverted [lmap v [measure::column $wave v(pd)] {expr {1.8 - $v}}]
    catch {measure::wake [measure::column $wave time] $inverted [lo_diff $wave i] -late 60e-9}
} -result 1

# code staircase
test codes-staircase {four codes read 0.80, 0.81, 0.83 and 0.90 GHz} -body {
    set wave [load staircase]
    set values [measure::code_frequencies [measure::column $wave time] [measure::difference \
        [measure::column $wave v(loip)] [measure::column $wave v(loin)]] 10e-9 20e-9 5e-9 4]
    lmap value $values expected {0.80e9 0.81e9 0.83e9 0.90e9} {near $value $expected 2e6}
} -result {1 1 1 1}

test codes-truncated {a staircase longer than the waveform is an error} -body {
    set wave [load staircase]
    error_code {measure::code_frequencies [measure::column $wave time] [measure::difference \
        [measure::column $wave v(loip)] [measure::column $wave v(loin)]] 10e-9 20e-9 5e-9 5}
} -result {MEASURE TRUNCATED}

test step-last {the largest step is found at the top} -body {
    measure::largest_step {1.0 2.0 3.0 7.0}
} -result {4.0 2}

test step-first {the largest step is found at the bottom} -body {
    measure::largest_step {1.0 5.0 6.0 7.0}
} -result {4.0 0}

test step-falling {a falling step counts by its magnitude} -body {
    measure::largest_step {7.0 6.0 1.0 2.0}
} -result {5.0 1}

# divider
test divide-16 {a /16 output reads 16} -body {
    set wave [load divide_16]
    measure::division_ratio [measure::column $wave time] [lo_diff $wave i] [measure::column $wave v(div)]
} -result 16.0

test divide-8 {a /8 output reads 8, not 16} -body {
    set wave [load divide_8]
    measure::division_ratio [measure::column $wave time] [lo_diff $wave i] [measure::column $wave v(div)]
} -result 8.0

test divide-stopped {a divided output that never moves is an error} -body {
    set wave [load tone_1g_lag90]
    error_code {measure::division_ratio [measure::column $wave time] [lo_diff $wave i] [lo_diff $wave q] 0 1 0.0 5.0}
} -result {MEASURE NOOSC}

# averages
test average-ramp {the mean of a ramp over part of it} -body {
    near [measure::average {0 1 2 3 4} {0 10 20 30 40} 0.5 2.5] 15.0 1e-12
} -result 1

test average-square {the mean of a 25% duty pulse train} -body {
    set time {}
    set values {}
    for {set k 0} {$k < 8} {incr k} {
        lappend time [expr {$k * 4.0}] [expr {$k * 4.0 + 1e-9}] [expr {$k * 4.0 + 1.0}] [expr {$k * 4.0 + 1.0 + 1e-9}]
        lappend values 0.0 2.0 2.0 0.0
    }
    near [measure::average $time $values 0.0 28.0] 0.5 1e-6
} -result 1

test average-outside {a window past the end is an error} -body {
    error_code {measure::average {0 1 2} {1 1 1} 0.5 3.0}
} -result {MEASURE TRUNCATED}

# settling of bias lines
proc exponential {tau final overshoot} {
    set time {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        lappend time $t
        lappend values [expr {$t < 100e-9 ? 0.0 : $final * (1.0 + $overshoot * exp(-($t - 100e-9) / $tau))}]
    }
    list $time $values
}

test settling-rise {a 10 ns exponential rise settles to 0.5% in 10 ln 200 = 52.98 ns} -body {
    lassign [exponential 10e-9 1.0 -1.0] time values
    near [measure::settling $time $values 100e-9 350e-9 0.005] 52.98e-9 0.1e-9
} -result 1

test settling-overshoot {a decaying overshoot of 250% settles to 1% in 10 ln 250 = 55.2 ns} -body {
    lassign [exponential 10e-9 70e-6 2.5] time values
    near [measure::settling $time $values 100e-9 350e-9 0.01] 55.21e-9 0.1e-9
} -result 1

test settling-tau-doubled {a 20 ns time constant reads twice as long} -body {
    lassign [exponential 20e-9 1.0 -1.0] time values
    near [measure::settling $time $values 100e-9 390e-9 0.005] 105.97e-9 0.2e-9
} -result 1

test settling-unsettled {a signal outside its band at the end is an error} -body {
    set time {0 1 2 3 4 5}
    set values {0 1 1 1 1 2}
    error_code {measure::settling $time $values 0 2 0.01}
} -result {MEASURE SHORT}

cleanupTests
