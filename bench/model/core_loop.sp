* Kokum-Shunt model block: ks_core loop gain, amplifier gain and loop-device feedback factor
.param vs=50m

* SOURCES
VRAIL vrail 0 {vdd}
VRSP vrail rsp 0
VRSN vrail rsn DC {vs}
VEN en 0 {ven}

XBIAS vrail en vbn vbc pd pdb run 0 ks_bias
* Range 0: RNG low, RNGB at the rail
XCORE vrail rsp rsn vout amp gate vbn vbc pd pdb run 0 vrail 0 0 0 0 0 0 0 0 ks_core
CADC vout 0 2p

* LOOP BREAK
* A voltage injection from AMP to GATE keeps the DC loop closed and GATE's own load on AMP.
VLOOP amp gate DC 0 AC 1

.nodeset v(vbn)=0.92 v(vbc)=1.57 v(amp)={vdd-0.80-0.65*sqrt(vs/0.1)}
.options reltol=1e-6 vntol=1e-10 gshunt=1e-12

.control
set wr_singlescale
set wr_vecnames
foreach point 0.001 0.01 0.05 0.1
  alterparam vs=$point
  reset
  ac dec 10 10m 100meg
  wrdata loop_{$point}.txt v(amp) v(gate) v(xcore.sense) v(vout) i(vrsp)
end
.endc
