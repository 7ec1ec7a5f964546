supply: 50 mV steps of vdd in 1 ns at idle, lowest code, in every direction that stays inside 1.08 to 1.32 V
.param code=0 t1=1 p1=0 t2=1 p2=0 acmag=0 direction=1
* a step that would leave the supply range (1 mV of slack) becomes a run with no step
.param dv_up={vdd + 0.05 <= 1.321 ? 0.05 : 0} dv_down={vdd - 0.05 >= 1.079 ? -0.05 : 0}
.include netlist/spad_channel.spice
.include benches/fixture_codes.spice
.include benches/fixture_spad.spice
xdut in out code0 code1 code2 code3 ibias vdd 0 spad_channel

* the supply, through 0.5 ohm, steps at 2 us, up or down as direction says
.param dv={direction > 0 ? dv_up : dv_down}
vsup vsupply 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.001u {vdd+dv} 4u {vdd+dv})
rsup vsupply vdd 0.5
iref vsupply ibias 50u

.save v(out) v(vdd) v(xdut.xcore.sig) v(xdut.xcore.vth)

* step up
.control
alterparam direction = 1
reset
tran 0.1n 4u 1.5u 0.2n
let edge_wave = v(out)
let edge_level = mean(v(vdd))/2
let edge_t1 = 1.9u
let edge_t2 = 2u
let supply_gap = v(xdut.xcore.vth) - v(xdut.xcore.sig)
meas tran gap_up min supply_gap from=2u to=4u
meas tran vdd_up_before avg v(vdd) from=1.9u to=2u
meas tran vdd_up_after avg v(vdd) from=3.9u to=4u
.endc
.include benches/measure/edges.ctl
.control
let errors_up = (abs(edges_before) gt 0.5) + (abs(edges_first) gt 0.5) + (abs(edges_second) gt 0.5)
let step_up_mv = (vdd_up_after - vdd_up_before)*1e3
set gap_up_s = "$&gap_up"
set errors_up_s = "$&errors_up"
set step_up_s = "$&step_up_mv"
.endc

* step down
.control
alterparam direction = -1
reset
tran 0.1n 4u 1.5u 0.2n
let edge_wave = v(out)
let edge_level = mean(v(vdd))/2
let edge_t1 = 1.9u
let edge_t2 = 2u
let supply_gap = v(xdut.xcore.vth) - v(xdut.xcore.sig)
meas tran gap_down min supply_gap from=2u to=4u
meas tran vdd_down_before avg v(vdd) from=1.9u to=2u
meas tran vdd_down_after avg v(vdd) from=3.9u to=4u
.endc
.include benches/measure/edges.ctl
.control
let errors_down = (abs(edges_before) gt 0.5) + (abs(edges_first) gt 0.5) + (abs(edges_second) gt 0.5)
let step_down_mv = (vdd_down_after - vdd_down_before)*1e3
let larger_a = -$gap_up_s
let larger_b = -gap_down
.endc
.include benches/measure/larger.ctl
.control
let edge_errors = $errors_up_s + errors_down
let margin_min_mv = -larger*1e3
let margin_up_mv = $gap_up_s*1e3
let step_up_mv = $step_up_s
let margin_down_mv = gap_down*1e3
echo "edge_errors = $&edge_errors"
echo "margin_min_mv = $&margin_min_mv"
echo "margin_up_mv = $&margin_up_mv"
echo "margin_down_mv = $&margin_down_mv"
echo "step_up_mv = $&step_up_mv"
echo "step_down_mv = $&step_down_mv"
.endc
.end
