* Kokum-Shunt range change: RANGE toggled once at one shunt voltage
.include ../circuit/ks_channel.spice
.include fixture.spice
.include start.spice

* rng is the range before the edge at ton
.param vs=2m rng=0 ton=2u tend=30u

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 {vs}
VENSET enset 0 {ven}
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 PWL(0 {rng*vdl} {ton} {rng*vdl} {ton+10n} {(1-rng)*vdl})

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel

* Trigger that rises with the RANGE edge in either direction
VEDGE edge 0 PWL(0 0 {ton} 0 {ton+10n} 1)
.csparam tend={tend}

* A 20 ns step ceiling: ngspice otherwise takes the print step of 5 ns as its largest step,
* and with the extracted core 5 ns cost four times the run time for the same figures
* (settling within 6 ns, peaks within 1 uV at tt).
* The record ends 28 us after the edge, about 10 us after the slowest change (0.2 mV from range
* 1) has settled, so the measure finds two settled final windows.
.control
set wr_singlescale
set wr_vecnames
save v(edge) v(vout) v(vrail)
tran 20n $&tend
wrdata rangestep.txt v(edge) v(vout)
let tlast = tend - 4u
meas tran vrail_pin avg v(vrail) from=$&tlast to=$&tend
.endc
