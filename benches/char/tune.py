#!/usr/bin/env python3
# Zebias temperature tuning scan

import argparse
import concurrent.futures
import sys

from simulate import FIRST_CIRCUIT, ROOT, collect, copy_project, mos, resize, run

sys.path.insert(0, str(ROOT / "cells"))
import make_filter  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
STRING_LENGTH = 783.0

# Variants in the order in which they were tried: M1 width, R1 length, string segments, tap, sink width,
# MD width, mirror width and length, MC2 width and length
FIRST_HEADROOM = (10, 60, 3, 4, 1)
HEADROOM = (30, 75, 1.5, 1, 1)
VARIANTS = [
    ("first", 2, 100, 16, 2, 6, *FIRST_HEADROOM),
    ("tap_low", 2, 100, 16, 1, 6, *FIRST_HEADROOM),
    ("tap_low_wide_sink", 2, 100, 32, 2, 10, *FIRST_HEADROOM),
    ("tap_mid", 2, 100, 29, 2, 10, *FIRST_HEADROOM),
    ("m1_wide", 4, 71, 32, 2, 10, *FIRST_HEADROOM),
    ("m1_wide_tap_low", 4, 71, 32, 1, 10, *FIRST_HEADROOM),
    ("m1_wide_sink_22", 4, 71, 29, 1, 22, *FIRST_HEADROOM),
    ("first_choice", 4, 71, 28, 1, 22, *FIRST_HEADROOM),
    ("tap_2_of_57", 4, 71, 57, 2, 22, *FIRST_HEADROOM),
    ("tap_3_of_85", 4, 71, 85, 3, 22, *FIRST_HEADROOM),
    ("m1_wider", 6, 58, 40, 1, 22, *FIRST_HEADROOM),
    ("headroom", 4, 71, 28, 1, 22, *HEADROOM),
    ("chosen", 4, 71, 29, 1, 22, *HEADROOM),
    ("headroom_tap_30", 4, 71, 30, 1, 22, *HEADROOM),
    ("headroom_tap_2_of_59", 4, 71, 59, 2, 22, *HEADROOM),
]


def make_variant(work, name, m1_width, r1_length, segments, tap, sink_width, md_width, mirror_width, mirror_length,
                 mc2_width, mc2_length):
    folder = copy_project(work / name, FIRST_CIRCUIT)
    cells = folder / "cells"

    # Resize the core
    core = cells / "zebias_core.spice"
    resize(core, r"xm(?:1|2a|2b) \S+ \S+ vss vss sky130_fd_pr__nfet_01v8", mos(m1_width, 1.5), 3)
    resize(core, r"xr1 nin nb vss sky130_fd_pr__res_high_po", f"w=1.41 l={r1_length:g}", 1)
    resize(core, r"xmd S S nb vss sky130_fd_pr__nfet_01v8", mos(md_width, 1.5), 1)
    resize(core, r"xmc2 nd ncas nc vss sky130_fd_pr__nfet_01v8", mos(mc2_width, mc2_length), 1)

    # Resize the mirror and the sinks
    resize(cells / "zebias_mirror.spice", r"xmp\d \S+ nd vdd vdd sky130_fd_pr__pfet_01v8",
           mos(mirror_width, mirror_length, 10), 4)
    resize(cells / "zebias_sink.spice", r"xms ns ng vss vss sky130_fd_pr__nfet_01v8", mos(sink_width, 6), 1)

    # Retype the string with its tap
    (cells / "zebias_filter.spice").write_text(make_filter.netlist(segments, tap, round(STRING_LENGTH / segments, 2),
                                                                        fast_path=False))
    return folder


def run_corner(folder, corner):
    runs = run(folder, "signoff/zebias.toml", "temp", corner, f"build/signoff/temp_{corner}")
    return tuple(collect(runs, name, max) for name in ("dev_pct", "dev_low_pct", "dev_high_pct", "iref_ua"))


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
    for name, m1_width, r1_length, segments, tap, sink_width, *_ in VARIANTS:
        cells = "  ".join(
            f"{results[name, corner][0]:5.2f} % {results[name, corner][1]:+5.2f}/{results[name, corner][2]:+5.2f} {results[name, corner][3]:5.2f}"
            for corner in CORNERS)
        print(f"{name:20} {m1_width:4g}  {r1_length:4g}  {tap}/{segments:<3} {sink_width:4g}  {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
