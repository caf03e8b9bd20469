.include ks_trim.spice
.include ks_erramp.spice
.include ks_rnet.spice
.include ks_rsel.spice

.subckt ks_core VRAIL RSP RSN VOUT AMP GATE VBN VBC PD PDB RUN RNG RNGB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VSS

XAMP VRAIL SENSE RSN AMP VBN VBC PD PDB RUN RNG RNGB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VSS ks_erramp
XRNET RSP SA SB VOUT VSS ks_rnet
XRSEL VRAIL SA SB SUM SENSE RNG RNGB VSS ks_rsel

* LOOP DEVICE
* Table pmos tt L 1 um, 27 C, VSD 0.6 V. At 20 uA (6.7 A/m) gm/ID is 2.8 S/A and VSG 1.32 V.
* At 0.2 uA (0.067 A/m) gm/ID is 18 S/A and VSG 0.65 V, still above the gain stage's headroom.
XMPL VOUT GATE SUM VRAIL sg13_hv_pmos w=3u l=1u ng=1

.ends ks_core
