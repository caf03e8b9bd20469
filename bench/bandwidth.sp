* Kokum-Shunt bandwidth at 50 mV into the 2 pF ADC input
.include ../circuit/ks_channel.spice
.include fixture.spice
.include start.spice

.param vs=50m rng=0

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 DC {vs} AC 1m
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
ac dec 40 1k 100meg
let gain_db = db(v(vout)/(v(rsp)-v(rsn)))
let gain_low = gain_db[0]
let relative_db = gain_db - gain_low
meas ac f3db when relative_db=-3 fall=1
let f3db_khz = f3db/1000
print gain_low f3db_khz
.endc
