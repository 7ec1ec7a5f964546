threshold_codes: threshold generator alone, every code against its share of the drop of sig
.param drop=0.25
.include build/xschem/bias.spice
.include build/xschem/comparator.spice

* supply through 0.5 ohm, and the 50 uA bias reference drawn from it
vsup vsupply 0 dc {vdd}
rsup vsupply vdd 0.5
iref vsupply ibias 50u

* sig a fixed drop below vdd, through the output stage's 650 ohm
vdrop vdd sig_drop dc {drop}
rsig sig_drop sig 650

* the code counts up from 0 to 15, one step each 300 ns, through 1 kohm
vcode0 cs0 0 pwl(0 0 300n 0 301n {vdd} 600n {vdd} 601n 0 900n 0 901n {vdd} 1200n {vdd} 1201n 0 1500n 0 1501n {vdd} 1800n {vdd} 1801n 0 2100n 0 2101n {vdd} 2400n {vdd} 2401n 0 2700n 0 2701n {vdd} 3000n {vdd} 3001n 0 3300n 0 3301n {vdd} 3600n {vdd} 3601n 0 3900n 0 3901n {vdd} 4200n {vdd} 4201n 0 4500n 0 4501n {vdd})
vcode1 cs1 0 pwl(0 0 600n 0 601n {vdd} 1200n {vdd} 1201n 0 1800n 0 1801n {vdd} 2400n {vdd} 2401n 0 3000n 0 3001n {vdd} 3600n {vdd} 3601n 0 4200n 0 4201n {vdd})
vcode2 cs2 0 pwl(0 0 1200n 0 1201n {vdd} 2400n {vdd} 2401n 0 3600n 0 3601n {vdd})
vcode3 cs3 0 pwl(0 0 2400n 0 2401n {vdd})
rcode0 cs0 code0 1k
rcode1 cs1 code1 1k
rcode2 cs2 code2 1k
rcode3 cs3 code3 1k

xdut sig code0 code1 code2 code3 out vth freeze vdd 0 threshold_generator

* next stages: bias and comparator, TDC input on out, the input stage's hold input on freeze
xbias ibias vbn vbp vbg vdd 0 bias
xcomparator sig vth out vbn vdd 0 comparator
xtdc out_tdc out vdd 0 sg13g2_inv_1
cout out 0 50f
xhold freeze_load freeze vdd 0 sg13g2_inv_1
xw_freeze freeze 0 cparasitic c=20f

.save v(out) v(vdd) v(sig) v(vth)

.control
tran 1n 4.8u 0 2n
let code_above = v(vth) - v(sig)
let code_drop = v(vdd) - v(sig)
let code_period = 300n
let code_last = 4.795u
.endc
.include benches/measure/codes.ctl
.control
let half = mean(v(vdd))/2
meas tran out_max max v(out)
let out_edges = out_max gt half
echo "code_error_max_mv = $&code_error_max_mv"
echo "code_step_min_mv = $&code_step_min_mv"
echo "out_edges = $&out_edges"
.endc
.end
