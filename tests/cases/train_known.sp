train_known: three windows split at 10, 20 and 30 ns, with known edges, delays, idle levels and recoveries
* out: one pulse at 12 ns in window 1 (delay 2 ns), two pulses in window 2 (delay 1 ns), none in window 0
vout out 0 pwl(0 0 12n 0 12.01n 1 14n 1 14.01n 0 21n 0 21.01n 1 22n 1 22.01n 0 25n 0 25.01n 1 26n 1 26.01n 0 40n 0)
rout out 0 1k
* gap: 40 mV idle before 10 ns, 30 mV before 20 ns, a dip to 25 mV at 17 ns after the fall, a dip
* to 5 mV at 27 ns after the last fall, and a dip to -10 mV at 13 ns while out is high
vgap gap 0 pwl(0 0.04 10n 0.04 12.5n 0.04 13n -0.01 13.5n 0.04 16n 0.04 17n 0.025 18n 0.03 20n 0.03
+ 26.5n 0.03 27n 0.005 27.5n 0.03 40n 0.03)
rgap gap 0 1k

.control
tran 10p 30n 0 10p
let train_wave = v(out)
let train_level = 0.5
let train_gap = v(gap)
let train_at = vector(4)*10n
let train_expect = vector(3)*0 + 1
let train_expect[0] = 0
let train_before = 2n
.endc
.include benches/measure/train.ctl
.control
let edges_0 = train_edges[0]
let edges_1 = train_edges[1]
let edges_2 = train_edges[2]
let delay_1_ns = train_delay[1]*1e9
let delay_2_ns = train_delay[2]*1e9
let idle_1_mv = train_idle[1]*1e3
let idle_2_mv = train_idle[2]*1e3
let recovery_0_mv = train_recovery[0]*1e3
let recovery_1_mv = train_recovery[1]*1e3
let recovery_2_mv = train_recovery[2]*1e3
echo "edges_0 = $&edges_0"
echo "edges_1 = $&edges_1"
echo "edges_2 = $&edges_2"
echo "train_errors = $&train_errors"
echo "delay_1_ns = $&delay_1_ns"
echo "delay_2_ns = $&delay_2_ns"
echo "idle_1_mv = $&idle_1_mv"
echo "idle_2_mv = $&idle_2_mv"
echo "recovery_0_mv = $&recovery_0_mv"
echo "recovery_1_mv = $&recovery_1_mv"
echo "recovery_2_mv = $&recovery_2_mv"
.endc
.end
