.subckt ks_vgood VRAIL VDDL RST PDB VSS

* VDDL DETECTOR
* A weak rail load against an NMOS on VDDL. PDB opens the path in power-down, where det rests
* at the rail and RST holds every shifter at 0.
XMD det VDDL dn VSS sg13_hv_nmos w=1u l=1u ng=1
XME dn PDB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XML1 det VSS ld1 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML2 ld1 VSS ld2 VRAIL sg13_hv_pmos w=0.3u l=10u ng=1
XML3 ld2 VSS VRAIL VRAIL sg13_hv_pmos w=0.3u l=10u ng=1

* OUTPUT
XMB1P detb det VRAIL VRAIL sg13_hv_pmos w=0.5u l=1u ng=1
XMB1N detb det VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
XMB2P RST detb VRAIL VRAIL sg13_hv_pmos w=1u l=0.45u ng=1
XMB2N RST detb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* WIRE LOADS
XCW1 det VSS cparasitic c=3f
XCW2 RST VSS cparasitic c=10f
.ends ks_vgood
