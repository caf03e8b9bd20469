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
