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
* Range 0 has 1.8 pF (A and B), range 1 section A alone, 0.75 pF. From range 1 at light load a
* change to range 0 settles in about five time constants Cc0/((gm/ID)_L gm1 Vsense), so range
* 0's Cc sets that time (4.4 us at tt with 2.4 pF, 3.3 us with 1.8 pF). Range 1's time constant
* at 0.2 mV sets how near its final current MP_L must be released after a wake-up: with 0.75 pF
* the loop crosses unity at 81 kHz there (2 us) at tt. Range 1 has a feedback factor 4.3 to 4.6
* times smaller than range 0, so its loop crosses lower with less Cc.
* Rz of 25 kOhm (96 squares at 260 Ohm) above 1/gm6 of 2.4 kOhm puts the zero of Cc in the left half plane
XCCA CZ AMP cap_cmim w=25u l=20u ; 500 um^2 at 1.5 fF/um^2, 0.75 pF
XCCB CB AMP cap_cmim w=35u l=20u ; 700 um^2, 1.05 pF
XRZ X CZ VSS rppd w=1u l=96u b=0 ; one unit, 96 squares
* Section B switch, on in range 0
XMCS CB RNG CZ VRAIL sg13_hv_pmos w=2u l=0.5u ng=1
* In range 1 CB is held at HOLD, which tracks CZ's operating point (X's DC voltage), so closing
* the switch on a change to range 0 moves no charge into CZ. Held at the rail, CB was 0.62 V
* above CZ and kicked VOUT up by up to 214 mV. Left floating, it gave the DC solver no path.
* Not at E: a capacitor from AMP to the diode node closes a positive loop through the mirror.
XMCH CB RNGB HOLD VRAIL sg13_hv_pmos w=1u l=0.5u ng=1
* HOLD: a diode at the mirror's current density. The mirror's diode carries half the tail,
* 5 uA in 400 um, and M6 its four times as much in four times the width, so X sits at the
* diode's VSG. One tail unit, 2.5 uA in 200 um, gives the same density and the same VSG.
XMHD HOLD HOLD VRAIL VRAIL sg13_hv_pmos w=200u l=2u ng=20 ; 10 um fingers, as the mirror
XMHK HOLD VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; one tail unit, stops in power-down with VBN

* POWER-DOWN AND WAKE-UP
* Until RUN rises, about 1 us after the bias has started, AMP is held at REL and X is tied
* to the diode node E. X then starts from its own operating point, so the gain stage is linear
* when the loop is released, and MP_L starts a little above its current at 1 % of full scale
* (0.2 uA in either range) instead of off. Released from the rail, the pair had to pull AMP down by
* MP_L's VSG with gm1 times the shunt voltage, and a 0.2 mV wake-up in range 1 took 52 us.
XMXE X RUN E VRAIL sg13_hv_pmos w=2u l=0.5u ng=1 ; 10 uA of tail current through it while held
* REL: a diode of MP_L's length at 20 uA in 150 um, MP_L's density at 0.4 uA. MP_L then starts
* at two to four times its current at 1 % of full scale, because its drain sits near VSS and
* the hold ends while the start transient still pulls AMP low. From above, the loop settles
* faster than from below, where its rate falls with the current.
* The sink M7 starts with the bias, some 0.5 us before the mirror lets M6 source, and pulls up
* to 20 uA out of AMP. The diode's 20 uA and the wide switch keep that from AMP: with 2.5 uA and
* a 1 um switch VOUT peaked at 0.4 V during the hold.
XMRD REL REL VRAIL VRAIL sg13_hv_pmos w=150u l=1u ng=15 ; 10 um fingers
XMRK REL VBN RELK VSS sg13_hv_nmos w=16u l=4u ng=1 ; eight tail units, 20 uA
XMRS AMP RUN REL VRAIL sg13_hv_pmos w=10u l=0.5u ng=1 ; AMP to REL until RUN
* The sink stops after the switch has opened. Stopped by RUN too, it let REL rise while the
* switch was still on, and AMP followed it up.
XMRT RELK RUNB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMBP RUNB RUN VRAIL VRAIL sg13_hv_pmos w=1u l=0.5u ng=1
XMBN RUNB RUN VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 ; weak, RUNB falls after the switch opens
* Once the sink has stopped, RELK and REL had no current, and the DC solve at ss_cold 3.0 V
* fell through to ngspice's transient fallback and failed. A trickle of 40 nA holds them.
XMRL RELK VBN VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1
* In power-down AMP stays at the rail, so MP_L and the loop draw nothing. REL has no sink
* then and follows AMP up.
XMPU AMP PDB VRAIL VRAIL sg13_hv_pmos w=1u l=0.5u ng=1
XMPD_N VBN PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMPD_C VBC PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

.ends ks_erramp
