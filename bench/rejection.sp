* Kokum-Shunt DC rejection: rail swept from 3.0 to 3.6 V at 50 mV
.include ../circuit/ks_channel.spice
.include fixture.spice

* SOURCES
* The rail source sits 2.5 mV above the pins at 2.5 A of load.
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 50m
VENSET enset 0 {ven}
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 0

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel

* Input-referred error of the channel
BERR err 0 V=v(vout)/20-(v(rsp)-v(rsn))

* X and the loop node start as in start.spice, for the sweep's first point at a 3.0 V rail.
* VBN and VBC have none, because theirs made no difference to that solve at any corner.
.nodeset v(xdut.loop)=1.74
.options reltol=1e-6
.dc VRAILSET 3.0025 3.6025 10m

* MEASURE
.meas dc vrail_pin_low min v(vrail)
.meas dc vrail_pin_high max v(vrail)
.meas dc err_max max v(err)
.meas dc err_min min v(err)
.meas dc err_pp_uv param='1e6*(err_max-err_min)'
.meas dc dc_db param='20*log10((vrail_pin_high-vrail_pin_low)/(err_max-err_min))'
