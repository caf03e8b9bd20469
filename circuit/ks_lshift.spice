.subckt ks_lshift VDDL VRAIL IN RST OUT OUTB VSS

* INPUT INVERTER ON VDDL
XMIP inb IN VDDL VDDL sg13_hv_pmos w=1u l=0.45u ng=1 ; 2:1 for PMOS strength at VDDL 1.08 V
XMIN inb IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* RESET INVERTER
XMRP rstb RST VRAIL VRAIL sg13_hv_pmos w=0.5u l=0.45u ng=1
XMRN rstb RST VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* PULL-DOWN PAIR
* The binding case is a slow NMOS at VDDL 1.08 V against a fast PMOS at 3.6 V and -40 C. There
* 4 um at minimum length sinks five times the current of XMLP1, and over the corners the latch
* flips from an input between 0.53 and 0.69 V.
XMS1 set IN sen VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMS2 sen rstb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; as wide as XMS1, so the stack costs little
XMC1 clr inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; as XMS1

* RESET
* RST opens the set side and pulls the clear side, so the latch goes to OUT 0 with no path
* from the rail even while IN stays high. XMK lifts sen to the rail during reset, which turns
* XMS1 off whatever IN does and keeps sen from floating between two off devices at DC.
XMC2 clr RST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; only fights XMLP2, which stops once set rises
XMK sen rstb VRAIL VRAIL sg13_hv_pmos w=0.3u l=0.45u ng=1 ; charges sen alone, minimum size

* CROSS-COUPLED PMOS
XMLP1 set clr VRAIL VRAIL sg13_hv_pmos w=0.3u l=2u ng=1 ; long, so the pair wins at sf_cold
XMLP2 clr set VRAIL VRAIL sg13_hv_pmos w=0.3u l=2u ng=1 ; as XMLP1

* OUTPUT BUFFERS
XMO1P OUT set VRAIL VRAIL sg13_hv_pmos w=1u l=0.45u ng=1
XMO1N OUT set VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMO2P OUTB clr VRAIL VRAIL sg13_hv_pmos w=1u l=0.45u ng=1
XMO2N OUTB clr VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* WIRE LOADS
XCW1 set VSS cparasitic c=3f
XCW2 clr VSS cparasitic c=3f
XCW3 OUT VSS cparasitic c=10f
XCW4 OUTB VSS cparasitic c=10f
.ends ks_lshift
