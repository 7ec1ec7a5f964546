model output stage: sig against a, with the threshold string and the comparator as its load
* front_level is the idle level of a in the channel at this corner
.param supply_start=1 supply_ramp=1n
.include benches/fixture_supply.spice
xbias ibias vbn vbp vbg vdd 0 bias
xdut a sig sense vbg vdd 0 output_stage
xthreshold sig 0 0 0 0 0 vth freeze vdd 0 threshold_generator
xcomparator sig vth out vbn vdd 0 comparator

* the sense drain is held at vdd, as the input stage's diode holds it near there; its branch
* carries no current of sig
vsense sense vdd 0
vfront a step {front_level}
vstep step 0 0
cout out 0 60f

.control
option numdgt=10
set wr_singlescale
set wr_vecnames
dc vstep -0.4 0.05 1m
let front = v(a)
let sig = v(sig)
let supply = v(vdd)
wrdata output_stage.txt front sig supply
.endc
.end
