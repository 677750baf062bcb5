#!/usr/bin/env python3
# Zebias temperature tuning scan

import argparse
import concurrent.futures
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ["tt", "ss_cold", "ff_hot"]
COPIED = ["cells", "benches", "signoff", "zebias"]
STRING_LENGTH = 784.0

# Variants in the order in which they were tried: M1 width, R1 length, string segments, tap, sink width
VARIANTS = [
    ("first", 2, 100, 16, 2, 6),
    ("tap_low", 2, 100, 16, 1, 6),
    ("tap_low_wide_sink", 2, 100, 32, 2, 10),
    ("tap_mid", 2, 100, 29, 2, 10),
    ("m1_wide", 4, 71, 32, 2, 10),
    ("m1_wide_tap_low", 4, 71, 32, 1, 10),
    ("m1_wide_sink_22", 4, 71, 29, 1, 22),
    ("chosen", 4, 71, 28, 1, 22),
    ("tap_2_of_57", 4, 71, 57, 2, 22),
    ("tap_3_of_85", 4, 71, 85, 3, 22),
    ("m1_wider", 6, 58, 40, 1, 22),
]


def make_variant(work, name, m1_width, r1_length, segments, tap, sink_width):
    folder = work / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for item in COPIED:
        shutil.copytree(ROOT / item, folder / item, ignore=shutil.ignore_patterns("__pycache__", "char"))

    # Resize M1, M2 and R1
    core = folder / "cells/zebias_core.spice"
    text = core.read_text()
    area = f"w={m1_width} l=1.5 nf=1 ad={m1_width * 0.29:g} as={m1_width * 0.29:g} pd={2 * (m1_width + 0.29):g} ps={2 * (m1_width + 0.29):g}"
    text, count = re.subn(r"^(xm(?:1|2a|2b) \S+ \S+ vss vss sky130_fd_pr__nfet_01v8) w=\S+ l=\S+ nf=1 .*$",
                          lambda match: f"{match.group(1)} {area}", text, flags=re.M)
    if count != 3:
        raise RuntimeError(f"{core}: found {count} M1 and M2 units, expected 3")
    text, count = re.subn(r"^(xr1 nin nb vss sky130_fd_pr__res_high_po w=1.41) l=\S+$",
                          lambda match: f"{match.group(1)} l={r1_length}", text, flags=re.M)
    if count != 1:
        raise RuntimeError(f"{core}: R1 not found")
    core.write_text(text)

    # Retype the string with its tap
    filter_cell = folder / "cells/zebias_filter.spice"
    lines = [line for line in filter_cell.read_text().splitlines() if not line.startswith("xrs")]
    nodes = ["nb"] + [f"n{index}" for index in range(1, segments)] + ["S"]
    nodes[tap] = "nt"
    segment = STRING_LENGTH / segments
    string = [f"xrs{index + 1} {nodes[index]} {nodes[index + 1]} vss sky130_fd_pr__res_high_po w=0.35 l={segment:.4g}"
              for index in range(segments)]
    position = next(index for index, line in enumerate(lines) if line.startswith("* string"))
    filter_cell.write_text("\n".join(lines[:position + 1] + string + lines[position + 1:]) + "\n")

    # Resize the sinks
    sink = folder / "cells/zebias_sink.spice"
    text, count = re.subn(r"^(xms ns ng vss vss sky130_fd_pr__nfet_01v8) w=\S+ l=6 nf=1 .*$",
                          lambda match: f"{match.group(1)} w={sink_width} l=6 nf=1 ad={sink_width * 0.29:g} as={sink_width * 0.29:g} pd={2 * (sink_width + 0.29):g} ps={2 * (sink_width + 0.29):g}",
                          sink.read_text(), flags=re.M)
    if count != 1:
        raise RuntimeError(f"{sink}: MS not found")
    sink.write_text(text)
    return folder


def run_corner(folder, corner):
    result = subprocess.run(["signoff", "sim", "signoff/zebias.toml", "temp", "--corner", corner,
                             "--out", f"build/signoff/temp_{corner}"],
                            cwd=folder, capture_output=True, text=True)
    # Accept a non-zero exit, which a missed row gives, only with the bench's figures printed
    match = re.search(rf"^temp {corner}: (.*)$", result.stdout, flags=re.M)
    if not match:
        raise RuntimeError(f"{folder.name} {corner}: signoff sim failed\n{result.stdout}{result.stderr}")
    figures = dict(item.split("=") for item in match.group(1).split(", "))
    return float(figures["dev_pct"]), float(figures["dev_low_pct"]), float(figures["dev_high_pct"]), float(figures["iref_ua"])


def main():
    parser = argparse.ArgumentParser(description="Run the temp bench on each tuning variant at tt, ss_cold and ff_hot")
    parser.add_argument("--work", default="build/tune", help="folder for the variant copies")
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once")
    arguments = parser.parse_args()
    work = (ROOT / arguments.work).resolve()

    # Make every variant
    folders = {}
    for name, *sizes in VARIANTS:
        folders[name] = make_variant(work, name, *sizes)
        print(f"made {name}", flush=True)

    # Run the temp bench at each corner
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for name, *_ in VARIANTS:
            for corner in CORNERS:
                jobs[name, corner] = pool.submit(run_corner, folders[name], corner)
        results = {}
        for key, job in jobs.items():
            results[key] = job.result()
            print(f"ran {key[0]} {key[1]}: dev_pct {results[key][0]:.2f}", flush=True)

    # Print the table
    print()
    print("variant              M1 W  R1 l  f      MS W  " + "  ".join(f"{corner:>20}" for corner in CORNERS))
    for name, m1_width, r1_length, segments, tap, sink_width in VARIANTS:
        cells = "  ".join(
            f"{results[name, corner][0]:5.2f} % {results[name, corner][1]:+5.2f}/{results[name, corner][2]:+5.2f} {results[name, corner][3]:5.2f}"
            for corner in CORNERS)
        print(f"{name:20} {m1_width:4g}  {r1_length:4g}  {tap}/{segments:<3} {sink_width:4g}  {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
