* Kokum-Shunt loop stability in range 1: Tian probe between AMP and GATE at 0.2, 10 and 20 mV
.include ../circuit/ks_channel.spice
.include fixture.spice

.param vs=10m vac=1 iac=0 rng=1

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 {vs}
VENSET enset 0 {ven}
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 {rng*vdl}

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board

* The channel's cells, with the loop opened for the probe
XLOGIC vddlset rangeset vddl range 0 ks_logic
XBIAS vrail en vbn vbc pd pdb run 0 ks_bias
XVGOOD vrail vddl rst pdb 0 ks_vgood
XLSR vddl vrail range rst rng rngb 0 ks_lshift
XCORE vrail rsp rsn vout amp gate vbn vbc pd pdb run rng rngb 0 0 0 0 0 0 0 0 ks_core

* PROBE
* Voltage source from the driving node to the driven one, current into the driving node
VPROBE amp gate DC 0 AC {vac}
IPROBE 0 amp DC 0 AC {iac}

* Operating-point start as in start.spice, for this deck's own node names. Without the VBN and
* VBC values the operating points at ff_hot and fs_hot fall back to gmin stepping.
.nodeset v(vbn)=0.92 v(vbc)=1.57 v(amp)={vdd-0.80-0.65*sqrt(min(1, vs*(1+4*rng)/0.1))}
.nodeset v(run)={vdd} v(rst)=0 v(rng)={rng*vdd} v(rngb)={(1-rng)*vdd}
* The release clamp's nodes carry only a 40 nA keeper once RUN has risen, and without their start
* values the drawn core's operating points at ss_cold fell through to the transient fallback.
.nodeset v(xcore.xamp.rel)={vdd-0.6} v(xcore.xamp.relk)=0.28 v(xcore.xamp.hold)={vdd-0.7}

.control
set wr_singlescale
set wr_vecnames
foreach point 0.0002 0.01 0.02
  alterparam vs=$point
  alterparam vac=1
  alterparam iac=0
  reset
  ac dec 20 10 1g
  wrdata stability_range1_v_{$point}.txt v(amp) i(vprobe)
  alterparam vac=0
  alterparam iac=1
  reset
  ac dec 20 10 1g
  wrdata stability_range1_i_{$point}.txt v(amp) i(vprobe)
end
op
let vrail_pin = v(vrail)
print vrail_pin
.endc
