Design failures
===============

Each failure met while the circuit was built and drawn, with its cause and its
fix. The circuit failures were seen on the schematic in ngspice, and the
layout failures in the signoff checks of the drawn cells.

Start-up pull-up rejected by the model
--------------------------------------

The weak pull-up of the start-up circuit, a pfet_01v8 of W 0.42 um and
L 20 um, stopped every run at ss with a BSIM4 parameter error (pclm below
zero). The ss card of that bin gives a negative pclm. The pull-up is
W 0.5 um, in a bin whose card is valid at every corner.

First cut drifted by -0.1 %/K
-----------------------------

The first sizes (M1 W 2 um, tap 2/16) moved the output by 8.8 % at tt over
-40 C to 85 C. The sinks sit well below their cross-point, where a
millivolt of gate moves the current by more than 1 %, and a tap of 2/16
added far more negative slope than the sinks' rise needed. The tap was
scanned with ``make tune`` and is now 1/29.

Resistor corners tilted the outputs apart
-----------------------------------------

With M1 at W 2 um, ss_cold and ff_hot drifted in opposite directions, by
about 0.06 %/K apart, and one of them always missed the row. The
resistor-dependent part of V(nb) grows with M1's overdrive. M1 is W 4 um,
which lowers its overdrive, and R1 was shortened from 100 um to 71 um to
keep the current. The gap between the two slopes fell to about 0.04 %/K.

Start-up took 20.6 us at ss_cold
--------------------------------

With RF at the planned 1.3 Mohm, start-up at ss_cold with the 1 us ramp took
20.6 us against the 20 us limit. The gates of the two sinks add about 2 pF
to CF, so the filter's time constant was about twice the planned one. RF is
0.65 Mohm.

Noise rose with a small CF
--------------------------

With CF cut to 0.5 pF to shorten start-up, the noise row read
13.8 pA/rtHz, close to the limit, because the filter's corner moved up to
about 100 kHz. CF is about 1.46 pF (27 um by 27 um), which brings
the worst corner to 11.4 pA/rtHz while start-up stays at 10.5 us.

Loop gain from a transient step drifted
---------------------------------------

The first loop-gain measurement injected a current step during the
transient run and read 0.29, with different values for up and down steps.
The response to the step was mixed with the loop's own slow settling, which
the transient had not finished. The dc bench now takes the loop gain from a dc step about the
settled point, on a copy of the circuit fed from a dc supply, and reads
0.0015 at tt and 0.033 at ff_hot.

Supply row missed at the slow, low-resistance crossing
------------------------------------------------------

At ss with res_high_po at its low corner and -40 C (the ss_reslow_cold run
of ``make crossings``), the supply deviation was 4.1 %, above the 1.5 %
limit. The MP3 stack, which feeds MD and the string, had 7 mV left at
1.62 V, so MP3 left saturation at the low end of the sweep. The mirror is
W 75 um, L 1.5 um (W/L 50, a lower VSG), MD is W 30 um (a lower VGS) and MC2
is W 1 um (it takes the headroom that M2 does not need). The same run now
gives 1.11 %, with 70 mV on the MP3 stack.

A stuck start-up voided its rows instead of failing them
--------------------------------------------------------

When an output ended under 5 uA, the start-up measurement printed the
failure line and exited with an error, so the sign-off saw no figure and
reported the start-up rows as not measured rather than failed. The planted
fault with the start-up sense on nb showed it, since the fault check needs a
row that goes from pass to fail. The measurement now exits cleanly with the
final current printed, and the failure line stays in the run's log, so the
startup_final rows fail on the measured current.

MC2 left saturation at 85 C and low supply
------------------------------------------

At 1.62 V and 85 C with res_high_po at its low corner, the MC2 stack read
-40 mV at tt, -73 mV at sf and -101 mV at ss (``make crossings``). MB,
W 0.5 um and L 3 um, ran at about 0.9 V of overdrive, so ncas rose with
temperature by about 1.6 mV/K while the mirror diode left less room. MB is
W 0.5 um, L 1.5 um, and MC2 is W 4 um for a lower Vdsat. With the lower ncas
the sinks lost drain voltage, so MSC is W 40 um, whose VGS sits near its
threshold. The worst stack now keeps 88 mV over the 40 crossings.

Supply row missed at fs with res low
------------------------------------

At fs, -40 C, 1.62 V with res low, the supply deviation was 1.63 % with
49 mV on the MP3 stack. V(S) sits one MD diode above nb, and MD ran at a
threshold near its cold, slow value. MD is now four fingers of W 30 um at
L 3 um, which has a lower threshold than L 1.5 um, and the figure fell to
0.87 %. The long mirror of the third attempt brought it to 0.32 %.

Temperature row over mismatch at the resistor corners
-----------------------------------------------------

At fs, -40 C, 1.98 V with res high, the temperature deviation was 2.41 %
nominal and up to 3.22 % over 30 mismatch samples. The sinks sit below
their cross-point, where every millivolt of gate moves the current by about
1.3 %, and the resistor corners tilt the gate in opposite directions.
Enlarging one group at a time showed that the spread of M1 against M2 came
first and the mirror second. M1 is four units of W 4 um, L 3 um (M2 eight),
which halves the area term and lowers M1's overdrive, the mirror is
W 150 um, L 3 um, and the tap was retuned. The worst sample over the sign-off
corners now reads 2.51 %.

Segmented resistors simulated high
----------------------------------

R1 drawn as four equal segments of the single 71 um resistor of the
schematic simulated 5.0 % higher, and RF drawn as twenty segments 2.5 %
higher, because the kit's model adds the head resistance of every instance
and the heads have no temperature coefficient. The schematics now list the
segments as drawn, and R1's length was set again with the segments in place.

Device probes lost in the extracted netlists
--------------------------------------------

Once the core and the start-up were simulated from their extracted netlists,
the dc bench's probes of M2, MC2 and the kick by instance name found nothing,
because the extraction renumbers the devices. The bench now reads Vdsat and
the currents from replicas of those devices, biased by voltage-controlled
sources at the drawn devices' node voltages, which the extraction keeps.

Planted R1 fault no longer reached the simulation
-------------------------------------------------

Once the core was drawn, the planted fault that narrows R1 in the schematic
no longer applied to the present netlist, and a narrowed schematic alone
would only fail LVS, since the sign-off simulates the extracted core. The
fault now narrows R1 in the schematic and in the layout script alike, and the
sign-off rebuilds the layout of its copy before it runs iout_typical.

Latch-up spacing at the wide threshold diode
--------------------------------------------

Magic's rule LU.2 (n-diffusion within 15 um of a p-tap) failed at the far
side of MD once its fingers grew to W 30 um at L 3 um. The core has a second
p-tap strip on the far side of MD, tied to the vss track.

Filtered noise term flat in the model
-------------------------------------

The first model wrote the shared gate noise on an internal node as
``I(gate_noise) <+ ...`` with a ``ddt()`` term for the filter pole. The
compiled model gave the right AC response, but in ``.noise`` the term came
out unfiltered at every frequency. The node's branches are now written
against vss (``I(gate_noise, vss)``), and .noise then follows the pole.

Noise fit with 1/f flicker terms
--------------------------------

The first noise fit took both flicker terms as exactly 1/f. At tt it met the
transistors within 3 % at 100 kHz but missed them by 22 % at 1 Hz and 12 %
at 250 Hz, because the kit's flicker noise falls as about f^-0.85. Each
flicker term now has its own fitted exponent, and the fit then meets the
transistors within 1 % from 1 Hz to 10 MHz at every sign-off corner.

Linear supply term of the model
-------------------------------

With a linear supply term the model missed the transistors by 0.14 % at
ss_reslow_cold, just under the 0.15 % of the model_supply row, because the
mirror's output conductance bends the current near 1.62 V. A quadratic term
brought this to 0.073 %, but its slope at a corner's own supply missed the
small-signal slope of the transistors by 9 % at sf_reslow_cold (1.62 V),
the end of the fitted range. The supply term is now cubic, with its slope at
the corner's supply held to that of the ``.ac`` run.

Turn-off term inside the supply range
-------------------------------------

Fitted freely to the falling supply sweep, the logistic turn-off term took
an edge of 107 mV at tt and cut the current at 1.62 V by 0.65 %, so the
model's supply error rose from 0.005 % to 0.65 %. The edge is now bounded so
that the term takes less than 1e-5 of the current at 1.62 V.

Ripple feedthrough of the wrong sign
------------------------------------

The first ripple term was a capacitor from the supply to each output, which
takes current out of the output as the supply rises. The transistors' output
current rises instead, because the supply reaches the sinks' gates, so the
fit drove the capacitor to zero and missed the ripple by a factor of 20 at
10 MHz. The term is now a current of csup times dV(vdd)/dt into each sink.

Outputs rang under trapezoidal integration
------------------------------------------

At ss_cold the dc bench, with each output on an ideal 1.2 V source through
an ammeter, read 9.24 uA where the settled current was 9.12 uA. Trapezoidal
integration rang on the outputs at two time steps per period, about 2 % and
growing, while ng, nb and S stood still, and the supply current had been
averaged over 9 us, which hid it. Every transient bench now integrates with
gear and reads each settled figure at one point, and the settle_time row
fails any ringing.

Wide dummy strap beside a gate pad
----------------------------------

The first drawn sink pair tied each dummy gate to its outer column with one
met1 block over the whole dummy. The block is wide metal, which needs
0.28 um to the next gate pad, and the DRC decks flagged it. Each dummy gate
is now tied by a bent strip, from the outer column up to the gate pad and
across it; the drawn mirror ties its dummies the same way.

A merge dropped the sinks' cell
-------------------------------

Merging the drawn mirror into the layout script lost the last line of
``draw_sinks``, ``return canvas.cell``, so the script crashed before it
wrote the sinks' GDS. The line is back, and ``make layout`` draws every cell
in one run, so such a loss stops the build.

Planted mirror fault lost its reach
-----------------------------------

The planted mirror fault narrowed MP4 in the schematic alone. Once the
benches simulated the extracted mirror, they ran the full-width MP4 of the
layout, and model_noise would no longer have moved. The patch now narrows
MP4 in the schematic and in the layout script together, and the fault's
build step draws the layout again, as the R1 fault does.

Macro buses short of their via2
-------------------------------

The first macro ended each met3 bus at the edge of its last met2 spur,
0.06 um past the via2, under the 0.065 um by which met3 must enclose a
via2. Magic and the kit's KLayout deck each flagged the twelve bus ends.
Each bus now ends half its width, 0.2 um, past the centre of its last spur.

Trim switches in the path of Iin
--------------------------------

The trim was first planned as a stage per bit that routes Iin through its
unit or around it, so that three closed nfet_01v8 switches sit in the path
at every code. At ss_cold those switches sit near 0.70 V, and a switch of
W 10 um, L 0.15 um with its gate at 1.62 V measured 525 ohm at 0.65 V and
1.02 kohm at 0.70 V (schematic, ``signoff sim`` on a scratch deck), against a
tenth of a step of about 90 ohm. Its resistance also rises steeply towards
the cold end, which would tilt the temperature row. The switches now select
which tap of the string drives M1's gate. The string carries Iin at every
code, and the tap tree carries no current, so its resistance makes no
error.

Trim steps of 12 % at the top of the range
-------------------------------------------

The first trim used units of 1/14 of R1, for R1 from 0.79 to 1.29 of its
untrimmed value. At the low end of R1 the output current moved by 12 % a
code at tt (schematic), so half a step was 6 %, over the 4 % of the
trimmed_current row. The output falls about as R1 to the power -1.25 here,
not -1.05 as planned, and an additive step is a larger share of a small R1.
The units are now 1/18 of R1, for R1 from 0.83 to 1.22, which still brackets
10 uA at ss_reslow_cold, and the step is 5.5 % to 9 %.

MC2 squeezed at the code of most current
----------------------------------------

At code 3 the loop current rises by up to 1.45, which raises both MP0's
gate drive and ncas. With MB at W 0.5 um, MC2 kept 11.7 mV at
sf_reslow_hot and 46 mV at ss_reslow_cold (schematic, dc bench at code 3).
MB is W 0.65 um, which lowers ncas by about 40 mV. The smallest stack
margin over every code at the eight sign-off corners is then 87 mV (MC2,
sf_reslow_hot, code 3), and M2 keeps 93 mV at ss_cold, code -4
(schematic).

Ripple through the trim switches
--------------------------------

Once the trim was in the core, model_ripple missed at 5 of the 8 sign-off
corners, by up to 14.1 dB at sf_reslow_hot_high_supply (extracted cells).
Seven switches of the tap tree have their gate at vdd, and their gate
capacitance couples the supply ripple into R1's taps and the tap tree,
ahead of the filter. At tt that turns the output's ripple from -22 degrees
to -84 degrees at 100 kHz (schematic), and on the extracted cells the
response dips to a notch near 100 to 200 kHz that a share of the supply
term through one pole cannot follow. The model now carries a signed
feedthrough cgate of the supply through the filter's pole. Its fitted value
runs from -50 fF to +54 fF over the corners, and model_ripple reads
0.29 dB to 2.38 dB.

DC sweeps five times slower with the tap tree
---------------------------------------------

With the tap tree in the core, the temp, vout and floor testbenches took
about five times as long (58 s against 11 s for the slowest corner of the
temp testbench, ``signoff sim`` at eight corners). At ss_cold nearly every
point of the temperature sweep fell back to gmin and source stepping. The
switches pass M1's gate voltage, about 0.7 V, with little overdrive, so
their conductance changes steeply with the node voltages while Newton
iterates. Wiring M1's gate straight to the tap restored the old time, while
switches of W 10 um or L 0.5 um, a 10 nA bleed on M1's gate, rshunt and a
larger gmin did not help. The circuit is kept, and the sign-off runs take
longer.

At the fs crossings at -40 C the same sweeps went further: at a few points
gmin and source stepping failed too, and ngspice took the point from its
transient fallback, which read 11.5 uA where the neighbours read 8.9 uA,
with the two outputs unequal. The supply row read 11.25 % and 29.08 % there,
and one floor sweep 0.855 V. Dynamic gmin stepping starts from 1 mS on every
node, more than the three series switches of the tree conduct at fs and
-40 C (3.3 kohm to 38 kohm each), so it pulls M1's gate away from its tap.
Switches of W 20 um removed the fallback in a schematic trial. They are not
drawn yet, and the case is on the pending list.

Follower on S left the gate off at the release
----------------------------------------------

The first fast path had the follower's gate on S (W 2 um, L 1 um). With the
bypass closed, the follower's leftover current flows into the tap, whose
Thevenin is about 30 kohm, and when byp fell that current stopped, so the
gate was 1.1 mV (ss_cold) to 4.0 mV (ff_hot) off its settled value and
settled on the slow pole (schematic, ideal release at 8 us). S sits one MD
threshold over nb, so a follower from S at the tap still runs at about half
of MD's current density. The follower's gate is now three segments under S
and the follower is W 1 um, L 3 um. The gate then stays within 0.3 mV of its
settled value at the release, and the follower still cuts the time to 90 %
by 0.2 us to 0.3 us at every corner against the bypass alone.

Timer copy and capacitor
------------------------

The first timer released 1.5 us after the kick. Its copy of the loop
current, a pfet_01v8 of W 0.42 um and L 8 um, carried 1/17 of a mirror
finger at tt and 1/9 at ss_cold instead of the 1/119 of its geometry,
because a narrow pfet has a lower threshold. Its capacitor, an nfet gate,
holds little charge under the threshold, where most of the ramp lies, and
the sizes given to a later run were lost because ``--at`` with commas
sweeps one parameter (a second ``--at`` is needed for a second one). The
copy is now W 1.5 um, L 20 um, which keeps 1/38 to 1/34 of a finger at
tt, ss_cold, ff_hot and ss_reslow_cold, and the capacitor is MIM.

Loop held at high current at low supply
---------------------------------------

On the 1 ms ramp at ss_cold, and in the supply dip to 1.2 V at tt and
ff_hot, the loop sat with nd near vss and the outputs at up to 111 uA
(280 % at tt in the dip) for as long as the supply stayed under about 1.5 V
(schematic, with and without the fast path). nin then rises near vdd, where
the tap tree's nfet switches, with their gates on vdd, cannot pass a tap, so
M1 loses its gate and M2 holds nd down. Before the fast path the case was
hidden: the loop left it before the ramp reached 1.62 V, and the gate's fast
pole recovered in a few microseconds. With CF grown, the gate holds the
state's voltage on a pole of about 14 us. A pfet from nin to M1's gate,
gated by nd, now drives M1 whenever nd falls that far (three sizes tried:
W 0.42 um L 1 um on nd, W 1 um L 1 um on vss, W 4 um L 0.5 um on nd, the
last kept). It takes the dip at tt from 78 us back to 2 us and the peak
current there from 280 % to 7 % over its value, but on the 1 ms ramp at
ss_cold the loop still kicks about 70 times under 1.5 V, and after the dip
the gate still recovers on its slow pole at the four sf crossings. There the
loop still leaves its regime at 1.2 V without firing the kick: nd falls by
about 0.4 V, nb and the tap swing by up to 90 mV (sf_reslow_hot) and 220 mV
(sf_reslow_cold), and the gate, which integrates the tap through RF, ends
6.8 mV and 41 mV high when the supply returns (the dip testbench with the
inner nets saved, all five cells extracted). The collapse detector below
repairs both.

Supply coupling onto the ng plate from the vdd strap
----------------------------------------------------

With the CF plates drawn 3 um under the met4 vdd strap, the macro's
extraction had 3.07 fF from vdd to ng, and macro_ripple_1m read 1.006 %/V at
ss_cold against 1 %/V. Taking that capacitor out of the extracted netlist
gave 0.99 %/V, and 10 pF more on ng gave 0.86 %/V, while 2 pF on ncas did
nothing at 1 MHz. A vss line on met4 now runs between the plate and the
strap, tied down to the met3 sheet. The coupling is 1.21 fF and the row
reads 0.992 %/V at ss_cold.

Re-arm detector on a sagging loop current
-----------------------------------------

The first re-arm for the supply dip compared nd with a fixed point. An nfet
of W 1 um, L 1 um, gated by nd, held a node low against a pfet copy of the
loop current (W 0.42 um, L 20 um) and reset the release timer when nd fell.
At sf_reslow_cold the timer never released (dip testbench, start-up
schematic, other cells extracted), because nd runs at 0.416 V there, under
the slow nfet's threshold at -40 C. The cause is in the premise. In the dip
the loop current does not sag, since the mirror diode keeps its Vsg (1.18 V
against 1.20 V running at sf_reslow_cold), and what collapses is the
headroom. nd falls to 0.02 V to 0.27 V, but while running it sits anywhere
from 0.416 V (sf_reslow_cold) to 1.02 V (ff_hot), and an nfet's threshold
moves against that window with temperature. The detector compares nd with
nin instead, with an nfet from the node to nd, gated by nin. While running,
nin stands at most 0.31 V above nd (ss_reslow_cold), where nd's height adds
body effect. In the dip nin stands 0.4 V to 0.95 V above an nd near vss.

Detector loading nd
-------------------

With that nfet at W 8 um, L 0.5 um and a pull-up copy of W 0.5 um, L 20 um
gated by nd, the dip and the 1 ms ramp met their rows at every corner, but
macro_ripple_1m rose from 0.992 to 1.046 %/V at ss_cold (make signoff, all
cells extracted). Capacitance from nd to vss turns into Vsg ripple on the
mirror: 130 fF more there added 0.23 %/V in a schematic trial, while
500 fF from nd to vdd took off only 0.004 %/V. Smaller devices (W 2 um,
L 0.5 um, and a copy of L 10 um) still read 1.008 %/V on the macro, part of
it from an nd line that the layout ran beside byp up to the copy's gate.
The pull-up's gate moved to nin, whose gate capacitance to the inverted
channel at vdd lowers the ripple, and the nd line went. A standard pfet
gated by nin carries only 0.33 nA at ss_cold and re-armed 14.5 us after a
collapse there, against the block row's 6 us (extracted start-up, with nd
pulled down at full supply), so the pull-up is a low-threshold pfet, with
79 nA there. With that pull-up a collapse at full supply at ff_hot no longer
asserted byp, because nin at 0.7 V leaves the pull-up strong at 1.98 V. A
real collapse comes with a low supply, which weakens it, so the block
testbench now dips its copy's supply to 1.2 V while it pulls nd down.
macro_ripple_1m now reads 0.920 %/V at ss_cold and the re-arm 4.7 us to
5.4 us (make signoff, with power-down in).

Pin inverters leaking in power-down
-----------------------------------

The first power-down schematic drew 149 nA from the supply at ff_hot with
pd high, against 100 nA (wake testbench, schematic). An operating point of
that state with every device's current printed put 37 nA in each of four
inverters: the pd inverter and the second inverter of each trim pin. Each
had an off pfet of W 0.84 um and L 0.15 um, which leaks 37 nA at ff and
85 C, where L 0.5 um leaks 3 pA. Every pin inverter is now L 0.5 um, nfet
and pfet alike so that the trip stays where it was, and the power-down
current is 0.35 nA at ff_hot (pd testbench, schematic).
