# Zebias

Zebias is a 10 uA bias-current reference for the LNA and VCO of a low-power
SKY130 receiver, with two cascoded NMOS sink outputs, a 1.62 V to 1.98 V
supply and no bipolar device, op-amp or trim. A single-peak NMOS Nagata core,
self-biased by a long-channel PMOS mirror and held at the top of its peak,
sets a gate voltage that does not depend on the loop current. A threshold
diode and a tap on a res_high_po string lift that voltage by a small,
negatively drifting term, and an RC filter carries it to the sinks. Every
block is hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1 in `cells/`.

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
signoff/zebias.toml`) on the schematic netlists, which carry junction areas
and estimated wire capacitance. No block has been laid out yet, so no figure
comes from an extracted layout, and the Verilog-A model does not exist yet.
The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res
and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). The sign-off
configuration adds one crossing, ss_reslow_cold (ss, 1.62 V, -40 C, res and
cap low), at which the supply row once failed, and every row is judged there
too. The run's verdict is SIGNOFF OPEN, because the model row is not built.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| iout_typical | 8 to 12 uA | 10.16 uA | signoff run, tt, schematic | met |
| iout_corners | 5 to 20 uA | 9.23 uA (ss_cold) to 12.87 uA (ss_reslow_cold) | signoff run, all corners, schematic | met |
| supply_current | at most 50 uA | 25.1 uA | signoff run, tt, schematic | met |
| temperature | at most 3 % | 1.98 % (ss_reslow_cold), tt 0.50 %, ss_cold 1.68 %, ff_hot 1.60 % | signoff run, all corners, schematic | met |
| temperature_stretch | at most 1.5 % | 1.98 % (ss_reslow_cold), 1.68 % (ss_cold) | signoff run, all corners, schematic | missed (stretch) |
| supply | at most 1.5 % | 1.11 % (ss_reslow_cold, -40 C), ss_cold 0.52 % | signoff run, all corners at -40 C and 85 C, schematic | met |
| output_voltage | at most 1 % | 0.015 % (ss_cold) | signoff run, all corners, schematic | met |
| noise | at most 15 pA/rtHz | 12.9 pA/rtHz (ss_reslow_cold), ff_hot 11.4 pA/rtHz, tt 9.9 pA/rtHz | signoff run, all corners, schematic | met |
| startup_time | at most 20 us | 10.5 us (ss_cold, 1 us ramp) | signoff run, all corners, 1 us and 1 ms ramps, schematic | met |
| startup_final | at least 5 uA | 9.23 uA (ss_cold) | signoff run, all corners, 1 us and 1 ms ramps, schematic | met |
| mismatch_stretch | within 3 % | 1.86 % at 3 sigma | signoff run, tt, 30 seeded samples, schematic | met (stretch) |
| model_agreement | at most 1 % | none | | not built |
| loop_gain (project) | at most 0.8 | 0.033 (ff_hot) | signoff run, all corners, schematic | met |
| startup_cold_high_supply_time (project) | at most 20 us | 10.5 us | signoff run, ss_cold at 1.98 V, 1 us ramp, schematic | met |
| startup_cold_high_supply_final (project) | at least 5 uA | 9.29 uA | signoff run, ss_cold at 1.98 V, 1 us ramp, schematic | met |
| sink_margin (project) | at least 100 mV | 170 mV (ss_cold) | signoff run, all corners, -40 C to 85 C, schematic | met |

The output at tt moves by 0.50 % over -40 C to 85 C. The stack margins
(VDS minus Vdsat) at ss_cold, printed by the dc bench of the same run, are:

| Stack | Margin at ss_cold |
|---|---|
| M2 | 123 mV |
| MC2 | 135 mV |
| MP1 | 800 mV |
| MP3 | 121 mV |
| MP4 | 495 mV |
| MS | 170 mV |
| MSC | 832 mV |

The lowest output voltage at which the sinks stay in saturation is 0.39 V at
ss_cold, well under the 0.9 V of the output-voltage row.

![Output against temperature](doc/plots/iout_temperature.png)

![Start-up at ss_cold](doc/plots/startup_ss_cold.png)

The plots are made by `make plots` (`doc/plots/plot_curves.py`, which needs
matplotlib) from the tables of the last `make signoff`.

The sinks are not biased at their temperature cross-point, as the plan
intends. At tt their gate sits at 0.677 V, about 180 mV below the 0.854 V
cross-point of MS, where a fixed gate would give +0.53 %/K. The gate that
the core and the string tap give falls by 0.43 mV/K, which cancels that rise.
These figures come from exploratory schematic runs at tt that
`doc/characterisation.rst` describes under the sink bias point, together
with the runs that chose every size.

What is not met or not built yet is listed in `signoff/pending`, which CI
prints: the model and its row, the layout of the core, start-up and filter
with DRC, LVS and extraction, and the planted model and layout faults.

## Cells

| Cell | Ports | Function |
|---|---|---|
| zebias_core | nin nb nd S ncas vss | M1, R1, M2 (two units of M1), MC2, MD and MB; sets V(nb) at the peak, V(S) one diode above it, and ncas |
| zebias_mirror | vdd nd nin S ncas | MP0 diode and the copies MP1, MP3 and MP4 |
| zebias_startup | vdd nin nd vss | senses nin and pulls nd low until the loop runs |
| zebias_filter | S nb ng vss | string with its tap, RF and CF (typed out by `cells/make_filter.py`) |
| zebias_sink | out ng ncas vss | MS and its cascode MSC, instanced twice |
| zebias | vdd vss iout1 iout2 | the top level, connections only |

The start-up circuit senses nin, not nb as in the first plan, because V(nb)
falls again past the peak while V(nin) rises with the loop current.

## Running it

The project needs ngspice, GNU make, patch, Python 3 with numpy 2.4.6,
scipy 1.17.1 and pytest 9.2.0, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the sign-off tool installed on the machine, which runs the benches
at the locked corners and judges every row. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. SIGNOFF OPEN means that
every failure is on the pending list.

```
make signoff      # signoff run on every configuration in signoff/
make test         # pytest on the measurement code
```

`.ci/run` installs what it uses, runs `make test` and then `signoff run` on
every configuration in `signoff/`, and prints `signoff/pending`.

Other targets are for design work and are not run by CI:

| Target | Does |
|---|---|
| `make sim BENCH=temp CORNER=ss_cold` | one bench at one corner with `signoff sim` |
| `make char` | the device characterisation in `benches/char/` |
| `make tune` | the whole-reference tuning scan |
| `make crossings` | the short benches at five corner crossings |
| `make plots` | the plots above |
| `make clean` | removes `build/` |

## Documents

- `doc/characterisation.rst`: device and core characterisation, tuning and corner crossings
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them
- `doc/failures.rst`: design failures met on the way, their causes and fixes
