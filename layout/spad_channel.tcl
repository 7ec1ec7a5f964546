# spad_channel: the top cell of the SPAD timing channel. It places the five leaves from their
# GDS in build/layout and draws the wires between them, the two loop closures, the supply
# straps and the ports. All coordinates are in um in the top cell.
#
# Floorplan (signal flows left to right):
#   left:   the input stage, the anode pin on its left edge (x 2.0 to 89.7, y 4.0 to 93.8)
#   gap:    x 89.7 to 94.0, one metal4 track each for a, sense, vbg, vbp and vbn
#   right:  the threshold generator at the bottom (y 4.0 to 38.2), the bias and the comparator
#           above it (y 40.0), the output stage above those (y 73.5), out on the right edge
#   bottom: a channel y 0 to 4 with the vss strap (metal2), the bias lines and freeze (metal3)
#           into the input stage's bottom pins, and the code pins (metal4) at the edge
#   top:    the vdd strap (metal4) and the positive loop's closure (metal5 to top metal1)
# The bias sits beside the comparator rather than under the input stage: under it, it would add
# its 24 um height to the whole width; beside, it fills the column that the threshold
# generator's width sets anyway.

file delete -force spad_channel.mag
# the leaves are read from their GDS as they are, so that their mask hints survive
gds readonly true
foreach leaf {input_stage bias output_stage threshold_generator comparator} {
    gds read $leaf.gds
}
load spad_channel
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# vertical and horizontal wires of width w centred on a line
proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
}
proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]
}

# a 0.26 um via with both metals 0.4 um square around it, above the minimum area of each
proc via {cut x y} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
        via4 {metal4 metal5}} $cut]
    foreach metal $metals {
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect $cut [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a via3 onto a metal3 track of a leaf, whose neighbours leave no room for a wider metal3 pad
proc via_on_track {x y} {
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a column of vias from metal a to metal b (1 to 5) at one point
proc stack {x y a b} {
    for {set m $a} {$m < $b} {incr m} {
        via via$m $x $y
    }
}

# the kit's via generator, for the top via, whose cut and enclosures are large
proc kit_via {name bottom top x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::via $name metalbot $bottom metaltop $top nxcuts 1 nycuts 1
    select cell $name
    set b [box values]
    move [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]um [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]um
}

proc place {leaf name x y} {
    getcell $leaf child 0 0 parent ${x}um ${y}um
    identify $name
}

# leaf origins in the top cell; each leaf's own coordinates plus these give its pins here
set xi 2.2;   set yi 4.2
set xt 93.66; set yt 5.8
set xb 93.93; set yb 39.93
set xc 116.43; set yc 39.93
set xo 93.93; set yo 73.43

place input_stage xfront $xi $yi
place threshold_generator xthreshold $xt $yt
place bias xbias $xb $yb
place comparator xcomparator $xc $yc
place output_stage xout $xo $yo

# ---- the loops, each closed by one short wire beside the input stage

# shunt loop: o and fb leave the input stage's left edge on metal4 1.2 um apart; a bar outside
# the edge joins them, clear of the stage's vdd metal4 that starts 0.27 um above fb
rect metal4 [expr {$xi - 1.0}] [expr {$yi + 27.47}] [expr {$xi - 0.4}] [expr {$yi + 28.93}]
rect metal4 [expr {$xi - 0.4}] [expr {$yi + 27.47}] [expr {$xi - 0.2}] [expr {$yi + 27.73}]
rect metal4 [expr {$xi - 0.4}] [expr {$yi + 28.67}] [expr {$xi - 0.2}] [expr {$yi + 28.93}]

# positive loop: p (metal5) and pg (top metal1) leave the top edge side by side; both run up
# past the vdd strap, and a metal5 bar with the top via joins them there
set ytop [expr {$yi + 89.4}]
rect metal5 [expr {$xi + 27.0}] $ytop [expr {$xi + 28.2}] 97.0
rect metal6 [expr {$xi + 23.18}] $ytop [expr {$xi + 24.82}] 97.0
rect metal5 [expr {$xi + 23.18}] 95.6 [expr {$xi + 28.2}] 97.0
kit_via pg_join metal5 metal6 [expr {$xi + 24.0}] 96.3

# ---- the anode pin: the input stage's metal3 pad, carried to the left edge
rect metal3 0.0 [expr {$yi + 4.3}] [expr {$xi + 0.3}] [expr {$yi + 11.25}]

# ---- a and sense, from the input stage's right edge to the output stage's left edge, on the
# two leftmost tracks of the gap; a goes down to metal1 to meet the gate strip of M6
set x_a 90.3
set x_sense 90.9
set y_a_in [expr {$yi + 28.4}]
set y_sense_in [expr {$yi + 23.9}]
set y_a_out [expr {$yo + 2.57}]
set y_sense_out [expr {$yo + 6.35}]
hwire metal4 $y_a_in [expr {$xi + 87.3}] [expr {$x_a + 0.15}]
vwire metal4 $x_a [expr {$y_a_in - 0.15}] [expr {$y_a_out + 0.15}]
stack $x_a $y_a_out 1 4
hwire metal1 $y_a_out $x_a [expr {$xo + 0.4}]
hwire metal4 $y_sense_in [expr {$xi + 87.3}] [expr {$x_sense + 0.15}]
vwire metal4 $x_sense [expr {$y_sense_in - 0.15}] [expr {$y_sense_out + 0.15}]
via via3 $x_sense $y_sense_out
hwire metal3 $y_sense_out $x_sense [expr {$xo + 0.4}] 0.26

# ---- bias lines: from the bias block's metal3 pins (one row at y 9.0 of the bias) to the gap
# tracks, down to the bottom channel and along it on metal3 into the input stage's bottom pins;
# the pin furthest right takes the highest jog and the track furthest left, so nothing crosses
set y_pins [expr {$yb + 9.0}]
set x_vbn [expr {$xb + 1.34}]
set x_vbp [expr {$xb + 2.03}]
set x_ibias [expr {$xb + 4.01}]
set x_vbg [expr {$xb + 7.17}]
set t_vbg 91.5
set t_vbp 92.1
set t_vbn 92.7
set y_vbn 1.2
set y_vbg 1.8
set y_vbp 2.4
set y_freeze 3.0
set y_out 2.0

foreach x [list $x_vbn $x_vbp $x_vbg] {
    via via3 $x $y_pins
}
hwire metal4 $y_pins $t_vbn $x_vbn
vwire metal4 $t_vbn $y_vbn [expr {$y_pins + 0.15}]
set j_vbp [expr {$y_pins + 1.6}]
vwire metal4 $x_vbp $y_pins [expr {$j_vbp + 0.15}]
hwire metal4 $j_vbp $t_vbp [expr {$x_vbp + 0.15}]
vwire metal4 $t_vbp $y_vbp [expr {$j_vbp + 0.15}]
set j_vbg [expr {$y_pins + 2.6}]
vwire metal4 $x_vbg $y_pins [expr {$j_vbg + 0.15}]
hwire metal4 $j_vbg $t_vbg [expr {$x_vbg + 0.15}]
vwire metal4 $t_vbg $y_vbg [expr {$j_vbg + 0.15}]

# along the bottom channel on metal3, up into the stubs (metal3) at the input stage's bottom
foreach {net t y x} [list vbn $t_vbn $y_vbn [expr {$xi + 47.0}] vbg $t_vbg $y_vbg [expr {$xi + 48.5}] \
                         vbp $t_vbp $y_vbp [expr {$xi + 50.0}]] {
    via via3 $t $y
    hwire metal3 $y [expr {$x - 0.15}] $t
    vwire metal3 $x [expr {$y - 0.15}] [expr {$yi + 0.1}] 0.26
}

# vbg also feeds the output stage's cascode gates at its top edge, straight up the bias pin's
# column over the bias and the output stage, neither of which uses metal4 there
set y_vbg_out [expr {$yo + 11.05}]
vwire metal4 $x_vbg $j_vbg [expr {$y_vbg_out + 0.15}]
hwire metal4 $y_vbg_out [expr {$xo + 2.24}] [expr {$x_vbg + 0.15}]
rect metal1 [expr {$xo + 2.11}] [expr {$yo + 10.4}] [expr {$xo + 2.37}] [expr {$y_vbg_out + 0.19}]
stack [expr {$xo + 2.24}] $y_vbg_out 1 4

# vbn also biases the comparator's tail and buffer sources: on metal5 from the bias pin, under
# the bias and over to the comparator's vbn gate strip, which it meets through a full stack
set x_vbn_cmp [expr {$xc + 15.5}]
set y_vbn_cmp [expr {$yc + 13.3}]
set y_vbn_m5 [expr {$yb + 6.1}]
via via4 $x_vbn $y_pins
vwire metal5 $x_vbn $y_vbn_m5 [expr {$y_pins + 0.15}]
hwire metal5 $y_vbn_m5 [expr {$x_vbn - 0.15}] [expr {$x_vbn_cmp + 0.15}]
vwire metal5 $x_vbn_cmp $y_vbn_m5 [expr {$y_vbn_cmp + 0.15}]
rect metal1 [expr {$x_vbn_cmp - 0.13}] [expr {$y_vbn_cmp - 0.19}] [expr {$x_vbn_cmp + 0.13}] [expr {$yc + 14.1}]
stack $x_vbn_cmp $y_vbn_cmp 1 5

# ibias: the bias block's input, on metal5 straight up to the top edge
stack $x_ibias $y_pins 3 5
vwire metal5 $x_ibias $y_pins 97.0

# ---- sig: from the output stage's right edge down to the comparator's inp and on to the top
# of the threshold string, which it reaches through the string's dummy strap (metal2)
set x_sig_out 122.0
set y_sig_out [expr {$yo + 6.85}]
set x_inp [expr {$xc + 1.0}]
set y_in_cmp [expr {$yc + 17.75}]
set y_over 72.0
set y_under 39.1
set x_sig_thr [expr {$xt + 1.76}]
hwire metal2 $y_sig_out [expr {$xo + 27.2}] [expr {$x_sig_out + 0.19}] 0.26
stack $x_sig_out $y_sig_out 2 4
vwire metal4 $x_sig_out $y_over [expr {$y_sig_out + 0.15}]
hwire metal4 $y_over $x_inp [expr {$x_sig_out + 0.15}]
vwire metal4 $x_inp $y_under $y_over
via via3 $x_inp $y_in_cmp
hwire metal4 $y_under $x_sig_thr [expr {$x_inp + 0.15}]
vwire metal2 $x_sig_thr [expr {$yt + 31.6}] [expr {$y_under + 0.19}] 0.26
stack $x_sig_thr $y_under 2 4

# ---- vth: from the threshold generator's filter output (metal4 stub at its right edge) up the
# right side to the comparator's inn
set x_vth 152.7
set y_vth [expr {$yt + 2.12}]
set x_inn [expr {$xc + 10.2}]
hwire metal4 $y_vth [expr {$xt + 57.5}] [expr {$x_vth + 0.15}]
vwire metal4 $x_vth [expr {$y_vth - 0.15}] [expr {$y_under + 0.15}]
hwire metal4 $y_under $x_inn [expr {$x_vth + 0.15}]
vwire metal4 $x_inn [expr {$y_under - 0.15}] $y_in_cmp
via via3 $x_inn $y_in_cmp

# ---- out: to the right edge, and down the right side and back along the bottom channel to
# the threshold generator's hold pin, which faces down because its vdd line closes the top
set x_out_pin [expr {$xc + 32.6}]
set y_out_pin [expr {$yc + 21.0}]
set x_out 153.8
set x_hold [expr {$xt + 42.0}]
set y_hold [expr {$yt + 14.28}]
via via3 $x_out_pin $y_out_pin
hwire metal4 $y_out_pin $x_out_pin 156.0
vwire metal4 $x_out $y_out $y_out_pin
via via3 $x_out $y_out
hwire metal3 $y_out $x_hold $x_out
via via3 $x_hold $y_out
vwire metal4 $x_hold $y_out $y_hold
via_on_track $x_hold $y_hold

# ---- freeze: from the threshold generator down and along the bottom channel into the input
# stage's hold pin
set x_freeze [expr {$xt + 44.0}]
set y_freeze_pin [expr {$yt + 12.28}]
set x_hold_in [expr {$xi + 51.5}]
via_on_track $x_freeze $y_freeze_pin
vwire metal4 $x_freeze $y_freeze $y_freeze_pin
via via3 $x_freeze $y_freeze
hwire metal3 $y_freeze [expr {$x_hold_in - 0.15}] $x_freeze
vwire metal3 $x_hold_in [expr {$y_freeze - 0.15}] [expr {$yi + 0.1}] 0.26

# ---- codes: each from its strap (metal2) up to metal4, right to its own column and down to the
# bottom edge; the top pin takes the column furthest right, so no column crosses a jog
foreach {code xl yl col} {code2 5.665 2.88 101.5 code1 6.175 11.58 102.5 code0 6.685 20.28 103.5 code3 32.305 2.88 0} {
    set x [expr {$xt + $xl}]
    set y [expr {$yt + $yl}]
    stack $x $y 2 4
    if {$col == 0} {
        vwire metal4 $x 0.0 $y
        set col $x
    } else {
        hwire metal4 $y $x [expr {$col + 0.15}]
        vwire metal4 $col 0.0 [expr {$y + 0.15}]
    }
    box ${col}um 0.3um ${col}um 0.3um
    label $code c metal4
}

# ---- supplies

# vdd: a metal4 strap along the top. The input stage's vdd metal4 runs into it; the output
# stage and the bias rise to it on metal4; the threshold generator and the comparator reach it
# through a metal5 spine on the right, which lands on the threshold generator's metal4 vdd line
rect metal4 0.0 94.6 156.0 96.2
rect metal4 [expr {$xi + 1.0}] $ytop [expr {$xi + 3.0}] 94.6
set x_vdd_out [expr {$xo + 1.0}]
set y_vdd_out [expr {$yo + 9.79}]
stack $x_vdd_out $y_vdd_out 2 4
vwire metal4 $x_vdd_out $y_vdd_out 94.6 0.4
set x_vdd_bias [expr {$xb + 15.0}]
set y_vdd_bias [expr {$yb + 23.3}]
stack $x_vdd_bias $y_vdd_bias 1 4
vwire metal4 $x_vdd_bias $y_vdd_bias 94.6 0.4
rect metal5 138.0 37.1 141.0 96.2
foreach y {95.0 95.8} {
    foreach x {138.6 139.5 140.4} {
        via via4 $x $y
    }
}
via via4 [expr {$xt + 44.6}] [expr {$yt + 31.64}]
set x_vdd_cmp [expr {$xc + 20.0}]
set y_vdd_cmp [expr {$yc + 29.8}]
stack $x_vdd_cmp $y_vdd_cmp 1 4
hwire metal4 $y_vdd_cmp $x_vdd_cmp 139.5 0.4
via via4 139.5 $y_vdd_cmp

# vss: a metal2 strap along the bottom, a metal3 spine up the right edge, and metal2 lines under
# the bias with the comparator and under the output stage, each with metal1 drops into the
# leaves' substrate rows; the input stage's metal2 vss band takes drops straight from the strap
rect metal2 0.0 0.3 156.0 0.9
rect metal3 154.8 0.3 155.2 72.8
foreach y {0.6 38.9 72.6} {
    via via2 155.0 $y
}
foreach x {10.0 30.0 45.0 70.0 86.0} {
    vwire metal2 $x 0.3 [expr {$yi + 1.5}] 0.4
}
foreach x {97.0 142.0} {
    vwire metal2 $x 0.3 [expr {$yt - 1.6}] 0.26
    via via2 $x [expr {$yt - 1.6}]
}
hwire metal2 38.9 97.0 155.2 0.4
foreach x {104.0 125.0 145.0} {
    vwire metal1 $x 38.7 [expr {$yb + 0.6}] 0.4
    via via1 $x 38.9
}
hwire metal2 72.6 94.5 155.2 0.4
foreach x {100.0 110.0 118.0} {
    vwire metal1 $x 72.4 [expr {$yo + 0.5}] 0.4
    via via1 $x 72.6
}

# ---- ports, on metal in the top cell
proc port {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
port in metal3 0.5 [expr {$yi + 7.8}]
port out metal4 155.6 $y_out_pin
port ibias metal5 $x_ibias 96.6
port vdd metal4 60.0 95.4
port vss metal2 60.0 0.6

select top cell
gds write spad_channel
quit -noprompt
