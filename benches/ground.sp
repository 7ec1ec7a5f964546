ground: steps of the channel's own vss in 1 ns, down and back up, at idle, lowest code
.param code=0 step_mv=0
.include netlist/spad_channel.spice
.include benches/fixture_codes.spice
xdut in out code0 code1 code2 code3 ibias vdd vss_channel spad_channel

* the channel's ground moves against the bench's: down by step_mv at 5 ns and back at 25 ns
vground vss_channel 0 pwl(0 0 5n 0 6n {-step_mv*1m} 25n {-step_mv*1m} 26n 0)

* the supply and the bias reference stay on the bench's ground
vsup vsupply 0 dc {vdd}
rsup vsupply vdd 0.5
iref vsupply ibias 50u

* the SPAD's capacitance is held by the detector's ground, the bench's; the pad and its ESD pair
* sit on the channel's ground; the TDC input stays on the bench's
cspad an 0 2p
rspad an in 10
cpad in vss_channel 50f
* the pad's ESD pair as in benches/fixture_spad.spice, on the channel's ground
cesd_vdd in vdd 23f
cesd_vss in vss_channel 30f
csub vdd vss_channel 23f
xtdc out_tdc out vdd 0 sg13g2_inv_1
cout out 0 50f

.save v(out) v(vdd) v(vss_channel) v(xdut.xcore.sig) v(xdut.xcore.vth)

* the largest step by halving between 0 and 80 mV, the upper bound first; the search lives in a
* plot of its own, since every run opens a new plot
.control
setplot new
set ground_store = $curplot
let halving_low = 0
let halving_high = 80
let halving_value = halving_high
let ground_down = 0
let ground_up = 0
let ground_down_margin = 0
let ground_up_margin = 0
let ground_run = 0
while ground_run < 7
  alterparam step_mv = $&halving_value
  reset
  tran 10p 45n 0 100p
  let train_wave = v(out)
  let train_level = mean(v(vdd))/2
  let train_gap = v(xdut.xcore.vth) - v(xdut.xcore.sig)
  let train_at = vector(4)
  let train_at[0] = 0
  let train_at[1] = 5n
  let train_at[2] = 25n
  let train_at[3] = 45n
  let train_expect = vector(3)*0
  let train_before = 2n
.endc
.include benches/measure/train.ctl
.control
  let ground_idle = train_edges[0]
  let ground_fired = train_errors gt 0.5
  let ground_fired_down = train_edges[1] gt 0.5
  let ground_fired_up = train_edges[2] gt 0.5
  let ground_down_least = train_recovery[1]
  let ground_up_least = train_recovery[2]
  set ground_idle = "$&ground_idle"
  set ground_fired = "$&ground_fired"
  set ground_fired_down = "$&ground_fired_down"
  set ground_fired_up = "$&ground_fired_up"
  set ground_down_least = "$&ground_down_least"
  set ground_up_least = "$&ground_up_least"
  setplot $ground_store
  if $ground_idle > 0.5
    echo "Error: an edge before the first step"
    unlet halving_low
  end
  let halving_fired = $ground_fired
  if halving_fired
    let ground_down = $ground_fired_down
    let ground_up = $ground_fired_up
  else
    let ground_down_margin = $ground_down_least
    let ground_up_margin = $ground_up_least
  end
.endc
.include benches/measure/halving.ctl
.control
  if halving_low >= 80
    let ground_run = 7
  end
  let ground_run = ground_run + 1
end

let vss_step_max_mv = halving_low
let down_margin_mv = ground_down_margin*1e3
let up_margin_mv = ground_up_margin*1e3
echo "vss_step_max_mv = $&vss_step_max_mv"
echo "fired_down = $&ground_down"
echo "fired_up = $&ground_up"
echo "down_margin_mv = $&down_margin_mv"
echo "up_margin_mv = $&up_margin_mv"
.endc
.end
