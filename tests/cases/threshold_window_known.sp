threshold_window_known: freeze rises 200 ps after hold, outlasts a short hold by 12 ns and ends 150 ns into a long one
vhold hold 0 pwl(0 0 10n 0 10.1n 1 25n 1 25.1n 0 100n 0 100.1n 1 1000n 1 1000.1n 0 1100n 0)
rhold hold 0 1k
vfreeze freeze 0 pwl(0 0 10.2n 0 10.3n 1 37n 1 37.1n 0 100.2n 0 100.3n 1 250n 1 250.1n 0 1100n 0)
rfreeze freeze 0 1k

.control
tran 10p 1100n 0 1n
let window_hold = v(hold)
let window_wave = v(freeze)
let window_level = 0.5
.endc
.include benches/measure/window.ctl
.control
let rise_ps = window_rise*1e12
let stretch_ns = window_stretch*1e9
let timeout_ns = window_timeout*1e9
echo "rise_ps = $&rise_ps"
echo "stretch_ns = $&stretch_ns"
echo "timeout_ns = $&timeout_ns"
.endc
.end
