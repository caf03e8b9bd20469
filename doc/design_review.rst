Design review
=============

Before any circuit was drawn, concrete cases were worked through the plan's equations against
the specification and the locked limits. A second reading of the plan added case S1. The table keeps each fault with the fix that went into the plan and the test or run that
covers it now. Where that test belongs to later work (corners and crossings, layout, the model),
the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single mirror-loaded stage gives 54 to 66 dB, and the least-squares residual of VSG_L
       (93 mV at 27 C, 122 mV at 125 C) then costs 0.12 to 0.19 %FS at ff_hot.
     - serious
     - PMOS common-source gain stage after the input stage, Miller-compensated, for
       A0 of 74 dB or more.
     - Row ``linearity`` at every corner, A0 printed by ``make op`` at 1, 10 and 100 mV,
       tests of ``linefit`` on a log-shaped curve in both sweep orders. The ff, 3.0 V, 125 C
       crossing is a run of the next stage of work.
   * - R2
     - M2 at the saturation knee when hot, A0 down to 16 to 186, gain error up to 5 %.
     - serious
     - The gain stage holds X at the mirror's VSG, so M1 and M2 see the same VDS.
     - Row ``gain`` at 3.0 and 3.6 V, ``make op`` prints VDS - VDSsat for M1, M2, M5, M6, M7
       at one corner. The print at every corner and crossing belongs to the next stage.
   * - R3
     - Mirror headroom binds hot and at low rail (VSG4 against the pair's body-raised VTH).
     - serious
     - Headroom rule of 6 UT, met with the pair at gm/ID 19 (W/L 27 a side) and the mirror at
       gm/ID 12 (W/L 21). ``make op`` gives 7.6 UT or more for M1 and M2 at all three corners.
     - ``make op`` (typical result in the design notes), rows ``rejection_dc`` and ``gain``
       at ff_hot. Crossings belong to the next stage.
   * - R4
     - A wide loop device leaves too little VSG at 0.2 uA for the gain stage.
     - serious
     - MP_L at W/L of 3 and L of 1 um.
     - Row ``linearity``, ``make op`` at 1 mV.
   * - R5
     - No gate signal of the right polarity for the AMP pull-up, so MP_L conducts while off.
     - serious
     - ks_bias exports PD and PDB, and the pull-up is a PMOS on PDB.
     - Row ``supply_off`` at ff_hot, and the powerdown bench prints V(VRAIL) - V(AMP) and
       the MP_L current.
   * - R6
     - A 20 us rail ramp gives no positive start-up figure within 5 us.
     - serious
     - The judged ramp is 1 us long, timed from its start, beside an EN edge timed from EN at
       50 %. A 100 us ramp is printed beside them.
     - Row ``startup`` at every corner, timed on the tail current, tests of ``measure.py startup`` (known delay, already
       settled, never settling, dead bias).
   * - R7
     - A 50 mOhm rail source moved the pins with the load.
     - moderate
     - 1 mOhm source with 10 uF of decoupling, and every bench prints the VRAIL pin voltage.
     - Every bench prints ``vrail_pin``, rows ``rejection_dc`` and ``gain`` at ss_cold.
   * - R8
     - A last-crossing measure fails on a wake-up that approaches from below.
     - moderate
     - Final value as the mean of the last 1 us, last sample outside the band.
     - Row ``wakeup``, tests of ``measure.py settle`` (250 ns step gives 1.32 us, underdamped
       exit, truncated waveform fails).
   * - R9
     - The offset margin sat inside the scatter of 30 samples.
     - moderate
     - Pair of 960 um^2 a side in four separate units, mirror of smaller W/L than the pair
       (gm4/gm1 0.62), sigma(Vos) of 0.35 mV by the offset equation.
     - Row ``offset``. The 300-sample run belongs to the next stage.
   * - R10
     - Wake-up grows as 1/Vsense at the low end.
     - minor
     - The datasheet states wake-up against Vsense, and the channel bench dwells 20 us a step.
     - Row ``function``. Wake-up at 1 and 10 mV belongs to the next stage.
   * - R11
     - A symmetric Schmitt puts VT+ too near VIH, and EN at 3.0 V on a 3.6 V rail draws
       crowbar current.
     - minor
     - Ratioed input stage with a long input PMOS and a weak feedback device.
     - The bias block bench (``make bias``), the supply bench's current at ff_hot with EN at
       3.0 V. The recorded threshold sweep on sf and fs belongs to the next stage.
   * - R12
     - The default reltol times 2 V equals the 2 mV linearity limit.
     - minor
     - DC decks set reltol to 1e-6.
     - The linearity, gain, offset and rejection decks.
   * - R13
     - AMP must also follow SUM, so the slope error is about 3/A0.
     - minor
     - Absorbed by the gain stage of R1.
     - Row ``gain``.
   * - S1
     - Gain is a ratio of one R1 unit to twenty R2 units and was never judged over mismatch.
       A unit of 5 um^2 spreads the gain by 1.4 % at 3 sigma.
     - serious
     - The rppd unit is 2.4 um by 46 um (about 110 um^2), sized from the kit's mismatch
       parameters for rppd (1.5 % on the sheet resistance, 0.01 um on W and L) for a unit
       sigma below 0.23 %.
     - Project row ``gain_mismatch``: the offset bench prints the slope of its 30 mismatch
       samples, whose mean and 3 sigma must lie within 19.8 to 20.2 V/V.
