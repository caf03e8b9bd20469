.subckt ks_erramp VRAIL INN INP AMP VBN VBC PD PDB VSS

* INPUT PAIR
* Four 240 um^2 units a side, 960 um^2 in all, for sigma(dVT) of 0.32 mV.
* 5 uA a side sits in weak inversion, so VGS stays above the mirror's VSG at VSB near 2.2 V.
XM1A E INN TAIL VSS sg13_hv_nmos w=24u l=10u ng=4
XM2A X INP TAIL VSS sg13_hv_nmos w=24u l=10u ng=4
XM2B X INP TAIL VSS sg13_hv_nmos w=24u l=10u ng=4
XM1B E INN TAIL VSS sg13_hv_nmos w=24u l=10u ng=4
XM2C X INP TAIL VSS sg13_hv_nmos w=24u l=10u ng=4
XM1C E INN TAIL VSS sg13_hv_nmos w=24u l=10u ng=4
XM1D E INN TAIL VSS sg13_hv_nmos w=24u l=10u ng=4
XM2D X INP TAIL VSS sg13_hv_nmos w=24u l=10u ng=4

* MIRROR
* W/L of 5 against the pair's 9.6, at higher overdrive, so gm4/gm1 scales its mismatch down
XM4 E E VRAIL VRAIL sg13_hv_pmos w=30u l=6u ng=3
XM5 X E VRAIL VRAIL sg13_hv_pmos w=30u l=6u ng=3

* TAIL, 4 units of 2.5 uA with cascodes
XM3C_1 TAIL VBC TS VSS sg13_hv_nmos w=2u l=4u ng=1
XM3C_2 TAIL VBC TS VSS sg13_hv_nmos w=2u l=4u ng=1
XM3C_3 TAIL VBC TS VSS sg13_hv_nmos w=2u l=4u ng=1
XM3C_4 TAIL VBC TS VSS sg13_hv_nmos w=2u l=4u ng=1
XM3_1 TS VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XM3_2 TS VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XM3_3 TS VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XM3_4 TS VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* GAIN STAGE
* M6 copies M4 at the same current, so X rests at the diode's voltage and M1, M2 see equal VDS
XM6 AMP X VRAIL VRAIL sg13_hv_pmos w=30u l=6u ng=3
XM7C_1 AMP VBC SS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7C_2 AMP VBC SS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7_1 SS VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7_2 SS VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* MILLER COMPENSATION
* Rz above 1/gm6 moves the zero of Cc into the left half plane
XCC CZ AMP cap_cmim w=36u l=36u
XRZ X CZ VSS rppd w=1u l=96u b=0

* POWER-DOWN
* AMP to VRAIL holds the loop device off
XMPU AMP PDB VRAIL VRAIL sg13_hv_pmos w=1u l=0.5u ng=1
XMPD_N VBN PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMPD_C VBC PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* WIRE LOADS
XCW_E E VSS cparasitic c=15f
XCW_X X VSS cparasitic c=10f
XCW_AMP AMP VSS cparasitic c=10f
XCW_TAIL TAIL VSS cparasitic c=15f
XCW_CZ CZ VSS cparasitic c=5f

.ends ks_erramp
