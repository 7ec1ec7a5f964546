ripple: 30 mV of supply ripple at 100 MHz, 300 MHz and 1 GHz, a 2 mA event at four phases of it, lowest code
.param code=0 t1=15n p1=2m t2=1 p2=0 acmag=0
.param ripple=0 freq=100meg phase=0
.param step=8p
.include netlist/spad_channel.spice
.include benches/fixture_codes.spice
.include benches/fixture_spad.spice
xdut in out code0 code1 code2 code3 ibias vdd 0 spad_channel

* the ripple rides on the source, behind the fixture's 0.5 ohm
vsup vsupply 0 dc {vdd} sin({vdd} {ripple} {freq} 0 0 {phase})
rsup vsupply vdd 0.5
iref vsupply ibias 50u

* a breakpoint every step over the first 1.5 ns of the ramp
vgrid grid 0 pulse(0 1 {t1} {step} {step} {step} {4*step} {1.5n/(4*step)})
rgrid grid 0 1k

.save v(out) v(vdd) v(xdut.xcore.sig) v(xdut.xcore.vth)

.control
* figures of each run are carried in strings to a plot of their own, since every run opens a
* new plot
setplot new
set ripple_store = $curplot
let ripple_freqs = vector(3)
let ripple_freqs[0] = 100e6
let ripple_freqs[1] = 300e6
let ripple_freqs[2] = 1e9
let ripple_delays = vector(12)
let ripple_margins = vector(12)
let ripple_errors = 0

* the same event with no ripple
alterparam ripple = 0
reset
tran 5p 25n 0 100p
let train_wave = v(out)
let train_level = mean(v(vdd))/2
let train_gap = v(xdut.xcore.vth) - v(xdut.xcore.sig)
let train_at = vector(3)
let train_at[0] = 0
let train_at[1] = 15n
let train_at[2] = 25n
let train_expect = vector(2)
let train_before = 10n
.endc
.include benches/measure/train.ctl
.control
let ripple_delay = train_delay[1]
let ripple_idle = train_idle[1]
set ripple_reference = "$&ripple_delay"
set ripple_reference_errors = "$&train_errors"
set ripple_reference_margin = "$&ripple_idle"
setplot $ripple_store

* each frequency at four phases a quarter period apart; the step is held to a twentieth of the
* ripple's period, and the margin is taken over the 10 ns before the event
let ripple_run = 0
while ripple_run < 12
  let ripple_f = ripple_freqs[floor(ripple_run/4)]
  let ripple_phase = 90*(ripple_run - 4*floor(ripple_run/4))
  let ripple_tmax = 100p
  if 0.05/ripple_f < ripple_tmax
    let ripple_tmax = 0.05/ripple_f
  end
  alterparam ripple = 30m
  alterparam freq = $&ripple_f
  alterparam phase = $&ripple_phase
  reset
  tran 5p 25n 0 $&ripple_tmax
  let train_wave = v(out)
  let train_level = mean(v(vdd))/2
  let train_gap = v(xdut.xcore.vth) - v(xdut.xcore.sig)
  let train_at = vector(3)
  let train_at[0] = 0
  let train_at[1] = 15n
  let train_at[2] = 25n
  let train_expect = vector(2)
  let train_before = 10n
.endc
.include benches/measure/train.ctl
.control
  let ripple_least = 1
  meas tran ripple_least min train_gap from=5n to=15n
  let ripple_delay = train_delay[1]
  set ripple_delay = "$&ripple_delay"
  set ripple_least = "$&ripple_least"
  set ripple_run_errors = "$&train_errors"
  setplot $ripple_store
  let ripple_delays[ripple_run] = $ripple_delay
  let ripple_margins[ripple_run] = $ripple_least
  let ripple_errors = ripple_errors + $ripple_run_errors
  let ripple_run = ripple_run + 1
end

* the shift at each frequency over all phases, from its four samples
let ripple_shifts = (ripple_delays - $ripple_reference)*1e12
let ripple_worst = vector(3)
let ripple_k = 0
while ripple_k < 3
  let phases_values = ripple_shifts[4*ripple_k,4*ripple_k+3]
.endc
.include benches/measure/phases.ctl
.control
  let ripple_worst[ripple_k] = phases_worst
  let ripple_k = ripple_k + 1
end

let edge_errors = ripple_errors + $ripple_reference_errors
let margin_min_mv = vecmin(ripple_margins)*1e3
let ripple_shift_ps = vecmax(ripple_worst)
let delay_ps = $ripple_reference*1e12
let shift_100mhz_ps = ripple_worst[0]
let shift_300mhz_ps = ripple_worst[1]
let shift_1ghz_ps = ripple_worst[2]
let sampled_shift_ps = vecmax(abs(ripple_shifts))
let margin_100mhz_mv = vecmin(ripple_margins[0,3])*1e3
let margin_300mhz_mv = vecmin(ripple_margins[4,7])*1e3
let margin_1ghz_mv = vecmin(ripple_margins[8,11])*1e3
let margin_still_mv = $ripple_reference_margin*1e3
echo "edge_errors = $&edge_errors"
echo "margin_min_mv = $&margin_min_mv"
echo "ripple_shift_ps = $&ripple_shift_ps"
echo "sampled_shift_ps = $&sampled_shift_ps"
echo "delay_ps = $&delay_ps"
echo "shift_100mhz_ps = $&shift_100mhz_ps"
echo "shift_300mhz_ps = $&shift_300mhz_ps"
echo "shift_1ghz_ps = $&shift_1ghz_ps"
echo "margin_100mhz_mv = $&margin_100mhz_mv"
echo "margin_300mhz_mv = $&margin_300mhz_mv"
echo "margin_1ghz_mv = $&margin_1ghz_mv"
echo "margin_still_mv = $&margin_still_mv"
.endc
.end
