* Kokum-Shunt channel on transistors at DC: 1 and 50 mV at the corner's rail, 50 mV at both rail ends
.include ../../circuit/ks_channel.spice
.include ../fixture.spice
.include ../start.spice

.param vs=50m rng=0

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 {vs}
VENSET enset 0 {ven}
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 {rng*vdl}

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel

* A 1 pS shunt from every node to ground keeps the trim reference's rhigh chain out of a singular
* matrix, which otherwise sent the channel's operating point at the low rail to ngspice's
* transient fallback and left microvolts of error in the rail shift.
.options reltol=1e-6 vntol=1e-10 gshunt=1e-12
.csparam vdd={vdd}

.control
* ONE SWEEP
* The shunt voltage inside, from 50 down to 1 mV in 1 mV steps, and the rail outside, from 3.6
* down to 3.0 V in 0.1 V steps, so that only the first point is solved afresh. At ss_cold separate
* operating points fell into the transient fallback, and a fresh solve at 1 mV there can land on
* a second state with the loop device off. With the rail rising from 3.0 V the fresh first point
* at fs_hot landed 2.5 uV (input-referred) off the state that an operating point finds there.
dc vloadset 50m 1m -1m vrailset 3.6 3.0 -0.1
let points = 50
let at_vdd = points * floor((3.6 - vdd) / 0.1 + 0.5)
let at_low = points * 6
let top = points - 1
let vsense = v(rsp) - v(rsn)
let rail_set = v(railset)
if abs(rail_set[at_vdd] - vdd) gt 1m
  echo "error: the sweep has no point on the corner's rail"
  quit 1
end

let vout_1m = v(vout)[at_vdd + top]
let vsense_1m = vsense[at_vdd + top]
let vrail_1m = v(vrail)[at_vdd + top]
print vout_1m vsense_1m vrail_1m

let vout_50m = v(vout)[at_vdd]
let vsense_50m = vsense[at_vdd]
let vrail_50m = v(vrail)[at_vdd]
print vout_50m vsense_50m vrail_50m

* RAIL SPAN
let vout_rail_low = v(vout)[at_low]
let vrail_low = v(vrail)[at_low]
print vout_rail_low vrail_low

let vout_rail_high = v(vout)[0]
let vrail_high = v(vrail)[0]
print vout_rail_high vrail_high
.endc
.end
