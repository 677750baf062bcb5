#!/usr/bin/env python3
# Zebias device characterisation

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TEMPERATURES = (-40, 27, 85)
SPAN = TEMPERATURES[-1] - TEMPERATURES[0]
KELVIN = 273.15
DIFFUSION = 0.29
MAX_JOBS = 4
DONE = "characterisation deck finished"
CHUNK = 12

# nfet sweeps
NFET_LENGTHS = (1.5, 3, 6, 12)
NFET_WIDTHS = (0.8, 2, 4, 6, 10)
NFET_DRAINS = (0.3, 0.6)
VGS_START = 0.3
VGS_STOP = 1.8
VGS_STEP = 0.001
VGS_FIXED = 0.75
VGS_BELOW = 0.05
SINK_AREA = 25.0
SINK_EXTRA = ((4, 8), (47, 6))
SINK_CORNERS = ("tt", "ss", "ff")

# Nagata core
CORE_DEVICES = ((2, 1.5), (4, 1.5), (2, 3), (4, 3))
CORE_CURRENTS = (3, 5, 8)
CORE_RES_WIDTH = 1.41
CORE_GRID = np.geomspace(4, 400, 40)
CORE_SWEEP = (0.5, 20, 0.01)
CORE_SCALE = (0.5, 1.5, 0.0005)

# PMOS mirror diode
PFET_LENGTHS = (3, 6, 12)
PFET_RATIOS = (10, 25, 50)
PFET_CURRENTS = (5, 8)
PFET_CORNERS = (("ss", -40), ("tt", 27))
PFET_SUPPLY = 1.8


class CharError(Exception):
    pass


@dataclass
class Deck:
    name: str
    corner: str
    body: list
    control: list
    outputs: dict = field(default_factory=dict)


def tag(width, length):
    return f"w{width:g}_l{length:g}".replace(".", "p")


def mos(name, kind, drain, gate, source, bulk, width, length):
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return (
        f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 "
        f"w={width:g} l={length:g} nf=1 ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"
    )


def temp_label(temp):
    return f"m{-temp}" if temp < 0 else f"p{temp}"


def write_vectors(deck, stem, vectors):
    lines = []
    for index in range(0, len(vectors), CHUNK):
        path = f"{stem}_{index // CHUNK}.txt"
        lines.append(f"wrdata {path} {' '.join(vectors[index:index + CHUNK])}")
        deck.outputs[path] = vectors[index:index + CHUNK]
    return lines


def render(deck, library):
    lines = [f"Zebias characterisation, {deck.name}", f".lib {library} {deck.corner}", ""]
    lines += deck.body
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += deck.control
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


# Deck builders

def sink_geometries():
    grid = [(width, length) for length in NFET_LENGTHS for width in NFET_WIDTHS if width * length >= SINK_AREA]
    return sorted(grid + list(SINK_EXTRA), key=lambda geometry: (geometry[1], geometry[0]))


def nfet_deck(corner):
    if corner == "tt":
        geometries = [(width, length) for length in NFET_LENGTHS for width in NFET_WIDTHS]
        geometries += list(SINK_EXTRA)
        diodes = list(CORE_DEVICES)
    else:
        geometries = sink_geometries()
        diodes = []
    deck = Deck(f"nfet_{corner}", corner, [], [])

    # Gate drive and drain biases
    deck.body.append(f"vg g 0 {VGS_START}")
    for drain in NFET_DRAINS:
        deck.body.append(f"vd{drain * 1000:.0f} d{drain * 1000:.0f} 0 {drain}")

    # Devices behind zero-volt ammeters
    vectors = []
    for drain in NFET_DRAINS:
        node = f"d{drain * 1000:.0f}"
        for width, length in geometries:
            name = f"{tag(width, length)}_{node}"
            deck.body.append(f"vm_{name} {node} n_{name} 0")
            deck.body.append(mos(f"n_{name}", "nfet", f"n_{name}", "g", "0", "0", width, length))
            vectors.append(f"i(vm_{name})")
    for width, length in diodes:
        name = f"{tag(width, length)}_diode"
        deck.body.append(f"vm_{name} g n_{name} 0")
        deck.body.append(mos(f"n_{name}", "nfet", f"n_{name}", f"n_{name}", "0", "0", width, length))
        vectors.append(f"i(vm_{name})")

    # Sweep at each temperature
    for temp in TEMPERATURES:
        deck.control.append(f"option temp={temp}")
        deck.control.append(f"dc vg {VGS_START} {VGS_STOP} {VGS_STEP}")
        deck.control += write_vectors(deck, f"{deck.name}_{temp_label(temp)}", vectors)
    return deck


def core_grid_deck():
    deck = Deck("core_grid", "tt", ["vc ctrl 0 1"], [])

    # M1 and R1 pairs fed by a common controlled current
    vectors = []
    for width, length in CORE_DEVICES:
        for index, resistor in enumerate(CORE_GRID):
            name = f"{tag(width, length)}_r{index}"
            deck.body.append(f"g_{name} 0 nin_{name} ctrl 0 1e-6")
            deck.body.append(mos(f"m1_{name}", "nfet", f"nb_{name}", f"nin_{name}", "0", "0", width, length))
            deck.body.append(
                f"xr1_{name} nin_{name} nb_{name} 0 sky130_fd_pr__res_high_po w={CORE_RES_WIDTH} l={resistor:.4f}"
            )
            vectors.append(f"v(nb_{name})")

    # Sweep the input current at 27 C
    start, stop, step = CORE_SWEEP
    deck.control.append("option temp=27")
    deck.control.append(f"dc vc {start} {stop} {step}")
    deck.control += write_vectors(deck, deck.name, vectors)
    return deck


def core_temp_deck(lengths):
    deck = Deck("core_temp", "tt", ["vc ctrl 0 1"], [])

    # One core per M1 and input current, R1 from the grid run
    vectors = []
    for width, length in CORE_DEVICES:
        for current in CORE_CURRENTS:
            name = f"{tag(width, length)}_i{current}"
            resistor = lengths[(width, length, current)]
            deck.body.append(f"g_{name} 0 nin_{name} ctrl 0 {current}e-6")
            deck.body.append(mos(f"m1_{name}", "nfet", f"nb_{name}", f"nin_{name}", "0", "0", width, length))
            deck.body.append(
                f"xr1_{name} nin_{name} nb_{name} 0 sky130_fd_pr__res_high_po w={CORE_RES_WIDTH} l={resistor:.2f}"
            )
            vectors += [f"v(nb_{name})", f"v(nin_{name})"]

    # Check the peak position at 27 C, then sweep temperature
    start, stop, step = CORE_SCALE
    deck.control.append("option temp=27")
    deck.control.append(f"dc vc {start} {stop} {step}")
    deck.control += write_vectors(deck, "core_peak", vectors)
    deck.control.append(f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} 1")
    deck.control += write_vectors(deck, "core_temp", vectors)
    return deck


def pfet_deck(corner, temp):
    deck = Deck(f"pfet_{corner}", corner, [f"vs vdd 0 {PFET_SUPPLY}", f"vc ctrl 0 {PFET_CURRENTS[0]}"], [])

    # Diodes drained by a common controlled current
    vectors = []
    for length in PFET_LENGTHS:
        for ratio in PFET_RATIOS:
            width = ratio * length
            name = tag(width, length)
            deck.body.append(mos(f"p_{name}", "pfet", f"d_{name}", f"d_{name}", "vdd", "vdd", width, length))
            deck.body.append(f"g_{name} d_{name} 0 ctrl 0 1e-6")
            vectors.append(f"v(d_{name})")

    # Step the current at one temperature
    deck.control.append(f"option temp={temp}")
    deck.control.append(f"dc vc {min(PFET_CURRENTS)} {max(PFET_CURRENTS)} 1")
    deck.control += write_vectors(deck, deck.name, vectors)
    return deck


# Running and reading

def run_deck(deck, work, library):
    path = work / f"{deck.name}.sp"
    log = work / f"{deck.name}.log"
    path.write_text(render(deck, library))
    for output in deck.outputs:
        (work / output).unlink(missing_ok=True)

    start = time.monotonic()
    result = subprocess.run(
        ["ngspice", "-b", "-o", log.name, path.name], cwd=work, capture_output=True, text=True
    )
    elapsed = time.monotonic() - start

    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        tail = "\n".join(line for line in (text + result.stderr).splitlines()[-8:] if line.strip())
        raise CharError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}\n{tail}")
    if DONE not in text + result.stdout:
        raise CharError(f"{deck.name}: the control block did not finish, see {log}")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise CharError(f"{deck.name}: {errors[0]}")
    return elapsed


def run_all(decks, work, library, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_deck, deck, work, library): deck for deck in decks}
        try:
            for future in as_completed(futures):
                deck = futures[future]
                elapsed = future.result()
                print(f"  {deck.name}: done in {elapsed:.1f} s", flush=True)
        except CharError:
            # Drop the queued decks so a failure returns once the running ones end
            pool.shutdown(cancel_futures=True)
            raise


def read_outputs(deck, work):
    scale = None
    columns = {}
    for output, vectors in deck.outputs.items():
        path = work / output
        if not path.exists():
            raise CharError(f"{deck.name}: {path} was not written")
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[1] != len(names) or len(names) != len(vectors) + 1:
            raise CharError(f"{path}: expected {len(vectors) + 1} columns, found {data.shape[1]}")
        if not np.all(np.isfinite(data)):
            raise CharError(f"{path}: holds values that are not finite")
        if scale is None:
            scale = data[:, 0]
        elif data.shape[0] != scale.size or not np.allclose(data[:, 0], scale):
            raise CharError(f"{path}: the sweep differs from the first file of {deck.name}")
        for name, column in zip(names[1:], data[:, 1:].T):
            columns[name.lower()] = column
    return scale, columns


def read_temperatures(deck, work):
    sweeps = {}
    for temp in TEMPERATURES:
        label = f"{deck.name}_{temp_label(temp)}_"
        subset = Deck(deck.name, deck.corner, [], [], {k: v for k, v in deck.outputs.items() if k.startswith(label)})
        sweeps[temp] = read_outputs(subset, work)
    return sweeps


# Curve analysis

def falling_crossing(x, y):
    index = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    if index.size == 0:
        return None
    i = index[0]
    return x[i] + (x[i + 1] - x[i]) * y[i] / (y[i] - y[i + 1])


def temperature_coefficient(vgs, currents, voltage):
    cold, room, hot = (np.interp(voltage, vgs, currents[temp]) for temp in TEMPERATURES)
    return 100 * (hot - cold) / (SPAN * room)


def cross_point(vgs, currents, label):
    cold, room, hot = (currents[temp] for temp in TEMPERATURES)
    vcp = falling_crossing(vgs, hot - cold)
    low = falling_crossing(vgs, room - cold)
    high = falling_crossing(vgs, hot - room)
    if vcp is None or low is None or high is None:
        raise CharError(f"{label}: no cross-point between {VGS_START} and {VGS_STOP} V")
    return vcp, low, high


def peak(x, y):
    slope = np.gradient(y, x)
    top = int(np.argmax(y))
    if top < 2 or top > y.size - 3:
        return None
    return falling_crossing(x[top - 2:top + 3], slope[top - 2:top + 3])


def square_law(vgs, current):
    root = np.sqrt(np.abs(current))
    slope = np.gradient(root, vgs)
    top = int(np.argmax(slope))
    if top < 1 or top > vgs.size - 2:
        return None
    threshold = vgs[top] - root[top] / slope[top]
    return slope[top] ** 2, threshold


def signed(value, digits):
    # Round first so that a tiny negative value does not print as -0.00
    return f"{round(value, digits) + 0.0:+.{digits}f}"


def table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["", title, "  ".join(cell.rjust(width) for cell, width in zip(header, widths))]
    lines.append("  ".join("-" * width for width in widths))
    for row in rows:
        lines.append("  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)))
    return "\n".join(lines)


# Measurements

def nfet_results(sweeps, corner, geometries):
    results = {}
    for drain in NFET_DRAINS:
        for width, length in geometries:
            vector = f"i(vm_{tag(width, length)}_d{drain * 1000:.0f})"
            vgs = sweeps[TEMPERATURES[0]][0]
            currents = {temp: np.abs(sweeps[temp][1][vector]) for temp in TEMPERATURES}
            label = f"nfet {corner} W {width:g} L {length:g} VDS {drain:g}"
            vcp, low, high = cross_point(vgs, currents, label)
            room = np.interp(vcp, vgs, currents[27])
            crossing = np.interp(vcp, vgs, currents[TEMPERATURES[0]])
            results[(width, length, drain)] = {
                "vcp": vcp,
                "low": low,
                "high": high,
                "density": 1e6 * room / (width / length),
                "bow": 100 * (room - crossing) / crossing,
                "tc_fixed": temperature_coefficient(vgs, currents, VGS_FIXED),
                "tc_below": temperature_coefficient(vgs, currents, vcp - VGS_BELOW),
            }
    return results


def mobility_results(sweeps):
    rows = []
    for width, length in CORE_DEVICES:
        vector = f"i(vm_{tag(width, length)}_diode)"
        fits = {}
        for temp in TEMPERATURES:
            vgs, columns = sweeps[temp]
            fit = square_law(vgs, columns[vector])
            if fit is None:
                raise CharError(f"M1 W {width:g} L {length:g}: no square-law fit at {temp} C")
            fits[temp] = fit
        cold, hot = TEMPERATURES[0], TEMPERATURES[-1]
        exponent = -math.log(fits[hot][0] / fits[cold][0]) / math.log((hot + KELVIN) / (cold + KELVIN))
        drift = 1e3 * (fits[hot][1] - fits[cold][1]) / SPAN
        rows.append((width, length, 1e6 * fits[27][0], fits[27][1], drift, exponent))
    return rows


def core_lengths(deck, work):
    currents, columns = read_outputs(deck, work)
    lengths = {}
    for width, length in CORE_DEVICES:
        points = []
        for index, resistor in enumerate(CORE_GRID):
            position = peak(currents, columns[f"v(nb_{tag(width, length)}_r{index})"])
            if position is not None:
                points.append((resistor, position))
        if len(points) < 2:
            raise CharError(f"M1 W {width:g} L {length:g}: no V(nb) peak inside the current sweep")
        points.sort(key=lambda point: point[1])
        logs = np.log(np.array(points))
        for current in CORE_CURRENTS:
            target = math.log(current)
            if not logs[0, 1] <= target <= logs[-1, 1]:
                raise CharError(f"M1 W {width:g} L {length:g}: the grid does not reach a peak at {current} uA")
            lengths[(width, length, current)] = round(math.exp(np.interp(target, logs[:, 1], logs[:, 0])), 2)
    return lengths


def core_results(deck, work, lengths):
    peak_outputs = {k: v for k, v in deck.outputs.items() if k.startswith("core_peak")}
    temp_outputs = {k: v for k, v in deck.outputs.items() if k.startswith("core_temp")}
    scales, peak_columns = read_outputs(Deck(deck.name, "tt", [], [], peak_outputs), work)
    temps, temp_columns = read_outputs(Deck(deck.name, "tt", [], [], temp_outputs), work)
    if temps[0] != TEMPERATURES[0] or temps[-1] != TEMPERATURES[-1]:
        raise CharError("core_temp: the temperature sweep does not span the range")

    rows = []
    for width, length in CORE_DEVICES:
        for current in CORE_CURRENTS:
            name = f"{tag(width, length)}_i{current}"
            position = peak(scales, peak_columns[f"v(nb_{name})"])
            if position is None:
                raise CharError(f"M1 W {width:g} L {length:g} at {current} uA: no V(nb) peak near the target")
            nb = temp_columns[f"v(nb_{name})"]
            nin = temp_columns[f"v(nin_{name})"]
            room = int(np.argmin(np.abs(temps - 27)))
            resistance = (nin[room] - nb[room]) / (current * 1e-6)
            slope = (nb[-1] - nb[0]) / (temps[-1] - temps[0])
            chord = nb[0] + slope * (temps - temps[0])
            bow = (nb - chord)[np.argmax(np.abs(nb - chord))]
            rows.append((
                width, length, current, lengths[(width, length, current)], resistance / 1e3,
                position * current, nb[room], 1e3 * (nb[-1] - nb[0]), 1e3 * slope, 1e3 * bow,
            ))
    return rows


def pfet_results(deck, work):
    currents, columns = read_outputs(deck, work)
    rows = []
    for length in PFET_LENGTHS:
        for ratio in PFET_RATIOS:
            name = tag(ratio * length, length)
            values = []
            for current in PFET_CURRENTS:
                index = int(np.argmin(np.abs(currents - current)))
                if abs(currents[index] - current) > 1e-6:
                    raise CharError(f"{deck.name}: no point at {current} uA")
                values.append(PFET_SUPPLY - columns[f"v(d_{name})"][index])
            rows.append((length, ratio, ratio * length, *values))
    return rows


# Report

def report(nfet, mobility, core, pfet):
    lines = []
    grid = [(width, length) for length in NFET_LENGTHS for width in NFET_WIDTHS]
    for drain in NFET_DRAINS:
        rows = []
        for width, length in grid:
            result = nfet["tt"][(width, length, drain)]
            rows.append((
                f"{length:g}", f"{width:g}", f"{result['vcp']:.3f}", f"{result['low']:.3f}",
                f"{result['high']:.3f}", f"{result['density']:.3f}", signed(result['bow'], 2),
                signed(result['tc_fixed'], 3), signed(result['tc_below'], 3),
            ))
        lines.append(table(
            f"nfet_01v8 cross-point, tt, VDS {drain:g} V",
            ["L um", "W um", "VCP V", "VCP -40/27", "VCP 27/85", "J uA", "bow %",
             f"TC {VGS_FIXED:g} V %/K", "TC VCP-50mV %/K"],
            rows,
        ))

    rows = []
    for drain in NFET_DRAINS:
        for width, length in sink_geometries():
            values = [nfet[corner][(width, length, drain)]["vcp"] for corner in SINK_CORNERS]
            typical = nfet["tt"][(width, length, drain)]
            rows.append((
                f"{drain:g}", f"{length:g}", f"{width:g}", f"{width * length:g}",
                *(f"{value:.3f}" for value in values), f"{1e3 * (max(values) - min(values)):.0f}",
                f"{typical['density']:.3f}", signed(typical['bow'], 2), signed(typical['tc_below'], 3),
            ))
    lines.append(table(
        "Sink candidates, W*L >= 25 um^2, VCP at each corner",
        ["VDS V", "L um", "W um", "WL um2", "VCP tt", "VCP ss", "VCP ff", "spread mV",
         "J tt uA", "bow tt %", "TC VCP-50mV %/K"],
        rows,
    ))

    lines.append(table(
        "M1 square-law fit, diode-connected, tt",
        ["W um", "L um", "K 27C uA/V2", "VT 27C V", "dVT/dT mV/K", "mobility exponent"],
        [(f"{w:g}", f"{l:g}", f"{k:.2f}", f"{vt:.3f}", signed(drift, 3), f"{m:.2f}")
         for w, l, k, vt, drift, m in mobility],
    ))

    lines.append(table(
        "Bare Nagata core, tt, ideal input current",
        ["W um", "L um", "Iin uA", "R1 l um", "R1 kohm", "peak uA", "V(nb) 27C V", "shift mV", "dV/dT mV/K", "bow mV"],
        [(f"{w:g}", f"{l:g}", f"{i:g}", f"{rl:.2f}", f"{r:.2f}", f"{p:.2f}", f"{v:.4f}", signed(d, 1), signed(s, 3),
          signed(b, 2)) for w, l, i, rl, r, p, v, d, s, b in core],
    ))

    for (corner, temp), rows in zip(PFET_CORNERS, pfet):
        lines.append(table(
            f"pfet_01v8 diode VSG, {corner}, {temp} C",
            ["L um", "W/L", "W um", *(f"VSG {current:g} uA V" for current in PFET_CURRENTS)],
            [(f"{l:g}", f"{r:g}", f"{w:g}", *(f"{v:.3f}" for v in values)) for l, r, w, *values in rows],
        ))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Zebias device characterisation")
    parser.add_argument("--work", default="build/char", help="folder for decks, logs and data")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help="parallel ngspice runs")
    args = parser.parse_args()

    # Check the tools and the kit
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CharError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.exists():
        raise CharError(f"{library} does not exist")
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on the PATH")
    jobs = max(1, min(args.jobs, MAX_JOBS))
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # Run the device sweeps
    nfet_decks = {corner: nfet_deck(corner) for corner in SINK_CORNERS}
    grid = core_grid_deck()
    pfet_decks = [pfet_deck(corner, temp) for corner, temp in PFET_CORNERS]
    first = [nfet_decks["tt"], grid, *pfet_decks, nfet_decks["ss"], nfet_decks["ff"]]
    print(f"Running {len(first)} device decks, {jobs} at a time, in {work}", flush=True)
    run_all(first, work, library, jobs)

    # Size R1 from the peak positions, then sweep the cores
    print("Sizing R1 for each M1 and input current", flush=True)
    lengths = core_lengths(grid, work)
    core_deck = core_temp_deck(lengths)
    print("Running the Nagata core deck", flush=True)
    run_all([core_deck], work, library, jobs)

    # Reduce the data
    print("Reducing the data", flush=True)
    sweeps = {corner: read_temperatures(deck, work) for corner, deck in nfet_decks.items()}
    nfet = {
        "tt": nfet_results(sweeps["tt"], "tt", [(w, l) for l in NFET_LENGTHS for w in NFET_WIDTHS] + list(SINK_EXTRA)),
        "ss": nfet_results(sweeps["ss"], "ss", sink_geometries()),
        "ff": nfet_results(sweeps["ff"], "ff", sink_geometries()),
    }
    mobility = mobility_results(sweeps["tt"])
    core = core_results(core_deck, work, lengths)
    pfet = [pfet_results(deck, work) for deck in pfet_decks]

    # Print and keep the tables
    text = report(nfet, mobility, core, pfet)
    print(text)
    (work / "characterisation.txt").write_text(text)
    print(f"Characterisation finished in {time.monotonic() - started:.0f} s, tables in {work / 'characterisation.txt'}")


if __name__ == "__main__":
    try:
        main()
    except CharError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
