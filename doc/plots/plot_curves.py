#!/usr/bin/env python3
# Zebias datasheet curves

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_reslow_cold", "sf_reslow_cold", "sf_reslow_cold_high_supply",
           "sf_reslow_hot", "sf_reslow_hot_high_supply"]
VIEW = "extracted core, start-up and filter, signoff run"


def load(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make signoff first")
    return np.loadtxt(path, skiprows=1)


def finish(figure, axes, title, path):
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Plot the output current against temperature and supply")
    parser.add_argument("--runs", default="build/signoff/zebias/spec", help="spec folder of a signoff run")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    arguments = parser.parse_args()
    runs = ROOT / arguments.runs
    out = ROOT / arguments.out

    # Plot the deviation from 27 C
    figure, axes = plt.subplots(figsize=(6.5, 4.2), dpi=100)
    for corner in CORNERS:
        table = load(runs / "temp" / corner / "temp.txt")
        temp, current = table[:, 0], table[:, 1]
        reference = np.interp(27.0, temp, current)
        axes.plot(temp, 100 * (current / reference - 1), label=f"{corner} ({reference * 1e6:.2f} uA)")
    axes.axhspan(-3, 3, color="0.93", zorder=0)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("iout1 change from 27 C (%)")
    finish(figure, axes, f"Output against temperature\n{VIEW}", out / "iout_temperature.png")

    # Plot the start-up at ss_cold
    figure, axes = plt.subplots(figsize=(5.5, 3.5), dpi=100)
    for folder in ["ss_cold_tramp_1u", "ss_cold_tramp_1u_vdd_1.98"]:
        table = load(runs / "startup" / folder / "startup.txt")
        axes.plot(table[:, 0] * 1e6, table[:, 1] * 1e6, label=folder.replace("_", " "))
    axes.set_xlim(0, 40)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("iout1 (uA)")
    finish(figure, axes, f"Start-up at ss_cold, 1 us ramp\n{VIEW}", out / "startup_ss_cold.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
