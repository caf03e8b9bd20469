* Kokum-Shunt bias block: unit current, cascode headroom, start-up and rail current
.include ../circuit/ks_bias.spice

* STIMULUS
* ramp=0: the rail is held, EN rises at 5 us and falls at 20 us.
* ramp=1: the rail ramps from 0 in 1 us starting at 100 ns, with EN already high.
.param ramp=0
Vrail vrail 0 PWL(0 {vdd*(1-ramp)} 100n {vdd*(1-ramp)} 1.1u {vdd})
Vdrive drive 0 PWL(0 {ven*ramp} 5u {ven*ramp} 5.01u {ven} 20u {ven} 20.01u {ven*ramp})
Ren drive en 1k
Vhalf half 0 {ven/2}

XDUT vrail en vbn vbc pd pdb run 0 ks_bias

* CORE LOAD
* Tail: four units with cascodes into 2.0 V. Gain-stage sink: two into 1.4 V.
XT1 tail1 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XT2 tail2 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XT3 tail3 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XT4 tail4 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XTC1 top20 vbc tail1 0 sg13_hv_nmos w=2u l=4u ng=1
XTC2 top20 vbc tail2 0 sg13_hv_nmos w=2u l=4u ng=1
XTC3 top20 vbc tail3 0 sg13_hv_nmos w=2u l=4u ng=1
XTC4 top20 vbc tail4 0 sg13_hv_nmos w=2u l=4u ng=1
XS1 sink1 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XS2 sink2 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1
XSC1 top14 vbc sink1 0 sg13_hv_nmos w=2u l=4u ng=1
XSC2 top14 vbc sink2 0 sg13_hv_nmos w=2u l=4u ng=1
Vtop20 top20 0 2.0
Vtop14 top14 0 1.4

* SWITCH GATES AND ROUTING
XPD1 0 pd 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XPD2 0 pd 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XPDB vrail pdb vrail vrail sg13_hv_pmos w=1u l=0.45u ng=1
XCW1 vbn 0 cparasitic c=20f
XCW2 vbc 0 cparasitic c=20f
XCW3 pd 0 cparasitic c=20f
XCW4 pdb 0 cparasitic c=20f

.control
option reltol=1e-4
save vrail en vbn vbc pd pdb sink1 i(vrail) i(vtop20) i(vtop14) v(half)

* EN EDGES
* Start-up is the last sample outside 10% of the final unit current, so no measure can fail.
tran 2n 25u 0 5n
let isum = -(i(vtop20) + i(vtop14))
let irail = -i(vrail)
meas tran isum_on avg isum from=18u to=20u
meas tran irail_on avg irail from=18u to=20u
meas tran irail_off_before avg irail from=3u to=5u
meas tran irail_off_after avg irail from=23u to=25u
let outside = (abs(isum - isum_on) gt 0.1 * isum_on) * (time lt 20u)
let t_en = vecmin(time + 1 * (v(en) lt v(half)[0]))
let t_start = (vecmax(time * outside) - t_en) * 1e6
let i_unit = isum_on / 6 * 1e6
let i_on = irail_on * 1e6
let peak = vecmax(isum) / isum_on
let i_off = irail_off_before * 1e9
if irail_off_after > irail_off_before
  let i_off = irail_off_after * 1e9
end
set i_unit_ua = $&i_unit
set t_start_en_us = $&t_start
set i_on_ua = $&i_on
set overshoot_ratio = $&peak
set i_off_na = $&i_off
set started_en = 0
if isum_on > 6e-6
  set started_en = 1
end

* RAIL RAMP
* The run ends enabled and settled, so the operating point of the 1.4 V leg is read here.
alterparam ramp=1
reset
tran 2n 10u 0 5n
let isum = -(i(vtop20) + i(vtop14))
meas tran isum_ramp avg isum from=9u to=10u
let outside = abs(isum - isum_ramp) gt 0.1 * isum_ramp
let t_start = (vecmax(time * outside) - 100n) * 1e6
meas tran vds_sink avg v(sink1) from=9.5u to=10u
let vdsat_sink = @n.xs1.nsg13_hv_nmos[vdss]
let vdsat_cascode = @n.xsc1.nsg13_hv_nmos[vdss]
let vds_margin = (vds_sink - vdsat_sink) * 1e3
let vds_cascode_margin = (1.4 - vds_sink - vdsat_cascode) * 1e3
set t_start_ramp_us = $&t_start
set vds_low_v = $&vds_sink
set vds_margin_mv = $&vds_margin
set vds_cascode_margin_mv = $&vds_cascode_margin
set started_ramp = 0
if isum_ramp > 6e-6
  set started_ramp = 1
end

* FIGURES
echo "i_unit_ua = $i_unit_ua"
echo "vds_low_v = $vds_low_v"
echo "vds_margin_mv = $vds_margin_mv"
echo "vds_cascode_margin_mv = $vds_cascode_margin_mv"
if $started_en
  echo "t_start_en_us = $t_start_en_us"
end
if $started_ramp
  echo "t_start_ramp_us = $t_start_ramp_us"
end
echo "i_on_ua = $i_on_ua"
echo "i_off_na = $i_off_na"
echo "overshoot_ratio = $overshoot_ratio"
.endc
.end
