comparator_delay: delay from a step to 10 mV of overdrive to the output's mid-rail crossing, comparator alone
.param vth_level={vdd-0.21} overdrive=10m underdrive=40m edge=70p supply_start=1 supply_ramp=1n
.include benches/fixture_supply.spice
.include build/xschem/bias.spice
xbias ibias vbn vbp vbg vdd 0 bias
xdut inp inn out vbn vdd 0 comparator

* sig through the output stage's load, from its idle level 40 mV below the lowest code to 10 mV
* above it, at about the slope of a 2 mA event
vsig sig 0 pwl(0 {vth_level-underdrive} 5n {vth_level-underdrive} {5n+edge} {vth_level+overdrive})
.include benches/fixture_comparator.spice

.save v(inp) v(inn) v(out) v(vdd)

.control
tran 0.5p 8n 0 0.5p
let delay_in = v(inp) - v(inn)
let delay_out = v(out)
let delay_level = mean(v(vdd))/2
let delay_from = 4n
.endc
.include benches/measure/delay.ctl
.control
echo "delay_10mv_ps = $&delay_ps"
.endc
.end
