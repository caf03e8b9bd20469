.subckt ks_channel VRAIL RSP RSN VOUT EN VSS

XBIAS VRAIL EN VBN VBC PD PDB VSS ks_bias
* AMP and GATE are joined here, the loop's only break point
XCORE VRAIL RSP RSN VOUT LOOP LOOP VBN VBC PD PDB VSS ks_core

.ends ks_channel
