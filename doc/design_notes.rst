Design notes
============

Kokum-Shunt is a first cut in sg13_hv transistors, sized from the gm/ID tables that
``make gmid`` builds. Every figure below comes from the schematic with estimated wire loads.
Nothing is drawn yet.

Operating point
---------------

``make op CORNER=tt`` prints VDS - VDSsat of the gain devices, in thermal voltages, and the
amplifier's A0 at three shunt voltages. The margin uses the PSP model's own VDSsat. A0 is the
output at AMP over the amplifier's input difference (RSN against SUM) at 10 Hz with the loop
closed. The runs were made with ``make op`` at tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C) and
ff_hot (3.6 V, 125 C), schematic.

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
     - 8.7
     - 8.7
     - 23.9
     - 19.7
     - 9.1
     - 71
     - 114.1 dB
   * - tt
     - 10 mV
     - 9.0
     - 9.0
     - 23.9
     - 27.3
     - 9.1
     - 64
     - 115.0 dB
   * - tt
     - 100 mV
     - 11.9
     - 11.9
     - 23.9
     - 50.7
     - 9.0
     - 40
     - 116.0 dB
   * - ss_cold
     - 1 mV
     - 9.0
     - 9.0
     - 37.2
     - 33.2
     - 9.6
     - 78
     - 113.7 dB
   * - ff_hot
     - 1 mV
     - 7.6
     - 7.6
     - 13.0
     - 8.2
     - 9.4
     - 59
     - 111.1 dB
   * - ff_hot
     - 100 mV
     - 10.0
     - 10.0
     - 13.0
     - 35.9
     - 9.4
     - 31
     - 117.4 dB

Every gain device keeps 6 UT or more, which the review asks for at 125 C. The crossings
(fs, ff and ss at 3.0 V) are not run yet and are on the pending list.

The same run prints the junction areas that the kit's MOS subcircuit computes when AS and AD
are left at 0. They are nonzero for every device printed (M1 has AS and AD of 8.8 pm^2,
M4 has AS 26.7 pm^2, MP_L has AS and AD of 1.02 pm^2).

Resistor matching
-----------------

Gain is one R1 unit against twenty R2 units, so its spread is about 1.02 times the sigma of one
unit. The kit's rppd mismatch model gives 1.5 % on the sheet resistance for a unit area, so a
2.4 um by 46 um unit (110 um^2) has a sigma of about 0.14 %. The 30 mismatch samples of the
offset bench at tt (``signoff sim signoff/kokum_shunt.toml offset --corner tt``, schematic)
give a gain sigma of 0.029 V/V, which is 0.146 % and agrees with the estimate. Mean and 3 sigma
span 19.92 to 20.09 V/V against the 19.8 to 20.2 V/V of the project row ``gain_mismatch``.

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
   The beta multiplier has a stable state with no current, and a DC operating point can land in
   it. Every DC and AC deck sets ``.nodeset`` on VBN (0.92 V) and VBC (1.57 V), the live
   values at tt. Transient decks start from power-down and rely on the start-up circuit, which
   is what the startup row judges.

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
   the bias branches, where the row is defined on the tail current. The bench now saves the
   device current of one tail unit (the four are in parallel) and times that. The first try read
   a flat trace and gave 0 us, because ngspice's ``reset`` clears the save list and a device
   current that is not saved is read as its last value. The save now follows each ``reset``.
   With the tail current, start-up at ss_cold falls from 1.00 us to 0.58 us (``signoff sim`` of
   the startup bench, schematic), since the rail current had waited for the gain stage.

Main job status behind a pipe
   ``make`` piped each bench's output through ``grep``, so the target took grep's status and
   a bench that stopped would not have stopped the job. Each bench's output now goes to a file
   under build/ first, and the job ends on the first bench that fails.

Start-up overshoot
   On an EN edge the inject device pulls vbp low before VBN rises, and the bias bench at tt
   (``make bias``) shows the unit current overshooting to about 3.7 times its final value. The
   inject device is a weak 0.3 um by 6 um NMOS to limit this. The wakeup row still settles in
   1.6 us at tt (wakeup bench, schematic). The overshoot is not judged by any row and is left as it is for now.

Parallel runs of one bench
   Two ``make op`` runs at different corners shared the default run folder, and the second
   stopped. Each corner now has its own folder (``build/signoff/op_CORNER``).

Continuous integration
----------------------

The CI time is measured on a clean clone by ``.ci/run``, which runs the project's tests and
``signoff run`` on the channel configuration at tt, ss_cold and ff_hot.

The run of commit dc81ae6, in a clone outside the project's tree, printed a CI time of 29 s
for ``make test`` (the gm/ID tables, 132 tests and ``signoff run``), and 32 s in all with the
package installs. Its ``signoff run`` ended in SIGNOFF OPEN with every row met except the
model's, which is not measured yet. With no locked limits beside that clone it compared no
lock, and ``signoff lock`` in the project's own tree gives LOCK PASS.
