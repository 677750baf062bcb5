Zebias datasheet
================

Zebias is a 10 uA bias-current reference for the LNA and VCO of a low-power
SKY130 radio. It has two cascoded NMOS sink outputs, runs from 1.62 V to
1.98 V over -40 C to 85 C, and has no bipolar device, no op-amp and no trim.
A single-peak NMOS Nagata core, self-biased by a long-channel PMOS mirror and
held at the top of its peak, sets a gate voltage that does not depend on the
loop current. A threshold diode and a tap on a res_high_po string lift that
voltage by a small, negatively drifting term, and an RC filter carries it to
the two sinks. A start-up circuit pulls the loop out of its zero state at
power-up and turns itself off once the loop runs.

The IP is analog only. It has no logic, so it has no logic testbench, no
OpenROAD flow and no planted logic fault.

Block diagram
-------------

::

                 vdd
      +-----------+-------------------------------------+
      | zebias_mirror: MP0 (diode), MP1, MP3, MP4        |
      +----+----------+-----------+-----------+---------+
        nd |      nin |         S |      ncas |
           |          |           |           |
   zebias_startup     |           |           |
   (senses nin,       |           |           |
   pulls nd low)      |           |           |
      +----+----------+-----------+-----------+---------+
      | zebias_core: M1, R1, M2, MC2, MD, MB             |
      +---------------+-----------+-----------+---------+
                   nb |         S |      ncas |
      +---------------+-----------+--+        |
      | zebias_filter: string, tap,  |        |
      | RF and CF                    |        |
      +---------------+--------------+        |
                   ng |                       |
            +---------+----------+------------+
            |                    |
     zebias_sink (xsink1)   zebias_sink (xsink2)
            |                    |
          iout1                iout2

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 10 50

   * - Pin
     - Type
     - Description
   * - vdd
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - ground
     - ground and substrate
   * - iout1
     - output
     - first 10 uA sink, to the LNA bias mirror
   * - iout2
     - output
     - second 10 uA sink, to the VCO bias mirror

Each output sinks its current from the pin. Connect it to the diode of your
PMOS mirror, or to any node that stays between 0.9 V and the supply.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Output voltage, each output
     - 0.9
     - 1.2
     - vdd
     - V
   * - Supply ramp time, 0 V to vdd
     - 1 us
     -
     - 1 ms
     -

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res
and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low), and five
crossings that the corner scan flagged: ss_reslow_cold (ss, 1.62 V, -40 C,
res and cap low), sf_reslow_cold and sf_reslow_hot (sf, res and cap low,
1.62 V, -40 C and 85 C), and the same two at 1.98 V
(sf_reslow_cold_high_supply, sf_reslow_hot_high_supply). Every row below is
judged at all eight unless its Worst at column names fewer.

Electrical characteristics
--------------------------

Every figure in this table comes from one sign-off run, ``make release``,
which runs ``signoff run --release`` on ``signoff/zebias.toml`` and
``signoff/zebias_layout.toml``. Both ended SIGNOFF PASS. ``make datasheet``
(``doc/tables.py``) wrote the table from that run, and it wrote the results
table of the README from the same run, so the two agree figure for figure. The Source column says where each figure comes
from:

- T: the transistors, with the core, the start-up circuit and the filter
  simulated from their extracted layouts (capacitance only) and the mirror
  and the sinks from their schematics, which carry junction areas and
  estimated wire capacitance. signoff labels these rows "on the schematic",
  because two cells are schematic.
- M: the compiled Verilog-A model, fitted at the corner and compared with
  the same transistors.
- C: one drawn cell alone, from its extracted layout, at tt, ss_cold and
  ff_hot (``signoff/zebias_layout.toml``).

Min and Max are taken over every corner, output, ramp, temperature end and
mismatch sample that the row is judged at. Typ is the worst figure at tt.
Each output is held at 1.2 V through an ammeter, and the supply reaches the
IP through 1 ohm. Rows marked stretch are printed and gate nothing.

.. include:: characteristics.rst

The rows that the specification does not name are the project's own. They
hold the loop gain of the self-bias loop under 0.8, which is how its
stability is shown, the start-up at 1.98 V on a slow cold part, the
temperature row in each of 30 seeded mismatch samples, the saturation margin
of every cascode and mirror, the residual start-up kick, the sinks' margin
over temperature, and the model's supply, output and noise terms.

Curves
------

The curves come from the tables of the same sign-off run. ``make plots``
draws them with ``doc/plots/plot_curves.py``, and each names its run folder
in its title.

.. image:: plots/iout_temperature.png

.. image:: plots/iout_supply.png

.. image:: plots/iout_vout.png

.. image:: plots/noise.png

The noise density comes from ``.noise`` on the transistors from 1 Hz to
10 MHz, which the model testbench runs at every sign-off corner. The model's
density is drawn over it. The core's noise, carried through the filter to
both sinks, sets the density up to a few hundred kilohertz, and the sinks'
own noise sets the floor above (2.4 pA/rtHz at tt in the fit). The fitted
filter pole lies between 41 kHz and 59 kHz at the sign-off corners. Between
1 kHz and 30 kHz the density at tt falls from 29 pA/rtHz to 16 pA/rtHz, above
the 15 pA/rtHz that the specification sets at 100 kHz.

.. image:: plots/startup_ss_cold.png

The start-up runs ramp the supply through 1 ohm, and each output ends at
1.2 V through 10 kohm and 1 pF. ss_cold with the 1 us ramp is the slowest
sign-off corner.

Using the IP
------------

The netlist is ``cells/zebias.spice`` (subcircuit ``zebias vdd vss iout1
iout2``) with its five blocks, ``cells/zebias_core.spice``,
``zebias_mirror.spice``, ``zebias_startup.spice``, ``zebias_filter.spice``
and ``zebias_sink.spice``. Include all six with the kit's models, for
example as below, with PDK_ROOT replaced by the folder of your kit::

   .lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
   .include cells/zebias_core.spice
   .include cells/zebias_mirror.spice
   .include cells/zebias_startup.spice
   .include cells/zebias_filter.spice
   .include cells/zebias_sink.spice
   .include cells/zebias.spice
   xbias vdd 0 lna_bias vco_bias zebias

Note the following when you connect it:

- Keep each output between 0.9 V and the supply. Below 0.9 V the cascode
  leaves saturation and the output-voltage row no longer holds.
- The load of each output in the sign-off runs is a 1.2 V source through an
  ammeter. A plain pfet_01v8 diode from a 1.62 V supply sits one VSG below
  the supply, which at ss and -40 C can be less than 0.9 V, so check your
  mirror's VSG there.
- The outputs share one gate through the filter, so their noise below a few
  hundred kilohertz is largely correlated.
- Supply ramps from 1 us to 1 ms were run. The start-up circuit needs no
  enable, and the reference reaches 90 % of its final current within 20 us
  of the supply passing 1.62 V.
- The IP has no power-down pin. Its supply current, without the two
  outputs, is in the table above.

The model
---------

``model/zebias.va`` is a behavioural Verilog-A model of the two outputs for
system simulations of the LNA and VCO bias. ``make model`` compiles it with
OpenVAF to ``build/model/zebias.osdi``. Each output current is

.. math::

   I = inom\,(1 + tc1\,\Delta T + tc2\,\Delta T^2)\,
       (1 + ksup\,\Delta V + ksup2\,\Delta V^2 + ksup3\,\Delta V^3)\,
       (1 + kout\,(V_{out} - vref))\; on(V_{dd})\; \tanh(V_{out}/vknee)

with :math:`\Delta T = T - tnom` and
:math:`on(V_{dd}) = 1/(1 + e^{(vdd\_half - V_{dd})/vdd\_edge})`. At dc,
:math:`\Delta V = V_{dd} - vnom`. For ripple, the share supply_share of
:math:`\Delta V` passes a single pole at supply_pole, which stands for the
filter, and the rest passes directly. Each output also carries
:math:`csup\,dV_{dd}/dt`, the feedthrough of the supply to the sinks'
gates, and has the capacitance cout to vss. The model draws
:math:`idd\,(1 + idd\_tc\,\Delta T)\,on(V_{dd})` from the supply. The
defaults are tnom = 27 C, vnom = 1.8 V and vref = 1.2 V.

The noise density of each output is the sum of its own term, independent of
the other output,

.. math::

   S_{own}(f) = own\_white^2 + own\_flicker^2 / f^{own\_exponent}

and a shared term, which both outputs carry fully correlated, through a
single pole that stands for the filter,

.. math::

   S_{shared}(f) = \frac{shared\_white^2 + shared\_flicker^2 / f^{shared\_exponent}}
                        {1 + (f / shared\_pole)^2}

The densities are in A/rtHz, and the flicker terms are the density at 1 Hz.
Both terms scale with the turn-off and knee factors, so the noise stops with
the current.

The model testbench (``python3 -m zebias.model_bench``, the bench "model" of
``signoff/zebias.toml``) fits the model at each sign-off corner, with the
drawn cells extracted. It sweeps the transistors over temperature at the
corner's supply, over supply, output voltage (0 V to the supply) and a
falling supply (1.98 V to 0.6 V) at the corner's temperature, runs
``.noise`` on one output and on the difference of the two, and runs ``.ac``
of the output current against the supply and against the output voltage. It
fits the terms with scipy's least squares, then sweeps the compiled model
the same way and prints the largest differences (the model rows of the table
above). Note the following about the fit:

- The difference of the two outputs holds only their own noise, which
  separates the own and shared terms.
- The cubic supply term is held to the slope of the ``.ac`` run at the
  corner's supply, so that the model's small-signal ripple starts where the
  transistors' does.
- vdd_edge is bounded so that the turn-off factor takes less than 1e-5 of
  the current at 1.62 V, and never disturbs the operating range.
- The testbench fails, and prints no figure, when a simulation or a fit
  fails, a table is missing or garbled, or the fitted current lies outside
  5 uA to 20 uA, which means that the transistors did not run.

``model/zebias_corners.lib`` holds one model card for each sign-off corner,
written by ``model/cards.py`` from the same run. To use the model in
ngspice::

   .include model/zebias_corners.lib
   nbias vdd 0 lna_bias vco_bias zebias_tt
   .control
   pre_osdi build/model/zebias.osdi
   .endc

The fitted parameters of that run are:

.. include:: model_parameters.rst

.. image:: plots/model_temperature.png

The last four lines of that table compare the model with the transistors
outside the rows. Note these limits of the model:

- Its terms are fitted at one corner each. The supply term is fitted at the
  corner's temperature and the temperature term at the corner's supply, so
  the model has no cross term between them.
- It has no start-up dynamics. At power-up its current follows the supply at
  once, while the transistors need up to 17 us after the supply passes
  1.62 V (the start-up rows). Use the transistors for power-up sequencing.
- Below 1.62 V the current falls to zero around vdd_half, the supply at
  which the transistors' current falls to half in a falling supply sweep.
  The transistors' fall has a longer tail than the logistic term, so the
  turn-off error in the table is large. Treat the model below 1.62 V as a
  sign of on and off only.
- The ripple is compared up to 10 MHz. Above that the transistors' response
  bends away from the single feedthrough term.
- Noise does not follow the current inside the operating range, and the
  model has no mismatch between the two outputs.

Layout
------

``make layout`` runs ``layout/zebias_layout.py``, one klayout.db script, and
writes the GDS of the three drawn cells to ``build/gds/``. The GDS is built,
never committed. M1 and M2 form one common-centroid row of equal units with
a shorted dummy at each end, R1 and the string are equal res_high_po
segments side by side with shorted dummies, and CF is a 2 x 2 array of
cap_mim_m3_1 units with RF beside it. Every cell is clean in Magic DRC and
the kit's KLayout DRC deck, and matches its schematic in netgen LVS.

.. list-table::
   :header-rows: 1
   :widths: 14 16 10 40

   * - Cell
     - Size
     - Area
     - Pins (metal)
   * - zebias_core
     - 82.4 um x 43.7 um
     - 3596 um2
     - nin, nb, nd, S, ncas (met2), vss (met1)
   * - zebias_startup
     - 22.4 um x 10.6 um
     - 236 um2
     - nin, nd (met2), vdd, vss (met1)
   * - zebias_filter
     - 87.8 um x 44.3 um
     - 3886 um2
     - S, nb (met1), ng (met4), vss (met1)

.. image:: ../layout/zebias_core.png

.. image:: ../layout/zebias_startup.png

.. image:: ../layout/zebias_filter.png

The mirror and the two sinks are not drawn yet. They are simulated from
their schematics with estimated wire capacitance, and the top level is not
assembled as a layout.

What is not met
---------------

- The stretch row temperature_stretch (1.5 %) is missed. Its best figure is
  2.11 % at sf_reslow_cold, and 1.54 % at ff_hot, the worst locked corner.
  Three recorded attempts (``make robust``, schematic) reached 2.47 %,
  1.96 % and 2.11 % at their worst crossings. The sinks sit about 0.22 V
  below their temperature cross-point, so every millivolt of gate error
  moves the output by more than 1 %, and the resistor corners tilt the
  outputs in opposite directions. A string tap only trades one corner
  against the other.
- The sinks are not biased at their temperature cross-point, which departs
  from the bias point of the specification. The form with the sinks at that
  point was built in three attempts (``make vcp``, schematic) and was worse
  over mismatch at four of the five corners compared, so it was not taken.
  The README and the design review give both sets of figures.
- The absolute current is not trimmed. A 3-bit resistor trim is later work.
