* Kokum-Shunt operating point: saturation margins of the gain devices and A0 at 1, 10 and 100 mV
.include ../circuit/ks_channel.spice
.include fixture.spice
.include start.spice

.param vs=10m rng=0

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 DC {vs} AC 1
VENSET enset 0 {ven}
VVDDLSET vddlset 0 {vdl}
VRANGESET rangeset 0 {rng*vdl}

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel

* Thermal voltage at the run's temperature
BUT ut 0 V=8.617333e-5*(temper+273.15)

.control
* JUNCTION AREAS
* The kit computes AS and AD from W and ng when the netlist leaves them at 0.
op
let m1_as = @n.xdut.xcore.xamp.xm1a.nsg13_hv_nmos[as]
let m1_ad = @n.xdut.xcore.xamp.xm1a.nsg13_hv_nmos[ad]
let m4_as = @n.xdut.xcore.xamp.xm4.nsg13_hv_pmos[as]
let m4_ad = @n.xdut.xcore.xamp.xm4.nsg13_hv_pmos[ad]
let m6_ad = @n.xdut.xcore.xamp.xm6a.nsg13_hv_pmos[ad]
let m7c_ad = @n.xdut.xcore.xamp.xm7c_1.nsg13_hv_nmos[ad]
let mpl_as = @n.xdut.xcore.xmpl.nsg13_hv_pmos[as]
let mpl_ad = @n.xdut.xcore.xmpl.nsg13_hv_pmos[ad]
print m1_as m1_ad m4_as m4_ad m6_ad m7c_ad mpl_as mpl_ad

foreach point 0.001 0.01 0.1
  alterparam vs=$point
  reset
  op
  echo "point $point V"
  let vrail_pin = v(vrail)
  print vrail_pin
  * VDS - VDSsat in mV and in thermal voltages
  let m1_margin_mv = (@n.xdut.xcore.xamp.xm1a.nsg13_hv_nmos[vds] - @n.xdut.xcore.xamp.xm1a.nsg13_hv_nmos[vdss])*1000
  let m1_margin_ut = m1_margin_mv/1000/v(ut)
  let m2_margin_mv = (@n.xdut.xcore.xamp.xm2a.nsg13_hv_nmos[vds] - @n.xdut.xcore.xamp.xm2a.nsg13_hv_nmos[vdss])*1000
  let m2_margin_ut = m2_margin_mv/1000/v(ut)
  let m5_margin_mv = (@n.xdut.xcore.xamp.xm5.nsg13_hv_pmos[vds] - @n.xdut.xcore.xamp.xm5.nsg13_hv_pmos[vdss])*1000
  let m5_margin_ut = m5_margin_mv/1000/v(ut)
  let m6_margin_mv = (@n.xdut.xcore.xamp.xm6a.nsg13_hv_pmos[vds] - @n.xdut.xcore.xamp.xm6a.nsg13_hv_pmos[vdss])*1000
  let m6_margin_ut = m6_margin_mv/1000/v(ut)
  let m7c_margin_mv = (@n.xdut.xcore.xamp.xm7c_1.nsg13_hv_nmos[vds] - @n.xdut.xcore.xamp.xm7c_1.nsg13_hv_nmos[vdss])*1000
  let m7c_margin_ut = m7c_margin_mv/1000/v(ut)
  let m7_margin_mv = (@n.xdut.xcore.xamp.xm7_1.nsg13_hv_nmos[vds] - @n.xdut.xcore.xamp.xm7_1.nsg13_hv_nmos[vdss])*1000
  let m7_margin_ut = m7_margin_mv/1000/v(ut)
  let m3_margin_mv = (@n.xdut.xcore.xamp.xm3_1.nsg13_hv_nmos[vds] - @n.xdut.xcore.xamp.xm3_1.nsg13_hv_nmos[vdss])*1000
  let m3_margin_ut = m3_margin_mv/1000/v(ut)
  let mpl_margin_mv = (@n.xdut.xcore.xmpl.nsg13_hv_pmos[vds] - @n.xdut.xcore.xmpl.nsg13_hv_pmos[vdss])*1000
  let mpl_margin_ut = mpl_margin_mv/1000/v(ut)
  print m1_margin_mv m1_margin_ut m2_margin_mv m2_margin_ut m5_margin_mv m5_margin_ut m6_margin_mv m6_margin_ut m7c_margin_mv m7c_margin_ut m7_margin_mv m7_margin_ut m3_margin_mv m3_margin_ut mpl_margin_mv mpl_margin_ut

  * In closed loop the amplifier's own input difference is its output over A0.
  ac lin 1 10 10
  let a0_db = db(v(xdut.loop)/(v(rsn) - v(xdut.xcore.sense)))
  print a0_db
end
.endc
