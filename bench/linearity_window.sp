* Kokum-Shunt linearity window on transistors: 0 to 10 mV in 0.1 mV
.include ../circuit/ks_channel.spice
.include fixture.spice
.include start.spice

.param vs=1m rng=0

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

.options reltol=1e-6 vntol=1e-10

.control
set wr_singlescale
set wr_vecnames
dc vloadset 0 10m 0.1m
wrdata linearity_window.txt v(vin) v(vout)
meas dc vout_10m find v(vout) at=10m
.endc
