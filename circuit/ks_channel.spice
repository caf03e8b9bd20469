.subckt ks_channel VRAIL RSP RSN VOUT EN VDDL RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VSS

XBIAS VRAIL EN VBN VBC PD PDB RUN VSS ks_bias

* RANGE AND TRIM FROM THE LOGIC SUPPLY
* RST holds every shifter at 0 in power-down and whenever VDDL is lost, so the channel falls
* back to range 0 with no trim.
XVGOOD VRAIL VDDL RST PDB VSS ks_vgood
XLSR VDDL VRAIL RANGE RST RNG RNGB VSS ks_lshift
XLST0 VDDL VRAIL TRIM0 RST T0 T0N VSS ks_lshift
XLST1 VDDL VRAIL TRIM1 RST T1 T1N VSS ks_lshift
XLST2 VDDL VRAIL TRIM2 RST T2 T2N VSS ks_lshift
XLST3 VDDL VRAIL TRIM3 RST T3 T3N VSS ks_lshift
XLST4 VDDL VRAIL TRIM4 RST T4 T4N VSS ks_lshift
XLST5 VDDL VRAIL TRIM5 RST T5 T5N VSS ks_lshift
XLST6 VDDL VRAIL TRIM6 RST T6 T6N VSS ks_lshift

* AMP and GATE are joined here, the loop's only break point
XCORE VRAIL RSP RSN VOUT LOOP LOOP VBN VBC PD PDB RUN RNG RNGB T0 T1 T2 T3 T4 T5 T6 VSS ks_core

.ends ks_channel
