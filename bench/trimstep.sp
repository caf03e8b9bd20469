* Kokum-Shunt offset trim: every TRIM code in range 1 at 27 C, the end codes at -40 and 125 C
.include ../circuit/ks_channel.spice
.include fixture.spice

.param vs=10m rng=1

* OPERATING-POINT START
* As the channel decks' start values, for the nodes that trim_channel has.
.nodeset v(xdut.vbn)=0.92 v(xdut.vbc)=1.57 v(xdut.loop)={vdd-0.80-0.65*sqrt(min(1, vs*(1+4*rng)/0.1))}
.nodeset v(xdut.run)={vdd}

* SOURCES
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 {vs}
VENSET enset 0 {ven}
VCODE code 0 0

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XDUT vrail rsp rsn vout en code 0 trim_channel

* CHANNEL WITH THE CODE AT THE CORE
* ks_trimcode's bits, scaled to the rail, drive ks_core directly, in range 1. Through the level
* shifters every code flipped a latch, which a DC sweep can't step across, so each code was a
* fresh operating point and the bench took twice as long. The shifters carry the code in the
* trim search bench.
.subckt trim_channel VRAIL RSP RSN VOUT EN CODE VSS
XBIAS VRAIL EN VBN VBC PD PDB RUN VSS ks_bias
BRNG RNG VSS V=v(VRAIL)
VRNGB RNGB VSS 0
XCODE CODE S0 S1 S2 S3 S4 S5 S6 VSS ks_trimcode
ET0 T0 VSS S0 VSS {vdd/vdl}
ET1 T1 VSS S1 VSS {vdd/vdl}
ET2 T2 VSS S2 VSS {vdd/vdl}
ET3 T3 VSS S3 VSS {vdd/vdl}
ET4 T4 VSS S4 VSS {vdd/vdl}
ET5 T5 VSS S5 VSS {vdd/vdl}
ET6 T6 VSS S6 VSS {vdd/vdl}
XCORE VRAIL RSP RSN VOUT LOOP LOOP VBN VBC PD PDB RUN RNG RNGB T0 T1 T2 T3 T4 T5 T6 VSS ks_core
.ends trim_channel

* A 1 pS shunt from every node to ground keeps the trim reference's rhigh chain out of a singular
* matrix. Without it the DC solve at -40 or 125 C failed in some mismatch samples, and at times
* stalled in ngspice's transient fallback. It adds at most 3.6 pA at any node.
.options reltol=1e-6 gshunt=1e-12

.control
* The offset is referred to the input at 10 mV, positive where the output reads high. A failed
* solve is tried up to three times, and the temperature moves in steps of about 20 to 35 K, each
* solved on its own, because a large step sometimes failed or stalled in ngspice's transient
* fallback. Every try starts with the old plots destroyed, so one that fails leaves no vector
* behind, and after a solve that failed three times no figure is printed.
setplot const
let offsets = vector(128)
let ends = vector(2)
let trial = 0
let index = 0
let failed = 0
let points = 0
let attempt = 0
let gain = 0

* GAIN AT CODE 0, 27 C
option temp=27
alter vcode dc = 0
let const.attempt = 0
let const.points = 0
while (points ne 2)*(attempt lt 3) gt 0
  destroy all
  dc vloadset 2m 18m 16m
  let const.points = length(v(vout))
  let const.attempt = attempt + 1
end
if points ne 2
  let const.failed = 1
end
let vin = v(rsp) - v(rsn)
let const.gain = (v(vout)[1] - v(vout)[0])/(vin[1] - vin[0])

* EVERY CODE AT 27 C
* One sweep, each code starting from the one before. A sweep whose first point fails leaves
* empty vectors, on which length() errors and leaves points at 0, so either way a sweep that
* stops short prints nothing.
let const.points = 0
destroy all
dc vcode -64 63 1
let const.points = length(v(vout))
if points ne 128
  let const.failed = 1
end
let const.offsets = v(vout)/gain - (v(rsp) - v(rsn))
let step = (offsets[127] - offsets[0])/127
let steps = offsets[1,127] - offsets[0,126]
let step_uv = 1e6*step
let dnl_min_lsb = vecmin(steps)/step - 1
let dnl_max_lsb = vecmax(steps)/step - 1
let reach_up_mv = 1e3*(offsets[127] - offsets[64])
let reach_down_mv = 1e3*(offsets[64] - offsets[0])
let vos_code0_uv = 1e6*offsets[64]
if failed eq 0
  print step_uv dnl_min_lsb dnl_max_lsb reach_up_mv reach_down_mv vos_code0_uv
end

* END CODES COLD AND HOT
foreach celsius -40 125
  set name = cold
  if $celsius gt 27
    set name = hot
  end
  if $celsius lt 0
    foreach ramp 5 -18 -40
      option temp=$ramp
      destroy all
      op
    end
  end
  if $celsius gt 27
    foreach ramp -18 5 27 60 93 125
      option temp=$ramp
      destroy all
      op
    end
  end
  let const.index = 0
  foreach code -64 63
    alter vcode dc = $code
    let const.attempt = 0
    let const.points = 0
    while (points ne 1)*(attempt lt 3) gt 0
      destroy all
      op
      let const.points = length(v(vout))
      let const.attempt = attempt + 1
    end
    if points ne 1
      let const.failed = 1
    end
    let const.ends[index] = v(vout)/gain - (v(rsp) - v(rsn))
    let const.index = index + 1
  end
  set figure = step_{$name}_uv
  let $figure = 1e6*(ends[1] - ends[0])/127
  set ratio = step_{$name}_pct
  let $ratio = 100*((ends[1] - ends[0])/(offsets[127] - offsets[0]) - 1)
  if failed eq 0
    print $figure $ratio
  end
end
.endc
