# pair sizes: total width, length and fingers of each device
set pair(1)  {40 0.13 20}
set pair(2)  {50 0.13 25}
set pair(3)  {42 0.13 21}
set pair(4)  {36 0.13 18}
set pair(5)  {30 0.13 15}
set pair(6)  {26 0.13 13}
set pair(7)  {30 0.13 15}
set pair(f2) {27 0.13 27}
set pair(f4) {21 0.13 12}
set pair(f6) {12 0.13 6}

# tail sizes: total width, length and fingers
set tail(1)  {768 0.5 48}
set tail(2)  {688 0.5 43}
set tail(3)  {560 0.5 35}
set tail(4)  {480 0.5 30}
set tail(5)  {400 0.5 25}
set tail(6)  {336 0.5 21}
set tail(7)  {384 0.5 24}
set tail(f2) {144 0.5 9}
set tail(f4) {112 0.5 7}
set tail(f6) {64 0.5 4}

# tail row dummies: two fingers of the stage 1 tail's unit
set tail(dummy) [list [expr {2.0 * [lindex $tail(1) 0] / [lindex $tail(1) 2]}] [lindex $tail(1) 1] 2]

# rsil load length, width 0.5
set load(1) 23.20
set load(2) 28.34
set load(3) 42.85
set load(4) 40.17
set load(5) 59.70
set load(6) 60.89
set load(7) 63.00

# neutralisation cap side
set side(1) 3.01
set side(2) 3.39
set side(3) 2.27
set side(4) 2.88
set side(5) 1.87
set side(6) 2.39
set side(7) 1.73

# pair devices: gate, drain
foreach {device gate drain} {
    xm1a inp  o1n
    xm1b inn  o1p
    xm2a o1p  o2n
    xm2b o1n  o2p
    xm3a o2p  o3n
    xm3b o2n  o3p
    xm4a o3p  o4n
    xm4b o3n  o4p
    xm5a o4p  o5n
    xm5b o4n  o5p
    xm6a o5p  o6n
    xm6b o5n  o6p
    xm7a o6p  o7n
    xm7b o6n  o7p
    xf2a fg2p o2p
    xf2b fg2n o2n
    xf4a fg4p o4p
    xf4b fg4n o4n
    xf6a fg6p o6p
    xf6b fg6n o6n
} {
    set net($device) [list $gate $drain]
}

# stages from input to output, each feedback pair under the stage it senses
set columns {1 2 {3 f2} 4 {5 f4} 6 {7 f6}}

set pitch 2.2
set bridge 0.4
set margin 2.0

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc hline {layer x1 x2 y {width 0.3}} {
    rect $layer [expr {min($x1, $x2) - $width / 2}] [expr {$y - $width / 2}] \
        [expr {max($x1, $x2) + $width / 2}] [expr {$y + $width / 2}]
}

proc vline {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2) - $width / 2}] \
        [expr {$x + $width / 2}] [expr {max($y1, $y2) + $width / 2}]
}

proc via {layers x y {size 0.4}} {
    foreach layer $layers {
        rect $layer [expr {$x - $size / 2}] [expr {$y - $size / 2}] \
            [expr {$x + $size / 2}] [expr {$y + $size / 2}]
    }
}

proc place {cell x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0
}

proc pin {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
}

# metal2 lines are drawn last, each as short as its taps allow
proc tap {net y x} {
    global taps
    lappend taps([list $net [snap $y]]) $x
}

proc drop {x y1 y2} {
    vline metal3 $x $y1 $y2
    via via2 $x $y1 0.3
    via via2 $x $y2 0.3
}

proc finger_pitch {l} {
    return [expr {$l + 0.38}]
}

# one contact row at the middle of each finger keeps drain metal away from the source strips
proc fingers {w l nf} {
    return [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l $l nf $nf \
        topc 0 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0 diffcov 20]
}

proc tail_cell {w l nf} {
    return [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l $l nf $nf \
        topc 0 botc 1 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0]
}

proc tail_span {device} {
    global tail
    lassign $tail($device) w l ng
    return [expr {$ng * [finger_pitch $l] + 0.3}]
}

# gate owners along the row and the parity of the drain strips
# the pairs are interdigitated in groups of two drains, so a and b drains meet half as often
proc gate_order {ng centroid} {
    if {$centroid} {
        set quarter [expr {$ng / 2}]
        set owners [concat [lrepeat $quarter a] [lrepeat $ng b] [lrepeat $quarter a]]
        return [list $owners [expr {$quarter % 2 ? 0 : 1}]]
    }
    set lone [expr {$ng % 2}]
    set owners [lrepeat $lone a]
    set pairs [expr {$ng / 2}]
    set owner [expr {$lone ? "b" : "a"}]
    set remaining [list a $pairs b $pairs]
    while {[dict get $remaining a] + [dict get $remaining b] > 0} {
        set group [expr {min(2, [dict get $remaining $owner])}]
        set owners [concat $owners [lrepeat [expr {2 * $group}] $owner]]
        dict incr remaining $owner [expr {-$group}]
        set owner [expr {$owner eq "a" ? "b" : "a"}]
    }
    return [list [concat $owners [lrepeat $lone b]] [expr {$lone ? 0 : 1}]]
}

# from the outer substrate tie to the first strip
proc end_span {l} {
    return [expr {2 * [finger_pitch $l] + 1.45}]
}

proc row_span {stage} {
    global pair
    lassign $pair($stage) w l ng
    return [expr {2 * $ng * [finger_pitch $l] + 2 * [end_span $l]}]
}

# poly from each gate down to a contact under the drain it shares
proc gate_contact {x_gates l y_bridge y_diffusion} {
    foreach x_gate $x_gates {
        rect poly [expr {$x_gate - $l / 2}] $y_bridge [expr {$x_gate + $l / 2}] $y_diffusion
    }
    set x_first [lindex $x_gates 0]
    set x_last [lindex $x_gates end]
    rect poly [expr {$x_first - $l / 2}] [expr {$y_bridge - 0.15}] \
        [expr {$x_last + $l / 2}] [expr {$y_bridge + 0.15}]
    set x_contact [expr {($x_first + $x_last) / 2}]
    via pc $x_contact $y_bridge 0.3
    return $x_contact
}

# one diffusion per pair, dummies and substrate ties at both ends
proc pair_row {stage centroid x_strip y_bridge lines} {
    global pair net bridge
    lassign $pair($stage) w l ng
    set fw [expr {double($w) / $ng}]
    set p [finger_pitch $l]
    lassign [gate_order $ng $centroid] owners parity
    set count [llength $owners]
    set y_row [expr {$y_bridge + $bridge + $fw / 2}]
    set y_top [expr {$y_row + $fw / 2 - 0.07}]
    set y_diffusion [expr {$y_row - $fw / 2 - 0.1}]
    set device [expr {[string match f* $stage] ? "x$stage" : "xm$stage"}]
    place [fingers $fw $l $count] [expr {$x_strip + $count * $p / 2}] $y_row

    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$x_strip + $i * $p}]
        if {$i % 2 != $parity} {
            via via1 $x $y_row 0.3
            continue
        }
        set gates {}
        foreach j [list [expr {$i - 1}] $i] {
            if {$j >= 0 && $j < $count} {lappend gates $j}
        }
        lassign $net($device[lindex $owners [lindex $gates 0]]) gate drain
        set y_drain [dict get $lines $drain]
        vline metal1 $x $y_row $y_drain 0.26
        via via1 $x $y_drain 0.3
        tap $drain $y_drain $x
        set x_gates {}
        foreach j $gates {lappend x_gates [expr {$x_strip + ($j + 0.5) * $p}]}
        set x_contact [gate_contact $x_gates $l $y_bridge $y_diffusion]
        set y_gate [dict get $lines $gate]
        vline metal1 $x_contact $y_bridge $y_gate 0.26
        via via1 $x_contact $y_gate 0.3
        tap $gate $y_gate $x_contact
    }

    foreach side {-1 1} {
        set x_edge [expr {$side < 0 ? $x_strip - 0.15 : $x_strip + $count * $p + 0.15}]
        set x_dummy [expr {$x_edge + $side * (0.45 + $p)}]
        place [fingers $fw $l 2] $x_dummy $y_row
        gate_contact [list [expr {$x_dummy - $p / 2}] [expr {$x_dummy + $p / 2}]] $l $y_bridge $y_diffusion
        set x_tie [expr {$x_dummy + $side * ($p + 0.7)}]
        set tie [expr {max($fw, 1.0) / 2}]
        rect ptapc [expr {$x_tie - 0.18}] [expr {$y_row - $tie}] [expr {$x_tie + 0.18}] [expr {$y_row + $tie}]
        rect metal1 [expr {$x_dummy - $side * ($p + 0.13)}] [expr {$y_bridge - 0.15}] \
            [expr {$x_tie + $side * 0.18}] [expr {max($y_top, $y_row + $tie)}]
    }
    return [list $y_row $x_strip [expr {$x_strip + $count * $p}]]
}

cellname create cascade
load cascade
box values 0 0 0 0

# levels, bottom up
set widest_f 0
foreach stage {f2 f4 f6} {
    lassign $pair($stage) w l ng
    set widest_f [expr {max($widest_f, double($w) / $ng)}]
}
set tallest 0
foreach device [array names tail] {
    lassign $tail($device) w l ng
    set tallest [expr {max($tallest, double($w) / $ng)}]
}
set longest 0
set largest 0
foreach stage [array names load] {
    set longest [expr {max($longest, $load($stage))}]
    set largest [expr {max($largest, $side($stage))}]
}
set y_rail 0.4
set y_vbf 0.95
set y_vbn 1.5
set y_tail_bar [expr {$y_vbn + 0.5}]
set y_tail_vss [expr {$y_tail_bar + 0.22 + 0.07 + 0.4}]
set y_track_f [expr {$y_tail_bar + 0.22 + $tallest + 0.8}]
set y_track [expr {$y_track_f + 0.8}]
set y_fg_b [expr {$y_track + 1.0}]
set y_fg_a [expr {$y_fg_b + $pitch}]
set y_bridge_f $y_fg_a
set y_feedback_n [expr {$y_bridge_f + $bridge + $widest_f + 0.35}]
set y_feedback_p [expr {$y_feedback_n + $pitch}]
set y_gate_b [expr {$y_feedback_p + 1.2}]
set y_gate_a [expr {$y_gate_b + $pitch}]

# columns as narrow as their pairs, the tail row centred under them
set columns_width 0
set tails_width [expr {2 * [tail_span dummy] + 1.0}]
foreach column $columns {
    set columns_width [expr {$columns_width + [row_span [lindex $column 0]] + 2 * $margin + 3.0}]
    foreach device $column {
        set tails_width [expr {$tails_width + [tail_span $device] + 1.0}]
    }
}
set width [expr {max($columns_width, $tails_width)}]
set cell_right [expr {$width + 2.0}]
set x [expr {1.0 + ($width - $columns_width) / 2}]
set x_tail [expr {1.0 + ($width - $tails_width) / 2 + [tail_span dummy] + 1.0}]
set tails {}
set y_load 0
foreach column $columns {
    set stage [lindex $column 0]
    lassign $pair($stage) w l ng
    set fw [expr {double($w) / $ng}]
    set p [finger_pitch $l]
    set row [row_span $stage]
    set left $x
    set right [expr {$x + $row + 2 * $margin}]
    set axis [expr {($left + $right) / 2}]
    set row_left [expr {$axis - $row / 2}]
    set row_right [expr {$axis + $row / 2}]
    set x_strip [snap [expr {$axis - $ng * $p}]]
    set x_p [expr {$right + 0.8}]
    set x_n [expr {$x_p + 1.2}]
    if {$stage == 1} {
        set in_p inp
        set in_n inn
        set y_bridge $y_gate_a
        set x_input $left
    } else {
        set in_p o[expr {$stage - 1}]p
        set in_n o[expr {$stage - 1}]n
        set y_bridge $y_gate_a
    }
    set out_p o${stage}p
    set out_n o${stage}n
    set y_drain_a [expr {$y_bridge + $bridge + $fw + 0.35}]
    set y_drain_b [expr {$y_drain_a + $pitch}]
    set y_load [expr {max($y_load, $y_drain_b + 1.2)}]
    set levels($stage) [list $axis $in_p $in_n $out_p $out_n $y_drain_a $y_drain_b $row_left $row_right]

    # pair
    set lines [dict create $in_p $y_gate_a $in_n $y_gate_b $out_n $y_drain_a $out_p $y_drain_b]
    lassign [pair_row $stage [expr {$stage == 1}] $x_strip $y_bridge $lines] y_row x_first x_last
    set source($stage) [list $x_first $x_last $y_row $y_track {}]

    # feedback pair under the stage, on its own drain lines
    set f [lindex $column 1]
    if {$f ne ""} {
        set k [string range $f 1 end]
        lassign $pair($f) w_f l_f ng_f
        set lines [dict create fg${k}p $y_fg_a fg${k}n $y_fg_b o${k}p $y_feedback_p o${k}n $y_feedback_n]
        lassign [pair_row $f 0 [snap [expr {$axis - $ng_f * [finger_pitch $l_f]}]] $y_bridge_f $lines] y_row x_first x_last
        set source($f) [list $x_first $x_last $y_row $y_track_f {}]
        # the right edge stops short of the output drop on x_p, which a wide feedback pair reaches
        lset source($stage) end [list [expr {$x_first - 2.5}] [expr {min($x_last + 1.5, $x_p - 0.9)}]]
        foreach {x_jog net_f y_f y_g} [list [expr {$x_first - 1.0}] o${k}p $y_feedback_p $y_gate_a \
                [expr {$x_first - 1.8}] o${k}n $y_feedback_n $y_gate_b] {
            drop $x_jog $y_f $y_g
            tap $net_f $y_f $x_jog
            tap $net_f $y_g $x_jog
        }
        tap fg${k}p $y_fg_a $x_p
        tap fg${k}n $y_fg_b $x_n
        pin fg${k}p metal2 $x_p $y_fg_a
        pin fg${k}n metal2 $x_n $y_fg_b
    }

    # outputs down to the next stage's gate lines
    drop $x_p $y_drain_b $y_gate_a
    drop $x_n $y_drain_a $y_gate_b
    tap $out_p $y_drain_b $x_p
    tap $out_n $y_drain_a $x_n
    tap $out_p $y_gate_a $x_p
    tap $out_n $y_gate_b $x_n
    tap $out_p $y_gate_a [expr {$x_p + 0.6}]
    tap $out_n $y_gate_b [expr {$x_n + 0.6}]
    pin $out_p metal2 $x_p $y_gate_a
    pin $out_n metal2 $x_n $y_gate_b

    foreach device $column {
        lappend tails [list $device [expr {$x_tail + [tail_span $device] / 2}]]
        set x_tail [expr {$x_tail + [tail_span $device] + 1.0}]
    }
    set x [expr {$x_n + 1.0}]
}
set y_cap [expr {$y_load + $largest / 2 + 1.0}]
set y_vdd [expr {$y_load + $longest + 1.5}]

# inputs
tap inp $y_gate_a $x_input
tap inn $y_gate_b $x_input
pin inp metal2 $x_input $y_gate_a
pin inn metal2 $x_input $y_gate_b

foreach column $columns {
    set stage [lindex $column 0]
    lassign $levels($stage) axis in_p in_n out_p out_n y_drain_a y_drain_b row_left row_right

    # loads side by side, bottoms level
    set length $load($stage)
    foreach {side_sign out y_line} [list -1 $out_n $y_drain_a 1 $out_p $y_drain_b] {
        set x_load [expr {$axis + $side_sign * 1.2}]
        place [magic::gencell_makecell sg13g2::rsil w 0.5 l $length bar 0 guard 0] \
            $x_load [expr {$y_load + $length / 2 + 0.2}]
        set y_head [expr {$y_load + $length + 0.4}]
        drop $x_load $y_load $y_line
        drop $x_load $y_head $y_vdd
        via via2 $x_load $y_load
        via via2 $x_load $y_head
        tap $out $y_line $x_load
    }

    # neutralisation caps, mirrored about the stage axis
    set s $side($stage)
    set cap [magic::gencell_makecell sg13g2::cap_cmim w $s l $s]
    foreach {side_sign top bottom y_top y_bottom} \
        [list -1 $in_p $out_p $y_gate_a $y_drain_b 1 $in_n $out_n $y_gate_b $y_drain_a] {
        set x_island [expr {$axis + $side_sign * (($row_right - $row_left) / 2 + 1.0)}]
        set x_cap [expr {$x_island - $side_sign * ($s / 2 + 2.0)}]
        place $cap $x_cap $y_cap
        rect metal6 $x_cap [expr {$y_cap - 0.82}] [expr {$x_island + $side_sign * 0.82}] [expr {$y_cap + 0.82}]
        rect metal5 [expr {$x_island - 0.4}] [expr {$y_cap - 0.4}] [expr {$x_island + 0.4}] [expr {$y_cap + 0.4}]
        via via5 $x_island $y_cap 0.62
        via {via4 via3} $x_island $y_cap
        vline metal3 $x_island $y_cap $y_top
        via via2 $x_island $y_top 0.3
        tap $top $y_top $x_island
        set x_plate [expr {$x_cap - $side_sign * ($s / 2 + 0.3)}]
        via {via4 via3} $x_plate $y_cap
        vline metal3 $x_plate $y_cap $y_bottom
        via via2 $x_plate $y_bottom 0.3
        tap $bottom $y_bottom $x_plate
    }
}

# tail row, dummies at both ends
set first [lindex $tails 0]
set last [lindex $tails end]
set tails [concat \
    [list [list dummy [expr {[lindex $first 1] - [tail_span [lindex $first 0]] / 2 - 1.0 - [tail_span dummy] / 2}]]] \
    $tails \
    [list [list dummy [expr {[lindex $last 1] + [tail_span [lindex $last 0]] / 2 + 1.0 + [tail_span dummy] / 2}]]]]
foreach entry $tails {
    lassign $entry device x_center
    lassign $tail($device) w l nf
    set fw [expr {double($w) / $nf}]
    set p [finger_pitch $l]
    place [tail_cell $fw $l $nf] $x_center [expr {$y_tail_bar - 0.095 + $fw / 2 + 0.22}]
    set x0 [expr {$x_center - $nf * $p / 2}]
    if {$device eq "dummy"} {
        rect metal1 [expr {$x0 - 0.15}] [expr {$y_rail - 0.2}] [expr {$x0 + $nf * $p + 0.15}] [expr {$y_tail_vss + 0.2}]
        for {set i 0} {$i <= $nf} {incr i} {
            via via1 [expr {$x0 + $i * $p}] $y_tail_vss 0.3
        }
        continue
    }
    # the feedback pairs' tails take vbf, which runs below vbn
    set y_gate [expr {[string match f* $device] ? $y_vbf : $y_vbn}]
    vline metal1 $x_center [expr {$y_tail_bar - 0.05}] $y_gate 0.26
    via via1 $x_center $y_gate 0.3
    set y_tail_s [expr {$y_tail_bar + 0.22 + $fw - 0.4}]
    for {set i 1} {$i <= $nf} {incr i 2} {
        via via1 [expr {$x0 + $i * $p}] $y_tail_s 0.3
        via via1 [expr {$x0 + ($i - 1) * $p}] $y_tail_vss 0.3
    }
    if {$nf % 2 == 0} {via via1 [expr {$x0 + $nf * $p}] $y_tail_vss 0.3}
    hline metal2 [expr {$x0 + $p}] [expr {$x0 + ($nf - 1 + $nf % 2) * $p}] $y_tail_s 0.3

    # source line down to a track, along it to the tail, keeping clear of the feedback pair
    lassign $source($device) x_first x_last y_row y_jog keep_out
    set x_row [expr {min(max($x_center, $x_first), $x_last)}]
    if {[llength $keep_out]} {
        lassign $keep_out low high
        if {$x_row > $low && $x_row < $high} {
            set x_row [expr {$x_row - $low < $high - $x_row ? $low : $high}]
        }
    }
    set i [expr {max(1, min($nf, 2 * round(($x_row - $x0 - $p) / (2 * $p)) + 1))}]
    set x_s [expr {$x0 + $i * $p}]
    if {abs($x_s - $x_row) < 0.6} {set x_row $x_s}
    hline metal2 [expr {min($x_first, $x_row)}] [expr {max($x_last, $x_row)}] $y_row 0.3
    drop $x_row $y_row $y_jog
    hline metal2 [expr {min($x_row, $x_s) - 0.15}] [expr {max($x_row, $x_s) + 0.15}] $y_jog 0.3
    drop $x_s $y_jog $y_tail_s
}

# signal lines
foreach key [array names taps] {
    lassign $key line_net y
    set xs [lsort -real $taps($key)]
    hline metal2 [lindex $xs 0] [lindex $xs end] $y
}

# supplies
# the rail is a whole number of contact pitches long, so its end contacts keep their enclosure
rect ptapc 0.3 [expr {$y_rail - 0.2}] [expr {0.6 + 0.34 * floor(($cell_right - 0.9) / 0.34)}] [expr {$y_rail + 0.2}]
hline metal2 0.5 [expr {$cell_right - 0.5}] $y_tail_vss 0.3
hline metal2 0.5 [expr {$cell_right - 0.5}] $y_vbn 0.3
hline metal2 0.5 [expr {$cell_right - 0.5}] $y_vbf 0.3
hline metal2 0.5 [expr {$cell_right - 0.5}] $y_vdd 0.3
pin vss metal1 1.0 $y_rail
pin vbn metal2 1.0 $y_vbn
pin vbf metal2 1.0 $y_vbf
pin vdd metal2 1.0 $y_vdd

select top cell
puts "cascade [box values]"
gds write cascade
quit -noprompt
