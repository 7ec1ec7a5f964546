* SPAD: avalanche current ramp, anode capacitance and series resistance, pad and ESD pair
ispad 0 an dc 0 ac {acmag} pwl(0 0 {t1} 0 {t1+0.5n} {p1} {t1+3.5n} {p1} {t1+4.5n} 0
+ {t2} 0 {t2+0.5n} {p2} {t2+3.5n} {p2} {t2+4.5n} 0)
cspad an 0 2p
rspad an in 10
cpad in 0 50f
* the pad's ESD pair: the pad diodes of the kit's diodevdd_2kv and diodevss_2kv (the models and
* areas of its ESD library); the substrate diode of each of those cells lies across the supply,
* reverse biased, and stands here as its junction capacitance at 1.2 V, about 12 fF each. With
* them in, ngspice stopped with "timestep too small" at fast edges of the channel and found no
* operating point in some decks: their 4.76 ohm series resistance, divided by their area, leaves
* a 0.02 ohm node
desd_vdd in vdd diodevdd_mod area=35 pj=58.08
desd_vss 0 in diodevss_mod area=35 pj=58.08
csub vdd 0 23f

* TDC input and routing
xtdc out_tdc out vdd 0 sg13g2_inv_1
cout out 0 50f
