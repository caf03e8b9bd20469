.subckt ks_lshift VDDL VRAIL IN RST OUT OUTB VSS

* INPUT INVERTER ON VDDL
XMIP inb IN VDDL VDDL sg13_hv_pmos w=1u l=0.45u ng=1
XMIN inb IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* RESET
* RST opens the set side and pulls the reset side, so the latch goes to 0 with no contention.
XMRP rstb RST VRAIL VRAIL sg13_hv_pmos w=0.5u l=0.45u ng=1
XMRN rstb RST VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* LATCH
* The NMOS at VDDL must overcome the cross-coupled PMOS at the full rail: slow NMOS at 1.08 V
* against fast PMOS at 3.6 V and -40 C.
XMS1 set IN sen VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMS2 sen rstb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMC1 clr inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMC2 clr RST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMLP1 set clr VRAIL VRAIL sg13_hv_pmos w=0.3u l=2u ng=1
XMLP2 clr set VRAIL VRAIL sg13_hv_pmos w=0.3u l=2u ng=1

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
