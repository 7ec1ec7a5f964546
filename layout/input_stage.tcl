file delete -force input_stage.mag
load input_stage
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc vwire {layer x y1 y2 {w 0.26}} {
    rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2
}

proc hwire {layer y x1 x2 {w 0.26}} {
    rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}]
}

# a 0.26 um via where a vertical and a horizontal line cross, each line giving the other's endcap
proc cut {layer x y} {
    rect $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a via with both metals lengthened to 0.37 um along y, for a landing off the lines
proc via {layer x y} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $layer]
    foreach metal $metals {
        rect $metal [expr {$x - 0.13}] [expr {$y - 0.185}] [expr {$x + 0.13}] [expr {$y + 0.185}]
    }
    cut $layer $x $y
}

# metal1 to metal3 in one place, with metal2 long enough for its minimum area
proc stack {x y} {
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.28}] [expr {$x + 0.13}] [expr {$y + 0.28}]
    via via1 $x $y
    via via2 $x $y
}

# the kit's via generator for the upper layers, centred on x y
set stacks 0
proc tower {bottom top x y} {
    global stacks
    incr stacks
    box 0um 0um 0um 0um
    magic::gencell sg13g2::via tower_$stacks metalbot $bottom metaltop $top nxcuts 1 nycuts 1
    select cell tower_$stacks
    set b [box values]
    move [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]um [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]um
}

# a mos from the kit's generator placed by its origin, with its diffusion centred on cx cy;
# the generator draws the diffusion 0.095 um off the origin, away from a one-sided row of gate
# contacts
proc device {name type cx cy params {topc 1} {botc 1}} {
    box 0um 0um 0um 0um
    eval magic::gencell sg13g2::$type $name $params guard 0 topc $topc botc $botc \
        viasrc 0 viadrn 0 viagate 0
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def child 0 0 parent ${cx}um [expr {$cy + 0.095 * ($topc - $botc)}]um
    identify $name
}

# an rppd centred on cx cy, turned a quarter so that it runs along x, heads as its only metal
proc resistor {name cx cy w l {turn 90}} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 vias 0
    select cell $name
    set def [instance list celldef]
    delete
    if {$turn == 0} {
        getcell $def child 0 0 parent ${cx}um ${cy}um
    } else {
        getcell $def $turn child 0 0 parent ${cx}um ${cy}um
    }
    identify $name
}

# a cap_cmim with the lower left of its metal5 plate at x y; the plate is 1.2 um larger than
# the mim
proc mim {name x y side} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $side l $side
}

# the same, placed by the upper right corner of its plate
proc mim_from_corner {name x y side} {
    mim $name [format %.3f [expr {$x - $side - 1.2}]] [format %.3f [expr {$y - $side - 1.2}]] $side
}

# stripe i and finger j of a device with nf fingers of length l, and the device's width
proc stripe {cx nf l i} { return [expr {$cx - $nf * ($l + 0.38) / 2.0 + $i * ($l + 0.38)}] }
proc finger {cx nf l j} { return [expr {$cx - $nf * ($l + 0.38) / 2.0 + ($j + 0.5) * ($l + 0.38)}] }
proc width {nf l} { return [expr {$nf * ($l + 0.38) + 0.3}] }

# metal1 over a row of gate contacts 0.22 um above (side 1) or below (side -1) the diffusion
proc gate_strip {x1 x2 y side} {
    if {$side > 0} {
        rect metal1 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.2}]
    } else {
        rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.105}]
    }
}

proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
}
proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
}

# a row of devices from x0 with gap between them, diffusions standing on yb; each entry is
# name type w l nf, and centre(name) keeps where it went
proc row {x0 yb gap side entries} {
    global centre
    set x $x0
    if {$side > 0} { set topc 1; set botc 0 } else { set topc 0; set botc 1 }
    foreach {name type w l nf} $entries {
        set wd [width $nf $l]
        set cx [expr {$x + $wd / 2.0}]
        device $name $type $cx [expr {$yb + $w / 2.0}] "w $w l $l nf $nf" $topc $botc
        set centre($name) $cx
        set x [expr {$x + $wd + $gap}]
    }
    return [expr {$x - $gap}]
}

# vias from every stripe of a device to the metal2 tracks of its nets: nets lists the net of
# each stripe, tracks maps a net to the heights of its tracks; a net without tracks is left
# to the caller
proc taps {name nf l nets tracks} {
    global centre
    for {set i 0} {$i <= $nf} {incr i} {
        set net [lindex $nets [expr {$i % [llength $nets]}]]
        if {[dict exists $tracks $net]} {
            foreach y [dict get $tracks $net] { cut via1 [stripe $centre($name) $nf $l $i] $y }
        }
    }
}

# metal1 from every stripe of net onto a rail at y
proc drop {name nf l nets net y1 y2} {
    global centre
    for {set i 0} {$i <= $nf} {incr i} {
        if {[lindex $nets [expr {$i % [llength $nets]}]] eq $net} {
            vwire metal1 [stripe $centre($name) $nf $l $i] $y1 $y2
        }
    }
}

# the outermost gate contacts of a device, for its strip
proc strip_ends {name nf l} {
    global centre
    set pad [expr {$l > 0.3 ? $l / 2.0 - 0.07 : 0.15}]
    return [list [expr {[finger $centre($name) $nf $l 0] - $pad}] \
                 [expr {[finger $centre($name) $nf $l [expr {$nf - 1}]] + $pad}]]
}

# metal3 climbs, metal4 runs and metal2 runs, each past its end vias by an endcap
proc riser {x y1 y2 {w 0.26}} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    vwire metal3 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] $w
}
proc avenue {y x1 x2 {w 0.26}} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    hwire metal4 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $w
}
proc run2 {y x1 x2 {w 0.26}} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    hwire metal2 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $w
}
proc climb2 {x y1 y2 {w 0.26}} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    vwire metal2 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] $w
}

# onto a gate strip or a stripe from metal3, the metal2 between the vias lying along x
proc onstrip {x y} {
    cut via1 $x $y
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
    cut via2 $x $y
}

# metal1 over an rppd's contact head, so that a via lands inside it with its endcaps
proc head {x y {along x}} {
    if {$along eq "x"} {
        rect metal1 [expr {$x - 0.3}] [expr {$y - 0.23}] [expr {$x + 0.3}] [expr {$y + 0.23}]
    } else {
        rect metal1 [expr {$x - 0.23}] [expr {$y - 0.3}] [expr {$x + 0.23}] [expr {$y + 0.3}]
    }
}

# a via1 on a stripe at xs and a via2 on a climb at xr, joined by metal2 along y
proc link {xs xr y} {
    set x1 [expr {min($xs, $xr) - 0.3}]
    set x2 [expr {max($xs, $xr) + 0.3}]
    rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    cut via1 $xs $y
    cut via2 $xr $y
}

# the extent of a metal2 track from stripe i1 to stripe i2, past each end via by its endcap
proc span {name nf l i1 i2} {
    global centre
    return [list [expr {[stripe $centre($name) $nf $l $i1] - 0.2}] [expr {[stripe $centre($name) $nf $l $i2] + 0.2}]]
}

proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# rows, bottom to top: N1 the sink and the clamp on the vss rail, N2 the input device, the
# second stage, M4 and the servo nmos, a band of resistors, P2 the cascodes and M4S, P1 the load
# M2A and the servo pmos, then the mos capacitors under the mim plates
set yb_n1 3.2
set yb_n2 9.1
set yb_p2 17.8
set yb_p1 23.6

# N1: MC next to the anode pin, then MS; sources straight down onto the vss rail

set end_n1 [row 1.5 $yb_n1 0.5 1 {
    MC sg13_lv_nmos 5 0.13 16
    MS sg13_lv_nmos 5 1 50
}]
set n1_nets {vss in}
set in_n1 {}
foreach dy {1.25 1.75 2.25 2.75 3.25 3.75} { lappend in_n1 [expr {$yb_n1 + $dy}] }
foreach {name nf l} {MC 16 0.13 MS 50 1} {
    taps $name $nf $l $n1_nets [dict create in $in_n1]
    drop $name $nf $l $n1_nets vss 2.5 [expr {$yb_n1 + 0.1}]
    set ends [strip_ends $name $nf $l]
    gate_strip [lindex $ends 0] [lindex $ends 1] [expr {$yb_n1 + 5.22}] 1
}

# the in bus over N1, 2.9 um wide for the clamp current; MC's gate strip ties down to it
rect metal2 1.0 [expr {$yb_n1 + 1.05}] [expr {$end_n1 - 0.1}] [expr {$yb_n1 + 3.95}]
for {set j 0} {$j < 16} {incr j 3} {
    set x [finger $centre(MC) 16 0.13 $j]
    cut via1 $x [expr {$yb_n1 + 5.27}]
    vwire metal2 $x [expr {$yb_n1 + 3.9}] [expr {$yb_n1 + 5.47}]
}

# N2: M1 above MC and the start of MS, MR1 on the in bus, M3 and MXD on x; small resistors
# and M4 between; the servo nmos at the right under their pmos

set end_m [row 3.5 $yb_n2 0.5 1 {
    M1 sg13_lv_nmos 5 0.15 40
    MR1 sg13_lv_nmos 4 0.13 1
    M3 sg13_lv_nmos 5 0.13 16
    MXD sg13_lv_nmos 3.25 0.13 4
}]
set in_n2 {}
foreach dy {0.45 0.95 1.45 1.95} { lappend in_n2 [expr {$yb_n2 + $dy}] }
set x_n2 [expr {$yb_n2 + 2.9}]
set o_n2 [expr {$yb_n2 + 3.5}]
set vss_n2 [expr {$yb_n2 + 0.75}]
taps M1 40 0.15 {in x} [dict create in $in_n2 x $x_n2]
taps MR1 1 0.13 {in fb} [dict create in $in_n2]
taps M3 16 0.13 {vss o} [dict create vss $vss_n2 o $o_n2]
taps MXD 4 0.13 {vss x} [dict create vss $vss_n2 x $x_n2]
# the in bus over N2 is 2 um wide, since M1's source carries the event; x runs over M1 and
# over MXD only, so it stays off MR1 and M3
rect metal2 1.0 [expr {$yb_n2 + 0.2}] [lindex [span MR1 1 0.13 0 0] 1] [expr {$yb_n2 + 2.2}]
hwire metal2 $x_n2 1.0 [lindex [span M1 40 0.15 39 39] 1]
hwire metal2 $x_n2 {*}[span MXD 4 0.13 1 3]
hwire metal2 $o_n2 {*}[span M3 16 0.13 1 15]
hwire metal2 $vss_n2 [lindex [span M3 16 0.13 0 0] 0] [lindex [span MXD 4 0.13 4 4] 1]

set ends [strip_ends M1 40 0.15]
gate_strip [lindex $ends 0] [lindex $ends 1] [expr {$yb_n2 + 5.22}] 1
set ends [strip_ends M3 16 0.13]
gate_strip [lindex $ends 0] [lindex $ends 1] [expr {$yb_n2 + 5.22}] 1
set pad_mr1 [expr {$yb_n2 + 4.22}]
gate_strip [expr {$centre(MR1) - 0.15}] [expr {$centre(MR1) + 0.15}] $pad_mr1 1

# MXD is a diode on x; its strip reaches over to M3's gate strip
set pad_mxd [expr {$yb_n2 + 3.47}]
set ends [strip_ends MXD 4 0.13]
gate_strip [lindex $ends 0] [lindex $ends 1] $pad_mxd 1
cut via1 [finger $centre(MXD) 4 0.13 1] [expr {$pad_mxd + 0.05}]
vwire metal2 [finger $centre(MXD) 4 0.13 1] $x_n2 [expr {$pad_mxd + 0.2}]
vwire metal1 [expr {[lindex $ends 0] + 0.1}] $pad_mxd [expr {$yb_n2 + 5.4}] 0.2
hwire metal1 [expr {$yb_n2 + 5.27}] [expr {[lindex [strip_ends M3 16 0.13] 1] - 0.1}] [expr {[lindex $ends 0] + 0.2}] 0.26

# the servo nmos in N2, each under the pmos it talks to: the seven MNR units run in series in
# one diffusion and end in M2N, MNQ and MNM share vss; the gap after M2DN takes the climb of xr
set x_misc 55.3
row $x_misc $yb_n2 0.4 1 {
    M2DN sg13_lv_nmos 5 1 1
}
set end_misc [row 58.76 $yb_n2 0.4 1 {
    MLT sg13_lv_nmos 4 1 2
    MNRC sg13_lv_nmos 5 0.13 1
    MNR_M2N sg13_lv_nmos 5 1 8
    M2NC sg13_lv_nmos 5 0.13 1
    MNQ_MNM sg13_lv_nmos 2 2 2
    MHN2 sg13_lv_nmos 1 0.13 1
    MHN sg13_lv_nmos 1 0.13 1
    MIN sg13_lv_nmos 0.5 0.13 1
}]
set misc_n2 {
    M2DN 1 1 {vc vss} 5
    MLT 2 1 {a sl a} 4
    MNRC 1 0.13 {e r6} 5
    MNR_M2N 8 1 {r6 r5 r4 r3 r2 r1 r0 vss vln} 5
    M2NC 1 0.13 {vln vl} 5
    MNQ_MNM 2 2 {d2 vss e2} 2
    MHN2 1 0.13 {e2 t2} 1
    MHN 1 0.13 {e t} 1
    MIN 1 0.13 {vss holdb} 0.5
}
foreach {name nf l nets w} $misc_n2 {
    if {$w > 1} { taps $name $nf $l $nets [dict create vss $vss_n2] }
    set ends [strip_ends $name $nf $l]
    set pad($name) [expr {$yb_n2 + $w + 0.22}]
    gate_strip [lindex $ends 0] [lindex $ends 1] $pad($name) 1
}
hwire metal2 $vss_n2 [lindex [span M2DN 1 1 1 1] 0] [lindex [span MNQ_MNM 2 2 1 1] 1]

# MIN stands past the end of MS, so its source drops straight onto the vss rail
vwire metal1 [stripe $centre(MIN) 1 0.13 0] 2.5 [expr {$yb_n2 + 0.2}]

# P2: M2C in two halves with its reference M2RC between them, so the reference sees the same
# gradient; M3L over M3, then M2B, M4C over M4 and its source M4S; gate strips below

set end_p2 [row 1.5 $yb_p2 0.4 -1 {
    M2C_1 sg13_lv_pmos 5 0.13 20
    M2RC sg13_lv_pmos 5 0.13 2
    M2C_2 sg13_lv_pmos 5 0.13 20
    M3L sg13_lv_pmos 5 0.3 16
    M2B sg13_lv_pmos 5 0.3 8
    M4C sg13_lv_pmos 4 0.13 24
    M4S sg13_lv_pmos 5 0.2 20
}]
set x_p2 [expr {$yb_p2 + 0.5}]
set o_p2 [expr {$yb_p2 + 1.0}]
set y4s_p2 [expr {$yb_p2 + 2.0}]
set cr_p2 [expr {$yb_p2 + 2.0}]
set y_p2 [expr {$yb_p2 + 3.0}]
set s2_p2 [expr {$yb_p2 + 3.0}]
set vl_p2 [expr {$yb_p2 + 3.0}]
set xc_p2 [expr {$yb_p2 + 4.5}]
set vdd_p2 [expr {$yb_p2 + 4.5}]
taps M2C_1 20 0.13 {xc x} [dict create xc $xc_p2 x $x_p2]
taps M2C_2 20 0.13 {xc x} [dict create xc $xc_p2 x $x_p2]
taps M2RC 2 0.13 {cr vl} [dict create cr $cr_p2 vl $vl_p2]
taps M3L 16 0.3 {vdd o} [dict create vdd $vdd_p2 o $o_p2]
taps M2B 8 0.3 {s2 x} [dict create s2 $s2_p2 x $x_p2]
taps M4C 24 0.13 {y4s y} [dict create y4s $y4s_p2 y $y_p2]
taps M4S 20 0.2 {vdd y4s} [dict create vdd $vdd_p2 y4s $y4s_p2]

hwire metal2 $x_p2 {*}[list [lindex [span M2C_1 20 0.13 1 1] 0] [lindex [span M2B 8 0.3 7 7] 1]]
hwire metal2 $o_p2 {*}[span M3L 16 0.3 1 15]
hwire metal2 $xc_p2 {*}[list [lindex [span M2C_1 20 0.13 0 0] 0] [lindex [span M2C_2 20 0.13 20 20] 1]]
hwire metal2 $cr_p2 {*}[span M2RC 2 0.13 0 2]
hwire metal2 $vl_p2 {*}[list [expr {[stripe $centre(M2RC) 2 0.13 1] - 0.4}] [expr {[stripe $centre(M2RC) 2 0.13 1] + 0.4}]]
hwire metal2 $vdd_p2 {*}[span M3L 16 0.3 0 16]
hwire metal2 $vdd_p2 {*}[span M4S 20 0.2 0 20]
hwire metal2 $s2_p2 {*}[span M2B 8 0.3 0 8]
hwire metal2 $y4s_p2 {*}[list [lindex [span M4C 24 0.13 0 0] 0] [lindex [span M4S 20 0.2 19 19] 1]]
hwire metal2 $y_p2 {*}[span M4C 24 0.13 1 23]

set pad_p2 [expr {$yb_p2 - 0.22}]
gate_strip [lindex [strip_ends M2C_1 20 0.13] 0] [lindex [strip_ends M2C_2 20 0.13] 1] $pad_p2 -1
foreach {name nf l} {M3L 16 0.3 M2B 8 0.3 M4C 24 0.13} {
    set ends [strip_ends $name $nf $l]
    gate_strip [lindex $ends 0] [lindex $ends 1] $pad_p2 -1
}
# M4S's strip runs on past the device as a plain wire, out to the vl climbs of M2NC and MBT
gate_strip [lindex [strip_ends M4S 20 0.2] 0] 77.5 $pad_p2 -1

# P1: M2A with M2R as its two middle fingers (drain stripe 51), so the reference matches the
# load at its centre; then the servo pmos, MQ and MR one pair about their shared source; every
# source goes straight up to the vdd tap above the row

row 1.5 $yb_p1 0.35 -1 {
    M2A_M2R sg13_lv_pmos 5 0.2 102
    M2D sg13_lv_pmos 3 0.7 1
    MDP sg13_lv_pmos 5 0.2 2
}
# the level shift and the servo pmos
set end_p1 [row 65.22 $yb_p1 0.35 -1 {
    MLS sg13_lv_pmos 3.5 0.2 2
    MLC sg13_lv_pmos 3.5 0.13 2
    MPS_MPM sg13_lv_pmos 2 1 5
    MBT sg13_lv_pmos 3 1 1
    MQ_MR sg13_lv_pmos 4 1 2
    MHP2 sg13_lv_pmos 1 0.13 1
    MHP sg13_lv_pmos 1 0.13 1
    MIP sg13_lv_pmos 1 0.13 1
}]
set vdd_rail [expr {$yb_p1 + 5.8}]
set xc_p1 [expr {$yb_p1 + 0.5}]
set cr_p1 [expr {$yb_p1 + 1.5}]
set m2a_nets {}
for {set i 0} {$i <= 102} {incr i} {
    if {$i % 2 == 0} { lappend m2a_nets vdd } elseif {$i == 51} { lappend m2a_nets cr } else { lappend m2a_nets xc }
}
taps M2A_M2R 102 0.2 $m2a_nets [dict create xc $xc_p1 cr $cr_p1]
hwire metal2 $xc_p1 {*}[span M2A_M2R 102 0.2 1 101]
hwire metal2 $cr_p1 [expr {[stripe $centre(M2RC) 2 0.13 0] - 0.2}] [lindex [span M2A_M2R 102 0.2 51 51] 1]
set misc_p1 {
    M2A_M2R 102 0.2 {} 5
    M2D 1 0.7 {vdd vc} 3
    MDP 2 0.2 {vdd xr} 5
    MLS 2 0.2 {vdd ac} 3.5
    MLC 2 0.13 {ac a} 3.5
    MPS_MPM 5 1 {vdd sense vdd sense vdd e} 2
    MBT 1 1 {vdd bt} 3
    MQ_MR 2 1 {d2 bt e2} 4
    MHP2 1 0.13 {e2 t2} 1
    MHP 1 0.13 {e t} 1
    MIP 1 0.13 {vdd holdb} 1
}
foreach {name nf l nets w} $misc_p1 {
    if {$name eq "M2A_M2R"} { set nets $m2a_nets }
    drop $name $nf $l $nets vdd [expr {$yb_p1 + $w - 0.1}] [expr {$vdd_rail + 0.2}]
}
set pad_p1 [expr {$yb_p1 - 0.22}]
set ends [strip_ends M2A_M2R 102 0.2]
gate_strip [lindex $ends 0] [lindex $ends 1] $pad_p1 -1

# vdd tap above P1, under the capacitors
ntap 1.3 $vdd_rail 85.95 [expr {$vdd_rail + 0.8}]

foreach {name nf l nets w} $misc_p1 {
    if {$name eq "M2A_M2R"} continue
    set ends [strip_ends $name $nf $l]
    if {$name eq "MQ_MR"} {
        # MQ and MR keep a gate each
        foreach j {0 1} {
            set x [finger $centre($name) 2 1 $j]
            gate_strip [expr {$x - 0.43}] [expr {$x + 0.43}] $pad_p1 -1
        }
    } else {
        gate_strip [lindex $ends 0] [lindex $ends 1] $pad_p1 -1
    }
}

# resistor band between N2 and P2, in the substrate: RS, RLS and RSL in the lower line, RPG in
# the upper one
set band1 15.3
set band2 16.3
resistor RS 12.23 $band1 0.5 20
resistor RLS 42.73 $band1 0.5 38
resistor RSL 70.73 $band1 0.5 15
resistor RPG 12.23 $band2 0.5 20

# RS2, R4 and RF4 stand in N2 under M2B and M4C; R4's heads sit 2.08 um off its centre
set r_y 11.8
set x_rs2 39.6
set x_r4 42.5
set x_rf4 45.0
set r4_head 2.08
resistor RS2 $x_rs2 $r_y 2 2 0
resistor R4 $x_r4 $r_y 1 3.6 0
resistor RF4 $x_rf4 $r_y 0.5 2 0

# M4 beside RF4, under M4C; MDN is the sixth finger of its diffusion, since the two are a 1:5
# mirror; vss, xr and y each on a metal2 track of its own
set xr_n2 [expr {$r_y - 1.28}]
set y_n2 [expr {$yb_n2 + 2.9}]
row 49.5 $yb_n2 0.4 1 {
    M4_MDN sg13_lv_nmos 5 0.13 6
}
taps M4_MDN 6 0.13 {y vss y vss y vss xr} [dict create y $y_n2 vss $vss_n2 xr $xr_n2]
set ends [strip_ends M4_MDN 6 0.13]
set x_mdn [stripe $centre(M4_MDN) 6 0.13 6]
gate_strip [lindex $ends 0] [expr {[finger $centre(M4_MDN) 6 0.13 4] + 0.15}] [expr {$yb_n2 + 5.22}] 1
gate_strip [expr {[finger $centre(M4_MDN) 6 0.13 5] - 0.15}] [expr {$x_mdn + 0.13}] [expr {$yb_n2 + 5.22}] 1
vwire metal1 $x_mdn [expr {$yb_n2 + 4.8}] [expr {$yb_n2 + 5.3}]

# wells
set well_top 30.6
rect nwell 1.0 17.1 86.25 $well_top

# capacitors: the pmos ones in tiers over the well, each tier's stripes on a vdd tap, the
# nmos ones in the substrate on the right, their stripes on a ptap strip and the ring, and CXR
# in the substrate above the well, its stripes up to the ring

set t1 30.8
device CT2 sg13_lv_pmos 16.84 [expr {$t1 + 7.5}] {w 15 l 30 nf 1} 1 0
device CBP sg13_lv_pmos 43.11 [expr {$t1 + 6.5}] {w 13 l 10 nf 2} 1 0
set t2 46.9
device CL sg13_lv_pmos 27.6 [expr {$t2 + 8.0}] {w 16 l 10 nf 5} 0 1
set mid_tap 63.5
set t3 64.9
device CC sg13_lv_pmos 27.6 [expr {$t3 + 8.0}] {w 16 l 10 nf 5} 1 0
set t4 82.0
device CXR sg13_lv_nmos 12.03 [expr {$t4 + 2.5}] {w 5 l 10 nf 2} 0 1
ntap 1.3 $mid_tap 53.7 [expr {$mid_tap + 0.8}]
# the well ends halfway between CC's diffusion and CXR's
rect nwell 1.0 $well_top 54.0 [expr {$t4 - 0.55}]

foreach x {1.65 32.03} { vwire metal1 $x [expr {$vdd_rail + 0.6}] [expr {$t1 + 0.1}] }
foreach x {32.73 43.11 53.49} { vwire metal1 $x [expr {$vdd_rail + 0.6}] [expr {$t1 + 0.1}] }
for {set i 0} {$i <= 5} {incr i} {
    set x [expr {1.65 + 10.38 * $i}]
    vwire metal1 $x [expr {$t2 + 15.9}] [expr {$mid_tap + 0.2}]
    vwire metal1 $x [expr {$mid_tap + 0.6}] [expr {$t3 + 0.1}]
}
foreach x {1.65 12.03 22.41} { vwire metal1 $x [expr {$t4 + 4.9}] 89.1 }

set pad_ct2 [expr {$t1 + 15.22}]
set pad_cbp [expr {$t1 + 13.22}]
set pad_cl [expr {$t2 - 0.22}]
set pad_cc [expr {$t3 + 16.22}]
set pad_cxr [expr {$t4 - 0.22}]
gate_strip 1.91 31.77 $pad_ct2 1
gate_strip 32.99 53.23 $pad_cbp 1
gate_strip 1.91 53.29 $pad_cl -1
gate_strip 1.91 53.29 $pad_cc 1
gate_strip 1.91 22.15 $pad_cxr -1

set x_cap 55.5
set r1 31.2
set r2 42.3
set r3 57.9
device CBN sg13_lv_nmos 66.03 [expr {$r1 + 5.0}] {w 10 l 10 nf 2} 1 0
device CT sg13_lv_nmos 70.84 [expr {$r2 + 7.5}] {w 15 l 30 nf 1} 0 1
# CS is two 15 um halves, since the generator takes no wider finger than 29 um; they share
# one gate strip between them
device CS_1 sg13_lv_nmos 70.84 [expr {$r3 + 7.5}] {w 15 l 30 nf 1} 1 0
device CS_2 sg13_lv_nmos 70.84 [expr {$r3 + 15.44 + 7.5}] {w 15 l 30 nf 1} 0 1
set pad_cbn [expr {$r1 + 10.22}]
set pad_ct [expr {$r2 - 0.22}]
set pad_cs [expr {$r3 + 15.22}]
gate_strip 55.91 76.15 $pad_cbn 1
gate_strip 55.91 85.77 $pad_ct -1
gate_strip 56.2 85.5 $pad_cs 1

# ptap strip between the well and the nmos capacitors; CT and CS share their stripes
ptap 54.5 31.0 55.1 89.5
foreach x {55.65 86.03} { vwire metal1 $x [expr {$r2 + 14.9}] [expr {$r3 + 0.1}] }
foreach y [list [expr {$r1 + 5.0}] [expr {$r2 + 7.5}] [expr {$r3 + 7.5}] [expr {$r3 + 22.94}]] {
    hwire metal1 $y 54.9 55.8 0.4
}
set cbn_vss [expr {$r1 + 2.0}]
foreach x {55.65 66.03 76.41} { cut via1 $x $cbn_vss }
cut via1 54.8 $cbn_vss
hwire metal2 $cbn_vss 54.6 76.61
foreach y [list [expr {$r2 + 7.5}] [expr {$r3 + 7.5}] [expr {$r3 + 22.94}]] {
    hwire metal1 $y 85.9 86.8 0.4
}

# substrate ring tied to vss around the whole stage, because the avalanche moves the local
# ground; its bottom side is the 2.5 um vss rail that the sink and the clamp stand on
set xw 87.3
set yh 89.6
ptap 0.1 0.1 [expr {$xw - 0.1}] 2.6
ptap 0.1 0.1 0.7 [expr {$yh - 0.1}]
ptap [expr {$xw - 0.7}] 0.1 [expr {$xw - 0.1}] [expr {$yh - 0.1}]
ptap 0.1 [expr {$yh - 0.7}] [expr {$xw - 0.1}] [expr {$yh - 0.1}]

# routing: metal2 runs along the rows, metal3 climbs between them, metal4 crosses the stage

# in: 2 um metal3 straps from the bus over N1 to the bus over N2, and a 6 um wide pin
foreach x {3.0 7.5 13.0 17.5} {
    rect metal3 [expr {$x - 1.0}] [expr {$yb_n1 + 1.1}] [expr {$x + 1.0}] [expr {$yb_n2 + 2.15}]
    foreach dx {-0.6 0.0 0.6} {
        foreach dy {1.5 2.0 2.5 3.0 3.5} { cut via2 [expr {$x + $dx}] [expr {$yb_n1 + $dy}] }
        foreach dy {0.45 0.95 1.45 1.95} { cut via2 [expr {$x + $dx}] [expr {$yb_n2 + $dy}] }
    }
}
rect metal3 0.0 [expr {$yb_n1 + 1.1}] 3.5 [expr {$yb_n2 + 1.45}]

# x: M1's drains up to M2C's and M2B's, one climb on to the plate of CC4
foreach x {5.0 10.0 15.0 20.0 37.0} {
    riser $x $x_n2 $x_p2
    cut via2 $x $x_n2
    cut via2 $x $x_p2
}

# xc and cr from P2 up to P1; vl from M2RC's drain onto M2A's gate strip
foreach x {3.0 7.5 17.0 21.0} {
    riser $x $xc_p2 $xc_p1
    cut via2 $x $xc_p2
    cut via2 $x $xc_p1
}
set x_cr [stripe $centre(M2RC) 2 0.13 0]
riser $x_cr $cr_p2 $cr_p1
cut via2 $x_cr $cr_p2
cut via2 $x_cr $cr_p1
set x_vl [stripe $centre(M2RC) 2 0.13 1]
riser $x_vl $vl_p2 $pad_p1
cut via2 $x_vl $vl_p2
onstrip $x_vl [expr {$pad_p1 - 0.05}]

# centres of the strips that routes land on
set on_n2 [expr {$yb_n2 + 5.27}]
set on_p2 [expr {$pad_p2 - 0.05}]
set on_p1 [expr {$pad_p1 - 0.05}]

# vl: M4S's strip, M2NC's drain, MDP, MLS and MBT up from M4S's strip, CL's strip from M2A's
set x 59.5
riser $x $on_p2 $on_p1
onstrip $x $on_p2
onstrip $x $on_p1
set x 76.2
link [stripe $centre(M2NC) 1 0.13 1] $x [expr {$yb_n2 + 3.0}]
riser $x [expr {$yb_n2 + 3.0}] $on_p2
onstrip $x $on_p2
# MDP's climb stands 0.13 um right of its centre, clear of the climb of e
foreach {name dx} {MDP 0.13 MLS 0 MBT 0} {
    set x [expr {$centre($name) + $dx}]
    riser $x $on_p2 $on_p1
    onstrip $x $on_p2
    onstrip $x $on_p1
}
set x 5.5
riser $x $on_p1 [expr {$pad_cl - 0.05}]
onstrip $x $on_p1
onstrip $x [expr {$pad_cl - 0.05}]

# vc: M2C's and M4C's strips, M2D's diode, M2DN's drain, MLC's gate and CC's strip, on a
# metal4 run over P1
set vc_run [expr {$yb_p1 + 3.4}]
set x_vc 11.0
riser $x_vc $on_p2 [expr {$pad_cc + 0.05}]
onstrip $x_vc $on_p2
onstrip $x_vc [expr {$pad_cc + 0.05}]
cut via3 $x_vc $vc_run
set x_m2d [stripe $centre(M2D) 1 0.7 1]
set x_m2dn [stripe $centre(M2DN) 1 1 0]
set x_mlc [expr {$centre(MLC) - 0.3}]
avenue $vc_run $x_vc $x_mlc
riser $x_m2dn [expr {$yb_n2 + 3.0}] $vc_run
onstrip $x_m2dn [expr {$yb_n2 + 3.0}]
cut via3 $x_m2dn $vc_run
riser $x_m2d [expr {$yb_p1 + 2.0}] $vc_run
onstrip $x_m2d [expr {$yb_p1 + 2.0}]
cut via3 $x_m2d $vc_run
riser $x_mlc $on_p1 $vc_run
onstrip $x_mlc $on_p1
cut via3 $x_mlc $vc_run
set x 49.0
riser $x $on_p2 $vc_run
onstrip $x $on_p2
cut via3 $x $vc_run
gate_strip [expr {$centre(M2D) - 0.5}] [expr {$x_m2d + 0.13}] $pad_p1 -1
vwire metal1 $x_m2d $pad_p1 [expr {$yb_p1 + 0.2}]


# metal4 avenues, their heights
set t_av 13.8
set vbn_av 14.5
set t2_av 15.2
set bias_av 16.0
set vbg_av 16.9
set e_av 25.0
set sense_av 23.9
set a_av 28.4
set fb_av 28.8
set o_av 27.6
set vbs_av 8.0

# diodes: MPS and MNQ tie their drains to their gate strips
foreach i {1 3} { vwire metal1 [stripe $centre(MPS_MPM) 5 1 $i] $pad_p1 [expr {$yb_p1 + 0.2}] }
set x [stripe $centre(MNQ_MNM) 2 2 0]
vwire metal1 $x [expr {$yb_n2 + 1.8}] $pad(MNQ_MNM)
gate_strip [expr {$x - 0.13}] [lindex [strip_ends MNQ_MNM 2 2] 1] $pad(MNQ_MNM) 1

# local joins: r6 and vln in N2, ac and bt and e2 in P1, e2 in N2
hwire metal1 [expr {$yb_n2 + 1.9}] [stripe $centre(MNRC) 1 0.13 1] [stripe $centre(MNR_M2N) 8 1 0]
hwire metal1 [expr {$yb_n2 + 1.9}] [stripe $centre(MNR_M2N) 8 1 8] [stripe $centre(M2NC) 1 0.13 0]
set ac_run [expr {$yb_p1 + 0.7}]
foreach x [list [stripe $centre(MLS) 2 0.2 1] [stripe $centre(MLC) 2 0.13 0] [stripe $centre(MLC) 2 0.13 2]] {
    cut via1 $x $ac_run
}
run2 $ac_run [stripe $centre(MLS) 2 0.2 1] [stripe $centre(MLC) 2 0.13 2]
set bt_run [expr {$yb_p1 + 0.8}]
cut via1 [stripe $centre(MBT) 1 1 1] $bt_run
cut via1 [stripe $centre(MQ_MR) 2 1 1] $bt_run
run2 $bt_run [stripe $centre(MBT) 1 1 1] [stripe $centre(MQ_MR) 2 1 1]
set e2_p1 [expr {$yb_p1 + 0.5}]
hwire metal1 $e2_p1 [stripe $centre(MQ_MR) 2 1 2] [stripe $centre(MHP2) 1 0.13 0]
set e2_n2 [expr {$yb_n2 + 0.25}]
hwire metal1 $e2_n2 [stripe $centre(MNQ_MNM) 2 2 2] [stripe $centre(MHN2) 1 0.13 0]

# vss: the N2 tracks join across R4 and M4 and drop to the rail; R4 and RSL onto them
run2 $vss_n2 [lindex [span MXD 4 0.13 4 4] 1] [stripe $centre(M2DN) 1 1 1]
foreach x {29.0 41.5 57.5 66.0 77.0} {
    riser $x 1.35 $vss_n2
    stack $x 1.35
    cut via2 $x $vss_n2
}
set x $x_r4
head $x [expr {$r_y - $r4_head}] y
cut via1 $x [expr {$r_y - $r4_head}]
climb2 $x $vss_n2 [expr {$r_y - $r4_head}]
set x [expr {70.73 + 7.78}]
head $x $band1
cut via1 $x $band1
climb2 $x $vss_n2 $band1

# vdd: P2's vdd track up to the tap over P1; the capacitor taps joined on metal2 at the left
foreach x {30.0 33.0 57.0 64.5} {
    riser $x $vdd_p2 [expr {$vdd_rail + 0.4}]
    cut via2 $x $vdd_p2
    stack $x [expr {$vdd_rail + 0.4}]
}
climb2 1.65 [expr {$vdd_rail + 0.4}] [expr {$mid_tap + 0.4}]
foreach y [list [expr {$vdd_rail + 0.4}] [expr {$mid_tap + 0.4}]] { cut via1 1.65 $y }

# MR1's gate at vdd, from the track over M3L
set x $centre(MR1)
riser $x [expr {$pad_mr1 + 0.05}] $vdd_p2
onstrip $x [expr {$pad_mr1 + 0.05}]
cut via2 $x $vdd_p2

# RS2 from vdd (through M2A's source stripe 64) to M2B's sources
set x [stripe $centre(M2A_M2R) 102 0.2 64]
riser $x [expr {$r_y - 1.28}] [expr {$yb_p1 + 2.9}]
head $x [expr {$r_y - 1.28}] y
onstrip $x [expr {$r_y - 1.28}]
onstrip $x [expr {$yb_p1 + 2.9}]
set x [expr {$x_rs2 + 0.5}]
riser $x [expr {$r_y + 1.28}] $s2_p2
head $x [expr {$r_y + 1.28}] y
onstrip $x [expr {$r_y + 1.28}]
cut via2 $x $s2_p2

# y: M4's and M4C's drains, R4, and the plate of C4
set x 43.9
head $x_r4 [expr {$r_y + $r4_head}] y
link $x_r4 $x [expr {$r_y + $r4_head}]
run2 $y_n2 $x [stripe $centre(M4_MDN) 6 0.13 4]
cut via2 $x $y_n2
riser $x $y_n2 $y_p2
cut via2 $x $y_p2
set x_y 47.0
riser $x_y $y_p2 53.0
cut via2 $x_y $y_p2

# g4: RF4 on metal1 to M4's gate strip, and up to the bottom plate of CC4
head $x_rf4 [expr {$r_y + 1.28}] y
vwire metal1 $x_rf4 [expr {$r_y + 1.28}] $on_n2
hwire metal1 $on_n2 [expr {$x_rf4 - 0.13}] [lindex [strip_ends M4_MDN 6 0.13] 0] 0.3
set x 51.0
riser $x $on_n2 33.0
onstrip $x $on_n2

# xr: RF4 to MDN on metal2 in N2, up to MDP in the gap after M2DN, and on to CXR's strip
head $x_rf4 $xr_n2 y
cut via1 $x_rf4 $xr_n2
set x_xr 58.2
run2 $xr_n2 $x_rf4 $x_xr
cut via2 $x_xr $xr_n2
riser $x_xr $xr_n2 [expr {$yb_p1 + 2.6}]
cut via1 [stripe $centre(MDP) 2 0.2 1] [expr {$yb_p1 + 2.6}]
cut via2 $x_xr [expr {$yb_p1 + 2.6}]
run2 [expr {$yb_p1 + 2.6}] $x_xr [stripe $centre(MDP) 2 0.2 1]
set x [expr {$x_rf4 + 0.5}]
riser $x $xr_n2 [expr {$pad_cxr - 0.05}]
cut via2 $x $xr_n2
cut via3 $x [expr {$pad_cxr - 0.05}]
avenue [expr {$pad_cxr - 0.05}] 15.0 $x
rect metal3 14.87 [expr {$pad_cxr - 0.35}] 15.13 [expr {$pad_cxr + 0.25}]
onstrip 15.0 [expr {$pad_cxr - 0.05}]
cut via3 15.0 [expr {$pad_cxr - 0.05}]


# a: MLT's drains, RLS's far end, up to MLC's drain, then the plate of CLS and the pin
set x_a [stripe $centre(MLT) 2 1 2]
set a_n2 [expr {$yb_n2 + 3.4}]
foreach i {0 2} { cut via1 [stripe $centre(MLT) 2 1 $i] $a_n2 }
run2 $a_n2 [stripe $centre(MLT) 2 1 0] $x_a
cut via2 $x_a $a_n2
set a_p1 [expr {$yb_p1 + 3.2}]
riser $x_a $a_n2 $a_p1
set x_rls [expr {42.73 + 19.28}]
head $x_rls [expr {$band1 - 0.1}]
link $x_rls $x_a [expr {$band1 - 0.1}]
cut via1 [stripe $centre(MLC) 2 0.13 1] $a_p1
set x_cls 68.7
run2 $a_p1 $x_a $x_cls
cut via2 $x_a $a_p1
cut via2 $x_cls $a_p1
riser $x_cls $a_p1 56.3
cut via3 $x_cls $a_av
avenue $a_av $x_cls $xw

# sl: MLT's source up to the near end of RSL
set x [stripe $centre(MLT) 2 1 1]
set sl_run [expr {$band1 + 0.4}]
riser $x [expr {$yb_n2 + 2.5}] $sl_run
onstrip $x [expr {$yb_n2 + 2.5}]
set x_rsl [expr {70.73 - 7.78}]
head $x_rsl $band1
vwire metal1 $x_rsl $band1 [expr {$sl_run + 0.13}] 0.29
cut via1 $x_rsl $sl_run
cut via2 $x $sl_run
run2 $sl_run $x $x_rsl

# vc: M2DN's drain up to the run over P1
riser $x_m2dn [expr {$yb_n2 + 3.0}] $vc_run
onstrip $x_m2dn [expr {$yb_n2 + 3.0}]
cut via3 $x_m2dn $vc_run

# e: MNRC's drain drops to a metal2 run under N2 and climbs to the run over P1, where MPM and
# MHP join; MHN joins MHP on its own climb
set x [stripe $centre(MNRC) 1 0.13 0]
set e_low [expr {$yb_n2 - 0.05}]
vwire metal1 $x [expr {$e_low - 0.2}] [expr {$yb_n2 + 0.2}]
cut via1 $x $e_low
set x_e 63.3
run2 $e_low $x $x_e
cut via2 $x_e $e_low
riser $x_e $e_low $e_av
cut via3 $x_e $e_av
set x [stripe $centre(MPS_MPM) 5 1 5]
riser $x [expr {$e_av - 0.2}] $e_av
onstrip $x [expr {$e_av - 0.2}]
cut via3 $x $e_av
set x_eh [stripe $centre(MHN) 1 0.13 0]
riser $x_eh [expr {$yb_n2 + 0.25}] $e_av
stack $x_eh [expr {$yb_n2 + 0.25}]
set x [stripe $centre(MHP) 1 0.13 0]
vwire metal1 $x [expr {$yb_p1 + 0.9}] [expr {$e_av + 0.2}]
link $x $x_eh $e_av
cut via3 $x_eh $e_av
avenue $e_av $x_e $x_eh

# t: MLT's gate, MHN and MHP, and on up to CT's strip
set x_th [stripe $centre(MHN) 1 0.13 1]
riser $x_th [expr {$yb_n2 + 0.75}] [expr {$pad_ct - 0.05}]
cut via1 $x_th [expr {$yb_n2 + 0.75}]
rect metal2 [expr {$x_th - 0.13}] [expr {$yb_n2 + 0.47}] [expr {$x_th + 0.13}] [expr {$yb_n2 + 1.03}]
cut via2 $x_th [expr {$yb_n2 + 0.75}]
onstrip $x_th [expr {$pad_ct - 0.05}]
link [stripe $centre(MHP) 1 0.13 1] $x_th [expr {$yb_p1 + 0.7}]
cut via3 $x_th $t_av
set x [expr {$centre(MLT) - 0.9}]
riser $x [expr {$pad(MLT) + 0.05}] $t_av
onstrip $x [expr {$pad(MLT) + 0.05}]
cut via3 $x $t_av
avenue $t_av $x $x_th

# e2: one climb between the joins in N2 and P1
set x_e2 [expr {[stripe $centre(MNQ_MNM) 2 2 2] + 0.16}]
riser $x_e2 $e2_n2 $e2_p1
cut via1 $x_e2 $e2_n2
rect metal2 [expr {$x_e2 - 0.3}] [expr {$e2_n2 - 0.13}] [expr {$x_e2 + 0.3}] [expr {$e2_n2 + 0.13}]
cut via2 $x_e2 $e2_n2
cut via1 $x_e2 $e2_p1
rect metal2 [expr {$x_e2 - 0.3}] [expr {$e2_p1 - 0.13}] [expr {$x_e2 + 0.3}] [expr {$e2_p1 + 0.13}]
cut via2 $x_e2 $e2_p1

# t2: MHN2 and MHP2 on one climb, the run to M2B's gate and CT2's strip
set x_t2 [expr {[stripe $centre(MHN2) 1 0.13 1] - 0.08}]
riser $x_t2 [expr {$yb_n2 + 0.65}] [expr {$yb_p1 + 0.7}]
link [stripe $centre(MHN2) 1 0.13 1] $x_t2 [expr {$yb_n2 + 0.65}]
link [stripe $centre(MHP2) 1 0.13 1] $x_t2 [expr {$yb_p1 + 0.7}]
cut via3 $x_t2 $t2_av
set x 41.3
riser $x $t2_av $on_p2
onstrip $x $on_p2
cut via3 $x $t2_av
set x_ct2 31.0
riser $x_ct2 $t2_av [expr {$pad_ct2 + 0.05}]
onstrip $x_ct2 [expr {$pad_ct2 + 0.05}]
cut via3 $x_ct2 $t2_av
avenue $t2_av $x_ct2 $x_t2

# d2: MNQ's diode up to MR's drain
set x_d2 77.75
riser $x_d2 [expr {$pad(MNQ_MNM) + 0.05}] [expr {$yb_p1 + 2.4}]
onstrip $x_d2 [expr {$pad(MNQ_MNM) + 0.05}]
link [stripe $centre(MQ_MR) 2 1 0] $x_d2 [expr {$yb_p1 + 2.4}]

# holdb: MIN's drain and the gates of MHN and MHN2, up to MIP's drain
set hb_y [expr {$yb_n2 + 1.27}]
set x_hb [stripe $centre(MIN) 1 0.13 1]
hwire metal1 $hb_y [expr {$centre(MHN2) - 0.15}] [expr {$x_hb + 0.13}] 0.3
vwire metal1 $x_hb [expr {$yb_n2 - 0.2}] [expr {$yb_n2 + 0.2}]
cut via1 $x_hb [expr {$yb_n2 + 0.05}]
cut via1 $x_hb $hb_y
vwire metal2 $x_hb [expr {$yb_n2 - 0.15}] [expr {$hb_y + 0.3}]
cut via2 $x_hb [expr {$hb_y + 0.1}]
riser $x_hb [expr {$hb_y + 0.1}] [expr {$yb_p1 + 0.5}]
link [stripe $centre(MIP) 1 0.13 1] $x_hb [expr {$yb_p1 + 0.5}]

# hold: MIN's gate and the gates of MHP, MHP2 and MIP, from the pin on the bias run
set x_hold 85.9
set y [expr {$yb_n2 + 0.77}]
hwire metal1 $y [expr {$centre(MIN) - 0.1}] [expr {$x_hold + 0.15}] 0.3
onstrip $x_hold $y
gate_strip [expr {$centre(MHP2) - 0.15}] [expr {$x_hold + 0.15}] $pad_p1 -1
onstrip $x_hold $on_p1
riser $x_hold $y $on_p1
cut via3 $x_hold $bias_av

# in: up from the bus over N1 to MR's gate
set x [finger $centre(MQ_MR) 2 1 0]
riser $x [expr {$yb_n1 + 2.5}] $on_p1
cut via2 $x [expr {$yb_n1 + 2.5}]
onstrip $x $on_p1

# o: M3's drains to M3L's, RLS's near end, the pin at the left, MQ's gate and CLS's
# bottom plate on a metal4 run over the vdd tap
foreach x {28.0 31.5 34.5} {
    riser $x $o_n2 $o_p2
    cut via2 $x $o_n2
    cut via2 $x $o_p2
}
set x_rlso [expr {42.73 - 19.28}]
head $x_rlso $band1
link $x_rlso 28.0 $band1
riser 31.5 $o_p2 $o_av
cut via3 31.5 $o_av
set x [finger $centre(MQ_MR) 2 1 1]
riser $x $on_p1 $o_av
onstrip $x $on_p1
cut via3 $x $o_av
set x_clso 56.2
riser $x_clso $o_av 58.6
cut via3 $x_clso $o_av
avenue $o_av 0.0 [finger $centre(MQ_MR) 2 1 1]

# fb: MR1's drain, the top plate of C1 and the pin at the left
set x_fb 26.5
set y [expr {$yb_n2 + 3.25}]
link [stripe $centre(MR1) 1 0.13 1] $x_fb $y
riser $x_fb $y $fb_av
cut via3 $x_fb $fb_av
avenue $fb_av 0.0 $x_fb
set c1_land 12.3
cut via3 $x_fb $c1_land
avenue $c1_land 10.6 $x_fb

# pg: M1's gate strip and RPG's near end on one climb of their own, up past CG1 to the pin
set x_pg 24.0
set pg_top 85.0
riser $x_pg $on_n2 $pg_top
onstrip $x_pg $on_n2
set x [expr {12.23 + 10.28}]
head $x $band2
link $x $x_pg $band2

# vbs: RS's near end down to MS's gate strip, then along under N1's top on metal4 to a
# climb beside the capacitors and over to CS's gate
set x [expr {12.23 + 10.28}]
head $x $band1
riser $x $vbs_av $band1
cut via1 $x $band1
rect metal2 [expr {$x - 0.13}] [expr {$band1 - 0.28}] [expr {$x + 0.13}] [expr {$band1 + 0.28}]
cut via2 $x $band1
onstrip $x [expr {$yb_n1 + 5.27}]
cut via3 $x $vbs_av
set x_vbs 53.0
avenue $vbs_av $x $x_vbs
cut via3 $x_vbs $vbs_av
set y [expr {$pad_cs + 0.05}]
riser $x_vbs $vbs_av $y
cut via2 $x_vbs $y
run2 $y $x_vbs 56.4
cut via1 56.4 $y

# bias pins at the bottom edge, up to their metal4 runs across the band
set x_vbn 47.0
set x_vbg 48.5
set x_vbp 50.0
set x_hpin 51.5
foreach {x y} [list $x_vbn $vbn_av $x_vbg $vbg_av $x_vbp $bias_av $x_hpin $bias_av] {
    riser $x 0.0 $y
    cut via3 $x $y
}
avenue $bias_av $x_hpin $x_hold

# vbn: RS's far end, the gates of M2DN and the MNR units, and up to CBN's strip
set x 1.95
head $x $band1
tower metal1 metal4 $x $band1
vwire metal4 $x $vbn_av $band1 0.3
set x_cbn 73.5
foreach x [list $centre(M2DN) $x_cbn] {
    riser $x [expr {$on_n2 - 0.1}] $vbn_av
    onstrip $x $on_n2
    cut via3 $x $vbn_av
}
avenue $vbn_av 1.95 $x_cbn
riser $x_cbn $on_n2 [expr {$pad_cbn + 0.05}]
onstrip $x_cbn [expr {$pad_cbn + 0.05}]

# vbg: RPG's far end and the gates of MNRC and M2NC
set x 1.95
head $x $band2
tower metal1 metal4 $x $band2
vwire metal4 $x $band2 $vbg_av 0.3
foreach x [list $centre(MNRC) $centre(M2NC)] {
    riser $x $on_n2 $vbg_av
    onstrip $x $on_n2
    cut via3 $x $vbg_av
}
avenue $vbg_av 1.95 $centre(M2NC)

# vbp: M3L's gate strip and on up to CBP's strip
set x 35.0
riser $x $bias_av [expr {$pad_cbp + 0.05}]
onstrip $x $on_p2
onstrip $x [expr {$pad_cbp + 0.05}]
cut via3 $x $bias_av
avenue $bias_av $x $x_vbp

# sense: MPS's gate strip to the pin at the right
set x 72.0
riser $x $on_p1 $sense_av
onstrip $x $on_p1
cut via3 $x $sense_av
avenue $sense_av $x $xw

# mim capacitors over the mos capacitors and C1 over the anode end of N1 and N2; each top
# plate (TopMetal1) leaves the plate to a landing beside it, each bottom plate (metal5) is
# reached from below; CG1 is tied at the upper right corner of its plate instead and placed by
# that corner, so that its side can change without moving the ties
mim_from_corner CG1 26.2 80.2 24
mim C4 27.0 54.5 26
mim CLS 55.3 57.6 30
mim CC4 38.5 31.5 14
mim C1 2.0 3.8 6

proc landing {x y} {
    tower metal3 metal5 $x $y
    tower metal5 metal6 $x $y
}

# CG1: the pg pin runs down past the climb's landing onto the top plate; vss from the ring
# beside it. The pin's TopMetal1 runs 2.8 um down from the plate's corner, which covers the top
# metal of a small CG1 to its lower edge and lies inside that of a large one, because a partial
# overlap leaves a jog that breaks the TopMetal1 width
landing $x_pg $pg_top
rect metal6 [expr {$x_pg - 0.82}] 77.4 [expr {$x_pg + 0.82}] $yh
rect metal5 25.1 79.0 26.1 [expr {$yh - 0.2}]
rect metal1 25.2 [expr {$yh - 0.75}] 26.0 [expr {$yh - 0.15}]
tower metal1 metal5 25.6 [expr {$yh - 0.4}]

# C4: y on top from M4's drains, p below and out to the top edge beside pg
landing $x_y 53.0
rect metal6 [expr {$x_y - 0.82}] 52.18 [expr {$x_y + 0.82}] 55.7
rect metal5 27.0 81.0 28.2 $yh

# CLS: a on top, o below
landing $x_cls 56.3
rect metal6 [expr {$x_cls - 0.82}] 55.48 [expr {$x_cls + 0.82}] 58.8
tower metal3 metal5 $x_clso 58.6

# CC4: x on top, from the climb at 37.0; g4 below
riser 37.0 $x_p2 38.0
landing 37.0 38.0
rect metal6 36.18 37.18 40.0 38.82
tower metal3 metal5 51.0 33.0

# C1: fb on top to a landing beside the plate, in below from the in strap under it
tower metal3 metal5 7.5 7.5
rect metal6 2.6 9.0 [expr {10.6 + 0.82}] [expr {$c1_land + 0.82}]
tower metal4 metal5 10.6 $c1_land
tower metal5 metal6 10.6 $c1_land

# supplies for 3 mA: metal2 doubles the vss rail; a metal5 bar over the vdd tap, fed from it at
# every free place, joins a 2 um metal4 bar that rises to vdd at the top edge
rect metal2 0.3 0.4 [expr {$xw - 0.3}] 2.3
for {set x 1.0} {$x < $xw - 0.5} {set x [expr {$x + 2.0}]} {
    foreach y {0.8 1.9} { cut via1 $x $y }
}
set vdd_bar [expr {$vdd_rail + 0.4}]
rect metal5 0.6 [expr {$vdd_bar - 1.2}] [expr {$xw - 0.6}] [expr {$vdd_bar + 1.1}]
foreach x {8.0 16.0 20.0 28.5 40.0 43.0 60.0 64.5 77.0 81.5 85.5} {
    tower metal1 metal5 $x $vdd_bar
}
rect metal4 1.0 [expr {$vdd_bar - 0.6}] 3.0 $yh
foreach x {1.5 2.5} {
    foreach dy {-0.3 0.3 0.9} { cut via4 $x [expr {$vdd_bar + $dy}] }
}

# Magic leaves EXTBlock out of the rppd's GDS: give it 0.18 um beyond each body, the band's
# resistors as one block since they stand closer than the EXTBlock spacing
set ext [list 1.62 [expr {$band1 - 0.43}] 22.84 [expr {$band2 + 0.43}] \
             22.84 [expr {$band1 - 0.43}] 62.62 [expr {$band1 + 0.43}] \
             62.62 [expr {$band1 - 0.43}] 78.84 [expr {$band1 + 0.43}] \
             [expr {$x_rs2 - 1.18}] [expr {$r_y - 1.61}] [expr {$x_rs2 + 1.18}] [expr {$r_y + 1.61}] \
             [expr {$x_r4 - 0.68}] [expr {$r_y - $r4_head - 0.33}] [expr {$x_r4 + 0.68}] [expr {$r_y + $r4_head + 0.33}] \
             [expr {$x_rf4 - 0.43}] [expr {$r_y - 1.61}] [expr {$x_rf4 + 0.43}] [expr {$r_y + 1.61}]]
property MASKHINTS_EXTBLOCK $ext

port_label in metal3 0.5 [expr {$yb_n1 + 3.0}]
port_label o metal4 0.3 $o_av
port_label fb metal4 0.3 $fb_av
port_label p metal5 27.6 [expr {$yh - 0.3}]
port_label pg metal6 $x_pg [expr {$yh - 0.5}]
port_label a metal4 [expr {$xw - 0.3}] $a_av
port_label sense metal4 [expr {$xw - 0.3}] $sense_av
port_label vbn metal3 $x_vbn 0.3
port_label vbg metal3 $x_vbg 0.3
port_label vbp metal3 $x_vbp 0.3
port_label hold metal3 $x_hpin 0.3
port_label vdd metal4 2.0 [expr {$yh - 0.5}]
port_label vss metal1 40.0 1.35

select top cell
writeall force
gds write input_stage
quit -noprompt
