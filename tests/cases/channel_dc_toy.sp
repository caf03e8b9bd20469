* Toy channel for the control section of the model's channel DC deck
.param vdd=3.3 vs=1m
.csparam vdd={vdd}

VRAILSET railset 0 {vdd}
VLOADSET loadset 0 {vs}

* 2.5 mV from the board, the shunt voltage at the pins 0.9999 of the set value, and VOUT 20 times
* the set value plus 10 mV per volt of rail from 3.3 V
BRAIL vrail 0 V=v(railset) - 2.5m
BRSP rsp 0 V=v(vrail)
BRSN rsn 0 V=v(vrail) - 0.9999*v(loadset)
BOUT vout 0 V=20*v(loadset) + 10m*(v(railset) - 3.3)
ROUT vout 0 1meg
