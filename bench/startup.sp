* Kokum-Shunt bias start-up: EN edge, 1 us rail ramp, and a 100 us ramp printed beside them
.include ../circuit/ks_channel.spice
.include fixture.spice

.param ramp=1 tramp=1u ton=2u

* SOURCES
* ramp = 0 holds the rail and toggles EN, ramp = 1 ramps the rail with EN already high
VRAILSET railset 0 PWL(0 {vdd*(1-ramp)} 1u {vdd*(1-ramp)} {1u+tramp} {vdd})
VLOADSET loadset 0 50m
VENSET enset 0 PWL(0 {ven*ramp} {ton} {ven*ramp} {ton+10n} {ven})
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 0

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel

BENN enn 0 V=v(en)/{ven}

.control
set wr_singlescale
set wr_vecnames

* The bias unit XMN1 is the diode that the tail's units mirror. Its device current is read
* in ks_bias, which stays a schematic when ks_core is simulated from its layout.
* A reset clears the save list, so the unit is saved again before each run.

* EN edge with the rail up
alterparam ramp=0
reset
save v(enn) i(v.xboard.vs_vrail) @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]
tran 5n 14u
wrdata startup_en.txt v(enn) @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids] i(v.xboard.vs_vrail)

* 1 us rail ramp from 1 us
alterparam ramp=1
alterparam tramp=1u
reset
save v(enn) i(v.xboard.vs_vrail) @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]
tran 5n 14u
wrdata startup_ramp.txt v(enn) @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids] i(v.xboard.vs_vrail)

* 100 us rail ramp from 1 us, not judged
alterparam tramp=100u
reset
save v(enn) i(v.xboard.vs_vrail) @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]
tran 20n 115u
wrdata startup_slow.txt v(enn) @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids] i(v.xboard.vs_vrail)
.endc
