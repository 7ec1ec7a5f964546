input_stage_zin: input impedance at the anode pin, input stage alone with both loops closed
.param supply_start=1 supply_ramp=1n
.include benches/fixture_supply.spice
.include build/xschem/bias.spice
.include build/xschem/output_stage.spice
xbias ibias vbn vbp vbg vdd 0 bias

* the SPAD: an ac current into 2 pF, 10 ohm to the pin
ispad 0 an dc 0 ac 1
cspad an 0 2p
rspad an in 10

* both loops closed: o to fb and p to pg, each one wire
xdut in a o o p p hold sense vbn vbp vbg vdd 0 input_stage

* hold held low by a gate, a and sense into the output stage, sig into the comparator's input
xhold hold vdd vdd 0 sg13g2_inv_1
xout a sig sense vbg vdd 0 output_stage
xw_sig sig 0 cparasitic c=110f

* wiring between the leaves
xw_in in 0 cparasitic c=30f
xw_a a 0 cparasitic c=8f
xw_o o 0 cparasitic c=10f
xw_p p 0 cparasitic c=8f
xw_sense sense 0 cparasitic c=10f
xw_vbn vbn 0 cparasitic c=20f
xw_vbp vbp 0 cparasitic c=15f
xw_vbg vbg 0 cparasitic c=10f

.control
* from two decades below the servo corners, so that their effect is included
ac dec 20 1k 2g
let zin_pin = v(in)
let zin_source = v(an)
let zin_series = 10
let zin_low = 1k
let zin_high = 500meg
.endc
.include benches/measure/zin.ctl
.control
echo "zin_max_ohm = $&zin_max_ohm"
.endc
.end
