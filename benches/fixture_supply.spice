* supply through 0.5 ohm, and the 50 uA bias reference drawn from it; ibias_scale is a corner
* parameter for the tolerance of the reference
.param ibias_scale=1
vsup vsupply 0 dc {vdd} pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
rsup vsupply vdd 0.5
iref vsupply ibias {50u*ibias_scale}
