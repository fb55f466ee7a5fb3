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

# staircases that settle with a 6 ns time constant, 10 MHz a step
proc settling_codes {name dwell settle} {
    set wave [load $name]
    measure::code_frequencies [measure::column $wave time] [measure::difference \
        [measure::column $wave v(loip)] [measure::column $wave v(loin)]] 10e-9 $dwell $settle 5
}
proc mhz_errors {values expected} {
    lmap value $values target $expected {format %.2f [expr {($value - $target) / 1e6}]}
}
set settlingTargets {0.80e9 0.81e9 0.82e9 0.83e9 0.84e9}

test codes-settled {a read 28 ns (4.7 time constants) after each step finds every code within 0.2 MHz} -body {
    set values [settling_codes settling_slow 40e-9 28e-9]
    lmap value $values expected $settlingTargets {near $value $expected 0.2e6}
} -result {1 1 1 1 1}

test codes-settled-steps {the settled read gives every step as 10 MHz within 0.3 MHz} -body {
    set values [settling_codes settling_slow 40e-9 28e-9]
    lmap low [lrange $values 0 end-1] high [lrange $values 1 end] {near [expr {$high - $low}] 10e6 0.3e6}
} -result {1 1 1 1}

test codes-early {a read 4 ns after each step is 0.5 to 1.2 MHz low at every code after the first} -body {
    set values [settling_codes settling_slow 40e-9 4e-9]
    lmap value [lrange $values 1 end] expected [lrange $settlingTargets 1 end] {
        expr {$expected - $value > 0.5e6 && $expected - $value < 1.2e6}
    }
} -result {1 1 1 1}

test codes-early-rising {at 12 ns a code, a rising read from 6 ns is 2 to 3.5 MHz low} -body {
    set values [settling_codes settling_rising 12e-9 6e-9]
    lmap value [lrange $values 1 end] expected [lrange $settlingTargets 1 end] {
        expr {$expected - $value > 2e6 && $expected - $value < 3.5e6}
    }
} -result {1 1 1 1}

test codes-early-falling {at 12 ns a code, a falling read from 6 ns is 2 to 3.5 MHz high} -body {
    set values [lreverse [settling_codes settling_falling 12e-9 6e-9]]
    lmap value [lrange $values 0 end-1] expected [lrange $settlingTargets 0 end-1] {
        expr {$value - $expected > 2e6 && $value - $expected < 3.5e6}
    }
} -result {1 1 1 1}

test codes-bad-count {a count that is not a positive whole number is an error} -body {
    set wave [load staircase]
    error_code {measure::code_frequencies [measure::column $wave time] [measure::difference \
        [measure::column $wave v(loip)] [measure::column $wave v(loin)]] 10e-9 20e-9 5e-9 2.5}
} -result {MEASURE GARBLED}

test codes-negative-settle {a negative settle is an error} -body {
    set wave [load staircase]
    error_code {measure::code_frequencies [measure::column $wave time] [measure::difference \
        [measure::column $wave v(loip)] [measure::column $wave v(loin)]] 10e-9 20e-9 -1e-9 4}
} -result {MEASURE GARBLED}

# time constant of a frequency step, built here: f0 until 20 ns, then toward f1 with tau
proc frequency_step {f0 f1 tau} {
    set time {}
    set values {}
    for {set n 0} {$n <= 20000} {incr n} {
        set t [expr {$n * 5e-12}]
        if {$t < 20e-9} {
            set phase [expr {$f0 * $t}]
        } else {
            set u [expr {$t - 20e-9}]
            set phase [expr {$f0 * 20e-9 + $f1 * $u + ($f0 - $f1) * $tau * (1 - exp(-$u / $tau))}]
        }
        lappend time $t
        lappend values [expr {0.9 * sin(2 * acos(-1.0) * $phase)}]
    }
    list $time $values
}

test tau-rising {a step from 0.80 to 0.81 GHz with a 6 ns time constant reads 6 ns and +10 MHz} -body {
    lassign [frequency_step 0.80e9 0.81e9 6e-9] time values
    set fit [measure::time_constant $time $values 20e-9 80e-9]
    list [near [dict get $fit tau] 6e-9 0.1e-9] [near [dict get $fit change] 10e6 0.3e6] \
        [near [dict get $fit final] 0.81e9 0.1e6]
} -result {1 1 1}

test tau-falling {a step down with a 3 ns time constant reads 3 ns and -10 MHz} -body {
    lassign [frequency_step 0.81e9 0.80e9 3e-9] time values
    set fit [measure::time_constant $time $values 20e-9 80e-9]
    list [near [dict get $fit tau] 3e-9 0.1e-9] [near [dict get $fit change] -10e6 0.3e6]
} -result {1 1}

test tau-skip {cycles left out after the step do not move the time constant or the change} -body {
    lassign [frequency_step 0.80e9 0.81e9 6e-9] time values
    set fit [measure::time_constant $time $values 20e-9 80e-9 -skip 3e-9]
    list [near [dict get $fit tau] 6e-9 0.1e-9] [near [dict get $fit change] 10e6 0.3e6]
} -result {1 1}

test tau-option {an unknown option is an error} -body {
    lassign [frequency_step 0.80e9 0.81e9 6e-9] time values
    catch {measure::time_constant $time $values 20e-9 80e-9 -from 3e-9}
} -result 1

test tau-no-step {a steady frequency has no time constant} -body {
    lassign [frequency_step 0.80e9 0.80e9 6e-9] time values
    error_code {measure::time_constant $time $values 20e-9 80e-9}
} -result {MEASURE NOFIT}

test tau-short {a window of a few cycles is an error} -body {
    lassign [frequency_step 0.80e9 0.81e9 6e-9] time values
    error_code {measure::time_constant $time $values 20e-9 24e-9}
} -result {MEASURE SHORT}

test tau-outside {a window past the waveform is an error} -body {
    lassign [frequency_step 0.80e9 0.81e9 6e-9] time values
    error_code {measure::time_constant $time $values 20e-9 120e-9}
} -result {MEASURE TRUNCATED}

test tau-garbled {a step time that is no number is an error} -body {
    lassign [frequency_step 0.80e9 0.81e9 6e-9] time values
    error_code {measure::time_constant $time $values soon 80e-9}
} -result {MEASURE GARBLED}

test step-last {the largest step is found at the top} -body {
    measure::largest_step {1.0 2.0 3.0 7.0}
} -result {4.0 2}

test step-first {the largest step is found at the bottom} -body {
    measure::largest_step {1.0 5.0 6.0 7.0}
} -result {4.0 0}

test step-falling {a falling step counts by its magnitude} -body {
    measure::largest_step {7.0 6.0 1.0 2.0}
} -result {5.0 1}

# model against transistors
test deviation-known {101 against 100 and 196 against 200 read 2% at the second} -body {
    lassign [measure::largest_deviation {100.0 200.0 400.0} {101.0 196.0 400.0}] percent index
    list [near $percent 2.0 1e-9] $index
} -result {1 1}

test deviation-first {the largest deviation is found at the first entry} -body {
    lassign [measure::largest_deviation {100.0 100.0 100.0} {103.0 101.0 102.0}] percent index
    list [near $percent 3.0 1e-9] $index
} -result {1 0}

test deviation-last {the largest deviation is found at the last entry} -body {
    lassign [measure::largest_deviation {100.0 100.0 100.0} {102.0 101.0 103.0}] percent index
    list [near $percent 3.0 1e-9] $index
} -result {1 2}

test deviation-of-reference {the percentage is of the reference, so 50 against 100 reads 50, not 100} -body {
    lindex [measure::largest_deviation {100.0 200.0} {50.0 200.0}] 0
} -result 50.0

test deviation-below {a value below its reference counts by its magnitude} -body {
    lassign [measure::largest_deviation {800e6 900e6} {808e6 882e6}] percent index
    list [near $percent 2.0 1e-9] $index
} -result {1 1}

test deviation-unequal {lists of unequal length are an error} -body {
    error_code {measure::largest_deviation {1.0 2.0 3.0} {1.0 2.0}}
} -result {MEASURE GARBLED}

test deviation-empty {no entries is an error} -body {
    error_code {measure::largest_deviation {} {}}
} -result {MEASURE SHORT}

test deviation-word {a value that is no number is an error} -body {
    error_code {measure::largest_deviation {1.0 2.0} {1.0 nan}}
} -result {MEASURE GARBLED}

test deviation-zero {a zero reference, a code that did not oscillate, is an error} -body {
    error_code {measure::largest_deviation {0.0 2.0} {1.0 2.0}}
} -result {MEASURE GARBLED}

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

# duty cycle
proc pulse_train {periods high} {
    set time {}
    set values {}
    for {set k 0} {$k <= $periods * 1000} {incr k} {
        set t [expr {$k * 1e-12}]
        set phase [expr {fmod($t, 1e-9)}]
        set rise [expr {min(1.0, max(0.0, ($phase - 0.1e-9) / 20e-12 + 0.5))}]
        set fall [expr {min(1.0, max(0.0, ($phase - 0.1e-9 - $high) / 20e-12 + 0.5))}]
        lappend time $t
        lappend values [expr {1.8 * ($rise - $fall)}]
    }
    list $time $values
}

proc triangle {periods} {
    set time {}
    set values {}
    for {set k 0} {$k <= $periods * 1000} {incr k} {
        set t [expr {$k * 1e-12}]
        set phase [expr {fmod($t, 1e-9) / 1e-9}]
        lappend time $t
        lappend values [expr {1.8 * (1.0 - 2.0 * abs($phase - 0.5))}]
    }
    list $time $values
}

test duty-tone {one side of a sine tone is above its middle half the time} -body {
    set wave [load tone_1g_lag90]
    near [measure::duty_cycle [measure::column $wave time] [measure::column $wave v(loip)] 0.9 5e-9 35e-9] 0.5 0.002
} -result 1

test duty-skewed {the 40% side of the skewed case reads 0.40 and its complement 0.60} -body {
    set wave [load skewed_duty]
    set time [measure::column $wave time]
    list [near [measure::duty_cycle $time [measure::column $wave v(loip)] 0.9 5e-9 35e-9] 0.4 0.002] \
        [near [measure::duty_cycle $time [measure::column $wave v(loin)] 0.9 5e-9 35e-9] 0.6 0.002]
} -result {1 1}

test duty-threshold {a triangle is above a quarter of its swing 75% of the time and above three quarters 25%} -body {
    lassign [triangle 8] time values
    list [near [measure::duty_cycle $time $values 0.45 0.2e-9 7.8e-9] 0.75 0.002] \
        [near [measure::duty_cycle $time $values 1.35 0.2e-9 7.8e-9] 0.25 0.002]
} -result {1 1}

test duty-whole-periods {a window that starts and ends while high still reads the 30% of whole periods} -body {
    # rising edges at 1.1, 2.1 and 3.1 ns; time above over the whole window would read 1.05 / 3.15
    lassign [pulse_train 4 0.3e-9] time values
    near [measure::duty_cycle $time $values 0.9 0.2e-9 3.35e-9] 0.3 0.001
} -result 1

test duty-flat {a stalled output has no duty cycle} -body {
    set wave [load flat]
    error_code {measure::duty_cycle [measure::column $wave time] [measure::column $wave v(loip)] 0.9 0 40e-9}
} -result {MEASURE NOOSC}

test duty-one-edge {a window with one rising edge holds no whole period} -body {
    lassign [pulse_train 4 0.3e-9] time values
    error_code {measure::duty_cycle $time $values 0.9 0.5e-9 1.5e-9}
} -result {MEASURE NOOSC}

test duty-empty {no samples is an error} -body {
    error_code {measure::duty_cycle {} {} 0.9 0 1e-9}
} -result {MEASURE SHORT}

test duty-word {a value that is no number is an error} -body {
    lassign [pulse_train 4 0.3e-9] time values
    error_code {measure::duty_cycle $time [lreplace $values 1500 1500 high] 0.9 0 4e-9}
} -result {MEASURE GARBLED}

test duty-word-threshold {a threshold that is no number is an error} -body {
    lassign [pulse_train 4 0.3e-9] time values
    error_code {measure::duty_cycle $time $values half 0 4e-9}
} -result {MEASURE GARBLED}

test duty-unequal {times and values of different lengths are an error} -body {
    lassign [pulse_train 4 0.3e-9] time values
    error_code {measure::duty_cycle $time [lrange $values 1 end] 0.9 0 4e-9}
} -result {MEASURE GARBLED}

test duty-backwards-window {a window that ends before it starts is an error} -body {
    lassign [pulse_train 4 0.3e-9] time values
    catch {measure::duty_cycle $time $values 0.9 3e-9 1e-9}
} -result 1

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

# swing
test rms-tone {I of a 0.9 V a side tone, 1.8 V peak, reads 1.8 / sqrt 2 = 1.2728 V} -body {
    set wave [load tone_1g_lag90]
    near [measure::rms [measure::column $wave time] [lo_diff $wave i] 10e-9 30e-9] 1.27279 0.001
} -result 1

test rms-offset {one side, 0.9 V plus a 0.9 V sine, reads sqrt(0.81 + 0.405) = 1.1023 V} -body {
    set wave [load tone_500m_lag90]
    near [measure::rms [measure::column $wave time] [measure::column $wave v(loip)] 10e-9 30e-9] 1.10227 0.001
} -result 1

test rms-negative {a steady -0.4 V reads 0.4 V} -body {
    near [measure::rms {0 1 2 3} {-0.4 -0.4 -0.4 -0.4} 0.5 2.5] 0.4 1e-12
} -result 1

test rms-window {only the window counts, 1 V before the step at 5 and 3 V after it} -body {
    set time {0 4.999 5.001 10}
    set values {1.0 1.0 3.0 3.0}
    list [near [measure::rms $time $values 0 4] 1.0 1e-9] [near [measure::rms $time $values 6 9] 3.0 1e-9]
} -result {1 1}

test rms-outside {a window past the end is an error} -body {
    error_code {measure::rms {0 1 2} {1 1 1} 0.5 3.0}
} -result {MEASURE TRUNCATED}

test rms-unequal {times and values of different lengths are an error} -body {
    error_code {measure::rms {0 1 2} {1 1} 0.5 1.5}
} -result {MEASURE GARBLED}

test rms-empty {no samples is an error} -body {
    error_code {measure::rms {} {} 0 1}
} -result {MEASURE SHORT}

# peak
test peak-tone {one side of a 0.9 V a side tone peaks at 1.8 V} -body {
    set wave [load tone_1g_lag90]
    near [measure::peak [measure::column $wave time] [measure::column $wave v(loip)] 10e-9 30e-9] 1.8 0.001
} -result 1

test peak-rising {on a rising ramp the peak is at the window's end, not the waveform's} -body {
    measure::peak {0 1 2 3 4 5 6} {0.0 0.1 0.2 0.3 0.4 0.5 0.6} 1 4
} -result 0.4

test peak-falling {on a falling ramp the peak is at the window's start} -body {
    measure::peak {0 1 2 3 4 5 6} {0.6 0.5 0.4 0.3 0.2 0.1 0.0} 2 5
} -result 0.4

test peak-negative {a signal below zero reads its own peak, not zero} -body {
    measure::peak {0 1 2 3} {-0.5 -0.2 -0.3 -0.4} 0 3
} -result -0.2

test peak-no-sample {a window between two samples is an error} -body {
    error_code {measure::peak {0 1 2 3} {0.1 0.2 0.3 0.4} 1.2 1.8}
} -result {MEASURE SHORT}

test peak-outside {a window past the end is an error} -body {
    error_code {measure::peak {0 1 2 3} {0.1 0.2 0.3 0.4} 1 4}
} -result {MEASURE TRUNCATED}

test peak-unequal {times and values of different lengths are an error} -body {
    error_code {measure::peak {0 1 2 3} {0.1 0.2 0.3} 0 2}
} -result {MEASURE GARBLED}

# hold lines
proc ramp {t middle} {
    expr {min(1.0, max(0.0, ($t - $middle) / 20e-12 + 0.5))}
}

# HOLD low and HOLDB high at rest, each pulse a {fire release} pair with 20 ps
# edges, on a 2 ps grid over 20 ns
proc hold_lines {holdPulses holdbPulses} {
    set time {}
    set hold {}
    set holdb {}
    for {set k 0} {$k <= 10000} {incr k} {
        set t [expr {$k * 2e-12}]
        lappend time $t
        set high 0.0
        foreach pulse $holdPulses {
            set high [expr {$high + [ramp $t [lindex $pulse 0]] - [ramp $t [lindex $pulse 1]]}]
        }
        lappend hold [expr {1.8 * $high}]
        set low 0.0
        foreach pulse $holdbPulses {
            set low [expr {$low + [ramp $t [lindex $pulse 0]] - [ramp $t [lindex $pulse 1]]}]
        }
        lappend holdb [expr {1.8 * (1.0 - $low)}]
    }
    list $time $hold $holdb
}

proc hold_figures {timing} {
    list [format %.2f [expr {[dict get $timing fire] * 1e12}]] \
        [format %.2f [expr {[dict get $timing hold] * 1e12}]] \
        [format %.2f [expr {[dict get $timing fire_skew] * 1e12}]] \
        [format %.2f [expr {[dict get $timing release_skew] * 1e12}]] \
        [format %.2f [expr {[dict get $timing skew] * 1e12}]]
}

test hold-holdb-leads-firing {HOLDB 40 ps ahead at firing and 25 ps behind at release, in ps} -body {
    lassign [hold_lines {{5.0e-9 11.0e-9}} {{4.96e-9 11.025e-9}}] time hold holdb
    hold_figures [measure::hold_timing $time $hold $holdb 0.9]
} -result {5000.00 6000.00 -40.00 25.00 40.00}

test hold-holdb-leads-release {HOLDB 30 ps behind at firing and 70 ps ahead at release, in ps} -body {
    lassign [hold_lines {{5.0e-9 11.0e-9}} {{5.03e-9 10.93e-9}}] time hold holdb
    hold_figures [measure::hold_timing $time $hold $holdb 0.9]
} -result {5000.00 6000.00 30.00 -70.00 70.00}

test hold-first-firing {a second firing leaves the figures of the first} -body {
    lassign [hold_lines {{3.0e-9 5.5e-9} {12.0e-9 18.0e-9}} {{3.01e-9 5.48e-9} {12.1e-9 17.8e-9}}] time hold holdb
    hold_figures [measure::hold_timing $time $hold $holdb 0.9]
} -result {3000.00 2500.00 10.00 -20.00 20.00}

test hold-never-fires {hold lines that stay at rest are an error} -body {
    lassign [hold_lines {} {}] time hold holdb
    error_code {measure::hold_timing $time $hold $holdb 0.9}
} -result {MEASURE NOEDGE}

test hold-never-released {HOLD that fires and stays high is an error} -body {
    lassign [hold_lines {{5.0e-9 1.0}} {{5.0e-9 11.0e-9}}] time hold holdb
    error_code {measure::hold_timing $time $hold $holdb 0.9}
} -result {MEASURE NOEDGE}

test hold-holdb-stuck {HOLDB that never falls is an error} -body {
    lassign [hold_lines {{5.0e-9 11.0e-9}} {}] time hold holdb
    error_code {measure::hold_timing $time $hold $holdb 0.9}
} -result {MEASURE NOEDGE}

test hold-unequal {a HOLD list shorter than the times is an error} -body {
    lassign [hold_lines {{5.0e-9 11.0e-9}} {{5.0e-9 11.0e-9}}] time hold holdb
    error_code {measure::hold_timing $time [lrange $hold 1 end] $holdb 0.9}
} -result {MEASURE GARBLED}

# loop gain
proc load_loop {path} {
    measure::read_response $path {loop_db loop_deg}
}

# unity where gain^2 = (1 + (f/f1)^2) (1 + (f/f2)^2), a quadratic in f^2
proc two_pole_unity {gain f1 f2} {
    set b [expr {$f1 ** 2 + $f2 ** 2}]
    set c [expr {(1.0 - $gain ** 2) * $f1 ** 2 * $f2 ** 2}]
    expr {sqrt((-$b + sqrt($b * $b - 4.0 * $c)) / 2.0)}
}
proc two_pole_margin {unity f1 f2} {
    expr {180.0 - (atan($unity / $f1) + atan($unity / $f2)) * 180.0 / acos(-1.0)}
}

test loop-two-pole {gain 100, poles at 10 kHz and 1 MHz: unity 0.786 MHz, margin 52.56 deg} -body {
    set loop [measure::loop_margin [load_loop [file join $cases loop_two_pole.dat]]]
    set unity [two_pole_unity 100.0 1e4 1e6]
    # gain at 1 kHz, 0.043 dB below 40 dB from the first pole
    list [near [dict get $loop gain] [expr {40.0 - 10.0 * log10(1.01)}] 0.001] \
        [near [dict get $loop unity] $unity [expr {1e-3 * $unity}]] \
        [near [dict get $loop margin] [two_pole_margin $unity 1e4 1e6] 0.05] \
        [format %.3f [expr {[dict get $loop unity] / 1e6}]] [format %.1f [dict get $loop margin]]
} -result {1 1 1 0.786 52.6}

test loop-complex-scale {gain 1000 written with a complex scale: unity 3.08 MHz, margin 18.15 deg} -body {
    set loop [measure::loop_margin [load_loop [file join $cases loop_complex_scale.dat]]]
    set unity [two_pole_unity 1000.0 1e4 1e6]
    list [near [dict get $loop gain] [expr {60.0 - 10.0 * log10(1.01)}] 0.001] \
        [near [dict get $loop unity] $unity [expr {1e-3 * $unity}]] \
        [near [dict get $loop margin] [two_pole_margin $unity 1e4 1e6] 0.05] \
        [format %.2f [expr {[dict get $loop unity] / 1e6}]] [format %.1f [dict get $loop margin]]
} -result {1 1 1 3.08 18.2}

test loop-interpolation {10 dB either side of a decade puts unity at its log middle, 31.62 kHz} -body {
    set loop [measure::loop_margin {{1e3 30 -45} {1e4 10 -90} {1e5 -10 -130} {1e6 -30 -170}}]
    list [format %.1f [dict get $loop unity]] [format %.3f [dict get $loop phase]] \
        [format %.3f [dict get $loop margin]] [dict get $loop gain]
} -result {31622.8 -110.000 70.000 30}

test loop-at-zero {a point at exactly 0 dB is the unity point} -body {
    set loop [measure::loop_margin {{1e4 20 -90} {1e5 0 -120} {1e6 -20 -170}}]
    list [format %.1f [dict get $loop unity]] [format %.3f [dict get $loop margin]]
} -result {100000.0 60.000}

test loop-low-start {a loop below unity at the first point is an error} -body {
    error_code {measure::loop_margin {{1e4 -3 -10} {1e5 -20 -90}}}
} -result {MEASURE LOWGAIN}

test loop-never-falls {a loop still above unity at the last point is an error} -body {
    error_code {measure::loop_margin {{1e4 30 -10} {1e5 10 -90} {1e6 0.5 -120}}}
} -result {MEASURE SHORT}

test loop-recross {a gain back above unity after the crossing is an error} -body {
    error_code {measure::loop_margin {{1e3 20 -10} {1e4 5 -60} {1e5 -5 -100} {1e6 3 -150}}}
} -result {MEASURE RECROSS}

test loop-one-point {a single point is an error} -body {
    error_code {measure::loop_margin {{1e4 20 -90}}}
} -result {MEASURE SHORT}

test loop-short-point {a point without its phase is an error} -body {
    error_code {measure::loop_margin {{1e4 20 -90} {1e5 -20}}}
} -result {MEASURE GARBLED}

test loop-word {a point with a word for its gain is an error} -body {
    error_code {measure::loop_margin {{1e4 20 -90} {1e5 low -130}}}
} -result {MEASURE GARBLED}

test loop-backwards {frequencies out of order are an error} -body {
    error_code {measure::loop_margin {{1e5 20 -90} {1e4 -20 -130}}}
} -result {MEASURE GARBLED}

test response-missing {a missing AC file is an error} -body {
    error_code {load_loop [file join $cases no_such_file.dat]}
} -result {MEASURE MISSING}

test response-empty {an empty AC file is an error} -body {
    error_code {load_loop [file join $fixed empty.dat]}
} -result {MEASURE TRUNCATED}

test response-cut {an AC file cut inside a line is an error} -body {
    error_code {load_loop [file join $cases loop_cut.dat]}
} -result {MEASURE TRUNCATED}

test response-one-row {an AC file of one frequency is an error} -body {
    error_code {load_loop [file join $fixed loop_one_row.dat]}
} -result {MEASURE TRUNCATED}

test response-no-header {an AC file with no header is an error} -body {
    error_code {load_loop [file join $fixed no_header.dat]}
} -result {MEASURE GARBLED}

test response-names {an AC file of other vectors is an error} -body {
    error_code {load_loop [file join $fixed loop_names.dat]}
} -result {MEASURE MISSING}

test response-short-row {a row without its phase is an error} -body {
    error_code {load_loop [file join $fixed loop_short_row.dat]}
} -result {MEASURE GARBLED}

test response-garbled {a gain that is no number is an error} -body {
    error_code {load_loop [file join $fixed loop_garbled.dat]}
} -result {MEASURE GARBLED}

test response-imaginary {a garbled imaginary part of the scale is an error, though it is dropped} -body {
    error_code {load_loop [file join $fixed loop_imaginary.dat]}
} -result {MEASURE GARBLED}

test response-nan {a nan phase is an error} -body {
    error_code {load_loop [file join $fixed loop_nan.dat]}
} -result {MEASURE GARBLED}

test response-backwards {an AC file whose frequency goes back is an error} -body {
    error_code {load_loop [file join $fixed loop_backwards.dat]}
} -result {MEASURE GARBLED}

cleanupTests
