* Kokum-Shunt rail current in range 1 at 20 mV, signal current included
.include ../circuit/ks_channel.spice
.include fixture.spice

* SOURCES
* RANGE rises before EN, so the channel wakes up into range 1.
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 PWL(0 0 1u 20m)
VENSET enset 0 PWL(0 0 1u 0 1.01u {ven})
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 PWL(0 0 0.5u 0 0.51u {vdl})

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel
BVSENSE vsense 0 V=v(rsp)-v(rsn)

.control
tran 10n 25u
meas tran i_vrail avg i(v.xboard.vs_vrail) from=20u to=25u
meas tran i_rsp avg i(v.xboard.vs_rsp) from=20u to=25u
meas tran vrail_pin avg v(vrail) from=20u to=25u
meas tran vout_avg avg v(vout) from=20u to=25u
meas tran vsense_avg avg v(vsense) from=20u to=25u
let gain = vout_avg/vsense_avg
let signal_ua = i_rsp*1e6
print gain signal_ua

* Range 0 would draw a fifth of the signal current, so iq_ua is printed only at gain 100.
if (gain gt 95) and (gain lt 105)
  let iq_ua = (i_vrail + i_rsp)*1e6
  print iq_ua
end
.endc
