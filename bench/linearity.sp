* Kokum-Shunt linearity: 1 to 100 mV in 100 points, least-squares line
.include ../circuit/ks_channel.spice
.include fixture.spice

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 1m
VENSET enset 0 {ven}

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XDUT vrail rsp rsn vout en 0 ks_channel
BIN vin 0 V=v(rsp)-v(rsn)

* The beta multiplier has a zero-current state, so the operating point is started near the live one.
* At ss_cold Newton converges only when the gain stage's input X and the loop node also start near
* their live values: X about 0.8 V below the rail, the loop node at the rail less MP_L's VSG at
* the 1 mV start, 0.80 + 0.65*sqrt(Vsense/100 mV) V, measured 0.47 to 1.49 V over the corners.
.nodeset v(xdut.vbn)=0.92 v(xdut.vbc)=1.57 v(xdut.loop)={vdd-0.87} v(xdut.xcore.xamp.x)={vdd-0.80}
* Default reltol times 2 V is the whole 2 mV linearity limit.
.options reltol=1e-6

.control
set wr_singlescale
set wr_vecnames
dc vloadset 1m 100m 1m
wrdata linearity.txt v(vin) v(vout)
meas dc vrail_pin1 find v(vrail) at=1m
meas dc vrail_pin100 find v(vrail) at=100m
.endc
