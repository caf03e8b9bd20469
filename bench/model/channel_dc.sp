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

.control
alterparam vs=1m
reset
op
let vout_1m = v(vout)
let vsense_1m = v(rsp) - v(rsn)
let vrail_1m = v(vrail)
print vout_1m vsense_1m vrail_1m

alterparam vs=50m
reset
op
let vout_50m = v(vout)
let vsense_50m = v(rsp) - v(rsn)
let vrail_50m = v(vrail)
print vout_50m vsense_50m vrail_50m

* RAIL SPAN
alterparam vdd=3.0
reset
op
let vout_rail_low = v(vout)
let vrail_low = v(vrail)
print vout_rail_low vrail_low

alterparam vdd=3.6
reset
op
let vout_rail_high = v(vout)
let vrail_high = v(vrail)
print vout_rail_high vrail_high
.endc
