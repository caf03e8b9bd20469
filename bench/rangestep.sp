* Kokum-Shunt range change: RANGE toggled once at one shunt voltage
.include ../circuit/ks_channel.spice
.include fixture.spice
.include start.spice

* rng is the range before the edge at ton
.param vs=2m rng=0 ton=2u tend={vs < 1m ? 30u : 12u}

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

* A 50 ns step ceiling: ngspice otherwise takes the print step as its largest step. Against 20 ns
* the settling times moved by at most 20 ns and the peaks by 40 uV at tt on the extracted core,
* and the runs took half the time.
* The record ends 28 us after the edge at 0.2 mV, about 10 us after the slowest change (from
* range 1) has settled, and 10 us after it at 2 and 15 mV, which settle within 4 us.
.control
set wr_singlescale
set wr_vecnames
save v(edge) v(vout) v(vrail)
tran 50n $&tend
wrdata rangestep.txt v(edge) v(vout)
let tlast = tend - 4u
meas tran vrail_pin avg v(vrail) from=$&tlast to=$&tend
.endc
