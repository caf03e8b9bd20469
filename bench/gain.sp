* Kokum-Shunt gain: slope from 10 to 90 mV at the pins
.include ../circuit/ks_channel.spice
.include fixture.spice
.include start.spice

.param vs=10m rng=0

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
.dc VLOADSET 10m 90m 80m

* MEASURE
.meas dc vin10 find v(vin) at=10m
.meas dc vin90 find v(vin) at=90m
.meas dc vout10 find v(vout) at=10m
.meas dc vout90 find v(vout) at=90m
.meas dc vrail_pin10 find v(vrail) at=10m
.meas dc vrail_pin90 find v(vrail) at=90m
.meas dc gain param='(vout90-vout10)/(vin90-vin10)'
