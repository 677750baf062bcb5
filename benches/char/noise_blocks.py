#!/usr/bin/env python3
# Zebias noise by block

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ["tt", "ss_reslow_cold"]
BLOCKS = ["xmirror", "xcore", "xstartup", "xfilter", "xsinks", "top", "bench"]
TABLE_FREQUENCIES = [1e3, 1e4, 1e5]
SUMMARIES = {"frequency", "inoise_spectrum", "onoise_spectrum"}


class NoiseError(Exception):
    pass


def read_raw(path):
    """Read an ASCII raw file of real vectors into a dictionary of arrays."""
    if not path.is_file():
        raise NoiseError(f"{path} is missing; run make noise-record")
    lines = path.read_text().splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise NoiseError(f"{path} has no variable list")
    if header.get("Flags") != "real":
        raise NoiseError(f"{path} is not a real ASCII raw file")
    count = int(header["No. Variables"])
    points = int(header["No. Points"])
    names = [lines[number + 1 + index].split()[1] for index in range(count)]
    if lines[number + 1 + count].strip() != "Values:":
        raise NoiseError(f"{path} has no Values: line after its {count} variables")

    # Each point is its index followed by one value for each vector
    tokens = " ".join(lines[number + 2 + count:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path} holds {len(tokens)} numbers, not {points} points of {count} vectors")
    values = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    return {name: values[:, index] for index, name in enumerate(names)}


def device_totals(names):
    """Keep the vectors that are one device's whole noise, dropping the parts (.id, .1overf, _thermal)."""
    present = set(names)
    totals = []
    for name in names:
        if name in SUMMARIES:
            continue
        cuts = [index for index, character in enumerate(name) if character in "._"]
        if not any(name[:index] in present for index in cuts):
            totals.append(name)
    return totals


def block_of(name):
    """The block of a contribution, from the instance path under xdut."""
    path = name[len("onoise"):].lstrip("._").split(".")
    if len(path[0]) == 1:
        path = path[1:]
    if path[0] != "xdut":
        return "bench"
    return path[1] if path[1] in BLOCKS else "top"


def group(vectors, path):
    """Sum each block's noise power and check that the blocks add up to the total."""
    frequency = vectors["frequency"]
    total = vectors["onoise_spectrum"]
    power = {block: np.zeros_like(frequency) for block in BLOCKS}
    totals = device_totals(list(vectors))
    for name in totals:
        power[block_of(name)] += vectors[name] ** 2

    # Compare the sum of the blocks with ngspice's own total, to catch a part counted twice
    error = np.abs(sum(power.values()) / total ** 2 - 1).max()
    if error > 1e-3:
        raise NoiseError(f"{path}: the blocks add up to within {100 * error:.2f} % of the total only")
    print(f"  {len(totals)} devices, blocks within {100 * error:.1e} % of the total")
    return frequency, total, power


def point(frequency, target, path):
    index = int(np.argmin(np.abs(frequency / target - 1)))
    if abs(frequency[index] / target - 1) > 1e-3:
        raise NoiseError(f"{path} has no point at {target:g} Hz")
    return index


def main():
    parser = argparse.ArgumentParser(description="Group the iout1 noise contributions by block")
    parser.add_argument("--runs", default="build/noise_blocks/sim/spec/noise_blocks", help="bench folder of the run")
    parser.add_argument("--out", default="build/noise_blocks", help="folder for the tables")
    arguments = parser.parse_args()
    runs = ROOT / arguments.runs
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    rows = ["| Corner | Block | " + " | ".join(f"{f / 1e3:g} kHz (%)" for f in TABLE_FREQUENCIES) + " |",
            "|---|---|" + "---|" * len(TABLE_FREQUENCIES)]
    try:
        for corner in CORNERS:
            path = runs / corner / "noise_blocks.raw"
            print(f"reading {path}")
            frequency, total, power = group(read_raw(path), path)

            # Write each block's density beside the total, in A/rtHz
            table = out / f"blocks_{corner}.txt"
            columns = [frequency, total] + [np.sqrt(power[block]) for block in BLOCKS]
            np.savetxt(table, np.column_stack(columns), fmt="%.6e", header=" ".join(["frequency", "total", *BLOCKS]),
                       comments="")
            print(f"wrote {table}")

            # Add each block's share of the noise power at the table frequencies
            indices = [point(frequency, target, path) for target in TABLE_FREQUENCIES]
            rows.append(f"| {corner} | total (pA/rtHz) | "
                        + " | ".join(f"{total[index] * 1e12:.3g}" for index in indices) + " |")
            for block in BLOCKS:
                shares = [100 * power[block][index] / total[index] ** 2 for index in indices]
                rows.append(f"| {corner} | {block} | " + " | ".join(f"{share:.3g}" for share in shares) + " |")
    except NoiseError as error:
        print(f"noise_blocks: {error}", file=sys.stderr)
        return 1

    shares = out / "shares.md"
    shares.write_text("\n".join(rows) + "\n")
    print(f"wrote {shares}")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
