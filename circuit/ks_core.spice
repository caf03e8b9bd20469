.include ks_erramp.spice
.include ks_rnet.spice

.subckt ks_core VRAIL RSP RSN VOUT AMP GATE VBN VBC PD PDB VSS

XAMP VRAIL SUM RSN AMP VBN VBC PD PDB VSS ks_erramp
XRNET RSP SUM VOUT VSS ks_rnet

* LOOP DEVICE
* W/L of 3 at L = 1 um keeps VSG_L above the gain stage's headroom at 0.2 uA, ff, 125 C
XMPL VOUT GATE SUM VRAIL sg13_hv_pmos w=3u l=1u ng=1

* WIRE LOADS
XCW_SUM SUM VSS cparasitic c=20f
XCW_GATE GATE VSS cparasitic c=5f
XCW_VOUT VOUT VSS cparasitic c=20f

.ends ks_core
