Design review
=============

The plan of Zebias was reviewed twice by hand calculation before any circuit
was built. The first circuit was then run at corner crossings outside its
sign-off corners, the revised plan was read a third time, and the model was
reviewed once its first cut ran, and the built circuit was reviewed before the
mirror and the sinks were drawn. These tables keep each finding with its
failing case, its severity, what was done about it and the test or run that
now covers it. "signoff run" means ``make signoff``
(``signoff run signoff/zebias.toml``), and the row names are those of the
sign-off configuration. Until the mirror and the sinks were drawn, that run
simulated the extracted core, start-up and filter with the mirror and the
sinks from their schematics; the last table's runs have all five cells
extracted.
The first two tables were written for the first circuit, and their figures
come from signoff runs of that circuit on the schematic. Tests are in
``tests/test_measure.py`` and ``tests/test_fit.py``.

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

Cases run on the first circuit
------------------------------

The first case came from a run of a copy of the first circuit. The others
came from ``signoff sim`` runs of the first circuit at crossings added to a
copy of the configuration, and ``make crossings`` repeats them on all 40
products of process, resistor and capacitor corner, temperature and supply.
The figures of the fixes come from the last ``make crossings`` (schematic)
and the signoff run named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ss_cold at 1.98 V with the 1 us ramp: a start-up sense on nb reads
       low again past the peak, so the kick can hold the loop at excess
       current. A run of a copy with the sense moved to nb showed it: the
       kick stayed on, V(nb) rested at 0.25 V and the outputs at 36 pA, at
       1.62 V as well as at 1.98 V.
     - Blocks startup_final.
     - The start-up circuit senses nin, whose voltage rises with the loop
       current.
     - The project's startup_cold_high_supply_time and
       startup_cold_high_supply_final rows (16.7 us, 9.14 uA in the last
       signoff run), and the planted fault
       ``tests/faults/startup_senses_nb.patch``, which the signoff run's
       fault check catches on the second of those rows.
   * - C2
     - fs, -40 C, 1.62 V, res low: the supply row read 1.63 %, with 49 mV
       on the MP3 stack.
     - Blocks the supply row there.
     - MD is four fingers of W 30 um, L 3 um. At L 3 um its threshold is
       lower than at 1.5 um, and the wider device runs at a lower VGS, so
       V(S) falls. The long mirror (L 3 um) then took the supply figure
       down further.
     - The supply row at every sign-off corner (0.25 % worst) and
       ``make crossings`` (0.32 % at this crossing, 136 mV on MP3).
   * - C3
     - sf, 85 C, 1.62 V, res low: the MC2 stack read -72 mV, and with ss
       at the same point -101 mV. MB (W 0.5 um, L 3 um) ran at about 0.9 V
       of overdrive, so ncas rose by about 1.6 mV/K and pushed nc up.
     - Cascode in triode.
     - MB is W 0.5 um, L 1.5 um and MC2 W 4 um, L 1 um, which places V(nc)
       between the needs of M2 and MC2 at every crossing. MSC is W 40 um,
       L 1 um, so that its VGS sits near threshold and MS keeps its drain
       voltage from the lower ncas (finding 16).
     - The project's stack_margin row at every sign-off corner (107 mV
       worst, at ss_reslow_cold) and ``make crossings`` (88 mV worst, MC2
       at ss, 85 C, 1.62 V, res low, with all five cells extracted). The ``make robust`` headroom and stack
       scans record the sizes that were tried.
   * - C4
     - ss_reslow_cold and ff, 85 C, 1.62 V, res low: the MC2 stack kept
       20 mV and 19 mV.
     - Under the 50 mV of the plan.
     - As for C3.
     - stack_margin at ss_reslow_cold (107 mV) and ``make crossings``
       (186 mV for MC2 at the ff crossing).
   * - C5
     - fs, 85 C, 1.98 V, res high: the temperature row read 2.41 %, and
       1.46 % to 3.22 % over 30 mismatch samples, 2 of them above 3 %.
     - Blocks the temperature row over mismatch.
     - Enlarging one group at a time (the ``make robust`` spread scan)
       found the core's M1 and M2 first and the mirror second, and the
       string and the sinks of little weight. M1 is four units of
       W 4 um, L 3 um (M2 eight), and the mirror W 150 um, L 3 um. Four
       units also lower M1's overdrive, which reduces the tilt of the
       resistor corners, and the tap was retuned to 1/30.
     - temperature_mismatch at every sign-off corner (2.40 % worst, at
       sf_reslow_cold, in the release run with all five cells extracted)
       and the mismatch scan of
       ``make robust`` (1.22 % to 2.22 % over 30 samples at this crossing).
   * - C6
     - sf, 85 C, 1.62 V, res low: the temperature row read 2.05 %, up to
       2.89 % over 30 samples.
     - Little margin on the temperature row over mismatch.
     - As for C5. This crossing now reads 2.11 % nominal, the highest of
       the 40, so the four sf products with res low are sign-off corners.
     - temperature_mismatch at sf_reslow_cold, sf_reslow_cold_high_supply,
       sf_reslow_hot and sf_reslow_hot_high_supply (2.40 % worst).

Third reading
-------------

The revised plan was read again by hand calculation, with an EKV estimate
that reproduces the operating point of the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - tt, sinks at VCP on V(nb) plus a lift proportional to temperature:
       such a lift adds nothing to the 0 K intercept of the gate, so the
       gate is flat near 0.77 V, 60 mV to 80 mV under the sinks' VCP.
     - Defeats the sinks-at-VCP form as first written.
     - The characterisation prints the core's 0 K intercept beside each
       sink candidate's VCP, and the form with the sinks at VCP was built
       with a threshold fraction that raises the intercept. See "The sink
       bias point" below for the choice.
     - ``make vcp`` (``benches/char/vcp_form.py``), recorded in the
       characterisation guide.
   * - 16
     - ss_cold: a higher VDS(MS) taken from ncas takes MC2 out of
       saturation.
     - Blocks stack_margin.
     - VDS(MS) comes from a wide MSC (W 40 um, L 1 um), and ncas is low
       enough for MC2. MC2 stays.
     - stack_margin (107 mV worst) and sink_margin (184 mV worst) at every
       sign-off corner in signoff run.
   * - 17
     - ss_cold: with M1 in weak inversion a small sense MSN on nin cannot
       sink the pull-up, so the kick stays on.
     - Start-up never turns off.
     - The present M1 sits in moderate inversion and MSN turns the kick
       off. The project's startup_off row holds the residual kick.
     - startup_off at every sign-off corner (3.7e-5 % of I(M2) worst) and
       the startup_kick_off row of the drawn start-up cell alone
       (``signoff/zebias_layout.toml``).
   * - 18
     - The corner plan left out the tt products and mismatch at the
       crossings, and took the MS margin at one temperature.
     - temperature_mismatch never judged where it fails.
     - ``make crossings`` runs all 40 products with the dc, temp, supply,
       vout, noise and startup benches. A crossing that fails a row, leaves
       a stack under 50 mV or reads more than 1.8 % on the temperature row
       becomes a sign-off corner. sink_margin takes the smallest MS margin
       over the temperature sweep.
     - ``make crossings`` (recorded in the characterisation guide), the
       sign-off corners in ``signoff/zebias.toml`` and temperature_mismatch
       at each of them.
   * - 19
     - tt, sinks at VCP with the lift: every fractional error of the loop
       current reaches the gate, so 6 um\ :sup:`2` core units fail
       temperature_mismatch.
     - Mismatch and noise of the sinks-at-VCP form.
     - Applies to the sinks-at-VCP form, which was built with larger
       units. In the present form the core units were enlarged to
       12 um\ :sup:`2` each (four M1 units, eight M2 units).
     - temperature_mismatch in signoff run, and ``make vcp``.

The sink bias point
-------------------

The plan allowed two forms: the sinks at their cross-point, with M1 in weak
inversion and a lift proportional to temperature, or the present point made
robust. Both were built and run, each in three recorded attempts, and the
figures of both are in the characterisation guide under "Corner and mismatch
scans" and "Sink bias point".

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Case
     - Sinks at VCP (``make vcp``, attempt 3, schematic)
     - Present point made robust (attempt 3, the present cells)
   * - Flat gate against VCP
     - Within 7 mV of VCP at the process and resistor corners, with a bow of
       about 2.5 mV at 27 C that leaves 1.1 % to 1.3 % at tt.
     - The gate sits about 0.22 V under VCP and falls by 0.55 mV/K.
   * - Temperature over 30 samples
     - 2.25 % at tt, 2.27 % at ss_cold, 2.25 % at ff_hot, 2.88 % at
       ss_reslow_cold, 2.08 % at sf, 85 C, 1.62 V, res low.
     - 0.79 %, 1.26 %, 1.89 %, 1.76 % and 2.40 % at the same conditions
       (the release run, all five cells extracted; 0.78 %, 1.51 %, 1.94 %,
       1.68 % and 2.51 % with only the core, start-up and filter
       extracted).
   * - Other rows
     - All met at nine corners. Supply current about 8 uA at tt.
     - All met at the eight sign-off corners and the 40 crossings. Supply
       current 27.2 uA at tt.
   * - Area
     - Four 192 um\ :sup:`2` M1 units, four 900 um\ :sup:`2` mirror devices,
       twelve resistor segments, none drawn.
     - Core 3596 um\ :sup:`2`, mirror 3038 um\ :sup:`2`, start-up
       236 um\ :sup:`2`, filter 3886 um\ :sup:`2` and sinks
       1626 um\ :sup:`2`, drawn, in a macro of 15841 um\ :sup:`2`.

The form with the sinks at VCP does not beat the present form on
temperature_mismatch at every sign-off corner, so the present form stays.
The departure from the specification's bias point is stated beside the
README's results table, and the 1.5 % stretch row stays missed and pending.

Review of the model
-------------------

The first cut of the model, its fit and its testbench were reviewed against
the specification and the plan apart from their design. The review ran the
model testbench at the eight sign-off corners, and scratch decks of the
transistors and of the compiled model outside them. The first cut had the
temperature, supply and output terms, a noise term of each output and a
shared one, and a fixed turn-off and output knee. Every figure in the Fix
and Covered by columns comes from the signoff run of ``make signoff`` that
wrote the datasheet, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A 1 us supply ramp at tt and ss_cold: the model reaches 90 % as the
       supply passes 1.62 V, the transistors 14 us and 17 us later.
     - Power-up sequencing of the radio would be wrong.
     - None in the model, which has no start-up dynamics. The datasheet
       says so and sends power-up to the transistors.
     - startup_time and startup_cold_high_supply_time on the transistors,
       and the limits of the model in the datasheet.
   * - 21
     - A supply under 1.62 V: a fixed 30 mV turn-off edge left the model
       32 % high at 1.16 V at tt.
     - Brown-out simulations get the wrong current.
     - vdd_half and vdd_edge are fitted to a falling supply sweep, and the
       edge is bounded so that it takes under 1e-5 of the current at
       1.62 V. The logistic term still misses the transistors' long tail
       by 16 % to 31 % of the 1.62 V current.
     - turn_off_error_pct, printed by the model testbench and listed in
       the datasheet, with no row. model_supply holds the bound inside the
       range (0.042 % worst).
   * - 22
     - .ac of the supply: the first model gave a flat 36 nA/V, against 632
       and 8390 nA/V on the transistors at 10 MHz and 100 MHz.
     - Supply ripple and VCO pushing onto the bias understated by up to
       230 times.
     - A share of the supply term passes a fitted pole, a fitted csup
       carries dV(vdd)/dt into each sink, and the cubic supply term is held
       to the transistors' small-signal slope.
     - model_ripple, 1 Hz to 10 MHz (1.85 dB worst, sf_reslow_cold).
       Above 10 MHz the ripple is not compared, which the datasheet says.
   * - 23
     - The correlation of the two outputs' noise was never compared: a
       model with the shared noise reversed on iout2 met every model row.
     - Circuits biased from both outputs get the wrong correlated noise.
     - The testbench compares the noise of the difference of the outputs
       too.
     - model_noise_difference (0.36 % worst).
   * - 24
     - At 0.6 V of supply the model gave 8.3 pA/rtHz of noise on no
       current.
     - Outside the operating range only.
     - The noise terms scale with the turn-off and knee factors.
     - No row. The datasheet states the scaling.
   * - 25
     - The model drew no supply current (27.2 uA at tt on the transistors).
     - The radio's supply budget would be wrong.
     - idd and idd_tc are fitted from the temperature sweep.
     - idd_error_pct, printed (0.60 % worst), with no row.
   * - 26
     - The model had no output capacitance (about 40 fF on the
       transistors).
     - Small against a mirror's input node.
     - cout is fitted from .ac of the output.
     - The fitted cout in the datasheet (36 fF to 43 fF), with no row.
   * - 27
     - Below 0.9 V at the output, the fixed 50 mV knee left the model
       1.3 uA high at 0.05 V at tt.
     - Outside the operating range only.
     - vknee is fitted to a 0 V to 0.9 V sweep.
     - knee_error_pct, printed (1.53 % of the 0.9 V current worst), with
       no row.
   * - 28
     - Transistor tables scaled by 1e-7 (a loop at zero) gave a 1 pA model
       that met every model row.
     - A dead model card would be written.
     - The testbench fails when the fitted current lies outside 5 uA to
       20 uA.
     - ``test_bench_fails_on_a_dead_circuit`` in ``tests/test_fit.py``.
   * - 29
     - At tt the transistors move by only 0.5 % over temperature, so
       model_agreement passes a model with no temperature terms (0.50 %) or
       with tc1 reversed (0.68 %).
     - A wrong temperature term would pass at tt.
     - The project's model_temperature row holds the same figure to 0.3 %,
       a tenth of the temperature row.
     - model_temperature (0.043 % worst).
   * - 30
     - The planted mirror fault (MP4 at W 15 um) meets model_noise at
       ss_cold (9.26 %) and misses it at tt (21.3 %).
     - None. One corner is enough to catch it.
     - None.
     - The [[fault]] entry in ``signoff/zebias.toml``. In the faults check
       of the signoff run it misses model_noise at four of the eight
       corners, by up to 21.3 % at tt. A wide restart search of the noise
       fit reached the same 21.3 %, so the miss comes from the model's
       form, not from the optimizer. These figures are from before the mirror
       was drawn; case 36 plants the fault in its layout too.

The review found the cross terms sound. The supply sweep at the other
temperature end stayed within 0.138 % of the 1.8 V current at tt, ss_cold,
ss_reslow_cold and sf_reslow_hot, and the temperature sweep at the other
supply within 0.155 %. ngspice restores the deck temperature after a
``dc temp`` sweep, so the later sweeps of both decks run at the corner's
temperature. The review did not run ``signoff run``, the dc or start-up
benches, mismatch samples or the 1 ms ramp.

Review of the built circuit
---------------------------

The built circuit was run outside the sign-off on the extracted core,
start-up and filter, and the findings below were repaired before the mirror
and the sinks were drawn. The drawing of the mirror, the sinks and the
macro then added the cases after them. "signoff run" here means
``make signoff`` on both configurations once the macro was drawn, with all
five cells extracted; its figures are those of that run, before the trim
and the fast start were built, and the results table has moved on since.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - ss_cold, transient benches with the outputs on ideal 1.2 V sources
       through ammeters: under trapezoidal integration the output current
       rang at two time steps per period, about 2 % and growing, while ng,
       nb and S stood still. The dc bench read 9.24 uA where the settled
       current was 9.12 uA (the extracted core, start-up and filter then),
       and the supply current was averaged over 9 us, which hid the same
       ringing.
     - A signed-off figure 1.3 % off.
     - Every transient bench (dc, match, startup, block_filter, macro and
       diode) integrates with gear and reads each settled figure at one
       point in time, with no average. A project row, settle_time, takes
       the time from the supply passing 1.62 V until each output stays
       within 1 % of its final current, on both ramps at every sign-off
       corner, so any ringing fails it.
     - settle_time in signoff run (26.1 us worst, ss_cold, 1 us ramp,
       against 40 us). The band measurement has its tests in
       ``tests/test_measure.py``: a known exponential answer, ringing with
       either extreme first, ringing that lasts, a figure before the
       supply's crossing, and missing or garbled tables.
   * - 32
     - filter_settling read 8.05 us and then 8.90 us at ss_cold in two runs
       with no change to the cells.
     - None; the row's limit is 12 us.
     - Not the integration: block_filter gave 8.90 us at ss_cold at every
       commit since the filter was drawn, and the same under gear as under
       trapezoidal integration. 8.05 us was not reproduced, and its run is
       not known.
     - filter_settling in signoff run, 9.01 us at ss_cold with the
       extracted sink pair as the bench's load.
   * - 33
     - Output compliance: each output held within 1 % of its 1.2 V current
       down to 0.20 V to 0.28 V in runs outside the sign-off, and a
       pfet_01v8 diode of W 20 um, L 1 um on each output settled at 0.40 V
       at ss_cold with the current within 1 %. The datasheet gave 0.9 V and
       warned against plain PMOS diodes.
     - Load guidance too strict, and a usual load advised against.
     - A project row, output_floor, takes the lowest output voltage down to
       which each output stays within 1 % of its 1.2 V current (at most
       0.5 V), and diode_load the change of the current into that diode
       (at most 1 %). The datasheet gives both beside the specification's
       0.9 V and rewrites the load guidance from them.
     - output_floor (0.29 V worst) and diode_load (0.054 % worst) in
       signoff run; the floor measurement's tests in
       ``tests/test_measure.py`` (known answer in both sweep directions,
       leaving the band on either side, a dip above the knee, a band never
       left, a missing reference, garbled tables).
   * - 34
     - The README's results table came after a long paragraph on where
       the figures come from.
     - Readers met the table late.
     - The README opens with what the IP is, the block diagram and the
       table; the sources follow the table.
     - The README as now written.
   * - 35
     - The mirror drawn: the extracted capacitance of nd must stay under
       the 20 pF that the start-up budget allows.
     - Start-up time.
     - Eight fingers of W 18.75 um for each device in two rows, which keep
       nd's gate area at the schematic's.
     - mirror_nd_cap (7.50 pF worst, ss_cold) and startup_time (16.9 us
       worst) in signoff run.
   * - 36
     - The planted mirror fault narrowed MP4 in the schematic alone. Once
       the benches simulate the extracted mirror, the full-width MP4 of the
       layout is what they run, and the fault would no longer move
       model_noise.
     - A planted fault that no longer reaches the simulation.
     - The patch narrows MP4 in the mirror's schematic and in the layout
       script together (three of its four drain columns in each row go to
       the vdd ring, 37.5 um of 150 um left on ncas), and the fault's
       build step draws the layout again.
     - The faults check of signoff run: model_noise reads 21.8 % against
       10 % at ss_cold and misses at five of the eight corners. The patched
       mirror matched its patched schematic in LVS in a trial run of
       ``signoff extract``.
   * - 37
     - The sinks drawn: the ratio of the two sinks is a row, so their units
       must share one centroid.
     - The mismatch_stretch row.
     - zebias_sinks draws MS1 and MS2 as four units each, A B B A in one
       diffusion with shorted dummies, and replaces the two instances of
       zebias_sink.
     - sink_ratio (under 1e-8 % with no mismatch) and sink_ratio_mismatch
       (-1.40 % to 1.17 % at three sigma) on the pair alone, and
       mismatch_stretch (1.58 % at three sigma) on the whole IP.
   * - 38
     - The macro: the straps between the leaves add capacitance that the
       schematic lacked, and a strap that misses its port leaves a leaf
       unconnected while every leaf still passes LVS alone.
     - A floating sink gate or open loop in the placed IP.
     - The macro is held to DRC and LVS as a cell of its own, its top
       schematic carries each net's strap capacitance from the extracted
       macro, and its own bench simulates the extracted macro.
     - macro_iout (8.95 uA to 11.74 uA) and the lvs and drc checks of
       signoff run on zebias; the planted open ng strap,
       ``tests/faults/macro_ng_open.patch``, is caught by the macro's LVS.

Review of the trim
------------------

The plan of the 3-bit trim was read by hand against the cells as built
before the trim was designed (findings 22 to 24 of the fourth reading of the
plan's review, and 29 of the fifth). The trim as built then added the last
two cases. "release run" here means ``make release`` on both configurations
with all five cells extracted, made once the trim was built and before the
fast start; the results table now comes from a later run.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - A trim unit of about 0.9 kohm at R1's width (W 1.41 um) is about
       2.7 um long, and its poly head, which has no temperature coefficient
       in the kit's models, is a quarter of its resistance against 7 % in
       R1's segments. The added units change R1's temperature slope with
       the code, and cutting R1 itself into such units reads about 4.3 % at
       sf, res low.
     - The temperature slope moves with the code.
     - Every trim unit has R1's length, 12.5 um (W 6.38 um, 1/18 of the
       untrimmed R1), and R1's four fixed segments (W 1.695 um) stay in the
       path at every code, so the heads keep about the same share (7.5 %
       and 7.1 %) everywhere.
     - trimmed_temperature in the release run (1.34 % worst, at
       sf_reslow_cold, against 1.5 %), and the temperature row at code 0
       (2.12 % worst).
   * - 40
     - A default code at one end of the range cannot bracket 10 uA at both
       ss_cold and ff_hot, and a mid-range default with switches in series
       with Iin needs a switch that is on with every pin on vss.
     - trim_range fails as first written.
     - The pins read as a signed code from -4 to +3 in two's complement
       (trim2 is the sign bit). Code 0, every pin on vss, selects the tap
       at 3/18 above R1's fixed segments, which is the untrimmed R1. trim0
       and trim1 reach the tree through one inverter and trim2 through two,
       so no decoder is needed, and a keeper on each pin makes an open pin
       read as code 0. The locked rows are judged at code 0.
     - trim_range_low and trim_range_high in the release run (9.80 uA at
       ss_reslow_cold and 11.09 uA at ss_cold at their worst), the locked rows at
       code 0, and open_pins (every pin left open through the supply
       ramp stays within 1e-11 mV of vss).
   * - 41
     - At the code of most current Iin rises by up to 1.45, which raises
       ncas through MB and lowers nd through MP0. With MB at W 0.5 um, MC2
       kept 11.7 mV at sf_reslow_hot and 46 mV at ss_reslow_cold at code +3
       (schematic).
     - stack_margin at the end codes.
     - MB is W 0.65 um, which lowers ncas by about 40 mV, and the stack
       margins and the loop gain are judged at every code at every
       sign-off corner.
     - trim_stack_margin (87.2 mV worst, at sf_reslow_hot, code +3) and
       trim_loop_gain (0.133 worst, at tt, code -4) in the release run.
   * - 42
     - A weak pull-down on each trim pin (an nfet_01v8 of W 0.42 um, L 20 um
       with its gate on vdd) draws 2 to 4 uA from a pin held high.
     - pin_current fails by 200 to 400 times whenever a bit is set.
     - Each pin has a keeper (W 0.42 um, L 8 um) gated by the pin's own
       inverter, which is off once the pin is high, and a gate of W 3 um,
       L 3 um to vss that keeps an open pin low while the supply ramps.
     - pin_current in the release run (0.0036 nA worst, against 10 nA),
       open_pins, and the planted fault
       ``tests/faults/trim_keeper_on_vdd.patch`` (the keeper of trim0 with
       its gate on vdd, in the schematic and the layout script), which
       fails pin_current at every corner with the pins held high, by up
       to 12.7 uA (sf_reslow_cold_high_supply), in the faults check of the
       release run.
   * - 43
     - The plan's stage per bit routes Iin through its unit or around it,
       with three closed switches in the path at every code. At ss_cold
       those switches sit near 0.70 V with their gates at 1.62 V, and a
       switch of W 10 um, L 0.15 um measured 525 ohm at 0.65 V and
       1.02 kohm at 0.70 V (schematic), against a tenth of a step of about
       90 ohm, and its resistance falls steeply towards the hot end.
     - The absolute current and the temperature drift move with the
       switches.
     - The switches select which tap drives M1's gate and carry no current.
       The tree's path is up to about 10 kohm at ss_cold, which adds less
       thermal noise than R1 itself.
     - trimmed_current (2.23 % worst, at ss_cold, against 4 %) and noise (10.59
       pA/rtHz worst) in the release run.
   * - 44
     - Seven of the tree's switches always have their gates at vdd, and
       their gate capacitance couples supply ripple into the string, which
       reaches the outputs ahead of the filter. The output's ripple moved
       from 0.116 %/V at -22 degrees to 0.106 %/V at -84 degrees at
       100 kHz at tt (schematic, the drivers on a clean supply against
       vdd), and the model's one-pole ripple term missed model_ripple at
       five of the eight corners by up to 16 dB. A supply for the drivers
       filtered at about 200 kHz (a long pfet gated by nd and 0.85 pF)
       removed the difference above 1 MHz but not at 100 kHz.
     - model_ripple fails; about 1 %/V more at 10 MHz at tt.
     - The circuit is kept, because its ripple is no larger than before
       below 1 MHz. The model gains cgate, a signed dV/dt term through the
       filter pole. The filtered driver supply is left for the supply
       ripple work above 1 MHz.
     - model_ripple in the release run (2.38 dB worst, at sf_reslow_cold, against 3 dB).

Review of the fast start
------------------------

Findings 26, 28, 30 and 31 of the fifth and sixth readings of the plan's
review were read against the fast path as built, and the fast path then
added the last cases. "sign-off run" here means ``make signoff`` on both
configurations with all five cells extracted, with the dip detector and
power-down in, where both configurations ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - The gate's charge, about 11 pC for 17 pF, cannot come from the loop
       alone, and a release planned at 5 to 6 us would leave the gate
       several millivolts off (finding 26).
     - fast_start, settle_time and release_margin at ss_cold.
     - A follower from vdd with its gate three segments under S
       (W 1 um, L 3 um) and a bypass of W 10 um across RF, both on while
       byp is asserted. byp comes from a timer that a copy of the loop
       current (W 1.5 um, L 20 um) charges from the last kick into 0.15 pF
       of MIM, with a slow edge from a long-channel inverter. A follower
       on S left 1 to 4 mV on the gate at the release, because its
       leftover current flows into the tap, so its gate sits lower.
     - fast_start, settle_time (1 us ramp) and release_margin in the
       sign-off run, and the block rows startup_release_delay and
       filter_fast_settle.
   * - 46
     - Noise at ss_reslow_cold with a pole planned at nominal values sits
       3 to 4 % over its rows, and the mirror and core alone hold only
       about 14.5 pF of MIM (finding 28).
     - noise_quiet and noise_10k at ss_reslow_cold.
     - CF is 7,946 um2 of MIM in the macro (four plates over the mirror,
       core and sinks, about 15.9 pF) beside the filter's own 1.5 pF, sized
       on the schematic at ss_reslow_cold, where an ideal 15.5 pF gave
       4.09 and 19.15 pA/rtHz at 100 kHz and 10 kHz.
     - noise_quiet and noise_10k in the sign-off run.
   * - 47
     - A dip that slows the loop without firing the kick leaves the bypass
       released, so the gate returns on the slow pole (finding 30).
     - dip_recovery at every corner without a kick.
     - The loop current does not sag in the dip: the mirror diode keeps its
       Vsg and nd falls near vss, while nin stays near its running level.
       An nfet from nin to nd (W 2 um, L 0.5 um) pulls a node down against
       a low-threshold pfet gated by nin, and an inverter resets the release
       timer, so byp is asserted through the dip and for a full count after
       it. Before it the dip read 27.5 us to 52.8 us at the four sf
       crossings (sign-off run).
     - dip_recovery (at most 3.07 us) in the sign-off run, and the block row
       startup_rearm_delay (4.68 us to 5.40 us).
   * - 48
     - A MIM plate of ng on met3 over the mirror would couple the supply
       into the gate (finding 31).
     - About 2.8 %/V of ripple above the filter pole.
     - Over devices the met3 plates are vss and ng is the met4 plate, 3 um
       from the met4 vdd strap with a vss guard on met4 between them. The
       macro's extraction gives 1.21 fF from vdd and 0.62 fF from nd to ng
       (3.07 fF from vdd before the guard, when macro_ripple_1m read
       1.006 %/V at ss_cold).
     - macro_ripple_1m on the macro's own extraction in the sign-off run.
   * - 49
     - Under about 1.5 V of supply (a 1 ms ramp at ss_cold, or a dip to
       1.2 V at tt and ff_hot), nin rises near vdd, where the tap tree's
       nfet switches cannot pass a tap, so M1 loses its gate and the loop
       holds nd at vss with the outputs at up to 280 % of their current.
       The trim brought this in; the grown CF made it last.
     - dip_recovery 78 us at tt, settle_time on the 1 ms ramp.
     - A pfet from nin to M1's gate, gated by nd (W 4 um, L 0.5 um), which
       is off while the loop runs. It took the dip at tt to 2 us
       (schematic). The 1 ms ramp at ss_cold still kicked about 70 times
       under 1.5 V and settled in 28.6 us (sign-off run before case 47's
       detector), which holds the timer reset until the loop is in its
       regime.
     - dip_recovery, and settle_time on the 1 ms ramp (within 1 % when the
       supply passes 1.62 V at every corner), in the sign-off run.
   * - 50
     - Any device of the dip detector on nd adds capacitance from nd to
       vss, which the mirror turns into Vsg ripple, so the outputs' supply
       ripple rises. The first detector (a pfet of W 0.5 um, L 20 um gated
       by nd as its pull-up, and an nfet of W 8 um) took macro_ripple_1m at
       ss_cold from 0.992 to 1.046 %/V, and 130 fF from nd to vss added
       0.23 %/V (schematic start-up).
     - macro_ripple_1m at ss_cold.
     - The detector touches nd only with the source of its nfet, the
       layout keeps nd's wiring single and away from byp, and the pull-up's
       gate sits on nin, whose gate capacitance to an inverted channel at
       vdd lowers the ripple instead.
     - macro_ripple_1m (0.920 %/V at ss_cold) in the sign-off run.

Review of power-down
--------------------

Findings 27 and 29 of the plan's review were read against power-down as
built, and the design of it added the last two cases. "sign-off run" here
means ``make signoff`` on both configurations with all five cells
extracted and pd in.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 51
     - With pd high and nin at vss, the sense MSN is off, so the start-up
       pull-up MPU would feed 0.2 uA to 0.6 uA into whatever holds the kick
       off (finding 27).
     - pd_current at every corner.
     - MPU's gate is on pd, and an nfet on pd clamps the kick's gate to
       vss. The planted fault ``tests/faults/mpu_gate_on_vss.patch``
       (MPU's gate on vss in the schematic and the layout script alike)
       draws 325 nA to 990 nA in power-down (schematic).
     - pd_current (0.13 nA at tt, 0.39 nA worst) and the fault, which the
       sign-off run catches on pd_current.
   * - 52
     - A plain pull-down on each control pin draws 2 uA to 4 uA from a
       source that holds it at vdd (finding 29).
     - pin_current at every corner.
     - Every control pin, pd included, has a keeper of W 0.42 um, L 8 um
       gated by the pin's own inverter, and a gate of W 3 um, L 3 um to vss
       that holds an open pin low through the supply ramp.
     - pin_current (at most 0.005 nA) and open_pins (pd and the trim pins
       left open through the ramp) in the sign-off run.
   * - 53
     - The pin inverters' off pfets of L 0.15 um leak 37 nA each at ff_hot,
       and four of them leak with pd high.
     - 149 nA in power-down at ff_hot (schematic), against 100 nA.
     - Every pin inverter is L 0.5 um, nfet and pfet alike.
     - pd_current at ff_hot (0.36 nA) in the sign-off run.
   * - 54
     - A clamp of the dip detector's node in power-down would fight the
       detector's pull-up, which is gated by nin and fully on once nin
       falls.
     - A static current in power-down.
     - No clamp: with nin at vss the pull-up holds the node at vdd and the
       detector's inverter idles, while the timer is held reset by its own
       clamp.
     - pd_current in the sign-off run.
