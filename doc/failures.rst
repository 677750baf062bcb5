Design failures
===============

Each failure met while the first circuit was built, with its cause and its
fix. All were seen on the schematic in ngspice.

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
