* Kokum-Shunt model block: ks_core with ks_bias, loop closed, DC sweep of the shunt voltage
.param vs=100m

* SOURCES
* RSP and RSN hang from the rail, as at the shunt. VRSP also reads the current through R1.
VRAIL vrail 0 {vdd}
VRSP vrail rsp 0
VRSN vrail rsn DC {vs}
VEN en 0 {ven}

XBIAS vrail en vbn vbc pd pdb run 0 ks_bias
* Range 0: RNG low, RNGB at the rail
XCORE vrail rsp rsn vout amp gate vbn vbc pd pdb run 0 vrail 0 0 0 0 0 0 0 0 ks_core
VLOOP amp gate 0
CADC vout 0 2p

.nodeset v(vbn)=0.92 v(vbc)=1.57 v(amp)={vdd-0.80-0.65*sqrt(vs/0.1)}

* The amplifier's input error is a few microvolts on a 3 V node.
* A 1 pS shunt from every node to ground keeps the trim reference's rhigh chain out of a singular
* matrix, which otherwise sent the channel's operating point at the low rail to ngspice's
* transient fallback and left microvolts of error in the rail shift.
.options reltol=1e-6 vntol=1e-10 gshunt=1e-12

.control
set wr_singlescale
set wr_vecnames
* From full scale down, so that every point starts from a live loop. In 0.1 mV steps the
* weakened bias of the model's fault lost the loop at 0.4 mV on fs_hot for one point.
dc vrsn 100m 0.05m -0.05m
wrdata dc_sweep.txt i(vrsp) v(xcore.sense) v(amp) v(vout)

* RAIL SPAN AT 50 MV
alterparam vs=50m
reset
dc vrail 2.95 3.65 0.05
wrdata dc_rail.txt v(vout)
.endc
