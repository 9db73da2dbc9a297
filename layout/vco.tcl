drc off
crashbackups stop
units internal

# DRAWING HELPERS
proc internal {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values [internal $xa] [internal $ya] [internal $xb] [internal $yb]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# li to metal1
proc mcon {x y} {
    square locali $x $y 0.17
    square viali $x $y 0.17
    square metal1 $x $y 0.29
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

# horizontal and vertical wires by centre line
proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# A kit device from Magic's generator, centred on x y, mirrored left to right when flip is 1.
proc device {name type x y flip params} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    if {$flip} { sideways; select cell $name }
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [expr {[internal $x] - $w / 2}]i [expr {[internal $y] - $h / 2}]i
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [internal [expr {min($x1,$x2)}]] [internal [expr {min($y1,$y2)}]] [internal [expr {max($x1,$x2)}]] [internal [expr {max($y1,$y2)}]]
    label $name c $layer
    port make
}

# STAGE GEOMETRY
# Rows are given by their y, and u is the distance from the stage's centre line.
set tailY 0.0
set pairY 13.74
set inpY 15.84
set loadY 18.955
set stageEdge 16.3
set capU 12.485
set swN 11.285
set swP 13.785
set swRows {2.4 -0.5 9.6}
# name, y, length, width and outward shift of each plate. Band 3 grows in width as well,
# to stay out from under the metal5 hop at 21.2 um; its shift keeps 1.34 um to the ring
# via (capm.11) and 0.14 um to its own bottom-plate via (capm.5).
set capRows {c2 -5.62 4.56 2.28 0 c1 5.9 5 2.28 0 c3 15.76 9 2.6 0.14}
set plateU 13.485
set trunkU {10.81 11.11}
set ringViaU 9.0
set ringTieY 0.95
set vddY 24.3
set vbpY 23.4

# One side of the band capacitors and their switches, side -1 for outn and 1 for outp.
# The switch rows sit in the capacitor column, bands 2 and 1 below and above the first two
# rows and band 3 above the third, so that every bottom plate reaches its switch in 2 to 3 um.
proc band_side {side} {
    global capU swN swP swRows capRows stageEdge loadY plateU trunkU ringViaU ringTieY vddY
    set s $side
    set flip [expr {$side < 0}]
    set tag [expr {$side < 0 ? "n" : "p"}]
    lassign $swRows r1 r2 r3

    # capacitors, top plates inward
    set k 0
    foreach {name y l w dx} $capRows {
        incr k
        device cap$tag$k sky130_fd_pr__cap_mim_m3_1 [expr {$s * ($capU + $dx)}] $y $flip [list w $w l $l]
    }

    # top plate trunk, ring node in from the loads
    lassign $trunkU ua ub
    rect metal4 [expr {$s * $ua}] -8.6 [expr {$s * $ub}] 20.8
    via3 [expr {$s * $ringViaU}] [expr {$loadY - 0.9}]
    via2 [expr {$s * $ringViaU}] [expr {$loadY - 0.9}]
    hwire metal4 [expr {$loadY - 0.9}] [expr {$s * $ringViaU}] [expr {$s * $ub}] 0.3

    # bottom plates straight to their rows
    foreach y {4.1 -3.5 11.35} r [list $r1 $r2 $r3] {
        via2 [expr {$s * $plateU}] $y
        vwire metal2 [expr {$s * $plateU}] $r $y 0.3
    }

    # switches, one row a weight
    foreach y $swRows w {0.42 0.42 0.525} gate {t1 t2 t3} {
        set h [expr {$w / 2.0}]
        device sn$tag$gate sky130_fd_pr__nfet_01v8 [expr {$s * $swN}] $y [expr {$side > 0}] [list w $w l 0.15 nf 2 guard 1]
        device sp$tag$gate sky130_fd_pr__pfet_01v8 [expr {$s * $swP}] $y 0 [list w 0.42 l 0.15 nf 1 guard 1]

        # sources to the ring, ring to the tail's ring
        rect locali [expr {$s * ($swN - 0.965)}] [expr {$y - 0.1}] [expr {$s * ($swN - 0.48)}] [expr {$y + 0.1}]
        rect locali [expr {$s * ($swN + 0.48)}] [expr {$y - 0.1}] [expr {$s * ($swN + 0.965)}] [expr {$y + 0.1}]
        rect locali [expr {$s * 9.7}] [expr {$y - 0.2}] [expr {$s * 10.3}] [expr {$y + 0.2}]

        # plate node
        via1 [expr {$s * $swN}] $y
        via1 [expr {$s * ($swP - 0.39)}] $y
        hwire metal2 $y [expr {$s * $swN}] [expr {$s * ($plateU + 0.15)}] 0.32

        # ring node side of the tie, spare gate contact filled out to area
        via1 [expr {$s * ($swP + 0.39)}] $y
        rect metal1 [expr {$s * ($swP - 0.145)}] [expr {$y - 0.735}] [expr {$s * ($swP + 0.145)}] [expr {$y - 0.415}]

        # gates: both switch fingers and the tie
        set top [expr {$y + $h + 0.39}]
        set bot [expr {$y - $h - 0.39}]
        rect metal1 [expr {$s * ($swN + 0.385)}] [expr {$bot - 0.3}] [expr {$s * ($swN - 0.97)}] $bot
        rect metal1 [expr {$s * ($swN - 0.97)}] [expr {$bot - 0.3}] [expr {$s * ($swN - 0.74)}] $top
        rect metal1 [expr {$s * ($swN - 0.97)}] [expr {$y + $h + 0.16}] [expr {$s * ($swN - 0.095)}] $top
        rect metal1 [expr {$s * ($swN - 0.2)}] [expr {$y + 0.4225}] [expr {$s * $stageEdge}] [expr {$y + 0.6}]
        pin $gate$tag metal1 [expr {$s * ($stageEdge - 0.3)}] [expr {$y + 0.4225}] [expr {$s * $stageEdge}] [expr {$y + 0.6}]
    }

    # ring node to the ties: across to the trunk between the first two rows and
    # at the third row, which sits just far enough from bands 1 and 3 for its via
    vwire metal2 [expr {$s * ($swP + 0.39)}] $r2 $r1 0.3
    foreach y [list $ringTieY [expr {$r3 + 0.025}]] {
        via2 [expr {$s * ($swP + 0.39)}] $y
        via3 [expr {$s * ($swP + 0.39)}] $y
        hwire metal4 $y [expr {$s * $ub}] [expr {$s * ($swP + 0.39)}] 0.3
    }

    # tie wells: one n-well for the first two rows with their rings joined, one for the third,
    # each tied to a vdd strap at the stage edge
    rect nwell [expr {$s * ($swP - 1.055)}] [expr {$r2 - 1.305}] [expr {$s * ($swP + 1.055)}] [expr {$r1 + 1.305}]
    rect nwell [expr {$s * ($swP - 1.055)}] [expr {$r3 - 1.305}] [expr {$s * ($swP + 1.055)}] [expr {$r3 + 1.305}]
    rect locali [expr {$s * ($swP - 0.2)}] [expr {$r2 + 1.125}] [expr {$s * ($swP + 0.2)}] [expr {$r1 - 1.125}]
    foreach tieY [list [expr {$r2 - 0.7}] [expr {$r3 + 0.95}]] {
        mcon [expr {$s * ($swP + 0.79)}] $tieY
        via1 [expr {$s * ($swP + 0.79)}] $tieY
        hwire metal2 $tieY [expr {$s * ($swP + 0.79)}] [expr {$s * 16.1}] 0.3
        via2 [expr {$s * 15.95}] $tieY
    }
    vwire metal3 [expr {$s * 15.95}] [expr {$r2 - 0.95}] $vddY 0.3
    via2 [expr {$s * 15.95}] $vddY
}

# One ring stage: delay cell with its band capacitors.
proc draw_stage {} {
    global tailY pairY inpY loadY stageEdge vddY vbpY
    load vco_stage -force
    set e $stageEdge

    # tail, 8 fingers of 20 um
    device tail sky130_fd_pr__nfet_01v8 0 $tailY 0 {w 20 l 2 nf 8 guard 1}
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {($k - 4) * 2.29}]
        if {$k % 2 == 0} { via1 $x -9.6 } else { via1 $x 9.6 }
    }
    hwire metal2 -9.6 -$e $e 0.3
    hwire metal2 9.6 -6.87 6.87 0.3
    rect metal1 -8.995 -10.39 8.995 -10.16
    foreach x {-8.015 8.015} {
        rect metal1 [expr {$x - 0.16}] -11.46 [expr {$x + 0.16}] -10.16
        via1 $x -11.3
    }
    hwire metal2 -11.3 -$e $e 0.3
    rect locali -9.645 -0.3 -9.16 0.3
    rect locali 9.16 -0.3 9.645 0.3

    # differential pair, one device of 4 fingers on shared tail strips
    # The fingers run inp, inp, inn, inn so that each output has one drain strip and the
    # pair mirrors like the rest of the stage. Interleaving them (ABBA) would give outn two
    # strips and outp one.
    device pair sky130_fd_pr__nfet_01v8 0 $pairY 0 {w 2 l 0.35 nf 4 guard 1}
    rect locali -1.85 10.75 -1.55 11.95
    rect locali 1.55 10.75 1.85 11.95

    # tail strips down to the tail
    foreach x {-1.28 0 1.28} { via1 $x [expr {$pairY - 0.6}] }
    hwire metal2 [expr {$pairY - 0.6}] -1.44 1.44 0.32
    vwire metal2 1.28 9.6 [expr {$pairY - 0.6}] 0.32

    # drains out to the risers
    foreach s {-1 1} {
        via1 [expr {$s * 0.64}] [expr {$pairY + 0.6}]
        via2 [expr {$s * 1.83}] [expr {$pairY + 0.6}]
        hwire metal2 [expr {$pairY + 0.6}] [expr {$s * 0.48}] [expr {$s * 2.03}] 0.32
    }

    # gates: inp on top, inn below, spare contacts joined and filled out to area
    foreach s {-1 1} {
        rect metal1 [expr {$s * 0.115}] [expr {$pairY + 1.16}] [expr {$s * 1.165}] [expr {$pairY + 1.48}]
        rect metal1 [expr {$s * 0.115}] [expr {$pairY - 1.48}] [expr {$s * 1.165}] [expr {$pairY - 1.16}]
    }
    via1 -0.64 [expr {$pairY + 1.32}]
    vwire metal2 -0.64 [expr {$pairY + 1.32}] $inpY 0.3
    hwire metal2 $inpY -3.6 3.6 0.3
    via1 0.64 [expr {$pairY - 1.32}]
    hwire metal2 [expr {$pairY - 1.32}] -3.6 0.8 0.3

    # loads, one device of 4 fingers on shared vdd strips: diode, vbp, vbp, diode
    device loads sky130_fd_pr__pfet_01v8_lvt 0 $loadY 0 {w 3.3 l 0.4 nf 4 guard 1}
    foreach x {-1.38 0 1.38} { via1 $x [expr {$loadY + 0.9}] }
    foreach x {-0.69 0.69} { via1 $x [expr {$loadY - 0.9}] }
    rect locali -2.035 [expr {$loadY - 0.3}] -1.38 [expr {$loadY + 0.3}]
    rect locali 1.38 [expr {$loadY - 0.3}] 2.035 [expr {$loadY + 0.3}]
    hwire metal2 [expr {$loadY + 0.9}] -4.45 4.45 0.3

    # vbp gates joined on top
    rect metal1 -0.525 [expr {$loadY + 1.81}] 0.525 [expr {$loadY + 2.13}]
    via1 0 [expr {$loadY + 1.97}]
    hwire metal2 [expr {$loadY + 1.97}] -5.35 5.35 0.3

    # spare gate contacts filled out to area
    foreach x {-1.035 1.035} {
        rect metal1 [expr {$x - 0.18}] [expr {$loadY + 1.81}] [expr {$x + 0.18}] [expr {$loadY + 2.13}]
    }
    foreach x {-0.345 0.345} {
        rect metal1 [expr {$x - 0.18}] [expr {$loadY - 2.13}] [expr {$x + 0.18}] [expr {$loadY - 1.81}]
    }

    # diode gates to their drains
    foreach x {-1.035 1.035} s {-1 1} {
        rect metal1 [expr {$x - 0.18}] [expr {$loadY - 2.13}] [expr {$x + 0.18}] [expr {$loadY - 1.81}]
        via1 $x [expr {$loadY - 1.97}]
        vwire metal2 $x [expr {$loadY - 2.13}] [expr {$loadY - 0.9}] 0.32
        hwire metal2 [expr {$loadY - 0.9}] [expr {$s * 0.53}] [expr {$s * 9.2}] 0.32
    }

    # output nodes down to the pair
    # The risers are widened to the via pads up to the hop vias at 15.0 um to avoid a notch.
    foreach x {-1.83 1.83} {
        via2 $x [expr {$loadY - 0.9}]
        vwire metal3 $x [expr {$pairY + 0.6}] [expr {$loadY - 0.9}] 0.3
        vwire metal3 $x [expr {$pairY + 0.6}] 15.0 0.5
    }

    # vdd and vbp out to the stage edges on metal1 above the capacitor columns
    foreach s {-1 1} {
        foreach u {4.3 5.2} y [list $vddY $vbpY] l {0.9 1.97} {
            via2 [expr {$s * $u}] [expr {$loadY + $l}]
            vwire metal3 [expr {$s * $u}] [expr {$loadY + $l}] $y 0.3
            via2 [expr {$s * $u}] $y
            via1 [expr {$s * $u}] $y
            hwire metal1 $y [expr {$s * $u}] [expr {$s * 15.95}] 0.3
            via1 [expr {$s * 15.95}] $y
            hwire metal2 $y [expr {$s * ($e - 0.55)}] [expr {$s * $e}] 0.4
        }
    }

    band_side -1
    band_side 1

    # ports
    pin vss metal2 -$e -9.75 [expr {-$e + 0.4}] -9.45
    pin vbn metal2 -$e -11.45 [expr {-$e + 0.4}] -11.15
    pin vdd metal2 -$e [expr {$vddY - 0.15}] [expr {-$e + 0.4}] [expr {$vddY + 0.15}]
    pin vbp metal2 -$e [expr {$vbpY - 0.15}] [expr {-$e + 0.4}] [expr {$vbpY + 0.15}]
    pin inp metal2 -3.6 [expr {$inpY - 0.15}] -3.2 [expr {$inpY + 0.15}]
    pin inn metal2 -3.6 [expr {$pairY - 1.47}] -3.2 [expr {$pairY - 1.17}]
    pin outn metal2 -9.0 [expr {$loadY - 1.05}] -8.6 [expr {$loadY - 0.75}]
    pin outp metal2 8.6 [expr {$loadY - 1.05}] 9.0 [expr {$loadY - 0.75}]
}

proc via4 {x y} {
    square metal4 $x $y 1.2
    square metal5 $x $y 1.6
    square via4 $x $y 1.18
}

# wire through a list of points, x y x y ...
proc path {layer width points} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# RING PLACEMENT
# Two rows of two, the upper row upside down so that the loads of both rows face the middle.
# Stage order runs S1 top left, S2 bottom left, S3 bottom right, S4 top right.
set stagePlace {1 -17.6 24.3 1 2 -17.6 -24.3 0 3 17.6 -24.3 0 4 17.6 24.3 1}
set ringLeft -33.9
set hopHigh 21.2
set hopLow 2.4

proc gx {st x} { global stagePlace; return [expr {[lindex $stagePlace [expr {($st - 1) * 4 + 1}]] + $x}] }
proc gy {st l} {
    global stagePlace
    set oy [lindex $stagePlace [expr {($st - 1) * 4 + 2}]]
    if {[lindex $stagePlace [expr {($st - 1) * 4 + 3}]]} { return [expr {$oy - $l}] }
    return [expr {$oy + $l}]
}

# landing of a metal4 wire on an input bus (metal2)
proc land {st x l} {
    via3 [gx $st $x] [gy $st $l]
    via2 [gx $st $x] [gy $st $l]
}

# vertical hop: outp and outn up or down the column, jogging in the gap between the rows
proc hop_vertical {from to} {
    global inpY
    via3 [gx $from 1.83] [gy $from 15.0]
    path metal4 0.3 [list [gx $from 1.83] [gy $from 15.0] [gx $from 1.83] 0 [gx $to 3.0] 0 [gx $to 3.0] [gy $to $inpY]]
    land $to 3.0 $inpY
    via3 [gx $from -1.83] [gy $from 17.64]
    path metal4 0.3 [list [gx $from -1.83] [gy $from 17.64] [gx $from -1.83] 0 [gx $to -3.0] 0 [gx $to -3.0] [gy $to 12.42]]
    land $to -3.0 12.42
}

# horizontal hop on metal5: outp over band 3, outn over the first switch rows, 15.5 um apart
proc hop_source {st} {
    global hopHigh hopLow
    via3 [gx $st 1.83] [gy $st 17.8]
    path metal4 0.3 [list [gx $st 1.83] [gy $st 17.8] [gx $st 1.83] [gy $st $hopHigh]]
    via4 [gx $st 1.83] [gy $st $hopHigh]
    via3 [gx $st -1.83] [gy $st 14.8]
    path metal4 0.3 [list [gx $st -1.83] [gy $st 14.8] [gx $st -1.83] [gy $st $hopLow]]
    via4 [gx $st -1.83] [gy $st $hopLow]
}

proc hop_sink {st x lwire lbus} {
    via4 [gx $st $x] [gy $st $lwire]
    path metal4 0.5 [list [gx $st $x] [gy $st $lwire] [gx $st $x] [gy $st $lbus]]
    land $st $x $lbus
}

# Output pins sit on the last stage's own vias so that no stub hangs on the ring nodes.
proc output_pins {} {
    global hopHigh hopLow
    pin outn metal5 [expr {[gx 4 1.83] - 0.8}] [expr {[gy 4 $hopHigh] - 0.8}] [expr {[gx 4 1.83] + 0.8}] [expr {[gy 4 $hopHigh] + 0.8}]
    pin outp metal5 [expr {[gx 4 -1.83] - 0.8}] [expr {[gy 4 $hopLow] - 0.8}] [expr {[gx 4 -1.83] + 0.8}] [expr {[gy 4 $hopLow] + 0.8}]
}

proc draw_ring {} {
    global stagePlace ringLeft hopHigh hopLow swRows vddY vbpY inpY
    load vco_ring -force
    foreach {st x y flip} $stagePlace {
        box values 0 0 0 0
        if {$flip} {
            getcell vco_stage v child 0 0 parent [internal $x] [internal $y]
        } else {
            getcell vco_stage child 0 0 parent [internal $x] [internal $y]
        }
    }

    # stage 1 to 2 and 3 to 4 down and up the columns
    hop_vertical 1 2
    hop_vertical 3 4

    # stage 2 to 3 along the bottom row
    hop_source 2
    path metal5 1.6 [list [gx 2 1.83] [gy 2 $hopHigh] [gx 3 3.0] [gy 3 $hopHigh]]
    hop_sink 3 3.0 $hopHigh $inpY
    path metal5 1.6 [list [gx 2 -1.83] [gy 2 $hopLow] [gx 3 -3.34] [gy 3 $hopLow]]
    hop_sink 3 -3.34 $hopLow 12.42

    # stage 4 back to 1 along the top row, crossed: outp to inn and outn to inp
    hop_source 4
    path metal5 1.6 [list [gx 4 1.83] [gy 4 $hopHigh] [gx 1 0.58] [gy 1 $hopHigh]]
    hop_sink 1 0.58 $hopHigh 12.42
    path metal5 1.6 [list [gx 4 -1.83] [gy 4 $hopLow] [gx 1 -0.4] [gy 1 $hopLow]]
    hop_sink 1 -0.4 $hopLow $inpY
    output_pins

    # supplies and bias across the middle gap of each row
    foreach st {1 2} {
        foreach l [list $vddY $vbpY -9.6 -11.3] {
            hwire metal2 [gy $st $l] -1.3 1.3 0.3
        }
        foreach l $swRows {
            rect metal1 -1.3 [gy $st [expr {$l + 0.4225}]] 1.3 [gy $st [expr {$l + 0.6}]]
        }
    }

    # left edge: one metal3 strap a net joining the two left stages
    set x0 $ringLeft
    set k 0
    foreach net {vdd vbp vss vbn t1 b1 t3} l [list $vddY $vbpY -9.6 -11.3 {*}$swRows] {
        set xs [expr {$x0 - 0.5 - 0.8 * $k}]
        incr k
        if {[string index $net 0] eq "t" || $net eq "b1"} {
            set ya [gy 1 [expr {$l + 0.51}]]; set yb [gy 2 [expr {$l + 0.51}]]
            foreach y [list $ya $yb] {
                rect metal1 $xs [expr {$y - 0.0885}] $x0 [expr {$y + 0.0885}]
                via1 $xs $y
                via2 $xs $y
            }
        } else {
            set ya [gy 1 $l]; set yb [gy 2 $l]
            foreach y [list $ya $yb] {
                hwire metal2 $y $xs $x0 0.3
                via2 $xs $y
            }
        }
        set top [expr {max($ya, $yb)}]; set bottom [expr {min($ya, $yb)}]
        set strap($net) [list $xs $bottom $top]
        vwire metal3 $xs $bottom $top 0.3
        pin $net metal3 [expr {$xs - 0.15}] -0.2 [expr {$xs + 0.15}] 0.2
    }

    # band bits to the right edge of stages 3 and 4 and to the middle gap, across between the rows
    set k 0
    foreach net {t1 b1 t3} l $swRows {
        set xr [expr {-$x0 + 0.5 + 0.8 * $k}]
        set yt [expr {1.45 + 0.62 * $k}]
        incr k
        foreach st {3 4} {
            set y [gy $st [expr {$l + 0.51}]]
            rect metal1 [expr {-$x0}] [expr {$y - 0.0885}] $xr [expr {$y + 0.0885}]
            via1 $xr $y
            via2 $xr $y
        }
        vwire metal3 $xr [gy 3 [expr {$l + 0.51}]] [gy 4 [expr {$l + 0.51}]] 0.3
        set xs [lindex $strap($net) 0]
        hwire metal2 $yt $xs $xr 0.3
        via2 $xs $yt
        via2 $xr $yt

        set xm [expr {-0.8 + 0.8 * ($k - 1)}]
        foreach st {1 2} {
            set y [gy $st [expr {$l + 0.51}]]
            via1 $xm $y
            via2 $xm $y
        }
        vwire metal3 $xm [gy 2 [expr {$l + 0.51}]] [gy 1 [expr {$l + 0.51}]] 0.3
        via2 $xm $yt
    }
}

# DRAWING HELPERS

# Coordinates are in um, snapped to the 5 nm grid.
proc vco_bias_um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc vco_bias_paint {layer xa ya xb yb} {
    set x0 [expr {min($xa, $xb)}]
    set x1 [expr {max($xa, $xb)}]
    set y0 [expr {min($ya, $yb)}]
    set y1 [expr {max($ya, $yb)}]
    box [vco_bias_um $x0] [vco_bias_um $y0] [vco_bias_um $x1] [vco_bias_um $y1]
    paint $layer
}

# horizontal metal2 track, 0.3 wide
proc vco_bias_m2 {y xlist {extend 0.2}} {
    set x0 [expr {[tcl::mathfunc::min {*}$xlist] - $extend}]
    set x1 [expr {[tcl::mathfunc::max {*}$xlist] + $extend}]
    vco_bias_paint metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# vertical metal3 line with a via2 at each listed height
proc vco_bias_m3 {x ylist} {
    set y0 [expr {[tcl::mathfunc::min {*}$ylist] - 0.17}]
    set y1 [expr {[tcl::mathfunc::max {*}$ylist] + 0.17}]
    vco_bias_paint metal3 [expr {$x - 0.17}] $y0 [expr {$x + 0.17}] $y1
    foreach y $ylist {
        vco_bias_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# via1 with a metal1 pad 0.03 longer than the via along the wire it sits on
proc vco_bias_via1 {x y {direction v}} {
    vco_bias_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$direction eq "v"} {
        vco_bias_paint metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        vco_bias_paint metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}

# via1 and via2 stacked, with a metal2 pad long enough for both enclosures
proc vco_bias_stack {x y {direction h}} {
    vco_bias_via1 $x $y $direction
    if {$direction eq "h"} {
        vco_bias_paint metal2 [expr {$x - 0.23}] [expr {$y - 0.14}] [expr {$x + 0.23}] [expr {$y + 0.14}]
    } else {
        vco_bias_paint metal2 [expr {$x - 0.14}] [expr {$y - 0.23}] [expr {$x + 0.14}] [expr {$y + 0.23}]
    }
    vco_bias_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# DEVICES

# One kit device with its own guard ring, ring centre line at (x, y) lower left.
# NMOS gates are contacted on top and PMOS gates at the bottom, so the ring
# side away from the gates can take the source straps. The returned
# dictionary gives the strip centres (xs), diffusion edges and gate bar height.
proc vco_bias_mos {name device w l nf x y} {
    set nmos [string match *nfet* $device]
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch + 0.29 + 0.85}]
    if {$nmos} {
        set height [expr {$w + 1.26}]
        set dbot [expr {$y + 0.475}]
        set topc 1
        set botc 0
    } else {
        set height [expr {$w + 1.31}]
        set dbot [expr {$y + 0.835}]
        set topc 0
        set botc 1
    }
    set dtop [expr {$dbot + $w}]
    # Ring contacts and metal1 go on the side away from the gates only,
    # because the generator's contacts clash at the corners when two sides carry them.
    set viagb [expr {$nmos ? 100 : 0}]
    set viagt [expr {$nmos ? 0 : 100}]

    box [vco_bias_um $x] [vco_bias_um $y] [vco_bias_um $x] [vco_bias_um $y]
    magic::gencell sky130::$device $name w $w l $l nf $nf guard 1 \
        topc $topc botc $botc viagb $viagb viagt $viagt

    # Stop if the generator's ring differs from the size the straps below assume.
    lassign [instance list abutment $name] ax0 ay0 ax1 ay1
    set scale [expr {($ax1 - $ax0) / $width}]
    if {abs($ax0 / $scale - $x) > 0.003 || abs($ay0 / $scale - $y) > 0.003
            || abs(($ay1 - $ay0) / $scale - $height) > 0.003} {
        error "vco_bias_mos $name: ring at [instance list abutment $name], expected $x $y $width $height"
    }

    set cx [expr {$x + $width / 2.0}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }

    # gate bar joining every finger's contact
    set padhalf [expr {max($l / 2.0 - 0.02, 0.145)}]
    set gx0 [expr {[lindex $xs 0] + $pitch / 2.0 - $padhalf}]
    set gx1 [expr {[lindex $xs end] - $pitch / 2.0 + $padhalf}]
    if {$nmos} {
        set gy [expr {$dtop + 0.275}]
    } else {
        set gy [expr {$dbot - 0.32}]
    }
    vco_bias_paint metal1 $gx0 [expr {$gy - 0.115}] $gx1 [expr {$gy + 0.115}]

    return [dict create nmos $nmos x0 $x y0 $y x1 [expr {$x + $width}] \
        y1 [expr {$y + $height}] cx $cx xs $xs dbot $dbot dtop $dtop gy $gy \
        gx0 $gx0 gx1 $gx1]
}

proc vco_bias_strip {dev k} {
    return [lindex [dict get $dev xs] $k]
}

# strip indices: sources on even strips, drains on odd
proc vco_bias_even {dev} {
    set list {}
    for {set k 0} {$k < [llength [dict get $dev xs]]} {incr k 2} {lappend list $k}
    return $list
}

proc vco_bias_odd {dev} {
    set list {}
    for {set k 1} {$k < [llength [dict get $dev xs]]} {incr k 2} {lappend list $k}
    return $list
}

# strips run into the ring's metal1 on the side away from the gates
proc vco_bias_tie {dev strips} {
    foreach k $strips {
        set x [vco_bias_strip $dev $k]
        if {[dict get $dev nmos]} {
            vco_bias_paint metal1 [expr {$x - 0.115}] [dict get $dev y0] [expr {$x + 0.115}] [dict get $dev dbot]
        } else {
            vco_bias_paint metal1 [expr {$x - 0.115}] [dict get $dev dtop] [expr {$x + 0.115}] [dict get $dev y1]
        }
    }
}

# Diode connection from the strips into the gate bar. The pieces overlap
# because Magic flags a width error where they only abut under the pad.
proc vco_bias_diode {dev strips} {
    set gy [dict get $dev gy]
    set cx [dict get $dev cx]
    foreach k $strips {
        set x [vco_bias_strip $dev $k]
        if {[dict get $dev nmos]} {
            vco_bias_paint metal1 [expr {$x - 0.115}] [dict get $dev dtop] [expr {$x + 0.115}] [expr {$gy + 0.115}]
        } else {
            vco_bias_paint metal1 [expr {$x - 0.115}] [expr {$gy - 0.115}] [expr {$x + 0.115}] [dict get $dev dbot]
        }
        vco_bias_paint metal1 [expr {min($cx, $x - 0.115)}] [expr {$gy - 0.115}] \
            [expr {max($cx, $x + 0.115)}] [expr {$gy + 0.115}]
    }
}

# metal2 track across the device at height y, with a via1 on each listed strip
proc vco_bias_track {dev strips y {more {}}} {
    set xlist $more
    foreach k $strips {
        set x [vco_bias_strip $dev $k]
        vco_bias_via1 $x $y
        lappend xlist $x
    }
    vco_bias_m2 $y $xlist
    return $xlist
}

# via1 on the gate bar at each x, with the metal2 track over them
proc vco_bias_gate {dev xlist {more {}}} {
    set gy [dict get $dev gy]
    foreach x $xlist {
        vco_bias_via1 $x $gy h
    }
    vco_bias_m2 $gy [concat $xlist $more]
}

proc vco_bias_label {name x y layer} {
    vco_bias_paint $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# BIAS GENERATOR AND BAND DECODER

proc vco_bias_layout {} {
    # Pins (cell origin at the lower left, um, metal2 tracks 0.3 wide):
    #   left edge, from x = 0: vctrl y = 48.6, b1 y = 49.6, b0 y = 50.1
    #   right edge, ending on x = 56.58: vbn y = 29.17, vbp y = 29.93,
    #   b1 y = 33.5, t1 y = 35.0, t3 y = 35.5
    #   rails, metal1 over the whole width: vss y = 0 to 1, vdd y = 56.16 to 57.16
    # The same figures come back in a dictionary.
    load vco_bias
    box 0 0 0 0

    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt

    # Guard rings of neighbouring devices stand 0.5 apart, because the
    # generator's ring contacts may not overlap between cells.
    set gap 0.5
    set left 1.5
    set channel 2.5

    # LONG TAILS, 8/2 FINGERS
    # Replica tail XM9 in two rows of 20 fingers, output tail XM12 in 20 and 10.
    set xm9a [vco_bias_mos xm9a $nfet 8 2 20 $left 0.9]
    set xm9b [vco_bias_mos xm9b $nfet 8 2 20 $left [expr {[dict get $xm9a y1] + $gap}]]
    set xm12a [vco_bias_mos xm12a $nfet 8 2 20 $left [expr {[dict get $xm9b y1] + $gap}]]
    set row4 [expr {[dict get $xm12a y1] + $gap}]
    set xm12b [vco_bias_mos xm12b $nfet 8 2 10 $left $row4]
    set tail_drain_y {}
    foreach dev [list $xm9a $xm9b $xm12a $xm12b] {
        vco_bias_tie $dev [vco_bias_even $dev]
        set gates {}
        foreach k [vco_bias_even $dev] {
            if {$k < [llength [dict get $dev xs]] - 1} {
                lappend gates [expr {[vco_bias_strip $dev $k] + 1.145}]
            }
        }
        vco_bias_gate $dev $gates
        set y [expr {[dict get $dev dtop] - 0.225}]
        vco_bias_track $dev [vco_bias_odd $dev] $y
        lappend tail_drain_y $y
    }

    # REPLICA AND OUTPUT SWITCHES, START-UP
    set xm8 [vco_bias_mos xm8 $nfet 2 0.35 4 26.54 $row4]
    set xm11 [vco_bias_mos xm11 $nfet 2 0.35 3 31.64 $row4]
    set xm14 [vco_bias_mos xm14 $nlvt 4 2 1 36.0 $row4]
    set xm15 [vco_bias_mos xm15 $nfet 0.42 1 1 40.43 $row4]

    set source_y [expr {[dict get $xm8 dbot] + 0.225}]
    set drain_y [expr {[dict get $xm8 dtop] - 0.225}]
    set vdd_gate_y [dict get $xm8 gy]
    vco_bias_track $xm8 {0 2 4} $source_y
    vco_bias_track $xm8 {1 3} $drain_y
    vco_bias_track $xm11 {0 2} $source_y
    vco_bias_track $xm11 {1 3} $drain_y
    foreach dev [list $xm8 $xm11] {
        set gates {}
        foreach k {0 1 2} {
            lappend gates [expr {[vco_bias_strip $dev $k] + 0.32}]
        }
        vco_bias_gate $dev $gates
    }
    vco_bias_m2 $vdd_gate_y [list [dict get $xm8 gx0] [dict get $xm11 gx1]]

    vco_bias_tie $xm14 {0}
    set sense_y [expr {$row4 + 3.82}]
    vco_bias_via1 [vco_bias_strip $xm14 1] $sense_y
    set vbn_y [dict get $xm14 gy]
    vco_bias_gate $xm14 [dict get $xm14 cx]

    set xm15_mid [expr {([dict get $xm15 dbot] + [dict get $xm15 dtop]) / 2.0}]
    set sense_x 39.5
    vco_bias_stack [vco_bias_strip $xm15 0] $xm15_mid h
    vco_bias_stack [vco_bias_strip $xm15 1] $xm15_mid h
    vco_bias_gate $xm15 [dict get $xm15 cx] $sense_x

    # MIRROR XM4 (A) AND XM5 (B), ABBAABBA
    set row5 [expr {[dict get $xm12b y1] + $gap}]
    set mirror {}
    set x $left
    foreach side {a b b a a b b a} index {1 1 2 2 3 3 4 4} {
        set name [expr {$side eq "a" ? "xm4" : "xm5"}]_$index
        set dev [vco_bias_mos $name $nfet 7.25 2 2 $x $row5]
        vco_bias_tie $dev {0 2}
        if {$side eq "a"} {vco_bias_diode $dev {1}}
        lappend mirror $side $dev
        set x [expr {[dict get $dev x1] + $gap}]
    }
    set mirror_right [dict get $dev x1]
    set mirror_top [dict get $dev y1]
    set mirror_last_x [dict get $dev cx]
    vco_bias_paint metal1 $left [expr {$row5 - 0.115}] $mirror_right [expr {$row5 + 0.115}]
    set amir_y [dict get $dev gy]
    set mirror_drain_y [expr {[dict get $dev dtop] - 0.225}]
    set gates {}
    set drains {}
    foreach {side dev} $mirror {
        lappend gates [dict get $dev cx]
        if {$side eq "b"} {lappend drains [dict get $dev cx]}
    }
    vco_bias_gate [lindex $mirror 1] $gates
    foreach x $drains {vco_bias_via1 $x $mirror_drain_y}
    vco_bias_m2 $mirror_drain_y $drains

    # NMOS rings join the vss rail at their left ends
    vco_bias_paint metal1 [expr {$left - 0.115}] 0 [expr {$left + 0.115}] $row5

    # CHANNEL TRACKS
    set vctrl_y [expr {$mirror_top + 0.15}]
    set vrep_channel_y [expr {$vctrl_y + 0.5}]
    set b1_y [expr {$vctrl_y + 1.0}]
    set b0_y [expr {$vctrl_y + 1.5}]

    # PMOS ROW, TOPS ON THE VDD RAIL
    set prow [expr {$mirror_top + $channel}]
    set ptop [expr {$prow + 5.31}]
    set top [expr {$ptop + 0.9}]
    set xm3 [vco_bias_mos xm3 $plvt 4 1 6 $left $prow]
    vco_bias_tie $xm3 [vco_bias_even $xm3]
    set atail_y [expr {[dict get $xm3 dbot] + 1.225}]
    set atail [vco_bias_track $xm3 [vco_bias_odd $xm3] $atail_y]
    set gates {}
    foreach k {0 2 4} {lappend gates [expr {[vco_bias_strip $xm3 $k] + 0.645}]}
    set xm3_gate_x 6.0
    vco_bias_gate $xm3 $gates $xm3_gate_x

    # input pair XM1 (A) and XM2 (B), ABBA
    set pair {}
    set x [expr {[dict get $xm3 x1] + $gap}]
    foreach side {a b b a} index {1 1 2 2} {
        set name [expr {$side eq "a" ? "xm1" : "xm2"}]_$index
        set dev [vco_bias_mos $name $plvt 4 1 2 $x $prow]
        lappend pair $side $dev
        set x [expr {[dict get $dev x1] + $gap}]
    }
    set xm1a [lindex $pair 1]
    set xm2a [lindex $pair 3]
    set xm2b [lindex $pair 5]
    set vbn_x [expr {[dict get $xm1a cx] + 1.0}]
    set amir_x [expr {[dict get $xm2a cx] + 1.04}]
    set vbn_pair_y [expr {[dict get $dev dbot] + 0.225}]
    set amir_pair_y [expr {$vbn_pair_y + 0.5}]
    set vbn_drains {}
    set amir_drains {}
    foreach {side dev} $pair {
        foreach k {0 2} {
            set sx [vco_bias_strip $dev $k]
            vco_bias_via1 $sx $atail_y
            lappend atail $sx
        }
        set dx [vco_bias_strip $dev 1]
        if {$side eq "a"} {
            vco_bias_via1 $dx $vbn_pair_y
            lappend vbn_drains $dx
            vco_bias_gate $dev [dict get $dev cx]
        } else {
            vco_bias_via1 $dx $amir_pair_y
            lappend amir_drains $dx
        }
    }
    vco_bias_m2 $atail_y $atail
    vco_bias_m2 $vbn_pair_y [concat $vbn_drains $vbn_x]
    vco_bias_m2 $amir_pair_y [concat $amir_drains $amir_x]
    vco_bias_gate $xm2a [list [dict get $xm2a cx] [dict get $xm2b cx]]
    set pair_gate_y [dict get $xm2a gy]

    # replica loads XM6 (A, diode) and XM7 (B), ABBA
    set loads {}
    foreach side {a b b a} index {1 1 2 2} {
        set name [expr {$side eq "a" ? "xm6" : "xm7"}]_$index
        set dev [vco_bias_mos $name $plvt 3.3 0.4 1 $x [expr {$ptop - 4.61}]]
        vco_bias_tie $dev {0}
        if {$side eq "a"} {vco_bias_diode $dev {1}}
        lappend loads $side $dev
        set x [expr {[dict get $dev x1] + $gap}]
    }
    set vrep_y [expr {[dict get $dev dbot] + 0.225}]
    set vrep_drains {}
    foreach {side dev} $loads {lappend vrep_drains [vco_bias_strip $dev 1]}
    foreach dx $vrep_drains {vco_bias_via1 $dx $vrep_y}
    vco_bias_m2 $vrep_y $vrep_drains
    set xm7a [lindex $loads 3]
    set xm7b [lindex $loads 5]
    vco_bias_gate $xm7a [list [dict get $xm7a cx] [dict get $xm7b cx]]
    set load_gate_y [dict get $xm7a gy]
    set load_vctrl_x [expr {[dict get $xm7b cx] - 1.135}]

    # output load XM10, three diode units like the replica loads
    set vbp_gates {}
    foreach index {1 2 3} {
        set dev [vco_bias_mos xm10_$index $plvt 3.3 0.4 1 $x [expr {$ptop - 4.61}]]
        vco_bias_tie $dev {0}
        vco_bias_diode $dev {1}
        set cx [dict get $dev cx]
        set gy [dict get $dev gy]
        vco_bias_paint metal1 [expr {$cx - 0.16}] [expr {$gy - 0.13}] \
            [expr {[vco_bias_strip $dev 1] + 0.115}] [expr {$gy + 0.13}]
        vco_bias_via1 $cx $gy h
        lappend vbp_gates $cx
        set x [expr {[dict get $dev x1] + $gap}]
    }
    set vbp_x [lindex $vbp_gates 0]
    set vbp_top $gy
    vco_bias_m2 $vbp_top $vbp_gates
    vco_bias_stack $vbp_x $vbp_top h

    # start-up pull-up XM13, drain on the left strip, gate on vss
    set xm13 [vco_bias_mos xm13 $pfet 0.42 8 1 $x [expr {$ptop - 1.73}]]
    vco_bias_tie $xm13 {1}
    set xm13_mid [expr {([dict get $xm13 dbot] + [dict get $xm13 dtop]) / 2.0}]
    vco_bias_via1 [vco_bias_strip $xm13 0] $xm13_mid
    vco_bias_gate $xm13 $mirror_last_x
    vco_bias_stack $mirror_last_x $row5 h

    # BAND DECODER
    # Beside the start-up devices, six columns, each an NMOS under a PMOS
    # sharing its gate line on metal1 and, where the nets agree, its drain
    # line on metal3. The NMOS rings sit on the row's vss strap.
    set decode_left [expr {[dict get $xm15 x1] + 0.74}]
    set pdecode_top [expr {$row5 - 0.9}]
    set columns {
        n3 0.42 p1 0.84
        n4 0.42 p2 0.84
        n6 0.42 p5 0.84
        n10 0.84 p8 0.42
        n9 0.84 p7 0.42
        n12 0.42 p11 0.84
    }
    set x $decode_left
    set decode {}
    foreach {nname nw pname pw} $columns {
        set n [vco_bias_mos d$nname $nfet $nw 0.15 1 $x $row4]
        set p [vco_bias_mos d$pname $pfet $pw 0.15 1 $x [expr {$pdecode_top - $pw - 1.31}]]
        set cx [dict get $n cx]
        vco_bias_paint metal1 [expr {$cx - 0.115}] [dict get $n gy] [expr {$cx + 0.115}] [dict get $p gy]
        dict set decode $nname $n
        dict set decode $pname $p
        set x [expr {[dict get $n x1] + $gap}]
    }
    set decode_right [dict get $n x1]
    set right [expr {max($decode_right, [dict get $xm13 x1]) + 1.0}]
    vco_bias_paint metal1 $left [expr {$row4 - 0.115}] $decode_right [expr {$row4 + 0.115}]
    vco_bias_paint metal1 [expr {[dict get $xm15 x1] - 0.6}] [expr {$pdecode_top - 0.115}] \
        $decode_right [expr {$pdecode_top + 0.115}]
    foreach name {n3 n4 n6 n10 n12} {vco_bias_tie [dict get $decode $name] {0}}
    foreach name {p1 p5 p8 p7 p11} {vco_bias_tie [dict get $decode $name] {0}}

    # drain heights: mid strip, or the upper part where a series node shares the row
    set dy {}
    foreach name {n3 n4 n6 n10 n9 n12 p1 p2 p5 p8 p7 p11} {
        set dev [dict get $decode $name]
        dict set dy $name [expr {([dict get $dev dbot] + [dict get $dev dtop]) / 2.0}]
    }
    dict set dy n9 [expr {[dict get $decode n9 dtop] - 0.185}]
    dict set dy p2 [expr {[dict get $decode p2 dtop] - 0.185}]
    set local_n [expr {[dict get $decode n9 dbot] + 0.185}]
    set local_p [expr {[dict get $decode p2 dbot] + 0.185}]

    # net4 and net3, the series nodes
    foreach {a b y} [list n10 n9 $local_n p1 p2 $local_p] {
        set ax [vco_bias_strip [dict get $decode $a] 1]
        set bx [vco_bias_strip [dict get $decode $b] 0]
        vco_bias_via1 $ax $y
        vco_bias_via1 $bx $y
        vco_bias_m2 $y [list $ax $bx] 0.16
    }

    foreach name {n3 n4 n6 n9 n12 p2 p5 p8 p7 p11} {
        vco_bias_stack [vco_bias_strip [dict get $decode $name] 1] [dict get $dy $name] h
    }
    set drain_x {}
    set gate_x {}
    foreach name {n3 n4 n6 n10 n9 n12} {
        lappend drain_x [vco_bias_strip [dict get $decode $name] 1]
        lappend gate_x [dict get $decode $name cx]
    }
    lassign $drain_x d0 d1 d2 d3 d4 d5
    lassign $gate_x g0 g1 g2 g3 g4 g5

    # decoder tracks, clear of the sense track at row4 + 3.82
    set net1_y [expr {$row4 + 2.32}]
    set net2_y [expr {$row4 + 2.82}]
    set b1_right_y [expr {$row4 + 3.32}]
    set b0_right_y [expr {$row4 + 4.32}]
    set t1_y [expr {$row4 + 4.82}]
    set t3_y [expr {$row4 + 5.32}]

    # b1 and b0 come down from the channel between decoder columns
    set b1_x [expr {$d3 + 1.04}]
    set b0_x [expr {$d4 + 1.04}]

    vco_bias_m3 $d0 [list [dict get $dy n3] $net1_y]
    vco_bias_m3 $d1 [list [dict get $dy n4] $net1_y [dict get $dy p2]]
    vco_bias_m3 $d2 [list [dict get $dy n6] $t1_y [dict get $dy p5]]
    vco_bias_m3 $d3 [list $net2_y [dict get $dy p8]]
    vco_bias_m3 $d4 [list [dict get $dy n9] $net2_y [dict get $dy p7]]
    vco_bias_m3 $d5 [list [dict get $dy n12] $t3_y [dict get $dy p11]]
    vco_bias_m3 $b1_x [list $b1_right_y $b1_y]
    vco_bias_m3 $b0_x [list $b0_right_y $b0_y]
    foreach {x y} [list $g0 $b1_right_y $g4 $b1_right_y $g1 $b0_right_y $g3 $b0_right_y \
            $g2 $net1_y $g5 $net2_y] {
        vco_bias_via1 $x $y
    }
    vco_bias_m2 $net1_y [list $d0 $g2]
    vco_bias_m2 $net2_y [list $d3 $g5]
    vco_bias_m2 $b1_right_y [list [expr {$g0 - 0.2}] $right] 0
    vco_bias_m2 $b0_right_y [list $g1 $b0_x]
    vco_bias_m2 $t1_y [list [expr {$d2 - 0.2}] $right] 0
    vco_bias_m2 $t3_y [list [expr {$d5 - 0.2}] $right] 0

    # RAILS
    vco_bias_paint metal1 0 0 $right 1.0
    vco_bias_paint metal1 0 [expr {$top - 1.0}] $right $top

    # CHANNEL AND RIGHT-EDGE TRACKS
    vco_bias_m2 $vctrl_y [list 0 [expr {$load_vctrl_x + 0.2}]] 0
    vco_bias_m2 $vrep_channel_y [list [dict get $xm2a cx] [vco_bias_strip $xm8 3]]
    vco_bias_m2 $b1_y [list 0 [expr {$b1_x + 0.2}]] 0
    vco_bias_m2 $b0_y [list 0 [expr {$b0_x + 0.2}]] 0
    vco_bias_m2 $vbn_y [list $vbn_x [vco_bias_strip $xm15 0]]
    vco_bias_m2 $drain_y [list [vco_bias_strip $xm11 1] $vbp_x]
    set sense_up_x [expr {$d0 - 0.71}]
    vco_bias_m2 $sense_y [list [vco_bias_strip $xm14 1] $sense_up_x]
    vco_bias_m2 $xm13_mid [list $sense_up_x [vco_bias_strip $xm13 0]]

    # vbn leaves on the tail gate track under the decoder, vbp just above it
    set vbn_right_y [dict get $xm12a gy]
    set vbp_right_y [expr {$row4 - 0.25}]
    vco_bias_paint metal2 [dict get $xm12a cx] [expr {$vbn_right_y - 0.15}] $right [expr {$vbn_right_y + 0.15}]
    vco_bias_paint metal2 [expr {$vbp_x - 0.2}] [expr {$vbp_right_y - 0.15}] $right [expr {$vbp_right_y + 0.15}]

    # VERTICAL WIRING, METAL3
    # vbn from the tails' gates to the mirror and the pair
    vco_bias_m3 $vbn_x [list [dict get $xm9a gy] [dict get $xm9b gy] [dict get $xm12a gy] \
        [dict get $xm12b gy] $vbn_y $mirror_drain_y $vbn_pair_y]
    vco_bias_m3 [vco_bias_strip $xm15 0] [list $xm15_mid $vbn_y]

    # rtail and otail
    vco_bias_m3 [vco_bias_strip $xm8 2] [list [lindex $tail_drain_y 0] [lindex $tail_drain_y 1] $source_y]
    vco_bias_m3 [vco_bias_strip $xm11 0] [list [lindex $tail_drain_y 2] $source_y]
    vco_bias_m3 [vco_bias_strip $xm12b 9] [list [lindex $tail_drain_y 2] [lindex $tail_drain_y 3]]

    # vrep, vbp, amir, sense
    vco_bias_m3 [vco_bias_strip $xm8 3] [list $drain_y $vrep_channel_y $vrep_y]
    vco_bias_m3 $vbp_x [list $vbp_right_y $drain_y $vbp_top]
    vco_bias_m3 $amir_x [list $amir_y $amir_pair_y]
    vco_bias_m3 $sense_up_x [list $sense_y $xm13_mid]
    vco_bias_m3 $sense_x [list [dict get $xm15 gy] $sense_y]

    # vctrl and vrep to the pair and load gates
    vco_bias_m3 $xm3_gate_x [list $vctrl_y $pair_gate_y]
    foreach {side dev} $pair {
        if {$side eq "a"} {vco_bias_m3 [dict get $dev cx] [list $vctrl_y $pair_gate_y]}
    }
    vco_bias_m3 [dict get $xm2a cx] [list $vrep_channel_y $pair_gate_y]
    vco_bias_m3 $load_vctrl_x [list $vctrl_y $load_gate_y]

    # supply connections
    set vdd_y [expr {$top - 0.5}]
    set vdd_x 31.14
    vco_bias_stack $vdd_x $vdd_y h
    vco_bias_m3 $vdd_x [list $vdd_gate_y $vdd_y]
    set vdd_right_x [vco_bias_strip $xm15 1]
    vco_bias_stack $vdd_right_x $vdd_y h
    vco_bias_stack $vdd_right_x $pdecode_top h
    vco_bias_m3 $vdd_right_x [list $xm15_mid $pdecode_top $vdd_y]
    vco_bias_m3 $mirror_last_x [list $row5 [dict get $xm13 gy]]

    # PINS
    set edge [expr {$right - 0.1}]
    foreach {name x y} [list vctrl 0.1 $vctrl_y b1 0.1 $b1_y b0 0.1 $b0_y \
            vbp $edge $vbp_right_y vbn $edge $vbn_right_y b1 $edge $b1_right_y \
            t1 $edge $t1_y t3 $edge $t3_y] {
        vco_bias_label $name $x $y metal2
    }
    vco_bias_label vdd 0.5 [expr {$top - 0.5}] metal1
    vco_bias_label vss 0.5 0.5 metal1

    # the cell boundary, in internal units as the generator writes it
    set snap [snap]
    snap internal
    box 0um 0um [vco_bias_um $right] [vco_bias_um $top]
    property FIXED_BBOX [box values]
    snap $snap

    return [dict create width $right height $top \
        left [dict create vctrl $vctrl_y b1 $b1_y b0 $b0_y] \
        right [dict create vbn $vbn_right_y vbp $vbp_right_y b1 $b1_right_y t1 $t1_y t3 $t3_y] \
        vss {0 1.0} vdd [list [expr {$top - 1.0}] $top]]
}

# TOP CELL
# The bias block sits left of the ring, its right-edge tracks running straight to the ring's straps.
set biasRight -40.5
set biasY -34.4

proc draw_top {} {
    global biasRight biasY ringLeft hopHigh hopLow
    set bias [vco_bias_layout]
    set biasX [expr {$biasRight - [dict get $bias width]}]
    set right $biasRight
    load vco -force
    box values 0 0 0 0
    getcell vco_ring child 0 0 parent 0 0
    box values 0 0 0 0
    getcell vco_bias child 0 0 parent [internal $biasX] [internal $biasY]

    set k 0
    foreach net {vdd vbp vss vbn t1 b1 t3} {
        set strapX($net) [expr {$ringLeft - 0.5 - 0.8 * $k}]
        incr k
    }

    # bias outputs and band bits to the ring's straps
    dict for {net l} [dict get $bias right] {
        set y [expr {$biasY + $l}]
        hwire metal2 $y [expr {$right - 0.2}] $strapX($net) 0.3
        via2 $strapX($net) $y
        vwire metal3 $strapX($net) $y 0 0.3
    }

    # supplies: bias rails extended to the ring's straps
    foreach net {vdd vss} {
        lassign [dict get $bias $net] ya yb
        set y [expr {$biasY + ($ya + $yb) / 2.0}]
        rect metal1 [expr {$right - 0.2}] [expr {$biasY + $ya}] $strapX($net) [expr {$biasY + $yb}]
        via1 $strapX($net) $y
        via2 $strapX($net) $y
        vwire metal3 $strapX($net) $y 0 0.3
        set rail($net) [list [expr {$biasY + $ya}] [expr {$biasY + $yb}]]
    }

    # ports, in the order of the vco netlist
    set left [dict get $bias left]
    pin vctrl metal2 $biasX [expr {$biasY + [dict get $left vctrl] - 0.15}] [expr {$biasX + 0.4}] [expr {$biasY + [dict get $left vctrl] + 0.15}]
    pin vbp metal3 [expr {$strapX(vbp) - 0.15}] -0.2 [expr {$strapX(vbp) + 0.15}] 0.2
    pin vbn metal3 [expr {$strapX(vbn) - 0.15}] -0.2 [expr {$strapX(vbn) + 0.15}] 0.2
    pin b1 metal2 $biasX [expr {$biasY + [dict get $left b1] - 0.15}] [expr {$biasX + 0.4}] [expr {$biasY + [dict get $left b1] + 0.15}]
    pin b0 metal2 $biasX [expr {$biasY + [dict get $left b0] - 0.15}] [expr {$biasX + 0.4}] [expr {$biasY + [dict get $left b0] + 0.15}]
    output_pins
    pin vdd metal1 $biasX [lindex $rail(vdd) 0] [expr {$biasX + 0.4}] [lindex $rail(vdd) 1]
    pin vss metal1 $biasX [lindex $rail(vss) 0] [expr {$biasX + 0.4}] [lindex $rail(vss) 1]
}

# BUILD
draw_stage
draw_ring
draw_top
select top cell
expand
file mkdir build/layout
gds write build/layout/vco.gds
quit -noprompt
