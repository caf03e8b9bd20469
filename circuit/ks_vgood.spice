.subckt ks_vgood VRAIL VDDL RST PDB VSS

* VDDL SENSE
* RST rises once XMD, on VDDL, can no longer sink the load's current: at 0.57 V at tt and 0.42
* to 0.66 V over the corners. PDB opens the path in power-down, so RST holds every shifter at 0
* and the cell draws no current.
XMD det VDDL dn VSS sg13_hv_nmos w=1u l=1u ng=1 ; W/L 1 passes the load's current near VT
XME dn PDB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; enable, not limiting

* POWER-DOWN
* With VDDL up the load alone took up to 2.3 us (ss_cold) to lift det once PDB fell, so XMP pulls
* det to the rail in power-down. XMK lifts dn, so dn never floats between two off devices at DC.
XMP det PDB VRAIL VRAIL sg13_hv_pmos w=0.3u l=2u ng=1 ; long, at minimum length PDB edges stalled the time step
XMK dn PDB VRAIL VRAIL sg13_hv_pmos w=0.3u l=0.45u ng=1 ; charges dn alone, minimum size

* LOAD
* XMLD drops a VSG below the rail, so the two 0.3 um by 10 um units on VDDL see VRAIL - VDDL
* less about 0.8 V while VDDL is good. The active current is 3 to 68 nA over the corners, and
* the units strengthen as VDDL falls. With the rail absent the load is off.
* Thirty units in series with no diode drew a similar current, but their 29 inner nodes cost
* the AC decks their operating point at ss_cold.
XMLD dd dd VRAIL VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML1 ld VDDL dd VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML2 det VDDL ld VRAIL sg13_hv_pmos w=0.3u l=10u ng=1

* HOLD
* Once RST is high, XMH shorts XMLD so that det reaches the rail. Without it det rested 0.3 to
* 0.6 V below the rail with VDDL lost, and XMB1P passed 1 to 3 nA. The stronger load also gives
* about 0.1 V of hysteresis, so RST falls again at 0.53 to 0.75 V.
XMH dd detb VRAIL VRAIL sg13_hv_pmos w=0.3u l=10u ng=1 ; long, shorter ones stalled the time step at PDB edges

* OUTPUT
XMB1P detb det VRAIL VRAIL sg13_hv_pmos w=0.3u l=1u ng=1 ; long, det moves slowly with VDDL
XMB1N detb det VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ; as XMB1P
XMB2P RST detb VRAIL VRAIL sg13_hv_pmos w=1u l=0.45u ng=1
XMB2N RST detb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* WIRE LOADS
XCW1 det VSS cparasitic c=3f
XCW2 RST VSS cparasitic c=10f
.ends ks_vgood
