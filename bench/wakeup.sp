* Kokum-Shunt wake-up from EN at 50 mV
.include ../circuit/ks_channel.spice
.include fixture.spice

.param ton=2u vs=50m tend=22u rng=0

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 PWL(0 0 1u {vs})
VENSET enset 0 PWL(0 0 {ton} 0 {ton+10n} {ven})
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 {rng*vdl}

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel

* EN as a share of its driver's level, for the 50 % trigger
BENN enn 0 V=v(en)/{ven}
.csparam tend={tend}

* A 20 ns step ceiling: ngspice otherwise takes the print step of 5 ns as its largest step,
* and with the extracted core 5 ns cost four times the run time for the same figures
* (settling within 6 ns, peaks within 1 uV at tt).
.control
set wr_singlescale
set wr_vecnames
tran 20n $&tend
wrdata wakeup.txt v(enn) v(vout)
let tlast = tend - 1u
meas tran vrail_pin avg v(vrail) from=$&tlast to=$&tend
meas tran vout_final avg v(vout) from=$&tlast to=$&tend
.endc
