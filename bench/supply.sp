* Kokum-Shunt rail current at 100 mV, signal current included
.include ../circuit/ks_channel.spice
.include fixture.spice

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 PWL(0 0 1u 100m)
VENSET enset 0 PWL(0 0 1u 0 1.01u {ven})
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 0

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel

.control
tran 10n 25u
meas tran i_vrail avg i(v.xboard.vs_vrail) from=20u to=25u
meas tran i_rsp avg i(v.xboard.vs_rsp) from=20u to=25u
meas tran vrail_pin avg v(vrail) from=20u to=25u
let iq_ua = (i_vrail + i_rsp)*1e6
let signal_ua = i_rsp*1e6
print signal_ua iq_ua
.endc
