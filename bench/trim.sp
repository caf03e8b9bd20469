* Kokum-Shunt trim search: the code nearest zero offset in range 1 at 27 C, then the residual at 27, -40 and 125 C
.include ../circuit/ks_channel.spice
.include fixture.spice
.include start.spice

.param vs=2m rng=1

* SOURCES
* RANGE and the code are set from the control section, through VRSEL (0 or 1) and VCODE.
VRAILSET railset 0 {vdd}
VLOADSET loadset 0 {vs}
VENSET enset 0 {ven}
VVDDLSET vddlset 0 {vdl}
VRSEL rsel 0 {rng}
BRANGESET rangeset 0 V=vdl*v(rsel)
VCODE code 0 0

XBOARD railset loadset enset vrail rsp rsn vout en 0 ks_board
XLOGIC vddlset rangeset vddl range 0 ks_logic
XCODE code s0 s1 s2 s3 s4 s5 s6 0 ks_trimcode
XTRIM s0 s1 s2 s3 s4 s5 s6 trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 ks_trimlogic
XDUT vrail rsp rsn vout en vddl range trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 ks_channel

* A 1 pS shunt from every node to ground keeps the trim reference's rhigh chain out of a singular
* matrix. Without it the DC solve at -40 or 125 C failed in some mismatch samples, and at times
* stalled in ngspice's transient fallback. It adds at most 3.6 pA at any node.
* noopiter starts every operating point with gmin stepping. In one sample at tt the plain Newton
* start met a singular matrix at an internal node of a rhigh segment, and gmin stepping, source
* stepping and the transient fallback then all failed from the state it left. Gmin stepping from
* the zero state solves that sample, and the other samples took it after a failed Newton start
* anyway.
.options reltol=1e-6 gshunt=1e-12 noopiter

.control
* Offsets are referred to the input, positive where the output reads high, from the line through
* 2 and 18 mV in range 1 or 10 and 90 mV in range 0, as in the offset bench.
* A DC solve that follows a large change of temperature sometimes fails or stalls in ngspice's
* transient fallback, so the temperature moves in steps of about 20 to 35 K, each solved on its
* own, and a failed sweep is tried up to three times. Each try starts with the old plots destroyed, so a sweep that fails leaves no vector
* behind, and after a sweep that failed three times no figure is printed.
setplot const
let trial = 0
let offset = 0
let points = 0
let attempt = 0
let failed = 0
let below = -64
let above = 63
let below_offset = 0
let above_offset = 0
let below_known = 0
let above_known = 0
let trim_code = 0
let trimmed_offset = 0
let untrimmed_offset = 0
let extreme = 0

* START AT CODE 0
option temp=27
alter vrsel dc = 1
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
let gain = (v(vout)[1] - v(vout)[0])/(vin[1] - vin[0])
let const.untrimmed_offset = v(vout)[0]/gain - vin[0]

* SEARCH AT 27 C IN RANGE 1
* Bisection on the code, whose offset rises by one step a code, then the nearer of the two codes
* that bracket zero. Beyond the ends the code is clamped.
while (above - below) gt 1
  let const.trial = floor((below + above)/2)
  alter vcode dc = $&trial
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
  let gain = (v(vout)[1] - v(vout)[0])/(vin[1] - vin[0])
  let const.offset = v(vout)[0]/gain - vin[0]
  if offset lt 0
    let const.below = trial
    let const.below_offset = offset
    let const.below_known = 1
  else
    let const.above = trial
    let const.above_offset = offset
    let const.above_known = 1
  end
end
if below_known eq 0
  alter vcode dc = $&below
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
  let gain = (v(vout)[1] - v(vout)[0])/(vin[1] - vin[0])
  let const.below_offset = v(vout)[0]/gain - vin[0]
end
if above_known eq 0
  alter vcode dc = $&above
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
  let gain = (v(vout)[1] - v(vout)[0])/(vin[1] - vin[0])
  let const.above_offset = v(vout)[0]/gain - vin[0]
end
let const.trim_code = above
let const.trimmed_offset = above_offset
if abs(below_offset) lt abs(above_offset)
  let const.trim_code = below
  let const.trimmed_offset = below_offset
end
if failed eq 0
  print trim_code
end

* RESIDUAL AND UNTRIMMED OFFSET
* At each temperature and in each range, with the searched code and with code 0. Range 1 at 27 C
* is known from the search. The row at each temperature takes whichever range is further from
* zero, with its sign.
foreach celsius 27 -40 125
  set name = 27
  set row = offset_uv
  if $celsius lt 0
    set name = cold
    set row = offset_cold_uv
  end
  if $celsius gt 27
    set name = hot
    set row = offset_hot_uv
  end
  if $celsius lt 0
    foreach ramp 5 -18
      option temp=$ramp
      destroy all
      op
    end
  end
  if $celsius gt 27
    foreach ramp -18 5 27 60 93
      option temp=$ramp
      destroy all
      op
    end
  end
  option temp=$celsius
  let const.extreme = 0
  foreach range 1 0
    alter vrsel dc = $range
    foreach trimmed 1 0
      set kind = untrimmed
      alter vcode dc = 0
      if $trimmed eq 1
        set kind = trimmed
        alter vcode dc = $&trim_code
      end
      set known = 0
      if $celsius eq 27
        if $range eq 1
          set known = 1
          let const.offset = untrimmed_offset
          if $trimmed eq 1
            let const.offset = trimmed_offset
          end
        end
      end
      if $known eq 0
        let const.attempt = 0
        let const.points = 0
        while (points ne 2)*(attempt lt 3) gt 0
          destroy all
          if $range eq 1
            dc vloadset 2m 18m 16m
          else
            dc vloadset 10m 90m 80m
          end
          let const.points = length(v(vout))
          let const.attempt = attempt + 1
        end
        if points ne 2
          let const.failed = 1
        end
        let vin = v(rsp) - v(rsn)
        let gain = (v(vout)[1] - v(vout)[0])/(vin[1] - vin[0])
        let const.offset = v(vout)[0]/gain - vin[0]
      end
      set figure = {$kind}_range{$range}_{$name}_uv
      let $figure = 1e6*offset
      if failed eq 0
        print $figure
      end
      if $trimmed eq 1
        if abs(offset) gt abs(extreme)
          let const.extreme = offset
        end
      end
    end
  end
  let $row = 1e6*extreme
  if failed eq 0
    print $row
  end
end
.endc
