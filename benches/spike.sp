spike: triangular current spikes, 100 ps up and 100 ps down, out of and into the anode at idle, lowest code
.param code=0 t1=1 p1=0 t2=1 p2=0 acmag=0 supply_start=1 supply_ramp=1n
.param spike_in=0 ramp=0
.include netlist/spad_channel.spice
.include benches/fixture.spice
xdut in out code0 code1 code2 code3 ibias vdd 0 spad_channel

* out of the anode: 1 to 10 mA, one every 20 ns from 10 ns, held at zero while a run looks at
* a spike into the anode or at the ramp
.param out_on={spike_in > 0 || ramp > 0 ? 0 : 1}
iout an 0 pwl(0 0 10n 0 10.1n {out_on*1m} 10.2n 0 30n 0 30.1n {out_on*2m} 30.2n 0 50n 0 50.1n
+ {out_on*3m} 50.2n 0 70n 0 70.1n {out_on*4m} 70.2n 0 90n 0 90.1n {out_on*5m} 90.2n 0 110n 0
+ 110.1n {out_on*6m} 110.2n 0 130n 0 130.1n {out_on*7m} 130.2n 0 150n 0 150.1n {out_on*8m}
+ 150.2n 0 170n 0 170.1n {out_on*9m} 170.2n 0 190n 0 190.1n {out_on*10m} 190.2n 0)

* into the anode: one spike at 10 ns; and the 2 mA ramp at 10 ns, whose charge at the crossing
* of sig over vth is the reference
iin 0 an pwl(0 0 10n 0 10.1n {spike_in} 10.2n 0)
iramp 0 an pwl(0 0 10n 0 10.5n {ramp*2m} 13.5n {ramp*2m} 14.5n 0)

* a breakpoint every 8 ps over the first 0.5 ns of the spike or the ramp
vgrid grid 0 pulse(0 1 10n 8p 8p 8p 32p 16)
rgrid grid 0 1k

.save v(out) v(vdd) v(xdut.xcore.sig) v(xdut.xcore.vth)

* out of the anode, each spike in its own window
.control
tran 10p 210n 0 100p
let train_wave = v(out)
let train_level = mean(v(vdd))/2
let train_gap = v(xdut.xcore.vth) - v(xdut.xcore.sig)
let train_at = vector(12)*20n - 10n
let train_at[0] = 0
let train_at[11] = 210n
let train_expect = vector(11)*0
let train_before = 2n
.endc
.include benches/measure/train.ctl
.control
let staircase_values = vector(10) + 1
let staircase_edges = train_edges[1,10]
.endc
.include benches/measure/staircase.ctl
.control
let spike_out_margin = vecmin(train_recovery[1,10])
let spike_idle = train_edges[0]
set spike_out_max = "$&staircase_largest"
set spike_out_margin = "$&spike_out_margin"
set spike_idle = "$&spike_idle"

* the 2 mA ramp, and the charge that it has delivered when sig crosses vth
alterparam ramp = 1
reset
tran 10p 12n 0 100p
let spike_over = v(xdut.xcore.sig) - v(xdut.xcore.vth)
meas tran spike_cross when spike_over=0 rise=1 from=10n
let spike_rise = spike_cross - 10n
let ramp_charge = 2m*spike_rise*spike_rise/1n
if spike_rise > 0.5n
  let ramp_charge = 2m*(spike_rise - 0.25n)
end
set ramp_charge = "$&ramp_charge"
alterparam ramp = 0

* into the anode: the smallest peak that fires, by halving from 0.2 to 1 mA after a run at each
* bound, which leaves them as they are; the search lives in a plot of its own, since every
* run opens a new plot
setplot new
set spike_store = $curplot
let halving_low = 0.2m
let halving_high = 1m
let halving_value = halving_low
let spike_run = 0
while spike_run < 9
  let spike_peak = halving_value
  if spike_run eq 1
    let spike_peak = halving_high
  end
  alterparam spike_in = $&spike_peak
  reset
  tran 10p 25n 0 100p
  let train_wave = v(out)
  let train_level = mean(v(vdd))/2
  let train_gap = v(xdut.xcore.vth) - v(xdut.xcore.sig)
  let train_at = vector(3)
  let train_at[0] = 0
  let train_at[1] = 10n
  let train_at[2] = 25n
  let train_expect = vector(2)*0
  let train_before = 2n
.endc
.include benches/measure/train.ctl
.control
  let spike_fired = train_edges[1] gt 0.5
  set spike_fired = "$&spike_fired"
  setplot $spike_store
  let halving_fired = $spike_fired
  if spike_run eq 0
    if halving_fired
      echo "Error: the lower bound of the search fires"
      unlet halving_low
    end
  end
  if spike_run eq 1
    if halving_fired eq 0
      echo "Error: the upper bound of the search does not fire"
      unlet halving_high
    end
  end
  let halving_value = spike_peak
.endc
.include benches/measure/halving.ctl
.control
  let spike_run = spike_run + 1
end

* a triangle of peak i over 200 ps carries i times 100 ps
let spike_in_fc = halving_high*100p*1e15
let ramp_charge_fc = $ramp_charge*1e15
let spike_in_ratio = halving_high*100p/$ramp_charge
let spike_out_max_ma = $spike_out_max
let spike_out_margin_mv = $spike_out_margin*1e3
let idle_edges = $spike_idle
echo "spike_out_max_ma = $&spike_out_max_ma"
echo "spike_in_ratio = $&spike_in_ratio"
echo "spike_in_fc = $&spike_in_fc"
echo "ramp_charge_fc = $&ramp_charge_fc"
echo "spike_out_margin_mv = $&spike_out_margin_mv"
echo "idle_edges = $&idle_edges"
.endc
.end
