* Kokum-Shunt EN input thresholds: EN swept up and then down at the corner's rail
.include ../circuit/ks_bias.spice

.csparam vdd={vdd}

* SOURCES
Vrail vrail 0 {vdd}
Ven en 0 0

XDUT vrail en vbn vbc pd pdb run 0 ks_bias

.control
save v(en) v(pd)

* EN RISING
* PD falls through half the rail at VT+. Each point starts from the one before, so the
* Schmitt input keeps its state until EN passes the threshold.
dc ven 0 $&vdd 1m
let half = vdd / 2
let low = v(pd) lt half
let first = vecmin(vector(length(low)) + 1e9 * (1 - low))
if first > length(low) - 1
  echo "enthreshold: PD never falls on the rising sweep"
  quit 1
end
if first eq 0
  echo "enthreshold: PD is low at EN = 0"
  quit 1
end
let ven_sweep = v(en)
let vpd = v(pd)
let before = first - 1
let vt_rise = ven_sweep[before] + (half - vpd[before]) * (ven_sweep[first] - ven_sweep[before]) / (vpd[first] - vpd[before])
set vt_rise = $&vt_rise

* EN FALLING
* A new analysis makes a new plot, so the half-rail level is taken again.
dc ven $&vdd 0 -1m
let half = vdd / 2
let high = v(pd) gt half
let first = vecmin(vector(length(high)) + 1e9 * (1 - high))
if first > length(high) - 1
  echo "enthreshold: PD never rises on the falling sweep"
  quit 1
end
if first eq 0
  echo "enthreshold: PD is high at EN = vdd"
  quit 1
end
let ven_sweep = v(en)
let vpd = v(pd)
let before = first - 1
let vt_fall = ven_sweep[before] + (half - vpd[before]) * (ven_sweep[first] - ven_sweep[before]) / (vpd[first] - vpd[before])
let hysteresis = $vt_rise - vt_fall

* FIGURES
echo "en_vt_rise_v = $vt_rise"
echo "en_vt_fall_v = $&vt_fall"
echo "en_hysteresis_v = $&hysteresis"
.endc
.end
