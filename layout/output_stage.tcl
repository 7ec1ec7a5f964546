file delete -force output_stage.mag
load output_stage
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via with both metals lengthened to 0.37 um, so that every side along y is an endcap
proc via {layer x y} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3}} $layer]
    foreach metal $metals {
        rect $metal [expr {$x - 0.13}] [expr {$y - 0.185}] [expr {$x + 0.13}] [expr {$y + 0.185}]
    }
    rect $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal1 to metal3 in one place, with metal2 long enough for its minimum area
proc stack {x y} {
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.28}] [expr {$x + 0.13}] [expr {$y + 0.28}]
    via via1 $x $y
    via via2 $x $y
}

proc vwire {layer x y1 y2 {w 0.26}} {
    rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
}

proc hwire {layer y x1 x2 {w 0.26}} {
    rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]
}

# a mos from the kit's generator with its diffusion centred on cx cy; with the gate contacts on
# one side only the generator centres the cell 0.095 um off the diffusion
proc device {name type cx cy params {topc 1} {botc 1}} {
    box 0um 0um 0um 0um
    eval magic::gencell sg13g2::$type $name $params guard 0 topc $topc botc $botc \
        viasrc 0 viadrn 0 viagate 0
    select cell $name
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
    set dy [expr {0.095 * ($topc - $botc)}]
    move to [expr {$cx - $w / 2.0}]um [expr {$cy + $dy - $h / 2.0}]um
}

# any generated cell, turned by rot degrees clockwise, with its box centred on cx cy
proc place {name cx cy rot} {
    select cell $name
    if {$rot != 0} { rotate $rot }
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [expr {$cx - $w / 2.0}]um [expr {$cy - $h / 2.0}]um
}

# source and drain stripe i of a device with nf fingers at pitch l + 0.38, and its width
proc stripe {cx nf l i} { return [expr {$cx - $nf * ($l + 0.38) / 2 + $i * ($l + 0.38)}] }
proc finger {cx nf l j} { return [expr {$cx - $nf * ($l + 0.38) / 2 + ($j + 0.5) * ($l + 0.38)}] }
proc width {nf l} { return [expr {$nf * ($l + 0.38) + 0.3}] }

# metal1 over a row of gate contacts above the diffusion
proc gate_strip {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.2}]
}

proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
}

# rows and buses
set xl 0.5
set gap 0.25
set ya 1.8
set yb 4.55
set ysen 5.05
set y_ms 2.55
set y_m 3.15
set y_sense 6.35
set y_sig 6.85

# M6 and MSEN in one row of 1 um fingers, one orientation: four groups of ten M6 fingers
# with a sense finger between each pair, so MSEN sees the gradient that M6 sees
set row_a {M6_0 10 MSEN_0 1 M6_1 10 MSEN_1 1 M6_2 10 MSEN_2 1 M6_3 10}
set x $xl
foreach {name nf} $row_a {
    set cx [expr {$x + [width $nf 0.13] / 2}]
    device $name sg13_lv_nmos $cx $ya "w 1 l 0.13 nf $nf" 1 0
    set center($name) $cx
    set x [expr {$x + [width $nf 0.13] + $gap}]
}
set end_a [expr {$x - $gap}]

# sources straight down to the vss rail, M6 drains up to the m bus, MSEN drains to ms on metal3
foreach {name nf} $row_a {
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [stripe $center($name) $nf 0.13 $i]
        if {$i % 2 == 0} {
            vwire metal1 $sx 0.5 [expr {$ya - 0.4}]
        } elseif {[string match M6* $name]} {
            via via1 $sx [expr {$ya + 0.245}]
            vwire metal2 $sx [expr {$ya + 0.06}] [expr {$y_m + 0.13}]
        } else {
            stack $sx $ya
            vwire metal3 $sx [expr {$ya - 0.185}] [expr {$y_ms + 0.13}]
        }
    }
}
gate_strip 0.2 [expr {$end_a - 0.17}] [expr {$ya + 0.72}]

# cascodes M6C (2 um fingers) and MSENC (1 um) in the row above, grouped the same way; MSENC
# sits flush with the tops of M6C so that one gate strip serves both
set row_b {M6C_0 5 MSENC_0 1 M6C_1 5 MSENC_1 1 M6C_2 5 MSENC_2 1 M6C_3 5}
set x $xl
foreach {name nf} $row_b {
    set cx [expr {$x + [width $nf 0.13] / 2}]
    if {[string match M6C* $name]} {
        device $name sg13_lv_nmos $cx $yb "w 2 l 0.13 nf $nf" 1 0
    } else {
        device $name sg13_lv_nmos $cx $ysen "w 1 l 0.13 nf 1" 1 0
    }
    set center($name) $cx
    set x [expr {$x + [width $nf 0.13] + $gap}]
}
set end_b [expr {$x - $gap}]

# M6C sources down to the m bus, drains up to the sig bus; MSENC source from ms, drain to sense
foreach {name nf} $row_b {
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [stripe $center($name) $nf 0.13 $i]
        if {[string match M6C* $name]} {
            if {$i % 2 == 0} {
                vwire metal1 $sx [expr {$y_m - 0.185}] [expr {$yb - 0.9}]
                via via1 $sx $y_m
            } else {
                via via1 $sx [expr {$yb + 0.6}]
                vwire metal2 $sx [expr {$yb + 0.415}] [expr {$y_sig + 0.13}]
            }
        } elseif {$i == 0} {
            stack $sx [expr {$ysen - 0.1}]
            vwire metal3 $sx [expr {$y_ms - 0.13}] [expr {$ysen - 0.1}]
        } else {
            stack $sx [expr {$ysen + 0.1}]
            vwire metal3 $sx [expr {$ysen + 0.1}] [expr {$y_sense + 0.13}]
        }
    }
}
hwire metal2 $y_m [expr {$xl + 0.04}] [expr {$end_a - 0.3}] 0.38
hwire metal3 $y_ms [expr {[stripe $center(MSENC_0) 1 0.13 0] - 0.13}] \
    [expr {[stripe $center(MSEN_2) 1 0.13 1] + 0.13}]

# CQ turned so that its gate contacts face the end of the cascode row, on the right of it
set cq_x [expr {$end_b + 0.45 + 5.275}]
set cq_y [expr {3.1 + 3.34}]
device CQ sg13_lv_nmos 0 0 {w 10 l 6 nf 1} 1 0
place CQ $cq_x $cq_y 270
gate_strip 0.2 [expr {$cq_x - 5.045}] [expr {$yb + 1.22}]

# CQ's two stripes joined on its right and taken down to the vss rail past the end of row a
set strap [expr {$cq_x + 5.48}]
foreach dy {-3.19 3.19} {
    hwire metal1 [expr {$cq_y + $dy}] [expr {$cq_x + 4.8}] [expr {$strap + 0.13}]
}
vwire metal1 $strap 0.5 [expr {$cq_y + 3.32}]
set xw [expr {$strap + 0.33}]

# vss rail under the whole cell
ptap 0.1 0.1 [expr {$xw - 0.1}] 0.7

# R3 stands on the sig bus at the left; RQ in four 10 um runs over the cascodes, in series
# from vbg at the top left to vq at the bottom left
set r3_x 1.0
set r3_y 8.35
box 0um 0um 0um 0um
magic::gencell sg13g2::rppd R3 w 1 l 2.4 bar 0 guard 0
place R3 $r3_x $r3_y 0

set rq_x 7.48
set rq_rows {10.1 9.1 8.1 7.1}
foreach k {1 2 3 4} y $rq_rows {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::rppd RQ_$k w 0.5 l 10 bar 0 guard 0 vias 0
    place RQ_$k $rq_x $y 90
}
set rq_left [expr {$rq_x - 5.24}]
set rq_right [expr {$rq_x + 5.24}]
vwire metal1 $rq_right 9.1 10.1
vwire metal1 $rq_left 8.1 9.1
vwire metal1 $rq_right 7.1 8.1
vwire metal1 $rq_left [expr {$yb + 1.2}] 7.1

hwire metal2 $y_sig [expr {$r3_x - 0.43}] $xw
hwire metal3 $y_sense 0.2 [expr {[stripe $center(MSENC_2) 1 0.13 1] + 0.13}]

# port stubs on the top cell: vbg up from the head of RQ_1, vdd over the head of R3
vwire metal1 $rq_left 10.0 10.6
rect metal2 [expr {$r3_x - 0.43}] [expr {$r3_y + 1.255}] [expr {$r3_x + 0.43}] [expr {$r3_y + 1.625}]

# Magic leaves EXTBlock out of the rppd's GDS: give it as one block over R3 and RQ, 0.18 um
# beyond their poly
property MASKHINTS_EXTBLOCK "[expr {$r3_x - 0.68}] [expr {$r3_y - 1.81}] [expr {$rq_x + 5.61}] 10.53"

proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
port_label a metal1 0.4 [expr {$ya + 0.77}]
port_label sig metal2 [expr {$xw - 0.3}] $y_sig
port_label sense metal3 0.4 $y_sense
port_label vbg metal1 $rq_left 10.45
port_label vdd metal2 $r3_x [expr {$r3_y + 1.44}]
port_label vss metal1 1.0 0.4

select top cell
writeall force
gds write output_stage
quit -noprompt
