* Kokum-Shunt model block: ks_core input noise density at 50 mV
.param vs=50m

* SOURCES
VRAIL vrail 0 {vdd}
VRSP vrail rsp 0
VRSN vrail rsn DC {vs} AC 1
VEN en 0 {ven}

XBIAS vrail en vbn vbc pd pdb run 0 ks_bias
* Range 0: RNG low, RNGB at the rail
XCORE vrail rsp rsn vout amp gate vbn vbc pd pdb run 0 vrail 0 0 0 0 0 0 0 0 ks_core
VLOOP amp gate 0
CADC vout 0 2p

.nodeset v(vbn)=0.92 v(vbc)=1.57 v(amp)={vdd-0.80-0.65*sqrt(vs/0.1)}

.control
set wr_singlescale
set wr_vecnames
noise v(vout) vrsn dec 20 10 100k
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
