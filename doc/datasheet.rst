Kokum-Shunt datasheet
=====================

Kokum-Shunt is a high-side current-sense amplifier for the load-current telemetry channel of a
power-management chip on IHP SG13G2, built from sg13_hv devices. It takes 0 to 100 mV across an
external shunt on a 3.0 to 3.6 V rail and drives a ground-referenced 0 to 2 V output, with a
gain of 20, into the chip's ADC. A second range reads 0 to 20 mV at a gain of 100. It draws its own supply from the rail it measures and powers
down between readings from a 3.3 V enable.

An error amplifier holds the shunt voltage across one rppd unit R1. A PMOS loop device passes
the resulting current, Vsense/R1, into twenty matched units R2 to ground, so the gain is a
ratio of units and tracks process and temperature.

Features
--------

* Gain of 20 V/V set by twenty rppd units against one, with no trim
* Second range, gain 100 V/V for 0 to 20 mV, with Kelvin range switches and a range input from
  1.2 V logic that falls back to range 0 when that supply is lost
* Inputs and supply on the measured rail, so no separate supply is needed
* Error amplifier with an NMOS input pair sized for its own offset and CMRR, a PMOS mirror and a
  cascoded tail, followed by a Miller-compensated gain stage
* Power-down from a Schmitt-trigger EN input, with a bias start-up that also works on a slow rail
* Seven-bit offset trim from 1.2 V logic, about 31 uV a code, with a step that holds within
  10 % from -40 to 125 C
* Drawn core (ks_core) with a common-centroid input pair and interdigitated resistor units

Block diagram
-------------

::

     rail ──┬──────── shunt ─────────┬── load
            │                        │
          VRAIL      RSP            RSN
            │         │              │
            │         R1             │
            │         │ SUM          │
            │   ┌─────┴──────────────┴─────┐
            │   │ error amplifier          │
            │   └────────────┬─────────────┘
            │                │
            │              MP_L (loop device)
            │                │
            │                ├──────── VOUT ──> ADC (2 pF)
            │                R2 (20 units)
            │                │
     EN ──> ks_bias ──> bias and power-down   VSS

ks_channel contains ks_bias (bias, start-up, EN input) and ks_core (error amplifier, resistor
row and loop device).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Range
     - Function
   * - VRAIL
     - supply
     - 3.0 to 3.6 V
     - supply, taken from the rail side of the shunt
   * - RSP
     - input
     - VRAIL
     - Kelvin sense of the rail side, carries the signal current Vsense/R1 (0 to 20 uA)
   * - RSN
     - input
     - VRAIL - 0 to 100 mV
     - Kelvin sense of the load side, a gate input only
   * - VOUT
     - output
     - 0 to 2 V
     - output to the ADC, source resistance R2
   * - EN
     - input
     - 0 or 3.3 V
     - enable, active high
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - the chip's logic supply, feeds only the shifters' input side
   * - RANGE
     - input, VDDL logic
     - 0 or 1
     - 0: gain 20 for 0 to 100 mV, 1: gain 100 for 0 to 20 mV
   * - TRIM0 to TRIM6
     - input, VDDL logic
     - two's complement, -64 to 63
     - offset trim, TRIM6 the sign bit, 0 for no trim
   * - VSS
     - ground
     - 0 V
     - ground and substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Rail (VRAIL)
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Shunt voltage (RSP - RSN)
     - 0
     -
     - 100
     - mV
   * - EN high level
     - 2.0
     - 3.3
     -
     - V
   * - EN low level
     - 0
     - 0
     - 0.8
     - V
   * - Load on VOUT (ADC input)
     -
     - 2
     -
     - pF

The 100:1 dynamic range runs from 1 to 100 mV. Below 1 mV the untrimmed offset is a large share
of the reading. The benches drive EN to 3.3 V at tt and to 3.0 V at the other corners.

The powered-down current is given with EN at 0 V. EN held near its 0.8 V low limit makes the
input's Schmitt trigger conduct, and at ff_hot the rail current then fails the specification's
200 nA.

Electrical characteristics
--------------------------

Every figure comes from the transistors unless it is marked as the model's. The runs are:

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Netlist
   * - CI
     - ``signoff run signoff/kokum_shunt.toml`` in the CI run of commit a2e681e
     - ks_core extracted, ks_bias, ks_lshift and ks_vgood schematics
   * - drawn core
     - ``signoff run signoff/ks_core.toml`` in the same CI run
     - ks_core extracted
   * - offset-300
     - ``make offset-300``, 300 mismatch samples at tt, on the first circuit (commit 79417e1)
     - ks_core extracted, ks_bias schematic
   * - crossings
     - ``make crossings``, the eight crossings of the specification's ranges, on the first
       circuit (commit 79417e1)
     - ks_core extracted, ks_bias schematic
   * - wakeup-sweep
     - ``make wakeup-sweep``, run folder build/signoff/wakeup_sweep, with the wake-up hold
     - ks_core extracted, ks_bias schematic
   * - en-sweep
     - ``make en-sweep``, on the first circuit (commit 79417e1)
     - schematic
   * - records
     - stability, rejection_sweep and noise_density at tt, as ``make datasheet`` runs them
       (run folders build/signoff/datasheet_stability, datasheet_rejection and datasheet_noise),
       on the first circuit (commit 79417e1)
     - ks_core extracted, ks_bias schematic
   * - model
     - ``make model-runs``, the model bench at the four corners (block decks and the channel
       in one command), on the first circuit (commit 79417e1)
     - ks_core extracted, ks_bias schematic, and the Python model built from them
   * - model records
     - ``make model-linearity`` and ``make model-ripple``, on the first circuit (commit 79417e1)
     - Python model, with transistor windows at tt

The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ff_hot (3.6 V, 125 C), fs_hot (fs,
3.0 V, 125 C) and sf_cold (sf, 3.6 V, -40 C, VDDL 1.08 V). Typ is tt, and Min and Max span the
five corners of the CI run, or the four corners of the first circuit's model runs, unless the
conditions say otherwise. The records of the first circuit were not run again with the range
switches, the split compensation and the wake-up hold. Rows over mismatch give the mean less and plus 3 sigma. signoff's own table marks the
CI rows "met on the schematic" because ks_bias has no layout yet. ks_core was simulated from its
Magic extraction in every one of them. The limit column holds the specification's limits and
the project's own rows, and stretch rows gate nothing. The gain moves with the rail rather than with the corner, from
about 19.9995 V/V at 3.0 V to 19.9965 V/V at 3.6 V at each corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - Gain
     - slope from 10 to 90 mV, at 3.0 and 3.6 V
     - 19.9963
     -
     - 19.9997
     - V/V
     - 19.8 to 20.2
     - CI
   * - Gain over mismatch
     - tt, 30 samples
     - 19.894
     -
     - 20.093
     - V/V
     - 19.8 to 20.2, project row
     - CI
   * - Gain over mismatch
     - tt, 300 samples (sigma 0.032 V/V)
     - 19.905
     -
     - 20.095
     - V/V
     -
     - offset-300
   * - Output error
     - at 10, 50 and 90 mV, share of 2 V
     - 0.0015
     - 0.0026
     - 0.0129
     - %FS
     - 1
     - CI
   * - Nonlinearity
     - 1 to 100 mV, no mismatch
     - 0.0006
     - 0.0017
     - 0.0053
     - %FS
     - 0.1
     - CI
   * - Input offset
     - tt, 30 samples
     - -1.23
     -
     - 1.22
     - mV
     - -2 to 2
     - CI
   * - DC rejection of the rail
     - rail swept from 3.0 to 3.6 V, 50 mV
     - 122.3
     - 137.8
     - 137.8
     - dB
     - 70 min
     - CI
   * - Rail rejection
     - 100 kHz, 50 mV, referred to the input
     - 47.9
     - 48.8
     - 49.6
     - dB
     - 40 min, stretch
     - CI
   * - -3 dB bandwidth
     - 50 mV, 2 pF
     - 614.8
     - 676.6
     - 748.5
     - kHz
     - 300 min
     - CI
   * - Loop phase margin
     - worst of 1, 50 and 100 mV
     - 76.4
     - 80.8
     - 84.9
     - deg
     - 45 min
     - CI
   * - Input noise
     - 10 Hz to 100 kHz, 50 mV, from .noise
     - 6.28
     - 7.05
     - 7.90
     - uVrms
     - 30 max, stretch
     - CI
   * - Input noise density
     - 50 mV, at 10 Hz and at 100 kHz
     -
     - 361 and 19.3
     -
     - nV/rtHz
     -
     - records
   * - Wake-up
     - EN at 50 % to 0.5 % of final, 50 mV
     - 1.95
     - 2.47
     - 3.14
     - us
     - 10 max
     - CI
   * - Bias start-up
     - worse of an EN edge and a 1 us rail ramp
     - 1.71
     - 2.13
     - 2.72
     - us
     - 5 max
     - CI
   * - Rail at which the bias starts
     - EN tied to a slowly rising rail, 90 % of the bias current
     - 1.41
     - 1.51
     - 1.76
     - V
     - 2.5 max, project row
     - CI
   * - Overshoot on a load step
     - 10 to 90 mV and back, 100 ns edges
     -
     -
     - 0.00016
     - % of step
     - 10 max, project row
     - CI
   * - Rail current, active
     - 100 mV, signal current included
     -
     - 62.54
     -
     - uA
     - 80 max at tt
     - CI
   * - Rail current, active
     - 100 mV, the eight crossings
     - 46.0
     -
     - 80.3
     - uA
     -
     - crossings
   * - Rail current, powered down
     - EN at 0 V, ff_hot
     -
     -
     - 16.19
     - nA
     - 200 max
     - CI
   * - EN thresholds
     - sf and fs at -40 and 125 C, 3.0 and 3.6 V, VT- and VT+
     - 1.04
     -
     - 1.63
     - V
     -
     - en-sweep
   * - Model against transistors
     - 50 mV, difference of the outputs
     - 2.2e-5
     - 2.3e-5
     - 4.9e-5
     - %FS
     - 0.2 max
     - model
   * - Model against transistors, output at 1 mV
     - difference, in % of reading
     - 0.0026
     - 0.0026
     - 0.0067
     - %
     - 0.02 max, project row
     - model
   * - Model against transistors, rail shift
     - 3.0 to 3.6 V at 50 mV
     - 0.004
     - 0.041
     - 0.113
     - dB
     - 3 max, project row
     - model
   * - Model against transistors, rail rejection
     - 100 kHz, 50 mV
     - 0.001
     - 0.001
     - 0.005
     - dB
     - 1 max, project row
     - model
   * - Model against transistors, bandwidth
     - 50 mV, 2 pF
     - 1.3
     - 3.2
     - 5.4
     - %
     - 10 max, project row
     - model
   * - Model against transistors, input noise
     - 10 Hz to 100 kHz, 50 mV
     - 0.006
     - 0.014
     - 0.021
     - %
     - 20 max, project row
     - model
   * - Model bandwidth
     - 50 mV, 2 pF, from the block decks
     - 599
     - 643
     - 696
     - kHz
     - 300 min, project row
     - model

The rail current of 80.3 uA is at ss, 3.0 V, 125 C, where the bias current has grown by about
half from 27 C. The specification sets the 80 uA limit at tt alone. Outside that row the
crossings widen the columns above only a little: output error up to 0.0120 %FS, nonlinearity up
to 0.0052 %FS, bandwidth down to 514 kHz, wake-up up to 1.65 us, noise up to 8.31 uVrms and
phase margin down to 87.6 deg. The design notes hold the whole crossing table.

Typical performance curves
--------------------------

.. image:: datasheet_gain_error.png
   :alt: gain error and nonlinearity against the shunt voltage

Gain error and nonlinearity from 0 to 100 mV in 0.1 mV at the four corners, from the Python
model, with the transistor window from 0 to 10 mV at tt as dots (model records). The gain error
stays within 0.0115 %FS (ff_hot) and the nonlinearity within 0.0064 %FS, and the model is within
0.0004 %FS of the transistors in the window.

.. image:: datasheet_loop_gain.png
   :alt: loop gain and phase at 1, 50 and 100 mV

Loop gain and phase from the Tian probe at 1, 50 and 100 mV, tt (records). The loop crosses
0 dB at 0.16 MHz at 1 mV and at 2.15 MHz at 100 mV with more than 90 deg of phase margin.

.. image:: datasheet_rejection.png
   :alt: rail rejection against frequency

Rail rejection against ripple frequency at 50 mV, referred to the input, tt (records). It
falls by 20 dB a decade from 131.7 dB at 10 Hz to its lowest, 37.8 dB, near 1.1 MHz, above the
channel's bandwidth, and rises again beyond.

.. image:: datasheet_noise.png
   :alt: input noise density from 10 Hz to 100 kHz

Input noise density at 50 mV, tt, from .noise (records). The 1/f corner lies near 3 kHz, and
the density integrates to 6.81 uVrms from 10 Hz to 100 kHz.

Range 1
-------

With RANGE high the loop holds the shunt voltage across five R1 units in parallel, so the gain is
100 V/V for 0 to 20 mV and the signal current is again 0 to 20 uA. Kelvin switches take the
amplifier's input from the selected resistor's own contact, and 1.05 pF of the 1.8 pF Miller
capacitor drops out for the smaller feedback factor, leaving 0.75 pF. The figures come from the CI run (five
corners, ks_core extracted) unless a row names the range records (``make range-records``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - Gain
     - slope from 2 to 18 mV, at 3.0 and 3.6 V
     - 99.975
     -
     - 99.994
     - V/V
     - 99 to 101
     - CI
   * - Gain over mismatch
     - tt, 30 samples
     - 99.79
     -
     - 100.22
     - V/V
     - 99 to 101
     - CI
   * - Nonlinearity
     - 0.2 to 20 mV, least-squares line
     -
     - 0.0021
     - 0.0054
     - %FS
     - 0.1 max
     - CI
   * - -3 dB bandwidth
     - 10 mV, 2 pF
     - 585
     - 630
     - 680
     - kHz
     - 300 min
     - CI
   * - Loop phase margin
     - 0.2, 10 and 20 mV
     - 67.3
     - 68.6
     -
     - deg
     - 45 min
     - CI
   * - Wake-up
     - EN at 50 % to 0.5 % of final, 10 mV
     - 2.19
     - 2.69
     - 3.34
     - us
     - 10 max
     - CI
   * - Wake-up
     - 0.2 mV, tt and ss_cold
     -
     - 10.4
     - 11.6
     - us
     - 10 max, project row (missed)
     - range records
   * - Range change settling
     - to 0.5 % of final, 2 and 15 mV, both directions
     - 1.1
     -
     - 2.8
     - us
     - 20 max
     - CI
   * - Range change settling
     - to 0.5 % of final, 0.2 mV, range 0 to 1 and 1 to 0
     - 9.4
     -
     - 17.0
     - us
     - 20 max
     - CI
   * - Rail current, active
     - 20 mV, signal current included, tt
     -
     - 62.55
     -
     - uA
     - 80 max
     - CI
   * - Rail current, powered down
     - EN at 0 V, VDDL on, RANGE high, ff_hot
     -
     -
     - 16.19
     - nA
     - 200 max
     - CI
   * - Return to range 0 on a VDDL loss
     - VDDL falling to 0 at 10 mV, to 0.5 % of the range 0 output
     - 1.67
     -
     - 1.92
     - us
     - 10 max
     - CI

A range change at 0.2 mV from range 1 to range 0 takes 13.6 to 17.0 us over the corners, and
from range 0 to range 1 9.4 to 11.7 us. The loop settles slowest at light load, where its
feedback factor is smallest. While range 1 is selected, the switched section's free plate is
held at a replica of the mirror's operating point, so VOUT moves at most 0.33 %FS beyond the span
of its values before and after a change (CI). The ADC should wait at least 20 us after a range
change, and after a wake-up the time that the lowest expected shunt voltage needs (11.6 us at
0.2 mV in range 1, range records).

Offset trim
-----------

TRIM0 to TRIM6 set a two's complement code from -64 to 63, read from VDDL logic through level
shifters that reset to code 0 with RANGE. Each code moves the input offset by one step, in
both ranges, and a positive code raises the output. The code is meant to be set once at
production test at 27 C: the offset is measured in range 1, where the gain is 100, and the code
nearest zero is kept.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Step, referred to the input
     - 27 C, over the five corners
     - 27.9
     - 31.5
     - 36.9
     - uV
     - 24 to 40
     - trim-extracted, extracted
   * - Worst DNL
     - 27 C, over the five corners
     - -0.094
     - -0.076
     -
     - steps
     - -0.5 min
     - trim-extracted, extracted
   * - Reach from code 0
     - up and down, 27 C, over the five corners
     - 1.76
     - 1.98
     -
     - mV
     - 1.5 min
     - trim-extracted, extracted
   * - Step at -40 C against 27 C
     - over the five corners
     - -9.4
     - -8.3
     - -6.8
     - %
     - +-20
     - trim-extracted, extracted
   * - Step at 125 C against 27 C
     - over the five corners
     - -1.5
     - +0.5
     - +2.2
     - %
     - +-20
     - trim-extracted, extracted
   * - Offset shift at code 0
     - tt, 27 C
     -
     - -2.3
     -
     - uV
     -
     - trim-extracted, extracted
   * - Untrimmed offset, 3 sigma
     - tt, 30 samples, range 1, 27 C
     -
     - 1.12
     -
     - mV
     - 2 max
     - trim-extracted, extracted
   * - Trimmed offset, mean +- 3 sigma
     - tt, 30 samples, worse range, 27 C
     - -33.5
     -
     - 35.0
     - uV
     - +-100
     - trim-extracted, extracted
   * - Trimmed offset, mean +- 3 sigma
     - tt, 30 samples, worse range, -40 C
     - -96.7
     -
     - 125.8
     - uV
     - +-250
     - trim-extracted, extracted
   * - Trimmed offset, mean +- 3 sigma
     - tt, 30 samples, worse range, 125 C
     - -51.4
     -
     - 45.1
     - uV
     - +-250
     - trim-extracted, extracted

The trim-extracted source is ``make trim-extracted`` on commit 66623e4, with ks_core extracted.

The trim draws about 1.6 uA from the rail at tt while the channel is on (its reference stack,
its units and the return of their common current to the gain stage), and nothing in power-down. Its unit current
settles while the loop is still held after EN, so the first reading after a wake-up carries no
part of the trim's correction as a transient (see Power-down and wake-up).

Power-down and wake-up
----------------------

With EN low the bias and every branch of the channel are off, and R2 holds VOUT at ground
(9.7 uV at ff_hot, CI). The EN input is a Schmitt trigger supplied from the rail, and its
thresholds lie between the 0.8 V and 2.0 V levels of 3.3 V logic over the rail's whole span.

When EN rises, the bias starts within a microsecond and the loop settles. Wake-up is timed from
EN at 50 % to the last sample outside 0.5 % of the final output, from 42 us records
(``make range-records`` on commit ca9b733, ks_core extracted).

.. list-table:: Wake-up in us
   :header-rows: 1

   * - Corner
     - Range 0, 1 mV
     - 10 mV
     - 50 mV
     - Range 1, 0.2 mV
     - 1 mV
     - 2 mV
     - 10 mV
     - 20 mV
   * - tt
     - 4.40
     - 2.80
     - 2.47
     - 10.4
     - 4.83
     - 3.76
     - 2.69
     - 2.55
   * - ss_cold
     - 5.35
     - 3.27
     - 2.94
     - 11.6
     - 5.28
     - 4.38
     - 3.16
     - 3.02

The gain stage is held for about 1.2 us after EN, with AMP at the loop device's gate voltage
for 1 % of full scale, so the loop starts near its final state at every load. At 1 % of full
scale VOUT first rises about 3 %FS above its final value (at most 3.4 %FS in the records), and
at 10 % and above it rises less than 0.03 %FS. The wake-up at 0.2 mV in range 1 misses the
project's 10 us at tt and ss_cold. The ADC must not sample before the wake-up time of the lowest
expected Vsense has passed.

.. image:: datasheet_wakeup.png
   :alt: VOUT after EN at 1, 10, 50 and 100 mV, and wake-up time against Vsense

VOUT after EN at tt, and wake-up time against Vsense at tt and ss_cold, on the first circuit
before the wake-up hold (wakeup-sweep of commit 79417e1). The table above supersedes its
wake-up times and its shape at light load.

Application notes
-----------------

Shunt connection
   RSP and RSN are Kelvin senses and must be routed as their own traces to the two pads of the
   shunt. RSN draws no current. RSP carries the signal current (Vsense/R1, up to 20 uA), so
   its trace resistance appears in series with R1 of about 5 kOhm. By that ratio each ohm of RSP
   trace lowers the gain by about 0.02 % in range 0 and by about 0.1 % in range 1, where R1B is
   about 1 kOhm.

VRAIL and RSP
   VRAIL carries the channel's supply current and should meet RSP at the rail-side pad of the
   shunt, with no load current in the shared part. A drop in the VRAIL trace then moves only
   the supply and common mode, which the DC rejection above suppresses, and never the sensed
   voltage.

ADC load
   VOUT is driven through R2 (twenty units of about 5 kOhm, about 100 kOhm), and the bandwidth
   and phase margin above hold for the 2 pF ADC input. R2 and 2 pF alone put a pole near
   800 kHz, so a larger load lowers the bandwidth roughly in proportion. The ADC's sampling
   capacitor must settle through the same resistance.

Converter ripple
   Ripple on the rail reaches VOUT mostly as the current that charges the capacitance at SUM,
   which the loop does not see, so the rejection falls with frequency. A buck converter's 30 mVpp
   triangle at 400 kHz leaves 3.8 to 4.0 mV peak to peak on VOUT from 10 to 90 mV and 1.8 mV at
   1 mV (model records, tt, within 0.21 dB of the transistors). An ADC that averages over whole
   ripple periods removes it.

Layout
------

.. image:: ks_core_layout.png
   :alt: ks_core layout

ks_core is 167.97 um by 240.64 um (40,420 um^2). It is drawn by layout/ks_core.py from the
kit's PCells, with the input pair ABBA over BAAB with dummies, the mirror and gain stage
interleaved unit by unit, and the resistor row D R2x10 B D B B A D D B B R2x10 D, where A is
R1A and B the five units of R1B. The range switches, the loop device and the wake-up switches
sit in a band under the row, and the two Miller sections beside it. The offset trim's unit
array, its logic and its reference sit above the mirror, and the diodes of HOLD and REL in a
row between them. The kit's KLayout DRC decks report no violation and LVS matches.
ks_bias, ks_lshift and ks_vgood are not drawn yet and are simulated from their schematics.
