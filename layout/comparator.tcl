file delete -force comparator.mag
load comparator
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via with both metals lengthened to 0.37 um, so that every side along y is an endcap
proc via {layer x y} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $layer]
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

# a device from the kit's generator centred on cx cy; with gate contacts on both sides the
# generated cell is symmetric about the middle of its diffusion
proc device {name type cx cy params} {
    box 0um 0um 0um 0um
    eval magic::gencell sg13g2::$type $name $params guard 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [expr {$cx - $w/2}]um [expr {$cy - $h/2}]um
}

# source and drain stripe i and gate finger j of a device with nf fingers at pitch l + 0.38
proc stripe {cx nf l i} { return [expr {$cx - $nf * ($l + 0.38) / 2 + $i * ($l + 0.38)}] }
proc finger {cx nf l j} { return [expr {$cx - $nf * ($l + 0.38) / 2 + ($j + 0.5) * ($l + 0.38)}] }

# metal1 over a row of gate contacts, 0.22 um beyond the diffusion, widened away from the device
proc gate_strip {x1 x2 y side} {
    if {$side > 0} {
        rect metal1 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.2}]
    } else {
        rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.105}]
    }
}

proc gate_strips {cx cy nf l w} {
    set x1 [expr {[finger $cx $nf $l 0] - 0.215}]
    set x2 [expr {[finger $cx $nf $l [expr {$nf - 1}]] + 0.215}]
    gate_strip $x1 $x2 [expr {$cy + $w / 2.0 + 0.22}] 1
    gate_strip $x1 $x2 [expr {$cy - $w / 2.0 - 0.22}] -1
}

# substrate and well taps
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

set xw 35.6
set yh 31.6

# substrate ring tied to vss, around the whole comparator
ptap 0.1 0.1 [expr {$xw - 0.1}] 0.7
ptap 0.1 [expr {$yh - 0.7}] [expr {$xw - 0.1}] [expr {$yh - 0.1}]
ptap 0.1 0.1 0.7 [expr {$yh - 0.1}]
ptap [expr {$xw - 0.7}] 0.1 [expr {$xw - 0.1}] [expr {$yh - 0.1}]

# tails

# M3, MNC and M8 side by side with one gate line, all 10 um fingers at 2.5 uA/um so that the
# diode MNC sets the density of both tails; even stripes are the sources
set ya 6.8
set x3 9.81
set xnc 19.21
set x8 24.87
device M3 sg13_lv_nmos $x3 $ya {w 10 l 0.3 nf 24}
device MNC sg13_lv_nmos $xnc $ya {w 10 l 0.3 nf 1}
device M8 sg13_lv_nmos $x8 $ya {w 10 l 0.3 nf 13}

# M9, the current-source load of the first buffer stage, in the same row and on the same gate
# line, so that its four fingers sink a fixed share of the M8 tail
set x9 31.65
device M9 sg13_lv_nmos $x9 $ya {w 10 l 0.3 nf 4}
set vbl_top [expr {$ya + 5.22}]
gate_strip 1.775 [expr {[finger $x9 4 0.3 3] + 0.215}] $vbl_top 1
gate_strip 1.775 [expr {[finger $x9 4 0.3 3] + 0.215}] [expr {$ya - 5.22}] -1

# MNC is a diode: its drain joins the gate line
set x [stripe $xnc 1 0.3 1]
rect metal1 [expr {$x - 0.08}] [expr {$ya + 4.85}] [expr {$x + 0.08}] [expr {$vbl_top + 0.1}]

# sources to vss on metal2 at ya - 3, drains to tail1 and tail2 at ya + 3
set ys [expr {$ya - 3}]
set yd [expr {$ya + 3}]
for {set i 0} {$i <= 24} {incr i} {
    if {$i % 2 == 0} { via via1 [stripe $x3 24 0.3 $i] $ys } else { via via1 [stripe $x3 24 0.3 $i] $yd }
}
via via1 [stripe $xnc 1 0.3 0] $ys
for {set i 0} {$i <= 13} {incr i} {
    if {$i % 2 == 0} { via via1 [stripe $x8 13 0.3 $i] $ys } else { via via1 [stripe $x8 13 0.3 $i] $yd }
}
foreach i {0 2 4} { via via1 [stripe $x9 4 0.3 $i] $ys }
hwire metal2 $ys 0.27 [expr {[stripe $x9 4 0.3 4] + 0.13}] 0.3

# M9's drains, up to buf1 on metal3 at the right edge and across on metal4
set y9 [expr {$ya + 2}]
set x_buf1 33.75
foreach i {1 3} { via via1 [stripe $x9 4 0.3 $i] $y9 }
hwire metal2 $y9 [expr {[stripe $x9 4 0.3 1] - 0.13}] [expr {$x_buf1 + 0.13}]
via via2 $x_buf1 $y9
via via1 0.4 $ys
hwire metal2 $yd 1.9 18.0 0.3
hwire metal2 $yd 20.17 29.45 0.3

# input pair

# common centroid in two rows at x = 1.8 + 1.3 k, one orientation, source on the left stripe:
# lower row D B A A B D, upper row D A B B A D, A the inp quarters and B the inn quarters. The
# rows are 5.3 um apart for the 4 um fingers, and the second stage keeps yb2 for its own row
set yb1 15.6
set yb2 19.9
set yp2 20.9
set lower {D M2A M1A M1B M2B D}
set upper {D M1C M2C M2D M1D D}
proc qx {k} { return [expr {1.8 + 1.3 * $k}] }

# metal2 lines over each row: vss for the dummies, tail1, pre_p and pre_n
foreach yc [list $yb1 $yp2] row [list $lower $upper] tag {l u} {
    for {set k 0} {$k < 6} {incr k} {
        set name [lindex $row $k]
        set x [qx $k]
        if {$name eq "D"} { set name DUM$tag$k }
        device $name sg13_lv_nmos $x $yc {w 4 l 0.2 nf 1}
        if {[string match DUM* $name]} {
            # dummy: drain, gate and source shorted on metal1 and tied to vss
            rect metal1 [expr {$x - 0.37}] [expr {$yc - 2.325}] [expr {$x + 0.37}] [expr {$yc + 2.325}]
            via via1 [expr {$x - 0.29}] [expr {$yc - 1.05}]
        } else {
            via via1 [expr {$x - 0.29}] [expr {$yc - 0.35}]
            if {[string match M1* $name]} {
                via via1 [expr {$x + 0.29}] [expr {$yc + 1.05}]
            } else {
                via via1 [expr {$x + 0.29}] [expr {$yc + 0.35}]
            }
            gate_strip [expr {$x - 0.215}] [expr {$x + 0.215}] [expr {$yc + 2.22}] 1
            gate_strip [expr {$x - 0.215}] [expr {$x + 0.215}] [expr {$yc - 2.22}] -1
        }
    }
    hwire metal2 [expr {$yc - 0.35}] 1.3 11.73
    hwire metal2 [expr {$yc + 0.35}] 1.3 12.73
    hwire metal2 [expr {$yc + 1.05}] 1.3 10.93
}
hwire metal2 [expr {$yb1 - 1.05}] 0.27 35.33
hwire metal2 [expr {$yp2 - 1.05}] 0.27 9.0
via via1 0.4 [expr {$yb1 - 1.05}]
via via1 0.4 [expr {$yp2 - 1.05}]

# gates leave on the outer side of each row: inp on the nearer line, inn on the farther one
set inp_low 13.2
set inn_low 12.6
set inp_high 23.3
set inn_high 23.9
foreach k {1 2 3 4} {
    set x [qx $k]
    set pad [expr {$yb1 - 2.22}]
    if {[string match M1* [lindex $lower $k]]} { set line $inp_low } else { set line $inn_low }
    vwire metal1 $x [expr {$line - 0.13}] $pad 0.2
    via via1 $x $line
    set pad [expr {$yp2 + 2.22}]
    if {[string match M1* [lindex $upper $k]]} { set line $inp_high } else { set line $inn_high }
    vwire metal1 $x $pad [expr {$line + 0.13}] 0.2
    via via1 $x $line
}
hwire metal2 $inp_low 0.87 8.6
hwire metal2 $inn_low 2.8 10.33
hwire metal2 $inp_high 0.87 8.6
hwire metal2 $inn_high 2.8 10.33

# inp on the left and inn, pre_n, tail1 and pre_p on the right of the pair, all on metal3
set x_inp 1.0
set x_inn 10.2
set x_pre_n 10.8
set x_tail1 11.6
set x_pre_p 12.6
via via2 $x_inp $inp_low
via via2 $x_inp $inp_high
vwire metal3 $x_inp [expr {$inp_low - 0.13}] [expr {$inp_high + 0.13}]
via via2 $x_inn $inn_low
via via2 $x_inn $inn_high
vwire metal3 $x_inn [expr {$inn_low - 0.13}] [expr {$inn_high + 0.13}]
via via2 $x_tail1 $yd
via via2 $x_tail1 [expr {$yb1 - 0.35}]
via via2 $x_tail1 [expr {$yp2 - 0.35}]
vwire metal3 $x_tail1 [expr {$yd - 0.13}] [expr {$yp2 - 0.22}]

# loads above the pair, outside the well; tops to vdd, bottoms down to the pre lines, their
# contacts clear of the end of the upper inn gate line on metal2
set yr 26.5
foreach name {R1 R2} x [list $x_pre_n $x_pre_p] {
    box [expr {$x - 0.5}]um [expr {$yr - 2.03}]um [expr {$x - 0.5}]um [expr {$yr - 2.03}]um
    magic::gencell sg13g2::rppd $name w 1 l 3.2 bar 0 guard 0
    via via2 $x [expr {$yr - 1.88}]
    vwire metal2 $x [expr {$yr + 1.75}] 30.0
    via via1 $x 29.8
}
property MASKHINTS_EXTBLOCK "[expr {$x_pre_n - 0.68}] [expr {$yr - 2.21}] [expr {$x_pre_n + 0.68}] [expr {$yr + 2.21}] [expr {$x_pre_p - 0.68}] [expr {$yr - 2.21}] [expr {$x_pre_p + 0.68}] [expr {$yr + 2.21}]"

# pre_n and pre_p: both rows of the pair, the loads, and on to the gates of M4 and M5
set pre_n_run 17.45
set pre_p_run 18.0
foreach y [list [expr {$yb1 + 1.05}] [expr {$yp2 + 1.05}] $pre_n_run [expr {$yr - 1.88}]] {
    via via2 $x_pre_n $y
}
vwire metal3 $x_pre_n [expr {$yb1 + 0.92}] [expr {$yr - 1.75}]
foreach y [list [expr {$yb1 + 0.35}] [expr {$yp2 + 0.35}] $pre_p_run [expr {$yr - 1.88}]] {
    via via2 $x_pre_p $y
}
vwire metal3 $x_pre_p [expr {$yb1 + 0.22}] [expr {$yr - 1.75}]

# second stage

# M4 and M5 over M8, sources down to tail2, drains to mirror and stage2 on metal2 at yb2 + 0.7
set x4 22.0
set x5 25.4
device M4 sg13_lv_nmos $x4 $yb2 {w 4 l 0.2 nf 4}
device M5 sg13_lv_nmos $x5 $yb2 {w 4 l 0.2 nf 4}
gate_strips $x4 $yb2 4 0.2 4
gate_strips $x5 $yb2 4 0.2 4
foreach x [list $x4 $x5] {
    foreach i {0 2 4} { via via1 [stripe $x 4 0.2 $i] [expr {$yb2 - 1.05}] }
    foreach i {1 3} { via via1 [stripe $x 4 0.2 $i] [expr {$yb2 + 0.7}] }
}
hwire metal2 [expr {$yb2 - 1.05}] 20.17 26.71
set x_tail2 20.3
via via2 $x_tail2 $yd
via via2 $x_tail2 [expr {$yb2 - 1.05}]
vwire metal3 $x_tail2 [expr {$yd - 0.13}] [expr {$yb2 - 0.92}]
hwire metal2 [expr {$yb2 + 0.7}] 21.29 22.71
hwire metal2 [expr {$yb2 + 0.7}] 24.17 28.73

# pre_n meets the lower gate line of M4 on its left finger, pre_p the lower line of M5
hwire metal2 $pre_n_run $x_pre_n 21.26
set x [finger $x4 4 0.2 0]
via via1 $x $pre_n_run
vwire metal1 $x [expr {$pre_n_run - 0.13}] [expr {$yb2 - 2.22}] 0.2
hwire metal2 $pre_p_run $x_pre_p 26.4
# pre_p drops to M5's lower gate line below the source and drain stripes on metal2
set x [finger $x5 4 0.2 3]
via via1 $x 17.55
vwire metal2 $x 17.42 $pre_p_run

# tail bias: MB mirrors the bias diode into MPB, MPC returns the current into MNC
set xmb 15.5
device MB sg13_lv_nmos $xmb $yb1 {w 2.5 l 1 nf 1}
gate_strip [expr {$xmb - 0.5}] [expr {$xmb + 0.5}] [expr {$yb1 + 1.47}] 1
gate_strip [expr {$xmb - 0.5}] [expr {$xmb + 0.5}] [expr {$yb1 - 1.47}] -1
via via1 [expr {$xmb - 0.69}] [expr {$yb1 - 1.0}]
set x_bp [expr {$xmb + 0.69}]
stack $x_bp [expr {$yb1 + 0.6}]

# pmos, all in one well with its tap along the top

set yc 25.9
rect nwell 14.0 22.9 34.4 30.4
ntap 14.3 29.5 34.1 30.1
rect metal1 10.3 29.58 14.38 30.02

set xpb 15.0
set xpc 16.5
device MPB sg13_lv_pmos $xpb $yc {w 4 l 0.3 nf 1}
device MPC sg13_lv_pmos $xpc $yc {w 4 l 0.3 nf 1}
gate_strip [expr {$xpb - 0.215}] [expr {$xpc + 0.215}] [expr {$yc + 2.22}] 1
gate_strip [expr {$xpb - 0.215}] [expr {$xpc + 0.215}] [expr {$yc - 2.22}] -1
set x [expr {$xpb + 0.34}]
rect metal1 [expr {$x - 0.08}] [expr {$yc - 2.22}] [expr {$x + 0.08}] [expr {$yc - 1.85}]
stack $x_bp [expr {$yc - 2.35}]
vwire metal3 $x_bp [expr {$yb1 + 0.47}] [expr {$yc - 2.14}]

# MPC's drain is vbl, down on metal3 to the gate line of the tails
set x [expr {$xpc + 0.34}]
via via1 $x [expr {$yc - 1.2}]
hwire metal2 [expr {$yc - 1.2}] [expr {$x - 0.13}] 17.43 0.37
via via2 17.3 [expr {$yc - 1.2}]
vwire metal3 17.3 [expr {$vbl_top - 0.03}] [expr {$yc - 1.07}]
stack 17.3 [expr {$vbl_top + 0.1}]

# mirror M6, M7 over M4, M5, one gate line that M6's drain joins
set x6 21.5
set x7 24.3
device M6 sg13_lv_pmos $x6 $yc {w 5 l 0.13 nf 2}
device M7 sg13_lv_pmos $x7 $yc {w 5 l 0.13 nf 2}
gate_strip [expr {$x6 - 0.47}] [expr {$x7 + 0.47}] [expr {$yc + 2.72}] 1
gate_strip [expr {$x6 - 0.47}] [expr {$x7 + 0.47}] [expr {$yc - 2.72}] -1
rect metal1 [expr {$x6 - 0.08}] [expr {$yc - 2.72}] [expr {$x6 + 0.08}] [expr {$yc - 2.35}]
via via1 22.76 [expr {$yc - 2.72}]
vwire metal2 22.76 [expr {$yb2 + 0.57}] [expr {$yc - 2.59}]
hwire metal2 [expr {$yb2 + 0.7}] 22.6 22.9
via via1 $x7 [expr {$yc - 1.2}]
vwire metal2 $x7 [expr {$yb2 + 0.57}] [expr {$yc - 1.07}]

# pmos sources on a vdd line at yc + 1.2, joined to the well tap at both ends
foreach x [list [expr {$xpb - 0.34}] [expr {$xpc - 0.34}] [expr {$x6 - 0.51}] [expr {$x6 + 0.51}] \
               [expr {$x7 - 0.51}] [expr {$x7 + 0.51}]] {
    via via1 $x [expr {$yc + 1.2}]
}
hwire metal2 [expr {$yc + 1.2}] 13.87 34.23
foreach x {14.0 34.1} {
    vwire metal2 $x [expr {$yc + 1.07}] 29.93
    via via1 $x 29.8
}

# output buffer

# three inverters in columns at xi, nmos at yn and pmos at yc, drains joined on metal3 and
# gates by a metal1 line between the two devices
set yn 18.0
set xi1 28.6
set xi2 30.5
set xi3 32.6
device M10 sg13_lv_pmos $xi1 $yc {w 3.8 l 0.13 nf 2}
device M11 sg13_lv_nmos $xi2 $yn {w 1.5 l 0.13 nf 1}
device M12 sg13_lv_pmos $xi2 $yc {w 3 l 0.13 nf 1}
device M13 sg13_lv_nmos $xi3 $yn {w 2.25 l 0.13 nf 2}
device M14 sg13_lv_pmos $xi3 $yc {w 2.25 l 0.13 nf 4}

# first stage: M10 against the M9 sink, sources to the vdd line, drain down to buf1 on metal3,
# where M9's drains arrive on metal4
gate_strips $xi1 $yc 2 0.13 3.8
vwire metal1 $xi1 [expr {$yb2 + 0.5}] [expr {$yc - 3.8 / 2.0 - 0.22}] 0.16
foreach i {0 2} {
    via via1 [stripe $xi1 2 0.13 $i] [expr {$yc + 0.6}]
    vwire metal2 [stripe $xi1 2 0.13 $i] [expr {$yc + 0.47}] [expr {$yc + 1.33}]
}
stack $xi1 $yc
vwire metal3 $xi1 [expr {$yn + 0.37}] [expr {$yc + 0.13}]
via via3 $xi1 [expr {$yn + 0.5}]
hwire metal4 [expr {$yn + 0.5}] [expr {$xi1 - 0.13}] [expr {$x_buf1 + 0.13}]
via via3 $x_buf1 [expr {$yn + 0.5}]
vwire metal3 $x_buf1 [expr {$y9 - 0.13}] [expr {$yn + 0.63}]

foreach x [list $xi2] wn {1.5} wp {3} {
    gate_strips $x $yn 1 0.13 $wn
    gate_strips $x $yc 1 0.13 $wp
    vwire metal1 $x [expr {$yn + $wn / 2.0 + 0.22}] [expr {$yc - $wp / 2.0 - 0.22}] 0.16
    stack [expr {$x + 0.255}] $yn
    stack [expr {$x + 0.255}] $yc
    vwire metal3 [expr {$x + 0.255}] [expr {$yn - 0.13}] [expr {$yc + 0.13}]
    via via1 [expr {$x - 0.255}] $yn
    vwire metal2 [expr {$x - 0.255}] 15.87 [expr {$yn + 0.13}]
    via via1 [expr {$x - 0.255}] [expr {$yc + 0.6}]
    vwire metal2 [expr {$x - 0.255}] [expr {$yc + 0.47}] [expr {$yc + 1.33}]
}
gate_strips $xi3 $yn 2 0.13 2.25
gate_strips $xi3 $yc 4 0.13 2.25
foreach j {0 1} {
    vwire metal1 [finger $xi3 2 0.13 $j] [expr {$yn + 1.345}] [expr {$yc - 1.345}] 0.16
}
foreach i {0 2} {
    via via1 [stripe $xi3 2 0.13 $i] $yn
    vwire metal2 [stripe $xi3 2 0.13 $i] 15.87 [expr {$yn + 0.13}]
}
foreach i {0 2 4} {
    via via1 [stripe $xi3 4 0.13 $i] [expr {$yc + 0.6}]
    vwire metal2 [stripe $xi3 4 0.13 $i] [expr {$yc + 0.47}] [expr {$yc + 1.33}]
}
foreach i {1 3} { via via1 [stripe $xi3 4 0.13 $i] [expr {$yc - 0.6}] }
hwire metal2 [expr {$yc - 0.6}] [expr {[stripe $xi3 4 0.13 1] - 0.13}] [expr {[stripe $xi3 4 0.13 3] + 0.13}]
stack $xi3 $yn
via via2 $xi3 [expr {$yc - 0.6}]
vwire metal3 $xi3 [expr {$yn - 0.13}] [expr {$yc - 0.47}]
hwire metal2 15.87 28.2 35.33
via via1 35.2 15.87

# stage2 into the first gate line, buf1 and buf2 into the next ones
via via1 $xi1 [expr {$yb2 + 0.7}]
set x $xi1
via via2 $x 21.3
hwire metal2 21.3 [expr {$x - 0.13}] [expr {$xi2 + 0.13}]
via via1 $xi2 21.3
set x [expr {$xi2 + 0.255}]
via via2 $x 21.9
hwire metal2 21.9 [expr {$x - 0.13}] [expr {[finger $xi3 2 0.13 1] + 0.13}]
foreach j {0 1} { via via1 [finger $xi3 2 0.13 $j] 21.9 }

# ports and the nets that the benches probe
proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
port_label inp metal3 $x_inp 17.75
port_label inn metal3 $x_inn 17.75
port_label out metal3 $xi3 21.0
port_label vbn metal1 $xmb [expr {$yb1 - 1.6}]
port_label vdd metal1 20.0 29.8
port_label vss metal1 18.0 0.4
port_label vbl metal1 10.0 $vbl_top
port_label tail1 metal3 $x_tail1 12.0
port_label tail2 metal3 $x_tail2 12.0

select top cell
writeall force
gds write comparator
quit -noprompt
