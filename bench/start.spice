* OPERATING-POINT START
* The beta multiplier has a zero-current state, so the operating point is started near the live one.
* At ss_cold Newton converges only when X and the loop node also start near their live values.
* X sits about 0.8 V below the rail. The loop node sits below the rail by MP_L's VSG at the deck's
* first shunt voltage vs, 0.80 + 0.65*sqrt(vs/100 mV) V (0.47 to 1.49 V over the corners).
.nodeset v(xdut.vbn)=0.92 v(xdut.vbc)=1.57 v(xdut.xcore.xamp.x)={vdd-0.80} v(xdut.loop)={vdd-0.80-0.65*sqrt(vs/0.1)}
