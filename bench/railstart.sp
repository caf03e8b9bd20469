* Kokum-Shunt quasi-static start: rail ramped from 0 V to the corner's rail with EN tied to it
.include ../circuit/ks_channel.spice
.include fixture.spice

.param tramp=1m thold=10u
.csparam vdd={vdd} tend={tramp+thold}

* SOURCES
* The run starts from zero with no operating point (uic) and has no nodeset, so a dead bias
* would stay dead. A 1 ms ramp puts the 90 % point within 0.3 mV of a DC sweep in 1 mV steps,
* whose points near 0 V each fell back to ngspice's transient operating point.
VRAILSET railset 0 PWL(0 0 {tramp} {vdd})
VLOADSET loadset 0 50m
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 0

XBOARD railset loadset railset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel

* A 1 pS shunt from every node to ground keeps the floating resistor bodies and the trim
* reference's rhigh chain out of a singular matrix near 0 V, where no device conducts: without
* it one point at sf_cold ran through every fallback of ngspice for over 30 minutes. The shunt
* only pulls a node down, by 3 pA at 3 V, so it cannot start a dead bias.
.options gshunt=1e-12

.control
save v(railset) v(vrail) @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]
tran 1u $&tend uic

* The rail is held for thold after the ramp, so the last point is the final value.
let last = length(v(railset)) - 1
let ibias = @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]
let ifinal = ibias[last]

* BIAS UNIT AT 90 %
* The first point at or above 90 % of the final current, then linear between it and the point before.
let above = ibias ge 0.9 * ifinal
let first = vecmin(vector(length(ibias)) + 1e9 * (1 - above))
if first > last
  echo "railstart: the bias current never reaches 90 % of its final value"
  quit 1
end
let vpin = v(vrail)
let v_start = vpin[first]
if first > 0
  let before = first - 1
  let share = (0.9 * ifinal - ibias[before]) / (ibias[first] - ibias[before])
  let v_start = vpin[before] + share * (vpin[first] - vpin[before])
end
let i_bias = ifinal * 1e6
let vrail_pin = vpin[last]

* FIGURES
echo "v_start_v = $&v_start"
echo "i_bias_ua = $&i_bias"
echo "vrail_pin = $&vrail_pin"
.endc
.end
