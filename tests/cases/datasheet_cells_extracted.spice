* The cells of bench stability
* ks_core, extracted by Magic
.subckt ks_core VRAIL RSP RSN VOUT AMP GATE VBN VBC PD PDB VSS
R1 VRAIL VSS 1k
.ends ks_core
* ks_bias
.subckt ks_bias VRAIL EN VBN VBC PD PDB VSS
R1 VRAIL VSS 1k
.ends ks_bias
