model comparator: delay against overdrive and input slope, comparator alone with its loads
* vth_level and underdrive are the channel's idle levels at this corner (vth, and vth - sig)
.param supply_start=1 supply_ramp=1n
.include benches/fixture_supply.spice
xbias ibias vbn vbp vbg vdd 0 bias
xdut inp inn out vbn vdd 0 comparator

* ten events 10 ns apart from the idle level, each held 4 ns and returned in 200 ps: fast
* edges to 5, 10, 20, 30 and 100 mV of overdrive, then ramps to 50 mV in 200 ps, 100 mV in
* 400 ps, 200 mV in 700 ps, 100 mV in 1 ns and 60 mV in 2 ns
.param low={vth_level-underdrive}
vsig sig 0 pwl(0 {low}
+ 5n {low} 5.05n {vth_level+5m} 9.05n {vth_level+5m} 9.25n {low}
+ 15n {low} 15.05n {vth_level+10m} 19.05n {vth_level+10m} 19.25n {low}
+ 25n {low} 25.05n {vth_level+20m} 29.05n {vth_level+20m} 29.25n {low}
+ 35n {low} 35.05n {vth_level+30m} 39.05n {vth_level+30m} 39.25n {low}
+ 45n {low} 45.05n {vth_level+100m} 49.05n {vth_level+100m} 49.25n {low}
+ 55n {low} 55.2n {vth_level+50m} 59.2n {vth_level+50m} 59.4n {low}
+ 65n {low} 65.4n {vth_level+100m} 69.4n {vth_level+100m} 69.6n {low}
+ 75n {low} 75.7n {vth_level+200m} 79.7n {vth_level+200m} 79.9n {low}
+ 85n {low} 86n {vth_level+100m} 90n {vth_level+100m} 90.2n {low}
+ 95n {low} 97n {vth_level+60m} 101n {vth_level+60m} 101.2n {low})

.include benches/fixture_comparator.spice

* a breakpoint every 4 ps over the first 3 ns of each event, where the output edges are timed
vgrid0 grid0 0 pulse(0 1 5n 4p 4p 4p 16p 188)
rgrid0 grid0 0 1k
vgrid1 grid1 0 pulse(0 1 15n 4p 4p 4p 16p 188)
rgrid1 grid1 0 1k
vgrid2 grid2 0 pulse(0 1 25n 4p 4p 4p 16p 188)
rgrid2 grid2 0 1k
vgrid3 grid3 0 pulse(0 1 35n 4p 4p 4p 16p 188)
rgrid3 grid3 0 1k
vgrid4 grid4 0 pulse(0 1 45n 4p 4p 4p 16p 188)
rgrid4 grid4 0 1k
vgrid5 grid5 0 pulse(0 1 55n 4p 4p 4p 16p 188)
rgrid5 grid5 0 1k
vgrid6 grid6 0 pulse(0 1 65n 4p 4p 4p 16p 188)
rgrid6 grid6 0 1k
vgrid7 grid7 0 pulse(0 1 75n 4p 4p 4p 16p 188)
rgrid7 grid7 0 1k
vgrid8 grid8 0 pulse(0 1 85n 4p 4p 4p 16p 188)
rgrid8 grid8 0 1k
vgrid9 grid9 0 pulse(0 1 95n 4p 4p 4p 16p 188)
rgrid9 grid9 0 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(inp) v(inn) v(out) v(vdd)
tran 1p 105n 0 50p
let input = v(inp) - v(inn)
let output = v(out)
let supply = v(vdd)
wrdata comparator.txt input output supply
.endc
.end
