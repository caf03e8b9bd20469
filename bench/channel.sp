* Kokum-Shunt channel: wake-up, then 10, 50 and 90 mV load steps
.include ../circuit/ks_channel.spice
.include fixture.spice

.param ton=1u dwell=20u edge=1u
.param t10=3u t50={t10+dwell+edge} t90={t50+dwell+edge} tend={t90+dwell+edge}

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 PWL(0 0 {t10} 0 {t10+edge} 10m {t50} 10m {t50+edge} 50m {t90} 50m {t90+edge} 90m)
VENSET enset 0 PWL(0 0 {ton} 0 {ton+10n} {ven})
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 0

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel

* Output against 20 times the shunt voltage at the pins
BERR err 0 V=v(vout)-20*(v(rsp)-v(rsn))

* A 100 ns ceiling, a tenth of the load edge. With 10 ns the errors agreed to 5 nV at tt and
* ss_cold, and the run took five times as long.
.tran 100n {tend}

* MEASURE
* the last microsecond of each dwell
.meas tran err10 avg v(err) from={t50-edge} to={t50}
.meas tran err50 avg v(err) from={t90-edge} to={t90}
.meas tran err90 avg v(err) from={tend-edge} to={tend}
.meas tran vrail_pin10 avg v(vrail) from={t50-edge} to={t50}
.meas tran vrail_pin50 avg v(vrail) from={t90-edge} to={t90}
.meas tran vrail_pin90 avg v(vrail) from={tend-edge} to={tend}
.meas tran error_fs_pct param='100*max(abs(err10), max(abs(err50), abs(err90)))/2'

