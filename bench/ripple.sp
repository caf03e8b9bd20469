* Kokum-Shunt rail rejection at 100 kHz, 50 mV
.include ../circuit/ks_channel.spice
.include fixture.spice

* SOURCES
VRAILSET railset 0 DC {vdd} AC 1
VLOADSET loadset 0 50m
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
ac lin 1 100k 100k
* output referred to the input by the gain of 20, against the ripple at the pin
let rejection_db = -db(v(vout)/20/v(vrail))
print rejection_db
.endc
