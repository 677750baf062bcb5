#!/usr/bin/env python3
# Zebias corner and mismatch scans

import argparse
import concurrent.futures
import re
import statistics
import sys

import crossings
from simulate import FIRST_CIRCUIT, FIRST_UNIT, ROOT, collect, copy_project, mos, resize, run

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells"))
import make_filter  # noqa: E402
from zebias import measure  # noqa: E402

CONFIG = crossings.WORK / "crossings.toml"

# Devices of the first circuit that a variant can resize: cell, instance pattern, count
DEVICES = {
    "m1": ("zebias_core", r"xm(?:1|2a|2b) \S+ \S+ vss vss sky130_fd_pr__nfet_01v8", 3),
    "r1": ("zebias_core", r"xr1 nin nb vss sky130_fd_pr__res_high_po", 1),
    "mc2": ("zebias_core", r"xmc2 nd ncas nc vss sky130_fd_pr__nfet_01v8", 1),
    "md": ("zebias_core", r"xmd S S nb vss sky130_fd_pr__nfet_01v8", 1),
    "mb": ("zebias_core", r"xmb ncas ncas vss vss sky130_fd_pr__nfet_01v8", 1),
    "mirror": ("zebias_mirror", r"xmp\d \S+ nd vdd vdd sky130_fd_pr__pfet_01v8", 4),
    "ms": ("zebias_sink", r"xms ns ng vss vss sky130_fd_pr__nfet_01v8", 1),
    "msc": ("zebias_sink", r"xmsc out ncas ns vss sky130_fd_pr__nfet_01v8", 1),
}

# Group enlargement at the crossing with the widest spread, each group at about four times its area
SPREAD_CORNERS = ["x_fs_high_85c_1v98"]
SPREAD = [
    ("present", {}),
    ("mirror_x4", {"mirror": mos(150, 3, 10)}),
    ("sinks_x4", {"ms": mos(44, 12), "msc": mos(12, 2)}),
    ("string_x16", {"string": (29, 1, 108, 1.41)}),
    ("core_x4", {"m1": mos(8, 3), "r1": "w=2.82 l=142"}),
]

# Cascode bias at every low-supply crossing, where the stacks are tightest
HEADROOM_CORNERS = [name for name, *_, supply in crossings.products() if supply < 1.8]
HEADROOM = [
    ("present", {}),
    ("mc2_4", {"mc2": mos(4, 1)}),
    ("mc2_4_mb_1", {"mc2": mos(4, 1), "mb": mos(1, 1)}),
    ("mc2_4_mb_1_msc_40", {"mc2": mos(4, 1), "mb": mos(1, 1), "msc": mos(40, 1)}),
    ("mc2_4_mb_06_msc_40", {"mc2": mos(4, 1), "mb": mos(0.6, 1), "msc": mos(40, 1)}),
    ("mc2_4_mb_06_msc_20", {"mc2": mos(4, 1), "mb": mos(0.6, 1), "msc": mos(20, 1)}),
    ("mc2_2_mb_1_msc_40", {"mc2": mos(2, 1), "mb": mos(1, 1), "msc": mos(40, 1)}),
    ("mc2_2_mb_05_msc_20", {"mc2": mos(2, 1), "mb": mos(0.5, 1), "msc": mos(20, 1)}),
    ("mc2_4_mb_05_2_msc_40", {"mc2": mos(4, 1), "mb": mos(0.5, 2), "msc": mos(40, 1)}),
    ("mc2_2_mb_05_15_msc_40", {"mc2": mos(2, 1), "mb": mos(0.5, 1.5), "msc": mos(40, 1)}),
    ("mc2_3_mb_05_15_msc_40", {"mc2": mos(3, 1), "mb": mos(0.5, 1.5), "msc": mos(40, 1)}),
    ("mc2_4_mb_05_15_msc_40", {"mc2": mos(4, 1), "mb": mos(0.5, 1.5), "msc": mos(40, 1)}),
    ("mc2_2_mb_07_15_msc_40", {"mc2": mos(2, 1), "mb": mos(0.7, 1.5), "msc": mos(40, 1)}),
    ("mc2_15_mb_1_15_msc_40", {"mc2": mos(1.5, 1), "mb": mos(1, 1.5), "msc": mos(40, 1)}),
    ("mc2_1_mb_1_2_msc_40", {"mc2": mos(1, 1), "mb": mos(1, 2), "msc": mos(40, 1)}),
]
STACKS = ["m2", "mc2", "mp1", "mp3", "mp4", "msc"]

# The chosen cascode bias with MD lowered for the MP3 stack, run with every short bench at every crossing
CASCODE = {"mc2": mos(4, 1), "mb": mos(0.5, 1.5), "msc": mos(40, 1)}
STACK_CHOSEN = {**CASCODE, "md": mos(120, 3)}
STACK = [
    ("cascode", CASCODE),
    ("cascode_md_60_3", {**CASCODE, "md": mos(60, 3)}),
    ("cascode_md_120_3", {**CASCODE, "md": mos(120, 3)}),
]
ALL_CROSSINGS = [name for name, *_ in crossings.products()]

# Resistor-corner tilt of the core at the crossings that read highest, before the tap is set
TILT_CORNERS = ["tt", "x_tt_low_m40c_1v62", "x_tt_high_m40c_1v98", "x_ss_low_m40c_1v62", "x_sf_low_m40c_1v62",
                "x_fs_high_m40c_1v98", "x_ff_high_m40c_1v98"]
TILT = [
    ("one_unit", STACK_CHOSEN),
    ("two_units_r1_50", {**STACK_CHOSEN, "units": (2, 4, 1.5), "r1": "w=1.41 l=50"}),
    ("two_units_r1_60", {**STACK_CHOSEN, "units": (2, 4, 1.5), "r1": "w=1.41 l=60"}),
    ("three_units_r1_42", {**STACK_CHOSEN, "units": (3, 4, 1.5), "r1": "w=1.41 l=42"}),
    ("one_unit_mirror_x4", {**STACK_CHOSEN, "mirror": mos(150, 3, 10)}),
]

# Two M1 units with the long mirror: R1 and the tap against the resistor-corner tilt
LONG_MIRROR = {**STACK_CHOSEN, "md_fingers": (4, 30, 3), "mirror": mos(150, 3, 10), "units": (2, 4, 1.5)}
RETUNE = [
    (f"r1_{length}_tap_{segments}", {**LONG_MIRROR, "r1_segments": (4, 1.41, length / 4),
                                     "string": (segments, 1, round(783 / segments, 2), 0.35)})
    for length in (40, 50) for segments in (29, 58, 87)
]
RETUNE += [
    (f"r1_50_tap_50_ms_{width}", {**LONG_MIRROR, "r1_segments": (4, 1.41, 12.5), "string": (50, 1, 15.66, 0.35),
                                  "ms": mos(width, 6)})
    for width in (40, 44)
]
SECOND = {**LONG_MIRROR, "r1_segments": (4, 1.41, 12.5), "string": (50, 1, 15.66, 0.35), "ms": mos(41, 6)}

# Four M1 units of L 3 at the same W/L, for half the spread of M1 against M2
LONG_UNITS = [
    (f"l3_r1_{length}_tap_{segments}", {**SECOND, "units": (4, 4, 3), "r1_segments": (4, 1.41, length / 4),
                                        "string": (segments, 1, round(783 / segments, 2), 0.35)})
    for length in (44, 50) for segments in (28, 32, 40, 50, 60)
]

# Temperature over mismatch at the crossings that read highest, for each attempt
MISMATCH_CORNERS = ["tt", "x_fs_high_m40c_1v98", "x_sf_low_m40c_1v62", "x_ss_low_m40c_1v62", "x_ss_high_m40c_1v98",
                    "x_tt_high_m40c_1v98"]
MISMATCH = [
    ("first_cascode_md", STACK_CHOSEN),
    ("first_long_mirror", {**STACK_CHOSEN, "mirror": mos(150, 3, 10)}),
    ("second", SECOND),
    ("third_present", None),
]

# Variants, corners, and benches with their samples; every copy starts from the first circuit's cells,
# but for a variant of no edits, which takes the present cells
SCANS = {
    "spread": (SPREAD, SPREAD_CORNERS, [("temp", 30)]),
    "headroom": (HEADROOM, HEADROOM_CORNERS, [("dc", None), ("temp", None)]),
    "stack": (STACK, ALL_CROSSINGS, [(bench, None) for bench in crossings.BENCHES]),
    "tilt": (TILT, TILT_CORNERS, [("temp", None), ("dc", None)]),
    "retune": (RETUNE, TILT_CORNERS, [("temp", None), ("dc", None)]),
    "long_units": (LONG_UNITS, TILT_CORNERS, [("temp", None), ("dc", None)]),
    "mismatch": (MISMATCH, MISMATCH_CORNERS, [("temp", 30)]),
}


def retype_units(path, units, width, length):
    sizes = mos(width, length)
    lines = []
    for line in path.read_text().splitlines():
        if re.match(r"xm1 ", line):
            lines += [f"xm1{chr(97 + index)} nb nin vss vss sky130_fd_pr__nfet_01v8 {sizes}" for index in range(units)]
        elif re.match(r"xm2a ", line):
            lines += [f"xm2{chr(97 + index)} nc nb vss vss sky130_fd_pr__nfet_01v8 {sizes}" for index in range(2 * units)]
        elif not re.match(r"xm2\w ", line):
            lines.append(line)
    path.write_text("\n".join(lines) + "\n")


def split_device(path, name, count, sizes, series):
    """Replace one instance by count copies, in series between its two ends or in parallel."""
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] != name:
            lines.append(line)
            continue
        first, last, *rest = fields[1:fields.index(next(field for field in fields if field.startswith("w=")))]
        model = rest[-1]
        nodes = [first] + [f"{name[1:]}_{index}" for index in range(1, count)] + [last] if series else None
        for index in range(count):
            ends = f"{nodes[index]} {nodes[index + 1]}" if series else f"{first} {last}"
            lines.append(f"{name}{chr(97 + index)} {ends} {' '.join(rest)} {sizes}")
    path.write_text("\n".join(lines) + "\n")


def set_replica(folder, width, length):
    """Size the dc bench's replica of one M2 unit as the variant's unit."""
    bench = folder / "benches" / "dc.sp"
    text, found = re.subn(r"^\.param unit_w = .*\n\.param unit_l = .*$", f".param unit_w = {width:g}\n.param unit_l = {length:g}",
                          bench.read_text(), flags=re.M)
    if found != 1:
        raise RuntimeError(f"{bench}: no unit size parameters")
    bench.write_text(text)


def make_variant(work, name, edits):
    folder = copy_project(work / name, None if edits is None else FIRST_CIRCUIT)
    crossings.write_config(folder / CONFIG)
    if edits is None:
        return folder
    set_replica(folder, *FIRST_UNIT)

    # Resize the named devices and retype the string
    for key, sizes in edits.items():
        if key == "units":
            retype_units(folder / "cells" / "zebias_core.spice", *sizes)
            set_replica(folder, *sizes[1:])
            continue
        if key == "r1_segments":
            count, width, length = sizes
            split_device(folder / "cells" / "zebias_core.spice", "xr1", count, f"w={width:g} l={length:g}", True)
            continue
        if key == "md_fingers":
            count, width, length = sizes
            split_device(folder / "cells" / "zebias_core.spice", "xmd", count, mos(width, length), False)
            continue
        if key == "string":
            segments, tap, length, width = sizes
            (folder / "cells" / "zebias_filter.spice").write_text(make_filter.netlist(segments, tap, length, width, fast_path=False))
            continue
        cell, pattern, count = DEVICES[key]
        resize(folder / "cells" / f"{cell}.spice", pattern, sizes, count)
        if key == "m1":
            set_replica(folder, *(float(re.search(rf"\b{name}=(\S+)", sizes).group(1)) for name in "wl"))
    return folder


def temperature_figures(runs):
    nominal = [figures["dev_pct"][0] for condition, figures in runs if not condition]
    samples = [figures["dev_pct"][0] for condition, figures in runs if condition.startswith("sample")]
    if len(nominal) != 1:
        raise RuntimeError("no nominal temperature run")
    line = f"temp {nominal[0]:5.2f} %"
    if samples:
        line += f", {len(samples)} samples {min(samples):5.2f} to {max(samples):5.2f} % (sigma {statistics.stdev(samples):.3f})"
    return line


def worst(results, name, corners, bench, figure, pick):
    values = {corner: collect(results[name, corner, bench], figure, pick) for corner in corners}
    corner = pick(values, key=values.get)
    return values[corner], corner


def headroom_figures(results, name, corners):
    items = []
    for stack in STACKS:
        value, corner = worst(results, name, corners, "dc", f"margin_{stack}_mv", min)
        items.append(f"{stack.upper()} {value:4.0f}")
    value, corner = worst(results, name, corners, "temp", "ms_margin_min_mv", min)
    items.append(f"MS {value:4.0f}")
    value, corner = worst(results, name, corners, "temp", "dev_pct", max)
    items.append(f"temp {value:4.2f} % at {corner}")
    low, _ = worst(results, name, corners, "dc", "iout_ua", min)
    high, _ = worst(results, name, corners, "dc", "iout_ua", max)
    items.append(f"iout {low:.2f} to {high:.2f} uA")
    return ", ".join(items)


def tilt_figures(folder, corner, dc):
    table = measure.read_table(folder / "build" / "sim" / f"temp_{corner}" / "spec" / "temp" / corner / "temp.txt")
    _, currents = table.outputs()
    _, percent = measure.deviation(table.scale, currents, 27.0)
    cold, hot = percent[0][0], percent[0][-1]
    return (f"iout {collect(dc, 'iout_ua', max):6.2f} uA, -40 C {cold:+5.2f} %, 85 C {hot:+5.2f} %, "
            f"slope {(hot - cold) / 125:+.4f} %/K")


def main():
    parser = argparse.ArgumentParser(description="Run the corner and mismatch scans of the present circuit form")
    parser.add_argument("scan", choices=sorted(SCANS))
    parser.add_argument("--work", default="build/robust", help="folder for the variant copies")
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim commands at once; each runs its samples in parallel")
    parser.add_argument("--variants", nargs="*", help="run only these variants of the scan")
    arguments = parser.parse_args()
    variants, corners, benches = SCANS[arguments.scan]
    if arguments.variants:
        variants = [variant for variant in variants if variant[0] in arguments.variants]
    work = (ROOT / arguments.work / arguments.scan).resolve()

    # Make every variant
    folders = {}
    for name, edits in variants:
        folders[name] = make_variant(work, name, edits)
        print(f"made {name}", flush=True)

    # Run the benches at each corner
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for name, _ in variants:
            for corner in corners:
                for bench, samples in benches:
                    jobs[name, corner, bench] = pool.submit(run, folders[name], CONFIG, bench, corner,
                                                            f"build/sim/{bench}_{corner}", samples)
        results = {}
        for count, (key, job) in enumerate(jobs.items(), 1):
            results[key] = job.result()
            print(f"ran {' '.join(key)} ({count} of {len(jobs)})", flush=True)

    # Print one line for each variant and corner, or the worst corners of each variant
    print()
    for name, _ in variants:
        if arguments.scan == "headroom":
            print(f"{name:22} {headroom_figures(results, name, corners)}")
            continue
        if arguments.scan in ("tilt", "retune", "long_units"):
            for corner in corners:
                print(f"{name:20} {corner:22} {tilt_figures(folders[name], corner, results[name, corner, 'dc'])}")
            continue
        if arguments.scan == "stack":
            print(f"{name}:")
            crossings.report({(bench, corner): results[name, corner, bench]
                              for corner in corners for bench in crossings.BENCHES}, corners)
            continue
        for corner in corners:
            print(f"{name:16} {corner:22} {temperature_figures(results[name, corner, 'temp'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
