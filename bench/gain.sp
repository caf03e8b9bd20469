* Kokum-Shunt gain: slope from 10 to 90 mV at the pins
.include ../circuit/ks_channel.spice
.include fixture.spice

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 10m
VENSET enset 0 {ven}

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XDUT vrail rsp rsn vout en 0 ks_channel
BIN vin 0 V=v(rsp)-v(rsn)

* The beta multiplier has a zero-current state, so the operating point is started near the live one.
* At ss_cold Newton converges only when the gain stage's input X and the loop node also start near
* their live values: X about 0.8 V below the rail, the loop node at the rail less MP_L's VSG at
* the 10 mV start, 0.80 + 0.65*sqrt(Vsense/100 mV) V, measured 0.47 to 1.49 V over the corners.
.nodeset v(xdut.vbn)=0.92 v(xdut.vbc)=1.57 v(xdut.loop)={vdd-1.0} v(xdut.xcore.xamp.x)={vdd-0.80}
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
