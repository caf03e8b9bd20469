.subckt ks_vgood VRAIL VDDL RST PDB VSS

* VDDL SENSE
* RST rises once XMD, on VDDL, can no longer sink the load's current: near 0.6 V at tt, 0.40 to
* 0.68 V over the corners. PDB opens the path in power-down, so RST holds every shifter at 0
* and the cell draws no current.
XMD det VDDL dn VSS sg13_hv_nmos w=1u l=1u ng=1 ; W/L 1 passes the load's current near VT
XME dn PDB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; enable, not limiting

* POWER-DOWN
* The load alone would take 10 us or more to lift det after a rail ramp, and RST would stay low
* meanwhile, so XMP pulls det to the rail in power-down. XMK lifts dn, so dn never floats
* between two off devices at DC.
XMP det PDB VRAIL VRAIL sg13_hv_pmos w=0.3u l=0.45u ng=1 ; no path while XME is off
XMK dn PDB VRAIL VRAIL sg13_hv_pmos w=0.3u l=0.45u ng=1 ; charges dn alone, minimum size

* LOAD
* Thirty 0.3 um by 10 um units in series, gates on VDDL, set the active current (33 nA at tt,
* 71 nA at sf_cold). The gates see VRAIL - VDDL while VDDL is good and the full rail once it
* falls, so the load also strengthens as VDDL drops. With the rail absent it is off.
XML01 ld01 VDDL VRAIL VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML02 ld02 VDDL ld01 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML03 ld03 VDDL ld02 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML04 ld04 VDDL ld03 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML05 ld05 VDDL ld04 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML06 ld06 VDDL ld05 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML07 ld07 VDDL ld06 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML08 ld08 VDDL ld07 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML09 ld09 VDDL ld08 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML10 ld10 VDDL ld09 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML11 ld11 VDDL ld10 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML12 ld12 VDDL ld11 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML13 ld13 VDDL ld12 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML14 ld14 VDDL ld13 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML15 ld15 VDDL ld14 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML16 ld16 VDDL ld15 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML17 ld17 VDDL ld16 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML18 ld18 VDDL ld17 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML19 ld19 VDDL ld18 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML20 ld20 VDDL ld19 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML21 ld21 VDDL ld20 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML22 ld22 VDDL ld21 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML23 ld23 VDDL ld22 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML24 ld24 VDDL ld23 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML25 ld25 VDDL ld24 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML26 ld26 VDDL ld25 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML27 ld27 VDDL ld26 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML28 ld28 VDDL ld27 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML29 ld29 VDDL ld28 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML30 det VDDL ld29 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1

* OUTPUT
XMB1P detb det VRAIL VRAIL sg13_hv_pmos w=0.3u l=1u ng=1 ; long, det moves slowly with VDDL
XMB1N detb det VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 ; as XMB1P
XMB2P RST detb VRAIL VRAIL sg13_hv_pmos w=1u l=0.45u ng=1
XMB2N RST detb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* WIRE LOADS
XCW1 det VSS cparasitic c=3f
XCW2 RST VSS cparasitic c=10f
.ends ks_vgood
