bandwidth: SPAD current to comparator input, 2 pF at the anode
.param code=0 t1=1 p1=0 t2=1 p2=0 acmag=1 supply_start=1 supply_ramp=1n
.include netlist/spad_channel.spice
.include benches/fixture.spice
xdut in out code0 code1 code2 code3 ibias vdd 0 spad_channel


.control
ac dec 40 100k 20g
let zt = mag(v(xdut.xcore.sig))
* the midband is the largest transimpedance from 30 to 300 MHz, above the servo and coupling
* corners and below the loops' own peaking, so a tilted midband cannot flatter the bandwidth
meas ac zt_30m find zt at=30meg
meas ac zt_mid max zt from=30meg to=300meg
let zt_3db = zt_mid/sqrt(2)
meas ac f3 when zt=zt_3db fall=1 from=30meg
meas ac zt_peak max zt from=30meg to=20g
let f3_ghz = f3/1e9
let peaking_db = 20*log10(zt_peak/zt_mid)
let midband_tilt_pct = 100*(zt_mid/zt_30m - 1)
echo "f3db_ghz = $&f3_ghz"
echo "zt_mid_ohm = $&zt_mid"
echo "peaking_db = $&peaking_db"
echo "midband_tilt_pct = $&midband_tilt_pct"
.endc
.end
