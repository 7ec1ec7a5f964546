bias_levels: levels of the bias block alone, fed by the 50 uA reference and loaded as in the channel
.param supply_start=1 supply_ramp=1n
.include benches/fixture_supply.spice

xdut ibias vbn vbp vbg vdd 0 bias

* one unit of the input stage's sink on vbn, drain at the idle level of in
xunit unit vbn 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=1
vunit unit 0 dc 0.3

* the lines' wiring and the bias caps of the input stage
xw_vbn vbn 0 cparasitic c=20f
xw_vbp vbp 0 cparasitic c=15f
xw_vbg vbg 0 cparasitic c=10f
xcbn vbn 0 0 0 sg13_lv_nmos w=20u l=10u ng=2 m=1
xcbp vdd vbp vdd vdd sg13_lv_pmos w=26u l=10u ng=3 m=1

.control
op
let vbg_drop_mv = v(xdut.sg)*1e3
let unit_ratio = -i(vunit)/50u
echo "vbg_drop_mv = $&vbg_drop_mv"
echo "unit_ratio = $&unit_ratio"
echo "vbg_v = $&v(vbg)"
echo "vbn_v = $&v(vbn)"
echo "vbp_v = $&v(vbp)"
.endc
.end
