* Kokum-Shunt linearity: 1 to 100 mV in 100 points, least-squares line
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

* Default reltol times 2 V is the whole 2 mV linearity limit.
.options reltol=1e-6

.control
set wr_singlescale
set wr_vecnames
* From full scale down. At ss_cold a fresh solve at 1 mV can land on a second DC state with the
* loop device off, which the wake-up from EN at 1 mV never reaches.
dc vloadset 100m 1m -1m
wrdata linearity.txt v(vin) v(vout)
meas dc vrail_pin1 find v(vrail) at=1m
meas dc vrail_pin100 find v(vrail) at=100m
.endc
