* SPAD: avalanche current ramp, anode capacitance and series resistance, pad and ESD pair
ispad 0 an dc 0 ac {acmag} pwl(0 0 {t1} 0 {t1+0.5n} {p1} {t1+3.5n} {p1} {t1+4.5n} 0
+ {t2} 0 {t2+0.5n} {p2} {t2+3.5n} {p2} {t2+4.5n} 0)
cspad an 0 2p
rspad an in 10
cpad in 0 50f
* the pad's ESD pair, the kit's diodevdd_2kv and diodevss_2kv, as their junction capacitance:
* 23 fF from the pin to vdd and 30 fF from the pin to vss at idle (their models, areas 35, at the
* pin's 0.25 V; 53 to 52 fF in all as the pin rises to 0.7 V in a 10 mA event), and 23 fF across
* the supply for the two cells' substrate diodes at 1.2 V. No bench takes the pin outside the
* rails, so the diodes never conduct; with the diodes in, ngspice stopped with "timestep too
* small" at fast edges of the channel, or found no operating point, in a few decks of each run
cesd_vdd in vdd 23f
cesd_vss in 0 30f
csub vdd 0 23f

* TDC input and routing
xtdc out_tdc out vdd 0 sg13g2_inv_1
cout out 0 50f
