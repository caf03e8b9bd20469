* Kokum-Shunt rail rejection from 10 Hz to 10 MHz at 50 mV
.include ../circuit/ks_channel.spice
.include fixture.spice
.include start.spice

.param vs=50m rng=0

* SOURCES
VRAILSET railset 0 DC {vdd} AC 1
VLOADSET loadset 0 {vs}
VENSET enset 0 {ven}
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 {rng*vdl}

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel

.control
set wr_singlescale
set wr_vecnames
op
let vrail_pin = v(vrail)
print vrail_pin
ac dec 20 10 10meg
* output referred to the input by the gain of 20, against the ripple at the pin
let rejection_db = -db(v(vout)/20/v(vrail))
wrdata rejection_sweep.txt rejection_db
meas ac rejection_100k_db find rejection_db at=100k
.endc
