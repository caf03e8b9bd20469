* Two-pole loop with a known return ratio, probed as the stability bench probes the channel
.param vac=1 iac=0 pole2=1meg

* LOAD SIDE
RLOAD gate 0 10k

* DRIVING SIDE
* -1000 with poles at 1 kHz and at pole2, through 1 kOhm
EGAIN n1 0 gate 0 -1000
RPOLE1 n1 n2 1k
CPOLE1 n2 0 159.154943n
EBUFFER n3 0 n2 0 1
RPOLE2 n3 n4 1k
CPOLE2 n4 0 {1/(6.283185307*1k*pole2)}
EOUT n5 0 n4 0 1
ROUT n5 amp 1k

* PROBE
VPROBE amp gate DC 0 AC {vac}
IPROBE 0 amp DC 0 AC {iac}

.control
set wr_singlescale
set wr_vecnames
alterparam vac=1
alterparam iac=0
reset
ac dec 40 10 100meg
wrdata tian_v.txt v(amp) i(vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 100meg
wrdata tian_i.txt v(amp) i(vprobe)
.endc
.end
