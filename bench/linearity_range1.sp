* Kokum-Shunt linearity in range 1: 0.2 to 20 mV in 100 points, least-squares line
.include ../circuit/ks_channel.spice
.include fixture.spice
.include start.spice

.param vs=0.2m rng=1

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 {vs}
VENSET enset 0 {ven}
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 {rng*vdl}

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel
BIN vin 0 V=v(rsp)-v(rsn)

* Default reltol times 2 V is the whole 2 mV linearity limit.
.options reltol=1e-6

.control
set wr_singlescale
set wr_vecnames
dc vloadset 0.2m 20m 0.2m
wrdata linearity_range1.txt v(vin) v(vout)
meas dc vrail_pin02 find v(vrail) at=0.2m
meas dc vrail_pin20 find v(vrail) at=19.9m
.endc
