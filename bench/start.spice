* OPERATING-POINT START
* The start-up finds the live bias at DC, so VBN and VBC need no start value to leave the
* zero-current state. Their nodesets stay because with them Newton solves the AC decks directly
* at ss_cold and ff_hot, where it otherwise falls back to gmin stepping.
* The loop node sits below the rail by MP_L's VSG at the deck's first shunt voltage vs, about
* 0.80 + 0.65*sqrt(I/20 uA) V, where range 1 (rng=1) runs five times range 0's current.
* At fs_hot most decks still need gmin stepping with any of these start values.
.nodeset v(xdut.vbn)=0.92 v(xdut.vbc)=1.57 v(xdut.loop)={vdd-0.80-0.65*sqrt(min(1, vs*(1+4*rng)/0.1))}

* The range shifter is a latch, so it starts in the state that the deck's RANGE asks for. The range
* gates inside ks_core get no start value, because the extraction renames them.
.nodeset v(xdut.run)={vdd} v(xdut.rst)=0 v(xdut.rng)={rng*vdd} v(xdut.rngb)={(1-rng)*vdd}

* A 1 pS shunt from every node to ground keeps the joints of the trim reference's rhigh chain out
* of a singular matrix during gmin stepping. Without it the drawn core's operating point at
* ss_cold fell through to ngspice's transient fallback in the gain and linearity decks, and the
* gain deck's took 19 minutes in the CI run of fd7f301. Some range change runs at ss_cold still
* fall back with it. It adds at most 3.6 pA at a node.
.options gshunt=1e-12
