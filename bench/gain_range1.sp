* Kokum-Shunt gain in range 1: slope from 2 to 18 mV at the pins
.include ../circuit/ks_channel.spice
.include fixture.spice
.include start.spice

.param vs=2m rng=1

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

.options reltol=1e-6
.dc VLOADSET 2m 18m 16m

* MEASURE
.meas dc vin2 find v(vin) at=2m
.meas dc vin18 find v(vin) at=18m
.meas dc vout2 find v(vout) at=2m
.meas dc vout18 find v(vout) at=18m
.meas dc vrail_pin2 find v(vrail) at=2m
.meas dc vrail_pin18 find v(vrail) at=18m
.meas dc gain param='(vout18-vout2)/(vin18-vin2)'
