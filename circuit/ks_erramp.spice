.subckt ks_erramp VRAIL INN INP AMP VBN VBC PD PDB VSS

* INPUT PAIR
* Four 240 um^2 units a side (8 um fingers), 960 um^2 a side, W/L 27 a side.
* Table nmos tt L 6 um, 27 C, VSB 2.2 V, VDS 0.6 V, ID/W 0.034 A/m (5 uA a side) gives
* gm/ID 19.3 S/A, gds/ID 0.038 /V, VGS 1.11 V, VDSsat 0.12 V (at 125 C: gm/ID 16.3, VGS 1.03 V).
* sigma(Vos)^2 = sigma(dVT12)^2 + (gm4/gm1)^2 sigma(dVT45)^2
*   = (1.41 x 7 mV um / sqrt(960 um^2))^2 + (0.62 x 1.41 x 4.5 mV um / sqrt(768 um^2))^2
*   = 0.32^2 + 0.14^2, sigma(Vos) 0.35 mV.
* VGS stays above the mirror's VSG of 0.76 V, which leaves M1 and M2 their VDS - VDSsat.
XM1A E INN TAIL VSS sg13_hv_nmos w=40u l=6u ng=5
XM2A X INP TAIL VSS sg13_hv_nmos w=40u l=6u ng=5
XM2B X INP TAIL VSS sg13_hv_nmos w=40u l=6u ng=5
XM1B E INN TAIL VSS sg13_hv_nmos w=40u l=6u ng=5
XM2C X INP TAIL VSS sg13_hv_nmos w=40u l=6u ng=5
XM1C E INN TAIL VSS sg13_hv_nmos w=40u l=6u ng=5
XM1D E INN TAIL VSS sg13_hv_nmos w=40u l=6u ng=5
XM2D X INP TAIL VSS sg13_hv_nmos w=40u l=6u ng=5

* MIRROR
* Table pmos tt L 6 um, 27 C, VSD 0.6 V, ID/W 0.039 A/m gives gm/ID 12 S/A, gds/ID 0.0048 /V,
* VSG 0.76 V. It runs at a larger overdrive and a smaller W/L (21) than the pair, so its
* mismatch reaches the input scaled by gm4/gm1 of 0.62. W is set by VDS - VDSsat of M1 and M2
* (6 UT or more at every corner), because a wider mirror has a lower VSG.
XM4 E E VRAIL VRAIL sg13_hv_pmos w=128u l=6u ng=16 ; diode, 8 um fingers inside the model's 10 um limit
XM5 X E VRAIL VRAIL sg13_hv_pmos w=128u l=6u ng=16 ; as XM4

* TAIL, 4 units of 2.5 uA with cascodes
* Table nmos tt L 4 um, 27 C, VSB 0, VDS 0.5 V, ID/W 1.25 A/m gives gm/ID 5.9 S/A, gds/ID 0.041 /V,
* VDSsat 0.28 V. Strong inversion lets the unit copy the bias cell's unit closely.
* The cascode unit at VSB 1.8 V gives gm/ID 5.9 S/A, gm/gds 115, so the tail's rout rises by about 100.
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
* At the table point of XM4 (5 uA), gm6 of 60 uS and gm/gds of 2500 give the stage its gain.
XM6 AMP X VRAIL VRAIL sg13_hv_pmos w=128u l=6u ng=16
* Sink: two tail units, 5 uA, table point as the tail's.
XM7C_1 AMP VBC SS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7C_2 AMP VBC SS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7_1 SS VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7_2 SS VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* MILLER COMPENSATION
* Cc of 2.4 pF (1.5 fF/um^2 x 1600 um^2) sets the unity-gain frequency gm1/Cc of the loop,
* low enough for 59 deg of phase margin at ff_hot with the pair at gm/ID 19
* Rz of 25 kOhm (96 squares at 260 Ohm) above 1/gm6 of 17 kOhm puts the zero of Cc in the left half plane
XCC CZ AMP cap_cmim w=40u l=40u ; square, 40 um side
XRZ X CZ VSS rppd w=1u l=96u b=0 ; one unit, 96 squares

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
