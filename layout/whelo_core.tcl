# WHELO core layout, drawn with the kit's Magic device generators

# sizes and pitches (um)
set padSize {li 0 m1 0.3 m2 0.3 m3 0.5 m4 0.5}
set ringGap 0.6
set wellGap 1.0
set trackGap 3.0
set trackEdge 0.6
set channel 4.0

# ring inverters as in the schematic (total w, l, nf), and the rows that the fingers take
set inverter(main) {head {86.4 0.3 8 1} up {10 0.15 2 1} down {2.5 0.15 1 1} tail {28.8 0.35 8 1}}
set inverter(latch) {head {32.4 0.3 3 1} up {2.2 0.15 1 1} down {0.85 0.15 1 1} tail {10.8 0.35 3 1}}

# Column pitch and lanes, from the column's centre. The gate link is m1, the output link m2,
# and the head and tail links m3.
set lane(main,pitch) 7.0
set lane(main,tail) -3.0
set lane(main,head) -2.2
set lane(main,out) 1.6
set lane(latch,pitch) 3.9
set lane(latch,tail) -1.75
set lane(latch,head) -1.0
set lane(latch,out) 1.25
set lane(gate) 0.45

# LO buffer and forcers: type w l nf of each device
set buffer {first {p 1.68 0.15 1} firstn {n 1.26 0.15 1} second {ph 7 0.15 1} secondn {n 2.2 0.15 1}}
set bufferPitch 3.2
set forcer(big) {p {p 6 0.15 2} n {n 2.0 0.15 1}}
set forcer(small) {p {p 0.84 0.15 1} n {n 0.42 0.15 1}}
set forcerPitch 3.4

# start-up guard logic: name type w l nf drain gate source
set detector {
    highupa ph 0.42 0.15 1 not_both_high INP VDD
    highupb ph 0.42 0.15 1 not_both_high INN VDD
    lowupa ph 0.42 0.15 1 nor_stack INP VDD
    lowupb ph 0.42 0.15 1 both_low INN nor_stack
    eitherup ph 0.42 0.15 1 either_high both_low VDD
    filterupa ph 0.42 0.15 1 filter_source not_both_high VDD
    filterupb ph 0.42 0.15 1 filter_source either_high VDD
    limitup p 0.84 2 1 COMMON VSS filter_source
    highdowna n 0.42 0.15 1 not_both_high INP nand_stack
    highdownb n 0.42 0.15 1 nand_stack INN VSS
    lowdowna n 0.42 0.15 1 both_low INP VSS
    lowdownb n 0.42 0.15 1 both_low INN VSS
    eitherdown n 0.42 0.15 1 either_high both_low VSS
    limitdown n 0.42 6 1 COMMON VDD filter_sink
    filterdowna n 0.42 0.15 1 filter_sink not_both_high filter_stack
    filterdownb n 0.42 0.15 1 filter_stack either_high VSS
}
set tracks(detector) {
    INP 0 nor_stack 0 either_high 0
    INN 1 filter_sink 1
    nand_stack 2 both_low 2 filter_source 2 COMMON 2
    not_both_high 3
    @VDD 4
    @VSS 5
    filter_stack 6
}
set hold {
    senseup p 2.16 0.3 1 sense HEAD VDD
    schmittupa ph 0.84 0.15 1 schmitt_p COMMON VDD
    schmittupb ph 0.84 0.15 1 running COMMON schmitt_p
    schmittfeedp ph 0.42 0.3 1 VSS running schmitt_p
    nandupa ph 0.84 0.15 1 request PDB VDD
    nandupb ph 0.84 0.15 1 request sense VDD
    nandupc ph 0.84 0.15 1 request running VDD
    splitup ph 1.0 0.15 1 request_n request VDD
    passp p 1.5 0.15 1 request_delayed VSS request
    holdup ph 2.4 0.15 1 HOLD request_n VDD
    holdbup ph 2.4 0.15 1 HOLDB request_delayed VDD
    sensedowna n 0.9 0.25 1 sense ITAIL sense_stack
    sensedownb n 0.9 0.25 1 sense_stack ITAIL VSS
    senseclear n 0.42 0.15 1 sense PD VSS
    schmittdowna n 0.42 0.15 1 running COMMON schmitt_n
    schmittdownb n 0.42 0.15 1 schmitt_n COMMON VSS
    schmittfeedn n 0.42 0.15 1 VDD running schmitt_n
    nanddowna n 0.84 0.15 1 request PDB nand_stack
    nanddownb n 0.84 0.15 1 nand_stack sense nand_stack2
    nanddownc n 0.84 0.15 1 nand_stack2 running VSS
    splitdown n 0.6 0.15 1 request_n request VSS
    passn n 1.0 0.15 1 request_delayed VDD request
    holddown n 1.4 0.15 1 HOLD request_n VSS
    holdbdown n 1.4 0.15 1 HOLDB request_delayed VSS
}

set tracks(hold) {
    HEAD 0 sense 0 request_n 0
    COMMON 1 request 1
    HOLD 2
    HOLDB 3
    ITAIL 4 schmitt_p 4 @VSS 4
    sense_stack 5 PD 5
    running 6 request_delayed 6
    schmitt_n 7 @VDD 7
    PDB 8
    nand_stack 9
    nand_stack2 10
}

# core bias
set bias {
    diode n 3.6 0.35 1 ITAIL ITAIL VSS
    tailoff n 1 0.15 1 ITAIL PD VSS
    headdiode p 10.8 0.3 1 HEAD HEAD VDD
    headcopy n 3.6 0.35 1 HEAD ITAIL VSS
    headoff p 1 0.15 1 HEAD PDB VDD
    pdbup ph 0.84 0.15 1 PDB PD VDD
    pdbdown n 0.42 0.15 1 PDB PD VSS
}
set tracks(bias) {HEAD 0 ITAIL 1 PD 2 PDB 3}

# drawing helpers

snap internal

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# vertical m3 between two vias, as wide as their pads and run past both, so that the
# pads leave no notches
proc link {x y1 y2} {
    vwire m3 $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] 0.42
}

proc centred {x y size} {
    set half [expr {$size / 2.0}]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
}

# via1 with its extra enclosure along m2 (east, west or both) and m1 (north and south, or
# east and west on a horizontal bar)
proc via1 {x y {sides ew} {along ns}} {
    centred $x $y 0.26
    paint via1
    foreach side [split $along ""] { box grow $side 0.05um }
    paint m1
    centred $x $y 0.26
    foreach side [split $sides ""] { box grow $side 0.05um }
    paint m2
}

# via stack between two levels (0 li, 1 m1 ... 5 m5) at one point
proc stack {x y from to {along ns}} {
    global padSize
    set metals {li m1 m2 m3 m4 m5}
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            0 { centred $x $y 0.17; sky130::mcon_draw }
            1 { via1 $x $y ew $along }
            2 { centred $x $y 0.28; sky130::via2_draw }
            3 { centred $x $y 0.32; sky130::via3_draw }
            4 { centred $x $y 1.18; sky130::via4_draw }
        }
        # inner pads meet the minimum area of their metal
        if {$level > $from && $level > 0} {
            centred $x $y [dict get $padSize [lindex $metals $level]]
            paint [lindex $metals $level]
        }
    }
}

# rectangles of some layers in a saved cell, in um
proc shapes {cell layers} {
    set file [open $cell.mag]
    set found [dict create]
    set current ""
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current in $layers && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $current [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $file
    return $found
}

proc distinct {values} {
    set out {}
    foreach value [lsort -real $values] {
        if {![llength $out] || $value - [lindex $out end] > 0.01} { lappend out $value }
    }
    return $out
}

# One transistor in its own cell, tap ring included. Its strips are joined on m2 into
# strap a (even strips) and strap b (odd strips), and its gate contacts on m1.
proc fet {name model w l nf args} {
    set params [dict merge [sky130::${model}_defaults] \
        [dict create w $w l $l nf $nf m 1 guard 1 viasrc 100 viadrn 100 viagate 100] $args]

    # a scratch copy tells where the generator put the strips and gate contacts
    foreach cell [list scratch_$name $name] {
        file delete $cell.mag
        load $cell -silent
        box values 0 0 0 0
        sky130::${model}_draw $params
        if {$cell ne $name} {
            save $cell
            set found [shapes $cell {ndiffc pdiffc polycont psubdiffcont nsubdiffcont}]
            file delete $cell.mag
        }
    }
    cellname delete scratch_$name
    set strips {}
    set rows {}
    foreach type {ndiffc pdiffc} {
        if {![dict exists $found $type]} continue
        foreach r [dict get $found $type] {
            lassign $r x1 y1 x2 y2
            lappend strips [expr {($x1 + $x2) / 2.0}]
            lappend rows [list [expr {($y1 + $y2) / 2.0}] [expr {$y2 - $y1}]]
        }
    }
    set strips [distinct $strips]
    set rowCentres [distinct [lmap row $rows {lindex $row 0}]]
    set contact [lindex $rows 0 1]

    set pads {}
    foreach r [dict get $found polycont] {
        lassign $r x1 y1 x2 y2
        lappend pads [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    set padRows [distinct [lmap pad $pads {lindex $pad 1}]]
    set padStarts {}
    foreach y $padRows {
        set row [lmap pad $pads {if {abs([lindex $pad 1] - $y) < 0.01} {lindex $pad 0} else continue}]
        lappend padStarts [expr {[tcl::mathfunc::min {*}$row] - 0.145}]
    }

    set ringType [expr {[dict exists $found psubdiffcont] ? "psubdiffcont" : "nsubdiffcont"}]
    set xs {}
    set ys {}
    foreach r [dict get $found $ringType] {
        lassign $r x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    # ring centre lines
    set ring [list [expr {[tcl::mathfunc::min {*}$xs] + 0.085}] [expr {[tcl::mathfunc::min {*}$ys] + 0.085}] \
                   [expr {[tcl::mathfunc::max {*}$xs] - 0.085}] [expr {[tcl::mathfunc::max {*}$ys] - 0.085}]]

    # strap heights: apart on wide fingers, level on narrow ones
    set reach [expr {$contact / 2.0 - 0.19}]
    if {$reach >= 0.2} {
        set offsetA $reach
        set offsetB [expr {-$reach}]
    } else {
        set offsetA 0
        set offsetB 0
    }

    # straps
    set strapA {}
    set strapB {}
    foreach row $rowCentres {
        set yA [expr {$row + $offsetA}]
        set yB [expr {$row + $offsetB}]
        set index 0
        set evens {}
        set odds {}
        foreach x $strips {
            if {$index % 2 == 0} {
                via1 $x $yA [expr {$offsetA == 0 ? "ns" : "ew"}]
                lappend evens $x
            } else {
                via1 $x $yB [expr {$offsetA == 0 ? "ns" : "ew"}]
                lappend odds $x
            }
            incr index
        }
        if {[llength $evens] > 1} { hwire m2 [lindex $evens 0] [lindex $evens end] $yA 0.26 }
        if {[llength $odds] > 1} { hwire m2 [lindex $odds 0] [lindex $odds end] $yB 0.26 }
        lappend strapA $yA
        lappend strapB $yB
    }

    # gate bars over each row of contacts, joined over the ring's right side
    set gates {}
    foreach y $padRows start $padStarts {
        hwire m1 $start [lindex $ring 2] $y 0.23
        lappend gates $y
    }
    if {[llength $gates] > 1} {
        vwire m1 [lindex $ring 2] [lindex $gates 0] [lindex $gates end] 0.23
    }
    save $name
    return [dict create strips $strips rows $rowCentres strapA $strapA strapB $strapB \
        gates $gates gateStarts $padStarts ring $ring contact $contact]
}

# one cell placed with its origin at x y
proc put {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Where a device's ring lands: its origin's y for a given ring top or bottom
proc origin_for_top {key top} {
    global device
    expr {$top - [lindex [dict get $device($key) ring] 3]}
}
proc origin_for_bottom {key bottom} {
    global device
    expr {$bottom - [lindex [dict get $device($key) ring] 1]}
}

# a value of a device, moved by its origin
proc at {key field origin {index 0}} {
    global device
    expr {[lindex [dict get $device($key) $field] $index] + $origin}
}

# model of a device by its short name
proc model_of {type} {
    dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 ph sky130_fd_pr__pfet_01v8_hvt} $type
}

# Small logic in two rows, PMOS over NMOS in the order listed, with a channel of m2 tracks
# between them. A device is {name type w l nf drain gate source}, and tracks gives each net's
# track, counted down from the PMOS row. PMOS pins reach the channel on m3 and NMOS pins on m1,
# so the two never cross. Sources on VDD and VSS go to the rails outside.
proc block {name devices {exits {}}} {
    global device tracks
    set rows {p {} n {}}
    foreach {id type w l nf drain gate source} $devices {
        set key ${name}_$id
        set row [expr {$type eq "n" ? "n" : "p"}]
        # a pin on the far rail takes a channel track of its own, which leaves the block on
        # the right and climbs or drops to its rail there
        set far [expr {$row eq "p" ? "VSS" : "VDD"}]
        foreach pin {drain gate source} {
            if {[set $pin] eq $far} {
                set $pin "@$far"
                dict set exits "@$far" right
            }
        }
        set extra [expr {$row eq "p" ? {topc 0 botc 1} : {topc 1 botc 0}}]
        if {$l < 0.26 && $nf > 1} { lappend extra min_allc $l }
        set device($key) [fet $key [model_of $type] [expr {$w / $nf}] $l $nf {*}$extra]
        dict lappend rows $row [list $key $drain $gate $source]
    }

    load $name -silent
    set pins {}
    set lowest 0
    set highest -1e9
    foreach row {p n} {
        set x 0
        foreach entry [dict get $rows $row] {
            lassign $entry key drain gate source
            lassign [dict get $device($key) ring] x1 y1 x2 y2
            set origin [expr {$x + 0.9 - $x1}]
            set placed($key) $origin
            set x [expr {$origin + $x2 + 0.9}]
            if {$row eq "p"} {
                set lowest [expr {min($lowest, $y1 - $y2)}]
            } else {
                set highest [expr {max($highest, $y2 - $y1)}]
            }
        }
        set width($row) $x
    }

    # each net's track runs from its first pin to its last, or on to the block's side
    set reach {}
    foreach row {p n} {
        foreach entry [dict get $rows $row] {
            lassign $entry key drain gate source
            lassign [dict get $device($key) ring] x1 y1 x2 y2
            set x $placed($key)
            set xG [expr {$x + [lindex [dict get $device($key) gateStarts] 0] + 0.145}]
            foreach net [list $source $drain $gate] at [list [expr {$x + $x1 - 0.45}] [expr {$x + $x2 + 0.45}] $xG] {
                if {$net in {VDD VSS}} continue
                dict lappend reach $net $at
            }
        }
    }
    set blockWidth [expr {max($width(p), $width(n))}]
    set top [expr {$lowest - 0.6}]
    set count 0
    dict for {net xs} $reach {
        set from [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set to [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {[dict exists $exits $net]} {
            if {[dict get $exits $net] eq "left"} { set from 0 } else { set to $blockWidth }
        }
        set index [dict get $tracks($name) $net]
        set count [expr {max($count, $index + 1)}]
        dict set extent $net [list $from $to]
        dict set track $net [expr {$top - 0.3 - $index * 0.6}]
    }
    set nBottom [expr {$top - $count * 0.6 - 0.6 - $highest}]

    foreach row {p n} {
        foreach entry [dict get $rows $row] {
            lassign $entry key drain gate source
            lassign [dict get $device($key) ring] x1 y1 x2 y2
            set x $placed($key)
            set y [expr {$row eq "p" ? -$y2 : $nBottom - $y1}]
            put $key $x $y
            set strips [dict get $device($key) strips]
            set yA [at $key strapA $y]
            set yB [at $key strapB $y]
            set xA [expr {$x + $x1 - 0.45}]
            set xB [expr {$x + $x2 + 0.45}]
            set last [expr {[llength $strips] % 2 == 0 ? [lindex $strips end] : [lindex $strips end-1]}]
            hwire m2 $xA [expr {$x + [lindex $strips 0]}] $yA 0.26
            hwire m2 [expr {$x + $last}] $xB $yB 0.26
            set xG [expr {$x + [lindex [dict get $device($key) gateStarts] 0] + 0.145}]
            set yG [at $key gates $y]
            if {$row eq "p"} {
                stack $x [expr {$y + $y2}] 0 2
                stack $xG $yG 1 3 ew
                lappend pins [list m3 $source $xA $yA] [list m3 $drain $xB $yB] [list m3 $gate $xG $yG]
                stack $xA $yA 2 3
                stack $xB $yB 2 3
            } else {
                stack $x [expr {$y + $y1}] 0 2
                lappend pins [list m1 $source $xA $yA] [list m1 $drain $xB $yB] [list m1 $gate $xG $yG]
                via1 $xA $yA
                via1 $xB $yB
            }
        }
    }

    # pins down or up to their track, or out to the rails
    set rail(VDD) 0
    set rail(VSS) $nBottom
    foreach pin $pins {
        lassign $pin layer net x y
        set target [expr {$net in {VDD VSS} ? $rail($net) : [dict get $track $net]}]
        vwire $layer $x $y $target [expr {$layer eq "m1" ? 0.23 : 0.3}]
        if {$layer eq "m1"} { via1 $x $target } else { stack $x $target 2 3 }
    }
    dict for {net span} $extent {
        hwire m2 {*}$span [dict get $track $net] 0.3
    }
    set railEnd $blockWidth
    set step 0
    foreach net {@VDD @VSS} {
        if {![dict exists $track $net]} continue
        set x [expr {$blockWidth + 0.6 + $step}]
        set y [dict get $track $net]
        set to $rail([string range $net 1 end])
        hwire m2 [lindex [dict get $extent $net] 1] [expr {$x + 0.15}] $y 0.3
        stack $x $y 2 3
        link $x $y $to
        stack $x $to 2 3
        set railEnd [expr {$x + 0.35}]
        set step 0.8
    }
    hwire m2 0 $railEnd $rail(VDD) 0.4
    hwire m2 0 $railEnd $rail(VSS) 0.4
    rect nwell 0 0.4 $width(p) [expr {$lowest - 0.265}]
    save $name
    return [dict create width $railEnd top 0.2 bottom [expr {$nBottom - 0.2}] \
        vdd $rail(VDD) vss $rail(VSS) tracks $track extents $extent]
}

# straps of a device: {x y} of its strap a and b ends nearest a given x
proc strap_end {key which origin x} {
    global device
    set strips [dict get $device($key) strips]
    set y [at $key strap[string toupper $which] $origin]
    set index 0
    set chosen {}
    foreach strip $strips {
        if {($which eq "a") == ($index % 2 == 0)} { lappend chosen $strip }
        incr index
    }
    set near [lindex $chosen 0]
    foreach strip $chosen { if {abs($strip - $x) < abs($near - $x)} { set near $strip } }
    list $near $y
}

# join a strap to a vertical link at x, with a via2 there
proc strap_to {key which origin x} {
    lassign [strap_end $key $which $origin $x] strip y
    hwire m2 $strip $x $y 0.26
    stack $x $y 2 3
    return $y
}

# tie a device's ring to its supply strap on the ring's left side
proc tie {key which origin} {
    global device
    set y [at $key strap[string toupper $which] $origin]
    set x [lindex [dict get $device($key) ring] 0]
    lassign [strap_end $key $which $origin $x] strip
    hwire m2 $x $strip $y 0.26
    stack $x $y 0 2
}

# extend a gate bar to x and lift it to m3 there
proc gate_to {key origin x {index 0}} {
    global device
    set y [at $key gates $origin $index]
    set start [lindex [dict get $device($key) gateStarts] $index]
    hwire m1 [expr {min($start, $x)}] [expr {max([lindex [dict get $device($key) ring] 2], $x)}] $y 0.23
    stack $x $y 1 3 ew
    return $y
}

# a label on a small patch of metal, so that it names the net in this cell
proc tag {text layer x y} {
    centred $x $y 0.3
    paint $layer
    label $text c $layer
}


proc ring_height {key} {
    global device
    lassign [dict get $device($key) ring] x1 y1 x2 y2
    expr {$y2 - $y1}
}

proc tallest {keys} {
    tcl::mathfunc::max {*}[lmap key $keys {ring_height $key}]
}

# Device cells, and the vertical plan that every column of a half keeps: tail on top, then
# head and switch PMOS over the ring tracks, and the switch NMOS at the bottom edge
proc devices {} {
    global inverter buffer forcer device plan ringGap wellGap trackGap trackEdge
    foreach kind {main latch} {
        foreach {part size} $inverter($kind) {
            lassign $size w l nf rows
            set perRow [expr {$nf / $rows}]
            switch $part {
                head { set options {topc 1 botc 0} }
                up   { set options {topc 0 botc 1} }
                down { set options {topc 1 botc 0} }
                tail { set options {topc 0 botc 1} }
            }
            set type [expr {$part in {head up} ? "p" : "n"}]
            set device($kind,$part) [fet ${kind}_$part [model_of $type] [expr {$w / $nf}] $l $perRow m $rows {*}$options]
        }
    }
    foreach {part size} $buffer {
        lassign $size type w l nf
        set options [expr {$type eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set device(buffer,$part) [fet buffer_$part [model_of $type] [expr {$w / $nf}] $l $nf {*}$options]
    }
    foreach size {big small} {
        foreach {part spec} $forcer($size) {
            lassign $spec type w l nf
            set options [expr {$type eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
            set device(forcer,$size,$part) [fet forcer_${size}_$part [model_of $type] [expr {$w / $nf}] $l $nf {*}$options]
        }
    }

    set downs {main,down latch,down buffer,firstn forcer,big,n forcer,small,n}
    set ups {main,up latch,up buffer,first forcer,big,p forcer,small,p}
    dict set plan downTop [expr {0.7 + [tallest $downs]}]
    dict set plan upBottom [expr {[dict get $plan downTop] + $trackGap}]
    dict set plan track,N [expr {[dict get $plan downTop] + $trackEdge}]
    dict set plan track,P [expr {[dict get $plan upBottom] - $trackEdge}]
    dict set plan headBottom [expr {[dict get $plan upBottom] + [tallest $ups] + $ringGap}]
    dict set plan headTop [expr {[dict get $plan headBottom] + [tallest {main,head buffer,second}]}]
    dict set plan tailBottom [expr {[dict get $plan headTop] + $wellGap}]
    dict set plan top [expr {[dict get $plan tailBottom] + [tallest {main,tail buffer,secondn}] + 0.6}]
    dict set plan vss 0.35

    # m4 rails along a half, over the straps and gate bars of the first main column
    set yHead [origin_for_bottom main,head [dict get $plan headBottom]]
    set yTail [origin_for_bottom main,tail [dict get $plan tailBottom]]
    # one row of long head fingers leaves the gate bar just above the supply strap, so the
    # VDD rail runs a micron lower and the strap steps down to it on m3
    dict set plan strap,VDD [at main,head strapA $yHead end]
    dict set plan rail,VDD [expr {[dict get $plan strap,VDD] - 1.0}]
    dict set plan rail,HEAD [at main,head gates $yHead 0]
    dict set plan rail,VSS [at main,tail strapA $yTail]
    dict set plan rail,TAIL [at main,tail gates $yTail]
}

# the down device's strips: output strap and strip, source strap and strip
proc down_straps {key origin} {
    global device
    set strips [dict get $device($key) strips]
    set yA [at $key strapA $origin]
    set yB [at $key strapB $origin]
    if {$yA == $yB} {
        return [list $yB [lindex $strips 1] $yA [lindex $strips 0]]
    }
    return [list $yA [lindex $strips 0] $yB [lindex $strips 1]]
}

# join a down device's ring to the VSS line at the bottom edge
proc ring_to_vss {key origin} {
    global device plan
    set bottom [at $key ring $origin 1]
    vwire li 0 [dict get $plan vss] $bottom 0.3
    stack 0 [dict get $plan vss] 0 1
}

# One starved inverter: tail, head, switch PMOS, the ring tracks, switch NMOS. Its output
# reaches track out, its gates track in.
proc column {kind out in} {
    global device plan lane
    set name column_${kind}_$out$in
    load $name -silent
    set half [expr {$lane($kind,pitch) / 2.0}]
    set xh $lane($kind,head)
    set xo $lane($kind,out)
    set xt $lane($kind,tail)
    set xg $lane(gate)

    set yTail [origin_for_bottom $kind,tail [dict get $plan tailBottom]]
    set yHead [origin_for_bottom $kind,head [dict get $plan headBottom]]
    set yUp [origin_for_bottom $kind,up [dict get $plan upBottom]]
    set yDown [origin_for_top $kind,down [dict get $plan downTop]]
    put ${kind}_tail 0 $yTail
    put ${kind}_head 0 $yHead
    put ${kind}_up 0 $yUp
    put ${kind}_down 0 $yDown

    # head: supply straps and gate bars run across, drains go to the head link
    set strips [dict get $device($kind,head) strips]
    foreach index [lsearch -all [dict get $device($kind,head) rows] *] {
        set yA [at $kind,head strapA $yHead $index]
        set yB [at $kind,head strapB $yHead $index]
        hwire m2 -$half $half $yA 0.26
        stack [at $kind,head ring 0 0] $yA 0 2
        hwire m2 $xh [lindex $strips 1] $yB 0.26
        stack $xh $yB 2 3
        hwire m1 -$half $half [at $kind,head gates $yHead $index] 0.23
    }
    set yHeadDrain [at $kind,head strapB $yHead end]

    # switch PMOS: source to the head link, drain to the output link
    set strips [dict get $device($kind,up) strips]
    set yA [at $kind,up strapA $yUp]
    hwire m2 $xh [lindex $strips 0] $yA 0.26
    stack $xh $yA 2 3
    link $xh $yHeadDrain $yA
    set yUpOut [at $kind,up strapB $yUp]
    hwire m2 [lindex $strips 1] [expr {$xo + 0.13}] $yUpOut 0.26

    # switch NMOS: drain down the output link, source up the tail link
    lassign [down_straps $kind,down $yDown] yDownOut outStrip yDownTail tailStrip
    hwire m2 $outStrip [expr {$xo + 0.13}] $yDownOut 0.26
    vwire m2 $xo $yDownOut $yUpOut 0.26
    stack $xo [dict get $plan track,$out] 2 3
    hwire m2 $xt $tailStrip $yDownTail 0.26
    ring_to_vss $kind,down $yDown

    # gates of both switches, to the input track
    vwire m1 $xg [at $kind,up gates $yUp 0] [at $kind,down gates $yDown end] 0.23
    stack $xg [dict get $plan track,$in] 1 3

    # tail link: m4 from the switch's source across the ring tracks, then m3 up to the tail's drains
    set above [expr {[dict get $plan upBottom] + 0.6}]
    stack $xt $yDownTail 2 4
    vwire m4 $xt $yDownTail $above 0.3
    stack $xt $above 3 4

    # tail: supply strap and gate bar run across, drains to the tail link
    set strips [dict get $device($kind,tail) strips]
    set yA [at $kind,tail strapA $yTail]
    set yB [at $kind,tail strapB $yTail]
    hwire m2 -$half $half $yA 0.26
    stack [at $kind,tail ring 0 0] $yA 0 2
    hwire m2 $xt [lindex $strips 1] $yB 0.26
    stack $xt $yB 2 3
    link $xt $above $yB
    hwire m1 -$half $half [at $kind,tail gates $yTail] 0.23

    # the switch PMOS's ring takes its supply from the head's
    vwire li 0 [at $kind,up ring $yUp 3] [at $kind,head ring $yHead 1] 0.3
    save $name
}

# One ring stage: both main inverters, then both latch inverters. Track P carries INP up
# to the main P inverter and OUTP from there on, and track N likewise INN and OUTN.
proc stage {} {
    global lane plan stageWidth
    foreach {kind out in} {main P P main N N latch P N latch N P} {
        column $kind $out $in
    }
    load stage -silent
    set x 0
    foreach {kind out in} {main P P main N N latch P N latch N P} {
        set centre [expr {$x + $lane($kind,pitch) / 2.0}]
        put column_${kind}_$out$in $centre 0
        if {$kind eq "main"} {
            set start($out) [expr {$centre + $lane($kind,out) - 0.3}]
            set end($out) [expr {$centre + $lane(gate) + 0.3}]
        }
        set x [expr {$x + $lane($kind,pitch)}]
    }
    set stageWidth $x
    foreach track {P N} {
        set y [dict get $plan track,$track]
        hwire m3 0 $end($track) $y 0.3
        hwire m3 $start($track) $stageWidth $y 0.3
    }
    save stage
}

# LO buffer: first inverter on the ring track, second one in the head and tail rows above.
# Lanes: input gate at 0.45, middle node at 1.0, output at -0.35, supplies at -1.15.
proc buffer_column {track} {
    global device plan
    set name buffer_$track
    load $name -silent
    set yFirst [origin_for_bottom buffer,first [dict get $plan upBottom]]
    set yFirstn [origin_for_top buffer,firstn [dict get $plan downTop]]
    set ySecond [origin_for_bottom buffer,second [dict get $plan headBottom]]
    set ySecondn [origin_for_bottom buffer,secondn [dict get $plan tailBottom]]
    put buffer_first 0 $yFirst
    put buffer_firstn 0 $yFirstn
    put buffer_second 0 $ySecond
    put buffer_secondn 0 $ySecondn

    # input from the ring track
    vwire m1 0.45 [at buffer,first gates $yFirst] [at buffer,firstn gates $yFirstn] 0.23
    stack 0.45 [dict get $plan track,$track] 1 3

    # middle node: both drains on m2 across the ring tracks, then m3 up to the second gates
    set yOut [at buffer,first strapB $yFirst]
    hwire m2 [lindex [dict get $device(buffer,first) strips] 1] 1.13 $yOut 0.26
    lassign [down_straps buffer,firstn $yFirstn] yOutn strip
    hwire m2 $strip 1.13 $yOutn 0.26
    vwire m2 1.0 $yOutn $yOut 0.26
    stack 1.0 $yOut 2 3
    set top [gate_to buffer,secondn $ySecondn 1.0]
    gate_to buffer,second $ySecond 1.0
    link 1.0 $yOut $top

    # output, up to the top edge
    set y1 [strap_to buffer,second b $ySecond -0.35]
    set y2 [strap_to buffer,secondn b $ySecondn -0.35]
    vwire m3 -0.35 $y1 [dict get $plan top] 0.42

    # supplies: VDD of both PMOS up to the VDD rail, VSS of the second NMOS to the VSS rail,
    # and the first NMOS to the VSS line at the bottom edge
    set ys [list [dict get $plan rail,VDD]]
    foreach key {buffer,first buffer,second} origin [list $yFirst $ySecond] {
        lappend ys [strap_to $key a $origin -1.15]
        tie $key a $origin
    }
    link -1.15 [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    stack -1.15 [dict get $plan rail,VDD] 3 4
    set y [strap_to buffer,secondn a $ySecondn -1.15]
    tie buffer,secondn a $ySecondn
    link -1.15 $y [dict get $plan rail,VSS]
    stack -1.15 [dict get $plan rail,VSS] 3 4
    lassign [down_straps buffer,firstn $yFirstn] - - ySource strip
    tie buffer,firstn [expr {$ySource == [at buffer,firstn strapA $yFirstn] ? "a" : "b"}] $yFirstn
    ring_to_vss buffer,firstn $yFirstn
    vwire li 0 [at buffer,first ring $yFirst 3] [at buffer,second ring $ySecond 1] 0.3
    save $name
}

# Forcers of one stage: the PMOS over the ring tracks, the NMOS under them. Drains join
# their tracks, gates run down to the bottom edge on m1 and m2.
proc forcer_column {size pTrack nTrack} {
    global device plan
    set name forcer_$size
    load $name -silent
    set p forcer,$size,p
    set n forcer,$size,n
    set yP [origin_for_bottom $p [dict get $plan upBottom]]
    set yN [origin_for_top $n [dict get $plan downTop]]
    put forcer_${size}_p 0 $yP
    put forcer_${size}_n 0 $yN

    # drains
    lassign [strap_end $p b $yP 0.2] strip y
    hwire m2 $strip 0.33 $y 0.26
    vwire m2 0.2 [dict get $plan track,$pTrack] $y 0.26
    stack 0.2 [dict get $plan track,$pTrack] 2 3
    lassign [down_straps $n $yN] yOut strip ySource sourceStrip
    hwire m2 $strip 1.0 $yOut 0.26
    vwire m2 0.87 $yOut [dict get $plan track,$nTrack] 0.26
    stack 0.87 [dict get $plan track,$nTrack] 2 3

    # gates: m1 beside the NMOS down to the bottom edge, m2 into the channel
    set edge [expr {[dict get $plan vss] + 0.55}]
    set yG [at $p gates $yP 0]
    hwire m1 -1.45 [lindex [dict get $device($p) gateStarts] 0] $yG 0.23
    vwire m1 -1.45 $edge $yG 0.23
    via1 -1.45 $edge
    vwire m2 -1.45 0 $edge 0.26
    set yG [at $n gates $yN end]
    hwire m1 [lindex [dict get $device($n) ring] 2] 1.6 $yG 0.23
    vwire m1 1.6 $edge $yG 0.23
    via1 1.6 $edge
    vwire m2 1.6 0 $edge 0.26

    # supplies: PMOS source up to the VDD rail, NMOS source to the VSS line
    set y [strap_to $p a $yP -0.75]
    tie $p a $yP
    link -0.75 $y [dict get $plan rail,VDD]
    stack -0.75 [dict get $plan rail,VDD] 3 4
    tie $n [expr {$ySource == [at $n strapA $yN] ? "a" : "b"}] $yN
    ring_to_vss $n $yN
    save $name
    return [list -1.45 1.6]
}

# Taps off one stage's outputs: a buffer on each, then that stage's forcers
proc output_block {name size pTrack nTrack} {
    global bufferPitch forcerPitch
    set gates [forcer_column $size $pTrack $nTrack]
    load $name -silent
    put buffer_P [expr {$bufferPitch / 2.0}] 0
    put buffer_N [expr {$bufferPitch * 1.5}] 0
    set x [expr {2 * $bufferPitch + $forcerPitch / 2.0}]
    put forcer_$size $x 0
    save $name
    return [list [expr {2 * $bufferPitch + $forcerPitch}] [lmap gate $gates {expr {$x + $gate}}]]
}

# Half of the ring: a stage, its buffers and forcers, the next stage and its forcers, with
# the first stage's common-mode detector above. The other half is this cell turned by 180
# degrees, so stage 3 loads exactly as stage 1 and stage 4 as stage 2.
proc half_ring {} {
    global plan stageWidth lane detector bufferPitch forcerPitch
    stage
    buffer_column P
    buffer_column N
    lassign [output_block outputs big N P] outputWidth gatesBig
    set gatesSmall [forcer_column small P N]
    set info [block detector $detector {INP left INN left COMMON right}]

    load half -silent
    set second [expr {$stageWidth + $outputWidth}]
    set width [expr {$second + $stageWidth + $forcerPitch}]
    set forcerX [expr {$second + $stageWidth + $forcerPitch / 2.0}]
    put stage 0 0
    put outputs $stageWidth 0
    put stage $second 0
    put forcer_small $forcerX 0

    # ring tracks across the output blocks, to the half's ends
    foreach track {P N} {
        set y [dict get $plan track,$track]
        hwire m3 $stageWidth $second $y 0.3
        hwire m3 [expr {$second + $stageWidth}] $width $y 0.3
    }

    # rails and wells along the half, each stage tapped onto the rails
    foreach {net wide} {VDD 0.8 HEAD 0.4 VSS 0.8 TAIL 0.4} {
        hwire m4 0 $width [dict get $plan rail,$net] $wide
    }
    foreach x [list 0 $second] {
        set centre [expr {$x + $lane(main,pitch) / 2.0}]
        stack $centre [dict get $plan strap,VDD] 2 3
        vwire m3 $centre [dict get $plan rail,VDD] [dict get $plan strap,VDD] 0.42
        stack $centre [dict get $plan rail,VDD] 3 4
        stack [expr {$centre + 1.2}] [dict get $plan rail,HEAD] 1 4 ew
        stack $centre [dict get $plan rail,VSS] 2 4
        stack [expr {$centre + 1.2}] [dict get $plan rail,TAIL] 1 4 ew
    }
    hwire m1 0 $width [dict get $plan vss] 0.3
    rect nwell 0 [expr {[dict get $plan upBottom] - 0.3}] $width [expr {[dict get $plan headTop] + 0.3}]

    # LO outputs up past the detector on m4, and the detector fed from them
    set top [dict get $plan top]
    set outputs [list [expr {$stageWidth + $bufferPitch * 0.5 - 0.35}] [expr {$stageWidth + $bufferPitch * 1.5 - 0.35}]]
    set x0 [expr {[lindex $outputs 1] + 1.0}]
    set y0 [expr {$top + 0.8 - [dict get $info bottom]}]
    put detector $x0 $y0
    set detectorTop [expr {$y0 + [dict get $info top]}]
    foreach x $outputs net {INP INN} {
        stack $x $top 3 4
        vwire m4 $x $top [expr {$detectorTop + 0.6}] 0.3
        set y [expr {$y0 + [dict get $info tracks $net]}]
        hwire m2 $x [expr {$x0 + [lindex [dict get $info extents $net] 0]}] $y 0.3
        stack $x $y 2 4
    }

    # the detector's supplies are joined to the side straps by the core
    save half
    dict create width $width second $second stage $stageWidth outputs $outputs top [expr {$detectorTop + 0.6}] \
        common [list [expr {$x0 + [lindex [dict get $info extents COMMON] 1]}] [expr {$y0 + [dict get $info tracks COMMON]}]] \
        gates [list {*}[lmap x $gatesBig {expr {$stageWidth + $x}}] {*}[lmap x $gatesSmall {expr {$forcerX + $x}}]] \
        detector [list [expr {$x0 + [dict get $info width]}] [expr {$y0 + [dict get $info vdd]}] [expr {$y0 + [dict get $info vss]}]]
}

# The whole core: this half ring over the other one turned by 180 degrees, the hops between
# them at both ends, the hold lines in the channel between them, supply straps at both sides,
# and the hold logic and the bias on the right.
proc core {} {
    global plan channel bias hold
    set half [half_ring]
    set biasInfo [block bias $bias {ITAIL left HEAD left PD right PDB right}]
    set holdInfo [block hold $hold {HEAD left ITAIL left COMMON left HOLD left HOLDB left PD right PDB right}]

    load whelo_core -silent
    set width [dict get $half width]
    put half 0 0
    box values 0 0 0 0
    getcell half 180 child 0 0 parent ${width}um -${channel}um
    set flip [expr {-$channel}]
    set top [dict get $half top]
    set bottom [expr {$flip - $top}]
    foreach track {P N} {
        set up($track) [dict get $plan track,$track]
        set down($track) [expr {$flip - $up($track)}]
    }

    # stage 2 to stage 3, straight, at the right end
    foreach track {P N} offset {2.0 0.6} {
        set x [expr {$width + $offset}]
        hwire m3 $width [expr {$x + 0.25}] $up($track) 0.3
        hwire m3 $width [expr {$x + 0.25}] $down($track) 0.3
        stack $x $up($track) 3 4
        stack $x $down($track) 3 4
        vwire m4 $x $down($track) $up($track) 0.3
    }

    # stage 4 to stage 1, crossed over, at the left end
    foreach x {-0.6 -2.0} from {P N} to {N P} {
        hwire m3 [expr {$x - 0.25}] 0 $up($to) 0.3
        hwire m3 [expr {$x - 0.25}] 0 $down($from) 0.3
        stack $x $down($from) 3 4
        stack $x $up($to) 3 4
        vwire m4 $x $down($from) $up($to) 0.3
    }

    # columns and straps beside the halves
    set column(HOLDB) [expr {$width + 2.8}]
    set column(HOLD) [expr {$width + 3.6}]
    # COMMON drops clear of the detector's own rail exits
    set column(COMMON) [expr {max($width + 4.4, [lindex [dict get $half detector] 0] + 0.5)}]
    set column(HEAD) [expr {$column(COMMON) + 1.0}]
    set column(TAIL) [expr {$column(COMMON) + 1.8}]
    set strap(rightVSS) [expr {$column(COMMON) + 3.7}]
    set strap(rightVDD) [expr {$column(COMMON) + 5.8}]
    set jump(right) [list [expr {$column(COMMON) + 2.6}] [expr {$column(COMMON) + 4.8}]]
    set strap(leftVSS) -3.8
    set strap(leftVDD) -5.8
    set jump(left) {-2.75 -4.85}

    # hold lines in the channel, each forcer's gate dropped or raised onto its own
    set line(HOLD) [expr {$flip / 2.0 + 1.2}]
    set line(HOLDB) [expr {$flip / 2.0 - 1.2}]
    lassign [dict get $half gates] holdbBig holdBig holdbSmall holdSmall
    foreach net {HOLD HOLDB HOLD HOLDB} x [list $holdBig $holdbBig $holdSmall $holdbSmall] {
        vwire m2 $x $line($net) 0 0.26
        stack $x $line($net) 2 3
        set x [expr {$width - $x}]
        vwire m2 $x $flip $line($net) 0.26
        stack $x $line($net) 2 3
    }
    foreach net {HOLD HOLDB} {
        hwire m3 -0.2 [expr {$column($net) + 0.2}] $line($net) 0.3
    }

    # hold logic on the right under the channel, the bias under it
    set blocksX [expr {$strap(rightVDD) + 1.6}]
    set holdY [expr {$flip - 1.0 - [dict get $holdInfo top]}]
    put hold $blocksX $holdY
    set biasY [expr {$holdY + [dict get $holdInfo bottom] - 1.0 - [dict get $biasInfo top]}]
    put bias $blocksX $biasY

    # hold lines and the detector's output between the hold logic and the channel
    foreach net {HOLD HOLDB COMMON} {
        set yTrack [expr {$holdY + [dict get $holdInfo tracks $net]}]
        set start [expr {$blocksX + [lindex [dict get $holdInfo extents $net] 0]}]
        hwire m2 [expr {$column($net) - 0.15}] $start $yTrack 0.3
        stack $column($net) $yTrack 2 3
    }
    foreach net {HOLD HOLDB} {
        link $column($net) [expr {$holdY + [dict get $holdInfo tracks $net]}] $line($net)
    }
    lassign [dict get $half common] commonX commonY
    hwire m2 $commonX [expr {$column(COMMON) + 0.15}] $commonY 0.3
    stack $column(COMMON) $commonY 2 3
    link $column(COMMON) $commonY [expr {$holdY + [dict get $holdInfo tracks COMMON]}]

    # head and tail lines from the bias, up and down to both halves' rails, with the hold
    # logic's sense inputs on the way
    foreach net {HEAD TAIL} pin {HEAD ITAIL} {
        set x $column($net)
        set yBias [expr {$biasY + [dict get $biasInfo tracks $pin]}]
        set portY($pin) $yBias
        set start [expr {$blocksX + [lindex [dict get $biasInfo extents $pin] 0]}]
        hwire m2 [expr {$x - 0.15}] $start $yBias 0.3
        stack $x $yBias 2 3
        set yHold [expr {$holdY + [dict get $holdInfo tracks $pin]}]
        set start [expr {$blocksX + [lindex [dict get $holdInfo extents $pin] 0]}]
        hwire m2 [expr {$x - 0.15}] $start $yHold 0.3
        stack $x $yHold 2 3
        set yUp [dict get $plan rail,$net]
        set yDown [expr {$flip - $yUp}]
        link $x [expr {min($yBias, $yDown)}] $yUp
        stack $x $yUp 3 4
        stack $x $yDown 3 4
        hwire m4 $width [expr {$x + 0.25}] $yUp 0.4
        hwire m4 0 [expr {$x + 0.25}] $yDown 0.4
    }

    # PD and PDB from the bias up to the hold logic, at their right ends
    set right [expr {$blocksX + max([dict get $holdInfo width], [dict get $biasInfo width])}]
    foreach net {PD PDB} index {0 1} {
        set x [expr {$right + 0.6 + $index * 0.8}]
        foreach info [list $biasInfo $holdInfo] y0 [list $biasY $holdY] {
            set y [expr {$y0 + [dict get $info tracks $net]}]
            set end [expr {$blocksX + [lindex [dict get $info extents $net] 1]}]
            hwire m2 $end [expr {$x + 0.15}] $y 0.3
            stack $x $y 2 3
            lappend span($net) $y
        }
        link $x {*}$span($net)
        set padX($net) $x
    }

    # supply straps at both sides; each half's VDD rail steps over the VSS strap on m3
    set floor [expr {min($bottom, $biasY + [dict get $biasInfo bottom]) - 0.6}]
    foreach side {left right} {
        foreach net {VSS VDD} {
            vwire m4 $strap($side$net) $floor $top 1.0
        }
    }
    foreach y [list [dict get $plan rail,VSS] [expr {$flip - [dict get $plan rail,VSS]}]] {
        hwire m4 $strap(leftVSS) 0 $y 0.8
        hwire m4 $width $strap(rightVSS) $y 0.8
    }
    foreach y [list [dict get $plan rail,VDD] [expr {$flip - [dict get $plan rail,VDD]}]] {
        foreach side {left right} end [list 0 $width] {
            lassign $jump($side) before after
            hwire m4 $end $before $y 0.8
            stack $before $y 3 4
            hwire m3 $before $after $y 0.5
            stack $after $y 3 4
            hwire m4 $after $strap(${side}VDD) $y 0.8
        }
    }
    foreach y [list [dict get $plan vss] [expr {$flip - [dict get $plan vss]}]] {
        hwire m1 $strap(leftVSS) 0 $y 0.3
        stack $strap(leftVSS) $y 1 4
        hwire m1 $width $strap(rightVSS) $y 0.3
        stack $strap(rightVSS) $y 1 4
    }
    lassign [dict get $half detector] detectorRight yVdd yVss
    foreach net {VDD VSS} y [list $yVdd $yVss] {
        hwire m2 $detectorRight $strap(right$net) $y 0.4
        stack $strap(right$net) $y 2 4
        set y [expr {$flip - $y}]
        hwire m2 $strap(left$net) [expr {$width - $detectorRight}] $y 0.4
        stack $strap(left$net) $y 2 4
    }
    foreach info [list $holdInfo $biasInfo] y0 [list $holdY $biasY] {
        foreach net {VDD VSS} rail {vdd vss} {
            set y [expr {$y0 + [dict get $info $rail]}]
            hwire m2 $strap(right$net) $blocksX $y 0.4
            stack $strap(right$net) $y 2 4
        }
    }

    # ports and probed nets
    lassign [dict get $half outputs] outP outN
    tag LOIP m4 $outP [expr {$top - 0.3}]
    tag LOIN m4 $outN [expr {$top - 0.3}]
    tag LOQP m4 [expr {$width - $outP}] [expr {$bottom + 0.3}]
    tag LOQN m4 [expr {$width - $outN}] [expr {$bottom + 0.3}]
    tag ITAIL m3 $column(TAIL) $portY(ITAIL)
    tag PD m3 $padX(PD) [expr {([lindex $span(PD) 0] + [lindex $span(PD) 1]) / 2.0}]
    tag VDD m4 $strap(leftVDD) [expr {$top - 0.5}]
    tag VSS m4 $strap(leftVSS) [expr {$top - 0.5}]
    set stageWidth [dict get $half stage]
    set second [dict get $half second]
    foreach track {P N} suffix {p n} {
        tag stage1_$suffix m3 [expr {$stageWidth + 0.6}] $up($track)
        tag stage2_$suffix m3 [expr {$second + $stageWidth + 0.6}] $up($track)
        tag stage3_$suffix m3 [expr {$width - $stageWidth - 0.6}] $down($track)
        tag stage4_$suffix m3 [expr {$width - $second - $stageWidth - 0.6}] $down($track)
    }
    tag hold m3 0.6 $line(HOLD)
    tag holdb m3 0.6 $line(HOLDB)
    save whelo_core
}

# floorplan
if {[catch {
    set folder [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
    file mkdir $folder
    cd $folder
    devices
    core
    load whelo_core
    gds write whelo_core.gds
} message]} {
    puts stderr "whelo_core layout failed: $message\n$errorInfo"
    file delete whelo_core.gds
}
quit -noprompt
