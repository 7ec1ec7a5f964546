output_stage_gain: small-signal gain from a to sig at the idle drop, output stage alone with the channel's loads
.param code=0 supply_start=1 supply_ramp=1n
.include benches/fixture_supply.spice
.include benches/fixture_codes.spice
.include build/xschem/bias.spice
.include build/xschem/threshold_generator.spice
.include build/xschem/comparator.spice
xbias ibias vbn vbp vbg vdd 0 bias

* a through the input stage's level-shift rppd
va adrive 0 dc 0.55
xrls adrive a 0 rppd w=0.5u l=38u m=1 b=0
xw_a a 0 cparasitic c=8f

xdut a sig sense vbg vdd 0 output_stage

* sense into the input stage's MPS diode, sig into the string and the comparator
xmps sense sense vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1
xw_sense sense 0 cparasitic c=10f
xthreshold sig code0 code1 code2 code3 out vth freeze vdd 0 threshold_generator
xcomparator sig vth out vbn vdd 0 comparator
xw_sig sig 0 cparasitic c=15f
xtdc out_tdc out vdd 0 sg13g2_inv_1
cout out 0 50f
xhold freeze_load freeze vdd 0 sg13g2_inv_1

.control
* the level-shift servo holds sig idle_drop below vdd; the sweep finds that level of a
dc va 0.45 0.75 1m
let idle_out = v(sig)
let idle_drop = v(vdd) - v(sig)
let idle_target = 0.25
.endc
.include benches/measure/idle_gain.ctl
.control
let a_idle_mv = idle_level*1e3
echo "gain = $&idle_gain"
echo "a_idle_mv = $&a_idle_mv"
.endc
.end
