# Waveform measurements for the WHELO benches

package require Tcl 8.6

namespace eval ::measure {
    namespace export read_wave read_response column difference crossings frequency lag \
        wake code_frequencies time_constant largest_step largest_deviation \
        division_ratio average settling rms peak hold_timing loop_margin duty_cycle
    # differential swing that an edge must cross, in volts
    variable hysteresis 0.1
}

# whole lines of a file that must exist, hold text and end in a newline
proc ::measure::Lines {caller path} {
    if {![file readable $path]} {
        error "$caller: cannot read $path" "" {MEASURE MISSING}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$caller: $path is empty" "" {MEASURE TRUNCATED}
    }
    if {[string index $text end] ne "\n"} {
        error "$caller: $path ends in a partial line" "" {MEASURE TRUNCATED}
    }
    split [string trimright $text "\n"] "\n"
}

# Waveform files
#
# The benches write ngspice wrdata files with wr_singlescale and wr_vecnames
# set: a header of vector names, then one row of numbers per time point.
# A file that stops short of the run's end, or has a short or unreadable row,
# is refused, because a waveform cut off by a crash would otherwise measure
# as a quiet but valid run.
proc ::measure::read_wave {path args} {
    set until ""
    foreach {option value} $args {
        switch -- $option {
            -until { set until $value }
            default { error "read_wave: unknown option $option" }
        }
    }
    set lines [Lines read_wave $path]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string tolower [lindex $names 0]] ne "time"} {
        error "read_wave: $path has no header of vector names" "" {MEASURE GARBLED}
    }
    set width [llength $names]
    foreach name $names {
        set columns($name) {}
    }

    set row 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "read_wave: $path row $row has [llength $fields] fields, not $width" "" \
                {MEASURE GARBLED}
        }
        foreach name $names field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]} {
                error "read_wave: $path row $row has '$field'" "" {MEASURE GARBLED}
            }
            lappend columns($name) $field
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "read_wave: $path row $row goes back in time" "" {MEASURE GARBLED}
        }
        set previous $time
    }
    if {$row < 3} {
        error "read_wave: $path has fewer than two time points" "" {MEASURE TRUNCATED}
    }
    if {$until ne "" && $previous < $until * (1.0 - 1e-6)} {
        error "read_wave: $path stops at $previous s, before the run's end at $until s" "" \
            {MEASURE TRUNCATED}
    }

    set wave [dict create names $names]
    foreach name $names {
        dict set wave columns [string tolower $name] $columns($name)
    }
    return $wave
}

proc ::measure::column {wave name} {
    set key [string tolower $name]
    if {![dict exists $wave columns $key]} {
        error "column: no vector $name among [dict get $wave names]" "" {MEASURE MISSING}
    }
    return [dict get $wave columns $key]
}

# a number, neither nan nor infinite
proc ::measure::Finite {field} {
    expr {[string is double -strict $field] && ![string match -nocase *nan* $field]
        && ![string match -nocase *inf* $field]}
}

# AC files
#
# An AC run's wrdata file has a header of the frequency scale's name and the
# vector names, then one row of numbers per frequency. The scale is a complex
# vector, and ngspice can write it as its real and imaginary parts, so a row
# may hold one field more than the header. Returns the rows as lists of the
# frequency and one value per name.
proc ::measure::read_response {path names} {
    set lines [Lines read_response $path]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] < 2 || [string is double -strict [lindex $header 0]]} {
        error "read_response: $path has no header of vector names" "" {MEASURE GARBLED}
    }
    set found [lmap name [lrange $header 1 end] {string tolower $name}]
    if {$found ne [lmap name $names {string tolower $name}]} {
        error "read_response: $path holds [lrange $header 1 end], not $names" "" {MEASURE MISSING}
    }
    set width [llength $header]

    set rows {}
    set row 1
    set previous 0.0
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width && [llength $fields] != $width + 1} {
            error "read_response: $path row $row has [llength $fields] fields, not $width" "" \
                {MEASURE GARBLED}
        }
        foreach field $fields {
            if {![Finite $field]} {
                error "read_response: $path row $row has '$field'" "" {MEASURE GARBLED}
            }
        }
        if {[llength $fields] > $width} {
            set fields [lreplace $fields 1 1]
        }
        set frequency [lindex $fields 0]
        if {$frequency <= $previous} {
            error "read_response: $path row $row has frequency $frequency after $previous" "" \
                {MEASURE GARBLED}
        }
        set previous $frequency
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "read_response: $path has fewer than two frequencies" "" {MEASURE TRUNCATED}
    }
    return $rows
}

proc ::measure::difference {plus minus} {
    lmap a $plus b $minus {expr {$a - $b}}
}

# Edges
#
# An edge counts once the signal has gone from below level - hysteresis to
# above level + hysteresis (rising) or back; its time is the linearly
# interpolated crossing of the level inside that excursion. Returns a list of
# {time direction} pairs, direction 1 for rising and -1 for falling.
proc ::measure::crossings {time values args} {
    variable hysteresis
    set level 0.0
    set band $hysteresis
    foreach {option value} $args {
        switch -- $option {
            -level { set level $value }
            -hysteresis { set band $value }
            default { error "crossings: unknown option $option" }
        }
    }
    if {[llength $time] != [llength $values]} {
        error "crossings: [llength $time] times against [llength $values] values" "" \
            {MEASURE GARBLED}
    }

    set edges {}
    set state 0
    set lastTime ""
    set lastValue ""
    set pending ""
    foreach t $time v $values {
        if {$lastValue ne "" && (($lastValue - $level) * ($v - $level) < 0 || $v == $level)} {
            if {$v == $lastValue} {
                set pending $t
            } else {
                set pending [expr {$lastTime + ($level - $lastValue) * ($t - $lastTime) / ($v - $lastValue)}]
            }
        }
        if {$v > $level + $band} {
            if {$state == -1 && $pending ne ""} {
                lappend edges [list $pending 1]
            }
            set state 1
            set pending ""
        } elseif {$v < $level - $band} {
            if {$state == 1 && $pending ne ""} {
                lappend edges [list $pending -1]
            }
            set state -1
            set pending ""
        }
        set lastTime $t
        set lastValue $v
    }
    return $edges
}

proc ::measure::EdgeTimes {edges direction from to} {
    set times {}
    foreach edge $edges {
        lassign $edge t d
        if {$d == $direction && $t >= $from && $t <= $to} {
            lappend times $t
        }
    }
    return $times
}

# Frequency in Hz of rising edges between from and to. A waveform with fewer
# than three rising edges there does not oscillate and reads 0.
proc ::measure::frequency {time values {from -Inf} {to Inf}} {
    set rising [EdgeTimes [crossings $time $values] 1 $from $to]
    if {[llength $rising] < 3} {
        return 0.0
    }
    expr {([llength $rising] - 1) / ([lindex $rising end] - [lindex $rising 0])}
}

proc ::measure::Wrap {degrees} {
    while {$degrees > 180.0} { set degrees [expr {$degrees - 360.0}] }
    while {$degrees <= -180.0} { set degrees [expr {$degrees + 360.0}] }
    return $degrees
}

# Lag of Q behind I in degrees, wrapped into (-180, 180]. Each Q edge is
# taken against the I edge of the same direction just before it, over the
# local I period; rising and falling lags are averaged separately and then
# together, so duty-cycle error cancels. Raises MEASURE NOOSC when I has
# fewer than three edges of either direction in the window.
proc ::measure::lag {time inPhase quadrature {from -Inf} {to Inf}} {
    set iEdges [crossings $time $inPhase]
    set qEdges [crossings $time $quadrature]
    set means {}
    foreach direction {1 -1} {
        set iTimes [EdgeTimes $iEdges $direction $from $to]
        set qTimes [EdgeTimes $qEdges $direction $from $to]
        if {[llength $iTimes] < 3} {
            error "lag: I does not oscillate in the window" "" {MEASURE NOOSC}
        }
        set lags {}
        set index 0
        foreach tq $qTimes {
            while {$index + 1 < [llength $iTimes] && [lindex $iTimes $index+1] <= $tq} {
                incr index
            }
            if {$index + 1 >= [llength $iTimes]} {
                break
            }
            set ti [lindex $iTimes $index]
            if {$ti > $tq} {
                continue
            }
            set period [expr {[lindex $iTimes $index+1] - $ti}]
            lappend lags [Wrap [expr {360.0 * ($tq - $ti) / $period}]]
        }
        if {[llength $lags] == 0} {
            error "lag: Q has no edge inside an I cycle" "" {MEASURE NOOSC}
        }
        lappend means [expr {[tcl::mathop::+ {*}$lags] / [llength $lags]}]
    }
    lassign $means rising falling
    # keep the two halves on one branch before averaging near 180
    if {$falling - $rising > 180.0} {
        set falling [expr {$falling - 360.0}]
    } elseif {$rising - $falling > 180.0} {
        set falling [expr {$falling + 360.0}]
    }
    Wrap [expr {($rising + $falling) / 2.0}]
}

# Wake-up time in seconds: from the 50% point of PD's fall to the later of
# the first rising edge and the end of the last cycle whose frequency lies
# outside the tolerance of the mean over the late window (lateFrom to the
# end). An edge while PD is high, or a late window of fewer than minimum
# cycles, is an error.
proc ::measure::wake {time pd values args} {
    set lateFrom ""
    set tolerance 0.01
    set minimum 50
    foreach {option value} $args {
        switch -- $option {
            -late { set lateFrom $value }
            -tolerance { set tolerance $value }
            -cycles { set minimum $value }
            default { error "wake: unknown option $option" }
        }
    }
    if {$lateFrom eq ""} {
        error "wake: -late is required"
    }
    set high [tcl::mathfunc::max {*}$pd]
    set low [tcl::mathfunc::min {*}$pd]
    if {$high - $low < 0.5} {
        error "wake: PD never switches" "" {MEASURE GARBLED}
    }
    set half [expr {($high + $low) / 2.0}]
    set falls [EdgeTimes [crossings $time $pd -level $half] -1 -Inf Inf]
    if {[llength $falls] == 0} {
        error "wake: PD is never released" "" {MEASURE GARBLED}
    }
    set release [lindex $falls 0]

    set edges [crossings $time $values]
    foreach edge $edges {
        if {[lindex $edge 0] < $release} {
            error "wake: an edge at [lindex $edge 0] s while PD is high" "" {MEASURE PDRUN}
        }
    }
    set rising [EdgeTimes $edges 1 $release Inf]
    set late [EdgeTimes $edges 1 $lateFrom Inf]
    if {[llength $late] < $minimum + 1} {
        error "wake: the late window holds [expr {max(0, [llength $late] - 1)}] cycles, fewer than $minimum" \
            "" {MEASURE SHORT}
    }
    set mean [expr {([llength $late] - 1) / ([lindex $late end] - [lindex $late 0])}]

    set settled [lindex $rising 0]
    for {set k 0} {$k + 1 < [llength $rising]} {incr k} {
        set start [lindex $rising $k]
        set end [lindex $rising $k+1]
        set cycle [expr {1.0 / ($end - $start)}]
        if {abs($cycle - $mean) > $tolerance * $mean && $end > $settled} {
            set settled $end
        }
    }
    expr {$settled - $release}
}

# Frequency of each code in a staircase: code k holds from
# start + k * dwell, and is measured after settle for the rest of its dwell.
proc ::measure::code_frequencies {time values start dwell settle count} {
    foreach {name field} [list start $start dwell $dwell settle $settle] {
        if {![Finite $field]} {
            error "code_frequencies: $name is '$field', not a number" "" {MEASURE GARBLED}
        }
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "code_frequencies: count is '$count', not a number of codes" "" {MEASURE GARBLED}
    }
    if {$dwell <= 0 || $settle < 0} {
        error "code_frequencies: dwell $dwell and settle $settle must be positive" "" {MEASURE GARBLED}
    }
    if {$settle >= $dwell} {
        error "code_frequencies: settle $settle is not shorter than dwell $dwell"
    }
    set edges [crossings $time $values]
    set last [lindex $time end]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$start + $k * $dwell + $settle}]
        set to [expr {$start + ($k + 1) * $dwell}]
        if {$to > $last * (1.0 + 1e-9)} {
            error "code_frequencies: code $k ends at $to s, after the waveform" "" {MEASURE TRUNCATED}
        }
        set rising [EdgeTimes $edges 1 $from $to]
        if {[llength $rising] < 3} {
            lappend result 0.0
        } else {
            lappend result [expr {([llength $rising] - 1) / ([lindex $rising end] - [lindex $rising 0])}]
        }
    }
    return $result
}

# Time constant of the frequency's approach after a step at time step. Each
# whole cycle between step (or step plus the -skip option, to pass over a
# glitch) and to, from rising to rising and from falling to falling edge,
# gives a frequency at its middle, and a + b exp(-(t - step) / tau) is
# fitted to them by least squares. Returns a dict of tau, final (a)
# and change (-b, the step from the start to the final frequency). Fewer than
# ten cycles is an error, and so is a window with no exponential approach: a
# best tau at either end of the search, or a fit that leaves more than half
# of the frequencies' scatter.
proc ::measure::time_constant {time values step to args} {
    set skip 0.0
    foreach {option value} $args {
        switch -- $option {
            -skip { set skip $value }
            default { error "time_constant: unknown option $option" }
        }
    }
    Samples time_constant $time $values
    foreach {name field} [list step $step to $to skip $skip] {
        if {![Finite $field]} {
            error "time_constant: $name is '$field', not a number" "" {MEASURE GARBLED}
        }
    }
    if {!($to > $step + $skip) || $skip < 0} {
        error "time_constant: empty window from $step to $to"
    }
    if {$step < [lindex $time 0] || $to > [lindex $time end] * (1.0 + 1e-9)} {
        error "time_constant: window $step to $to lies outside the waveform" "" {MEASURE TRUNCATED}
    }
    set edges [crossings $time $values]
    set points {}
    foreach direction {1 -1} {
        set times [EdgeTimes $edges $direction [expr {$step + $skip}] $to]
        foreach first [lrange $times 0 end-1] second [lrange $times 1 end] {
            lappend points [list [expr {($first + $second) / 2.0 - $step}] [expr {1.0 / ($second - $first)}]]
        }
    }
    if {[llength $points] < 10} {
        error "time_constant: [llength $points] cycles after the step, fewer than 10" "" {MEASURE SHORT}
    }

    # geometric search over tau, then golden sections about the best
    set span [expr {$to - $step}]
    set lowest [expr {$span / 1000.0}]
    set highest [expr {$span / 2.0}]
    set count 200
    set best ""
    for {set k 0} {$k <= $count} {incr k} {
        set tau [expr {$lowest * pow($highest / $lowest, double($k) / $count)}]
        set error [lindex [ExponentialFit $points $tau] 0]
        if {$best eq "" || $error < $bestError} {
            set best $k
            set bestError $error
        }
    }
    if {$best == 0 || $best == $count} {
        error "time_constant: no exponential approach between $step and $to" "" {MEASURE NOFIT}
    }
    set ratio [expr {pow($highest / $lowest, 1.0 / $count)}]
    set left [expr {$lowest * pow($highest / $lowest, double($best - 1) / $count)}]
    set right [expr {$left * $ratio * $ratio}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set k 0} {$k < 60} {incr k} {
        set inner [expr {$right - $golden * ($right - $left)}]
        set outer [expr {$left + $golden * ($right - $left)}]
        if {[lindex [ExponentialFit $points $inner] 0] < [lindex [ExponentialFit $points $outer] 0]} {
            set right $outer
        } else {
            set left $inner
        }
    }
    set tau [expr {($left + $right) / 2.0}]
    lassign [ExponentialFit $points $tau] error final coefficient

    # the approach must explain most of the scatter, or the fit is of noise
    set mean [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 1}]] / [llength $points]}]
    set scatter 0.0
    foreach point $points {
        set scatter [expr {$scatter + pow([lindex $point 1] - $mean, 2)}]
    }
    if {$error > 0.5 * $scatter} {
        error "time_constant: no exponential approach between $step and $to" "" {MEASURE NOFIT}
    }
    dict create tau $tau final $final change [expr {-$coefficient}]
}

# squared error, a and b of the least-squares fit of a + b exp(-t / tau) to points of t and f
proc ::measure::ExponentialFit {points tau} {
    set n 0.0
    set sx 0.0
    set sxx 0.0
    set sy 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point t f
        set x [expr {exp(-$t / $tau)}]
        set n [expr {$n + 1.0}]
        set sx [expr {$sx + $x}]
        set sxx [expr {$sxx + $x * $x}]
        set sy [expr {$sy + $f}]
        set sxy [expr {$sxy + $x * $f}]
    }
    set determinant [expr {$n * $sxx - $sx * $sx}]
    if {$determinant <= 0} {
        return [list Inf 0.0 0.0]
    }
    set b [expr {($n * $sxy - $sx * $sy) / $determinant}]
    set a [expr {($sy - $b * $sx) / $n}]
    set error 0.0
    foreach point $points {
        lassign $point t f
        set error [expr {$error + pow($f - $a - $b * exp(-$t / $tau), 2)}]
    }
    list $error $a $b
}

# Fraction of time above threshold, over the whole periods between the first
# and the last rising edge inside from to to. Edges are taken with the
# package's hysteresis about the threshold, so a window needs two rising
# edges at least.
proc ::measure::duty_cycle {time values threshold from to} {
    Samples duty_cycle $time $values
    foreach {name field} [list threshold $threshold from $from to $to] {
        if {![Finite $field]} {
            error "duty_cycle: $name is '$field', not a number" "" {MEASURE GARBLED}
        }
    }
    if {!($to > $from)} {
        error "duty_cycle: empty window from $from to $to"
    }
    foreach t $time v $values {
        if {![Finite $t] || ![Finite $v]} {
            error "duty_cycle: sample '$t' '$v' is not a pair of numbers" "" {MEASURE GARBLED}
        }
    }

    set edges {}
    foreach edge [crossings $time $values -level $threshold] {
        lassign $edge t direction
        if {$t >= $from && $t <= $to} {
            lappend edges $edge
        }
    }
    while {[llength $edges] > 0 && [lindex $edges 0 1] != 1} {
        set edges [lrange $edges 1 end]
    }
    while {[llength $edges] > 0 && [lindex $edges end 1] != 1} {
        set edges [lrange $edges 0 end-1]
    }
    if {[llength $edges] < 3} {
        error "duty_cycle: no whole period between $from and $to" "" {MEASURE NOOSC}
    }

    # edges alternate, so they pair up as rise, fall from the first rise
    set high 0.0
    foreach {rise fall} [lrange $edges 0 end-1] {
        set high [expr {$high + [lindex $fall 0] - [lindex $rise 0]}]
    }
    expr {$high / ([lindex $edges end 0] - [lindex $edges 0 0])}
}

# Largest adjacent step in magnitude, and the index of the lower code.
proc ::measure::largest_step {values} {
    if {[llength $values] < 2} {
        error "largest_step: needs at least two values"
    }
    set worst -1.0
    set where -1
    for {set k 0} {$k + 1 < [llength $values]} {incr k} {
        set step [expr {abs([lindex $values $k+1] - [lindex $values $k])}]
        if {$step > $worst} {
            set worst $step
            set where $k
        }
    }
    list $worst $where
}

# Largest difference of values from reference in magnitude, in percent of the
# reference, and its index. Lists of unequal length, no entries, a field
# that is no number, or a reference of zero are errors.
proc ::measure::largest_deviation {reference values} {
    if {[llength $reference] != [llength $values]} {
        error "largest_deviation: [llength $reference] references against [llength $values] values" "" \
            {MEASURE GARBLED}
    }
    if {[llength $reference] == 0} {
        error "largest_deviation: no values" "" {MEASURE SHORT}
    }
    set worst -1.0
    set where -1
    set index 0
    foreach expected $reference value $values {
        if {![Finite $expected] || ![Finite $value]} {
            error "largest_deviation: entry $index is '$expected' against '$value'" "" {MEASURE GARBLED}
        }
        if {$expected == 0} {
            error "largest_deviation: the reference is zero at entry $index" "" {MEASURE GARBLED}
        }
        set deviation [expr {100.0 * abs($value - $expected) / abs($expected)}]
        if {$deviation > $worst} {
            set worst $deviation
            set where $index
        }
        incr index
    }
    list $worst $where
}

# Rising edges of the fast signal per rising edge of the divided one, counted
# over whole divided cycles between from and to. Fewer than two divided
# edges there is an error.
proc ::measure::division_ratio {time fast divided {from -Inf} {to Inf} {level 0.0} {dividedLevel 0.9}} {
    set fastEdges [EdgeTimes [crossings $time $fast -level $level] 1 $from $to]
    set dividedEdges [EdgeTimes [crossings $time $divided -level $dividedLevel] 1 $from $to]
    if {[llength $dividedEdges] < 2} {
        error "division_ratio: fewer than two divided edges" "" {MEASURE NOOSC}
    }
    set first [lindex $dividedEdges 0]
    set last [lindex $dividedEdges end]
    set count 0
    foreach t $fastEdges {
        if {$t >= $first && $t < $last} {
            incr count
        }
    }
    expr {double($count) / ([llength $dividedEdges] - 1)}
}

# Time average of a sampled signal between from and to, by trapezoids
# between the samples and interpolated end points.
proc ::measure::average {time values from to} {
    if {!($to > $from)} {
        error "average: empty window from $from to $to"
    }
    if {$from < [lindex $time 0] || $to > [lindex $time end] * (1.0 + 1e-9)} {
        error "average: window $from to $to lies outside the waveform" "" {MEASURE TRUNCATED}
    }
    set area 0.0
    set previousTime ""
    foreach t $time v $values {
        if {$previousTime ne "" && $t > $from && $previousTime < $to && $t > $previousTime} {
            set slope [expr {($v - $previousValue) / ($t - $previousTime)}]
            set start [expr {max($previousTime, $from)}]
            set end [expr {min($t, $to)}]
            set startValue [expr {$previousValue + $slope * ($start - $previousTime)}]
            set endValue [expr {$previousValue + $slope * ($end - $previousTime)}]
            set area [expr {$area + 0.5 * ($startValue + $endValue) * ($end - $start)}]
        }
        set previousTime $t
        set previousValue $v
    }
    expr {$area / ($to - $from)}
}

# Settling time of a slow signal: from the given start to the last moment it
# lies outside the tolerance band about its final value, the mean over
# lateFrom to the end. A final value of zero, or a signal still outside the
# band at the end, is an error.
proc ::measure::settling {time values start lateFrom tolerance} {
    set final [average $time $values $lateFrom [lindex $time end]]
    if {$final == 0} {
        error "settling: the final value is zero" "" {MEASURE NOOSC}
    }
    set band [expr {abs($final) * $tolerance}]
    set lastOut $start
    set previousTime ""
    foreach t $time v $values {
        if {$t >= $start && abs($v - $final) > $band} {
            # interpolate the exit from the band on the way back in
            set lastOut $t
            set outside 1
        } elseif {$t >= $start && [info exists outside] && $outside} {
            set entry [expr {$v > $final ? $final + $band : $final - $band}]
            if {$v != $previousValue} {
                set lastOut [expr {$previousTime + ($entry - $previousValue) * ($t - $previousTime) / ($v - $previousValue)}]
            }
            set outside 0
        }
        set previousTime $t
        set previousValue $v
    }
    if {[info exists outside] && $outside} {
        error "settling: still outside the band at the end" "" {MEASURE SHORT}
    }
    expr {$lastOut - $start}
}

# paired sample lists, two samples at least
proc ::measure::Samples {caller time values} {
    if {[llength $time] != [llength $values]} {
        error "$caller: [llength $time] times against [llength $values] values" "" {MEASURE GARBLED}
    }
    if {[llength $time] < 2} {
        error "$caller: fewer than two samples" "" {MEASURE SHORT}
    }
}

# Root mean square between from and to, from the time average of the square.
proc ::measure::rms {time values from to} {
    Samples rms $time $values
    set square [lmap value $values {expr {$value * $value}}]
    expr {sqrt([average $time $square $from $to])}
}

# Largest sample between from and to, window ends included. A window that
# holds no sample is an error rather than a peak of zero.
proc ::measure::peak {time values from to} {
    Samples peak $time $values
    if {$from < [lindex $time 0] || $to > [lindex $time end] * (1.0 + 1e-9)} {
        error "peak: window $from to $to lies outside the waveform" "" {MEASURE TRUNCATED}
    }
    set largest ""
    foreach t $time value $values {
        if {$t >= $from && $t <= $to && ($largest eq "" || $value > $largest)} {
            set largest $value
        }
    }
    if {$largest eq ""} {
        error "peak: no sample between $from and $to" "" {MEASURE SHORT}
    }
    return $largest
}

# Hold lines
#
# HOLD rises to fire and falls to release, HOLDB does the opposite, and each
# edge is taken where its line crosses level. A release is the first opposite
# edge after the firing. Skews are HOLDB's edge less HOLD's, so a negative
# skew means HOLDB leads, and skew is the larger skew in magnitude. Returns a
# dict of times in seconds: fire, hold, fire_skew, release_skew and skew. A
# line that does not fire and release raises MEASURE NOEDGE.
proc ::measure::hold_timing {time hold holdb level} {
    Samples hold_timing $time $hold
    Samples hold_timing $time $holdb
    set times {}
    foreach {name values firing} [list HOLD $hold 1 HOLDB $holdb -1] {
        set edges [crossings $time $values -level $level]
        set start [lindex [EdgeTimes $edges $firing -Inf Inf] 0]
        if {$start eq ""} {
            error "hold_timing: $name never fires" "" {MEASURE NOEDGE}
        }
        set end [lindex [EdgeTimes $edges [expr {-$firing}] $start Inf] 0]
        if {$end eq ""} {
            error "hold_timing: $name fires at $start s and is never released" "" {MEASURE NOEDGE}
        }
        lappend times $start $end
    }
    lassign $times fire release holdbFall holdbRise

    set fireSkew [expr {$holdbFall - $fire}]
    set releaseSkew [expr {$holdbRise - $release}]
    dict create fire $fire hold [expr {$release - $fire}] fire_skew $fireSkew \
        release_skew $releaseSkew skew [expr {max(abs($fireSkew), abs($releaseSkew))}]
}

# Loop gain
#
# Points are lists of frequency, gain and phase (Hz, dB, degrees) in rising
# frequency. Unity gain is where the gain first falls through 0 dB, with the
# frequency interpolated on a log scale and the phase linearly between the
# points either side, and the margin is 180 degrees plus that phase. A second
# rise above 0 dB would make the margin meaningless, so it raises MEASURE
# RECROSS, as a gain below unity at the first point raises MEASURE LOWGAIN
# and one still above it at the last raises MEASURE SHORT. Returns a dict of
# gain (at the first point), unity, phase and margin.
proc ::measure::loop_margin {points} {
    if {[llength $points] < 2} {
        error "loop_margin: needs at least two points" "" {MEASURE SHORT}
    }
    set previousFrequency 0.0
    foreach point $points {
        if {[llength $point] != 3} {
            error "loop_margin: '$point' is not frequency, gain and phase" "" {MEASURE GARBLED}
        }
        foreach field $point {
            if {![Finite $field]} {
                error "loop_margin: '$point' has '$field'" "" {MEASURE GARBLED}
            }
        }
        set frequency [lindex $point 0]
        if {$frequency <= $previousFrequency} {
            error "loop_margin: frequency $frequency after $previousFrequency" "" {MEASURE GARBLED}
        }
        set previousFrequency $frequency
    }

    lassign [lindex $points 0] firstFrequency firstGain
    if {$firstGain <= 0} {
        error "loop_margin: loop gain is $firstGain dB at $firstFrequency Hz, below unity" "" \
            {MEASURE LOWGAIN}
    }
    set unity ""
    set previous ""
    foreach point $points {
        lassign $point frequency gain phase
        if {$previous ne ""} {
            lassign $previous lastFrequency lastGain lastPhase
            if {$unity eq "" && $lastGain > 0 && $gain <= 0} {
                set share [expr {double($lastGain) / ($lastGain - $gain)}]
                set unity [expr {exp(log($lastFrequency) + $share * (log($frequency) - log($lastFrequency)))}]
                set unityPhase [expr {$lastPhase + $share * ($phase - $lastPhase)}]
            } elseif {$unity ne "" && $gain > 0} {
                error "loop_margin: loop gain rises above unity again at $frequency Hz" "" \
                    {MEASURE RECROSS}
            }
        }
        set previous $point
    }
    if {$unity eq ""} {
        error "loop_margin: loop gain never falls below unity up to [lindex $previous 0] Hz" "" \
            {MEASURE SHORT}
    }
    dict create gain $firstGain unity $unity phase $unityPhase margin [expr {180.0 + $unityPhase}]
}

package provide whelo_measure 1.0
