loops: shunt and positive loop return ratios by Tian's injection, and a closed-loop step
.param code=0 t1=1 p1=0 t2=1 p2=0 acmag=0 supply_start=1 supply_ramp=1n
.include netlist/spad_channel.spice
.include benches/fixture.spice
xdut in out code0 code1 code2 code3 ibias o fb p pg vdd 0 spad_channel_open

* shunt-loop probe between o and fb, positive-loop probe between p and pg;
* a probe's inductor is set to 1 H to open that loop at AC while keeping its DC path
vshunt o fbx dc 0 ac 0
ishunt 0 fbx dc 0 ac 0
lshunt fbx fb 1p
vpos p pgx dc 0 ac 0
ipos 0 pgx dc 0 ac 0
lpos pgx pg 1p
istep 0 in dc 0 pulse(0 20u 2n 50p 50p 20n 40n)

.control
* shunt loop, positive loop closed
alter vshunt ac = 1
ac dec 20 100k 20g
let tv = -v(o)/v(fbx)
alter vshunt ac = 0
alter ishunt ac = 1
ac dec 20 100k 20g
let tian_tv = ac1.tv
let tian_iy = i(vshunt)
.endc
.include benches/measure/tian.ctl
.include benches/measure/margin.ctl
.include benches/measure/crossings.ctl
.control
meas ac shunt_dc find tian_mag at=100k
alter ishunt ac = 0

* shunt loop, positive loop open
alter lpos = 1
alter vshunt ac = 1
ac dec 20 100k 20g
let tv = -v(o)/v(fbx)
alter vshunt ac = 0
alter ishunt ac = 1
ac dec 20 100k 20g
let tian_tv = ac3.tv
let tian_iy = i(vshunt)
.endc
.include benches/measure/tian.ctl
.include benches/measure/margin.ctl
.control
alter ishunt ac = 0
alter lpos = 1p

* positive loop, shunt loop closed
alter vpos ac = 1
ac dec 20 100k 20g
let tv = -v(p)/v(pgx)
alter vpos ac = 0
alter ipos ac = 1
ac dec 20 100k 20g
let tian_tv = ac5.tv
let tian_iy = i(vpos)
.endc
.include benches/measure/tian.ctl
.include benches/measure/positive.ctl
.control
meas ac pos_closed max tian_mag
alter ipos ac = 0

* positive loop, shunt loop open
alter lshunt = 1
alter vpos ac = 1
ac dec 20 100k 20g
let tv = -v(p)/v(pgx)
alter vpos ac = 0
alter ipos ac = 1
ac dec 20 100k 20g
let tian_tv = ac7.tv
let tian_iy = i(vpos)
.endc
.include benches/measure/tian.ctl
.control
meas ac pos_open max tian_mag
alter ipos ac = 0
alter lshunt = 1p

* closed-loop step of 20 uA into the anode pin;
* the loops settle within a nanosecond, the AC-coupled positive loop and the servos move o later
tran 1p 5n 0 10p
meas tran o_before avg v(o) from=1n to=2n
meas tran o_after avg v(o) from=3.5n to=4n
meas tran o_min min v(o) from=2n to=3.5n
meas tran gate_dc avg v(pg) from=1n to=2n
meas tran vbg_dc avg v(xdut.vbg) from=1n to=2n
let gate_offset_mv = (gate_dc - vbg_dc)*1e3
let step_overshoot_pct = 100*(o_after - o_min)/(o_before - o_after)
let r1_gate = v(vdd) - v(in)
meas tran r1_vgs_v avg r1_gate from=1n to=2n
let shunt_pm_deg = ac2.margin_deg
let shunt_unstable_crossings = ac2.crossings_count
let positive_gain_closed = ac6.positive_real
let shunt_fc = ac2.margin_fc/1e9
let shunt_dc = ac2.shunt_dc
let shunt_pm_positive_open_deg = ac4.margin_deg
let larger_a = ac6.pos_closed
let larger_b = ac8.pos_open
.endc
.include benches/measure/larger.ctl
.control
echo "shunt_pm_deg = $&shunt_pm_deg"
echo "shunt_crossover_ghz = $&shunt_fc"
echo "shunt_dc_gain = $&shunt_dc"
echo "shunt_pm_positive_open_deg = $&shunt_pm_positive_open_deg"
echo "shunt_unstable_crossings = $&shunt_unstable_crossings"
echo "positive_gain = $&larger"
echo "positive_gain_closed = $&positive_gain_closed"
echo "positive_gain_shunt_closed = $&larger_a"
echo "positive_gain_shunt_open = $&larger_b"
echo "step_overshoot_pct = $&step_overshoot_pct"
echo "r1_vgs_v = $&r1_vgs_v"
echo "gate_offset_mv = $&gate_offset_mv"
.endc
.end
