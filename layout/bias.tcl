file delete -force bias.mag
load bias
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

# a mos from the kit's generator with its diffusion centred on cx cy, placed by the cell's
# origin; the generator draws the diffusion 0.095 um off the origin, away from a one-sided row
# of gate contacts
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

# an rppd centred on cx cy, with its contact heads as its only metal
proc resistor {name cx cy w l} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 vias 0
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def child 0 0 parent ${cx}um ${cy}um
    identify $name
}

# source and drain stripe i of a device with nf fingers at pitch l + 0.38, and its width
proc stripe {cx nf l i} { return [expr {$cx - $nf * ($l + 0.38) / 2 + $i * ($l + 0.38)}] }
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

# nmos row

# the mirror units MN1, MN0 and MN2 in one row, one orientation (source on the left), the
# reference MN0 in the middle; M1R beside them with its bottom on the same line
set yn 1.1
set mn_y [expr {$yn + 2.5}]
set x_mn1 1.34
set x_mn0 3.32
set x_mn2 5.30
set x_m1r 6.88
foreach name {MN1 MN0 MN2} x [list $x_mn1 $x_mn0 $x_mn2] {
    device $name sg13_lv_nmos $x "$mn_y" {w 5 l 1 nf 1} 1 0
}
set m1r_y [expr {$yn + 2.0}]
device M1R sg13_lv_nmos $x_m1r $m1r_y {w 4 l 0.2 nf 1} 1 0

# CF and CG share their middle stripe, both at vss
set x_cf 10.96
set x_cg [expr {$x_cf + 6.38}]
set cap_y [expr {$yn + 5.0}]
device CF sg13_lv_nmos $x_cf $cap_y {w 10 l 6 nf 1} 1 0
device CG sg13_lv_nmos $x_cg $cap_y {w 10 l 6 nf 1} 1 0
set cap_pad [expr {$yn + 10.22}]
gate_strip [expr {$x_cf - 2.98}] [expr {$x_cf + 2.98}] $cap_pad 1
gate_strip [expr {$x_cg - 2.98}] [expr {$x_cg + 2.98}] $cap_pad 1

set xw [expr {$x_cg + 3.64}]
ptap 0.1 0.1 $xw 0.7

# every source and cap stripe straight down to the vss rail
foreach x [list [stripe $x_mn1 1 1 0] [stripe $x_mn0 1 1 0] [stripe $x_mn2 1 1 0] \
               [expr {$x_cf - 3.19}] [expr {$x_cf + 3.19}] [expr {$x_cg + 3.19}]] {
    vwire metal1 $x 0.5 [expr {$yn + 0.1}]
}

# gates: MN0 and M1R are diodes, MN1 and MN2 meet on vbn over MN0's strip
set mn_pad [expr {$yn + 5.22}]
gate_strip [expr {$x_mn1 - 0.45}] [expr {$x_mn1 + 0.45}] $mn_pad 1
gate_strip [expr {$x_mn2 - 0.45}] [expr {$x_mn2 + 0.45}] $mn_pad 1
gate_strip [expr {$x_mn0 - 0.45}] [expr {[stripe $x_mn0 1 1 1] + 0.13}] $mn_pad 1
vwire metal1 [stripe $x_mn0 1 1 1] [expr {$yn + 4.8}] $mn_pad
set m1r_pad [expr {$yn + 4.22}]
gate_strip [expr {$x_m1r - 0.2}] [expr {[stripe $x_m1r 1 0.2 1] + 0.13}] $m1r_pad 1
vwire metal1 [stripe $x_m1r 1 0.2 1] [expr {$yn + 3.8}] $m1r_pad
set vbn_hop [expr {$mn_pad + 0.05}]
stack $x_mn1 $vbn_hop
via via1 $x_mn2 $vbn_hop
hwire metal2 $vbn_hop [expr {$x_mn1 - 0.13}] [expr {$x_mn2 + 0.13}] 0.37

# pmos row, one well with its tap along the top

set yp 12.7
set yp_top [expr {$yp + 10.0}]
set x_well 3.7
set x_mp0 4.5
set x_mp 8.21
set x_cq2 14.76
set well_right [expr {$x_cq2 + 3.65}]
rect nwell $x_well 11.9 $well_right 24.0
ntap [expr {$x_well + 0.3}] 23.0 [expr {$well_right - 0.3}] 23.6

# MP2 and MP1 as one four-finger device, ABBA: stripes 0 and 4 are MP2's drains, stripe 2
# MP1's, stripes 1 and 3 the shared vdd sources
set mp_y [expr {$yp + 5.0}]
device MP2_MP1 sg13_lv_pmos $x_mp $mp_y {w 10 l 1 nf 4} 0 1
device CQ2 sg13_lv_pmos $x_cq2 $mp_y {w 10 l 6 nf 1} 0 1
set mp0_y [expr {$yp_top - 2.0}]
device MP0 sg13_lv_pmos $x_mp0 $mp0_y {w 4 l 0.3 nf 1} 0 1

# one vq2 strip under MP2, MP1 and CQ2; MP2's drains drop onto it
set vq2_strip [expr {$yp - 0.22}]
gate_strip [expr {[stripe $x_mp 4 1 0] - 0.13}] [expr {$x_cq2 + 2.98}] $vq2_strip -1
foreach i {0 4} {
    vwire metal1 [stripe $x_mp 4 1 $i] $vq2_strip [expr {$yp + 0.2}]
}

# sources and cap stripes up to the tap
foreach x [list [stripe $x_mp 4 1 1] [stripe $x_mp 4 1 3] [expr {$x_cq2 - 3.19}] \
               [expr {$x_cq2 + 3.19}] [stripe $x_mp0 1 0.3 0]] {
    vwire metal1 $x [expr {$yp_top - 0.2}] 23.2
}

# MP0 is a diode
set mp0_pad [expr {$yp_top - 4.22}]
gate_strip [expr {$x_mp0 - 0.25}] [expr {[stripe $x_mp0 1 0.3 1] + 0.13}] $mp0_pad -1
vwire metal1 [stripe $x_mp0 1 0.3 1] $mp0_pad [expr {$yp_top - 3.8}]

# resistors left of the well: RG, then RF in two 10 um runs joined at the top
set r_y 17.6
set x_rg 0.75
set x_rf2 1.75
set x_rf1 2.75
resistor RG $x_rg $r_y 0.5 11
resistor RF_2 $x_rf2 $r_y 0.5 10
resistor RF_1 $x_rf1 $r_y 0.5 10
set rf_bot [expr {$r_y - 5.28}]
set rf_top [expr {$r_y + 5.28}]
set rg_bot [expr {$r_y - 5.78}]
set rg_top [expr {$r_y + 5.78}]
hwire metal1 $rf_top $x_rf2 $x_rf1 0.29

# Magic leaves EXTBlock out of the rppd's GDS: one block over the three, 0.18 um beyond the poly
property MASKHINTS_EXTBLOCK "[expr {$x_rg - 0.43}] [expr {$r_y - 6.11}] [expr {$x_rf1 + 0.43}] [expr {$r_y + 6.11}]"

# routing between the rows: metal3 risers, metal2 across

# vss: RG's foot down to MN1's source
set x_vss 0.65
via via1 $x_vss $rg_bot
via via1 $x_vss [expr {$yn + 4.5}]
vwire metal2 $x_vss [expr {$yn + 4.3}] $rg_bot

# vbn: up from MN1's gate to RF's foot, and across to CF's gate from over MN2
vwire metal3 $x_mn1 $vbn_hop $rf_bot
via via2 $x_mn1 $rf_bot
via via1 $x_rf2 $rf_bot
hwire metal2 $rf_bot [expr {$x_mn1 - 0.13}] [expr {$x_rf2 + 0.13}] 0.37
set vbn_run [expr {$cap_pad + 0.23}]
vwire metal2 $x_mn2 $vbn_hop $vbn_run
set x [expr {$x_cf - 2.6}]
via via1 $x [expr {$cap_pad + 0.08}]
hwire metal2 $vbn_run [expr {$x_mn2 - 0.13}] [expr {$x + 0.13}]

# ibias: MN0's drain up to RF's other foot
set x [stripe $x_mn0 1 1 1]
stack $x [expr {$yn + 4.5}]
vwire metal3 $x [expr {$yn + 4.5}] $rf_bot
via via2 $x $rf_bot
via via1 $x_rf1 $rf_bot
hwire metal2 $rf_bot [expr {$x_rf1 - 0.13}] [expr {$x + 0.13}] 0.37
set x_ibias $x

# vbp: MN1's drain up to the diode MP0
set x_vbp [stripe $x_mn1 1 1 1]
stack $x_vbp [expr {$yn + 3.9}]
vwire metal3 $x_vbp [expr {$yn + 3.9}] [expr {$mp0_pad + 0.03}]
hwire metal3 [expr {$mp0_pad - 0.1}] [expr {$x_vbp - 0.13}] [expr {$x_mp0 + 0.13}]
stack $x_mp0 [expr {$mp0_pad - 0.1}]

# vq2: MN2's drain up to the strip
set x [stripe $x_mn2 1 1 1]
stack $x [expr {$yn + 3.9}]
vwire metal3 $x [expr {$yn + 3.9}] $vq2_strip
stack $x $vq2_strip

# vbg: M1R's drain up to MP1's drain and across to CG's gate
set x_vbg [stripe $x_m1r 1 0.2 1]
set vbg_run [expr {$cap_pad + 0.58}]
set vbg_mp [expr {$yp + 0.5}]
stack $x_vbg [expr {$yn + 2.4}]
vwire metal3 $x_vbg [expr {$yn + 2.4}] [expr {$vbg_mp + 0.13}]
stack $x_mp $vbg_mp
hwire metal3 $vbg_mp [expr {$x_vbg - 0.13}] [expr {$x_mp + 0.13}]
set x [expr {$x_cg - 2.0}]
hwire metal3 $vbg_run [expr {$x_vbg - 0.13}] [expr {$x + 0.13}]
stack $x $vbg_run
vwire metal1 $x [expr {$cap_pad - 0.1}] [expr {$vbg_run + 0.185}]

# sg: M1R's source up the side of the pmos row to RG's head
set x_sg [stripe $x_m1r 1 0.2 0]
stack $x_sg [expr {$yn + 1.2}]
vwire metal3 $x_sg [expr {$yn + 1.2}] [expr {$rg_top + 0.13}]
hwire metal3 $rg_top [expr {$x_rg - 0.13}] [expr {$x_sg + 0.13}]
stack $x_rg $rg_top

proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
port_label ibias metal3 $x_ibias 9.0
port_label vbn metal3 $x_mn1 9.0
port_label vbp metal3 $x_vbp 9.0
port_label vbg metal3 $x_vbg 9.0
port_label vdd metal1 10.0 23.3
port_label vss metal1 10.0 0.4
port_label sg metal3 $x_sg 9.0

select top cell
writeall force
gds write bias
quit -noprompt
