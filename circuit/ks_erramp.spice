.subckt ks_erramp VRAIL INN INP AMP VBN VBC PD PDB RUN RNG RNGB T0 T1 T2 T3 T4 T5 T6 VSS

* INPUT PAIR
* Four 240 um^2 units a side (10 um fingers at L 2 um), 960 um^2 and W/L 240 a side.
* tt, 27 C, 1.24 uA a unit: gm/ID 30 S/A, VGS 1.03 V at VSB 2.2 V, VDSsat 0.10 V.
* L is 2 um because the hv NMOS threshold peaks near L 1 to 2 um at this body bias, which adds
* pair headroom under the mirror at fs, 3.0 V, 125 C.
* sigma(Vos)^2 = sigma(dVT12)^2 + (gm4/gm1)^2 sigma(dVT45)^2
*   = (1.41 x 7 mV um / sqrt(960 um^2))^2 + (0.72 x 1.41 x 4.5 mV um / sqrt(800 um^2))^2
*   = 0.32^2 + 0.16^2, sigma(Vos) 0.36 mV.
XM1A E INN TAIL VSS sg13_hv_nmos w=120u l=2u ng=12
XM2A X INP TAIL VSS sg13_hv_nmos w=120u l=2u ng=12
XM2B X INP TAIL VSS sg13_hv_nmos w=120u l=2u ng=12
XM1B E INN TAIL VSS sg13_hv_nmos w=120u l=2u ng=12
XM2C X INP TAIL VSS sg13_hv_nmos w=120u l=2u ng=12
XM1C E INN TAIL VSS sg13_hv_nmos w=120u l=2u ng=12
XM1D E INN TAIL VSS sg13_hv_nmos w=120u l=2u ng=12
XM2D X INP TAIL VSS sg13_hv_nmos w=120u l=2u ng=12

* MIRROR
* W/L 200 against the pair's 240, at the larger effective overdrive 2 ID/gm of 93 mV against
* 67 mV (gm/ID 21 against 30 S/A at tt), so its mismatch reaches the input scaled by gm4/gm1 of 0.72.
* Its VSG of 0.62 V at tt sets VDS of M1 and M2, which keep 7.3 UT above VDSsat at fs, 3.0 V, 125 C.
XM4 E E VRAIL VRAIL sg13_hv_pmos w=400u l=2u ng=40 ; diode, 10 um fingers
XM5 X E VRAIL VRAIL sg13_hv_pmos w=400u l=2u ng=40

* OFFSET TRIM
XTRIM VRAIL E X AMP T0 T1 T2 T3 T4 T5 T6 VBN PD PDB RUN VSS ks_trim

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
* The sink carries twice the tail current, so AMP can fall as fast as the pair charges Cc and
* X never runs to the rail on a large rising step (wind-up).
* M6 is four mirror units at four times the mirror's current, so X rests at the diode's voltage
* and M1 and M2 see equal VDS.
XM6A AMP X VRAIL VRAIL sg13_hv_pmos w=400u l=2u ng=40
XM6B AMP X VRAIL VRAIL sg13_hv_pmos w=400u l=2u ng=40
XM6C AMP X VRAIL VRAIL sg13_hv_pmos w=400u l=2u ng=40
XM6D AMP X VRAIL VRAIL sg13_hv_pmos w=400u l=2u ng=40
* Sink: eight tail units, 20 uA
XM7C_1 AMP VBC SS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7C_2 AMP VBC SS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7C_3 AMP VBC SS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7C_4 AMP VBC SS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7C_5 AMP VBC SS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7C_6 AMP VBC SS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7C_7 AMP VBC SS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7C_8 AMP VBC SS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7_1 SS VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7_2 SS VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7_3 SS VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7_4 SS VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7_5 SS VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7_6 SS VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7_7 SS VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XM7_8 SS VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* MILLER COMPENSATION
* Two 1.2 pF sections (1.5 fF/um^2 x 800 um^2) hold range 0's crossover well below the mirror
* pole. Range 1 has a feedback factor 4.3 to 4.6 times smaller, so it drops section B and gets
* about twice the loop bandwidth.
* Rz of 25 kOhm (96 squares at 260 Ohm) above 1/gm6 of 2.4 kOhm puts the zero of Cc in the left half plane
XCCA CZ AMP cap_cmim w=40u l=20u
XCCB CB AMP cap_cmim w=40u l=20u
XRZ X CZ VSS rppd w=1u l=96u b=0 ; one unit, 96 squares
* Section B switch, off in range 1, where CB is held at the rail. Left floating, CB gave the
* DC solver no path, and every range 1 deck lost its operating point.
XMCS CB RNG CZ VRAIL sg13_hv_pmos w=2u l=0.5u ng=1
XMCH CB RNGB VRAIL VRAIL sg13_hv_pmos w=1u l=0.5u ng=1

* POWER-DOWN AND WAKE-UP
* Until RUN rises, about 1 us after the bias has started, AMP is held at VRAIL and X is tied
* to the diode node E. X then starts from its own operating point instead of the rail, so the
* gain stage is linear when the loop is released and MP_L is never driven fully on.
XMPU AMP RUN VRAIL VRAIL sg13_hv_pmos w=1u l=0.5u ng=1
XMXE X RUN E VRAIL sg13_hv_pmos w=2u l=0.5u ng=1 ; 10 uA of tail current through it while held
XMPD_N VBN PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMPD_C VBC PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

.ends ks_erramp
