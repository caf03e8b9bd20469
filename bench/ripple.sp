* Kokum-Shunt rail rejection at 100 kHz, 50 mV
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
op
let vrail_pin = v(vrail)
print vrail_pin
ac lin 1 100k 100k
* output referred to the input by the gain of 20, against the ripple at the pin
let rejection_db = -db(v(vout)/20/v(vrail))
print rejection_db
.endc
