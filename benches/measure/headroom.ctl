* smallest drain-source voltage above saturation of two tails, headroom_drain1 and
* headroom_drain2, with their gates at headroom_gate, all node voltages against the tails' sources.
* headroom_low and headroom_high are the gates of two diode-connected replicas of one tail finger
* at the tails' current density and at four times it, so 2 headroom_low - headroom_high is their
* square-law threshold. The saturation voltage is sqrt(vov^2 + (4 kT/q)^2), the overdrive above
* that threshold joined to the weak-inversion value, with headroom_phit as kT/q. Only the times
* where headroom_counted is 1 count, which the benches set while the output is low: once the
* output has risen, the second stage rests on its tail and its pair runs in triode by design.
.control
let headroom_spread = vecmin(headroom_high - headroom_low)
if headroom_spread <= 0
  echo "Error: the replica at four times the density sits no higher than the other"
  unlet headroom_low
end
let headroom_vov = headroom_gate - (2*headroom_low - headroom_high)
let headroom_vov = (headroom_vov + abs(headroom_vov))/2
let headroom_vdsat = sqrt(headroom_vov*headroom_vov + 16*headroom_phit*headroom_phit)
if vecmax(headroom_counted) < 0.5
  echo "Error: no time counts for the tail margin"
  unlet headroom_counted
end
let headroom_skip = (1 - headroom_counted)*1e3
let tail1_margin_mv = vecmin(headroom_drain1 - headroom_vdsat + headroom_skip)*1e3
let tail2_margin_mv = vecmin(headroom_drain2 - headroom_vdsat + headroom_skip)*1e3
let tail_margin_mv = (tail1_margin_mv + tail2_margin_mv - abs(tail1_margin_mv - tail2_margin_mv))/2
let tail_vdsat_mv = vecmax(headroom_vdsat*headroom_counted)*1e3
.endc
