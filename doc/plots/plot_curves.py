#!/usr/bin/env python3
# Zebias datasheet curves

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_reslow_cold", "sf_reslow_cold", "sf_reslow_cold_high_supply",
           "sf_reslow_hot", "sf_reslow_hot_high_supply"]
COLORS = dict(zip(CORNERS, plt.get_cmap("tab10").colors))
TRANSISTORS = "Transistors: all five cells extracted, with the strap capacitance of the macro"
NOISE_CORNERS = ["tt", "ss_reslow_cold"]
NOISE_BLOCKS = {"xcore": "core", "xfilter": "filter", "xsinks": "sinks", "xmirror": "mirror", "xstartup": "start-up",
                "top": "CF plates", "bench": "testbench"}


class TableError(Exception):
    pass


def load(path):
    if not path.is_file():
        raise TableError(f"{path} is missing; run make signoff first")
    rows = [line for line in path.read_text().splitlines()[1:] if line.strip()]
    if not rows:
        raise TableError(f"{path} has no rows")
    try:
        table = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise TableError(f"{path} cannot be read: {error}") from None
    if table.shape[1] < 2:
        raise TableError(f"{path} has fewer than two columns")
    return table


def value_at(x, y, point, path):
    # np.interp clamps outside the sweep, which would hide a short table
    if not x[0] <= point <= x[-1] or np.any(np.diff(x) <= 0):
        raise TableError(f"{path} does not sweep through {point:g} in rising order")
    return np.interp(point, x, y)


def limit_panels():
    figure, (axes, detail) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.4), dpi=100, height_ratios=[1.2, 1])
    return figure, axes, detail


def zoom(axes, detail):
    # The curves sit far inside the limit band, so the lower panel repeats them scaled to the data
    for line in axes.get_lines():
        detail.plot(*line.get_data(), color=line.get_color(), linestyle=line.get_linestyle())
    detail.set_ylabel("Zoomed (%)")
    detail.grid(alpha=0.3)


def finish(figure, axes, title, path, legend=None):
    # Wrap each title line to the figure's width, about 13 characters an inch at this size
    width = int(figure.get_figwidth() * 13)
    axes.set_title("\n".join(textwrap.fill(line, width) for line in title.split("\n")), fontsize=10)
    axes.legend(fontsize=7, **(legend or {}))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def plot_temperature(runs, out, run):
    figure, axes = plt.subplots(figsize=(6.5, 4.2), dpi=100)
    for corner in CORNERS:
        path = runs / "temp" / corner / "temp.txt"
        table = load(path)
        temp, current = table[:, 0], table[:, 1]
        reference = value_at(temp, current, 27.0, path)
        axes.plot(temp, 100 * (current / reference - 1), label=f"{corner} ({reference * 1e6:.2f} uA)")
    axes.axhspan(-3, 3, color="0.93", zorder=0)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("iout1 change from 27 C (%)")
    finish(figure, axes, f"Output against temperature, {run}\n{TRANSISTORS}", out / "iout_temperature.png")


def plot_startup(runs, out, run):
    figure, axes = plt.subplots(figsize=(5.5, 3.5), dpi=100)
    for folder in ["ss_cold_tramp_1u", "ss_cold_tramp_1u_vdd_1.98"]:
        table = load(runs / "startup" / folder / "startup.txt")
        axes.plot(table[:, 0] * 1e6, table[:, 1] * 1e6, label=folder.replace("_", " "))
    axes.set_xlim(0, 40)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("iout1 (uA)")
    finish(figure, axes, f"Start-up at ss_cold, 1 us ramp, {run}\n{TRANSISTORS}", out / "startup_ss_cold.png")


def plot_wake(runs, out, run):
    figure, (axes, pin) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.4), dpi=100, height_ratios=[2, 1])
    for corner in ["tt", "ss_cold"]:
        path = runs / "wake" / f"{corner}_held_0" / "wake.txt"
        names = path.read_text().split("\n", 1)[0].split() if path.is_file() else []
        table = load(path)
        if "pd" not in names:
            raise TableError(f"{path} has no pd column")
        time = table[:, 0] * 1e6
        axes.plot(time, table[:, names.index("iout1")] * 1e6, label=corner, color=COLORS[corner])
        pin.plot(time, table[:, names.index("pd")], color=COLORS[corner])
    axes.set_ylabel("iout1 (uA)")
    pin.set_ylabel("pd (V)")
    pin.set_xlabel("Time (us)")
    pin.grid(alpha=0.3)
    finish(figure, axes, f"Power-down and wake, pd through 1 kohm, {run}\n{TRANSISTORS}", out / "wake.png")


def plot_supply(runs, out, run):
    figure, axes = plt.subplots(figsize=(6.5, 4.2), dpi=100)
    styles = {-40: "-", 85: "--"}

    # Read both temperature ends of every corner
    sweeps = {}
    for corner in CORNERS:
        sweeps[corner] = {}
        for temp in styles:
            path = runs / "supply" / f"{corner}_temp_{temp}" / "supply.txt"
            sweeps[corner][temp] = (load(path), path)

    # Merge corners whose sweeps are identical
    # The supply testbench sets its own temperature and sweeps the supply, so corners that differ only in
    # those two give the same tables. They are drawn once to avoid hiding curves under each other.
    groups = []
    for corner in CORNERS:
        for group in groups:
            if all(np.array_equal(sweeps[corner][temp][0], sweeps[group[0]][temp][0]) for temp in styles):
                group.append(corner)
                break
        else:
            groups.append([corner])

    for group in groups:
        worst = 0.0
        for temp, style in styles.items():
            table, path = sweeps[group[0]][temp]
            supply, current = table[:, 0], table[:, 1]
            change = 100 * (current / value_at(supply, current, 1.8, path) - 1)
            worst = max(worst, np.abs(change).max())
            axes.plot(supply, change, style, color=COLORS[group[0]])
        names = [", ".join(group[start:start + 2]) for start in range(0, len(group), 2)]
        label = ",\n".join(names) + f" ({worst:.2f} %)"
        axes.plot([], [], color=COLORS[group[0]], label=label)
    for temp, style in styles.items():
        axes.plot([], [], style, color="0.3", label=f"{temp} C")

    axes.axhspan(-1.5, 1.5, color="0.93", zorder=0)
    axes.set_xlabel("Supply (V)")
    axes.set_ylabel("iout1 change from 1.8 V (%)")
    finish(figure, axes, f"iout1 against supply at -40 and 85 C, {run}\n{TRANSISTORS}", out / "iout_supply.png",
           legend={"loc": "lower right"})


def plot_vout(runs, out, run):
    figure, axes, detail = limit_panels()
    for corner in CORNERS:
        path = runs / "vout" / corner / "vout.txt"
        table = load(path)
        voltage, current = table[:, 0], table[:, 1]
        reference = value_at(voltage, current, 1.2, path)
        change = 100 * (current / reference - 1)
        axes.plot(voltage, change, color=COLORS[corner],
                  label=f"{corner} ({reference * 1e6:.2f} uA, {np.abs(change).max():.3f} %)")
    axes.axhspan(-1, 1, color="0.93", zorder=0)
    axes.set_ylabel("iout1 change\nfrom 1.2 V (%)")
    detail.set_xlabel("Output voltage (V)")
    zoom(axes, detail)
    finish(figure, axes, f"iout1 against output voltage, {run}\n{TRANSISTORS}", out / "iout_vout.png",
           legend={"loc": "upper center", "ncol": 2})


def plot_noise(runs, out, run):
    figure, axes = plt.subplots(figsize=(6.5, 4.2), dpi=100)

    # Plot the transistors at every corner
    at_100k = {}
    for corner in CORNERS:
        path = runs / "model" / corner / "transistors_noise.txt"
        table = load(path)
        frequency, density = table[:, 0], table[:, 1] * 1e12
        at_100k[corner] = value_at(frequency, density, 1e5, path)
        axes.loglog(frequency, density, color=COLORS[corner], label=f"{corner} ({at_100k[corner]:.2f})")

    # Overlay the model at tt and at the noisiest corner
    noisiest = max(CORNERS, key=at_100k.get)
    for corner in dict.fromkeys(["tt", noisiest]):
        path = runs / "model" / corner / "model_noise.txt"
        table = load(path)
        frequency, density = table[:, 0], table[:, 1] * 1e12
        model = value_at(frequency, density, 1e5, path)
        axes.loglog(frequency, density, "--", color="black", dashes=(3, 3), linewidth=1.0,
                    label=f"model, {corner} ({model:.2f})")

    axes.axvline(1e5, color="0.5", linewidth=0.8)
    axes.axhline(15, color="tab:red", linewidth=0.8)
    axes.text(1.2e5, 16, "15 pA/rtHz at 100 kHz", color="tab:red", fontsize=7)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("iout1 noise density (pA/rtHz)")
    title = f"iout1 noise, {run}\n{TRANSISTORS}\nModel (dashed) at tt and {noisiest}"
    finish(figure, axes, title, out / "noise.png",
           legend={"loc": "lower left", "ncol": 2, "title": "at 100 kHz (pA/rtHz)", "title_fontsize": 7})


def plot_noise_blocks(tables, out, run):
    figure, panels = plt.subplots(2, 2, sharex=True, sharey="row", figsize=(7.5, 5.6), dpi=100,
                                  height_ratios=[1.3, 1])
    colors = dict(zip(NOISE_BLOCKS, plt.get_cmap("tab10").colors))

    # Read each corner's block densities, which benches/char/noise_blocks.py wrote
    for column, corner in enumerate(NOISE_CORNERS):
        path = tables / f"blocks_{corner}.txt"
        names = path.read_text().split("\n", 1)[0].split() if path.is_file() else []
        table = load(path)
        if names[:2] != ["frequency", "total"] or len(names) != table.shape[1]:
            raise TableError(f"{path} does not start with frequency and total")
        frequency, total = table[:, 0], table[:, 1]
        density, share = panels[0, column], panels[1, column]

        # Draw the total and every block that holds at least 0.1 % of the power somewhere
        density.loglog(frequency, total * 1e12, color="black", linewidth=1.6, label="total")
        bottom = np.zeros_like(frequency)
        for index, name in enumerate(names[2:], start=2):
            power = (table[:, index] / total) ** 2 * 100
            if power.max() < 0.1:
                continue
            label = NOISE_BLOCKS.get(name, name)
            density.loglog(frequency, table[:, index] * 1e12, color=colors.get(name), label=label)
            share.fill_between(frequency, bottom, bottom + power, color=colors.get(name), alpha=0.8, linewidth=0)
            bottom += power
        density.set_title(f"{corner}, {value_at(frequency, total, 1e5, path) * 1e12:.2f} pA/rtHz at 100 kHz",
                          fontsize=9)
        density.grid(alpha=0.3)
        share.set_xscale("log")
        share.set_ylim(0, 100)
        share.set_xlabel("Frequency (Hz)")
        share.grid(alpha=0.3)

    panels[0, 0].set_ylabel("iout1 noise density\n(pA/rtHz)")
    panels[1, 0].set_ylabel("Share of the noise\npower (%)")
    panels[0, 0].set_ylim(bottom=0.3)
    panels[0, 1].legend(fontsize=7, loc="upper right")
    figure.suptitle(f"iout1 noise by block, {run}\n{TRANSISTORS}", fontsize=10)
    figure.tight_layout()
    path = out / "noise_blocks.png"
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def plot_model_temperature(runs, out, run):
    figure, axes, detail = limit_panels()
    for corner in CORNERS:
        folder = runs / "model" / corner
        transistors = load(folder / "transistors_temp.txt")
        model = load(folder / "model_temp.txt")
        temp = transistors[:, 0]
        reference = value_at(temp, transistors[:, 1], 27.0, folder / "transistors_temp.txt")
        value_at(model[:, 0], model[:, 1], 27.0, folder / "model_temp.txt")
        difference = 100 * (np.interp(temp, model[:, 0], model[:, 1]) - transistors[:, 1]) / reference
        axes.plot(temp, difference, color=COLORS[corner],
                  label=f"{corner} ({np.abs(difference).max():.3f} %)")
    axes.axhspan(-1, 1, color="0.93", zorder=0)
    axes.set_ylabel("Model minus\ntransistors (%)")
    detail.set_xlabel("Temperature (C)")
    zoom(axes, detail)
    title = (f"Model minus transistors (iout1), {run}\n"
             f"In % of the transistors' 27 C current, Verilog-A model fitted at each corner\n{TRANSISTORS}")
    finish(figure, axes, title, out / "model_temperature.png", legend={"loc": "upper center", "ncol": 2})


def main():
    parser = argparse.ArgumentParser(description="Plot the datasheet curves of a signoff run")
    parser.add_argument("--runs", default="build/signoff/zebias/spec", help="spec folder of a signoff run")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--noise-blocks", metavar="FOLDER",
                        help="draw only the noise by block, from the tables of make noise-record in FOLDER")
    arguments = parser.parse_args()
    out = ROOT / arguments.out

    # Draw the noise by block alone, since it comes from its own run and not from the sign-off
    if arguments.noise_blocks:
        tables = ROOT / arguments.noise_blocks
        print(f"reading {tables}")
        try:
            plot_noise_blocks(tables, out, f"make noise-record {arguments.noise_blocks}")
        except TableError as error:
            print(f"plot_curves: {error}", file=sys.stderr)
            return 1
        return 0

    runs = ROOT / arguments.runs
    run = f"signoff run {arguments.runs}"
    print(f"reading {runs}")

    try:
        plot_temperature(runs, out, run)
        plot_startup(runs, out, run)
        plot_wake(runs, out, run)
        plot_supply(runs, out, run)
        plot_vout(runs, out, run)
        plot_noise(runs, out, run)
        plot_model_temperature(runs, out, run)
    except TableError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
