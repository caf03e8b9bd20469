* Kokum-Shunt bias start-up: EN edge, 1 us rail ramp, and a 100 us ramp printed beside them
.include ../circuit/ks_channel.spice
.include fixture.spice

.param ramp=1 tramp=1u ton=3u

* SOURCES
* The rail ramps from 1 us in every run. ramp = 0 holds EN low until ton, ramp = 1 has EN high
* from the start.
VRAILSET railset 0 PWL(0 0 1u 0 {1u+tramp} {vdd})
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

* Every run starts from zero with no operating point (uic) and ramps the rail, because with the
* rail at 0 V or EN low the operating point needed gmin stepping or ngspice's transient fallback.
* Each run ends 6 us after its EN edge or rail ramp (3 us for the slow ramp), where the unit
* current is within 0.01 % of its value 10 us later. The 1 us ramp keeps a 5 ns ceiling,
* because 10 ns moved its time by 6 ns at ss_cold.

* EN edge at 3 us, rail up from 2 us
alterparam ramp=0
reset
save v(enn) i(v.xboard.vs_vrail) @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]
tran 10n 9u uic
wrdata startup_en.txt v(enn) @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids] i(v.xboard.vs_vrail)

* 1 us rail ramp from 1 us
alterparam ramp=1
alterparam tramp=1u
reset
save v(enn) i(v.xboard.vs_vrail) @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]
tran 5n 8u uic
wrdata startup_ramp.txt v(enn) @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids] i(v.xboard.vs_vrail)

* 100 us rail ramp from 1 us, not judged
alterparam tramp=100u
reset
save v(enn) i(v.xboard.vs_vrail) @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]
tran 100n 104u uic
wrdata startup_slow.txt v(enn) @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids] i(v.xboard.vs_vrail)
.endc
