* loads of the comparator alone, as in the channel; the deck sets vth_level and drives sig
* sig through the output stage's source resistance
xrsig sig inp 0 rppd w=1u l=2.2u m=1 b=0

* vth through the threshold generator's filter
vthr thr 0 {vth_level}
xrthr thr inn 0 rppd w=0.5u l=19.4u m=1 b=0
xcthr inn vdd cap_cmim w=36.5u l=36.5u m=1

* TDC input, routing and the hold inputs of the channel
xtdc out_tdc out vdd 0 sg13g2_inv_1
xwire out 0 cparasitic c=50f
xhold out 0 cparasitic c=10f
