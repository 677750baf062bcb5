Device characterisation
=======================

The output current of Zebias depends on where the sinks' gate sits against the
temperature cross-point of the nfet_01v8, the gate voltage at which the drain
current is the same at -40 C and at 85 C, and on how that gate moves with
temperature. The gate comes from a Nagata core (M1 with R1) fed by a PMOS
mirror. The characterisation testbenches give you the device data to size
these three parts: the nfet cross-point against geometry and drain voltage,
the bare Nagata core against temperature, and the VSG of the PMOS mirror
diode. A second script then runs the whole reference on a short list of
variants, from which the final sizes were taken.

Every figure in this guide comes from schematic-level device runs with the
sky130A models of the PDK in ngspice 45, at the corner named with each table.
No layout parasitics are included. Every MOS instance has nf = 1,
ad = as = 0.29 um x W and pd = ps = 2 (W + 0.29 um). The temperature sweeps
run from -40 C to 85 C, and every temperature coefficient below is taken over
that 125 K span.

Running the characterisation
----------------------------

Run the characterisation from the repository root::

   make char

The make target calls::

   python3 benches/char/characterise.py --work build/char

PDK_ROOT must point at the folder that holds sky130A. The script types out its
decks, runs them with ``ngspice -b`` (at most four processes at a time, one
thread each), reads the wrdata files back and prints the tables. Decks, logs
and data stay in build/char, and the printed tables are also written to
build/char/characterisation.txt. A complete run takes about 15 s. The script
reports every finished deck and exits with a non-zero status when an ngspice
run fails or when a cross-point, a peak or a fit cannot be found.

NFET cross-point
----------------

Each geometry is held at a fixed VDS of 0.3 V or 0.6 V while VGS is swept from
0.3 V to 1.8 V in 1 mV steps at -40 C, 27 C and 85 C with the tt models. The
columns are defined as follows:

* VCP is the gate voltage at which ID(-40 C) = ID(85 C).
* VCP -40/27 and VCP 27/85 are the gate voltages at which the 27 C curve
  crosses the -40 C curve and the 85 C curve.
* J is the 27 C drain current at VCP divided by W/L. The sink current at the
  cross-point is J x W/L.
* Bow is the 27 C drain current at VCP relative to the common -40 C and 85 C
  current. It is the curvature that remains at the cross-point.
* TC is (ID(85 C) - ID(-40 C)) / (125 K x ID(27 C)) at the stated gate voltage.

Results at VDS = 0.3 V, tt:

======  ======  =======  ==============  =============  ======  =======  ==================  =====================
L (um)  W (um)  VCP (V)  VCP -40/27 (V)  VCP 27/85 (V)  J (uA)  Bow (%)  TC at 0.75 V (%/K)  TC at VCP-50 mV (%/K)
======  ======  =======  ==============  =============  ======  =======  ==================  =====================
1.5     0.8     0.918    0.926           0.906          12.157  +1.15    +0.460              +0.103
1.5     2       0.899    0.908           0.885          11.899  +1.36    +0.402              +0.105
1.5     4       0.891    0.901           0.876          12.100  +1.45    +0.378              +0.106
1.5     6       0.886    0.896           0.871          12.270  +1.50    +0.367              +0.108
1.5     10      0.882    0.892           0.867          12.220  +1.50    +0.356              +0.109
3       0.8     0.905    0.914           0.892          12.289  +1.25    +0.380              +0.097
3       2       0.883    0.892           0.869          12.025  +1.40    +0.342              +0.105
3       4       0.869    0.878           0.855          11.916  +1.42    +0.314              +0.111
3       6       0.860    0.869           0.846          11.803  +1.45    +0.293              +0.115
3       10      0.855    0.864           0.841          11.676  +1.45    +0.282              +0.116
6       0.8     0.878    0.886           0.866          11.063  +1.17    +0.302              +0.100
6       2       0.861    0.869           0.848          11.306  +1.27    +0.279              +0.109
6       4       0.852    0.860           0.839          11.493  +1.32    +0.264              +0.115
6       6       0.846    0.854           0.833          11.532  +1.32    +0.248              +0.116
6       10      0.843    0.851           0.831          11.515  +1.30    +0.238              +0.116
12      0.8     0.868    0.876           0.856          10.674  +1.12    +0.278              +0.102
12      2       0.855    0.862           0.843          11.164  +1.19    +0.261              +0.110
12      4       0.846    0.854           0.834          11.416  +1.26    +0.249              +0.116
12      6       0.842    0.849           0.830          11.546  +1.27    +0.235              +0.116
12      10      0.840    0.848           0.829          11.608  +1.23    +0.228              +0.115
======  ======  =======  ==============  =============  ======  =======  ==================  =====================

At VDS = 0.3 V the cross-point lies between 0.840 V (W 10 um, L 12 um) and
0.918 V (W 0.8 um, L 1.5 um), and the 27 C current at VCP is 1.12 % to 1.50 %
above the -40 C and 85 C current, which is the floor on the drift of a sink
run at this drain voltage.

Results at VDS = 0.6 V, tt:

======  ======  =======  ==============  =============  ======  =======  ==================  =====================
L (um)  W (um)  VCP (V)  VCP -40/27 (V)  VCP 27/85 (V)  J (uA)  Bow (%)  TC at 0.75 V (%/K)  TC at VCP-50 mV (%/K)
======  ======  =======  ==============  =============  ======  =======  ==================  =====================
1.5     0.8     0.947    0.947           0.947          15.141  +0.00    +0.463              +0.077
1.5     2       0.921    0.924           0.917          14.289  +0.32    +0.406              +0.082
1.5     4       0.913    0.916           0.907          14.453  +0.38    +0.382              +0.082
1.5     6       0.908    0.911           0.902          14.646  +0.40    +0.371              +0.083
1.5     10      0.903    0.907           0.897          14.551  +0.41    +0.361              +0.085
3       0.8     0.936    0.936           0.935          15.194  +0.05    +0.384              +0.071
3       2       0.905    0.907           0.902          14.210  +0.24    +0.347              +0.081
3       4       0.888    0.890           0.884          13.856  +0.28    +0.319              +0.088
3       6       0.878    0.880           0.873          13.659  +0.33    +0.299              +0.091
3       10      0.872    0.875           0.868          13.472  +0.34    +0.288              +0.093
6       0.8     0.900    0.901           0.899          12.935  +0.09    +0.306              +0.076
6       2       0.878    0.880           0.876          12.886  +0.19    +0.284              +0.087
6       4       0.868    0.869           0.865          12.990  +0.22    +0.269              +0.093
6       6       0.861    0.863           0.858          12.999  +0.25    +0.253              +0.094
6       10      0.858    0.860           0.855          12.960  +0.24    +0.244              +0.095
12      0.8     0.887    0.888           0.886          12.249  +0.08    +0.282              +0.080
12      2       0.871    0.872           0.869          12.578  +0.14    +0.265              +0.089
12      4       0.862    0.863           0.859          12.807  +0.16    +0.254              +0.094
12      6       0.857    0.858           0.854          12.939  +0.18    +0.240              +0.095
12      10      0.855    0.856           0.853          12.997  +0.17    +0.233              +0.094
======  ======  =======  ==============  =============  ======  =======  ==================  =====================

At VDS = 0.6 V the cross-point moves up to between 0.855 V and 0.947 V and the
bow falls to 0.41 % or less, so you should give the sink as much drain voltage
as the cascode allows. Long, wide devices have the lowest TC off the
cross-point (0.228 %/K to 0.233 %/K at 0.75 V for W 10 um, L 12 um), and 50 mV
below VCP every geometry still drifts by 0.07 %/K to 0.12 %/K. This slope
sets how closely the filter tap must place the sink gate on VCP.

Sink candidates at the corners
------------------------------

The candidates for the output sink are the grid geometries with
W x L >= 25 um2, together with W 4 um, L 8 um. They were run again with the ss
and ff models under the same conditions. The spread is VCP at ss minus VCP at
ff, and the tt columns repeat the tables above.

=======  ======  ======  =========  ==========  ==========  ==========  ===========  =========  ==========  =====================
VDS (V)  L (um)  W (um)  W*L (um2)  VCP tt (V)  VCP ss (V)  VCP ff (V)  Spread (mV)  J tt (uA)  Bow tt (%)  TC at VCP-50 mV (%/K)
=======  ======  ======  =========  ==========  ==========  ==========  ===========  =========  ==========  =====================
0.3      3       10      30         0.855       0.870       0.840       31           11.676     +1.45       +0.116
0.3      6       6       36         0.846       0.861       0.830       31           11.532     +1.32       +0.116
0.3      6       10      60         0.843       0.858       0.827       31           11.515     +1.30       +0.116
0.3      8       4       32         0.847       0.863       0.831       32           11.373     +1.29       +0.116
0.3      12      4       48         0.846       0.862       0.830       32           11.416     +1.26       +0.116
0.3      12      6       72         0.842       0.857       0.826       31           11.546     +1.27       +0.116
0.3      12      10      120        0.840       0.855       0.825       30           11.608     +1.23       +0.115
0.6      3       10      30         0.872       0.888       0.857       31           13.472     +0.34       +0.093
0.6      6       6       36         0.861       0.877       0.845       32           12.999     +0.25       +0.094
0.6      6       10      60         0.858       0.873       0.842       31           12.960     +0.24       +0.095
0.6      8       4       32         0.862       0.878       0.846       32           12.756     +0.21       +0.094
0.6      12      4       48         0.862       0.878       0.846       32           12.807     +0.16       +0.094
0.6      12      6       72         0.857       0.872       0.841       31           12.939     +0.18       +0.095
0.6      12      10      120        0.855       0.870       0.840       31           12.997     +0.17       +0.094
=======  ======  ======  =========  ==========  ==========  ==========  ===========  =========  ==========  =====================

VCP rises by about 15 mV at ss and falls by about 15 mV at ff for every
candidate, and the 30 mV to 32 mV spread does not depend on geometry. The three
best candidates are the L = 12 um devices (W 4, 6 and 10 um), which have the
lowest bow at both drain voltages. Of these, W 10 um, L 12 um has the W/L
closest to one, and you set the sink W/L as the output current divided by J.

Bare Nagata core
----------------

M1 has its gate on nin, its drain on nb and its source on ground. R1
(res_high_po, w = 1.41 um) connects nin to nb, and an ideal current Iin flows
into nin. This ideal source is used only for the characterisation. R1 l is
chosen so that V(nb) peaks against Iin at the given Iin at 27 C, which is the
plain case gm1 x R1 = 1. The script finds l from a sweep of 40 lengths between
4 um and 400 um at 27 C, rounds it to 0.01 um and then checks the peak again
(Peak column). R1 is the resistance measured at 27 C. Shift is V(nb) at 85 C
minus V(nb) at -40 C, dV(nb)/dT is that shift over 125 K, and Bow is the
largest deviation of V(nb) from the straight line through its -40 C and 85 C
values. All runs use the tt models, and R1 keeps its own temperature
coefficient.

======  ======  ========  =========  =========  =========  =================  ==========  ================  ========
W (um)  L (um)  Iin (uA)  R1 l (um)  R1 (kohm)  Peak (uA)  V(nb) at 27 C (V)  Shift (mV)  dV(nb)/dT (mV/K)  Bow (mV)
======  ======  ========  =========  =========  =========  =================  ==========  ================  ========
2       1.5     3         108.85     25.35      3.00       0.6234             -65.4       -0.523            -1.67
2       1.5     5         80.08      18.72      4.99       0.6487             -56.0       -0.448            -1.32
2       1.5     8         62.29      14.62      7.99       0.6743             -44.9       -0.359            -0.80
4       1.5     3         85.07      19.87      3.00       0.5896             -74.4       -0.595            -1.56
4       1.5     5         58.99      13.86      5.00       0.6125             -66.6       -0.533            -1.57
4       1.5     8         43.61      10.32      7.99       0.6346             -58.6       -0.469            -1.44
2       3       3         145.18     33.71      3.00       0.6442             -51.1       -0.409            -1.04
2       3       5         112.78     26.25      4.99       0.6728             -37.7       -0.301            -0.46
2       3       8         91.10      21.26      8.00       0.7041             -19.9       -0.159            +0.26
4       3       3         105.27     24.52      3.00       0.6045             -64.1       -0.513            -1.38
4       3       5         77.45      18.12      5.00       0.6290             -54.3       -0.434            -1.17
4       3       8         60.49      14.21      8.00       0.6535             -42.9       -0.343            -0.77
======  ======  ========  =========  =========  =========  =================  ==========  ================  ========

V(nb) lies between 0.590 V and 0.704 V and falls with temperature by
0.159 mV/K to 0.595 mV/K, that is by 20 mV to 74 mV over the range. The drift
is smallest for the narrow, long M1 (W 2 um, L 3 um) at the highest current,
where the bow is also smallest (+0.26 mV), because a higher current density
moves M1 toward its own cross-point.

The effective mobility exponent u of M1 is taken from a diode-connected M1 in
the tt sweep above. K is the square of the largest slope of sqrt(ID) against
VGS, VT is the gate voltage where the tangent at that point meets zero, and
u = -ln(K(85 C)/K(-40 C)) / ln(358.15 K/233.15 K).

======  ======  =================  ==============  =============  ====
W (um)  L (um)  K at 27 C (uA/V2)  VT at 27 C (V)  dVT/dT (mV/K)  u
======  ======  =================  ==============  =============  ====
2       1.5     149.33             0.559           -0.798         1.28
4       1.5     315.26             0.558           -0.765         1.24
2       3       74.59              0.544           -0.777         1.24
4       3       156.95             0.541           -0.782         1.30
======  ======  =================  ==============  =============  ====

The fitted exponent is 1.24 to 1.30 for all four M1 geometries, so this
simple fit separates the candidates by little, and the core's temperature
behaviour is taken from the bare-core table above and from the whole reference
below. The M2 to M1 ratio does not depend on u, because it follows from the
current ratio m = I(MP3)/Iin alone.

PMOS mirror diode
-----------------

Each pfet_01v8 is diode-connected with its source and body at 1.8 V, and an
ideal current of 5 uA or 8 uA is drawn from the drain. The worst case for
headroom is ss at -40 C:

======  ===  ======  ===============  ===============
L (um)  W/L  W (um)  VSG at 5 uA (V)  VSG at 8 uA (V)
======  ===  ======  ===============  ===============
3       10   30      1.249            1.282
3       25   75      1.198            1.224
3       50   150     1.165            1.188
6       10   60      1.252            1.285
6       25   150     1.201            1.227
6       50   300     1.167            1.190
12      10   120     1.253            1.286
12      25   300     1.201            1.226
12      50   600     1.167            1.190
======  ===  ======  ===============  ===============

At ss and -40 C the diode needs 1.165 V to 1.286 V. The length changes VSG by
4 mV at most, and going from W/L 10 to W/L 50 saves 84 mV to 96 mV of the
1.62 V ss_cold supply.

For reference, the same diodes at tt and 27 C:

======  ===  ======  ===============  ===============
L (um)  W/L  W (um)  VSG at 5 uA (V)  VSG at 8 uA (V)
======  ===  ======  ===============  ===============
3       10   30      1.139            1.178
3       25   75      1.077            1.109
3       50   150     1.036            1.064
6       10   60      1.146            1.185
6       25   150     1.083            1.115
6       50   300     1.041            1.070
12      10   120     1.148            1.187
12      25   300     1.085            1.116
12      50   600     1.043            1.071
======  ===  ======  ===============  ===============

At tt and 27 C the diode needs 1.036 V to 1.187 V, which is 0.10 V to 0.13 V
less than at ss and -40 C.

Whole-reference tuning
----------------------

The device tables fix the starting point, and the whole reference decides.
Run the scan from the repository root::

   make tune

The make target calls ``python3 benches/char/tune.py --work build/tune``. It
copies the project once for each variant into build/tune, resizes M1 and M2
(units of the same width), R1, MD, MC2, the mirror and the sink width in the
copy, types the string out again with ``cells/make_filter.py`` at the
variant's tap, and runs ``signoff sim signoff/zebias.toml temp`` at tt,
ss_cold and ff_hot. The Headroom column names the mirror, MD and MC2 sizes:
first is MD W 10 um, mirror W 60 um L 3 um, MC2 W 4 um L 1 um; second is
MD W 30 um, mirror W 75 um L 1.5 um, MC2 W 1 um L 1 um (see below).
All figures are from the schematic. The sinks are L = 6 um in every variant,
and f is the tap's share of the string from nb to S. The % columns give the
largest deviation of either output from its 27 C current over -40 C to 85 C
(the temperature row's figure), and the uA columns give the 27 C current.

====================  =========  =========  ====  =========  ========  ======  ===========  ==========  =======  ============  ===========
Variant               M1 W (um)  R1 l (um)  f     MS W (um)  Headroom  tt (%)  ss_cold (%)  ff_hot (%)  tt (uA)  ss_cold (uA)  ff_hot (uA)
====================  =========  =========  ====  =========  ========  ======  ===========  ==========  =======  ============  ===========
first                 2          100        2/16  6          first     8.83    9.75         5.81        8.61     7.80          9.87
tap_low               2          100        1/16  6          first     1.17    1.32         3.72        5.89     5.22          6.92
tap_low_wide_sink     2          100        2/32  10         first     1.08    1.94         3.41        9.99     8.92          11.67
tap_mid               2          100        2/29  10         first     2.05    2.93         2.81        10.43    9.33          12.15
m1_wide               4          71         2/32  10         first     5.91    6.92         3.86        6.06     5.44          7.02
m1_wide_tap_low       4          71         1/32  10         first     0.77    0.54         2.05        4.58     4.05          5.40
m1_wide_sink_22       4          71         1/29  22         first     0.49    1.33         1.64        10.43    9.31          12.22
first_choice          4          71         1/28  22         first     0.74    1.59         1.49        10.55    9.42          12.35
tap_2_of_57           4          71         2/57  22         first     0.62    1.46         1.57        10.49    9.36          12.29
tap_3_of_85           4          71         3/85  22         first     0.67    1.50         1.54        10.51    9.38          12.31
m1_wider              6          58         1/40  22         first     0.67    0.48         1.64        6.95     6.17          8.15
headroom              4          71         1/28  22         second    0.76    1.95         1.45        10.27    9.18          12.03
chosen                4          71         1/29  22         second    0.50    1.68         1.60        10.16    9.07          11.90
headroom_tap_30       4          71         1/30  22         second    0.43    1.42         1.75        10.06    8.98          11.79
headroom_tap_2_of_59  4          71         2/59  22         second    0.38    1.55         1.68        10.11    9.03          11.85
====================  =========  =========  ====  =========  ========  ======  ===========  ==========  =======  ============  ===========

The output is very sensitive to f. Going from 1/16 to 2/16 of the string
moves the coefficient at tt from nearly zero to about -0.1 %/K, because the
sinks sit well below their cross-point, where each millivolt of gate moves
the current by more than 1 % (see the sink bias point below). The resistor corners tilt the outputs in
opposite directions (res high toward a negative coefficient, res low toward a
positive one), and this tilt sets the deviation at ss_cold and ff_hot. An
exploratory ngspice run at tt with only the resistor corner changed, which the
scan script does not repeat, gave -0.034 %/K and +0.049 %/K for the
tap_low_wide_sink sizes, against about 0.01 %/K for the process corners alone.
Doubling M1's width lowers its overdrive, which shrinks the
resistor-dependent part of V(nb). The difference between the ss_cold and
ff_hot slopes falls from about 0.06 %/K (tap_low_wide_sink) to about
0.04 %/K (m1_wide_tap_low), so M1 is 4 um wide and R1 is shortened to keep
Iin near 6 uA.

The first headroom sizes left the MP3 stack (the mirror output that feeds MD
and the string) 7 mV at ss with res_high_po at its low corner and -40 C, and
the supply deviation there reached 4.1 %. The second headroom sizes give the
mirror W/L 50 at L 1.5 um (its VSG falls), MD W 30 um (its VGS falls) and MC2 a
narrow W 1 um (it takes the headroom that M2 does not need). They move the
output at every corner, so the tap was scanned again on the new base.

The chosen sizes (f = 1/29 on the second base) meet the temperature row at all
three corners, with the worst case at ss_cold (1.68 %). No variant tried on
the second base meets the 1.5 % stretch row at every corner. The taps only
trade ss_cold against ff_hot: 1/30 leaves 1.75 % at ff_hot, 1/28 leaves 1.95 %
at ss_cold and 2/59 leaves 1.68 % at ff_hot. On the first base 1/28 came
closest (1.59 %), but that base failed the supply row at the resistor corner
above.

Sink bias point
---------------

The chosen sizes do not bias the sinks at their cross-point. At tt the sinks'
gate (ng) sits at 0.677 V at 27 C and falls by 0.43 mV/K, and V(nb) falls by
0.41 mV/K, so most of that slope comes from the core itself. The cross-point
of MS (W 22 um, L 6 um) at its VDS of 0.40 V is 0.854 V, so the sinks run
about 180 mV below it. There a fixed gate would give MS a coefficient of
+0.53 %/K, and each millivolt of gate moves its current by 1.26 % at 27 C.
The falling gate cancels the rising sink current. These figures come from two
exploratory ngspice runs on the schematic at tt, which no script of the
project repeats: the tt temp bench deck of ``make signoff`` with V(ng) and
V(nb) saved, and MS alone at VDS = 0.396 V swept in gate voltage at -40 C,
27 C and 85 C.

This balance makes the output sensitive to any drift of the gate, which is why
f is set so finely and why the resistor corners decide the worst case. The
stretch row is missed with it. Biasing the sinks at their cross-point, as the
plan intends, needs a gate that is flat in temperature at every corner, and
no variant of the scans above reached that.

Sizes taken from these runs
---------------------------

======  ======================  ========================================================================
Device  Size                    Reason
======  ======================  ========================================================================
M1      W 4 um, L 1.5 um        short for a low mobility exponent, wide for a small overdrive
M2      2 units of M1           K2/K1 = 4/(1 + m) with m = 1 puts the loop on the peak
R1      w 1.41 um, l 71 um      gm1 R1 = 2 at Iin near 6 uA
MC2     W 1 um, L 1 um          narrow, to take the headroom that M2 does not need
MD      W 30 um, L 1.5 um       low VGS, because the MP3 stack is the tightest at ss with res low
String  29 x (w 0.35, l 27 um)  the tap at f = 1/29 balances the ss_cold and ff_hot tilts above
MS      W 22 um, L 6 um         long for a low coefficient, W/L 3.7 for 10 uA at the gate the core gives
MP0     W 75 um, L 1.5 um       W/L 50, a low VSG, which leaves the MP3 and MC2 stacks room at ss and -40 C
======  ======================  ========================================================================

Corner crossings
----------------

The locked corners pair slow process with cold, high resistance and low
supply, and fast process with hot, low resistance and high supply. Five more
pairings were run. The first, ss_reslow_cold, is where the supply row once
failed, so it is now a corner of the sign-off configuration and every row is
judged there in CI. The other four are kept in
``benches/char/crossings.toml``, which includes the sign-off configuration
and adds them. ``make crossings`` runs the dc, temp, supply and startup
benches at each of its corners (ss_reslow_cold included) with ``signoff sim``
and prints one line a run. CI does not run it, and the sign-off gates
nothing on those four corners. The table gives figures from the schematic,
from the last run of ``make crossings`` on the sizes above. The dc and
startup benches run at the corner's own temperature, the temp bench sweeps
-40 C to 85 C and the supply bench runs at -40 C and 85 C.

===================  =======  ===  ====  ====  =======  ========  ==========  ========  ===========  ===========  ===========  ===========
Corner               Process  C    Res   VDD   dc (uA)  temp (%)  supply (%)  MS (mV)   M2 (mV)      MC2 (mV)     MP3 (mV)     t90 1.98 V
===================  =======  ===  ====  ====  =======  ========  ==========  ========  ===========  ===========  ===========  ===========
ss_reslow_cold       ss       -40  low   1.62  12.87    1.98      1.11        236       167          20           70           6.8 us
ff_reshigh_hot       ff       85   high  1.62  8.13     1.61      0.30        129       171          200          309          10.9 us
ff_hot_low_supply    ff       85   low   1.62  12.04    1.65      0.48        183       239          19           231          7.0 us
ss_hot               ss       85   high  1.62  9.02     1.68      0.52        171       222          98           230          10.3 us
ff_cold_high_supply  ff       -40  low   1.98  11.75    1.60      0.48        186       139          457          502          7.3 us
===================  =======  ===  ====  ====  =======  ========  ==========  ========  ===========  ===========  ===========  ===========

The MS column is the sinks' smallest margin over the temperature sweep, and
the M2, MC2 and MP3 columns are VDS minus Vdsat at the dc point. Every row
limit holds at these crossings. The MC2 stack is the tightest (about 20 mV at
1.62 V with res low, at -40 C on slow and at 85 C on fast process), and
the ss_reslow_cold supply figure (1.11 %) is the largest. With the first
headroom sizes (mirror W 60 um L 3 um, MD W 10 um, MC2 W 4 um) the MP3 stack
had 7 mV at ss_reslow_cold and the supply figure was 4.1 %, above the 1.5 %
limit; that is why the mirror, MD and MC2 have their present sizes.

An exploratory run with MC2 replaced by a short (a copy of the project, not
kept; the dc bench cannot run on it, since it measures MC2) gave supply
figures of 0.41 % at ss_cold and 1.11 % at ss_reslow_cold against 0.52 % and
1.11 % with MC2, and temperature figures within 0.07 %-point of those with
MC2. MC2 therefore buys little on these rows; it stays because its stack keeps
more than the 50 mV at ss_cold below which the plan removes it.
