* Kokum-Shunt rail current in range 1 at 20 mV, signal current included
.include ../circuit/ks_channel.spice
.include fixture.spice
.include start.spice

.param vs=20m rng=1

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 {vs}
VENSET enset 0 {ven}
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 {rng*vdl}

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel
BVSENSE vsense 0 V=v(rsp)-v(rsn)

* The operating point is the state that a 25 us transient from EN in range 1 reached at tt, within 1 nA.
.control
op
let i_vrail = i(v.xboard.vs_vrail)
let i_rsp = i(v.xboard.vs_rsp)
let vrail_pin = v(vrail)
let gain = v(vout)/v(vsense)
let signal_ua = i_rsp*1e6
print vrail_pin gain signal_ua

* Range 0 would draw a fifth of the signal current, so iq_ua is printed only at gain 100.
if (gain gt 95) and (gain lt 105)
  let iq_ua = (i_vrail + i_rsp)*1e6
  print iq_ua
end
.endc
