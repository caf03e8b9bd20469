.subckt ks_channel VRAIL RSP RSN VOUT EN VDDL RANGE VSS

XBIAS VRAIL EN VBN VBC PD PDB RUN VSS ks_bias

* RANGE FROM THE LOGIC SUPPLY
* RST holds the shifter at range 0 in power-down and whenever VDDL is lost.
XVGOOD VRAIL VDDL RST PDB VSS ks_vgood
XLSR VDDL VRAIL RANGE RST RNG RNGB VSS ks_lshift

* AMP and GATE are joined here, the loop's only break point
XCORE VRAIL RSP RSN VOUT LOOP LOOP VBN VBC PD RUN RNG RNGB VSS ks_core

.ends ks_channel
