* Kokum-Shunt large-signal step: 10 to 90 mV and back with 100 ns edges
.include ../circuit/ks_channel.spice
.include fixture.spice
.include start.spice

.param vs=10m edge=100n dwell=15u rng=0
.param tup=15u tdown={tup+edge+dwell} tend={tdown+edge+dwell}

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 PWL(0 10m {tup} 10m {tup+edge} 90m {tdown} 90m {tdown+edge} 10m)
VENSET enset 0 {ven}
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 {rng*vdl}

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel

* A 50 ns step ceiling, a tenth of the loop's time constant at 300 kHz. The edges themselves are
* stepped by the truncation error. With 10 ns the overshoot also stayed below 1e-6 % at tt and
* ss_cold, and the run took two to three times as long.
.tran 50n {tend}

* MEASURE
* Final values are the last microsecond of each dwell, overshoot is in percent of the step
.meas tran vout_low avg v(vout) from={tup-1u} to={tup}
.meas tran vout_high avg v(vout) from={tdown-1u} to={tdown}
.meas tran vout_end avg v(vout) from={tend-1u} to={tend}
.meas tran vout_peak max v(vout) from={tup} to={tdown}
.meas tran vout_dip min v(vout) from={tdown} to={tend}
.meas tran vrail_pin avg v(vrail) from={tdown-1u} to={tdown}
.meas tran rise_pct param='100*(vout_peak-vout_high)/(vout_high-vout_low)'
.meas tran fall_pct param='100*(vout_end-vout_dip)/(vout_high-vout_end)'
.meas tran overshoot_pct param='max(rise_pct, fall_pct)'
