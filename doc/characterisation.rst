Device characterisation
=======================

The output current of Zebias depends on where the sinks' gate sits against the
temperature cross-point of the nfet_01v8, the gate voltage at which the drain
current is the same at -40 C and at 85 C, and on how that gate moves with
temperature. The gate comes from a Nagata core (M1 with R1) fed by a PMOS
mirror. The characterisation testbenches give you the device data to size
these three parts: the nfet cross-point against geometry and drain voltage,
the bare Nagata core against temperature, and the VSG of the PMOS mirror
diode. Scan scripts then run the whole reference on lists of variants, at
first at the three locked corners and then at the corner crossings and over
mismatch, and the present sizes were taken from them.

Every figure in this guide comes from ngspice 45 with the sky130A models of
the PDK, at the corner named with each table. The device sections and the
scans run on schematics with no layout parasitics. The gate figures ran on
the extracted core, start-up and filter with the mirror and the sinks from
their schematics, as the sign-off then did, and the corner crossings on all
five cells extracted, as the sign-off does now. Every MOS instance in the
schematics of the scans has nf = 1, ad = as = 0.29 um x W and
pd = ps = 2 (W + 0.29 um). The temperature sweeps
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
W x L >= 25 um2, together with W 4 um, L 8 um and the present MS,
W 47 um, L 6 um. They were run again with the ss
and ff models under the same conditions. The spread is VCP at ss minus VCP at
ff, and the tt columns repeat the tables above.

=======  ======  ======  =========  ==========  ==========  ==========  ===========  =========  ==========  =====================
VDS (V)  L (um)  W (um)  W*L (um2)  VCP tt (V)  VCP ss (V)  VCP ff (V)  Spread (mV)  J tt (uA)  Bow tt (%)  TC at VCP-50 mV (%/K)
=======  ======  ======  =========  ==========  ==========  ==========  ===========  =========  ==========  =====================
0.3      3       10      30         0.855       0.870       0.840       31           11.676     +1.45       +0.116
0.3      6       6       36         0.846       0.861       0.830       31           11.532     +1.32       +0.116
0.3      6       10      60         0.843       0.858       0.827       31           11.515     +1.30       +0.116
0.3      6       47      282        0.842       0.857       0.827       30           11.555     +1.30       +0.116
0.3      8       4       32         0.847       0.863       0.831       32           11.373     +1.29       +0.116
0.3      12      4       48         0.846       0.862       0.830       32           11.416     +1.26       +0.116
0.3      12      6       72         0.842       0.857       0.826       31           11.546     +1.27       +0.116
0.3      12      10      120        0.840       0.855       0.825       30           11.608     +1.23       +0.115
0.6      3       10      30         0.872       0.888       0.857       31           13.472     +0.34       +0.093
0.6      6       6       36         0.861       0.877       0.845       32           12.999     +0.25       +0.094
0.6      6       10      60         0.858       0.873       0.842       31           12.960     +0.24       +0.095
0.6      6       47      282        0.857       0.872       0.842       30           13.003     +0.24       +0.095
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
copies the project once for each variant into build/tune with the cells of
the first circuit (git revision 70d822c), so that the table below can be
made again after the cells have changed. It resizes M1 and M2
(units of the same width), R1, MD, MC2, the mirror and the sink width in the
copy, types the string out again with ``cells/make_filter.py`` at the
variant's tap, and runs ``signoff sim signoff/zebias.toml temp`` on the
schematic at tt, ss_cold and ff_hot. The Headroom column names the mirror, MD and MC2 sizes:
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

Corner and mismatch scans
-------------------------

The first circuit met every row at its four sign-off corners, but a run at
crossings outside them found cascodes out of saturation, a supply figure over
its limit and a temperature row that mismatch pushes past 3 %. The scans
that mended these are run by::

   make robust

The make target calls ``python3 benches/char/robust.py SCAN`` for the scans
spread, headroom, stack, tilt, retune, long_units and mismatch in turn. Each
scan copies the project once for each variant into build/robust, with the
cells of the first circuit (git revision 70d822c), applies the variant's
edits and runs ``signoff sim`` on the schematic at the crossings of
``make crossings`` (named x_PROCESS_PASSIVES_TEMPERATURE_SUPPLY, for example
x_fs_high_m40c_1v98 for fs, res and cap high, -40 C and 1.98 V). The
variant of the mismatch scan with no edits takes the present cells instead.
Where a scan asks for samples, the temp bench runs its 30 seeded mismatch
samples. All figures in this section come from the last ``make robust`` and
from the schematic. The temp bench sweeps -40 C to 85 C whatever the
crossing's own temperature, so its figure depends only on the process, the
passives and the supply of the crossing.

Three attempts were made on the present form, in this order:

1. The cascode bias and MD were resized for headroom on the first core
   (headroom and stack scans).
2. M1 became two units, the mirror W 150 um, L 3 um, and R1, the tap and MS
   were retuned against the resistor-corner tilt (tilt and retune scans).
3. M1 became four units of L 3 um for half the spread of M1 against M2, and
   the tap and MS were retuned again (long_units scan). These are the present
   sizes.

The mismatch scan holds each attempt to the temperature row over 30 samples.

Spread of the temperature row
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each group was enlarged to about four times its area at the same W/L (the
string to sixteen times, at the same resistance) at x_fs_high_85c_1v98,
where the first circuit read 2.41 % and up to 3.22 % over its samples.

==========  ===========================================  ===========  ============  =========
Variant     Change                                       Nominal (%)  Samples (%)   Sigma (%)
==========  ===========================================  ===========  ============  =========
present     none                                         2.41         1.46 to 3.22  0.387
mirror_x4   mirror W 150 um, L 3 um                      2.47         1.65 to 3.13  0.329
sinks_x4    MS W 44 um, L 12 um; MSC W 12 um, L 2 um     3.20         2.30 to 3.99  0.371
string_x16  string segments w 1.41 um, l 108 um          2.40         1.40 to 3.22  0.398
core_x4     M1 and M2 units W 8 um, L 3 um; R1 w 2.82    4.10         3.55 to 4.84  0.289
==========  ===========================================  ===========  ============  =========

Read as powers, the core (M1, M2 and R1) accounts for about 0.30 % of the
0.39 % sigma, the mirror for about 0.24 % and the sinks for about 0.13 %.
The string does not matter. Larger core units move the nominal figure far
away, because their length changes the devices' temperature behaviour, so
the core was enlarged only together with a retune (attempts 2 and 3).

Cascode bias
^^^^^^^^^^^^

The headroom scan runs the dc and temp benches at the 20 crossings with a
1.62 V supply, where the stacks are tightest, and gives the smallest margin
(VDS minus Vdsat, mV) of each stack over them, the sinks' smallest margin
over the temperature sweep and the range of the output current. The first
circuit left MC2 at -103 mV (ss, 85 C, res low) because MB, long and narrow,
ran at about 0.9 V of overdrive, so ncas rose steeply with temperature.

=====================  ===============================  ====  ====  ====  ====  ======  ===============
Variant                W/L in um                        M2    MC2   MP3   MP4   MS      iout (uA)
=====================  ===============================  ====  ====  ====  ====  ======  ===============
present                MC2 1/1, MB 0.5/3, MSC 6/1       92    -103  49    69    129     8.13 to 13.38
mc2_4                  MC2 4/1                          176   -132  48    62    132     8.12 to 13.38
mc2_4_mb_1             MC2 4/1, MB 1/1                  -13   261   54    646   -45     6.69 to 11.96
mc2_4_mb_1_msc_40      MC2 4/1, MB 1/1, MSC 40/1        -13   261   54    646   31      7.88 to 13.00
mc2_4_mb_06_msc_40     MC2 4/1, MB 0.6/1, MSC 40/1      42    204   50    509   67      8.04 to 13.23
mc2_4_mb_06_msc_20     MC2 4/1, MB 0.6/1, MSC 20/1      42    204   50    509   45      8.00 to 13.20
mc2_2_mb_1_msc_40      MC2 2/1, MB 1/1, MSC 40/1        -73   306   70    712   2       6.79 to 12.11
mc2_2_mb_05_msc_20     MC2 2/1, MB 0.5/1, MSC 20/1      19    201   51    480   56      8.03 to 13.21
mc2_4_mb_05_2_msc_40   MC2 4/1, MB 0.5/2, MSC 40/1      111   21    48    247   138     8.12 to 13.36
mc2_2_mb_05_15_msc_40  MC2 2/1, MB 0.5/1.5, MSC 40/1    50    126   50    361   109     8.10 to 13.31
mc2_3_mb_05_15_msc_40  MC2 3/1, MB 0.5/1.5, MSC 40/1    72    119   49    359   110     8.10 to 13.31
mc2_4_mb_05_15_msc_40  MC2 4/1, MB 0.5/1.5, MSC 40/1    84    115   49    358   111     8.10 to 13.31
mc2_2_mb_07_15_msc_40  MC2 2/1, MB 0.7/1.5, MSC 40/1    20    200   51    478   77      8.06 to 13.24
mc2_15_mb_1_15_msc_40  MC2 1.5/1, MB 1/1.5, MSC 40/1    -60   283   72    634   27      7.31 to 12.67
mc2_1_mb_1_2_msc_40    MC2 1/1, MB 1/2, MSC 40/1        -70   345   194   639   10      2.09 to 11.99
=====================  ===============================  ====  ====  ====  ====  ======  ===============

Every wider MB lowers ncas and takes room from M2, and a long MB keeps M2 but
not MC2. MB of W 0.5 um, L 1.5 um with MC2 W 4 um places nc between the two,
and MSC W 40 um gives MS its drain voltage back. MP3 stays at 49 mV, which the
stack scan mends by MD. It runs every short bench at all 40 crossings (the
crossings table below, for each variant):

===================  ==========================  ====================  ====================  =========================
Variant              MP3 and supply, fs, -40 C,  MC2, ss, 85 C, 1.62   M2, ff, -40 C, 1.62   Temperature, fs, -40 C,
                     1.62 V, res low             V, res low            V, res high           1.98 V, res high
===================  ==========================  ====================  ====================  =========================
cascode              49 mV, 1.62 %               115 mV                84 mV                 2.50 %
cascode_md_60_3      61 mV, 1.26 %               114 mV                84 mV                 2.40 %
cascode_md_120_3     85 mV, 0.87 %               113 mV                84 mV                 2.47 %
===================  ==========================  ====================  ====================  =========================

"cascode" is mc2_4_mb_05_15_msc_40 on all 40 crossings, and the other two add
MD of W 60 um or W 120 um at L 3 um. With MD at W 120 um (four fingers of
W 30 um in the present cells) every stack keeps at least 84 mV and every row
holds at every crossing. That is attempt 1. Sixteen crossings still read over
1.8 % on the temperature row, with fs, -40 C, 1.98 V, res high the highest.

Resistor-corner tilt
^^^^^^^^^^^^^^^^^^^^

The resistor corners tilt the output in opposite directions: res low gives a
rising current, res high a falling one, and the tap moves every corner by the
same slope. What a tap cannot mend is the spread of the slopes between the
crossings, so the tilt, retune and long_units scans print the mean slope
(85 C value minus -40 C value, over 125 K) at the crossings that read
highest. The table gives the tt current, the slopes at tt, at
x_sf_low_m40c_1v62 (the highest res-low slope) and at x_fs_high_m40c_1v98
(the lowest res-high slope), the spread of the slopes over the six crossings
and the largest deviation over all seven runs. The tilt scan adds only the
named change to attempt 1, and the retune and long_units scans start from
attempt 1 with the long mirror, MD in four fingers and R1 in four segments.

======================  ============================================  =======  ========  ==========  ===========  ==========  =========
Variant                 Change                                        tt (uA)  tt (%/K)  sf_low      fs_high      Spread      Worst (%)
======================  ============================================  =======  ========  ==========  ===========  ==========  =========
one_unit                attempt 1                                     9.95     -0.0023   +0.0322     -0.0281      0.0603      2.47
one_unit_mirror_x4      mirror W 150 um, L 3 um                       9.99     -0.0032   +0.0312     -0.0289      0.0601      2.53
two_units_r1_50         two M1 units, R1 l 50 um                      6.64     -0.0462   -0.0198     -0.0679      0.0481      5.48
three_units_r1_42       three M1 units, R1 l 42 um                    5.15     -0.0685   -0.0445     -0.0891      0.0446      7.12
r1_40_tap_29            two units, R1 40 um, tap 1/29                 7.81     -0.0283   +0.0004     -0.0511      0.0515      4.28
r1_50_tap_58            two units, R1 50 um, tap 1/58                 5.17     +0.0080   +0.0298     -0.0102      0.0400      1.92
r1_50_tap_87            two units, R1 50 um, tap 1/87                 4.87     +0.0290   +0.0494     +0.0120      0.0374      3.39
r1_50_tap_50_ms_40      two units, R1 50 um, tap 1/50, MS W 40 um     9.70     -0.0021   +0.0208     -0.0213      0.0421      1.96
l3_r1_50_tap_28         four L 3 um units, R1 50 um, tap 1/28         8.96     -0.0044   +0.0240     -0.0280      0.0520      2.38
l3_r1_50_tap_32         four L 3 um units, R1 50 um, tap 1/32         8.54     +0.0121   +0.0394     -0.0106      0.0500      2.64
======================  ============================================  =======  ========  ==========  ===========  ==========  =========

More M1 units lower M1's overdrive and shrink the spread of the slopes from
0.060 %/K to about 0.04 %/K, and a smaller tap and a longer R1 shrink it
further at the cost of current, which a wider MS gives back. Attempt 2 is
r1_50_tap_50 with MS W 41 um. The four L 3 um units of attempt 3 spread a
little more (about 0.05 %/K) but halve the mismatch of M1 against M2, and the
tap was set at 1/30, between the 1/28 and 1/32 runs, with MS W 47 um for
10 uA.

Temperature over mismatch
^^^^^^^^^^^^^^^^^^^^^^^^^

=================  ===================  ===========  ============  =========
Attempt            Crossing             Nominal (%)  Samples (%)   Sigma (%)
=================  ===================  ===========  ============  =========
1                  tt                   0.52         0.38 to 1.29  0.245
1                  x_fs_high_m40c_1v98  2.47         1.52 to 3.25  0.381
1                  x_sf_low_m40c_1v62   2.02         1.60 to 2.89  0.305
1                  x_ss_high_m40c_1v98  1.93         0.98 to 2.72  0.383
1, long mirror     x_fs_high_m40c_1v98  2.53         1.72 to 3.17  0.323
2                  tt                   0.49         0.38 to 1.46  0.252
2                  x_fs_high_m40c_1v98  1.96         1.08 to 2.95  0.354
2                  x_sf_low_m40c_1v62   1.36         0.77 to 2.08  0.242
2                  x_ss_high_m40c_1v98  1.49         0.61 to 2.48  0.355
3 (present cells)  tt                   0.50         0.32 to 0.84  0.115
3 (present cells)  x_fs_high_m40c_1v98  1.69         1.22 to 2.22  0.209
3 (present cells)  x_sf_low_m40c_1v62   2.11         1.65 to 2.62  0.206
3 (present cells)  x_ss_low_m40c_1v62   1.34         1.05 to 1.77  0.147
3 (present cells)  x_ss_high_m40c_1v98  1.17         0.71 to 1.71  0.210
3 (present cells)  x_tt_high_m40c_1v98  0.92         0.44 to 1.46  0.214
=================  ===================  ===========  ============  =========

Attempt 1 leaves two samples above 3 % at x_fs_high_m40c_1v98, and attempt 2
leaves 0.05 % of margin there. Attempt 3 keeps at least 0.38 % at every
crossing run, and its sigma at res high is about 0.21 % against 0.35 % to
0.38 %. Its worst crossing is now sf with res low, so the four sf products
with res and cap low are sign-off corners, where temperature_mismatch holds
every sample (2.40 % worst in the release run with all five cells extracted;
2.51 % when only the core, start-up and filter were extracted).

Sink bias point
---------------

The present sizes do not bias the sinks at their cross-point. At tt the
sinks' gate (ng) sits at 0.623 V at 27 C and falls by 0.55 mV/K, and V(nb)
falls by 0.52 mV/K, so most of that slope comes from the core itself. The
cross-point of MS (W 47 um, L 6 um) is 0.842 V at a VDS of 0.3 V and 0.857 V
at 0.6 V (the sink candidates table), and MS runs at a VDS of 0.34 V, so the
sinks sit about 0.22 V below it. The falling gate cancels the rising sink
current, which makes the output sensitive to any drift of the gate. This is
why the tap is set so finely, why the resistor corners decide the worst case
and why the stretch row is missed. The gate figures come from
``make gate`` (``benches/char/gate.sp`` at tt, with the extracted core,
start-up and filter).

The form that the specification asks for, with the sinks at their
cross-point, was built as well. It is run by::

   make vcp

which calls ``python3 benches/char/vcp_form.py characterise`` and
``python3 benches/char/vcp_form.py attempts``. The script types out the cells
of each attempt into copies under build/vcp that take the benches and the
configuration of the first circuit (git revision 70d822c), and runs
``signoff sim`` on the schematic at nine corners, four of them sign-off
corners of the first circuit and five crossings. It also runs the first
circuit ("present" in its table) at the same corners. All figures in this
subsection come from the last ``make vcp``.

The characterisation step runs the bare core with an ideal mirror at tt and
extrapolates V(nb) linearly from -40 C and 85 C to 0 K:

===================  ========  =========  =========  ============  ===========
M1                   Iin (uA)  27 C (V)   0 K (V)    Slope (mV/K)  VGS(MD) 0 K
===================  ========  =========  =========  ============  ===========
W 4 um, L 1.5 um     6.25      0.654      0.779      -0.41         0.889
W 12 um, L 4.5 um    6.24      0.624      0.744      -0.39         0.875
W 32 um, L 1.5 um    2.11      0.498      0.750      -0.84         0.844
W 128 um, L 1.5 um   2.01      0.438      0.742      -1.01         0.831
===================  ========  =========  =========  ============  ===========

Against a sink VCP of 0.854 V to 0.866 V at tt (W 9.6 um, L 12 um and
W 4.6 um, L 6 um at a VDS of 0.45 V to 0.55 V), the intercept alone leaves a
gap of 75 mV to 115 mV. A lift proportional to temperature (a resistor RL
carrying a copy of the loop current) sets the slope, and a tap fraction f of
VGS(MD) raises the intercept. Solved for a flat gate at VCP at tt and then
held, RL/R1 of 1.4 to 6.4 and f of 0.07 to 0.15 place the gate within 7 mV
of VCP at the process and resistor corners, so the form was worth building.
The same solution shows its floor: the gate bows by 2.2 mV to 2.7 mV at 27 C,
because I·R1 is slightly more than proportional to temperature in moderate
inversion, and that alone leaves 1.1 % to 1.3 % at tt.

Three attempts were made:

1. As planned, M1 W 128 um, L 1.5 um in weak inversion, RL of 11 R1
   segments from nb to M1's drain carrying I(MP3), f = 4/24, MS W 9.6 um,
   L 12 um and the start-up sense built from an M1 unit. The supply row
   missed at all nine corners (2.07 % to 3.39 %), because every change of
   I(MP3) over the supply range reaches the gate through RL.
2. A wider and longer mirror (W 300 um, L 3 um) and a wider MD gave MP3
   more drain voltage, and a 48-segment string finer taps. The supply row
   still missed at six corners (up to 2.29 %), and the sink margin fell to
   92 mV.
3. RL moved in series above M1's gate, so that RL and R1 carry the whole M1
   current and no single mirror ratio sets the lift, with MSC W 80 um. This
   meets every row at the nine corners, and draws about 8 uA at tt.

The largest temperature deviation over 30 samples of attempt 3, against the
present cells at the same conditions (the present figures are the
temperature_mismatch row of the release run, all five cells extracted, where
the corner is a sign-off corner, and the mismatch scan of ``make robust``
otherwise), is:

======================================  ===========  ================
Corner                                  Present (%)  VCP, attempt 3 (%)
======================================  ===========  ================
tt                                      0.79         2.25
ss_cold                                 1.26         2.27
ff_hot                                  1.89         2.25
ss_reslow_cold                          1.76         2.88
fs, 85 C, 1.98 V, res high              2.22         2.54
sf, 85 C, 1.62 V, res low               2.40         2.08
======================================  ===========  ================

The form with the sinks at VCP therefore does not beat the present form at
every sign-off corner, and its nominal figures (1.25 % to 1.90 %) sit on the
floor that the bow sets. It also needs far more area (four 192 um\ :sup:`2`
M1 units, four 900 um\ :sup:`2` mirror devices and twelve resistor
segments). The present form stays, with the sinks below their cross-point,
which is a departure from the bias point of the specification. The README
states it beside its results table.

Sizes taken from these runs
---------------------------

The present sizes come from the tuning above and from the corner and
mismatch scans below.

======  ===========================  ==========================================================================
Device  Size                         Reason
======  ===========================  ==========================================================================
M1      4 units of W 4 um, L 3 um    a low overdrive for a small resistor-corner tilt, and area against mismatch
M2      8 units of M1                K2/K1 = 4/(1 + m) with m = 1 puts the loop on the peak
R1      4 x (w 1.41 um, l 12.5 um)   gm1 R1 = 2 with the sinks near 10 uA at tt
MC2     W 4 um, L 1 um               a low Vdsat, which leaves M2 and MC2 room at every crossing
MD      4 x (W 30 um, L 3 um)        a low VGS, because the MP3 stack is the tightest at fs with res low
MB      W 0.5 um, L 1.5 um           ncas between the needs of M2 and MC2 at every crossing
String  30 x (w 0.35 um, l 26.1 um)  the tap at f = 1/30 balances the resistor-corner tilts
RF      20 x (w 0.35 um, l 35 um)    about 0.7 Mohm, a time constant that meets the start-up row
CF      4 x (13.5 um x 13.5 um)      about 1.5 pF, traded between start-up and noise
MS      W 47 um, L 6 um              long for a low coefficient, W/L 7.8 for 10 uA at the gate the core gives
MSC     W 40 um, L 1 um              a VGS near threshold, which gives MS its drain voltage from a low ncas
MP0     W 150 um, L 3 um             W/L 50 for a low VSG, and L 3 um for matching and supply rejection
======  ===========================  ==========================================================================

Corner crossings
----------------

The locked corners pair slow process with cold, high resistance and low
supply, and fast process with hot, low resistance and high supply. Run every
other pairing from the repository root::

   make crossings

The make target builds the layout and calls
``python3 benches/char/crossings.py``, which types out the 40 products of
process (tt, ss, ff, sf, fs), resistor and capacitor corner (low, high),
temperature (-40 C, 85 C) and supply (1.62 V, 1.98 V) as corners of
build/crossings/crossings.toml, a configuration that includes the sign-off
one, and runs the dc, temp, supply, vout, noise, startup and floor benches at
each with ``signoff sim``, with all five cells from their extracted layouts
and the top schematic with its strap capacitance. CI does not run it. The dc
and startup benches run at the crossing's own temperature and supply, the temp bench sweeps -40 C to 85 C,
the supply bench sweeps 1.62 V to 1.98 V at -40 C and at 85 C, and the vout
bench sweeps each output from 0.9 V to the supply. A crossing becomes a
sign-off corner when it fails a row, leaves a stack under 50 mV or reads more
than 1.8 % on the temperature row, which leaves about 1.2 % for mismatch.

The table comes from the last ``make crossings``, run after the trim was
added. The stack column is the smallest VDS minus Vdsat at the dc point with
its device, MS the sinks' smallest margin over the temperature sweep, gain
the magnitude of the loop gain and kick the start-up kick at the settled
point as a share of I(M2). Because the sign-off configuration runs the dc
bench at every trim code, the iout, stack and gain columns span the eight
codes, and the other columns are those of code 0. The noise is the larger
output's density at 100 kHz, t90 and settle the slower of the 1 us and 1 ms
ramps (settle to within 1 % of the final current), and floor the output
floor of the floor bench.

=======  ========  =====  =======  ==========  ========  ==========  ========  ==========  ========  ===========  =========  ========  ==========  =======  =====  ========  ======================
Process  Passives  T (C)  VDD (V)  iout (uA)   temp (%)  supply (%)  vout (%)  noise (pA)  t90 (us)  settle (us)  floor (V)  end (uA)  stack (mV)  MS (mV)  gain   kick (%)  verdict
=======  ========  =====  =======  ==========  ========  ==========  ========  ==========  ========  ===========  =========  ========  ==========  =======  =====  ========  ======================
tt       low       -40    1.62     9.38-14.87  1.56      0.19        0.019     10.13       11.94     18.64        0.191      9.38      100 M2      169      0.098  1.4e-09   holds
tt       low       -40    1.98     9.39-14.92  1.50      0.19        0.059     10.11       11.97     18.67        0.191      9.39      103 M2      170      0.107  3.4e-09   holds
tt       low       85     1.62     9.41-15.82  1.56      0.19        0.009     9.91        11.45     18.24        0.265      9.41      115 MC2     169      0.118  1.7e-05   holds
tt       low       85     1.98     9.42-15.85  1.50      0.19        0.025     9.91        11.49     18.26        0.265      9.42      145 M2      170      0.123  2.5e-05   holds
tt       high      -40    1.62     6.77-10.51  0.70      0.11        0.026     6.90        17.59     27.30        0.171      6.77      82 M2       140      0.123  2.5e-09   holds
tt       high      -40    1.98     6.78-10.54  0.76      0.11        0.078     6.90        17.63     27.34        0.171      6.78      85 M2       141      0.130  1.2e-08   holds
tt       high      85     1.62     6.58-10.68  0.70      0.11        0.013     6.59        16.82     26.60        0.231      6.58      110 M2      140      0.155  2.8e-05   holds
tt       high      85     1.98     6.59-10.69  0.76      0.11        0.036     6.59        16.85     26.62        0.231      6.59      113 M2      141      0.160  4.8e-05   holds
ss       low       -40    1.62     9.81-15.55  1.47      0.24        0.034     10.59       11.50     17.94        0.198      9.81      96 MC2      184      0.098  5.8e-10   holds
ss       low       -40    1.98     9.83-15.63  1.42      0.24        0.053     10.52       11.60     18.06        0.199      9.83      116 M2      185      0.109  1.3e-09   holds
ss       low       85     1.62     9.82-16.55  1.47      0.24        0.009     10.30       11.13     17.69        0.276      9.82      67 MC2      184      0.154  9.1e-06   holds
ss       low       85     1.98     9.83-16.59  1.42      0.24        0.022     10.28       11.17     17.71        0.277      9.83      167 M2      185      0.122  1.3e-05   holds
ss       high      -40    1.62     7.09-11.02  0.88      0.16        0.022     7.24        17.04     26.39        0.177      7.09      93 M2       152      0.127  9.9e-10   holds
ss       high      -40    1.98     7.11-11.05  0.96      0.16        0.071     7.22        17.08     26.43        0.177      7.11      96 M2       153      0.134  3.9e-09   holds
ss       high      85     1.62     6.87-11.16  0.88      0.16        0.010     6.88        16.34     25.80        0.239      6.87      127 M2      152      0.157  1.5e-05   holds
ss       high      85     1.98     6.88-11.18  0.96      0.16        0.033     6.87        16.38     25.81        0.240      6.88      130 M2      153      0.162  2.5e-05   holds
ff       low       -40    1.62     8.96-14.20  1.68      0.14        0.021     9.70        12.33     19.30        0.184      8.96      88 M2       155      0.098  3.5e-09   holds
ff       low       -40    1.98     8.97-14.24  1.63      0.14        0.065     9.70        12.37     19.34        0.185      8.97      90 M2       156      0.104  9.0e-09   holds
ff       low       85     1.62     9.02-15.12  1.68      0.14        0.010     9.53        11.80     18.83        0.254      9.02      123 M2      155      0.117  3.1e-05   holds
ff       low       85     1.98     9.03-15.14  1.63      0.14        0.028     9.53        11.84     18.85        0.254      9.03      126 M2      156      0.122  4.7e-05   holds
ff       high      -40    1.62     6.46-10.03  0.49      0.10        0.028     6.58        18.18     28.29        0.166      6.46      71 M2       129      0.117  6.1e-09   holds
ff       high      -40    1.98     6.47-10.05  0.54      0.10        0.086     6.59        18.22     28.33        0.166      6.47      74 M2       130      0.125  3.9e-08   holds
ff       high      85     1.62     6.31-10.21  0.49      0.10        0.014     6.31        17.33     27.47        0.223      6.31      94 M2       129      0.150  5.1e-05   holds
ff       high      85     1.98     6.31-10.22  0.54      0.10        0.041     6.31        17.36     27.49        0.223      6.31      97 M2       130      0.155  9.3e-05   holds
sf       low       -40    1.62     8.94-14.27  2.12      0.12        0.020     9.81        11.90     18.61        0.187      8.94      91 M2       162      0.098  5.1e-09   temperature over 1.8 %
sf       low       -40    1.98     8.95-14.30  2.08      0.12        0.062     9.81        11.93     18.64        0.187      8.95      94 M2       163      0.105  1.1e-08   temperature over 1.8 %
sf       low       85     1.62     9.07-15.32  2.12      0.12        0.010     9.68        11.37     18.16        0.260      9.07      87 MC2      162      0.117  3.9e-05   temperature over 1.8 %
sf       low       85     1.98     9.08-15.34  2.08      0.12        0.026     9.68        11.41     18.18        0.260      9.08      136 M2      163      0.122  5.6e-05   temperature over 1.8 %
sf       high      -40    1.62     6.43-10.04  0.45      0.08        0.032     6.66        17.53     27.27        0.167      6.43      73 M2       134      0.117  8.5e-09   holds
sf       high      -40    1.98     6.43-10.06  0.43      0.08        0.083     6.66        17.56     27.30        0.168      6.43      76 M2       135      0.125  2.7e-08   holds
sf       high      85     1.62     6.33-10.30  0.45      0.08        0.013     6.41        16.69     26.48        0.227      6.33      101 M2      134      0.152  6.3e-05   holds
sf       high      85     1.98     6.33-10.31  0.43      0.08        0.038     6.41        16.72     26.49        0.227      6.33      104 M2      135      0.157  1.0e-04   holds
fs       low       -40    1.62     9.82-15.46  1.17      11.25       0.018     10.50       11.91     18.58        0.855      9.82      105 MP3     175      0.103  4.0e-10   supply, output floor
fs       low       -40    1.98     9.85-15.55  1.11      11.25       0.056     10.41       12.01     18.70        0.195      9.85      111 M2      176      0.109  1.1e-09   supply
fs       low       85     1.62     9.76-16.32  1.17      11.25       0.009     10.15       11.52     18.31        0.268      9.76      143 MC2     175      0.119  7.2e-06   supply
fs       low       85     1.98     9.78-16.37  1.11      11.25       0.024     10.13       11.57     18.34        0.269      9.78      155 M2      176      0.123  1.1e-05   supply
fs       high      -40    1.62     7.12-11.00  1.30      29.08       0.024     7.16        17.57     27.23        0.175      7.12      90 M2       147      0.128  7.4e-10   supply
fs       high      -40    1.98     7.14-11.03  1.40      29.08       0.074     7.14        17.69     27.37        0.175      7.14      93 M2       147      0.134  1.4e-08   supply
fs       high      85     1.62     6.85-11.06  1.30      29.08       0.017     6.77        16.93     26.72        0.236      6.85      119 M2      147      0.157  1.2e-05   supply
fs       high      85     1.98     6.86-11.08  1.40      29.08       0.035     6.77        16.97     26.74        0.235      6.86      121 M2      147      0.162  2.3e-05   supply
=======  ========  =====  =======  ==========  ========  ==========  ========  ==========  ========  ===========  =========  ========  ==========  =======  =====  ========  ======================

The four sf products with res low read 2.08 % to 2.12 % on the temperature
row, so they are sign-off corners, where temperature_mismatch holds them
over 30 samples. The slowest start-up is 18.2 us to 90 % and 28.3 us to
within 1 % (ff, -40 C, res and cap high, where the filter is slowest), and
the tightest stack 67 mV (MC2 at ss, 85 C, 1.62 V, res low, over all codes).

The eight fs products fail the supply row, and fs, res low, -40 C, 1.62 V
also the output floor, but not through the circuit. At -40 C ngspice found
no operating point at a few points of the supply sweep (and of the floor
sweep) by Newton iteration, gmin stepping or source stepping, and took the
point from its transient fallback. Those points read 11.5 uA where their
neighbours read 8.9 uA, and the two outputs differ there, which identical
sinks on one gate cannot do. The other points read 0.32 % (res low) and
0.19 % (res high) on the supply row. The fallback started with the tap
tree: its three switches in series pass M1's gate voltage, about 0.7 V,
with their gates at 1.62 V, which at fs and -40 C leaves them 3.3 kohm to
38 kohm each (0.70 V to 0.80 V), and gmin stepping starts from 1 mS on
every node, which pulls M1's gate away from its tap. In a schematic trial,
switches of W 20 um in place of W 4 um removed the fallback at fs, res
high, -40 C, 1.62 V (0.19 %), and left four source-stepped points and a
right figure (0.32 %) at res low. The fs products are therefore not made
sign-off corners, and the case stands on the pending list until the wider
switches are drawn. ss_reslow_cold stays a sign-off corner because the
supply row once failed there.
