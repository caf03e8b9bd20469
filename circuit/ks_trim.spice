.subckt ks_trim VRAIL E X AMP T0 T1 T2 T3 T4 T5 T6 VBN PD PDB RUN VSS

* UNIT CURRENT REFERENCE
* The step is 2 Iu/gm1, and gm1 of the weak-inversion pair barely moves with temperature
* (+9 % at -40 C, -3 % at 125 C at tt), so Iu has to be nearly flat as well. A copy of the bias
* would give a step 17 % low at -40 C and 22 % high at 125 C. Iu is therefore VSG/R instead:
* the stack runs in weak inversion, where its VSG falls steeply with temperature, and the
* follower in strong inversion, so the 0.55 V across R falls by about 1.2 mV/K and rhigh's own
* -2300 ppm/K takes out the rest. The segments lie in an n-well at VRAIL, which keeps the
* substrate away from the 1.8 MOhm chain and holds its body at the chain's own potential.
XMS b VBN VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 ; stack current from the bias, 0.67 uA at tt
XMA a a VRAIL VRAIL sg13_hv_pmos w=10u l=2u ng=1 ; wide, weak inversion
XMB b b a VRAIL sg13_hv_pmos w=10u l=2u ng=1 ; as XMA
XMF ref b r VRAIL sg13_hv_pmos w=1u l=4u ng=1 ; narrow and long, strong inversion at 0.3 uA

* START
* The units' gate node charges from 0.3 uA alone, which took about 3 us after the bias started
* and moved VOUT after the loop's release. Until RUN rises XMST shorts R, so the
* follower runs at about 1 uA and the node settles while AMP and X are still held. The follower
* stays off in power-down whatever RUN does.
XMST r RUN VRAIL VRAIL sg13_hv_pmos w=1u l=0.5u ng=1
XR01 VRAIL r01 VRAIL rhigh w=0.5u l=25u b=0 ; 24 x 74 kOhm, 1.77 MOhm, in an n-well at VRAIL
XR02 r01 r02 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR03 r02 r03 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR04 r03 r04 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR05 r04 r05 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR06 r05 r06 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR07 r06 r07 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR08 r07 r08 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR09 r08 r09 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR10 r09 r10 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR11 r10 r11 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR12 r11 r12 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR13 r12 r13 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR14 r13 r14 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR15 r14 r15 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR16 r15 r16 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR17 r16 r17 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR18 r17 r18 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR19 r18 r19 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR20 r19 r20 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR21 r20 r21 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR22 r21 r22 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR23 r22 r23 VRAIL rhigh w=0.5u l=25u b=0 ; R segment
XR24 r23 r VRAIL rhigh w=0.5u l=25u b=0 ; R segment

* UNIT MIRROR
* 128 units in the diode, so each unit carries 1/128 of the 0.3 uA, 2.3 nA at tt. Every
* device is made of 1 um by 4 um fingers, so the ratios hold in weak inversion.
XMD ref ref VSS VSS sg13_hv_nmos w=128u l=4u ng=128

* BINARY-WEIGHTED UNITS
* Two's complement code. Bits 0 to 5 steer to E when set, bit 6 steers to X when set, and one
* fixed unit always goes to X, so E and X each take 64 units at code 0 and the difference is
* 2 Iu times the code.
XU0 n0 ref VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XU1 n1 ref VSS VSS sg13_hv_nmos w=2u l=4u ng=2
XU2 n2 ref VSS VSS sg13_hv_nmos w=4u l=4u ng=4
XU3 n3 ref VSS VSS sg13_hv_nmos w=8u l=4u ng=8
XU4 n4 ref VSS VSS sg13_hv_nmos w=16u l=4u ng=16
XU5 n5 ref VSS VSS sg13_hv_nmos w=32u l=4u ng=32
XU6 n6 ref VSS VSS sg13_hv_nmos w=64u l=4u ng=64
XUZ nz ref VSS VSS sg13_hv_nmos w=1u l=4u ng=1

* BIT INVERTERS
XIP0 t0b T0 VRAIL VRAIL sg13_hv_pmos w=0.5u l=0.45u ng=1
XIN0 t0b T0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XIP1 t1b T1 VRAIL VRAIL sg13_hv_pmos w=0.5u l=0.45u ng=1
XIN1 t1b T1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XIP2 t2b T2 VRAIL VRAIL sg13_hv_pmos w=0.5u l=0.45u ng=1
XIN2 t2b T2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XIP3 t3b T3 VRAIL VRAIL sg13_hv_pmos w=0.5u l=0.45u ng=1
XIN3 t3b T3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XIP4 t4b T4 VRAIL VRAIL sg13_hv_pmos w=0.5u l=0.45u ng=1
XIN4 t4b T4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XIP5 t5b T5 VRAIL VRAIL sg13_hv_pmos w=0.5u l=0.45u ng=1
XIN5 t5b T5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XIP6 t6b T6 VRAIL VRAIL sg13_hv_pmos w=0.5u l=0.45u ng=1
XIN6 t6b T6 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* STEERING SWITCHES
* The switch that is on runs as a cascode over its unit, so the unit's drain stays near 2 V and
* E and X keep their high resistance.
XSE0 E T0 n0 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSX0 X t0b n0 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSE1 E T1 n1 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSX1 X t1b n1 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSE2 E T2 n2 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSX2 X t2b n2 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSE3 E T3 n3 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSX3 X t3b n3 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSE4 E T4 n4 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSX4 X t4b n4 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSE5 E T5 n5 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSX5 X t5b n5 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSE6 E t6b n6 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSX6 X T6 n6 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XSZ X VRAIL nz VSS sg13_hv_nmos w=1u l=0.5u ng=1 ; always on, as the other switches

* COMMON CURRENT RETURN
* At every code E and X each carry 64 units more than the pair gives them, so M4 and M5 run
* 3 % above a quarter of the gain stage's sink and E sits 1 mV under X. With the pair's drains
* 1 mV apart, the input error moved between 100 and 1 mV by 0.2 uV more than the loop gain
* explains. XMK sinks about four times the 64 units from AMP, so M6 carries four times M5's
* current again. L 2 um keeps it at a third of the area of 1/4 units. The hv threshold peaks near
* L 2 um, so it carries about 0.76 of the plain W/L ratio. W is 10 % above an exact copy at tt,
* because the drawn core at fs_hot, where the copy falls to 0.95, needs the full current.
XMK AMP ref VSS VSS sg13_hv_nmos w=184u l=2u ng=8 ; 23 um fingers, 0.66 uA at tt

* POWER-DOWN
XMPD ref PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMPU b PDB VRAIL VRAIL sg13_hv_pmos w=1u l=0.5u ng=1 ; turns the follower off

.ends ks_trim
