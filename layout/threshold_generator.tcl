file delete -force threshold_generator.mag
load threshold_generator
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a 0.26 um square via centred on x y
proc via {layer x y} {
    rect $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# vertical and horizontal wires of width w centred on a line
proc vwire {layer x y1 y2 {w 0.26}} {
    rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
}
proc hwire {layer y x1 x2 {w 0.26}} {
    rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]
}

# a device from the kit's generator with its cell origin at ox oy; llx lly is the generated
# cell's lower-left corner relative to its origin, which the generator fixes for each variant
proc device {name type ox oy llx lly params} {
    box [expr {$ox + $llx}]um [expr {$oy + $lly}]um [expr {$ox + $llx}]um [expr {$oy + $lly}]um
    eval magic::gencell sg13g2::$type $name $params viasrc 0 viadrn 0 viagate 0
}

# mos variants: origin offsets of the source and drain stripes (sd) and of the gate pad (g)
# nmos 0.5/0.13 topc: ll -0.405 -0.525, sd -0.095, g +0.375; botc: sd +0.095, g -0.375
# pmos 4/0.13 topc: ll -0.715 -2.405, sd -0.095, g +2.125; botc: ll -0.715 -2.275, sd +0.095, g -2.125
# pmos 1/0.13 botc: ll -0.715 -0.775, sd +0.095, g -0.625
# source at +0.255 and drain at -0.255 from the gate, in every one-finger 0.13 um device

# resistor string

# 27 equal units in one row, one orientation, inside one substrate ring, for matching: units
# 1 to 25 are the string, 0 and 26 the dummies; unit i sits at x = sx - 19.24 + 1.48 i
set sx 21.0
set sy 29.6
box [expr {$sx - 20.48}]um [expr {$sy - 2.97}]um [expr {$sx - 20.48}]um [expr {$sy - 2.97}]um
magic::gencell sg13g2::rppd string w 1 l 3.6 bar 0 guard 1 vias 0 nx 27

proc ux {i} { global sx; return [expr {$sx - 19.24 + 1.48 * $i}] }
set top_lo [expr {$sy + 1.895}]
set top_hi [expr {$sy + 2.185}]
set top_y [expr {$sy + 2.04}]
set bot_lo [expr {$sy - 2.185}]
set bot_hi [expr {$sy - 1.895}]
set bot_y [expr {$sy - 2.04}]

# series chain: odd taps join the tops of units k and k + 1, even taps their bottoms, so the
# string zigzags with sig at the bottom of unit 1 and vdd at the top of unit 25
for {set k 1} {$k <= 25} {incr k 2} {
    rect metal1 [expr {[ux $k] - 0.48}] $top_lo [expr {[ux [expr {$k + 1}]] + 0.48}] $top_hi
}
for {set k 0} {$k <= 24} {incr k 2} {
    rect metal1 [expr {[ux $k] - 0.48}] $bot_lo [expr {[ux [expr {$k + 1}]] + 0.48}] $bot_hi
}

# dummies: unit 0 shorted to sig and unit 26 to vdd, each by a metal2 strap over its own body
rect metal1 [expr {[ux 0] - 0.48}] $top_lo [expr {[ux 0] + 0.48}] $top_hi
rect metal1 [expr {[ux 26] - 0.48}] $bot_lo [expr {[ux 26] + 0.48}] $bot_hi
foreach i {0 26} {
    via via1 [ux $i] $top_y
    via via1 [ux $i] $bot_y
    vwire metal2 [ux $i] [expr {$bot_y - 0.23}] [expr {$top_y + 0.23}]
}

# taps 4 to 19 leave the string on metal2 at the middle of their joint, x = tapx k
proc tapx {k} { return [expr {[ux $k] + 0.74}] }

# code tree: three rows of transmission gates under the string, pmos above nmos in every column,
# each row's columns under the lines they take so that every connection runs straight down

# each row carries four metal1 gate lines: the code bit on the one above the nmos and the one
# below the pmos, its complement below the nmos and above the pmos; a device is generated with
# its gate contact on the side of its own signal only
proc row_lines {yn yp x1 x2} {
    hwire metal1 [expr {$yn - 0.55}] $x1 $x2 0.2
    hwire metal1 [expr {$yn + 0.55}] $x1 $x2 0.2
    hwire metal1 [expr {$yp - 2.3}] $x1 $x2 0.2
    hwire metal1 [expr {$yp + 2.3}] $x1 $x2 0.2
}

# supply rails with their taps: vdd over an n-tap strip in the row's well, vss over a p-tap strip
proc row_rails {yn yp x1 x2} {
    rect nwell [expr {$x1 - 0.3}] [expr {$yp - 2.31}] [expr {$x2 + 0.3}] [expr {$yp + 3.45}]
    hwire metal1 [expr {$yp + 2.85}] $x1 $x2 0.4
    rect nsd [expr {$x1 + 0.2}] [expr {$yp + 2.6}] [expr {$x2 - 0.2}] [expr {$yp + 3.1}]
    rect nsc [expr {$x1 + 0.3}] [expr {$yp + 2.7}] [expr {$x2 - 0.3}] [expr {$yp + 3.0}]
    hwire metal1 [expr {$yn - 1.1}] $x1 $x2 0.4
    rect psd [expr {$x1 + 0.2}] [expr {$yn - 1.35}] [expr {$x2 - 0.2}] [expr {$yn - 0.85}]
    rect psc [expr {$x1 + 0.3}] [expr {$yn - 1.25}] [expr {$x2 - 0.3}] [expr {$yn - 0.95}]
}

# a transmission gate with its gate at x: nmos and pmos sources joined by a metal2 line at
# x + 0.255, drains at x - 0.255; nside and pside say which side each gate contact is on
proc tgate {name x yn yp nside pside} {
    if {$nside eq "top"} {
        device ${name}n sg13_lv_nmos $x [expr {$yn + 0.095}] -0.405 -0.525 {w 0.5 l 0.13 nf 1 topc 1 botc 0}
    } else {
        device ${name}n sg13_lv_nmos $x [expr {$yn - 0.095}] -0.405 -0.525 {w 0.5 l 0.13 nf 1 topc 0 botc 1}
    }
    if {$pside eq "top"} {
        device ${name}p sg13_lv_pmos $x [expr {$yp + 0.095}] -0.715 -2.405 {w 4 l 0.13 nf 1 topc 1 botc 0}
    } else {
        device ${name}p sg13_lv_pmos $x [expr {$yp - 0.095}] -0.715 -2.275 {w 4 l 0.13 nf 1 topc 0 botc 1}
    }
    foreach dx {-0.255 0.255} {
        via via1 [expr {$x + $dx}] $yn
        via via1 [expr {$x + $dx}] $yp
    }
}

# an inverter from the code bit to its complement, and the strap that joins the row's two code
# bit lines one column to its right
proc code_inverter {name x yn yp} {
    device ${name}n sg13_lv_nmos $x [expr {$yn + 0.095}] -0.405 -0.525 {w 0.5 l 0.13 nf 1 topc 1 botc 0}
    device ${name}p sg13_lv_pmos $x [expr {$yp - 1.595}] -0.715 -0.775 {w 1 l 0.13 nf 1 topc 0 botc 1}
    set d [expr {$x - 0.255}]
    set s [expr {$x + 0.255}]
    via via1 $d $yn
    via via1 $d [expr {$yp - 1.5}]
    via via1 $d [expr {$yn - 0.55}]
    via via1 $d [expr {$yp + 2.3}]
    vwire metal2 $d [expr {$yn - 0.78}] [expr {$yp + 2.53}]
    via via1 $s $yn
    via via1 $s [expr {$yn - 1.1}]
    vwire metal2 $s [expr {$yn - 1.33}] [expr {$yn + 0.23}]
    via via1 $s [expr {$yp - 1.5}]
    via via1 $s [expr {$yp + 2.85}]
    vwire metal2 $s [expr {$yp - 1.73}] [expr {$yp + 3.08}]
    set strap [expr {$x + 1.48}]
    via via1 $strap [expr {$yn + 0.55}]
    via via1 $strap [expr {$yp - 2.3}]
    vwire metal2 $strap [expr {$yn + 0.32}] [expr {$yp - 2.07}]
    return $strap
}

# row heights: the pmos 3.3 um above the nmos clears the well, rows 5.4 um apart
set yp_a [expr {$sy - 7.02}]
set yn_a [expr {$yp_a - 3.3}]
set yp_b [expr {$yn_a - 5.4}]
set yn_b [expr {$yp_b - 3.3}]
set yp_c [expr {$yn_b - 5.4}]
set yn_c [expr {$yp_c - 3.3}]

# row a, first level: one gate under each tap 4 to 19, its source line running straight up to
# the tap; even taps pass when code0 is low (nmos gate code0_n below, pmos gate code0 below)
set inv_a [expr {[tapx 4] - 0.255 - 2.96}]
set strap_a [code_inverter invert0 $inv_a $yn_a $yp_a]
for {set k 4} {$k <= 19} {incr k} {
    set x [expr {[tapx $k] - 0.255}]
    if {$k % 2 == 0} {
        tgate level1_$k $x $yn_a $yp_a bot bot
        vwire metal2 [tapx $k] [expr {$yn_a - 0.23}] [expr {$bot_y + 0.23}]
        via via1 [tapx $k] $bot_y
    } else {
        tgate level1_$k $x $yn_a $yp_a top top
        vwire metal2 [tapx $k] [expr {$yn_a - 0.23}] [expr {$top_y + 0.23}]
        via via1 [tapx $k] $top_y
    }
}
set end_a [expr {[tapx 19] + 0.6}]
row_lines $yn_a $yp_a [expr {$inv_a - 0.6}] $end_a
row_rails $yn_a $yp_a [expr {$inv_a - 0.6}] $end_a

# first-level outputs: the drains of taps 4 + 2i and 5 + 2i meet on metal3 under row a, and
# the line of tap 4 + 2i runs on as the source of its second-level gate in row b
set join_a [expr {$yn_a - 1.75}]
for {set i 0} {$i < 8} {incr i} {
    set d0 [expr {[tapx [expr {4 + 2*$i}]] - 0.51}]
    set d1 [expr {[tapx [expr {5 + 2*$i}]] - 0.51}]
    vwire metal2 $d1 [expr {$join_a - 0.23}] [expr {$yp_a + 0.23}]
    vwire metal2 $d0 [expr {$yn_b - 0.23}] [expr {$yp_a + 0.23}]
    via via2 $d0 $join_a
    via via2 $d1 $join_a
    hwire metal3 $join_a [expr {$d0 - 0.23}] [expr {$d1 + 0.23}]
}

# row b, second level: gate i under the pair of taps 4 + 2i and 5 + 2i
set inv_b [expr {[tapx 4] - 0.765 - 2.96}]
set strap_b [code_inverter invert1 $inv_b $yn_b $yp_b]
for {set i 0} {$i < 8} {incr i} {
    set x [expr {[tapx [expr {4 + 2*$i}]] - 0.765}]
    if {$i % 2 == 0} {
        tgate level2_$i $x $yn_b $yp_b bot bot
    } else {
        tgate level2_$i $x $yn_b $yp_b top top
    }
}
set end_b [expr {[tapx 18] - 0.765 + 0.6}]
row_lines $yn_b $yp_b [expr {$inv_b - 0.6}] $end_b
row_rails $yn_b $yp_b [expr {$inv_b - 0.6}] $end_b

set join_b [expr {$yn_b - 1.75}]
for {set m 0} {$m < 4} {incr m} {
    set d0 [expr {[tapx [expr {4 + 4*$m}]] - 1.02}]
    set d1 [expr {[tapx [expr {6 + 4*$m}]] - 1.02}]
    vwire metal2 $d1 [expr {$join_b - 0.23}] [expr {$yp_b + 0.23}]
    vwire metal2 $d0 [expr {$yn_c - 0.23}] [expr {$yp_b + 0.23}]
    via via2 $d0 $join_b
    via via2 $d1 $join_b
    hwire metal3 $join_b [expr {$d0 - 0.23}] [expr {$d1 + 0.23}]
}

# row c, third level under the second-level outputs, and the two fourth-level gates to their
# right with their own code3 lines and inverter
set inv_c [expr {[tapx 4] - 1.275 - 2.96}]
set strap_c [code_inverter invert2 $inv_c $yn_c $yp_c]
for {set m 0} {$m < 4} {incr m} {
    set x [expr {[tapx [expr {4 + 4*$m}]] - 1.275}]
    if {$m % 2 == 0} {
        tgate level3_$m $x $yn_c $yp_c bot bot
    } else {
        tgate level3_$m $x $yn_c $yp_c top top
    }
}
set x3 [expr {[tapx 16] - 1.275}]
set end_c [expr {$x3 + 0.6}]
row_lines $yn_c $yp_c [expr {$inv_c - 0.6}] $end_c

set fourth_a [expr {$x3 + 2.96}]
set fourth_b [expr {$fourth_a + 1.48}]
tgate level4_0 $fourth_a $yn_c $yp_c bot bot
tgate level4_1 $fourth_b $yn_c $yp_c top top
set inv_d [expr {$fourth_b + 1.48}]
set strap_d [code_inverter invert3 $inv_d $yn_c $yp_c]
row_lines $yn_c $yp_c [expr {$fourth_a - 0.6}] [expr {$strap_d + 0.6}]
row_rails $yn_c $yp_c [expr {$inv_c - 0.6}] [expr {$strap_d + 0.6}]

# third-level outputs to the fourth-level sources, and both fourth-level drains (select), on
# metal3 tracks under row c
set track1 [expr {$yn_c - 1.75}]
set track2 [expr {$yn_c - 2.25}]
set track3 [expr {$yn_c - 2.75}]
set l3 {}
for {set m 0} {$m < 4} {incr m} {
    lappend l3 [expr {[tapx [expr {4 + 4*$m}]] - 1.53}]
}
foreach m {0 1} {
    set d [lindex $l3 $m]
    vwire metal2 $d [expr {$track1 - 0.23}] [expr {$yp_c + 0.23}]
    via via2 $d $track1
}
foreach m {2 3} {
    set d [lindex $l3 $m]
    vwire metal2 $d [expr {$track2 - 0.23}] [expr {$yp_c + 0.23}]
    via via2 $d $track2
}
set s4a [expr {$fourth_a + 0.255}]
set s4b [expr {$fourth_b + 0.255}]
vwire metal2 $s4a [expr {$track1 - 0.23}] [expr {$yp_c + 0.23}]
via via2 $s4a $track1
vwire metal2 $s4b [expr {$track2 - 0.23}] [expr {$yp_c + 0.23}]
via via2 $s4b $track2
hwire metal3 $track1 [expr {[lindex $l3 0] - 0.23}] [expr {$s4a + 0.23}]
hwire metal3 $track2 [expr {[lindex $l3 2] - 0.23}] [expr {$s4b + 0.23}]
set d4a [expr {$fourth_a - 0.255}]
set d4b [expr {$fourth_b - 0.255}]
foreach d [list $d4a $d4b] {
    vwire metal2 $d [expr {$track3 - 0.23}] [expr {$yp_c + 0.23}]
    via via2 $d $track3
}

# select runs on metal3 from under row c to the hold switch
set xsel 47.255
hwire metal3 $track3 [expr {$d4a - 0.23}] [expr {$xsel + 0.13}]

# logic row: the timeout, the freeze gate and its driver, the hold switch and the stretch trip,
# one row of columns at the height of row b, right of the tree; each column has its pmos gate
# contact below the pmos and its nmos gate contact above the nmos, so a metal1 strap joins them
# where they share a gate

set yl_n $yn_b
set yl_p $yp_b
set pl [expr {$yl_n + 1.08}]
set nl [expr {$yl_n + 0.47}]
set ym [expr {$yl_n + 0.8}]
set vdd_l [expr {$yl_p + 2.85}]
set vss_l [expr {$yl_n - 2.5}]
set lx1 29.8
set lx2 55.6

# row c's vdd rail runs at the height of this row's vss rail as far as x 32.9, so the vss rail
# starts at x 33.3 and the two columns above row c reach it through a strip 0.6 um higher
set vss_x1 33.3
set vss_strip [expr {$vss_l + 0.6}]

# the nwell joins row b's, and the vdd rail joins row b's rail
rect nwell 29.2 [expr {$pl - 0.15}] $lx2 [expr {$yl_p + 3.45}]
hwire metal1 $vdd_l 28.9 $lx2 0.4
rect nsd [expr {$lx1 + 0.4}] [expr {$vdd_l - 0.25}] [expr {$lx2 - 0.4}] [expr {$vdd_l + 0.25}]
rect nsc [expr {$lx1 + 0.5}] [expr {$vdd_l - 0.15}] [expr {$lx2 - 0.5}] [expr {$vdd_l + 0.15}]
hwire metal1 $vss_l $vss_x1 $lx2 0.4
rect psd [expr {$vss_x1 + 0.5}] [expr {$vss_l - 0.25}] [expr {$lx2 - 0.2}] [expr {$vss_l + 0.25}]
rect psc [expr {$vss_x1 + 0.6}] [expr {$vss_l - 0.15}] [expr {$lx2 - 0.3}] [expr {$vss_l + 0.15}]
hwire metal1 $vss_strip 30.6 [expr {$vss_x1 + 0.2}] 0.2
rect metal1 $vss_x1 $vss_l [expr {$vss_x1 + 0.2}] [expr {$vss_strip + 0.1}]

# metal3 tracks over the row, one for each net that crosses columns
set t_ramp [expr {$yl_n + 1.2}]
set t_freeze [expr {$yl_n + 1.7}]
set t_freeze_n [expr {$yl_n + 2.2}]
set t_stuck [expr {$yl_n + 2.7}]
set t_stuck_n [expr {$yl_n + 3.2}]
set t_hold [expr {$yl_n + 3.7}]
set t_stretch [expr {$yl_n + 4.2}]
set t_held [expr {$yl_n + 4.7}]
set t_ok [expr {$yl_n + 5.2}]

# pull, the foot of the freeze gate, runs on metal1 under the nmos of its columns
set pull_y [expr {$vss_l + 0.52}]

# a metal2 riser from y1 to a track, with its vias
proc riser {x y1 track} {
    via via1 $x $y1
    via via2 $x $track
    if {$track > $y1} {
        vwire metal2 $x [expr {$y1 - 0.23}] [expr {$track + 0.23}]
    } else {
        vwire metal2 $x [expr {$track - 0.23}] [expr {$y1 + 0.23}]
    }
}

# a shared gate: strap from the nmos pad to the pmos pad, stub to a riser at x + 1
proc shared_gate {x track} {
    global nl pl ym
    vwire metal1 $x [expr {$nl - 0.08}] [expr {$pl + 0.08}]
    hwire metal1 $ym $x [expr {$x + 1.23}] 0.26
    rect metal1 [expr {$x + 0.87}] [expr {$ym - 0.25}] [expr {$x + 1.13}] [expr {$ym + 0.25}]
    riser [expr {$x + 1.0}] $ym $track
}

# the gate of an nmos alone in its column, to a riser at x + 1
proc nmos_gate {x track} {
    global nl
    hwire metal1 $nl $x [expr {$x + 1.13}] 0.16
    rect metal1 [expr {$x + 0.87}] [expr {$nl - 0.42}] [expr {$x + 1.13}] [expr {$nl + 0.2}]
    riser [expr {$x + 1.0}] $nl $track
}

# supply connections from a stripe to a rail on metal2
proc to_rail {x y rail} {
    via via1 $x $y
    via via1 $x $rail
    if {$rail > $y} {
        vwire metal2 $x [expr {$y - 0.23}] [expr {$rail + 0.23}]
    } else {
        vwire metal2 $x [expr {$rail - 0.23}] [expr {$y + 0.23}]
    }
}

# an nmos stripe carried down on metal1 to a line at y
proc stripe_down {x y ytop} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] $ytop
}

# one-finger 0.13 um devices of width w in a column at x: the pmos with its gate contact on pl,
# the nmos with its gate contact on nl; each returns the height of its stripes' middle
proc pmos_at {name x w} {
    global pl
    device $name sg13_lv_pmos $x [expr {$pl + $w / 2.0 + 0.125}] -0.715 [expr {-$w / 2.0 - 0.275}] \
        [list w $w l 0.13 nf 1 topc 0 botc 1]
    return [expr {$pl + $w / 2.0 + 0.22}]
}
proc nmos_at {name x w} {
    global nl
    device $name sg13_lv_nmos $x [expr {$nl - $w / 2.0 - 0.125}] -0.405 [expr {-$w / 2.0 - 0.275}] \
        [list w $w l 0.13 nf 1 topc 1 botc 0]
    return [expr {$nl - $w / 2.0 - 0.22}]
}

# an inverter column: output on the left stripes to a track, supplies on the right
proc inverter {x p n track} {
    via via1 [expr {$x - 0.255}] $n
    via via1 [expr {$x - 0.255}] $p
    vwire metal2 [expr {$x - 0.255}] [expr {$n - 0.23}] [expr {$track + 0.23}]
    via via2 [expr {$x - 0.255}] $track
}

# column 1, x 30.6: M97, M98 from stuck to ok, tripping low so that ok moves first
set x 30.6
set p [pmos_at M97 $x 0.5]
set n [nmos_at M98 $x 1]
shared_gate $x $t_stuck
inverter $x $p $n $t_ok
to_rail [expr {$x + 0.255}] $p $vdd_l
stripe_down [expr {$x + 0.255}] $vss_strip $n

# column 2, x 32.6: timeout inverter M87, M88 from stuck_n to stuck
set x 32.6
set p [pmos_at M87 $x 2]
set n [nmos_at M88 $x 1]
shared_gate $x $t_stuck_n
inverter $x $p $n $t_stuck
to_rail [expr {$x + 0.255}] $p $vdd_l
stripe_down [expr {$x + 0.255}] $vss_strip $n

# column 3, x 34.6: M84 charges stuck_n while hold is low, M89 lets M85 discharge it
set x 34.6
# M84 is 0.15 um by 0.5 um: its gate contact lies 0.205 um under its origin and its stripes
# at +-0.47 um, 0.16 um tall, so each stripe is carried up on metal1 to a via clear of the gate
device M84 sg13_lv_pmos $x [expr {$pl + 0.205}] -0.93 -0.36 {w 0.15 l 0.5 nf 1 topc 0 botc 1}
device M89 sg13_lv_nmos $x [expr {$nl - 0.235}] -0.435 -0.39 {w 0.15 l 0.13 nf 1 topc 1 botc 0}
set p84 [expr {$pl + 0.47}]
set n89 [expr {$nl - 0.37}]
shared_gate $x $t_hold
foreach xs [list [expr {$x - 0.47}] [expr {$x + 0.47}]] {
    rect metal1 [expr {$xs - 0.13}] [expr {$pl + 0.225}] [expr {$xs + 0.13}] [expr {$p84 + 0.2}]
}
# its gate pad is wider than the strap: fill the notch between the pad and the strap's stub
rect metal1 [expr {$x + 0.13}] [expr {$ym + 0.13}] [expr {$x + 0.23}] $pl
riser [expr {$x - 0.47}] $p84 $t_stuck_n
to_rail [expr {$x + 0.47}] $p84 $vdd_l
rect metal1 [expr {$x - 0.415}] [expr {$n89 - 0.35}] [expr {$x - 0.155}] [expr {$n89 + 0.08}]
rect metal1 [expr {$x + 0.155}] [expr {$n89 - 0.35}] [expr {$x + 0.415}] [expr {$n89 + 0.08}]
to_rail [expr {$x + 0.285}] [expr {$n89 - 0.15}] $vss_l
set timing_x [expr {$x - 0.285}]
via via1 $timing_x [expr {$n89 - 0.15}]

# columns 4 to 6, x 36.6 to 40.6: the freeze gate, freeze_n = not ((hold or stretch) and ok),
# with M80 and M81 on ok, M76 and M77 on hold and M82 and M83 on stretch. The pmos M76 and M82
# are in series through a metal1 strap between their facing stripes, and the nmos sources meet
# on the pull line
set x 36.6
set p [pmos_at M80 $x 1]
set n [nmos_at M81 $x 2]
shared_gate $x $t_ok
riser [expr {$x - 0.255}] $p $t_freeze_n
to_rail [expr {$x + 0.255}] $p $vdd_l
to_rail [expr {$x - 0.255}] $n $vss_l
stripe_down [expr {$x + 0.255}] $pull_y $n

set x 38.6
set p [pmos_at M76 $x 2]
set n [nmos_at M77 $x 2]
shared_gate $x $t_hold
to_rail [expr {$x - 0.255}] $p $vdd_l
stripe_down [expr {$x - 0.255}] $pull_y $n
riser [expr {$x + 0.255}] $n $t_freeze_n
set freeze_mid [expr {$pl + 0.75}]
hwire metal1 $freeze_mid [expr {$x + 0.125}] [expr {$x + 2.0 - 0.125}] 0.3

set x 40.6
set p [pmos_at M82 $x 4]
set n [nmos_at M83 $x 1]
shared_gate $x $t_stretch
stripe_down [expr {$x - 0.255}] $pull_y $n
via via1 [expr {$x + 0.255}] $n
via via1 [expr {$x + 0.255}] [expr {$pl + 0.75}]
vwire metal2 [expr {$x + 0.255}] [expr {$n - 0.23}] [expr {$t_freeze_n + 0.23}]
via via2 [expr {$x + 0.255}] $t_freeze_n

# column 7, x 42.6: M78, M79 drive freeze from freeze_n
set x 42.6
set p [pmos_at M78 $x 4]
set n [nmos_at M79 $x 2]
shared_gate $x $t_freeze_n
via via1 [expr {$x - 0.255}] $n
via via1 [expr {$x - 0.255}] [expr {$pl + 0.5}]
vwire metal2 [expr {$x - 0.255}] [expr {$n - 0.23}] [expr {$t_freeze + 0.23}]
via via2 [expr {$x - 0.255}] $t_freeze
to_rail [expr {$x + 0.255}] $p $vdd_l
to_rail [expr {$x + 0.255}] $n $vss_l

# column 8, x 44.4: M93, the keeper of stretch, from stretch to the pull line
set x 44.4
set n [nmos_at M93 $x 1]
nmos_gate $x $t_freeze_n
stripe_down [expr {$x - 0.255}] $pull_y $n
riser [expr {$x + 0.255}] $n $t_stretch

hwire metal1 $pull_y [expr {36.855 - 0.13}] [expr {44.145 + 0.13}] 0.2

# column 9, x 47: the hold switch M62 (gate freeze) and M61 (gate freeze_n) between select
# on the right and held on the left
set x 47.0
device M62 sg13_lv_pmos $x [expr {$pl + 1.125}] -0.715 -1.275 {w 2 l 0.13 nf 1 topc 0 botc 1}
device M61 sg13_lv_nmos $x [expr {$nl - 0.375}] -0.405 -0.525 {w 0.5 l 0.13 nf 1 topc 1 botc 0}
set p62 [expr {$pl + 1.22}]
hwire metal1 $pl $x [expr {$x + 1.23}] 0.16
rect metal1 [expr {$x + 0.87}] [expr {$pl - 0.2}] [expr {$x + 1.13}] [expr {$pl + 0.42}]
riser [expr {$x + 1.0}] $pl $t_freeze
hwire metal1 $nl [expr {$x - 1.23}] $x 0.16
rect metal1 [expr {$x - 1.13}] [expr {$nl - 0.42}] [expr {$x - 0.87}] [expr {$nl + 0.2}]
riser [expr {$x - 1.0}] $nl $t_freeze_n
foreach dx {-0.255 0.255} {
    via via1 [expr {$x + $dx}] $yl_n
    via via1 [expr {$x + $dx}] $p62
}
vwire metal2 [expr {$x - 0.255}] [expr {$yl_n - 0.23}] [expr {$t_held + 0.23}]
via via2 [expr {$x - 0.255}] $t_held
vwire metal2 $xsel [expr {$yl_n - 0.23}] [expr {$p62 + 0.23}]
via via2 $xsel $yl_n
vwire metal3 $xsel [expr {$track3 - 0.13}] [expr {$yl_n + 0.23}]

# ramp runs on metal2 at x 48.75 from the stretch resistor under the row up through it to the
# gate contacts of the stretch cap above it
set ramp_x 48.75

# column 10, x 50: M91, M92 trip on ramp and give stretch; the gate stub turns left to ramp
set x 50.0
set p [pmos_at M91 $x 2]
set n [nmos_at M92 $x 2]
vwire metal1 $x [expr {$nl - 0.08}] [expr {$pl + 0.08}]
hwire metal1 $ym [expr {$ramp_x - 0.13}] $x 0.26
rect metal1 [expr {$ramp_x - 0.13}] [expr {$ym - 0.25}] [expr {$ramp_x + 0.13}] [expr {$ym + 0.25}]
via via1 $ramp_x $ym
inverter $x $p $n $t_stretch
to_rail [expr {$x + 0.255}] $p $vdd_l
to_rail [expr {$x + 0.255}] $n $vss_l

# column 11, x 52: M75 empties the stretch cap while hold is high
set x 52.0
set n [nmos_at M75 $x 2]
nmos_gate $x $t_hold
riser [expr {$x - 0.255}] $n $t_ramp
to_rail [expr {$x + 0.255}] $n $vss_l
via via2 $ramp_x $t_ramp

# tracks
hwire metal3 $t_ramp [expr {$ramp_x - 0.23}] [expr {51.745 + 0.23}]
hwire metal3 $t_freeze [expr {42.345 - 0.23}] [expr {48.0 + 0.23}]
hwire metal3 $t_freeze_n [expr {36.345 - 0.23}] [expr {46.0 + 0.23}]
hwire metal3 $t_stuck [expr {31.6 - 0.23}] [expr {32.345 + 0.23}]
hwire metal3 $t_stuck_n [expr {33.6 - 0.23}] [expr {55.22 + 0.23}]
hwire metal3 $t_hold [expr {35.6 - 0.23}] [expr {53.0 + 0.23}]
hwire metal3 $t_stretch [expr {41.6 - 0.23}] [expr {49.745 + 0.23}]
hwire metal3 $t_held [expr {46.745 - 0.23}] 57.63
hwire metal3 $t_ok [expr {30.345 - 0.23}] [expr {37.6 + 0.23}]

# timeout devices under the row: M85, the long weak discharge, and M86, the timeout cap

# M85 (20 um long) lies along the row just under it, its gate a bar along its length; timing
# on the left end, stuck_n on the right; its end pads are tiny, so each gets a metal1 patch
set y85 7.1
device M85 sg13_lv_nmos 45.0 $y85 -10.37 -0.355 {w 0.15 l 20 nf 1 topc 1 botc 0}
set pad85 [expr {$y85 - 0.1}]
rect metal1 [expr {34.78 - 0.26}] [expr {$pad85 - 0.45}] [expr {34.78 + 0.13}] [expr {$pad85 + 0.08}]
rect metal1 [expr {55.22 - 0.13}] [expr {$pad85 - 0.45}] [expr {55.22 + 0.26}] [expr {$pad85 + 0.08}]
foreach xe {34.78 55.22} {
    via via1 $xe [expr {$pad85 - 0.22}]
}
set tlow [expr {$pad85 - 0.22}]
vwire metal2 $timing_x [expr {$tlow - 0.13}] [expr {$n89 - 0.15 + 0.23}]
hwire metal2 $tlow [expr {$timing_x - 0.13}] [expr {34.78 + 0.23}]
riser 55.22 $tlow $t_stuck_n

# M86, gate bar on top to stuck_n, both stripes to vss by a bar underneath
set y86 5.1
device M86 sg13_lv_nmos 51.5 $y86 -2.34 -1.275 {w 2 l 4 nf 1 topc 1 botc 0}
set g86 [expr {$y86 + 1.125}]
rect metal1 52.87 [expr {$g86 - 0.25}] 53.13 [expr {$g86 + 0.25}]
via via1 53.0 $g86
hwire metal2 $g86 [expr {53.0 - 0.23}] [expr {55.22 + 0.13}]
vwire metal2 55.22 [expr {$g86 - 0.13}] [expr {$tlow + 0.13}]
rect metal1 49.18 1.7 49.44 [expr {$y86 - 0.9}]
rect metal1 53.56 1.7 53.82 [expr {$y86 - 0.9}]
rect metal1 49.18 1.7 53.82 1.95

# stretch cap M90 over the row, nine 2 um fingers 7.5 um wide with their gate contacts below on
# a strap that ramp reaches. The source and drain stripes rise to a vdd bar above it, which a
# stack at x 45, on a stripe, takes to the vdd spine. Its nwell joins the row's
set cap_x 43.81
set cap_y 21.405
box [expr {$cap_x - 11.17}]um [expr {$cap_y - 4.025}]um [expr {$cap_x - 11.17}]um [expr {$cap_y - 4.025}]um
eval magic::gencell sg13g2::sg13_lv_pmos M90 w 7.5 l 2 nf 9 topc 0 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0
rect nwell [expr {$cap_x - 11.17}] [expr {$yl_p + 3.3}] [expr {$cap_x + 11.17}] [expr {$cap_y + 4.155}]
set cap_gate [expr {$cap_y - 3.875}]
hwire metal1 $cap_gate [expr {$cap_x - 10.45}] [expr {$cap_x + 10.45}] 0.2
set cap_bar [expr {$cap_y + 4.2}]
for {set k 0} {$k <= 9} {incr k} {
    set xs [expr {$cap_x - 10.71 + 2.38 * $k}]
    rect metal1 [expr {$xs - 0.13}] [expr {$cap_y + 3.6}] [expr {$xs + 0.13}] $cap_bar
}
hwire metal1 $cap_bar [expr {$cap_x - 10.84}] [expr {$cap_x + 10.84}] 0.3

# ramp on metal2 from the resistor's end under the row to a tab below the cap's gate strap,
# which is kept thin to clear the stripes above it
set ramp_top [expr {$cap_gate - 0.11}]
rect metal1 [expr {$ramp_x - 0.2}] [expr {$ramp_top - 0.22}] [expr {$ramp_x + 0.2}] [expr {$cap_gate + 0.1}]
via via1 $ramp_x $ramp_top
vwire metal2 $ramp_x [expr {5.44 - 0.23}] [expr {$ramp_top + 0.23}]

# stretch resistor, 12 units of rppd 0.5 um by 3.57 um above the cap and right of the string,
# and 14 units of 0.5 um by 5.32 um under the row, each array in its own ring. The units are in
# series by metal1 bars that alternate between their top and bottom contacts. vdd enters the
# upper array at its left end, whose right end drops along x 56 and y 2.5 to the left end of
# the lower array, and ramp leaves the lower array at its right end

# place a generated cell by its ring, whose outer lower left corner goes to x y
proc ring_at {name x y} {
    select cell $name
    set b [box values]
    move [expr {$x - 0.31 - [lindex $b 0]}]um [expr {$y - 0.31 - [lindex $b 1]}]um
}

# metal1 bars for a zigzag of n units at x0 + 0.98 i, with contacts at ytop and ybot; the end
# units get pads large enough for a via
proc zigzag {x0 n ytop ybot} {
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i % 2 == 0} { set y $ybot } else { set y $ytop }
        set xa [expr {$x0 + 0.98 * $i - 0.23}]
        set xb [expr {$x0 + 0.98 * ($i + 1) + 0.23}]
        rect metal1 $xa [expr {$y - 0.145}] $xb [expr {$y + 0.145}]
    }
}
proc contact_pad {x y} {
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.18}] [expr {$x + 0.23}] [expr {$y + 0.18}]
    via via1 $x $y
}

# upper array, ring from x 41.6 y 26.2
set upper_x [expr {41.6 + 0.96}]
set upper_top [expr {26.2 + 2.925 + 2.065}]
set upper_bot [expr {26.2 + 2.925 - 2.065}]
box 0um 0um 0um 0um
magic::gencell sg13g2::rppd upper w 0.5 l 3.57 bar 0 guard 1 vias 0 nx 12
ring_at upper 41.6 26.2
zigzag $upper_x 12 $upper_top $upper_bot
contact_pad $upper_x $upper_top
set upper_end [expr {$upper_x + 0.98 * 11}]
contact_pad $upper_end $upper_top

# its ring to the string's ring, both on vss
rect metal1 41.04 29.0 41.83 29.3

# lower array, ring from x 33.6 y -1.3
set lower_x [expr {33.6 + 0.96}]
set lower_top [expr {-1.3 + 3.8 + 2.94}]
set lower_bot [expr {-1.3 + 3.8 - 2.94}]
box 0um 0um 0um 0um
magic::gencell sg13g2::rppd lower w 0.5 l 5.32 bar 0 guard 1 vias 0 nx 14
ring_at lower 33.6 -1.3
zigzag $lower_x 14 $lower_top $lower_bot
contact_pad $lower_x $lower_top
set lower_end [expr {$lower_x + 0.98 * 13}]
contact_pad $lower_end $lower_top

# its ring to the vss bar of M86
rect metal1 48.03 1.7 49.3 1.95

# the drop from the upper array to the lower one, clear of R28 on the right and of M86 below
hwire metal2 $upper_top [expr {$upper_end - 0.23}] [expr {56.0 + 0.13}]
vwire metal2 56.0 2.37 [expr {$upper_top + 0.13}]
hwire metal2 2.5 [expr {$lower_x - 0.13}] [expr {56.0 + 0.13}]
vwire metal2 $lower_x 2.37 [expr {$lower_top + 0.23}]

# ramp from the lower array's right end to x 48.75
hwire metal2 $lower_top [expr {$lower_end - 0.23}] [expr {$ramp_x + 0.13}]

# filter: R28 on the right edge, outside the cap, so that its vth end reaches the top plate
# through a via stack of its own; held at its top

set xr 57.5
set yr 11.2
box [expr {$xr - 0.99}]um [expr {$yr - 10.87}]um [expr {$xr - 0.99}]um [expr {$yr - 10.87}]um
magic::gencell sg13g2::rppd R28 w 0.5 l 19.4 bar 0 guard 1 vias 0
set r_top [expr {$yr + 9.94}]
set r_bot [expr {$yr - 9.94}]
vwire metal3 $xr [expr {$t_held - 0.13}] [expr {$r_top - 0.2}]
via via2 $xr [expr {$r_top - 0.43}]
rect metal1 [expr {$xr - 0.23}] [expr {$r_top - 0.2}] [expr {$xr + 0.23}] [expr {$r_top + 0.2}]
via via1 $xr $r_top
vwire metal2 $xr [expr {$r_top - 0.66}] [expr {$r_top + 0.23}]
rect metal1 [expr {$xr - 0.23}] [expr {$r_bot - 0.2}] [expr {$xr + 0.23}] [expr {$r_bot + 0.2}]
via via1 $xr $r_bot
vwire metal2 $xr [expr {$r_bot - 0.23}] 2.5

# R28's ring and M86 to the vss bar
rect metal1 53.56 [expr {$yr - 10.9}] [expr {$xr - 0.5}] [expr {$yr - 10.61}]
rect metal1 53.56 [expr {$yr - 10.77}] 53.82 1.95

# supplies: row rails joined by metal4 spines, vdd at x 2.0 and 45.0, vss at x 2.8 and 49.5

proc stack {name bottom top x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::via $name metalbot $bottom metaltop $top nxcuts 1 nycuts 1
    select cell $name
    set b [box values]
    move [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]um [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]um
}

# left ends of the tree rows
foreach {row yn yp} [list a $yn_a $yp_a b $yn_b $yp_b c $yn_c $yp_c] {
    hwire metal1 [expr {$yp + 2.85}] 1.7 4.7 0.4
    hwire metal1 [expr {$yn - 1.1}] 1.7 4.7 0.4
    stack vdd_$row metal1 metal4 2.0 [expr {$yp + 2.85}]
    stack vss_$row metal1 metal4 2.8 [expr {$yn - 1.1}]
}
rect nwell 1.4 [expr {$yp_c - 2.31}] 4.5 [expr {$yp_c + 3.45}]
rect nwell 1.4 [expr {$yp_b - 2.31}] 4.5 [expr {$yp_b + 3.45}]
rect nwell 1.4 [expr {$yp_a - 2.31}] 4.5 [expr {$yp_a + 3.45}]

# string ring to vss, string top (units 25 and 26) to vdd
stack vss_string metal1 metal4 3.4 [expr {$sy - 2.79}]
stack vdd_string metal1 metal4 39.5 $top_y

# logic rails, M85's gate (vdd) and M86 (vss)
stack vdd_logic metal1 metal4 45.0 $vdd_l
stack vdd_m85 metal1 metal4 45.0 [expr {$y85 + 0.205}]
stack vss_logic metal1 metal4 49.5 $vss_l
stack vss_m86 metal1 metal4 49.5 [expr {$y86 - 0.1}]

# the stretch cap's vdd bar and the upper end of the stretch resistor
stack vdd_cap metal1 metal4 45.0 $cap_bar
vwire metal2 $upper_x [expr {$upper_top - 0.23}] [expr {$top_y + 0.13}]
stack vdd_upper metal2 metal4 $upper_x $top_y

vwire metal4 2.0 [expr {$yp_c + 2.5}] [expr {$top_y + 0.2}] 0.4
vwire metal4 2.8 -1.8 [expr {$sy - 2.59}] 0.4
hwire metal4 [expr {$sy - 2.79}] 2.6 3.6 0.4
hwire metal4 $top_y 1.8 45.2 0.4
vwire metal4 45.0 [expr {$y85}] [expr {$top_y + 0.2}] 0.4
vwire metal4 49.5 -1.8 [expr {$pl + 0.3}] 0.4
# the vss spines meet on metal3 below the block, so that the codes, hold and freeze leave the
# block downwards on metal4 across it
hwire metal3 -1.6 2.6 49.7 0.4
via via3 2.8 -1.6
via via3 49.5 -1.6

# filter cap over the whole block (the cap layers clear every device and wire below metal5),
# top plates to vth: C2, a 25.8 um square on the left, and C2C above C2B, 25.8 um by 12 um
# each, on the right, their plates 0.6 um apart. All three take their bottom plates to vdd
# through the vdd spines at x 2 and 45, so that `vth` follows a supply ripple as `sig` does

box 0.5um 0.5um 0.5um 0.5um
magic::gencell sg13g2::cap_cmim C2 w 25.8 l 25.8
box 28.1um 0.5um 28.1um 0.5um
magic::gencell sg13g2::cap_cmim C2B w 25.8 l 12.0
box 28.1um 14.3um 28.1um 14.3um
magic::gencell sg13g2::cap_cmim C2C w 25.8 l 12.0
rect metal6 26.0 1.3 29.0 26.7
foreach {x y} {2.0 10.0 2.0 20.0 45.0 20.0 45.0 26.0 45.0 8.5 45.0 11.0} {
    stack c2_$x$y metal4 metal5 $x $y
}
rect metal6 53.0 1.3 58.4 2.94
stack vth_top metal5 metal6 $xr 2.12
stack vth_down metal2 metal5 $xr 2.12

# marks and ports

# Magic leaves EXTBlock out of the rppd's GDS, so it is given here as a mask hint over the
# string and R28, 0.18 um beyond their poly
set xb1 [expr {[ux 0] - 0.68}]
set xb2 [expr {[ux 26] + 0.68}]
set upper_y [expr {26.2 + 2.925}]
set lower_y [expr {-1.3 + 3.8}]
property MASKHINTS_EXTBLOCK "$xb1 [expr {$sy - 2.41}] $xb2 [expr {$sy + 2.41}] [expr {$xr - 0.43}] [expr {$yr - 10.31}] [expr {$xr + 0.43}] [expr {$yr + 10.31}] [expr {$upper_x - 0.43}] [expr {$upper_y - 2.395}] [expr {$upper_end + 0.43}] [expr {$upper_y + 2.395}] [expr {$lower_x - 0.43}] [expr {$lower_y - 3.27}] [expr {$lower_end + 0.43}] [expr {$lower_y + 3.27}]"

proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
port_label sig metal1 [expr {[ux 0] + 0.74}] $bot_y
port_label code0 metal2 $strap_a [expr {$yn_a + 1.0}]
port_label code1 metal2 $strap_b [expr {$yn_b + 1.0}]
port_label code2 metal2 $strap_c [expr {$yn_c + 1.0}]
port_label code3 metal2 $strap_d [expr {$yn_c + 1.0}]
port_label hold metal3 42.0 $t_hold
port_label freeze metal3 44.0 $t_freeze
port_label vth metal2 $xr 1.8
port_label vdd metal4 45.0 20.0
port_label vss metal4 49.5 3.0

select top cell
writeall force
gds write threshold_generator
quit -noprompt
