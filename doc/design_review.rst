Design review
=============

The plan of Zebias was reviewed twice by hand calculation before any circuit
was built, and a third set of cases came from a later reading of the plan
and the specification. This table keeps each finding with its failing case,
its severity, what was done about it and the test or run that now covers it.
"signoff run" means ``make signoff`` (``signoff run signoff/zebias.toml``) on
the schematic, and the row names are those of the sign-off configuration.
Tests are in ``tests/test_measure.py``.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - tt, -40 C to 85 C: the plain Nagata gate on alike sinks drifts by
       about +0.3 %/K, several times the temperature limit.
     - Blocks the temperature row.
     - Geometry first (M1 W 4 um L 1.5 um against sinks W 22 um L 6 um),
       then the threshold diode MD and a string tap, f = 1/29, tuned on the
       three corners together. The plain form was not kept, because the
       characterisation showed that it misses the row.
     - ``make char`` and ``make tune`` (recorded in the characterisation
       guide), the temperature row at every corner in signoff run (1.68 %
       worst, at ss_cold).
   * - 2
     - ss_cold, 1 us ramp: 90 % of the current needs 4.2 to 4.6 time
       constants, and the first budget counted 2.3.
     - Blocks startup_time.
     - RF 0.65 Mohm (two res_high_po segments) and CF about 1.5 pF, a
       time constant of about 2.4 us with the sinks' gates.
     - startup_time and startup_final at every corner and both ramps in
       signoff run (10.5 us worst, at ss_cold with the 1 us ramp).
   * - 3
     - 1 ms ramp: the loop runs before the supply reaches 1.62 V, so t90
       is negative; at ss_cold the pin never reaches exactly 1.62 V.
     - Blocks sign-off.
     - t0 from the source's own parameters in ``benches/startup.sp``, t90
       as the last time after t0 below 90 % of the final value (0 if
       never), and a failure line with the final current when it is under
       5 uA.
     - test_settled_before_t0, test_late_dip, test_stuck_at_zero,
       test_exponential_settling and test_t0_outside_run.
   * - 4
     - ss_cold: a pfet_01v8 diode load holds the output at 0.27 V to
       0.52 V, below the 0.9 V of the output-voltage row.
     - Start-up and output rows measured at the wrong point.
     - The start-up bench ends each output at 1.2 V through 10 kohm and
       1 pF, the dc bench holds each output at 1.2 V through a 0 V
       ammeter, and the vout bench forces each output.
     - ``benches/startup.sp``, ``benches/dc.sp`` and ``benches/vout.sp``
       in signoff run.
   * - 5
     - ss_cold: MP0 needs about 1.19 V, which leaves 10 mV to 50 mV for
       MC2 and M2.
     - Eats headroom, risks the supply and start-up rows.
     - Mirror W 75 um L 1.5 um (W/L 50), MC2 narrow (W 1 um), so that M2
       and MC2 keep 123 mV and 135 mV at ss_cold. MC2 stays, since its
       stack keeps more than 50 mV.
     - The dc bench's stack margins at every corner in signoff run, the
       supply row at -40 C and 85 C at every corner, including the
       ss_reslow_cold crossing (1.11 %), and ``make crossings``.
   * - 6
     - ss_cold: ncas from a copy of Iin squeezes VDS(MS) to 0.14 V to
       0.17 V against a Vdsat of 0.12 V to 0.13 V.
     - Eats temperature margin, near triode at ss_cold.
     - ncas from its own diode MB (W 0.5 um, L 3 um) fed by MP4.
     - The project's sink_margin row at every corner over -40 C to 85 C in
       signoff run (170 mV worst, at ss_cold).
   * - 7
     - The temperature budget added up to exactly 3.0 %, with the resistor
       part near 2.4 %.
     - No margin on the temperature row.
     - None on paper, so the corner runs decide. The
       resistor corners set the worst case (1.68 % at ss_cold, 1.60 % at
       ff_hot, 1.98 % at the ss_reslow_cold crossing).
     - The temperature row in signoff run, at the locked corners and at
       ss_reslow_cold, and ``make crossings``.
   * - 8
     - ss_cold: the operating point sits past the peak, so a signed loop
       gain is negative and a lone maximum of 0.8 fails on its sign.
     - Blocks the project's stability row.
     - The dc bench prints the magnitude of the loop gain, taken from a dc
       step about the settled point.
     - The project's loop_gain row at every corner in signoff run (0.033
       worst, at ff_hot).
   * - 9
     - tt, 30 seeds: 20 um\ :sup:`2` per sink gives 3.3 % at 3 sigma.
     - Stretch row.
     - Sinks of 132 um\ :sup:`2` (W 22 um, L 6 um).
     - mismatch_stretch in signoff run (1.86 % at 3 sigma).
   * - 10
     - A sweep in 5 C steps never passes 27 C.
     - Eats 0.1 % of margin and hides a missing reference.
     - The temp bench steps by 1 C with 27 C included, and the measurement
       fails when the 27 C point is missing.
     - test_table_without_27c and test_missing_reference.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - ff_hot at -40 C with resistors 14.8 % low: the effective mobility
       exponents are -1.50 to -1.90, so lever 1 is weaker and the
       threshold term moves with the resistor corners.
     - Eats temperature margin at ss_cold and ff_hot.
     - M1 widened to 4 um to shrink the resistor-dependent part of V(nb),
       and f tuned on tt, ss_cold and ff_hot together.
     - The temperature row at ss_cold and ff_hot in signoff run, and the
       tuning table of ``make tune``.
   * - 12
     - Every corner: M2 of four units with M1 carrying Iin + I(MP3) settles
       the loop 67 % past the peak.
     - Blocks loop_gain, loses the peak's supply rejection.
     - M2 is two units of M1, K2/K1 = 4/(1 + m) with m = 1.
     - The loop_gain row (0.033 worst) and the supply row (0.52 % worst) in
       signoff run.
   * - 13
     - 85 C: a cascode tap on the string leaves MS in triode.
     - Adds 1.3 % to 3.8 % at the hot end.
     - ncas from MB fed by MP4, as for finding 6.
     - The sink_margin row, which takes the smallest margin over the whole
       temperature sweep at every corner.
   * - 14
     - ss_cold, 1 us ramp: the filter's charging current starves M1 and
       the loop runs down.
     - Risks startup_time at ss_cold.
     - RF of 0.65 Mohm rather than 1.3 Mohm, because the sinks' gates add
       about 2 pF to CF, which keeps the time constant near 2.4 us. The
       start-up runs show no stall at any corner or crossing.
     - startup_time at ss_cold with the 1 us ramp (10.5 us) and the noise
       row (11.4 pA/rtHz worst) in signoff run.

Third reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - ss_cold at 1.98 V with the 1 us ramp: a start-up sense on nb reads
       low again past the peak, so the kick can hold the loop at excess
       current. A run of a copy with the sense moved to nb showed it: the
       kick stayed on, V(nb) rested at 0.25 V and the outputs at 36 pA, at
       1.62 V as well as at 1.98 V.
     - Blocks startup_final.
     - The start-up circuit senses nin, whose voltage rises with the loop
       current.
     - The project's startup_cold_high_supply_time and
       startup_cold_high_supply_final rows (10.5 us, 9.29 uA), and the
       planted fault ``tests/faults/startup_senses_nb.patch``, which the
       signoff run's fault check catches on the second of those rows.
