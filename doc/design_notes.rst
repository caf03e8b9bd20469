Design notes
============

Kokum-Shunt is built in sg13_hv transistors, sized from the gm/ID tables that ``make gmid``
builds. ks_core (the error amplifier, the resistor row and the loop device) is drawn by
layout/ks_core.py and simulated from its Magic extraction in the channel's configuration.
ks_bias, ks_lshift and ks_vgood have no layout yet and are simulated from their schematics. Each figure below names the run
that made it and says whether ks_core was extracted or a schematic.

Operating point
---------------

``make op CORNER=...`` prints VDS - VDSsat of the gain devices, in thermal voltages, and the
amplifier's A0 at three shunt voltages. The margin uses the PSP model's own VDSsat. A0 is the
output at AMP over the amplifier's input difference (RSN against SUM) at 10 Hz with the loop
closed. The print probes devices inside ks_core, so it runs in signoff/kokum_shunt_margin.toml,
where ks_core is a schematic. The table comes from ``make op`` at the four corners of the
channel (tt 3.3 V 27 C, ss_cold 3.0 V -40 C, ff_hot 3.6 V 125 C, fs_hot 3.0 V 125 C).

.. list-table:: VDS - VDSsat in UT and A0, schematic
   :header-rows: 1

   * - Corner
     - Vsense
     - M1
     - M2
     - M5
     - M6
     - M7
     - M7C
     - A0
   * - tt
     - 1 mV
     - 12.2
     - 12.2
     - 19.7
     - 21.0
     - 9.1
     - 71
     - 112.7 dB
   * - tt
     - 100 mV
     - 15.4
     - 15.4
     - 19.7
     - 52.0
     - 9.0
     - 40
     - 116.3 dB
   * - ss_cold
     - 1 mV
     - 12.5
     - 12.5
     - 32.8
     - 34.5
     - 9.6
     - 78
     - 114.1 dB
   * - ss_cold
     - 100 mV
     - 16.6
     - 16.6
     - 32.8
     - 69.7
     - 9.5
     - 42
     - 116.1 dB
   * - ff_hot
     - 1 mV
     - 11.3
     - 11.3
     - 8.7
     - 9.5
     - 9.4
     - 59
     - 108.1 dB
   * - ff_hot
     - 100 mV
     - 13.7
     - 13.7
     - 8.7
     - 37.3
     - 9.4
     - 32
     - 114.6 dB
   * - fs_hot
     - 1 mV
     - 7.3
     - 7.3
     - 10.8
     - 11.8
     - 9.3
     - 40
     - 109.7 dB
   * - fs_hot
     - 100 mV
     - 9.7
     - 9.7
     - 10.8
     - 40.6
     - 9.2
     - 11
     - 116.0 dB

Every gain device keeps 6 UT or more at every corner. The margin of M1 and M2 is a project row
(``pair_margin_m1`` and ``pair_margin_m2``) of the margin configuration. The crossings are in
the section below.

The same run prints the junction areas that the kit's MOS subcircuit computes when AS and AD
are left at 0. They are nonzero for every device printed (M1 has AS of 25.8 pm^2 and AD of
22.8 pm^2, M4 has AS 79 pm^2, MP_L has AS and AD of 1.02 pm^2).

Resistor matching
-----------------

Gain is one R1 unit against twenty R2 units, so its spread is about 1.02 times the sigma of one
unit. The kit's rppd mismatch model gives 1.5 % on the sheet resistance for a unit area, so a
2.4 um by 46 um unit (110 um^2) has a sigma of about 0.14 %. The 30 mismatch samples of the
offset bench at tt (``signoff sim signoff/kokum_shunt.toml offset --corner tt``, schematic)
give a gain sigma of 0.029 V/V, which is 0.146 % and agrees with the estimate. Mean and 3 sigma
span 19.92 to 20.09 V/V against the 19.8 to 20.2 V/V of the project row ``gain_mismatch``.

Crossings
---------

``make crossings`` runs every row bench at the eight crossings of the specification's ranges
(signoff/crossings/kokum_shunt_crossings.toml), with ks_core extracted and ks_bias from its
schematic, and the op print on the schematic. signoff's table marks these runs "on the
schematic", because ks_bias has no layout. The table gives the worst figure of each row at each
crossing, from build/signoff/crossings of that target.

The table below was recorded on the first circuit (commit 79417e1), before the second range.
``make crossings`` now also runs the range 1 benches, and the crossing sf_cold of that record
is named sf_3v0_cold, since sf_cold (3.6 V) became a corner of the channel's configuration. The
crossings have not been run again on the circuit with the range switches, the split
compensation and the wake-up hold.

.. list-table:: Rows at the crossings, ks_core extracted, ks_bias schematic
   :header-rows: 1

   * - Row
     - fs 3.0 V -40 C
     - fs 3.0 V 125 C
     - ff 3.0 V 125 C
     - ss 3.0 V 125 C
     - ss 3.0 V -40 C res bcs
     - ff 3.6 V 125 C res wcs
     - sf 3.0 V -40 C
     - sf 3.0 V 125 C
   * - function (%FS)
     - 0.0014
     - 0.0025
     - 0.0025
     - 0.0024
     - 0.0015
     - 0.0120
     - 0.0014
     - 0.0025
   * - gain (V/V)
     - 19.996
     - 19.997
     - 19.997
     - 19.997
     - 19.997
     - 19.996
     - 19.996
     - 19.997
   * - linearity (%FS)
     - 0.0005
     - 0.0007
     - 0.0007
     - 0.0007
     - 0.0005
     - 0.0052
     - 0.0005
     - 0.0007
   * - rejection_dc (dB)
     - 128
     - 137
     - 136
     - 137
     - 131
     - 133
     - 128
     - 137
   * - bandwidth (kHz)
     - 569
     - 677
     - 683
     - 677
     - 744
     - 514
     - 574
     - 683
   * - wakeup (us)
     - 1.63
     - 1.28
     - 1.27
     - 1.29
     - 0.988
     - 1.65
     - 1.53
     - 1.27
   * - rail current at 100 mV (uA)
     - 46
     - 77.7
     - 77
     - 80.3
     - 61.5
     - 58.6
     - 46.8
     - 79.6
   * - powered down (nA)
     - 3.25e-05
     - 0.491
     - 1.22
     - 0.251
     - 0.000115
     - 1.43
     - 4.08
     - 0.599
   * - stability (deg)
     - 90.9
     - 88.1
     - 87.6
     - 88.8
     - 88.5
     - 90.3
     - 91
     - 88.4
   * - startup (us)
     - 0.815
     - 0.935
     - 0.912
     - 0.963
     - 0.859
     - 0.811
     - 0.823
     - 0.941
   * - noise (uVrms)
     - 6.17
     - 7.54
     - 7.5
     - 7.61
     - 5.62
     - 8.31
     - 6.18
     - 7.57
   * - ripple (dB)
     - 51.1
     - 52.4
     - 52.4
     - 52.4
     - 52.8
     - 51.1
     - 51.1
     - 52.4
   * - startup_dc_rail (V)
     - 1.42
     - 1.76
     - 1.65
     - 1.83
     - 1.56
     - 1.51
     - 1.37
     - 1.72
   * - startup_dc_current (uA)
     - 1.83
     - 3.74
     - 3.69
     - 3.91
     - 2.62
     - 2.68
     - 1.89
     - 3.86
   * - step_overshoot (%)
     - 9e-08
     - 3e-08
     - 5e-08
     - 8e-08
     - 2e-08
     - 6e-08
     - 4e-08
     - 3e-08

Every row of the specification holds at every crossing, with one figure beyond its limit. The
rail current at 100 mV reaches 80.3 uA at ss, 3.0 V, 125 C and 77.7 uA at fs, 3.0 V, 125 C. The
specification sets that limit (80 uA) at the typical corner alone, where the channel draws
57.9 uA. The rise comes from the beta multiplier, whose current grows by about half from 27 C to
125 C, and from the 20 uA sink of the gain stage.

The op print of the same target keeps M1 and M2 at 7.3 UT or more at every crossing (worst at
fs, 3.0 V, 125 C at 1 mV), M5 and M6 at 8.1 UT or more (ff, 3.6 V, 125 C with res wcs) and M7C at
8.0 UT or more (ss, 3.0 V, 125 C at 100 mV). A0 stays between 107.5 and 118.2 dB.

Offset over 300 samples
-----------------------

``make offset-300`` runs the offset bench with 300 mismatch samples at tt, ks_core extracted.
The mean and 3 sigma of the offset span -1.04 to 1.05 mV (sigma 0.349 mV) against the
specification's 2 mV, and the gain spans 19.905 to 20.095 V/V (sigma 0.032 V/V). The 30-sample
row of CI gave -0.75 to 0.77 mV.

Wake-up against the shunt voltage
---------------------------------

``make wakeup-sweep`` times wake-up from EN at 50 % to the last sample outside 0.5 % of the final
value, from 102 us records, ks_core extracted, with the wake-up hold of ks_bias's RUN.

.. list-table:: Wake-up in us, range 0
   :header-rows: 1

   * - Corner
     - 1 mV
     - 10 mV
     - 50 mV
     - 100 mV
   * - tt
     - 15.0
     - 3.54
     - 2.35
     - 2.24
   * - ss_cold
     - 19.9
     - 4.35
     - 2.84
     - 2.74

At 1 mV the loop device carries a 0.2 uA signal current. After RUN rises, AMP must fall from
the rail by about 0.65 V through Cc, driven by the pair's small-signal current gm1 Vsense, so
wake-up grows as Vsense falls. Before the hold, the sink pulled AMP down at once and the
records read 8.65 and 8.05 us at 1 mV, 2.41 and 2.46 us at 10 mV and 1.45 and 1.48 us at 50 mV,
but VOUT then overshot to 1.01 V at 1 mV, 1.04 V at 10 mV and 1.21 V at 50 mV (tt) 0.23 to
0.28 us after EN. The records with the hold show no overshoot (see Wake-up hold), and the
datasheet asks the ADC to wait out the wake-up time of the lowest expected Vsense.

EN thresholds
-------------

``make en-sweep`` sweeps EN up and down at 3.0 and 3.6 V on the skewed corners (schematic).

.. list-table:: EN thresholds, VT+ / VT- in V
   :header-rows: 1

   * - Corner
     - 3.0 V rail
     - 3.6 V rail
   * - sf, -40 C
     - 1.42 / 1.13
     - 1.62 / 1.29
   * - sf, 125 C
     - 1.40 / 1.10
     - 1.63 / 1.28
   * - fs, -40 C
     - 1.35 / 1.07
     - 1.54 / 1.23
   * - fs, 125 C
     - 1.33 / 1.04
     - 1.54 / 1.21

The worst margins are 0.37 V below VIH (2.0 V) and 0.24 V above VIL (0.8 V).

Model
-----

model/kokum_model.py is the channel's behavioural model. The loop holds the shunt voltage less
the amplifier's input error across R1, and the loop device passes that current into R2:

* I = (Vsense - Vos - e) / R1, and VOUT = R2(VOUT) I, on R2's own V-I curve.
* Vos is the input error at 100 mV. The loop-gain term follows from de/dVsense = 1/T, with
  T = A0 B and B = gm_L R1 / (1 + gm_L R1), so e(Vsense) is the integral of -1/T from Vsense
  to 100 mV. gm_L comes from the slope of the loop device's VSG against current.
* The rail adds the block's DC output shift from the corner's own rail.
* Small-signal, VOUT/Vsense is G T / (1 + T) over the output pole of R2 and the VOUT load, with
  the amplifier as A0 / ((1 + s/p1)(1 + s/p2)).
* Rail ripple reaches VOUT through the block's rail-to-VOUT transfer, a table against frequency
  at 1, 10, 50 and 100 mV.
* The input noise is the block's .noise density integrated from 10 Hz to 100 kHz.
* In time, the amplifier is one pole p1 under A0 and drives the gate against the rail. The loop
  device's VSG(I) then sets the current, so a large step turns the device off as fast as its
  curve allows, and the ripple adds through the rail transfer at the present shunt voltage. The
  gate's slewing (about 4 V/us from the tail current into Cc) is not modelled. The load steps of
  the profile ask for less than 1 V/us.

The model bench (``signoff sim signoff/kokum_shunt.toml model``) runs four block decks on
ks_core and ks_bias at the corner that signoff sets, with ks_core extracted. Nothing is taken
from the channel's own output.

.. list-table:: Block decks and the parameters they give
   :header-rows: 1

   * - Deck
     - Analysis
     - Parameters
   * - bench/model/core_dc.sp
     - loop closed, DC sweeps of Vsense from 100 mV down to 0.1 mV and of the rail from 2.95
       to 3.65 V at 50 mV
     - R1, R2's V-I curve, VSG_L and gm_L against current, Vos at 100 mV, the rail shift
   * - bench/model/core_loop.sp
     - AC with a voltage injection from AMP to GATE at 1, 10, 50 and 100 mV
     - A0, p1 and p2 of the amplifier (RSN against SUM to AMP), the VOUT load from
       Im(1/Z) at 10 kHz to 1 MHz
   * - bench/model/core_rail.sp
     - AC on the rail with RSP and RSN riding on it, at 1, 10, 50 and 100 mV
     - rail-to-VOUT transfer from 10 mHz to 100 MHz
   * - bench/model/core_noise.sp
     - .noise at 50 mV
     - input noise density

The same command runs the channel on transistors with its board: bench/model/channel_dc.sp at
1 and 50 mV and at both rail ends, and the row benches bandwidth, ripple and noise. Each term
of the model is held to its transistor figure by a project row. The tolerances are set so that
every term left out or wrong by a factor of 2 fails at every corner, which
tests/test_kokum_model.py shows on the parameter files of the four corners. The closest case
is R2 taken as a straight line at ss_cold, which puts the 1 mV figure 0.028 % of reading off
against a tolerance of 0.02 %.

.. list-table:: Model against transistors, ``make model-runs`` (ks_core extracted)
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - Limit
   * - model_agreement (%FS)
     - 2.3e-5
     - 2.2e-5
     - 3.2e-5
     - 4.9e-5
     - 0.2
   * - 1 mV, model / transistors (% of reading)
     - 0.112 / 0.109
     - 0.029 / 0.026
     - 0.357 / 0.353
     - 0.035 / 0.028
     - 0.02 apart
   * - rail shift 3.0 to 3.6 V, model / transistors (uV)
     - 2.24 / 2.23
     - 3.71 / 3.72
     - 0.71 / 0.70
     - 0.78 / 0.77
     - 3 dB apart
   * - rejection at 100 kHz, model / transistors (dB)
     - 51.93 / 51.93
     - 51.10 / 51.09
     - 52.74 / 52.74
     - 52.39 / 52.39
     - 1 dB apart
   * - bandwidth, model / transistors (kHz)
     - 643 / 623
     - 599 / 569
     - 696 / 687
     - 686 / 677
     - 10 % apart, model 300 min
   * - noise, model / transistors (uVrms)
     - 6.81 / 6.81
     - 6.22 / 6.22
     - 7.43 / 7.43
     - 7.54 / 7.54
     - 20 % apart

The model's bandwidth runs 1.3 to 5.4 % above the transistors'. Above 1 MHz the amplifier has
more than two poles (at 50 mV and tt its phase turns from -86 deg at 1 MHz to -136 deg at
10 MHz), which the two-pole fit leaves out, and B itself lags by 1.6 deg at 1 MHz.

The channel's 50 mV error is about 0.01 %FS, so the agreement row alone would pass an ideal
gain of 20. It is the 1 mV row that holds the loop-gain term (0.08 to 0.21 % of reading), Vos
(1.2 uV at tt, 0.12 %) and R2's curve (0.03 to 0.36 %) together.

Long records on the model
-------------------------

``make model-linearity`` sweeps the model from 0 to 100 mV in 0.1 mV at the four corners, and
``make model-ripple`` drives it with a 1.6 ms load profile at tt: a buck converter's 30 mVpp
triangle at 400 kHz on the rail, and load steps of 10, 90, 1, 50 and 10 mV with 1 us edges,
every 160 us. Each is held once against a short transistor window at tt (benches
linearity_window and ripple_window of the crossings configuration, ks_core extracted).

.. list-table:: ``make model-linearity``, model
   :header-rows: 1

   * - Corner
     - Gain (V/V)
     - Nonlinearity (%FS)
     - Largest error (%FS)
   * - tt
     - 19.99905
     - 0.00174
     - 0.00325
   * - ss_cold
     - 19.99960
     - 0.00052
     - 0.00146
   * - ff_hot
     - 19.99730
     - 0.00644
     - 0.01147
   * - fs_hot
     - 19.99944
     - 0.00269
     - 0.00259

The fit runs over 0 to 100 mV, where the linearity row's bench runs from 1 mV, so the model's
nonlinearity at ff_hot is 0.0064 %FS against the row's 0.0050 %FS. At 0 mV the loop device
carries no current and VOUT sits at 0 V rather than on the line. Against the transistors from 0
to 10 mV in 0.1 mV at tt the model is within 0.00043 %FS, for a stated tolerance of 0.01 %FS,
a tenth of the linearity limit.

The ripple record gives 3.75 mV peak to peak at VOUT at 10 mV, 3.96 mV at 90 and 50 mV and
1.81 mV at 1 mV. Against the transistors over the first 100 us it is within 0.06 to 0.21 dB in
ripple (tolerance 2 dB) and within 0.378 %FS at every instant after the first 5 us (tolerance
0.5 %FS). The largest difference falls on the 1 us edge of the 10 to 90 mV step, where VOUT
moves at 1.6 V/us and the model runs about 5 ns ahead. In the flat parts the two agree to
0.01 %FS. With a time step of 0.5 ns in place of 1 ns the difference is 0.361 %FS.

Second range
------------

Range 1 (RANGE high) reads 0 to 20 mV at a gain of 100 into the same 0 to 2 V. The loop holds
the shunt voltage across R1B, five R1 units in parallel (1 kOhm), instead of R1A, so the signal
current stays 0 to 20 uA and R2, MP_L and the amplifier's operating point are those of range 0.

* **Resistor row.** The row is D R2x10 B D B B A D D B B R2x10 D, with A (R1A) at the centre and
  B (R1B) at -4, -2, -1, +3 and +4 units from it, so R1A, R1B and R2 share one centroid. 26
  units cannot all share the centroid of a single centre unit, so three dummies fill the centre
  group.
* **Kelvin switches (ks_rsel).** A force switch (4 um by 0.5 um, hv PMOS) between SA or SB and
  SUM carries the current inside the loop, so its resistance adds no gain error. A sense switch
  of the same size takes SENSE, the amplifier's inverting input, from the resistor's own
  contact and carries only gate current. Each switch gate is a NOR of the range signal and the
  other gate, so the switch that turns on closes before the other opens and the loop never
  opens during a change.
* **Split compensation.** Cc was two 1.2 pF sections. In range 1 a PMOS switch takes section B
  off CZ and a second PMOS holds its free plate, then at VRAIL. The sections are now 0.75 and
  1.05 pF with the plate held at HOLD (see Range changes).
* **Range shifter.** ks_lshift takes RANGE from VDDL to the rail, and ks_vgood resets it while
  VDDL is below about 0.6 V and in power-down, so a lost logic supply leaves the channel in
  range 0.
* **Wiring.** The RSP bus lands on all six input units' top contacts with cut arrays on Metal1
  doubled by Metal2, and the sense taps sit at the units' bottom contacts. tools/wiring.py
  solves the drawn metal and cuts as a resistive network with the kit's largest sheet and cut
  resistances (SG13G2 Process Specification, sections 2.13 and 2.14). The rppd head and its
  contacts belong to the kit's rppd model (its end resistance), so the wiring starts at the
  Metal1 over the head's cuts. It gives 0.33 Ohm for R1A and 0.41 Ohm for R1B against 5 and
  1 Ohm. The current leaves the network at the sense tap rather than at the force exit, so the
  figure includes the short stretch of bus between the two.

The range 1 figures below come from ``signoff run signoff/kokum_shunt.toml`` in the CI run of
commit 9bb974d, ks_core extracted and ks_bias, ks_lshift and ks_vgood as schematics, at the five
corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - gain_range1
     - 99 to 101 V/V
     - 99.977
     - fs_hot, 3.6 V
   * - gain_mismatch_range1 (30 samples, mean and 3 sigma)
     - 99 to 101 V/V
     - 99.758 to 100.27
     - tt
   * - linearity_range1
     - 0.1 %FS
     - 0.0053
     - ff_hot
   * - bandwidth_range1 at 10 mV
     - 300 kHz
     - 452
     - ss_cold
   * - stability_range1
     - 45 deg
     - 77.9
     - ff_hot
   * - wakeup_range1 at 10 mV
     - 10 us
     - 3.72
     - ss_cold
   * - range_settle
     - 20 us
     - 23.4 (missed)
     - fs_hot, 0.2 mV, range 1 to range 0
   * - lshift_reset
     - 10 us
     - 2.35
     - ss_cold
   * - supply_active_range1 at 20 mV
     - 80 uA
     - 58.0
     - tt
   * - supply_off_range1
     - 200 nA
     - 3.49
     - ff_hot
   * - wiring_r1a, wiring_r1b
     - 5 and 1 Ohm
     - 0.33 and 0.41
     - drawn core

Range shifter and VDDL detector
-------------------------------

ks_lshift inverts RANGE on VDDL (1 um and 0.5 um at minimum length) and drives a pull-down pair
against cross-coupled 0.3 um by 2 um PMOS. The binding case is a slow NMOS at VDDL 1.08 V
against a fast PMOS at 3.6 V and -40 C (sf_cold). There the 4 um pull-down, in series with an
equal device gated by the inverted RST, sinks 5.0 times the PMOS current at full gate drive, and
over the corners the latch flips from an input of 0.53 V (fs_hot) to 0.69 V (ss_cold). RST pulls
the clear side through a 1 um NMOS while the series device opens the set side, and a minimum
PMOS lifts the node between the two to the rail, so no node floats between two off devices.
Every state draws leakage only, at most 1.48 nA at ff_hot, picoamperes below 27 C, and 0.12 nA or
less from VDDL with the rail absent (lshift bench, schematic, at the five corners and the seven
crossings).

ks_vgood compares an NMOS of W/L 1 on VDDL with two 0.3 um by 10 um PMOS, gates on VDDL, below a
diode-connected unit. While VDDL is good the load sees VRAIL - VDDL less one VSG and draws 2.6
to 68 nA (20 nA at tt). As VDDL falls the load strengthens, and RST rises at 0.42 to 0.66 V
(0.57 V at tt). Once RST is high, a 10 um hold device shorts the diode, so the sense node reaches
the rail and RST falls again only at 0.53 to 0.75 V. In power-down PDB opens the NMOS path and
two PMOS lift the sense node and the node under the sense device, so the cell draws leakage
only. After a 1 us fall of VDDL in range 1 at 10 mV, VOUT is within 0.5 % of its range 0 value
2.0 to 2.4 us after VDDL crosses half its level (``lshift_reset`` in the CI run).

Range changes
-------------

``range_settle`` toggles RANGE through the shifter at 0.2, 2 and 15 mV, in each direction in a
run of its own, and times VOUT to 0.5 % of its new final value. ``range_kick`` takes VOUT beyond
the span of its values before and after the edge from the same runs.

Two things happened on a change from range 1 to range 0 in the first second range. Section B's
free plate was held at VRAIL in range 1, 0.62 V above CZ, so closing its switch shared charge
into CZ and kicked VOUT up, by 76 to 214 mV at 2 mV. And from light load the loop settles in
about five time constants Cc0/((gm/ID)_L gm1 Vsense), because the loop's rate follows MP_L's
current, 4.4 us at tt with range 0's 2.4 pF, whatever the kick did. Both are repaired:

- In range 1 section B's plate is held at HOLD, a PMOS diode at the mirror's current density
  (one tail unit in 200 um against the mirror's 5 uA in 400 um), which sits within a few mV of
  X's operating point, so closing the switch moves no charge. It is not held at E, because a
  capacitor from AMP to the diode node closes a positive loop through the mirror.
- Range 0 has 1.8 pF (0.75 and 1.05 pF sections) and range 1 section A alone, 0.75 pF. The time
  constant at 0.2 mV in range 0 falls by a quarter, and range 1's falls as well, which the
  light-load wake-up needs.

On the schematic at the five corners (``signoff sim`` of the stability, stability_range1 and
bandwidth benches on the working copy of 9f919e3 with the release clamp, before XMRL and the
later RUN) range 0 keeps 78.2 to 86.5 degrees of phase margin and 610 to 738 kHz, and
range 1 has 71.7 to 74.3 degrees and 550 to 619 kHz at 10 mV. The change from range 1 to range
0 at 0.2 mV settles in 16.1 us at tt and 14.1 to 17.8 us over the other corners, and the
kick is at most 0.03 %FS (``signoff sim`` of the rangestep bench on the same copy, schematic). In the CI run of
a2e681e, ks_core extracted, the change from range 1 to range 0 at 0.2 mV settles in 13.6 to
17.0 us and from range 0 to range 1 in 9.4 to 11.7 us, every change at 2 and 15 mV within 2.9 us,
and VOUT moves at most 0.33 %FS beyond its span (range 1 to 0 at 2 mV, sf_cold). Range 0's
phase margin is 76.4 to 84.9 degrees and range 1's 67.3 to 70.3 degrees, with 615 to 748 kHz
and 585 to 680 kHz of bandwidth.

Four attempts are recorded, each a ``signoff sim`` of the rangestep bench:

1. Section B left floating in range 1, held near CZ by the off switch's own leakage. Every
   range 1 DC deck lost its operating point to ngspice's transient fallback, and at 0.2 mV the
   channel started with a dead loop, so no figure was made.
2. The switch on section B's AMP side, its free plate held at VRAIL in range 1. Closing it
   pushed the current far below its final value, and VOUT recovered in weak inversion:
   37.9 us at tt from range 1 to range 0 at 0.2 mV (schematic).
3. The switch on section B's CZ side, its free plate held at VRAIL in range 1: 22.4 us at tt
   and 19.9 to 24.4 us over the five corners on the schematic, 19.1 to 23.4 us on the
   extracted core (CI run of 9bb974d).
4. The plate held at HOLD and range 0 at 1.8 pF, range 1 at 0.75 pF (the circuit as built):
   14.1 to 17.8 us over the five corners on the schematic (working copy of 9f919e3), and 13.6 to
   17.0 us on the extracted core in the CI run of a2e681e.

Range records
-------------

``make range-records`` toggles RANGE at five shunt voltages in both directions and wakes the
channel at five shares of range 1's full scale and three of range 0's, at tt and ss_cold, ks_core
extracted (run of commit ca9b733). It ended without an error: every range change meets
range_settle, and the wake-up sweep bench has no row, so the wake-up at 0.2 mV in range 1 is not
judged there although it misses 10 us.

.. list-table:: Settling after a RANGE edge, in us, up (range 0 to 1) and down (1 to 0)
   :header-rows: 1

   * - Corner
     - 0.2 mV
     - 1 mV
     - 2 mV
     - 5 mV
     - 15 mV
   * - tt
     - 10.5 and 15.3
     - 3.36 and 4.29
     - 2.25 and 2.77
     - 1.51 and 1.82
     - 1.23 and 1.51
   * - ss_cold
     - 9.80 and 14.1
     - 3.30 and 4.18
     - 2.27 and 2.79
     - 1.59 and 1.94
     - 1.33 and 1.65

VOUT moves at most 0.29 %FS beyond the span of its values before and after an edge (range 1 to 0
at 5 mV, tt), and at 0.2 mV at most 0.10 %FS.

.. list-table:: Wake-up from EN to 0.5 % of final, in us
   :header-rows: 1

   * - Corner
     - Range 1, 0.2 mV
     - 1 mV
     - 2 mV
     - 10 mV
     - 20 mV
     - Range 0, 1 mV
     - 10 mV
     - 50 mV
   * - tt
     - 10.4
     - 4.83
     - 3.76
     - 2.69
     - 2.55
     - 4.40
     - 2.80
     - 2.47
   * - ss_cold
     - 11.6
     - 5.28
     - 4.38
     - 3.16
     - 3.02
     - 5.35
     - 3.27
     - 2.94

At 1 % of full scale VOUT first rises 2.7 to 3.4 %FS above its final value while the gain stage is
held, because MP_L is released above its final current. The register block's READY count has to
cover the range change at 0.2 mV (16.8 us at fs_hot, ``signoff sim`` of the rangestep bench at
commit 08f0774) and the wake-up at the lowest expected shunt voltage.

Wake-up hold
------------

In the first core the 20 uA sink pulled AMP from the rail within 0.1 us after EN, while X, with
M6's 3200 um^2 of gate, took about 0.5 us to leave the rail, so MP_L ran fully on first and VOUT
peaked at 1.21 V at 50 mV and 1.01 V at 1 mV (tt). ks_bias now makes RUN: a 1.25 uA copy of the
bias charges a MIM capacitor (0.86 pF at first, 1.35 pF now) to an inverter's threshold, about
1 us after the bias has started. Until RUN rises, AMP is held (at VRAIL in that core, at REL now)
and X is tied to the diode node E, its own operating point.
When the loop is released the gain stage is linear, and AMP slews at the pair's current into
Cc. In the CI run of 9bb974d (ks_core extracted) ``wakeup_overshoot`` reads at most 0.0019 %FS
over 1, 10 and 50 mV in range 0 and 0.2 and 2 mV in range 1 at the five corners, and ``wakeup``
at 50 mV is 1.84 to 2.92 us. The CI run of 79417e1 gave 1.25 to 1.48 us, so that is the price
of the hold.

Light-load wake-up
~~~~~~~~~~~~~~~~~~

Released from the rail, the loop had to pull AMP down by MP_L's VSG with the pair's gm1 times
the shunt voltage, so a wake-up at 1 mV in range 0 took 15.0 to 19.9 us and at 0.2 mV in range 1
40.5 to 52.1 us (tt, ss_cold, wake-up sweep and range records of the second range as first
built, ks_core extracted). AMP is now held at REL until RUN rises: a diode of MP_L's length at
20 uA in 150 um, which starts MP_L at two to four times its current at 1 % of full scale, and a
sink of eight tail units that keeps the diode on, so the node sources and sinks. RUN also comes
later (1.35 pF in ks_bias instead of 0.86 pF). ``wakeup_light`` takes the wake-up at 1 mV in
range 0 and 0.2 mV in range 1, and ``wakeup_overshoot`` the peak above the final value at 1,
10 and 50 % of full scale in both ranges, from the same runs of the wakeup bench.

Range 0 at 1 mV now wakes in 4.0 to 5.5 us over the five corners on the schematic and 4.3 to
5.5 us in the CI run of a2e681e (ks_core extracted). Range 1 at 0.2 mV misses the 10 us of
``wakeup_light``: 10.4 us at tt, 11.6 at ss_cold, 8.1 at ff_hot, 9.8 at fs_hot and 11.3 us at
sf_cold in that run, so the row stays on the pending list. ``wakeup_overshoot`` reads at most
3.4 %FS there, at 1 % of full scale. Four attempts are recorded, each a ``signoff sim`` of the
wakeup bench or its deck run by hand with the device changed, on the schematic (working copies
of 9f919e3, before XMRL):

1. REL from 36 um at one tail unit, a 1 um switch, and the sink stopped by RUN: 10.6 us at tt.
   The sink M7 starts with the bias, some 0.5 us before the mirror lets M6 source, pulled REL
   down by 0.4 V, and VOUT peaked at 0.53 V during the hold.
2. REL from 300 um at 20 uA through a 10 um switch: 11.4 us at tt. The sink stopped with RUN,
   REL rose while the switch was still on, AMP followed it, and VOUT fell to 0.55 times its
   final value before it recovered from below.
3. REL from 150 um at 20 uA, the sink stopped by RUNB after the switch has opened: 7.98 us at
   tt and 11.0 to 12.2 us over the other corners. At fs_hot RUN came 0.6 us after EN, before
   the slow PMOS mirror had settled, and VOUT rose 7.7 %FS above its final value, which breaks
   ``wakeup_overshoot``.
4. As 3 with RUN later (the circuit as built): 10.24 us at tt, 12.04 at ss_cold, 9.79 at
   ff_hot, 10.22 at fs_hot and 11.70 us at sf_cold, with the overshoot at most 3.84 %FS.

The time left after RUN is the loop's own settling at 0.2 mV, whose tail decays with about 3 us.
Cc/(gm1 gm_L R1B) predicts 1.4 us with 0.75 pF, and the loop gain of the stability_range1 bench
crosses unity at 81 kHz at 0.2 mV (1.96 us, tt, schematic, same copy). Two side runs of attempt 4 (tt,
deck by hand) found its parts. A 0.6 pF section gave 9.70, 11.06 and 10.76 us at tt, ss_cold and
sf_cold, still above 10 us at ss_cold and sf_cold, and its phase margin was not simulated. The trim's start device XMST, which
shorts the trim reference's resistor until RUN, holds E and X 15 mV below their operating point
during the hold, so both step up when RUN rises. Shorting half of the resistor instead removes
the step, but the trim reference then settles later, and the wake-up took 10.8 us at tt. A hold
that ends only once the trim reference and the mirror have both settled is the remaining lever.

Offset trim
-----------

ks_trim sits inside ks_erramp and moves the input offset in steps of about 31 uV. Seven
binary-weighted groups of NMOS unit currents are each steered into the diode node E or the
mirror output X. A unit moved from X to E changes the pair's current difference by twice the
unit, so the step referred to the input is 2 Iu/gm1, and the unit current is 2.3 nA at tt
(gm1 about 150 uS). TRIM is a two's complement code. Bits 0 to 5 steer to E when set, bit 6
steers to X when set, and one fixed unit always goes to X, so E and X each carry 64 units at
code 0 and no unit is left unbalanced (design review M3). Seven more ks_lshift cells take
TRIM0 to TRIM6 from VDDL, and ks_vgood resets them with RANGE, so a lost VDDL or power-down
returns the trim to code 0.

* **Units.** Every unit, and the 128-finger diode that sets their current, is a 1 um by 4 um
  hv NMOS finger in weak inversion, so the ratios hold at 2.3 nA. The steering switch that is
  on runs as a cascode over its units, which keeps E and X at high resistance.
* **Array.** The 256 fingers are drawn in eight rows of sixteen two-finger slots with dummy
  fingers at the row ends. Each row mirrors the row opposite it about the array's centre, so
  bits 2 to 6 and the diode share one centroid, and bits 6 and 5 are interleaved with the
  diode in every row. The array sits above the mirror block and made ks_core 166.97 by
  228.14 um (it was 160.2 by 155.0 um).
* **Power-down.** PD pulls the units' gate node to VSS and PDB turns the reference's follower
  off, so no trim current flows while the channel is off, whatever the code.

Step over temperature
~~~~~~~~~~~~~~~~~~~~~

The trim is set once at 27 C, so the step must hold its value at -40 and 125 C, where the
untrimmed offset, mostly threshold mismatch, barely moves. We measured the step at both ends
before sizing the reference. In a scratch deck of the channel on the schematic core, with code
-64 and 63 at each temperature, the pair's gm1 came out 9 % higher at -40 C and 3 % lower at
125 C than at 27 C (tt), so the unit current has to be nearly flat.

1. **A copy-like reference.** The first reference put two PMOS diodes of 2 um by 2 um on a
   0.6 uA copy of the bias and held a 2 um by 2 um follower's source across 1.77 MOhm of rhigh.
   The stack's overdrive rose with the bias current, so the 0.88 V across R fell by only
   0.45 mV/K, and rhigh's -2300 ppm/K made the current rise about as fast as the bias. The step
   was 50.4 uV at tt, 17 % low at -40 C and 22 % high at 125 C, and 44.0 to 60.6 uV over the
   five corners at 27 C.
2. **VSG/R, as built.** The stack is 10 um by 2 um, in weak inversion, where its VSG falls
   steeply with temperature, and the follower is 1 um by 4 um, in strong inversion. The 0.55 V
   across R now falls by 1.2 mV/K, and with rhigh's own coefficient the unit current is
   within 3 % over temperature (2.33 nA at 27 C, ``ngspice`` operating points of ks_bias and
   ks_trim, tt). The step is 27.9 to 36.9 uV over the five corners at 27 C, 6.8 to 9.4 %
   lower at -40 C and -1.6 to +2.2 % off at 125 C.

A current copied from the tail would have kept the step's spread over process smaller, but it
would have carried the step's full proportionality to absolute temperature. rhigh's sheet
spreads by about 25 % between its corners, and the reference's VSG partly follows it, so the
step still lands inside 24 to 40 uV at every corner.

Results
~~~~~~~

CI takes the trim's rows in the margin configuration, on the schematic core. Each code is a
fresh operating point with gmin stepping, about 1.5 s on the schematic and 7 s on the extracted
core, whose array is 274 separate fingers. ``make trim-extracted`` takes the same rows on the
extracted core outside CI, from the crossings configuration, which holds a copy of them: the 128
codes at the five corners (about 25 minutes with five jobs) and the search over 30 samples at
tt (about 12 minutes with five jobs). The figures below are from its run on commit 66623e4, with
XMK and XMST drawn, and every row was met:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_cold
   * - Step at 27 C (uV)
     - 31.5
     - 31.2
     - 33.0
     - 36.9
     - 27.9
   * - Worst DNL (steps)
     - -0.076
     - -0.069
     - -0.094
     - -0.072
     - -0.087
   * - Reach up and down (mV)
     - 1.98, 2.01
     - 1.96, 1.99
     - 2.08, 2.11
     - 2.33, 2.36
     - 1.76, 1.78
   * - Step at -40 C against 27 C (%)
     - -8.3
     - -9.4
     - -6.8
     - -7.7
     - -8.6
   * - Step at 125 C against 27 C (%)
     - +0.5
     - +2.2
     - -1.5
     - +0.2
     - +0.4
   * - Offset at code 0 (uV)
     - -2.3
     - -2.7
     - -1.3
     - -2.4
     - -1.5

The schematic core gives the same steps to 0.1 uV and a DNL within 0.02 steps at every corner
(``signoff sim`` of the margin configuration before XMK). Before XMK the offset at code 0 was
-5.2 to -9.4 uV, about a quarter of a step, because the common current of the 64 units a side
held E 1 mV under X (see Model's 1 mV term on the extracted core). With XMK it is -1.3 to -2.7
uV on the extracted core, and -0.5 uV at tt on the schematic core (trimstep bench of the main
job of 51272ed).

The trim bench searches the code at 27 C in range 1 for each of 30 mismatch samples at tt
(bisection, then the nearer of the two codes that bracket zero) and reads the residual at 27,
-40 and 125 C in both ranges, with the untrimmed offset beside it.

On the extracted core the untrimmed offset in range 1 at 27 C has a sigma of 372 uV over the 30
samples, and it moves little with temperature (373 uV at -40 C and 370 uV at 125 C). The
searched codes run from -30 to 18. The rows take, at each temperature, the range further from
zero:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit (uV)
     - Mean (uV)
     - Sigma (uV)
     - Mean - 3 sigma to mean + 3 sigma (uV)
   * - trimmed_offset, 27 C
     - 100
     - 0.8
     - 11.4
     - -33.5 to 35.0
   * - trimmed_offset_cold, -40 C
     - 250
     - 14.5
     - 37.1
     - -96.7 to 125.8
   * - trimmed_offset_hot, 125 C
     - 250
     - -3.1
     - 16.1
     - -51.4 to 45.1

The extracted core splits the array into single fingers, so its mismatch draws differ from the
schematic's and the two runs are different samples (sigma 349 uV untrimmed on the schematic
core). At 27 C the residual is the quantisation of a 31 uV step, so its sigma is close to a
uniform spread of one step. The cold residual is larger than the hot one because the step is
8 % smaller at -40 C, so the trim corrects about 8 % less of each sample's offset there.

The planted fault trim_weights_swapped, bits 4 and 5 swapped in the schematic and the layout,
is caught by trim_dnl at -32.0 steps at every corner in the margin configuration.

Wake-up with the trim
~~~~~~~~~~~~~~~~~~~~~

The trim's unit gate node charges from the reference's 0.3 uA alone, and on the drawn core it
took about 3 us after the bias started to reach its final 0.47 V, so it was still rising when
RUN released the loop. Each bit's drain node then falls from the rail's side to its switch's
threshold at a rate set by its own wiring, so the E and X sides start their share a few hundred
nanoseconds apart. At 50 mV on the extracted core at tt VOUT had settled by 5 us after EN and
then rose 8 mV above its final value at 6 us, back within 0.5 % by 7 us (``ngspice`` run of the
wakeup bench's deck from the CI run of the main job, with the trim's nodes saved). The wakeup row
at tt went from 2.35 to 4.67 us and wakeup_overshoot from 5e-7 to 0.42 %FS (``signoff sim`` of
every row bench at tt, ks_core extracted). XMK, which hangs on the same node, made it worse: the
main job of 51272ed read 5.76 us for wakeup and 0.85 %FS for wakeup_overshoot at tt, and the
wakeup deck by hand on that extraction read 7.85 us at ss_cold, 8.67 us in range 1 at ss_cold
and 8.04 us at sf_cold against the 10 us limit.

XMST now shorts R until RUN rises, so the follower runs at about 1 uA while AMP and X are held
and the node settles before the release. RUN is low in power-down too, but PDB then holds the
follower off, so the trim still draws nothing. With XMST in the extracted netlist the wakeup
deck read 2.35 us at tt, 2.84 us at ss_cold, 3.74 us in range 1 at ss_cold and 2.92 us at
sf_cold, and the overshoot deck 0 in range 0 at tt (decks by hand on the extraction with XMST).

Design failures
---------------

The figures of each failure come from the schematic, from ``make op`` and ``signoff sim`` runs
of the bench named, before and after the fix.

Pair short of headroom at ff_hot
   The first mirror (W/L of 5, gm/ID 6.8 and VSG 0.92 V at 27 C) left M1 and M2 at 3.5 UT at tt and 2.0 UT at
   ff_hot with 1 mV across the shunt (``make op``). A0 was still 94.5 dB, so no row failed, but the margin
   was a third of what the review asks for. The mirror's VSG is what sets VDS of the pair, so
   we widened M4, M5 and M6 to 128 um at 6 um (gm/ID 12 at 27 C). The margin rose to 8.6 UT at
   ff_hot, and phase margin at tt went from 64.5 to 61.8 degrees (stability bench).

Mirror wider than the pair
   With the pair at 24 um by 10 um a unit (W/L 9.6 a side, gm/ID 14) the widened mirror had
   the larger W/L (21), against the specification's technique of a mirror at larger overdrive
   and smaller W/L than the pair, and gm4/gm1 was 0.86. The pair units are now 40 um by 6 um
   (W/L 27 a side, gm/ID 19 at 27 C) at the same 960 um^2, so gm4/gm1 is 0.62 and the mirror's
   share of the offset falls from 0.20 to 0.14 mV. The pair's VGS fell by 60 mV, so M1 and M2
   keep 7.6 UT at ff_hot (``make op``). The larger gm1 raised the loop's unity-gain frequency and phase
   margin at ff_hot fell to 53 degrees, so Cc went from 1.9 pF to 2.4 pF, which gives 59.5
   degrees at ff_hot and 694 kHz of bandwidth at tt (``signoff sim`` of the stability and
   bandwidth benches, schematic).

Mirror fingers beyond the model's range
   At 128 um with 8 fingers each finger was 16 um wide, beyond the 10 um a finger for which the
   sg13_hv models are valid. The mirror now has 16 fingers of 8 um.

Measures of a deck that runs twice
   A deck with netlist ``.meas`` lines and a ``.control`` block that calls ``run`` ran its
   analysis twice, and the ``.meas param`` lines then failed. Decks whose figures are measures have no ``.control`` block, and decks that loop
   compute their figures with ``let``.

Measure of an expression
   ``.meas ... find`` with an expression in place of a node voltage stopped ngspice 45. The
   decks measure node voltages and combine them with ``.meas param``.

File names in a loop
   In ``wrdata stability_v_$point.txt`` the loop variable was not expanded. A variable inside
   a word must be written ``{$point}``.

Zero-current state of the bias
   The beta multiplier has a stable state with no current. The first start-up was a capacitive
   kick from PDB, which works only on a fast edge. With EN tied high and the rail swept slowly
   from 0 V, the bias stayed dead until the rail reached 2.71 V at ff_hot (``railstart`` bench
   on the first start-up, schematic), and every DC deck needed nodesets on VBN and VBC. The
   start-up now works at DC. XMSP, a 0.3 um by 10 um PMOS gated by VBC, holds the start node high
   while the bias is dead, and the inject device pulls vbp down. Once the bias runs, VBC throttles
   XMSP to 0.12 to 0.56 uA and XMSD holds the start node below 10 mV. In power-down XMSE and
   XMSD are off, so the start-up draws no current. The ``railstart`` bench sweeps the rail from
   0 V in 1 mV steps with EN tied to it and no nodeset. The bias reaches 90 % of its current at
   1.46 to 1.76 V at the four corners and 1.37 to 1.83 V at the seven crossings, and its current
   at the corner's rail is 1.91 to 3.74 uA (``signoff sim`` of the railstart bench, schematic).

   Note that in a DC sweep the bias also leaves its zero state through leakage at tt, ss_cold and
   fs_hot, even with no start-up at all. The railstart rows catch a missing start-up only at
   ff_hot, so the planted start-up fault is caught by another row (see below).

Start-up as a stack on PD
   The first DC start-up was a stack of six long PMOS devices on PD. It started the bias, but its
   middle nodes float in power-down and cost the DC decks their direct Newton solve. The
   bandwidth deck at tt needed gmin and source stepping, and at ss_cold it fell back to a
   transient operating point with every nodeset in place. A stack of two already failed at tt.
   The single device gated by VBC solves directly.

Planted start-up fault
   The capacitive kick went, so its planted fault (the kick capacitor on PD) went too. The new
   fault gates XMSE with PD in place of PDB. In power-down the start node sits at the rail, so
   XMSE and the inject device then pull current out of vbp, which XMQP holds at the rail, and
   the row ``supply_off`` fails at ff_hot with 15.8 uA (``signoff run --only faults``, schematic ks_core). Two other slips were tried first. XMSD's
   gate on vbp is caught by ``startup_dc_rail`` at ff_hot alone (2.71 V against 2.5 V), and its
   railstart run at ss_cold took over 10 minutes on repeated transient operating points. XMSE on
   PD while enabled also starts the bias through XMSE's leakage at 125 C (1.93 V at ff_hot).

Operating point at ss_cold
   With nodesets on VBN and VBC alone (VBC then at 1.2 V, against 1.50 to 1.81 V live) the
   direct Newton solve failed at ss_cold in the gain, rejection, bandwidth, stability, noise
   and ripple decks. Gmin and source stepping failed too, since they let the bias fall into its
   zero-current state, and ngspice took its transient operating point, which runs for 10 us.
   A nodeset on the loop node as well (0.85 V below the rail) sent the linearity deck into the
   same fallback. At 1 mV the loop had not settled within the 10 us, so the linearity bench at
   ss_cold read 30 uV at its first point and gave an INL of 0.96 %FS. A 200 us transient of the
   same deck in ngspice, from the same state, settles at 20.003 mV. Newton converged for
   scattered loop-node guesses only. With the gain stage's input X also started 0.8 V below the
   rail, and the loop node at the rail less MP_L's VSG at the deck's first point (0.80 + 0.65
   sqrt(Vsense/100 mV) V), every deck solves its operating point directly. This was checked
   with ``signoff sim`` of each bench at ss_cold, and the CI run names no transient operating
   point at any corner. The ss_cold row of the table above was taken again with ``make op``
   after the fix. M6 had read 22.8 UT at 1 mV from an unsettled point and reads 33.2 UT. The
   start values are kept once, in bench/start.spice. The rejection and stability decks set
   their own, for a 3.0 V first point and for their own node names.

Start-up timed on the rail current
   The startup bench first timed the VRAIL pin current, which also holds the gain stage and
   the bias branches, where the row is defined on the bias. The bench then timed one tail unit
   inside ks_core, which stops working once ks_core is extracted, because the extracted netlist
   is flat and its devices are renumbered. It now times the device current of XMN1, the bias
   unit that the tail mirrors, in ks_bias, which stays a schematic. A reset in ngspice clears
   the save list, so the save follows each reset. The floor of the measure is 1.25 uA, half the
   typical unit current, and a dead bias reads 1e-15 to 1e-11 A against it. Start-up is 0.82 to
   0.94 us over the four corners, the worse of an EN edge and a 1 us rail ramp (``startup``
   bench, schematic ks_core).

Main job status behind a pipe
   ``make`` piped each bench's output through ``grep``, so the target took grep's status and
   a bench that stopped would not have stopped the job. Each bench's output now goes to a file
   under build/ first, and the job ends on the first bench that fails.

Start-up overshoot
   On an EN edge the inject device pulls vbp low before VBN rises. With the kick start-up the
   unit current overshot to 3.7 times its final value at tt (``make bias``). With the DC
   start-up it overshoots to 2.06 to 3.30 times over the four corners (bias bench, schematic).
   The inject device stays a weak 0.3 um by 6 um NMOS to limit this. No row judges the
   overshoot, and wake-up still settles in 1.27 to 1.54 us (wakeup bench, schematic).

Parallel runs of one bench
   Two ``make op`` runs at different corners shared the default run folder, and the second
   stopped. Each corner now has its own folder (``build/signoff/op_CORNER``).

Pair headroom at fs, 3.0 V, 125 C
   With the pair at L 6 um (W/L 27 a side) and the mirror at W/L 21, M1 and M2 kept only
   3.4 UT of VDS - VDSsat at 1 mV at fs, 3.0 V, 125 C (``signoff sim`` of the op print,
   schematic), against 6 UT. Fast NMOS and slow PMOS leave the least room between the pair's
   VGS and the mirror's VSG. Widening the mirror alone cannot close the gap while its W/L
   stays below the pair's. We used two facts of the kit instead. The hv NMOS threshold at a
   body bias of 2 V peaks near L of 1 to 2 um (0.949 V at 1 um against 0.932 V at 6 um, fs,
   125 C), and at equal W/L a shorter PMOS sits at a lower VSG. The attempts, each a scratch
   copy of ks_erramp simulated with the op print at fs_hot on the schematic, were:

   .. list-table::
      :header-rows: 1

      * - Pair (a unit, four a side)
        - Mirror and M6
        - M1 margin at 1 mV
        - Kept
      * - 40 um / 6 um
        - 128 um / 6 um
        - 3.4 UT
        - first circuit
      * - 120 um / 2 um
        - 128 um / 6 um
        - 1.5 UT
        - no
      * - 40 um / 6 um
        - 160 um / 6 um
        - 4.1 UT
        - no
      * - 40 um / 6 um
        - 26 um / 1 um
        - 4.7 UT
        - no
      * - 80 um / 3 um
        - 270 um / 3 um
        - 6.2 UT
        - no, thin
      * - 120 um / 2 um
        - 300 um / 2 um
        - 6.7 UT
        - no
      * - 120 um / 2 um
        - 400 um / 2 um
        - 7.3 UT
        - yes

   The kept sizing has the mirror at W/L 200 against the pair's 240 a side, and at the larger
   effective overdrive (2 ID/gm of 93 mV against 67 mV at tt), so gm4/gm1 is 0.72. The pair's
   area stays 960 um^2 a side. Thirty mismatch samples of the offset bench at tt on the same
   scratch copy gave sigma(Vos) of 0.355 mV (schematic), the same as before, and A0 stays
   above 108 dB at the four corners (``make op``, schematic).

Wind-up on a large load step
   A load step from 10 to 90 mV with 100 ns edges drove VOUT to 2.64 V at ss_cold and 2.23 V at
   tt against a final 1.80 V (52.6 % and 26.8 % of the step, ``step`` bench with the new pair,
   schematic). The gain stage's sink carried 5 uA, half the tail current. On a rising step AMP
   must fall, and the pair pushes up to the whole tail current into Cc while the sink can take
   only its own 5 uA out of AMP, so X ran up to the rail and M6 turned off. When SUM caught up,
   X had to travel back from the rail while the sink kept pulling AMP down, and MP_L
   overshot. The sink now carries 20 uA, twice the tail current, and M6 is four units of the
   mirror at four times its current, so X still rests at the diode's voltage. Overshoot is
   below 1e-7 % of the step at the four corners (``step`` bench, schematic), the rail current
   at tt rises from 42.5 uA to 57.9 uA (``supply`` bench, schematic), and phase margin rises to
   86.8 degrees or more (``stability`` bench on a scratch copy with the new gain stage,
   schematic), because gm6 is four times larger. The CI run on the extracted core gives
   87.0 degrees or more.

Settling measure on a creeping record
   ``measure.py settle`` took the mean of the last microsecond as the final value, so a record
   that was still rising by 0.5 % a microsecond gave a settling time. It now compares that
   window with the one before and refuses the record if they differ by more than a quarter of
   the band. The wake-up at 1 mV, which needs tens of microseconds, is recorded from a 102 us
   record by ``make wakeup-sweep``.

Coarse steps in the quasi-static start
   With 5 mV steps the railstart sweep fell back to ngspice's transient operating point at
   points up to 0.62 V of rail at ss_cold (railstart bench, schematic), where each such point is solved afresh and a dead
   state need not persist. With 1 mV steps the fallback stays below 50 mV at every cold corner,
   where no device conducts yet.

Vector lost between two sweeps
   The first EN threshold deck computed the half-rail vector before its rising sweep, and the
   falling sweep could not see it, because each analysis makes a new plot in ngspice. The deck
   now computes it again after the second sweep.

Records stopped by a miss
   ``signoff sim`` exits with an error when a row is missed, so the first ``make crossings``
   stopped at the miss of the rail current at ss, 3.0 V, 125 C and never ran the op print. The
   record targets now run every step, print the rows with their misses, and end with the error
   afterwards.

Nodeset on an inner net of the drawn core
   The start values of bench/start.spice named X as ``xdut.xcore.xamp.x``. In the extracted
   ks_core, which is flat, that net is ``xamp_x``, so ngspice stopped with a nodeset syntax error
   in every deck on the drawn core. With the DC start-up in place, every deck solves its
   operating point without a start value on X, so that nodeset went. VBN, VBC and the loop node
   keep theirs, because without them the AC decks fall back to gmin stepping at ss_cold and
   ff_hot. At fs_hot most decks still use gmin stepping with any start value tried.

Operating point in power-down at ss_cold
   The EN-edge transient of the startup bench starts powered down. At ss_cold its operating
   point converges only through ngspice's transient fallback, because the powered-down nodes
   carry femtoamperes at -40 C, and signoff notes it. The railstart bench does the same over
   its first millivolts at the cold corners, where no device conducts yet. Both settle before
   anything is measured, since EN rises 2 us later and the sweep's 90 % point lies above 1.3 V.

Undrawn cell in the analog configuration
   signoff leaves every row of an analog configuration unmeasured while a listed cell has no
   layout. ks_bias is not drawn, so signoff/ks_core.toml lists only ks_core and takes the bias
   schematic as a plain SPICE include.

Drawing ks_core
   The layout is placed by layout/ks_core.py from the kit's PCells (25,856 um^2, 157.5 um by
   164.2 um, ``signoff run signoff/ks_core.toml``). The pair is drawn ABBA over BAAB with a
   dummy at each row end. The mirror and the four quarters of M6 are 24 units of ten fingers in
   four rows (CACCBC, CBCCAC, CBCCAC, CACCBC, with A for M4, B for M5 and C for M6) in one NWell.
   The tail and sink stacks alternate as STSSTS. The resistor row is D R2x10 R1 R2x10 D. Drawing
   it met these faults:

   * The kit's LU.a check measures every point of the P+ area. The middle of the four mirror
     rows lay about 24 um from the ntap strips above and below, so a third strip runs between
     the rows.
   * The small NWell of MP_L enclosed its ntap by 0.5 um, against NW.e1. It is now 1.0 um.
   * A Metal2 wire stopped 5 nm short of its via landing at MP_L, which LVS showed as an open.
     Wires now run to the via centres.
   * The extraction gave X 650 fF and E 400 fF of wiring, against the old estimates of 10 to
     15 fF. Each row now has its own thin gate bar and the trunks stop at the span they serve,
     which gives 627 fF and 391 fF. Most of X's share is the gate poly of M6, M4 and M5 over the
     well. The total wiring capacitance is 1,838 fF (``ks_core.wiring_fF``).

Model decks at too tight a tolerance
   core_dc at reltol 1e-7 lost its operating point (gmin and source stepping failed and a
   transient one was used), and between 0.4 and 1.6 mV the sweep sat on an input error of
   1.5 uV before jumping to 0.12 uV. At reltol 1e-6 with vntol 1e-10 the point is solved
   directly and the error rises smoothly from -0.42 uV at 10 uV to 1.19 uV at 100 mV (tt).

R2 is not a straight line
   R2's V/I falls by 0.14 % from 0 to 1 V on its own string (99,893 Ohm at 10 uV of shunt
   voltage, 99,754 Ohm from 50 mV up, core_dc at tt), while R1 stays at 4,987.76 Ohm. With a
   constant R2/R1 the model's 1 mV figure was 0.11 % of reading off. The model now reads VOUT
   from R2's own V-I curve.

Ripple bypasses the loop at SUM
   At 100 kHz the input error from rail ripple is only 153 uV/V (76 dB), yet VOUT carries
   51 mV/V (52 dB). The ripple moves SUM with the rail, and SUM's capacitance to VSS draws a
   current that passes the loop device without the loop seeing it. The ripple implies about
   0.8 pF, which fits the input pair's gate-to-bulk capacitance in weak inversion more than
   SUM's 118 fF of wiring. A model of the input error alone would show ripple 24 dB too
   small, so the model takes the block's rail-to-VOUT transfer.

Rail shift from three slopes
   With the DC rail slope taken at 3.0, 3.3 and 3.6 V and joined by straight lines, the model's
   rail shift at tt was 2.81 uV against 2.23 uV on transistors (2.0 dB), because the slope
   rises steeply near 3.6 V. The model now takes the block's DC rail sweep in 50 mV steps
   (2.32 uV, then 2.24 uV at the pins' own rail).

Bandwidth twice too high
   The model's output pole was written without 2 pi and gave 1,344 kHz at 50 mV against
   623 kHz. With it the model gives 643 kHz.

Singular-matrix warnings taken as failures
   The model bench first refused any ngspice log with "singular matrix" in it, and so failed at
   ss_cold, ff_hot and fs_hot. Those warnings come from the first Newton step and gmin
   stepping recovers from them. The bench now fails on ngspice errors, aborted analyses and
   missing outputs.

Triangle made with PULSE
   The transistor window of the ripple record first drove the rail with PULSE and a zero
   pulse width. ngspice takes a zero width as its default, so the rail got a sawtooth with
   harmonics 2 to 5 times a triangle's, and the model's ripple came out 3 to 6 dB below the
   transistors'. The triangle is now a repeated PWL, and the two agree within 0.21 dB.

Load steps at the small-signal pole
   The first time model moved the loop current towards its DC value at the small-signal
   closed-loop pole of the present shunt voltage. On the 90 to 1 mV step it lagged the
   transistors by 8.25 %FS, because the loop device turns off along its exponential VSG far
   faster than its pole at 1 mV (160 kHz) suggests. The amplifier now drives the gate and the
   device's VSG(I) sets the current (0.74 %FS). An explicit Euler step added a step's delay in
   the loop, so each step now relaxes at the loop's own rate (0.524 %FS at 5 ns, 0.378 %FS at
   1 ns).

Model fault that crashed
   Three slips in ks_bias were tried as the model's fault. RC with 20 segments moved the model's
   bandwidth and noise by less than 0.5 % and brought no row near its limit. The cascode replica's source tied to VSS made the model's
   extraction fail at tt (R2's curve no longer rose with current), which is a crash and no
   catch. The RB segments written at the RC segments' size cut the model's bandwidth to 287 kHz
   at tt and 253 kHz at ss_cold with every run complete, and is the planted fault.

Model's DC sweep lost at 40 uV
   With that fault, the first ``signoff run --only faults`` failed to catch it: at tt core_dc,
   then swept up from 10 uV, lost its operating point at the first point, and the sweep came
   back at 40 and 50 uV on a wrong solution (VOUT/I of 163 kOhm), so R2's curve no longer
   rose and the model bench stopped. core_dc now sweeps down from 100 mV, where the loop is
   live, to 0.1 mV in 0.1 mV steps, and below that the model continues the loop device in weak
   inversion. With the fault the model bench completes at all four corners and model_bandwidth
   reads 195 to 287 kHz (``signoff sim`` of the model bench on a patched copy).

Range 1 section left floating
   With section B's plate floating in range 1 (attempt 1 under Range changes), the plate had no
   DC path, and every range 1 DC and AC deck fell back to ngspice's transient operating point.
   linearity_range1 read 0.96 %FS at tt (``signoff sim``, schematic), because the first point
   at 0.2 mV came up with a dead loop,
   and stability_range1 found a negative loop gain at 0.2 mV. A PMOS now holds the plate at
   VRAIL in range 1, and every deck solves its operating point directly.

Model fed from SUM
   The model's block decks took the amplifier's input from SUM. With the force switch between
   SUM and SA, R1 read as R1A plus the switch, and the model gave a gain of 15.3 and
   model_agreement of 11.6 %FS at tt (``signoff sim`` of the model bench, schematic). The decks now read SENSE, so the loop device's curve
   includes its force switch and B comes out as gm R1/(1 + gm (R1 + Ron)).

Model fault lost the loop for one point
   With the fault rb_at_rc_size applied, core_dc's downward sweep in 0.1 mV steps found a dead
   loop at 0.4 mV on fs_hot and a live one below, so the model bench refused the sweep and the
   fault gave no catch. In 0.05 mV steps every point follows from the one before, and the fault
   takes model_bandwidth to 176 to 232 kHz at four corners (``signoff sim`` of the model bench
   on a patched copy, ks_core extracted), and the CI run of 9bb974d caught it.

Nodesets on inner nets of the drawn core
   The start values of the range gates (xcore.xrsel.ga and gb) named nets that the extraction
   renames, and ngspice stopped every deck on the extracted core with a nodeset syntax error.
   Only nets at ks_channel's level and inside the schematic cells get start values now.

A trigger built from parameters
   The range step's trigger was a B source whose expression held parameters in braces, and
   after alterparam it stayed at a constant, so the settling measure found no edge. The trigger
   is now a PWL source that rises with the RANGE edge.

Figures of earlier transients
   Each tran opens a plot of its own, so the worst of the five wake-up cases could not be taken
   from vectors made in earlier plots. The worst case now names each figure by its plot
   (tran1 to tran5).

Detector load and its inner nodes
   The first detector drew 1.0 to 1.6 uA through three load units with their gates at VSS.
   Thirty units with their gates on VDDL cut that to 16 to 71 nA, but their 29 inner nodes cost
   the bandwidth, noise, ripple and stability decks their operating point at ss_cold, and
   gain_range1 at sf_cold at 3.0 V. The diode-topped load of two units replaced them. Hysteresis
   from a feedback device in the middle of the thirty-unit load had stalled the time step at
   -40 C.

Detector's sense node short of the rail
   With the diode-topped load and VDDL lost, the sense node rested 0.3 to 0.6 V below the rail,
   and the first inverter passed 1 to 3 nA. The hold device that shorts the diode once RST is
   high mends it. At 2 um long it stalled the time step on PDB edges, and at 10 um it does not.
   A minimum-length power-down pull-up stalled the time step on PDB edges too, and 2 um fixed
   it. Without that pull-up the sense node took up to 2.3 us to rise when PDB fell with VDDL up.

Powered-down start of the lshift bench
   The powered-down operating point at ss_cold failed or passed with the order of the netlist,
   so the lshift deck starts from zero with a rail ramp (uic). It runs at reltol 1e-4, because
   the default tolerance lost the time step at the range change at the ff_hot_res_wcs crossing.

Sense tap above a via
   The first SA tap label sat on Metal2 above the sense wire's via, so the wiring script drew the
   current through that via and read 20.1 Ohm for R1A (tools/wiring.py on the drawn core). The via carries no current in use. The
   label now sits on Metal1 where the sense wire leaves R1A's contact, and R1A reads 0.33 Ohm.

Trim step proportional to temperature
   The first trim reference (a 2 um by 2 um PMOS stack on a bias copy, a 2 um by 2 um follower
   and 1.77 MOhm of rhigh) gave a step 17 % low at -40 C and 22 % high at 125 C (50.4 uV at tt,
   scratch deck of the channel on the schematic core). The stack's overdrive rose with the bias
   and cancelled most of its VSG's fall. The stack now runs in weak inversion and the follower in
   strong inversion, and the step holds within -9.4 to +2.2 % (section Offset trim).

Code sweep lost the loop
   A DC sweep of the trim code from -64 to 63 aborted with a timestep failure at some codes
   (code 17 on the schematic, -55 on the drawn core), because each code flips latches in the
   TRIM shifters and the solve from the previous code found no Newton path. The trimstep bench
   now solves each code as its own operating point.

Control vectors named like nodes
   The trim search's bisection kept its trial code in a vector named ``code``, which is also a
   node of the deck, so after each sweep the name read the node's two-point vector and the loop
   never ended (stopped after 600 s, ``ngspice`` on the schematic bench). The search's vectors
   now have names that no node uses.

DC solves at -40 and 125 C
   In some mismatch samples the trim bench's solve at -40 or 125 C failed, and in two of them
   ngspice's transient fallback stalled for more than ten minutes, with the rhigh chain's inner
   nodes named in singular-matrix warnings (``signoff sim`` of the trim bench, 30 samples,
   schematic core). Three changes were tried in turn. Moving the temperature in steps of 20 to
   35 K and retrying a failed sweep left three samples failing. Putting the rhigh segments in an
   n-well at VRAIL, so their body terminal is no longer 3 V below them, cleared those three and
   left two others failing, because the mismatch draws moved with the netlist. A 1 pS shunt from every node to ground (``gshunt``) in the two trim
   decks cleared both, and the 30 samples then ran with no failed solve. The shunt adds at most
   3.6 pA at a node, against 2.3 nA in a unit.

A substituted name in a condition
   The search's clamp step tested ``{$end}_known`` in an ``if``, which ngspice does not
   substitute there, so it printed a warning in every sample and signoff voided all 30 runs. The
   two clamp checks are now written out.

Rail shift read from a transient fallback
   With the trim in the core, the model bench's channel deck reached its operating point at the
   low rail only through ngspice's transient fallback, after singular-matrix warnings on the
   rhigh chain's extracted nets. The fallback's solution is microvolts off, so the transistors'
   rail shift read +24.1 uV against the model's -9.3 uV and model_term_rail printed its 99 dB
   sign mismatch (``signoff sim`` of the model bench at tt, ks_core extracted). A 1 pS
   ``gshunt`` in the model's two DC decks removed the fallback, and the two then agree within
   0.005 dB at tt and fs_hot.

Channel's DC points at ss_cold
   The CI run of 5316669 printed model_term_rail at 17.5 dB at ss_cold. The channel deck solved
   each of its four points afresh after a reset, and at ss_cold the point at 50 mV fell through
   gmin and source stepping into ngspice's transient fallback (channel_dc deck run by hand on the
   extracted core). The deck now runs one nested DC sweep, the shunt voltage from 1 to 50 mV in
   1 mV steps inside and the rail from 3.0 to 3.6 V in 0.1 V steps outside, so only its first
   point is solved afresh and every other point starts from its neighbour. At tt it prints the
   same ten figures to the last digit as the separate points did. It stops with an error if the
   corner's rail is not one of its points. In the CI run of 249ae70, with the rail rising from
   3.0 V, the deck read model_term_1mv at 0.224 % and model_term_rail at 11.6 dB at fs_hot. Its
   fresh first point at 50 mV and 3.0 V had landed 2.5 uV (input-referred) off the state that an
   operating point finds there, and the sweep kept that state along the whole 3.0 V segment,
   while the 3.6 V segment agreed with the operating point. The rail now falls from 3.6 V. On
   the netlists of that CI run the deck then gives 0.0033, 0.0030, 0.0002, 0.0163 and 0.0067 %
   of reading and at most 0.075 dB at tt, ss_cold, ff_hot, fs_hot and sf_cold (channel deck by
   hand, with the CI run's model parameters and other channel decks). Why a fresh solve can land
   on either state is not settled, and it is on the pending list with the state at 1 mV below.

Quasi-static start at sf_cold
   In the same CI run the railstart bench at sf_cold was stopped after 30 minutes, in one point
   that had run through every fallback of ngspice, after singular-matrix warnings on the R2
   chain's and the trim chain's extracted nets. A 1 pS ``gshunt`` in the deck lets the whole
   sweep finish in 463 s at sf_cold (deck from that run, by hand, extracted core). The shunt pulls
   a node towards ground by 3.6 pA at most, so it cannot start a dead bias.

Print step taken as the largest step
   ngspice takes the smaller of the print step and a fiftieth of the run as its largest time
   step, so the wake-up, overshoot and range change decks, with a 5 ns print step, ran 12,478
   steps in a 62 us transient whatever the circuit did. On the extracted core with the trim one
   such transient took 234 s at tt, and the CI run of 5316669 stopped the wake-up overshoot bench
   at ss_cold after 30 minutes. A 20 ns print step gives 3,201 steps in 62 s with the same peak
   and final value to 1 uV (wake-up overshoot deck at 1 mV, tt, by hand), and the range change's
   settling times moved by at most 6 ns (16.379 against 16.373 us and 22.167 against 22.169 us,
   rangestep deck at 0.2 mV, tt). The load step deck has 100 ns edges and now runs at 10 ns.

Second DC state at 1 mV at ss_cold
   The CI run of 66623e4 failed linearity (0.958 %FS) and model_term_1mv (99.8 % of reading)
   at ss_cold. Both decks began with a fresh solve at 1 mV, which fell through gmin and source
   stepping into ngspice's transient fallback and landed on a DC state with the loop device off:
   VOUT 2.8 uV, SENSE at the rail, AMP 2.49 V, E and X 0.64 mV apart, with the bias, RUN and the
   trim code as in normal operation. From 2 mV up the same sweep was live again. Before XMST the
   fallback had landed on the live state. The wake-up from EN at 1 mV at ss_cold reaches
   20.0 mV in the same CI run (wakeup_overshoot deck), so the state is not reached from a
   powered-down channel. The linearity deck and the model's channel deck now sweep from full
   scale down, as the model's core deck already did, and at ss_cold they read 0.00056 %FS and
   19.959 mV at 1 mV (decks by hand on the extraction of 66623e4). A rail ramp with EN tied to
   the rail at 1 mV at ss_cold ends live as well, at 20.01 mV after a 1 us and after a 100 us
   ramp (startup deck by hand, same extraction). Which ramps, loads and corners can still end on
   the second state is not settled, so the item stays on the pending list.

Failed first solve in one trim sample
   In the CI run of bcdd345 the margin configuration's trim bench gave no value for sample 7 of
   30 at tt (schematic core with XMK and XMST). Its first solve at 27 C fell through gmin and
   source stepping and the transient fallback, with the trim reference's rhigh node r05 named,
   and the deck's retry then solved it and printed every figure (trimmed offset -4.5 uV in
   range 1). signoff voids a run whose log holds an ngspice error, and the failed solve left two
   (the aborted sweep and the length of the missing VOUT vector), so trimmed_offset,
   trimmed_offset_cold and trimmed_offset_hot failed as errors and the configuration ended in
   SIGNOFF FAIL.

   Cause: in every sample of that run the plain Newton start, which ngspice tries before gmin
   stepping, failed, and in five of them it met a singular matrix. In samples 6, 11, 18 and 19
   that named nodes of R2's chain, and dynamic gmin stepping then solved the point. In sample 7 it
   named an internal node of the rhigh segment XR23, and from the state that start left, gmin
   stepping, source stepping and the transient fallback all failed. The first sweep alone, run
   by hand on that sample's netlist, failed the same way.

   Fix: the trim deck sets ngspice's noopiter, so every operating point starts with gmin stepping
   from the zero state. The first sweep of sample 7 then solved directly. ``signoff sim`` of the
   trim bench at tt on the margin configuration after the change (2 min 23 s, 8 cores) solved
   all 30 samples with no error line (samples 6, 11, 18 and 19 still log one singular-matrix
   warning and solve), and samples 1, 7 and 12 printed the same code and residuals
   as the CI run of bcdd345 (sample 7 as its retry) to within 1e-6 of their values: trimmed
   offset 38.1 uV 3 sigma at 27 C, 107.5 uV at -40 C and -90.1 uV at 125 C, schematic core.

Model's 1 mV term on the extracted core
   With the trim drawn, model_term_1mv read 0.029 % of reading at tt and 0.063 % at fs_hot
   against 0.02 % on the extracted core (``signoff sim`` of the model bench), where it read at
   most 0.0055 % before the trim. In a scratch copy of the extracted netlist with the trim's
   rhigh segments made a thousand times longer, so the trim carries almost no current, the term
   fell to 0.006 % at tt (model_bench.py run by hand on that netlist). Scaling the steering
   switches with their bit's weight moved the offset at code 0 only from -3.8 to -3.0 uV
   (offset bench at tt, schematic), so the units' drain voltages were not the lever.

   The cause is the trim's common current. At every code E and X each carry 64 units (149 nA at
   tt) on top of the pair's current, so M4 and M5 run 3 % above a quarter of M6's sink and E
   sits 1 mV below X. We ran the model's core_dc deck by hand on the schematic core at tt and
   read how far the input error falls from 100 to 1 mV. It falls by 0.96 uV with the trim, on
   the schematic and the extracted core alike, and by 1.19 uV with the trim's rhigh made a
   thousand times longer. Ideal 149.3 nA sinks at E and X in place of the trim gave 0.96 uV,
   while the code 0 imbalance alone (0.19 nA into X) gave 1.18 uV, so the common current and
   not the imbalance moves the error. An ideal 597 nA sink at AMP, four times the 64 units,
   restored 1.19 uV and took E to within 0.3 mV of X. On the extracted core the same ideal sink
   took the term from 0.029 to 0.0056 % at tt (model_bench.py by hand).

   ks_trim now has XMK, an NMOS at the units' gate node that sinks about four times the 64 units
   from AMP, drawn in eight fingers right of the trim reference. The hv threshold peaks near L
   2 um, so a 2 um device carries about 0.76 of the plain W/L ratio to the 4 um units. A first
   size of 168 um, an exact copy at tt, reads 1.00 of four times the trim's E current at tt,
   0.97 at ff_hot, 0.95 at fs_hot and 1.11 at sf_cold (core_dc deck with ammeters, schematic
   core). Drawn and extracted, it met the row at tt (0.0057 %), ss_cold (0.0059 %), ff_hot
   (0.0024 %) and sf_cold (0.0049 %), but gave 0.0200 % at fs_hot, at the limit. There even an
   ideal sink of exactly four times the E current left 0.0183 %, and the term fell as the sink
   grew (0.0187 % at 176 um, 0.0160 % at 184 um), while the schematic core at fs_hot gave
   0.0063 % with the first size and 0.0072 % with no trim current. Junction areas and the kit's
   pre_layout switch, each removed from the extracted netlist in turn, did not change the fs_hot
   figure (0.0204 and 0.0200 %), so the part of the term that the larger sink takes up at fs_hot
   is still not explained. XMK is now 184 um (23 um fingers), 10 % above an exact copy at tt,
   and gives 0.0035 % at tt, 0.0026 % at ss_cold, 0.0004 % at ff_hot, 0.0070 % at sf_cold and
   0.0160 % at fs_hot. All the figures of this paragraph are model_bench.py runs by hand on the
   extracted netlist, the last five with the fingers set to 23 um in it. The offset at 100 mV
   and code 0 fell from 10.0 to 4.0 uV at tt with the first size, and the amplifier's A0 at
   1 mV from 493 to 400 thousand, because XMK loads AMP. This was the first attempt on the row.

Model's fault at ss_cold
   In the CI run of 5316669 the model fault rb_at_rc_size was not caught, because its core_dc
   sweep lost the loop at 0.1 mV at ss_cold and gave no value there, and model_bandwidth held at
   the other corners. With XMK and XMST in the core the same sweep finishes at ss_cold, and the
   model's bandwidth with the fault is 224 kHz against the row's 300 kHz (model_bench.py by hand
   on the extracted core of 66623e4 with the fault's RB segments).

Release sink without current
   With the release clamp's sink stopped after RUN, REL and RELK carried no current, and the
   channel's DC solve at ss_cold and 3.0 V failed gmin stepping, source stepping and ngspice's
   transient fallback (``signoff sim`` of the gain bench on the schematic, before XMRL). XMRL, a 0.3 by 20 um NMOS
   on VBN, now holds 40 nA through them, and the same solve converges with gmin stepping.

Drawn core's operating point at ss_cold
   With the clean-transient devices drawn, the extracted core's operating point at ss_cold fell
   through to ngspice's transient fallback in the gain, linearity, stability, range change, op
   and model decks, with singular-matrix warnings at the joints of the trim reference's rhigh
   chain. In the CI run of fd7f301 the gain deck at ss_cold and 3.0 V took 1,169 s that way in
   the channel's configuration and 1,163 s in ks_core's. The 1 pS shunt of the trim decks is now
   in start.spice and in the model's loop and rail decks, and the gain deck's solve at ss_cold
   then converges with gmin stepping in 33 s (deck by hand on that run's extraction), with the
   gain at 19.9994 against 20.0001 from the fallback. The stability deck at ss_cold still fell
   back with the shunt as well (five transient operating points, ``signoff sim`` at a0bba71). Its
   operating points converge once REL, RELK and HOLD get start values, which the release clamp
   needs because REL and RELK carry only the keeper's 40 nA once RUN has risen. The solve at
   100 mV with them and the trim reference's start values took 15 s, against 63 s through the
   fallback (deck by hand on the extraction of the CI run of a0bba71), and the stability deck at
   ss_cold with REL, RELK and HOLD alone ran without a fallback and read the same 84.908
   degrees (``signoff sim``). The stability decks now carry them. start.spice can't, because signoff
   maps an inner net to the drawn core's label only when the core is the deck's own instance
   (xcore.xamp.rel), not below XDUT (xdut.xcore.xamp.rel), and a name that the extraction lacks
   is a syntax error, so the offset and range change decks keep their rare fallback at ss_cold.

RUN edge in the bias
   When RUN rises, the bias unit's current jumps by 30 % for about 0.3 us (startup bench at tt,
   1 us rail ramp, CI run of fd7f301), so the start-up figure, which waits for the current to
   stay within 10 %, now ends after RUN: 1.71 to 2.72 us over the corners against 0.80 to
   1.05 us in the CI run of 92725db, still within 5 us. The jump comes at the RUN edge. A likely
   path is the release sink's turn-off, with RELK rising under XMRK's gate capacitance to VBN,
   but that was not checked, and the jump is not repaired.

Trim sweep with a failed first point
   The trimstep deck's DC sweep over every code, when its first point failed (a planted stuck
   code in the deck's test toy), left empty vectors behind, its length test errored instead of
   failing, and the deck printed figures from the offsets vector's initial values. The test
   ``test_stuck_code_prints_nothing`` caught it. The number of points is now read into a
   variable set to 0 before the sweep.

Continuous integration
----------------------

``make test`` now runs the three configurations side by side, because the channel's faults and
the smaller configurations each keep only a few cores busy, and prints each one's log once all
have ended. The last run, of e4580a7 on a clean clone with an empty HOME, printed a CI time of
1,521 s with the same channel and ks_core tables as a2e681e and trim figures that moved in the
fifth digit, the trim step's bits now coming from ks_trimcode. The run of a2e681e printed
1,718 s (28 min 38 s), still above the 20 minutes that the clean transients work asks for, so
the CI time stays on the pending list. The tests (439) passed. The channel's rows took 1,353 s
and ended OPEN with only wakeup_light missed, and its three faults, all caught, 317 s. The
margin configuration ended in SIGNOFF PASS, its rows in 722 s and its trim fault in 271 s, and
ks_core's analog configuration in SIGNOFF PASS with its rows in 87 s. Every figure equals that
of the run before, of a0bba71, which printed 1,510 s. The two differ only in the stability decks'
start values, which cut the stability deck's transient operating points at ss_cold from five to
two (536 and 477 s). Both runs had four range change runs at ss_cold through the transient
fallback, and the difference in CI time lies in how the runs shared the cores. The run of fd7f301 printed 1,920 s, because the gain deck's operating
point at ss_cold took the transient fallback for 19 minutes in both the channel's and ks_core's
configuration (see Design failures).

The main job, ``make``, runs the channel's row benches and the margin benches at tt side by
side. On the clean clone of a0bba71 with an empty HOME it took 513 s (8 min 33 s), above
the 3 minutes aimed at, and ended with an error, because wakeup_light is missed at tt.
Its mismatch benches hold most of its time: the trim search, the offset and the range 1 gain run
30 samples each, and the trim search's runs alone summed 3,269 s there.

What was done for the CI time:

- The range change runs one edge a run (30 runs over the five corners instead of 15 of two
  edges), records end 10 us after the settling at 2 and 15 mV, and the step ceiling is 50 ns.
- The wake-up overshoot comes from the wakeup bench's own runs at 1, 10 and 50 % of full scale
  in both ranges, 22 us records at 1 % and 12 us above, instead of five 62 us transients in one
  deck.
- The startup and railstart benches start from zero with uic and end where their figures are
  decided, the channel, step and lshift benches have coarser step ceilings, and the supply
  benches read an operating point.
- The model bench runs its eight decks four at a time.
- The trim step sweeps every code in one DC sweep with the code applied at the core.
- A 1 pS shunt keeps the drawn core's operating points at ss_cold out of ngspice's transient
  fallback in the DC decks.

The stability bench at ss_cold took its operating points through the transient fallback in the
run of a0bba71 (five of its seven solves, 536 s, the channel's longest run), and with the start
values on the release clamp's nodes in two of them in the run of a2e681e (477 s). Single runs of the offset and
range change benches, and the margin configuration's op and trimstep benches at ss_cold or
fs_hot, still do too.

The table gives each bench's runs in the CI run of a2e681e and the sum and the longest of their
wall times. Each run is one single-threaded ngspice (the model bench four), and the three
configurations shared eight cores with up to about 30 runs at once, so a run's wall time is
its CPU time and the time it waited for a core. The run of 92725db ran the configurations one
after another.

.. list-table:: Bench run times, in s, CI runs of a2e681e and 92725db
   :header-rows: 1

   * - Configuration and bench
     - Runs
     - Sum
     - Longest
     - Sum in 92725db
   * - margin, trim
     - 30
     - 3474
     - 170
     - 1100
   * - margin, trimstep
     - 5
     - 1443
     - 326
     - 1102
   * - channel, model
     - 5
     - 1411
     - 432
     - 1483
   * - margin, fault trim_weights_swapped: trimstep
     - 5
     - 1226
     - 267
     - 1566
   * - channel, wakeup
     - 35
     - 1211
     - 59
     - 412
   * - channel, startup
     - 5
     - 1186
     - 275
     - 1588
   * - channel, rangestep
     - 30
     - 1060
     - 166
     - 2008
   * - channel, stability
     - 5
     - 938
     - 477
     - 339
   * - channel, offset
     - 30
     - 909
     - 184
     - 268
   * - channel, fault rb_at_rc_size: model
     - 5
     - 522
     - 206
     - 1473
   * - channel, channel
     - 5
     - 458
     - 140
     - 785
   * - channel, lshift
     - 5
     - 451
     - 96
     - 710
   * - channel, gain_range1
     - 40
     - 388
     - 18
     - 378
   * - margin, op
     - 5
     - 384
     - 170
     - 109
   * - channel, gain
     - 10
     - 381
     - 83
     - 124
   * - channel, step
     - 5
     - 355
     - 116
     - 623
   * - ks_core, gain
     - 8
     - 353
     - 82
     - 149
   * - channel, bandwidth
     - 10
     - 323
     - 66
     - 323
   * - channel, railstart
     - 5
     - 273
     - 58
     - 852
   * - channel, stability_range1
     - 5
     - 243
     - 67
     - 256
   * - channel, noise
     - 5
     - 229
     - 61
     - 170
   * - channel, rejection
     - 5
     - 208
     - 83
     - 84
   * - channel, fault range1_sense_past_force_switch: gain_range1
     - 10
     - 206
     - 88
     - 103
   * - channel, ripple
     - 5
     - 200
     - 55
     - 168
   * - channel, linearity
     - 5
     - 195
     - 57
     - 76
   * - channel, linearity_range1
     - 5
     - 59
     - 16
     - 60
   * - channel, powerdown
     - 1
     - 27
     - 27
     - 12
   * - channel, fault inject_enable_on_pd: powerdown
     - 1
     - 20
     - 20
     - 13
   * - channel, supply
     - 1
     - 19
     - 19
     - 56
   * - channel, powerdown_range1
     - 1
     - 18
     - 18
     - 16
   * - channel, wiring
     - 5
     - 14
     - 3
     - 18
   * - channel, supply_range1
     - 1
     - 9
     - 9
     - 59
   * - channel, wakeup_overshoot (now part of the wakeup bench)
     - 0
     - 0
     - 0
     - 2381
   * - all
     - 298
     - 18193
     -
     - 18864

With the trim in the drawn core the extracted channel runs slower: ks_core's extraction holds
756 devices and about 1,040 capacitors against 441 and 462 before the trim, because every unit
finger of the trim is its own device. The first whole ``.ci/run`` with the trim (commit 5316669)
failed after 4,649 s. Two benches were stopped at signoff's 30 minute limit (railstart at
sf_cold and wakeup_overshoot at ss_cold), model_term_rail read 17.5 dB at ss_cold, model_term_1mv
was missed at four corners, and the model's fault was not caught (see Design failures). The
long transients now run with a 20 ns step ceiling, the quasi-static start with a 1 pS shunt and
the model's channel deck as one sweep.

Two whole runs followed on clean clones with an empty HOME. The run of 66623e4 passed the
tests (416) and took 1,962 s for the channel's rows and 1,033 s for its three faults, all
caught, and then stopped on linearity and model_term_1mv at ss_cold (see Second DC state at
1 mV at ss_cold). The run of 249ae70 took 1,831 s for the channel's rows and failed
model_term_1mv and model_term_rail at fs_hot (see Channel's DC points at ss_cold); it was
stopped in the channel's faults. Neither reached the margin configuration or ks_core. The run
of bcdd345, with the channel deck's rail falling from 3.6 V, passed the tests (416) and took
2,147 s for the channel's rows, which ended OPEN with only range_settle missed, and 1,023 s for
its three faults, all caught. The channel's rows and faults alone thus take about 50 minutes
with eight cores, far from the 20 minutes that the clean transients work asks for, and the CI
time stays on the pending list.

The run of 92725db, with the trim deck's noopiter, passed with an empty HOME and printed a CI
time of 3,347 s. The tests (416) passed. The channel's rows took 1,731 s and ended OPEN with only
range_settle missed (23.4 us at fs_hot, 0.2 mV), and its three faults, all caught, 893 s. The
margin configuration ended in SIGNOFF PASS, its rows in 305 s (every trim row met on the
schematic core, the trimmed offset at 38.1, 107.5 and -90.1 uV 3 sigma at 27, -40 and 125 C)
and its trim fault, caught, in 335 s. ks_core's analog configuration ended in SIGNOFF PASS in
about a minute. signoff noted a transient operating point in the startup and railstart benches
and, at ss_cold, in the range 1 bandwidth deck, whose log of bcdd345 shows the same fallback.

The CI time is measured on a clean clone by ``.ci/run``, which builds the gm/ID tables and the
layout, runs the project's tests and the own rules check, and then ``signoff run`` on the
channel's configuration (five corners, 30 mismatch samples for the offset and for the range 1
gain, the model bench, the wiring command and the three planted circuit faults), the margin
configuration and the analog configuration of ks_core (DRC, LVS, extraction, the gain row and
the planted layout fault).

The run of commit 9bb974d, in a clone outside the project's tree with an empty HOME, printed a
CI time of 1161 s (917 s of it the channel's rows and 196 s its faults). The tests (387)
passed. The channel's configuration ended in SIGNOFF OPEN: 35 of its 36 rows were met, and
range_settle, which is on the pending list, was missed at 23.4 us (fs_hot, 0.2 mV). The three
planted faults were caught: the start-up fault by supply_off, the model's fault by
model_bandwidth and the range switch fault by gain_range1 (39.1 V/V at tt in a ``signoff sim``
run of the patched copy). The margin
configuration and the analog configuration of ks_core ended in SIGNOFF PASS. With no locked
limits beside that clone it compared no lock, and ``signoff lock`` in the project's own tree
gives LOCK PASS. signoff noted a transient operating point in the startup and railstart
benches, as before, and that it takes the model and wiring commands' figures as printed, so
both have their own tests.

The CI time grew from 274 s because of the fifth corner and the range 1 benches. The range
change bench alone runs six 44 us transients a corner, and the wake-up overshoot bench five of
62 us.

The main job, ``make``, now runs every row bench of both ranges at tt in one ``signoff sim``
call with a job for each core, and ends with the table of rows and verdicts. On a clean clone of
commit 9bb974d with 8 cores it took 374 s (6 min 15 s), against 6 min 16 s for the fifteen
benches of range 0 run one after another before. The call now holds 25 benches, the range 1
rows' own settings (three shunt voltages of the range change bench, range 1 at 10 mV for the
bandwidth and wake-up benches), 60 mismatch samples and the model bench, so the parallel run
made room for the second range rather than a shorter wait. It exited with an error, because
range_settle is missed at tt (21.5 us).

