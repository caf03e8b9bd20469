* Kokum-Shunt wake-up overshoot: VOUT beyond its final value after EN, in both ranges
.include ../circuit/ks_channel.spice
.include fixture.spice

.param ton=2u vs=50m rng=0 tend=62u

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 PWL(0 0 1u {vs})
VENSET enset 0 PWL(0 0 {ton} 0 {ton+10n} {ven})
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 {rng*vdl}

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel
.csparam ton={ton}
.csparam tend={tend}

* Each case is VOUT's peak after EN less the mean of its last microsecond, in % of the 2 V full scale.
* A 20 ns step ceiling: ngspice otherwise takes the print step of 5 ns as its largest step,
* and with the extracted core 5 ns cost four times the run time for the same figures
* (settling within 6 ns, peaks within 1 uV at tt).
.control
save v(vout) v(vrail)
let tlast = tend - 1u

* RANGE 0
alterparam rng=0
alterparam vs=1m
reset
tran 20n $&tend
meas tran peak max v(vout) from=$&ton to=$&tend
meas tran final avg v(vout) from=$&tlast to=$&tend
let range0_1mv_pct = (peak - final)/2*100
print range0_1mv_pct

alterparam vs=10m
reset
tran 20n $&tend
meas tran peak max v(vout) from=$&ton to=$&tend
meas tran final avg v(vout) from=$&tlast to=$&tend
let range0_10mv_pct = (peak - final)/2*100
print range0_10mv_pct

alterparam vs=50m
reset
tran 20n $&tend
meas tran peak max v(vout) from=$&ton to=$&tend
meas tran final avg v(vout) from=$&tlast to=$&tend
meas tran vrail_pin avg v(vrail) from=$&tlast to=$&tend
let range0_50mv_pct = (peak - final)/2*100
print range0_50mv_pct

* RANGE 1
alterparam rng=1
alterparam vs=0.2m
reset
tran 20n $&tend
meas tran peak max v(vout) from=$&ton to=$&tend
meas tran final avg v(vout) from=$&tlast to=$&tend
let range1_0p2mv_pct = (peak - final)/2*100
print range1_0p2mv_pct

alterparam vs=2m
reset
tran 20n $&tend
meas tran peak max v(vout) from=$&ton to=$&tend
meas tran final avg v(vout) from=$&tlast to=$&tend
let range1_2mv_pct = (peak - final)/2*100
print range1_2mv_pct

* WORST CASE
* Each tran opened a plot of its own, tran1 to tran5 in the order above.
let overshoot_pct = tran1.range0_1mv_pct
if tran2.range0_10mv_pct > overshoot_pct
  let overshoot_pct = tran2.range0_10mv_pct
end
if tran3.range0_50mv_pct > overshoot_pct
  let overshoot_pct = tran3.range0_50mv_pct
end
if tran4.range1_0p2mv_pct > overshoot_pct
  let overshoot_pct = tran4.range1_0p2mv_pct
end
if range1_2mv_pct > overshoot_pct
  let overshoot_pct = range1_2mv_pct
end
print overshoot_pct
.endc
