Zebias datasheet
================

Zebias is a 10 uA bias-current reference for the LNA and VCO of a low-power
SKY130 radio. It has two cascoded NMOS sink outputs, runs from 1.62 V to
1.98 V over -40 C to 85 C, and has no bipolar device and no op-amp.
A single-peak NMOS Nagata core, self-biased by a long-channel PMOS mirror and
held at the top of its peak, sets a gate voltage that does not depend on the
loop current. A threshold diode and a tap on a res_high_po string lift that
voltage by a small, negatively drifting term, and an RC filter carries it to
the two sinks. A start-up circuit pulls the loop out of its zero state at
power-up and turns itself off once the loop runs. A 3-bit trim of R1, set by
three static pins, corrects the absolute current at 27 C; with every pin on
vss the IP is untrimmed. The pin pd powers the IP down between the packets
of a duty-cycled receiver and wakes it within a few microseconds.

The IP is delivered as the drawn macro ``zebias``, 97.97 um x 161.69 um
(0.0158 mm2), with its pins on met4 at its edges, and as the SPICE netlists
of its five cells.

The IP is analog only. The trim pins reach the tap tree through two
inverters each, with no decoder, and pd acts through one inverter and
transistor switches, so the IP has no logic, no logic testbench, no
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
   (senses nin, pulls |           |           |
   nd low, times byp) |           |           |
      +----+----------+-----------+-----------+---------+
      | zebias_core: M1, R1, M2, MC2, MD, MB,            |
      | trim units and tap tree  <-- trim0, trim1, trim2 |
      +---------------+-----------+-----------+---------+
                   nb |         S |      ncas |
      +---------------+-----------+--+        |
      | zebias_filter: string, tap,  |        |
      | RF, CF, fast path  <-- byp   |        |
      +---------------+--------------+        |
                   ng |                       |
      +---------------+-----------------------+---------+
      | zebias_sinks: MS1, MS2 (gate ng), MSC1, MSC2     |
      |               (gate ncas)                        |
      +------------+--------------------+----------------+
                   |                    |
                 iout1                iout2

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 8 8 30 30

   * - Pin
     - Type
     - Description
     - On the macro (met4, um from its lower left corner)
   * - vdd
     - supply
     - 1.62 V to 1.98 V
     - strap along the whole top edge, 1.6 um wide, labelled at (0, 160.09) to (1.6, 161.69)
   * - vss
     - ground
     - ground and substrate
     - spine at the right, from the bottom edge, labelled at (94.775, 0) to (96.375, 1.6)
   * - iout1
     - output
     - first 10 uA sink, to the LNA bias mirror
     - (0, 0) to (2, 2) at the bottom edge
   * - iout2
     - output
     - second 10 uA sink, to the VCO bias mirror
     - (2.5, 0) to (4.5, 2) at the bottom edge
   * - trim0
     - input
     - trim code, bit 0, static CMOS level; an open pin reads low
     - (0, 84.09) to (1.6, 85.29) at the left edge
   * - trim1
     - input
     - trim code, bit 1, static CMOS level; an open pin reads low
     - (0, 85.84) to (1.6, 87.04) at the left edge
   * - trim2
     - input
     - trim code, sign bit, static CMOS level; an open pin reads low
     - (0, 88.54) to (1.6, 89.74) at the left edge
   * - pd
     - input
     - power-down, asserted high, static CMOS level; an open pin reads low, which is running
     - (93.575, 0) to (94.475, 1.6) at the bottom edge, beside vss

Each output sinks its current from the pin. Connect it to the diode of your
PMOS mirror. "Connecting the outputs" below gives the voltage that each
output needs.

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
   * - Output voltage, each output, as the specification holds it
     - 0.9
     - 1.2
     - vdd
     - V
   * - Output voltage, each output, current within 1 % of its 1.2 V value (output_floor)
     - 0.5
     -
     - vdd
     - V
   * - Supply ramp time, 0 V to vdd
     - 1 us
     -
     - 1 ms
     -
   * - Trim pins and pd, each held at vss or vdd
     - 0
     -
     - vdd
     - V

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res
and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low), and five
crossings that the corner scan flagged: ss_reslow_cold (ss, 1.62 V, -40 C,
res and cap low), sf_reslow_cold and sf_reslow_hot (sf, res and cap low,
1.62 V, -40 C and 85 C), and the same two at 1.98 V
(sf_reslow_cold_high_supply, sf_reslow_hot_high_supply). Every row below of
source T or M is judged at all eight unless its Worst at column names fewer,
and every row of source C or L at tt, ss_cold and ff_hot.

Electrical characteristics
--------------------------

Every figure in this table comes from one sign-off run, ``make signoff``,
which runs ``signoff run`` on ``signoff/zebias.toml`` and
``signoff/zebias_layout.toml``. Both ended SIGNOFF PASS. No release run was
made from this state. ``make datasheet``
(``doc/tables.py``) wrote the table from that run, and it wrote the results
table of the README from the same run, so the two agree figure for figure. The Source column says where each figure comes
from:

- T: the transistors, with all five cells simulated from their extracted
  layouts (capacitance only), joined by the top schematic
  ``cells/zebias.spice``, which carries the capacitance of the macro's
  straps and buses as extracted from the macro.
- M: the compiled Verilog-A model, fitted at the corner and compared with
  the same transistors.
- C: one drawn cell alone, from its extracted layout, at tt, ss_cold and
  ff_hot (``signoff/zebias_layout.toml``).
- L: the extracted macro as a whole, straps included, at the same corners
  and in the same configuration.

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
over temperature, the time to settle within 1 % of the final current
(settle_time, which any ringing fails), the lowest output voltage that keeps
the current within 1 % (output_floor), the current into a plain PMOS diode
load (diode_load), the model's supply, output and noise terms, the trim
(described under "Trimming the current"), one row on each drawn cell alone
and the output current of the extracted macro.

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
density is drawn over it. The noise on the sinks' gate, from the core and
from the filter's own resistors, sets the density up to about 100 kHz, and
the sinks' own noise sets the floor above (2.4 pA/rtHz at tt in the fit). CF, grown
to about 17.4 pF as MIM over the devices, puts the fitted filter pole
between 8.4 kHz and 13.6 kHz at the sign-off corners. At 100 kHz the
density is at most 3.97 pA/rtHz and at 10 kHz at most 18.8 pA/rtHz, both at
ss_reslow_cold (noise_quiet and noise_10k, from the sign-off run).

.. image:: plots/noise_blocks.png

This figure splits the iout1 noise by block at tt and at ss_reslow_cold,
the noisiest sign-off corner. It comes from its own run, ``make
noise-record``, which is not part of the sign-off. That run simulates all
five cells from their extracted layouts, joined by ``cells/zebias.spice``,
runs ``.noise`` from 100 Hz to 10 MHz with the contribution of every device
(``benches/char/noise_blocks.sp``), and adds up the noise power of the
devices under each instance of the macro (``benches/char/noise_blocks.py``).
At both corners its totals at 10 kHz and 100 kHz agree with those of the
sign-off's noise testbench (``benches/noise.sp``).

Up to about 1.3 kHz at tt and 2.4 kHz at ss_reslow_cold, the flicker noise
of the core's transistors sets the density. From there to about 64 kHz at
tt and 90 kHz at ss_reslow_cold, the thermal noise of RF and of the string's
tap segment takes the largest share. Above that the sinks' own noise sets
the floor, about 2.4 pA/rtHz from 1 MHz up. The mirror gives at most 3.3 %
of the noise power in the band (at 100 Hz), the start-up less than
0.0001 %, and the CF plates none.

.. list-table:: Share of the iout1 noise power by block (%), ``make noise-record``, extracted cells
   :header-rows: 2
   :widths: 16 10 10 10 10 10 10

   * - Block
     - tt
     -
     -
     - ss_reslow_cold
     -
     -
   * -
     - 1 kHz
     - 10 kHz
     - 100 kHz
     - 1 kHz
     - 10 kHz
     - 100 kHz
   * - core (xcore)
     - 49.0
     - 15.7
     - 2.4
     - 58.7
     - 23.2
     - 5.0
   * - filter (xfilter)
     - 39.6
     - 76.0
     - 30.3
     - 29.4
     - 69.3
     - 43.3
   * - sinks (xsinks)
     - 9.6
     - 7.5
     - 67.0
     - 10.2
     - 6.6
     - 51.3
   * - mirror (xmirror)
     - 1.8
     - 0.8
     - 0.3
     - 1.7
     - 0.9
     - 0.5
   * - start-up (xstartup)
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - Total (pA/rtHz)
     - 28.3
     - 14.5
     - 3.22
     - 35.7
     - 18.8
     - 3.97

.. image:: plots/startup_ss_cold.png

The start-up runs ramp the supply through 1 ohm, and each output ends at
1.2 V through 10 kohm and 1 pF. ss_cold with the 1 us ramp is the slowest
sign-off corner.

Using the IP
------------

Place the macro from ``build/gds/zebias.gds`` (``make layout``), whose top
cell ``zebias`` holds the five leaf cells. Its pins are on met4, so route to
them on met4 or met5. It has its own vss spine and vdd strap; join the
receiver's supply to them at the pins. Nothing of the macro is on met5, but
keep met5 off the MIM plates, whose top plates carry the sinks' gate and the
timer's capacitor.

``make views`` writes two views from the drawn macro into ``build/views``:

- ``zebias.lef``, an abstract written by Magic from the GDS. The pins are
  the met4 boxes of the table above, with their directions and uses, met1
  to met4 are obstructed over the whole macro, and met5 is obstructed over
  every MIM plate.
- ``zebias.sym``, an xschem symbol with the macro's pins in the order of
  the subcircuit (controls on the left, outputs on the right, vdd on top and
  vss below). It includes ``cells/zebias.spice`` by its absolute path
  through ``spice_sym_def``, so include the five cells beside it as below.

The same target reads both back and checks the LEF's pins, their metal and
the macro's size against the GDS and the netlist, and the symbol's pins
against the netlist, and it fails on any difference. CI runs it. xschem is
not installed on the machine that built the IP, so the symbol has not been
opened in xschem.

For simulation, the netlist is ``cells/zebias.spice`` (subcircuit ``zebias
vdd vss iout1 iout2 trim0 trim1 trim2 pd``) with its five cells, ``cells/zebias_core.spice``,
``zebias_mirror.spice``, ``zebias_startup.spice``, ``zebias_filter.spice``
and ``zebias_sinks.spice``. Include all six with the kit's models, for
example as below, with PDK_ROOT replaced by the folder of your kit::

   .lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
   .include cells/zebias_core.spice
   .include cells/zebias_mirror.spice
   .include cells/zebias_startup.spice
   .include cells/zebias_filter.spice
   .include cells/zebias_sinks.spice
   .include cells/zebias.spice
   xbias vdd 0 lna_bias vco_bias 0 0 0 rx_off zebias

The top netlist carries the capacitance of the macro's straps and buses to
vss, 11 fF to 64 fF a net and 728 fF on the sinks' gate, most of it where
the CF plates overlap their vss sheet. The sign-off simulates the five cells from their
extracted layouts, which these schematics match in LVS; ``signoff extract
signoff/zebias_layout.toml zebias`` writes the extracted macro as one
netlist, ``build/extracted/zebias.spice``, with the same ports.

Connecting the outputs
~~~~~~~~~~~~~~~~~~~~~~

The specification holds each output within 1 % of its 1.2 V current from
0.9 V to the supply, and the output_voltage row judges that range. The
output cascode holds the current well below 0.9 V: the output_floor row
measures the lowest voltage down to which each output stays within 1 % of
its 1.2 V current, by a sweep from 1.2 V to 0 V, and it is 0.18 V to 0.26 V
over the sign-off corners (highest at sf_reslow_hot_high_supply). The project holds it
under 0.5 V. So:

- Any node that stays above 0.5 V at every corner keeps the current within
  1 % of its 1.2 V value, with the margin that output_floor signs off.
  Over the crossings of ``make crossings`` the highest floor was
  0.277 V (ss, 85 C, 1.98 V, res low), leaving out one fs sweep whose
  points ngspice could not solve (see "What is not met"). From 0.9 V to the supply the finer
  output_voltage row holds as well.
- A plain pfet_01v8 diode from the supply is a good load. The diode_load row
  feeds each output into a pfet_01v8 diode of W 20 um, L 1 um on vdd, and
  the current moves by at most 0.054 % from its 1.2 V value. The diode
  sits at 0.36 V to 0.95 V across the sign-off corners, lowest at sf_reslow_cold
  (-40 C, 1.62 V, res low), above the floor at each. A narrower or longer
  diode sits lower; keep it above about 0.35 V at -40 C, 1.62 V and res low.
- The outputs share one gate through the filter, so their noise below a few
  hundred kilohertz is largely correlated.

Power-up and supply
~~~~~~~~~~~~~~~~~~~

The sinks' gate sits behind a large filter capacitor for low noise, so the
IP charges it on a fast path at power-up. While the internal signal byp is
asserted, a source follower from vdd pre-charges the gate and a switch of
W 10 um shorts RF, so the gate follows the filter's tap with a time
constant under 1 us. A copy of the loop current charges a timer capacitor
from the last firing of the start-up kick, and byp falls once the timer
passes its inverter's trip, 4.3 us to 11.4 us after the supply reaches
1.62 V on a 1 us ramp, the trim end codes included. The gate is then within 0.25 mV of its settled
value, and the rest settles on RF and CF. The timer and its inverter draw
no current afterwards. The start-up circuit needs no enable.

The timer is also reset while the loop is out of its regime without
firing the kick, which a supply dip can do. The mirror then loses its
headroom, so nd falls near vss while nin stays near its running level, and
a small nfet from nin to nd pulls a node down that resets the timer. byp is
asserted again for the dip and for a full count after it.

- With a 1 us ramp the reference reaches 90 % of its final current within
  4.36 us of the supply passing 1.62 V and stays within 1 % from 6.40 us at
  the latest (fast_start and settle_time, every sign-off corner, from the
  sign-off run with all five cells extracted). The gate had been within
  0.25 mV of its settled value for at least 0.50 us when byp began to fall
  (release_margin).
- With a 1 ms ramp the loop starts while the supply is still under
  1.62 V, and the fast path is released 33 us to 208 us before the supply
  reaches 1.62 V. At ss_cold the kick fires 5 to 9 times under about
  1.5 V, and each firing restarts the count. At every sign-off corner, and
  at the trim end codes at ss_cold and ff_hot, the outputs are within 1 %
  when the supply passes 1.62 V.
- A dip of the supply to 1.2 V for 5 us with 1 us edges returns within
  1 % of the current before it in at most 3.07 us after the supply is back
  (dip_recovery, ss_cold). During the dip the outputs fall to 22 % of their
  current at tt, but at ff_hot and at the four sf crossings they rise above
  their current before the dip, most at sf_reslow_cold.
- The supply current, without the two outputs, is in the table above at
  the untrimmed code. It moves with the loop current, about -24 % at code
  -4 and +30 % at code +3 at tt.

Power-down and wake
~~~~~~~~~~~~~~~~~~~

Drive pd high to power the IP down between packets. pd is a static CMOS
input with the trim pins' keeper, so an open pin reads low (running) and a
driven pin draws no current. With pd high, a pfet pulls nd to vdd, which
parks the mirror and with it the loop, the start-up pull-up is off, the
kick and the release timer are held reset, and a clamp holds the sinks'
gate at vss, so both outputs are off within a microsecond. byp is asserted,
so the fast path is ready. When pd falls, nin is low, the kick fires, and
the loop, the fast path and the release timer start as at power-up.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure (all cells extracted, every sign-off corner)
     - Typ (tt)
     - Worst
     - Limit
     - Worst at
   * - Supply current with pd high, outputs at the supply (pd_current)
     - 0.13 nA
     - 0.39 nA
     - 10 nA at tt, 100 nA
     - sf_reslow_hot_high_supply
   * - Each output's current with pd high, at the supply (pd_output)
     - 0.010 nA
     - 0.13 nA
     - 1 nA
     - sf_reslow_hot_high_supply
   * - 90 % of the current after pd falls (wake_time)
     - 3.45 us
     - 4.49 us
     - 5 us
     - ss_cold, pd high through the ramp
   * - Within 1 % after pd falls (wake_settle)
     - 4.87 us
     - 6.27 us
     - 10 us
     - ss_cold, pd high through the ramp
   * - Current into pd or a trim pin held at vss or vdd (pin_current)
     -
     - 0.005 nA
     - 10 nA
     - sf_reslow_cold, pd high

The wake testbench drives pd from a source at the supply's level through
1 kohm with 1 ns edges and loads each output with 10 kohm and 1 pF to
1.2 V. It runs two power-downs, so that the timer is seen to reset, once
with pd low through a 1 us supply ramp and once with pd held high through
the ramp and falling 20 us after it. The power-down current comes from a
transient in which pd rises on the running loop, averaged from 4 ms to 8 ms,
because ncas discharges slowly through its diode at 85 C. The figures are
from the sign-off run above.

.. image:: plots/wake.png

Trimming the current
--------------------

The untrimmed output current follows the sheet resistance of res_high_po
through R1, and the trim changes R1 in eight steps. R1 is the resistance
between M1's gate and nb. It is made of four fixed segments (W 1.695 um,
L 12.5 um) from nb up to the first tap, and seven equal trim units
(W 6.38 um, L 12.5 um, each 1/18 of the untrimmed R1) from there up to nin.
The loop current flows through the whole string at every code, and a tree
of nfet_01v8 switches, one level for each pin, connects one of the eight
taps to M1's gate. The tree carries no current, so its on-resistance and
its drift over temperature make no error. Every unit has the length of R1's
segments, so the poly heads, which have no temperature coefficient in the
kit's models, keep the same share of each resistance and the temperature
slope of R1 does not move with the code.

The pins read as a signed code in two's complement, with trim2 as the sign
bit. The table gives the current of each code at 27 C and 1.8 V, with the
process and passives of three sign-off corners, from the trim testbench of
the release run:

.. include:: trim_codes.rst

Code 0, with every pin on vss, selects the untrimmed R1, and the locked rows
of the specification are judged there. Each count up takes one unit out of
R1 and raises the current by one step. The step grows towards the high codes
(5.7 % to 9.1 % over the table), because the current falls about as R1 to the
power -1.25 and a unit is a larger share of a smaller R1.

To trim a part:

1. At 27 C and 1.8 V, measure one output at code 0, with the output at
   1.2 V.
2. Pick the code whose current is nearest 10 uA. Either measure every code,
   or scale the code-0 current by the ratios of the column of the table
   above whose code-0 current is nearest the part's.
3. Hold the code on the pins: tie each pin to vss or vdd, or drive it from
   a static register. Do not change the code while the receiver runs,
   because each change steps M1's gate and the outputs settle again
   through the filter.

The trim testbench (``python3 -m zebias.trim``, the bench "trim" of
``signoff/zebias.toml``) does this at every sign-off corner. It runs every
code at 27 C and 1.8 V, picks the code nearest 10 uA, and then sweeps the
temperature from -40 C to 85 C at that code and the corner's own supply.
The untrimmed drift below is the temperature row at code 0, and the trimmed
drift is the same figure at the picked code:

.. include:: trim_results.rst

The trim also takes out most of the temperature tilt of the resistor
corners, because that tilt comes through R1's value: the worst drift falls
from 2.12 % untrimmed to 1.34 % trimmed, under the 1.5 %
of the stretch row. The stretch row of the specification is still judged at
code 0.

Each pin has a keeper: a weak nfet_01v8 (W 0.42 um, L 8 um) from the pin to
vss, gated by the pin's own inverter, so it holds an open pin on vss and
turns off when the pin is driven high. A gate of W 3 um, L 3 um from the pin
to vss keeps an open pin low while the supply ramps. A source that holds a
pin at vss or vdd through 1 kohm supplies at most 0.0036 nA
(pin_current), and with every pin left open the highest pin stays within
1e-11 mV of vss (open_pins). A plain pull-down in place of the keeper would
draw microamps from a pin held high.

The trim rows of the table above are the project's own. trim_range_low and
trim_range_high hold the codes of least and most current on either side of
10 uA, trimmed_current the picked code within 4 % of 10 uA, and
trimmed_temperature its drift within 1.5 %. The stack margins and the loop
gain are judged at every code at every corner, and the start-up at codes -4
and +3 at ss_cold and ff_hot on both ramps. model_trim holds the model's
current within 0.5 % of the transistors' at every code.

The model
---------

``model/zebias.va`` is a behavioural Verilog-A model of the two outputs for
system simulations of the LNA and VCO bias. ``make model`` compiles it with
OpenVAF to ``build/model/zebias.osdi``. Each output current is

.. math::

   I = inom\,trim(code)\,(1 + tc1\,\Delta T + tc2\,\Delta T^2)\,
       (1 + ksup\,\Delta V + ksup2\,\Delta V^2 + ksup3\,\Delta V^3)\,
       (1 + kout\,(V_{out} - vref))\; on(V_{dd})\; a\; \tanh(V_{out}/vknee)

with :math:`\Delta T = T - tnom` and
:math:`on(V_{dd}) = 1/(1 + e^{(vdd\_half - V_{dd})/vdd\_edge})`. The running
state :math:`a` follows :math:`1/(1 + e^{(V_{pd} - V_{dd}/2)/pd\_edge})`, 1 with
pd low and 0 with pd high, through a first-order lag of time constant
wake_lag, which the model bench fits so that the model's 90 % wake time is
the transistors' (:math:`wake\_lag = t_{90}/\ln 10`). The supply current and
the noise take the same factor. At dc,
:math:`\Delta V = V_{dd} - vnom`. For ripple, the share supply_share of
:math:`\Delta V` passes a single pole at supply_pole, which stands for the
filter, and the rest passes directly. Each output also carries
:math:`cgate\,dV_f/dt`, where :math:`V_f` is the supply through the same
pole, and :math:`csup\,dV_{dd}/dt`. cgate can take either sign. It stands
for the ripple that reaches the core ahead of the filter through the gates
of the trim switches that sit on vdd, and csup for the feedthrough of the
supply to the sinks' gates. A third term, :math:`cfast\,dV_h/dt`, where
:math:`V_h` is the supply high-passed at fast_pole, follows the ripple's
rise above 1 MHz, which is steeper than one capacitance gives once the grown
CF holds ng. With S the slope of the output
current against the supply at the operating point, each output's ripple is

.. math::

   \frac{I}{V_{dd}}(f) = S\left(1 - supply\_share
       + \frac{supply\_share}{1 + jf/supply\_pole}\right)
       + \frac{j2\pi f\,cgate}{1 + jf/supply\_pole} + j2\pi f\,csup
       + j2\pi f\,cfast\,\frac{jf/fast\_pole}{1 + jf/fast\_pole}

Each output has the capacitance cout to vss. The model draws
:math:`idd\,(1 + idd\_tc\,\Delta T)\,on(V_{dd})` from the supply. The
defaults are tnom = 27 C, vnom = 1.8 V and vref = 1.2 V.

The instance parameter code is the trim code that the pins trim0 to trim2
read, from -4 to +3 (0 by default, the untrimmed current). trim(code) is the
ratio of the current at that code to the untrimmed current, one parameter
for each code (trim_m4 to trim_m1, trim_0, trim_p1 to trim_p3). trim_0 is
always 1. The ratio scales the whole current, because the trim moves R1
alone and the mirror and sinks copy the loop's current: at codes -4 and +3
the transistors' supply and output terms stay within 0.04 % of the
untrimmed ones.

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
the current. Each noise power is multiplied by trim(code), so the densities
follow its square root. Between codes -4 and +3 the transistors' densities
move as the ratio to a power of 0.4 (white) to 0.9 (flicker), and the
square root holds them within 10 % over 1 Hz to 10 MHz at tt, where the
full ratio would miss by 15 %.

The model testbench (``python3 -m zebias.model_bench``, the bench "model" of
``signoff/zebias.toml``) fits the model at each sign-off corner, with the
drawn cells extracted. It sweeps the transistors over temperature at the
corner's supply, over supply, output voltage (0 V to the supply) and a
falling supply (1.98 V to 0.6 V) at the corner's temperature, runs
``.noise`` on one output and on the difference of the two, and runs ``.ac``
of the output current against the supply and against the output voltage. It
also starts up one copy of the transistors at every trim code from a 1 us
supply ramp, at the corner's temperature and supply with the outputs at
1.2 V, and takes each settled current from the end of a 100 us transient
integrated with gear. It fits the terms with scipy's least squares, then
runs the compiled model the same way and prints the largest differences
(the model rows of the table above). Note the following about the fit:

- The difference of the two outputs holds only their own noise, which
  separates the own and shared terms.
- The cubic supply term is held to the slope of the ``.ac`` run at the
  corner's supply, so that the model's small-signal ripple starts where the
  transistors' does.
- supply_share is held at 1, so the whole supply term passes the filter as
  it does in the core. A smaller share gives exactly the ripple of a share
  of 1 with cgate larger by
  :math:`S\,(1 - supply\_share)/(2\pi\,supply\_pole)`, so the two cannot
  be fitted apart. If you set a smaller share by hand, lower cgate by that
  amount to keep the ripple.
- vdd_edge is bounded so that the turn-off factor takes less than 1e-5 of
  the current at 1.62 V, and never disturbs the operating range.
- Each trim ratio is the settled current at its code over that at code 0,
  averaged over both outputs. The model_trim row compares the model's
  settled currents with the transistors' at every code. A run fails when a
  current moves by more than 0.01 % over its last 10 us, or when the table
  does not rise with the code.
- The testbench fails, and prints no figure, when a simulation or a fit
  fails, a table is missing or garbled, or the fitted current, or the
  settled current at any code, lies outside 5 uA to 20 uA, which means that
  the transistors did not run.

``model/zebias_corners.lib`` holds one model card for each sign-off corner,
written by ``model/cards.py`` from the same run. To use the model in
ngspice::

   .include model/zebias_corners.lib
   nbias vdd 0 lna_bias vco_bias rx_off zebias_tt code=0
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
- The trim table is fitted at the corner's temperature, and the code moves
  the temperature slope (tc1 is -107, 74 and 274 ppm/K at codes -4, 0 and
  +3 at tt). Away from that temperature a trimmed current can miss the
  transistors' by up to 1.5 % (the tt card at -40 C and code -4 or +3).
- The supply current does not follow the code. The transistors' moves by
  -24 % to +30 % between codes -4 and +3 at tt.
- Its wake after pd falls is one exponential fitted at the 90 % point, so it
  settles to 1 % later than the transistors (about 2 wake times against
  1.4), and it turns off with the same lag, where the transistors' clamp
  of the sinks' gate turns them off within a microsecond.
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
- At 1.62 V the turn-off factor adds a slope of its own to the supply term
  (up to 0.026 %/V at sf_reslow_cold), so the model's low-frequency ripple
  is 2 % to 3 % above the transistors' at sf_reslow_cold and sf_reslow_hot.
  Near 200 kHz, where the filtered and direct parts of the ripple almost
  cancel, this grows to 2.4 dB.
- Noise does not follow the current inside the operating range, and the
  model has no mismatch between the two outputs.

Layout
------

``make layout`` runs ``layout/zebias_layout.py``, one klayout.db script, and
writes the GDS of the five leaf cells and of the macro to ``build/gds/``,
with a PNG of each beside the script. The GDS is built, never committed.
Every size is the schematic's. Every cell and the macro are clean in Magic
DRC and the kit's KLayout DRC deck, and match their schematics in netgen LVS
(the signoff run of ``signoff/zebias_layout.toml``, which also runs one
planted open strap in the macro and one planted dummy-gate slip in the core,
and catches both by LVS).

- zebias_core: M1 and M2 form one common-centroid row of equal units with a
  shorted dummy at each end, and R1's segments lie side by side with
  shorted dummies. The seven trim units are one array of equal segments
  with a shorted dummy at each end, across the top of the cell beside MD,
  and R1's segments sit under its right end. The tap tree is a row of
  two-finger switches under the units, with each pin's inverters in gaps of
  that row in n-wells of their own, and the keepers and gate capacitors in a
  row above the vss track.
- zebias_mirror: MP0, MP1, MP3 and MP4 are eight fingers each of W 18.75 um,
  L 3 um, as drain-sharing pairs in two equal rows ordered ABCD DCBA, so
  that every device has its centroid at the middle, with a shorted dummy
  finger at each row end, in one n-well with an n-tap ring on vdd.
- zebias_startup: the sense and the kick in one NMOS row, and the weak
  pull-up above the tracks in its own n-well under the vdd tap.
- zebias_filter: the string's equal res_high_po segments with shorted
  dummies, RF beside them, and CF as a 2 x 2 array of cap_mim_m3_1 units.
- zebias_sinks: MS1 and MS2 as four units each of W 11.75 um, L 6 um, in
  drain-sharing pairs A B B A in one diffusion with a shorted dummy at each
  end, and MSC1 and MSC2 beside them, A B B A.
- zebias: the filter, the sinks, the core and the mirror stacked 2 um apart
  from the bottom, with the start-up to the right of the mirror. The
  inter-block nets nd, nin, S, ncas and nb run on met3 buses up a channel
  at the left edge, with a met2 spur into each leaf's port; nd and nin
  cross straight to the start-up, and ng rises on met4 from the filter's
  top-plate strap to the sinks. A met4 spine at the right joins every vss
  rail, and a met4 strap along the top edge joins the mirror's n-tap ring
  and the start-up's vdd rail. The trim pins come in from the left edge on
  met4 straps over MD to met3 pads in the core, and a short met2 strap
  feeds the core's vdd from the mirror's n-tap ring.

.. list-table::
   :header-rows: 1
   :widths: 14 18 10 40

   * - Cell
     - Size
     - Area
     - Pins (metal)
   * - zebias_core
     - 81.30 um x 43.65 um
     - 3548 um2
     - nin, nb, nd, S, ncas, vdd (met2), trim0, trim1, trim2 (met3), vss (met1)
   * - zebias_mirror
     - 67.59 um x 44.94 um
     - 3038 um2
     - nd, nin, S, ncas (met2), vdd (met1)
   * - zebias_startup
     - 22.38 um x 22.44 um
     - 502 um2
     - nin, nd, byp (met2), pd (met3), vdd, vss (met1)
   * - zebias_filter
     - 87.78 um x 44.27 um
     - 3886 um2
     - S, nb (met1), ng (met4), byp, vdd (met2), pd (met3), vss (met1)
   * - zebias_sinks
     - 85.36 um x 19.05 um
     - 1626 um2
     - out1, out2, ng, ncas (met2), vss (met1)
   * - zebias
     - 97.97 um x 161.69 um
     - 15841 um2
     - vdd, vss, iout1, iout2, trim0, trim1, trim2, pd (met4)

The macro takes 0.0158 mm2 of the 0.02 mm2 that the plan budgets. The
extracted capacitance of nd, which the start-up budget holds under 20 pF, is
6.61 pF to 7.50 pF, highest at ss_cold, on the mirror alone (mirror_nd_cap).

.. image:: ../layout/zebias.png

.. image:: ../layout/zebias_core.png

.. image:: ../layout/zebias_mirror.png

.. image:: ../layout/zebias_startup.png

.. image:: ../layout/zebias_filter.png

.. image:: ../layout/zebias_sinks.png

What is not met
---------------

- The stretch row temperature_stretch (1.5 %) is missed. Its best figure is
  2.12 % at sf_reslow_cold, and 1.63 % at ff_hot, the worst locked corner.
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
- At the eight fs crossings, outside the sign-off corners, the supply
  sweep at -40 C reads 11.25 % and 29.08 %, and one floor sweep 0.855 V,
  from points that ngspice solved only by its transient fallback after
  Newton iteration, gmin stepping and source stepping failed. The tap
  tree's switches have little overdrive there. Wider switches removed the
  fallback in a schematic trial and are not yet drawn, so the case stands
  on the pending list.
- The trimmed temperature drift is met at every sign-off corner
  (trimmed_temperature, see "Trimming the current"), but the locked stretch
  row is judged at the untrimmed code, where it is missed as above.
