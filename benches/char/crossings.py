#!/usr/bin/env python3
# Zebias corner crossings

import argparse
import concurrent.futures
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "benches/char/crossings.toml"
BENCHES = ["dc", "temp", "supply", "startup"]
SHOWN = {
    "dc": ["iout_ua", "idd_ua", "loop_gain", "margin_m2_mv", "margin_mc2_mv", "margin_mp3_mv", "margin_ms_mv"],
    "temp": ["dev_pct", "ms_margin_min_mv"],
    "supply": ["dev_pct"],
    "startup": ["t90_us", "iout_end_ua"],
}


def run(bench, corner):
    result = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", f"build/crossings/{bench}_{corner}"],
        cwd=ROOT, capture_output=True, text=True)

    # Keep the figure lines; a missed row gives a non-zero exit, a crash gives no figures
    lines = re.findall(rf"^{bench} {corner}(.*?): (.*)$", result.stdout, flags=re.M)
    if not lines:
        raise RuntimeError(f"{bench} at {corner}: no figures\n{result.stdout}{result.stderr}")
    runs = []
    for condition, text in lines:
        figures = {}
        for item in text.split(", "):
            name, value = item.split("=")
            figures.setdefault(name, float(value))
        runs.append((condition.strip(), figures))
    return runs


def main():
    parser = argparse.ArgumentParser(description="Run the short benches at the corner crossings")
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once")
    arguments = parser.parse_args()

    # Read the crossing corners of the sign-off configuration and of this one
    corners = []
    for path in ["signoff/zebias.toml", CONFIG]:
        with open(ROOT / path, "rb") as handle:
            corners += [corner["name"] for corner in tomllib.load(handle).get("corner", [])]

    # Run every bench at every crossing
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        jobs = {(bench, corner): pool.submit(run, bench, corner) for corner in corners for bench in BENCHES}
        results = {}
        for key, job in jobs.items():
            results[key] = job.result()
            print(f"ran {key[0]} at {key[1]}", flush=True)

    # Print one line for each run
    print()
    for corner in corners:
        for bench in BENCHES:
            for condition, figures in results[bench, corner]:
                shown = ", ".join(f"{name} {figures[name]:.4g}" for name in SHOWN[bench] if name in figures)
                print(f"{corner:20} {bench:8} {condition:22} {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
