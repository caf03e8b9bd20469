* Kokum-Shunt range reset on a VDDL loss at 10 mV, and the idle currents of ks_lshift and ks_vgood
.include ../circuit/ks_channel.spice
.include fixture.spice

.param vs=10m tramp=5u ton=8u trange=12u tdrop=30u tfall=1u tend=50u

* CHANNEL SOURCES
* The run starts from zero with no operating point (uic): the rail ramps up under a live VDDL,
* EN wakes the channel in range 0 and RANGE then moves it to range 1. RANGE is a logic output on
* VDDL, so it collapses with its supply.
VRAILSET railset 0 PWL(0 0 {tramp} {vdd})
VLOADSET loadset 0 PWL(0 0 {tramp} 0 {tramp+1u} {vs})
VENSET enset 0 PWL(0 0 {ton} 0 {ton+10n} {ven})
VVDDLSET vddlset 0 PWL(0 {vdl} {tdrop} {vdl} {tdrop+tfall} 0)
VRANGESET rangeset 0 PWL(0 0 {trange} 0 {trange+10n} {vdl} {tdrop} {vdl} {tdrop+tfall} 0)

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XDUT vrail rsp rsn vout en vddl range 0 0 0 0 0 0 0 0 ks_channel

BVSENSE vsense 0 V=v(rsp)-v(rsn)
* VDDL loss as a rising share of its level, for the 50 % trigger
BLOSS loss 0 V=1-v(vddl)/{vdl}

* SHIFTER ALONE, ONE INSTANCE A STATE
* Each instance has its own supplies, ramped with the channel's rail, and reaches its state
* through real edges before 15 us. RST is a rail-level signal, so it rises with the rail.
* OUT 0: reset released at 6 us, IN low
VLR1 lr1 0 PWL(0 0 {tramp} {vdd})
VLL1 ll1 0 {vdl}
VLI1 li1 0 0
VLT1 lt1 0 PWL(0 0 {tramp} {vdd} 6u {vdd} 6.01u 0)
XLS1 ll1 lr1 li1 lt1 lo1 lob1 0 ks_lshift
* OUT 1: IN rises at 8 us
VLR2 lr2 0 PWL(0 0 {tramp} {vdd})
VLL2 ll2 0 {vdl}
VLI2 li2 0 PWL(0 0 8u 0 8.01u {vdl})
VLT2 lt2 0 PWL(0 0 {tramp} {vdd} 6u {vdd} 6.01u 0)
XLS2 ll2 lr2 li2 lt2 lo2 lob2 0 ks_lshift
* Reset against IN high: OUT 1 from 8 us, RST rises at 12 us
VLR3 lr3 0 PWL(0 0 {tramp} {vdd})
VLL3 ll3 0 {vdl}
VLI3 li3 0 PWL(0 0 8u 0 8.01u {vdl})
VLT3 lt3 0 PWL(0 0 {tramp} {vdd} 6u {vdd} 6.01u 0 12u 0 12.01u {vdd})
XLS3 ll3 lr3 li3 lt3 lo3 lob3 0 ks_lshift
* VDDL lost: OUT 1 from 8 us, VDDL and IN fall at 10 us, RST rises at 14 us
VLR4 lr4 0 PWL(0 0 {tramp} {vdd})
VLL4 ll4 0 PWL(0 {vdl} 10u {vdl} 11u 0)
VLI4 li4 0 PWL(0 0 8u 0 8.01u {vdl} 10u {vdl} 11u 0)
VLT4 lt4 0 PWL(0 0 {tramp} {vdd} 6u {vdd} 6.01u 0 14u 0 14.01u {vdd})
XLS4 ll4 lr4 li4 lt4 lo4 lob4 0 ks_lshift
* Rail absent, VDDL up, IN rises at 8 us
VLR5 lr5 0 0
VLL5 ll5 0 {vdl}
VLI5 li5 0 PWL(0 0 8u 0 8.01u {vdl})
VLT5 lt5 0 0
XLS5 ll5 lr5 li5 lt5 lo5 lob5 0 ks_lshift

* DETECTOR ALONE
* Active with VDDL up: PDB rises at 6 us
VGR1 gr1 0 PWL(0 0 {tramp} {vdd})
VGL1 gl1 0 {vdl}
VGP1 gp1 0 PWL(0 0 6u 0 6.01u {vdd})
XVG1 gr1 gl1 gt1 gp1 0 ks_vgood
* Active, VDDL falls at 10 us
VGR2 gr2 0 PWL(0 0 {tramp} {vdd})
VGL2 gl2 0 PWL(0 {vdl} 10u {vdl} 11u 0)
VGP2 gp2 0 PWL(0 0 6u 0 6.01u {vdd})
XVG2 gr2 gl2 gt2 gp2 0 ks_vgood
* Powered down with VDDL up
VGR3 gr3 0 PWL(0 0 {tramp} {vdd})
VGL3 gl3 0 {vdl}
VGP3 gp3 0 0
XVG3 gr3 gl3 gt3 gp3 0 ks_vgood
* Powered down, VDDL falls at 10 us
VGR4 gr4 0 PWL(0 0 {tramp} {vdd})
VGL4 gl4 0 PWL(0 {vdl} 10u {vdl} 11u 0)
VGP4 gp4 0 0
XVG4 gr4 gl4 gt4 gp4 0 ks_vgood

.csparam vddc={vdd} tdrop={tdrop} tend={tend}

* The default tolerance lost the time step at the range change at ff_hot_res_wcs.
.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vsense) v(loss) v(xdut.rng) v(xdut.rst)
save i(VLL1) i(VLI1) i(VLR1) i(VLL2) i(VLI2) i(VLR2) i(VLL3) i(VLI3) i(VLR3) i(VLL4) i(VLI4) i(VLR4)
save i(VLL5) i(VLI5) i(VLR5) i(VGL1) i(VGR1) i(VGL2) i(VGR2) i(VGL3) i(VGR3) i(VGL4) i(VGR4)
save v(lo1) v(lo2) v(lo3) v(lo4) v(lob3) v(lob4) v(gt1) v(gt2) v(gt3) v(gt4)
* A 20 ns ceiling. With 10 ns t_reset_us came out 3 ns longer at tt and ss_cold, and with
* 50 ns 6 to 8 ns shorter. The record stays 50 us long, because the leakage of the shifter
* without a rail is still falling at 28 us.
tran 20n $&tend uic

* GAIN BEFORE AND AFTER THE DROP
let before = tdrop - 2u
let after = tend - 2u
meas tran vout_before avg v(vout) from=$&before to=$&tdrop
meas tran vsense_before avg v(vsense) from=$&before to=$&tdrop
meas tran vout_after avg v(vout) from=$&after to=$&tend
meas tran vsense_after avg v(vsense) from=$&after to=$&tend
meas tran rng_after_v avg v(xdut.rng) from=$&after to=$&tend
meas tran rst_after_v avg v(xdut.rst) from=$&after to=$&tend
let gain_before = vout_before/vsense_before
let gain_after = vout_after/vsense_after
print gain_before gain_after

* The trigger is withheld unless the channel came back to range 0, so a shifter that never
* reset fails the settling post instead of settling at gain 100.
let reset_ok = (gain_after gt 19) and (gain_after lt 21) and (rng_after_v lt 0.1*vddc)
let vloss = v(loss)*reset_ok
wrdata lshift.txt v(vout) vloss

* IDLE CURRENTS
meas tran il1 avg i(VLL1) from=$&after to=$&tend
meas tran ii1 avg i(VLI1) from=$&after to=$&tend
meas tran ir1 avg i(VLR1) from=$&after to=$&tend
meas tran il2 avg i(VLL2) from=$&after to=$&tend
meas tran ii2 avg i(VLI2) from=$&after to=$&tend
meas tran ir2 avg i(VLR2) from=$&after to=$&tend
meas tran il3 avg i(VLL3) from=$&after to=$&tend
meas tran ii3 avg i(VLI3) from=$&after to=$&tend
meas tran ir3 avg i(VLR3) from=$&after to=$&tend
meas tran il4 avg i(VLL4) from=$&after to=$&tend
meas tran ii4 avg i(VLI4) from=$&after to=$&tend
meas tran ir4 avg i(VLR4) from=$&after to=$&tend
meas tran il5 avg i(VLL5) from=$&after to=$&tend
meas tran ii5 avg i(VLI5) from=$&after to=$&tend
meas tran ir5 avg i(VLR5) from=$&after to=$&tend
meas tran jl1 avg i(VGL1) from=$&after to=$&tend
meas tran jr1 avg i(VGR1) from=$&after to=$&tend
meas tran jl2 avg i(VGL2) from=$&after to=$&tend
meas tran jr2 avg i(VGR2) from=$&after to=$&tend
meas tran jl3 avg i(VGL3) from=$&after to=$&tend
meas tran jr3 avg i(VGR3) from=$&after to=$&tend
meas tran jl4 avg i(VGL4) from=$&after to=$&tend
meas tran jr4 avg i(VGR4) from=$&after to=$&tend

* STATES REACHED
meas tran lo1_v avg v(lo1) from=$&after to=$&tend
meas tran lo2_v avg v(lo2) from=$&after to=$&tend
meas tran lo3_v avg v(lo3) from=$&after to=$&tend
meas tran lo4_v avg v(lo4) from=$&after to=$&tend
meas tran lob3_v avg v(lob3) from=$&after to=$&tend
meas tran lob4_v avg v(lob4) from=$&after to=$&tend
meas tran gt1_v avg v(gt1) from=$&after to=$&tend
meas tran gt2_v avg v(gt2) from=$&after to=$&tend
meas tran gt3_v avg v(gt3) from=$&after to=$&tend
meas tran gt4_v avg v(gt4) from=$&after to=$&tend
let low = 0.1*vddc
let high = 0.9*vddc
let states_ok = (lo1_v lt low) and (lo2_v gt high) and (lo3_v lt low) and (lob3_v gt high)
let states_ok = states_ok and (lo4_v lt low) and (lob4_v gt high)
let states_ok = states_ok and (gt1_v lt low) and (gt2_v gt high) and (gt3_v gt high) and (gt4_v gt high)

* Magnitudes in nA. The shifter's VDDL side is its VDDL pin and IN together. The detector's
* active current is its design current, apart from the leakage-only states in i_static_na.
let i_ls_out0_vddl_na = (abs(il1) + abs(ii1))*1e9
let i_ls_out0_rail_na = abs(ir1)*1e9
let i_ls_out1_vddl_na = (abs(il2) + abs(ii2))*1e9
let i_ls_out1_rail_na = abs(ir2)*1e9
let i_ls_reset_in1_vddl_na = (abs(il3) + abs(ii3))*1e9
let i_ls_reset_in1_rail_na = abs(ir3)*1e9
let i_ls_vddl_lost_vddl_na = (abs(il4) + abs(ii4))*1e9
let i_ls_vddl_lost_rail_na = abs(ir4)*1e9
let i_ls_rail_off_vddl_na = (abs(il5) + abs(ii5))*1e9
let i_ls_rail_off_rail_na = abs(ir5)*1e9
let i_vg_active_vddl_na = abs(jl1)*1e9
let i_vgood_active_na = abs(jr1)*1e9
let i_vg_vddl_lost_vddl_na = abs(jl2)*1e9
let i_vg_vddl_lost_rail_na = abs(jr2)*1e9
let i_vg_pd_vddl_na = abs(jl3)*1e9
let i_vg_pd_rail_na = abs(jr3)*1e9
let i_vg_pd_lost_vddl_na = abs(jl4)*1e9
let i_vg_pd_lost_rail_na = abs(jr4)*1e9
print i_ls_out0_vddl_na i_ls_out0_rail_na i_ls_out1_vddl_na i_ls_out1_rail_na
print i_ls_reset_in1_vddl_na i_ls_reset_in1_rail_na i_ls_vddl_lost_vddl_na i_ls_vddl_lost_rail_na
print i_ls_rail_off_vddl_na i_ls_rail_off_rail_na
print i_vg_active_vddl_na i_vgood_active_na i_vg_vddl_lost_vddl_na i_vg_vddl_lost_rail_na
print i_vg_pd_vddl_na i_vg_pd_rail_na i_vg_pd_lost_vddl_na i_vg_pd_lost_rail_na

* A state not reached leaves the worst unprinted, so its row fails.
compose idle values $&i_ls_out0_vddl_na $&i_ls_out0_rail_na $&i_ls_out1_vddl_na $&i_ls_out1_rail_na $&i_ls_reset_in1_vddl_na $&i_ls_reset_in1_rail_na $&i_ls_vddl_lost_vddl_na $&i_ls_vddl_lost_rail_na $&i_ls_rail_off_vddl_na $&i_ls_rail_off_rail_na $&i_vg_active_vddl_na $&i_vg_vddl_lost_vddl_na $&i_vg_vddl_lost_rail_na $&i_vg_pd_vddl_na $&i_vg_pd_rail_na $&i_vg_pd_lost_vddl_na $&i_vg_pd_lost_rail_na
let worst = vecmax(idle)
if states_ok
  let i_static_na = worst
  print i_static_na
end
.endc
