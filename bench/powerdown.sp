* Kokum-Shunt rail current powered down, at 100 mV
.include ../circuit/ks_channel.spice
.include fixture.spice

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 PWL(0 0 1u 100m)
VENSET enset 0 0
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 0

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel

.control
tran 20n 10u
meas tran i_vrail avg i(v.xboard.vs_vrail) from=5u to=10u
meas tran i_rsp avg i(v.xboard.vs_rsp) from=5u to=10u
meas tran i_rsn avg i(v.xboard.vs_rsn) from=5u to=10u
meas tran vrail_pin avg v(vrail) from=5u to=10u
meas tran vout_off avg v(vout) from=5u to=10u
meas tran gate_off avg v(xdut.loop) from=5u to=10u

* Pin currents summed as magnitudes, so no leakage sign can offset another
let ioff_na = (abs(i_vrail) + abs(i_rsp) + abs(i_rsn))*1e9
let vrail_minus_amp = vrail_pin - gate_off
* MP_L current, taken as V(VOUT) over R2 of 100 kOhm
let i_loop_na = vout_off/100k*1e9
print vrail_minus_amp i_loop_na ioff_na
.endc
