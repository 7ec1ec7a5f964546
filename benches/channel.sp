channel: idle, a 2 mA event and a 10 mA event at the lowest code
.param code=0 t1=30n p1=2m t2=80n p2=10m acmag=0 supply_start=1 supply_ramp=1n
.include netlist/spad_channel.spice
.include benches/fixture.spice
xdut in out code0 code1 code2 code3 ibias vdd 0 spad_channel
* a copy of RSL, the degeneration of the level-shift trim sink, to read the trim current
vrsl rsl_top 0 0.1
xrsl rsl_top 0 0 rppd w=0.5u l=15u m=1 b=0

.save v(out) v(in) v(vdd) v(xdut.xcore.sig) v(xdut.xcore.vth) v(xdut.o) v(xdut.p) v(xdut.xcore.xfront.sl) v(xdut.xcore.xfront.t) i(vrsl)

.control
tran 5p 180n 0 200p
let edge_wave = v(out)
let edge_level = mean(v(vdd))/2
let edge_t1 = 30n
let edge_t2 = 80n
.endc
.include benches/measure/edges.ctl
.control
let ovdrive = v(xdut.xcore.vth) - v(xdut.xcore.sig)
meas tran thr avg ovdrive from=10n to=29n
meas tran oin avg v(xdut.o) from=10n to=29n
meas tran vin avg v(in) from=10n to=29n
meas tran in_peak max v(in) from=80n to=90n
meas tran sig_peak max v(xdut.xcore.sig) from=80n to=90n
meas tran vth_peak max v(xdut.xcore.vth) from=80n to=90n
meas tran gate_idle avg v(xdut.p) from=10n to=29n
meas tran gate_ramp find v(xdut.p) at=30.5n
meas tran sl_idle avg v(xdut.xcore.xfront.sl) from=10n to=29n
meas tran trim_gate avg v(xdut.xcore.xfront.t) from=10n to=29n
meas tran rsl_current avg i(vrsl) from=10n to=29n
let gate_step_mv = (gate_ramp - gate_idle)*1e3
let trim_ua = -sl_idle/(0.1/rsl_current)*1e6
let threshold_mv = thr*1e3
let o_offset_mv = (oin - vin)*1e3
echo "edge_errors = $&edge_errors"
echo "idle_edges = $&edges_before"
echo "edges_2ma = $&edges_first"
echo "edges_10ma = $&edges_second"
echo "threshold_mv = $&threshold_mv"
echo "o_offset_mv = $&o_offset_mv"
echo "in_peak_v = $&in_peak"
echo "sig_peak_v = $&sig_peak"
echo "vth_event_v = $&vth_peak"
echo "gate_step_mv = $&gate_step_mv"
echo "trim_ua = $&trim_ua"
echo "trim_gate_v = $&trim_gate"
.endc
.end
