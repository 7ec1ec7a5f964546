supply: a 50 mV step of vdd in 1 ns away from the corner's supply and back, at idle, lowest code
.param code=0 t1=1 p1=0 t2=1 p2=0 acmag=0
* the first step goes up unless that would leave the supply range (1 mV of slack)
.param dv={vdd + 0.05 <= 1.321 ? 0.05 : -0.05}
.include netlist/spad_channel.spice
.include benches/fixture_codes.spice
.include benches/fixture_spad.spice
xdut in out code0 code1 code2 code3 ibias vdd 0 spad_channel

* the supply, through 0.5 ohm, steps away at 0.2 us and back at 2.1 us
vsup vsupply 0 dc {vdd} pwl(0 {vdd} 0.2u {vdd} 0.201u {vdd+dv} 2.1u {vdd+dv} 2.101u {vdd} 4u {vdd})
rsup vsupply vdd 0.5
iref vsupply ibias 50u

.save v(out) v(vdd) v(xdut.xcore.sig) v(xdut.xcore.vth)

.control
tran 0.1n 4u 0 2n
let train_wave = v(out)
let train_level = mean(v(vdd))/2
let train_gap = v(xdut.xcore.vth) - v(xdut.xcore.sig)
let train_at = vector(4)
let train_at[0] = 0
let train_at[1] = 0.2u
let train_at[2] = 2.1u
let train_at[3] = 4u
let train_expect = vector(3)*0
let train_before = 0.1u
.endc
.include benches/measure/train.ctl
.control
* the step up is the first at 1.08 and 1.2 V and the second at 1.32 V
let supply_away = train_recovery[1]
let supply_back = train_recovery[2]
let margin_up_mv = supply_away*1e3
let margin_down_mv = supply_back*1e3
let supply_wave = v(vdd)
if supply_wave[0] > 1.26
  let margin_up_mv = supply_back*1e3
  let margin_down_mv = supply_away*1e3
end
let larger_a = -supply_away
let larger_b = -supply_back
.endc
.include benches/measure/larger.ctl
.control
let edge_errors = train_errors
let margin_min_mv = -larger*1e3
let margin_idle_mv = train_idle[1]*1e3
meas tran vdd_before avg v(vdd) from=0.1u to=0.2u
meas tran vdd_away avg v(vdd) from=2u to=2.1u
let step_mv = (vdd_away - vdd_before)*1e3
echo "edge_errors = $&edge_errors"
echo "margin_min_mv = $&margin_min_mv"
echo "margin_up_mv = $&margin_up_mv"
echo "margin_down_mv = $&margin_down_mv"
echo "margin_idle_mv = $&margin_idle_mv"
echo "step_mv = $&step_mv"
.endc
.end
