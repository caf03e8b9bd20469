* Kokum-Shunt input noise density from 10 Hz to 100 kHz at 50 mV
.include ../circuit/ks_channel.spice
.include fixture.spice
.include start.spice

.param vs=50m rng=0

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 DC {vs} AC 1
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
* LOADSET maps one to one onto the shunt voltage, so input noise is referred to it.
noise v(vout) vloadset dec 20 10 100k
setplot noise1
wrdata noise_density.txt inoise_spectrum onoise_spectrum
setplot noise2
let vn_uvrms = inoise_total*1e6
print vn_uvrms
.endc
