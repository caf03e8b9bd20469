* Kokum-Shunt bandwidth at 50 mV into the 2 pF ADC input
.include ../circuit/ks_channel.spice
.include fixture.spice

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 DC 50m AC 1m
VENSET enset 0 {ven}

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XDUT vrail rsp rsn vout en 0 ks_channel

* The beta multiplier has a zero-current state, so the operating point is started near the live one.
* At ss_cold Newton converges only when the gain stage's input X and the loop node also start near
* their live values: X about 0.8 V below the rail, the loop node at the rail less MP_L's VSG at
* 50 mV, 0.80 + 0.65*sqrt(Vsense/100 mV) V, measured 0.47 to 1.49 V over the corners.
.nodeset v(xdut.vbn)=0.92 v(xdut.vbc)=1.57 v(xdut.loop)={vdd-1.26} v(xdut.xcore.xamp.x)={vdd-0.80}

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
