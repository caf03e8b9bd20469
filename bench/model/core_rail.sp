* Kokum-Shunt model block: ks_core input error against ripple on the rail
.param vs=50m

* SOURCES
* The rail carries RSP and RSN with it, as a rail ripple does at the shunt.
VRAIL vrail 0 DC {vdd} AC 1
VRSP vrail rsp 0
VRSN vrail rsn DC {vs}
VEN en 0 {ven}

XBIAS vrail en vbn vbc pd pdb run 0 ks_bias
* Range 0: RNG low, RNGB at the rail
XCORE vrail rsp rsn vout amp gate vbn vbc pd pdb run 0 vrail 0 0 0 0 0 0 0 0 ks_core
VLOOP amp gate 0
CADC vout 0 2p

.nodeset v(vbn)=0.92 v(vbc)=1.57 v(amp)={vdd-0.80-0.65*sqrt(vs/0.1)}
.options reltol=1e-6 vntol=1e-10 gshunt=1e-12

.control
set wr_singlescale
set wr_vecnames
foreach point 0.001 0.01 0.05 0.1
  alterparam vs=$point
  reset
  ac dec 10 10m 100meg
  wrdata rail_{$point}.txt v(xcore.sense) v(rsn) v(vout)
end

.endc
