# Zebias

Zebias is a 10 uA bias-current reference for the LNA and VCO of a low-power
SKY130 receiver, with two cascoded NMOS sink outputs, a 1.62 V to 1.98 V
supply and no bipolar device, op-amp or trim. A single-peak NMOS Nagata core,
self-biased by a long-channel PMOS mirror and held at the top of its peak,
sets a gate voltage that does not depend on the loop current. A threshold
diode and a tap on a res_high_po string lift that voltage by a small,
negatively drifting term, and an RC filter carries it to the sinks. Every
block is SPICE on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 in
`cells/`, hand-written except the filter, which `cells/make_filter.py` types
out. The core, the start-up circuit and the filter are drawn by
`layout/zebias_layout.py`.

```
                                  vdd
      +----------------------------+---------------------------------+
      |  zebias_mirror   MP0 (diode)   MP1          MP3         MP4  |
      +-----------------+-------------+------------+-----------+-----+
                     nd |         nin |          S |      ncas |
   zebias_startup       |             |            |           |
   senses nin, pulls -->|             |            |           |
   nd low at power-up   |             |            |           |
      +-----------------+-------------+------------+-----------+-----+
      |  zebias_core  MC2 (cascode)  R1 nin->nb  MD S->nb  MB (diode) |
      |               M2 (gate nb)   M1 (gate nin, drain nb)          |
      +------------------------------+------------+-----------+------+
                                  nb |          S |      ncas |
                       +-------------+------------+---+       |
                       | zebias_filter  string S->nb, |       |
                       | tap nt, RF nt->ng, CF        |       |
                       +-------------+----------------+       |
                                  ng |                        |
                   +-----------------+------------------------+-----+
                   |                                                |
           zebias_sink (xsink1)                            zebias_sink (xsink2)
           MS gate ng, MSC gate ncas                       MS gate ng, MSC gate ncas
                   |                                                |
                 iout1                                            iout2
```

## Results

Every figure below comes from `make signoff` (`signoff run
signoff/zebias.toml`). The core, the start-up circuit and the filter are
simulated from their extracted layouts (capacitance only), and the mirror and
the sinks from their schematics, which carry junction areas and estimated
wire capacitance. The Verilog-A model does not exist yet. The verdict of the
run is SIGNOFF OPEN, because the model row is not built.

The sign-off corners are the three locked ones, tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and
cap low), and five crossings of process, passives, temperature and supply
that `make crossings` flags. These are ss_reslow_cold (ss, 1.62 V, -40 C,
res and cap low), where the supply row once failed, and the four sf products
with res and cap low (sf_reslow_cold and sf_reslow_hot at 1.62 V, and the
same at 1.98 V), where the temperature row reads more than 1.8 %. Every row
is judged at all eight.

| Row | Limit | Figure | Status |
|---|---|---|---|
| iout_typical | 8 to 12 uA | 10.01 uA (tt) | met |
| iout_corners | 5 to 20 uA | 9.24 uA (ss_cold) to 12.65 uA (ss_reslow_cold) | met |
| supply_current | at most 50 uA | 27.2 uA (tt) | met |
| temperature | at most 3 % | 2.11 % (sf_reslow_cold), tt 0.50 %, ss_cold 1.10 %, ff_hot 1.54 % | met |
| temperature_stretch | at most 1.5 % | 2.11 % (sf_reslow_cold), 1.54 % (ff_hot) | missed (stretch) |
| supply | at most 1.5 % | 0.25 % (ss_reslow_cold, -40 C) | met |
| output_voltage | at most 1 % | 0.051 % (sf_reslow_cold_high_supply) | met |
| noise | at most 15 pA/rtHz | 10.8 pA/rtHz (ss_reslow_cold), tt 8.3 pA/rtHz | met |
| startup_time | at most 20 us | 16.6 us (ss_cold, 1 us ramp) | met |
| startup_final | at least 5 uA | 9.12 uA (ss_cold) | met |
| mismatch_stretch | within 3 % | 1.45 % at 3 sigma (tt, 30 seeded samples) | met (stretch) |
| model_agreement | at most 1 % | none | not built |
| loop_gain (project) | at most 0.8 | 0.122 (ss_cold) | met |
| startup_cold_high_supply_time (project) | at most 20 us | 16.7 us (ss_cold at 1.98 V, 1 us ramp) | met |
| startup_cold_high_supply_final (project) | at least 5 uA | 9.14 uA | met |
| temperature_mismatch (project) | at most 3 % in each sample | 2.51 % (sf_reslow_cold, worst of 30 seeded samples), tt 0.78 % | met |
| stack_margin (project) | at least 50 mV | 107 mV (ss_reslow_cold) | met |
| startup_off (project) | at most 0.1 % | 3.7e-5 % (sf_reslow_hot_high_supply) | met |
| sink_margin (project) | at least 100 mV | 184 mV (tt) | met |

The drawn cells have a configuration of their own, `signoff/zebias_layout.toml`
(kind analog, the three locked corners), whose last run ended SIGNOFF PASS.
It holds each drawn cell to Magic DRC, the kit's KLayout DRC deck and netgen
LVS, all clean, and to one row measured on that cell alone, from its
extracted netlist:

| Cell | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| zebias_core | core_peak, input current at the peak of V(nb) | 3 to 9 uA | 5.76 uA | 4.07 uA | 8.21 uA |
| zebias_startup | startup_kick_on, kick with nin at 0 V | at least 1 uA | 113 uA | 97 uA | 129 uA |
| zebias_startup | startup_kick_off, kick with nin at 0.65 V | at most 6 nA | 0.0009 nA | 0.0006 nA | 0.005 nA |
| zebias_filter | filter_settling, t90 of ng after a step on S | at most 12 us | 7.27 us | 8.05 us | 6.41 us |

`make crossings` ran the short benches once on all 40 products of process
(tt, ss, ff, sf, fs), resistor and capacitor corner, temperature (-40 C,
85 C) and supply (1.62 V, 1.98 V), outside CI. Every row holds at every
product. The worst figures there are 2.11 % on the temperature row (sf, res
low), 0.32 % on the supply row (fs, res low), 10.8 pA/rtHz of noise, 17.8 us
of start-up (ff, -40 C, res high) and 89 mV on the tightest stack (MC2 at ss,
85 C, 1.62 V, res low). These come from the extracted core, start-up and
filter with the schematic mirror and sinks, like the sign-off figures. The characterisation guide gives the whole table.

The output at tt moves by 0.50 % over -40 C to 85 C. The stack margins
(VDS minus Vdsat) at the settled point, printed by the dc bench of the same
run, are at least 107 mV at every sign-off corner, and the sinks keep at
least 184 mV over the whole temperature sweep.

![Output against temperature](doc/plots/iout_temperature.png)

![Start-up at ss_cold](doc/plots/startup_ss_cold.png)

The plots are made by `make plots` (`doc/plots/plot_curves.py`, which needs
matplotlib) from the tables of the last `make signoff`.

### The sink bias point

The sinks are not biased at their temperature cross-point, which is a
departure from the bias point of the specification. At tt their gate sits at
0.623 V, about 0.22 V below the 0.84 V to 0.86 V cross-point of MS (W 47 um,
L 6 um), and it falls by 0.55 mV/K, which cancels the sinks' own rise
(`make gate`, extracted core, start-up and filter). Every millivolt of gate
error therefore moves the output by more than 1 %, which is why the resistor
corners set the worst case and the 1.5 % stretch row is missed.

The form with the sinks at their cross-point was built too, in three
attempts (`make vcp`, schematic). Its third attempt meets every row at nine
corners, but over 30 mismatch samples its temperature deviation is larger
than that of the present form at tt (2.25 % against 0.78 %), ss_cold,
ff_hot and ss_reslow_cold, and smaller only with sf and res low (2.08 %
against 2.51 %). Its nominal figures stay between 1.25 % and 1.90 %, because
its gate bows by about 2.5 mV at 27 C, and it needs several times the area.
The present form was therefore kept. The characterisation guide gives both
sets of figures, and the design review records the choice.

## Cells

| Cell | Ports | Function | View in sign-off |
|---|---|---|---|
| zebias_core | nin nb nd S ncas vss | M1 (four units), R1 (four segments), M2 (eight units of M1), MC2, MD (four fingers) and MB; sets V(nb) at the peak, V(S) one diode above it, and ncas | extracted layout |
| zebias_mirror | vdd nd nin S ncas | MP0 diode and the copies MP1, MP3 and MP4, W 150 um, L 3 um | schematic |
| zebias_startup | vdd nin nd vss | senses nin and pulls nd low until the loop runs | extracted layout |
| zebias_filter | S nb ng vss | string of 30 segments with its tap at 1/30, RF and CF (typed out by `cells/make_filter.py`) | extracted layout |
| zebias_sink | out ng ncas vss | MS (W 47 um, L 6 um) and its cascode MSC, instanced twice | schematic |
| zebias | vdd vss iout1 iout2 | the top level, connections only | schematic |

The start-up circuit senses nin, not nb as in the first plan, because V(nb)
falls again past the peak while V(nin) rises with the loop current.

## Layout

`make layout` runs `layout/zebias_layout.py`, one klayout.db script, which
writes `build/gds/zebias_core.gds`, `build/gds/zebias_startup.gds` and
`build/gds/zebias_filter.gds` and a PNG of each cell beside the script. The
GDS files are built, never committed. M1 and M2 form one common-centroid row
(M2 M1 M2 for each M1 unit) with a shorted dummy at each end, R1 and the
string are equal res_high_po segments side by side with a shorted dummy at
each side, and CF is a 2 x 2 array of cap_mim_m3_1 units with RF beside it.
Every size is the schematic's. The mirror and the sinks are not drawn yet.

| Cell | Size | Area |
|---|---|---|
| zebias_core | 82.4 um x 43.7 um | 3596 um2 |
| zebias_startup | 22.4 um x 10.6 um | 236 um2 |
| zebias_filter | 87.8 um x 44.3 um | 3886 um2 |

![zebias_core](layout/zebias_core.png)

![zebias_startup](layout/zebias_startup.png)

![zebias_filter](layout/zebias_filter.png)

## Running it

The project needs ngspice, GNU make, patch, Magic, netgen, Python 3 with the
klayout module, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off
tool installed on the machine, which runs the benches at the sign-off corners
and judges every row, with DRC and LVS of the drawn cells. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off. SIGNOFF OPEN means that
every failure is on the pending list. The pinned Python packages (numpy
2.4.6, scipy 1.17.1, pytest 9.2.0) are in `requirements.txt`, and both
targets below install them with pip first when they are missing.

```
make test         # pytest on the measurement code
make signoff      # the layout, then signoff run on every configuration in signoff/
```

`.ci/run` installs the system tools it uses, runs `make test` and
`make signoff`, checks that every configuration ends SIGNOFF PASS or SIGNOFF
OPEN, and prints `signoff/pending`, the list of what is not met or not built
yet.

Other targets are for design work and are not run by CI:

| Target | Does |
|---|---|
| `make layout` | the GDS and PNG of the drawn cells |
| `make sim BENCH=temp CORNER=ss_cold` | one bench at one corner with `signoff sim` |
| `make gate CORNER=tt` | the sinks' gate and nb against temperature |
| `make char` | the device characterisation in `benches/char/` |
| `make tune` | the first temperature tuning scan, on the cells of the first circuit |
| `make robust` | the corner and mismatch scans that chose the present sizes |
| `make vcp` | the attempts at the sinks-at-VCP form |
| `make crossings` | the short benches at all 40 corner crossings |
| `make plots` | the plots above |
| `make clean` | removes `build/` |

## Documents

- `doc/characterisation.rst`: device and core characterisation, tuning, the corner and mismatch scans, and the corner crossings
- `doc/design_review.rst`: the review findings and crossing cases, their fixes and the runs that cover them
- `doc/failures.rst`: design failures met on the way, their causes and fixes
