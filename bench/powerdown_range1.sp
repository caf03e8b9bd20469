* Kokum-Shunt rail current powered down at 100 mV, VDDL up, RANGE at 1 and every TRIM bit at 1
.include ../circuit/ks_channel.spice
.include fixture.spice

* SOURCES
* RANGE and TRIM rise while powered down, so the shifters hold their reset against high inputs.
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 PWL(0 0 1u 100m)
VENSET enset 0 0
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 PWL(0 0 0.5u 0 0.51u {vdl})

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XTRIM rangeset rangeset rangeset rangeset rangeset rangeset rangeset trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 ks_trimlogic
XDUT vrail rsp rsn vout en vddl range trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 ks_channel

.control
tran 20n 10u
meas tran i_vrail avg i(v.xboard.vs_vrail) from=5u to=10u
meas tran i_rsp avg i(v.xboard.vs_rsp) from=5u to=10u
meas tran i_rsn avg i(v.xboard.vs_rsn) from=5u to=10u
meas tran i_vddl avg i(VVDDLSET) from=5u to=10u
meas tran vrail_pin avg v(vrail) from=5u to=10u
meas tran rst_off avg v(xdut.rst) from=5u to=10u
meas tran rng_off avg v(xdut.rng) from=5u to=10u
meas tran t6_off avg v(xdut.t6) from=5u to=10u

* Pin currents summed as magnitudes, so no leakage sign can offset another
let ioff_na = (abs(i_vrail) + abs(i_rsp) + abs(i_rsn))*1e9
let vddl_na = abs(i_vddl)*1e9
print rst_off rng_off t6_off vddl_na ioff_na
.endc
