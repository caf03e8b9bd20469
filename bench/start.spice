* OPERATING-POINT START
* The start-up finds the live bias at DC, so VBN and VBC need no start value to leave the
* zero-current state. Their nodesets stay because with them Newton solves the AC decks directly
* at ss_cold and ff_hot, where it otherwise falls back to gmin stepping.
* X sits 0.44 to 0.74 V below the rail over the corners and starts 0.80 V below, which converged
* best of the values tried. The loop node sits below the rail by MP_L's VSG at the deck's first
* shunt voltage vs, about 0.80 + 0.65*sqrt(vs/100 mV) V. At fs_hot most decks still need gmin
* stepping with any of these start values.
.nodeset v(xdut.vbn)=0.92 v(xdut.vbc)=1.57 v(xdut.loop)={vdd-0.80-0.65*sqrt(vs/0.1)}
