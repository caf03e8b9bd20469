.subckt ks_rsel VRAIL SA SB SUM SENSE RNG RNGB VSS

* MAKE-BEFORE-BREAK GATES
* Each switch gate may rise (switch off) only once the other gate is low, so the force switch
* that turns on closes before the other opens and the loop never opens. ga = NOR(RNGB, gb)
* and gb = NOR(RNG, ga); skewed RNG and RNGB either overlap both switches or hold the state.
XMGA1 gan RNGB VRAIL VRAIL sg13_hv_pmos w=1u l=0.45u ng=1
XMGA2 ga gb gan VRAIL sg13_hv_pmos w=1u l=0.45u ng=1
XMGA3 ga RNGB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMGA4 ga gb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMGB1 gbn RNG VRAIL VRAIL sg13_hv_pmos w=1u l=0.45u ng=1
XMGB2 gb ga gbn VRAIL sg13_hv_pmos w=1u l=0.45u ng=1
XMGB3 gb RNG VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMGB4 gb ga VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* FORCE SWITCHES
* Inside the loop, so their 2 kOhm adds no gain error; 40 mV at 20 uA is taken from MP_L's headroom.
XMFA SUM ga SA VRAIL sg13_hv_pmos w=4u l=0.5u ng=1
XMFB SUM gb SB VRAIL sg13_hv_pmos w=4u l=0.5u ng=1

* SENSE SWITCHES
* Gate current only. As wide as the force switches, so the pole with the pair's input
* capacitance stays near 40 MHz.
XMSA SENSE ga SA VRAIL sg13_hv_pmos w=4u l=0.5u ng=1
XMSB SENSE gb SB VRAIL sg13_hv_pmos w=4u l=0.5u ng=1

.ends ks_rsel
