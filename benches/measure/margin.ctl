* phase margin of tian_t at its first fall through unity, from the phase unwrapped from the
* lowest frequency; a margin outside 0 to 180 deg is no margin, and is printed as its distance
* outside that range with a negative sign (-10 for a crossing at -190 deg, -178 for one at
* +178 deg), so that every row that asks for a margin fails on it
.control
let margin_phase = 180/pi*cph(tian_t)
meas ac margin_fc when tian_mag=1 fall=1
meas ac margin_at find margin_phase at=margin_fc
let margin_deg = 180 + margin_at
if margin_deg < 0
  echo "no margin: the phase at the crossover is past -180 deg"
end
if margin_deg > 180
  echo "no margin: the phase at the crossover is above 0 deg"
  let margin_deg = 180 - margin_deg
end
.endc
