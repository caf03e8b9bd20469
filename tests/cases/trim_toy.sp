* Offset trim toy, VOUT = G (vin + offset) with G 100 in range 1 and 20 in range 0
.param vs=10m rng=1
.param offset1=-1.234m offset0=-0.934m drift1=0.4u drift0=-0.2u
.param step=30u tcstep=1m kink=100 kinkstep=0
.param stuckcode=100 stucktemp=200 stuckload=1

* SOURCES
VLOADSET loadset 0 {vs}
VRSEL rsel 0 {rng}
VCODE code 0 0
VRSN rsn 0 3
ESENSE rsp rsn loadset 0 1

* OFFSET
* offsetR + driftR (T - 27) + step (1 + tcstep (T - 27)) (code + kinkstep, from code kink up)
* No node may take the name of a vector that the control sections keep in const (offset, gain,
* extreme), because a node of the current plot hides it.
BVOS vos 0 V = (v(rsel) > 0.5 ? offset1 + drift1*(temper - 27) : offset0 + drift0*(temper - 27))
+ + step*(1 + tcstep*(temper - 27))*(v(code) + (v(code) > kink - 0.5 ? kinkstep : 0))

* OUTPUT
* At stuckcode, above stucktemp and above stuckload the output follows its own inverse, so that
* solve cannot converge.
BOUT vout 0 V = (abs(v(code) - stuckcode) < 0.5 || temper > stucktemp || v(loadset) > stuckload)
+ ? (v(vout) > 0 ? -1 : 1) : (v(rsel) > 0.5 ? 100 : 20)*(v(rsp) - v(rsn) + v(vos))
