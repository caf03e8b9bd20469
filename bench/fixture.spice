.subckt ks_board RAILSET LOADSET ENSET VRAIL RSP RSN VOUT EN VSS

* RAIL
* 1 mOhm source and 10 uF of decoupling keep the pins on the set rail at full load
RSRC RAILSET RAIL 1m
CDEC RAIL DEC 10u
RESR DEC VSS 5m

* SHUNT AND LOAD
* LOADSET is the wanted shunt voltage, so the load sinks LOADSET / 20 mOhm
RSHUNT RAIL LOAD 20m
GLOAD LOAD VSS LOADSET VSS 50

* KELVIN TRACES
* Zero-volt sources give the pin currents, i(v.xboard.vs_vrail) and so on, positive into the pin.
RT_VRAIL RAIL TVRAIL 0.2
VS_VRAIL TVRAIL VRAIL 0
RT_RSP RAIL TRSP 0.2
VS_RSP TRSP RSP 0
RT_RSN LOAD TRSN 0.2
VS_RSN TRSN RSN 0

* EN DRIVER
RDRV ENSET EN 1k

* ADC INPUT
CADC VOUT VSS 2p

.ends ks_board

.subckt ks_logic VDDLSET RANGESET VDDL RANGE VSS

* LOGIC SUPPLY
RVDDL VDDLSET VDDL 1
CVDDL VDDL VSS 100n

* RANGE DRIVER
* A logic output through its own 1 kOhm, with the wire to the macro's pin
RRANGE RANGESET RANGE 1k
CRANGE RANGE VSS 20f

.ends ks_logic

.subckt ks_trimlogic S0 S1 S2 S3 S4 S5 S6 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 VSS

* TRIM DRIVERS
* Seven logic outputs through 1 kOhm each, with the wires to the macro's pins
R0 S0 TRIM0 1k
C0 TRIM0 VSS 20f
R1 S1 TRIM1 1k
C1 TRIM1 VSS 20f
R2 S2 TRIM2 1k
C2 TRIM2 VSS 20f
R3 S3 TRIM3 1k
C3 TRIM3 VSS 20f
R4 S4 TRIM4 1k
C4 TRIM4 VSS 20f
R5 S5 TRIM5 1k
C5 TRIM5 VSS 20f
R6 S6 TRIM6 1k
C6 TRIM6 VSS 20f

.ends ks_trimlogic

.subckt ks_trimcode CODE S0 S1 S2 S3 S4 S5 S6 VSS

* CODE TO LOGIC LEVELS
* V(CODE) is the two's complement code, -64 to 63, and each output is one bit at vdl.
BU u VSS V=v(CODE) < 0 ? v(CODE) + 128 : v(CODE)
BS0 S0 VSS V=vdl*(floor(v(u)+1e-3) - 2*floor(v(u)/2+1e-3))
BS1 S1 VSS V=vdl*(floor(v(u)/2+1e-3) - 2*floor(v(u)/4+1e-3))
BS2 S2 VSS V=vdl*(floor(v(u)/4+1e-3) - 2*floor(v(u)/8+1e-3))
BS3 S3 VSS V=vdl*(floor(v(u)/8+1e-3) - 2*floor(v(u)/16+1e-3))
BS4 S4 VSS V=vdl*(floor(v(u)/16+1e-3) - 2*floor(v(u)/32+1e-3))
BS5 S5 VSS V=vdl*(floor(v(u)/32+1e-3) - 2*floor(v(u)/64+1e-3))
BS6 S6 VSS V=vdl*(floor(v(u)/64+1e-3) - 2*floor(v(u)/128+1e-3))

.ends ks_trimcode
