* Kokum-Shunt wake-up from EN at a share of either range's full scale
.include ../circuit/ks_channel.spice
.include fixture.spice

* pct is the shunt voltage in % of the range's full scale, 100 mV in range 0 and 20 mV in range 1.
* Wake-ups at 10 % and above settle within 5 us of EN, so their records end 10 us after it.
.param ton=2u pct=50 rng=0 tend={pct < 5 ? 22u : 12u}
.param vs={pct/100*(rng > 0.5 ? 20m : 100m)}

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 PWL(0 0 1u {vs})
VENSET enset 0 PWL(0 0 {ton} 0 {ton+10n} {ven})
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 {rng*vdl}

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel

* EN as a share of its driver's level, for the 50 % trigger, and the ideal output
BENN enn 0 V=v(en)/{ven}
VIDEAL ideal 0 {2*pct/100}
.csparam tend={tend}

* A 50 ns step ceiling: ngspice otherwise takes the print step as its largest step. Against 20 ns
* the settling times moved by at most 20 ns and the peaks by 40 uV at tt on the extracted core,
* and the runs took half the time.
.control
set wr_singlescale
set wr_vecnames
save v(enn) v(vout) v(ideal) v(vrail)
tran 50n $&tend
wrdata wakeup.txt v(enn) v(vout) v(ideal)
let tlast = tend - 1u
meas tran vrail_pin avg v(vrail) from=$&tlast to=$&tend
meas tran vout_final avg v(vout) from=$&tlast to=$&tend
.endc
