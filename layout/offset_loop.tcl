load offset_loop

# drawing helpers, um; wires are 0.3 wide
proc at {x y} { box values {*}[lmap c [list $x $y $x $y] {format %.3fum $c}] }
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap c [list $x1 $y1 $x2 $y2] {format %.3fum $c}]
    paint $layer
}
proc hwire {layer y x1 x2} { rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc vwire {layer x y1 y2} { rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }
proc via {layers x y {size 0.3}} {
    set half [expr {$size / 2}]
    foreach layer $layers { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
}
# via onto a resistor contact, as wide as its metal1
proc endvia {x y} { rect via1 [expr {$x - 0.18}] [expr {$y - 0.145}] [expr {$x + 0.18}] [expr {$y + 0.145}] }
proc device {type name x y args} { at $x $y; magic::gencell sg13g2::$type $name {*}$args }
proc pin {name layer x y} { at $x $y; label $name c $layer; port make }

# rows and tracks
set xc 11.79
set ytail 7.1
set yrdeg 14.3
set yg1 15.15
set yg2 15.8
set ygm 18.7
set yfbp 21.5
set yfbn 22.5
set yfp 23.5
set yfn 24.5
set ybody 42.6
set yhead 64.55
set xcap 26.5
set ycap 17.0

# rhigh bodies, 11 strips of 32.73 um a side, interleaved p n n p p n n p ... p n
set pitch 0.98
set lbody 32.73
set x0 [expr {$xc - 10.5 * $pitch}]
proc strip {i} { expr {$::x0 + $i * $::pitch} }
device rhigh body [expr {$x0 - 0.25}] [expr {$ybody - $lbody / 2 - 0.43}] w 0.5 l $lbody nx 22 bar 0 guard 0 vias 0
set end(top) [expr {$ybody + $lbody / 2 + 0.28}]
set end(bottom) [expr {$ybody - $lbody / 2 - 0.28}]

# series links, on metal1 between neighbours and on metal2 over the other side
foreach {a b e} {3 4 top 7 8 top 11 12 top 15 16 top 19 20 top 1 2 bottom 5 6 bottom 9 10 bottom 13 14 bottom 17 18 bottom} {
    hwire m1 $end($e) [strip $a] [strip $b]
}
foreach {a b e} {0 3 bottom 4 7 bottom 8 11 bottom 12 15 bottom 16 19 bottom 2 5 top 6 9 top 10 13 top 14 17 top 18 21 top} {
    hwire m2 $end($e) [expr {[strip $a] - 0.2}] [expr {[strip $b] + 0.2}]
    endvia [strip $a] $end($e)
    endvia [strip $b] $end($e)
}

# rhigh heads above the first strip of each side
device rhigh head [expr {$x0 - 0.25}] [expr {$yhead - 4.13}] w 0.5 l 7.4 nx 2 bar 0 guard 0 vias 0
vwire m1 [strip 0] $end(top) [expr {$yhead - 3.98}]
vwire m1 [strip 1] $end(top) [expr {$yhead - 3.98}]

# fp and fn from the last strips down to their tracks
foreach {i y} [list 20 $yfp 21 $yfn] {
    endvia [strip $i] $end(bottom)
    vwire m2 [strip $i] [expr {$y - 0.15}] [expr {$end(bottom) + 0.15}]
    via via2 [strip $i] $y
}

# gm pair in common centroid, halves of 4 fingers in the order g1 g2 g2 g1
set halves {g1 -6.33 -1 g2 -2.11 -1 g2 2.11 1 g1 6.33 1}
foreach {name dx side} $halves {
    set x [expr {$xc + $dx}]
    device sg13_lv_nmos $name$side [expr {$x - 1.51}] [expr {$ygm - 2.275}] w 4 l 0.3 nf 4 topc 1 botc 0 viagate 0 conn_gates 1
    # gate bar out past the outer source
    set xgate [expr {$x + 2.11 * $side}]
    rect m1 [expr {min($xgate, $x + 1.2 * $side)}] [expr {$ygm + 2.045}] [expr {max($xgate, $x + 1.2 * $side)}] [expr {$ygm + 2.205}]
    via {m1 via1} $xgate [expr {$ygm + 2.125}]
}

# dummies at the row ends, every terminal on vss, each with a substrate tie on its outer side joined to it on
# metal1: the gm row's top is 20.1 um above the bottom tap, and LU.b asks for a tie within 20 um of every part
# of N+ active; with these the farthest part is 10.5 um away
foreach {name dx side} {dummy1 -9.87 -1 dummy2 9.87 1} {
    set x [expr {$xc + $dx}]
    device sg13_lv_nmos $name [expr {$x - 0.83}] [expr {$ygm - 2.275}] w 4 l 0.3 nf 2 topc 1 botc 0 viagate 0 conn_gates 1
    rect m1 [expr {$x - 0.83}] [expr {$ygm + 1.7}] [expr {$x + 0.83}] [expr {$ygm + 2.205}]
    vwire m1 $x [expr {$ygm - 2.65}] [expr {$ygm - 1.9}]
    vwire m2 $x 0.1 [expr {$ygm - 2.35}]
    via via1 $x [expr {$ygm - 2.5}]
    via via1 $x 0.25
    # tie 0.5 um wide and as tall as the dummy's active, 0.39 um past its outer edge
    set xt [expr {$x + $side * 1.47}]
    rect psd [expr {$xt - 0.25}] [expr {$ygm - 2.095}] [expr {$xt + 0.25}] [expr {$ygm + 1.905}]
    rect psc [expr {$xt - 0.18}] [expr {$ygm - 2.025}] [expr {$xt + 0.18}] [expr {$ygm + 1.835}]
    set near [expr {$x + $side * 0.83}]
    set far [expr {$xt + $side * 0.25}]
    rect m1 [expr {min($near, $far)}] [expr {$ygm - 2.65}] [expr {max($near, $far)}] [expr {$ygm + 2.205}]
}

proc gates {name y} {
    foreach {half dx side} $::halves {
        if {$half ne $name} continue
        set x [expr {$::xc + $dx + 2.11 * $side}]
        vwire m2 $x [expr {$::ygm + 2.0}] [expr {$y + 0.15}]
        via via2 $x $y
    }
}
proc drains {name y} {
    foreach {half dx side} $::halves {
        if {$half ne $name} continue
        foreach finger {-0.68 0.68} {
            set x [expr {$::xc + $dx + $finger}]
            vwire m2 $x [expr {$::ygm + 1.8}] [expr {$y + 0.15}]
            via via2 $x $y
        }
    }
}
proc sources {name y} {
    foreach {half dx side} $::halves {
        if {$half ne $name} continue
        foreach finger {-1.36 0 1.36} {
            set x [expr {$::xc + $dx + $finger}]
            vwire m1 $x [expr {$y - 0.15}] [expr {$::ygm - 1.9}]
            via m2 $x $y 0.4
            via {via1 via2} $x $y
        }
    }
}

# gm gates on the filter outputs
gates g1 $yfp
gates g2 $yfn

# gm drains, xg1 on fbp and xg2 on fbn
drains g1 $yfbp
drains g2 $yfbn

# gm sources on the tail tracks
sources g1 $yg1
sources g2 $yg2

# tracks
hwire m3 $yfn [expr {$xc - 4.37}] [expr {$xcap - 0.85}]
hwire m3 $yfp [expr {$xc - 8.59}] [expr {$xcap - 2.75}]
hwire m3 $yfbn 0.2 [expr {$xc + 7.16}]
hwire m3 $yfbp 0.2 [expr {$xc + 7.16}]
hwire m3 $yg2 [expr {$xc - 3.62}] [expr {$xc + 7.15}]
hwire m3 $yg1 [expr {$xc - 7.85}] [expr {$xc + 7.85}]

# degeneration rsil between the source tracks
at [expr {$xc + 2.45}] [expr {$yrdeg - 0.25}]
magic::gencell sg13g2::rsil rdeg w 0.5 l 4 bar 0 guard 0
select cell rdeg
clockwise 90
select clear
foreach {x y} [list [expr {$xc + 2.6}] $yg1 [expr {$xc + 7.0}] $yg2] {
    vwire m2 $x [expr {$yrdeg - 0.18}] [expr {$y + 0.15}]
    via via2 $x $y
}

# tails side by side, drains up to the source tracks, sources down to the tap
foreach {name dx y} [list t1 -2.51 $yg1 t2 2.51 $yg2] {
    set x [expr {$xc + $dx}]
    device sg13_lv_nmos $name [expr {$x - 1.91}] [expr {$ytail - 6.275}] w 12 l 0.5 nf 4 topc 0 botc 1 viagate 0 conn_gates 1
    foreach finger {-0.88 0.88} {
        vwire m2 [expr {$x + $finger}] [expr {$ytail + 5.9}] $y
        # wide enough to close the notch against a gm source via on the same track
        rect m2 [expr {$x + $finger - 0.4}] [expr {$y - 0.2}] [expr {$x + $finger + 0.4}] [expr {$y + 0.2}]
        via via2 [expr {$x + $finger}] $y
    }
    foreach finger {-1.76 0 1.76} {
        vwire m2 [expr {$x + $finger}] 0.1 [expr {$ytail - 5.7}]
        via via1 [expr {$x + $finger}] 0.25
    }
}

# vbn, the tail gate bars joined
rect m1 0.2 [expr {$ytail - 6.245}] [expr {$xc + 0.91}] [expr {$ytail - 6.045}]

# substrate tap
rect psd 0.2 0.0 [expr {$xc + 10.9}] 0.5
rect psc 1.0 0.07 [expr {$xc + 10.83}] 0.43
rect m1 0.2 0.0 [expr {$xc + 10.9}] 0.5

# floating cap, fp on the top plate and fn on the bottom plate
device cap_cmim cf $xcap $ycap w 47 l 47 wmax 75 lmax 75
rect m5 [expr {$xcap - 1.4}] [expr {$yfn - 0.4}] [expr {$xcap + 0.3}] [expr {$yfn + 0.4}]
via m4 [expr {$xcap - 1.0}] $yfn 0.4
via {via3 via4} [expr {$xcap - 1.0}] $yfn
set xfp [expr {$xcap - 3.0}]
set yplate [expr {$ycap + 12.0}]
via via3 $xfp $yfp
vwire m4 $xfp [expr {$yfp - 0.15}] $yplate
rect m5 [expr {$xfp - 0.6}] [expr {$yplate - 0.6}] [expr {$xfp + 0.6}] [expr {$yplate + 0.6}]
rect m6 [expr {$xfp - 1.0}] [expr {$yplate - 1.0}] [expr {$xcap + 0.8}] [expr {$yplate + 1.0}]
via via4 $xfp $yplate
via via5 $xfp $yplate 1.0

# pins
foreach i {0 1} { rect m1 [expr {[strip $i] - 0.23}] [expr {$yhead + 3.84}] [expr {[strip $i] + 0.23}] [expr {$yhead + 4.4}] }
pin senp m1 [strip 0] [expr {$yhead + 3.98}]
pin senn m1 [strip 1] [expr {$yhead + 3.98}]
pin fbp m3 0.5 $yfbp
pin fbn m3 0.5 $yfbn
pin vbn m1 0.5 [expr {$ytail - 6.145}]
rect m3 0.2 4.5 1.2 5.1
pin vdd m3 0.7 4.8
pin vss m1 0.5 0.25

# filter nets, probed by the benches
at [expr {$xcap - 3.5}] $yfp
label fp c m3
at [expr {$xcap - 2.0}] $yfn
label fn c m3

gds write offset_loop
quit -noprompt
