#!/usr/bin/env python3
# Zebias corner crossings

import argparse
import concurrent.futures
import itertools
import sys
from pathlib import Path

from simulate import ROOT, collect, run

WORK = Path("build/crossings")
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
PASSIVES = ["low", "high"]
TEMPERATURES = [-40, 85]
SUPPLIES = [1.62, 1.98]
BENCHES = ["dc", "temp", "supply", "vout", "noise", "startup", "floor"]
STACKS = ["m2", "mc2", "mp1", "mp3", "mp4", "msc"]

# Row limits, and the rule that adds a crossing to the sign-off corners
IOUT_RANGE = (5.0, 20.0)
TEMPERATURE_MAX = 3.0
TEMPERATURE_WATCH = 1.8
SUPPLY_MAX = 1.5
VOUT_MAX = 1.0
NOISE_MAX = 15.0
T90_MAX = 20.0
SETTLE_MAX = 40.0
FLOOR_MAX = 0.5
FINAL_MIN = 5.0
STACK_MIN = 50.0
SINK_MIN = 100.0
LOOP_GAIN_MAX = 0.8
KICK_MAX = 0.1


def corner_name(process, passive, temperature, supply):
    temperature_text = f"m{-temperature}" if temperature < 0 else f"{temperature}"
    supply_text = f"{supply:.2f}".replace(".", "v")
    return f"x_{process}_{passive}_{temperature_text}c_{supply_text}"


def products():
    for process, passive, temperature, supply in itertools.product(PROCESSES, PASSIVES, TEMPERATURES, SUPPLIES):
        yield corner_name(process, passive, temperature, supply), process, passive, temperature, supply


def write_config(path):
    lines = ["# Corner crossings, typed out by benches/char/crossings.py and never run by CI",
             'include = "signoff/zebias.toml"', 'name = "zebias_crossings"', ""]
    for name, process, passive, temperature, supply in products():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {supply}",
                  f"temp = {temperature}", f'res = "{passive}"', f'cap = "{passive}"', ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def slowest(runs, name):
    """The largest start-up time, or infinity when a start-up that never ran printed none."""
    if not any(name in figures for _, figures in runs):
        return float("inf")
    return collect(runs, name, max)


def summarise(results, corner):
    dc = results["dc", corner]
    summary = {
        "iout_min": collect(dc, "iout_ua", min),
        "iout_max": collect(dc, "iout_ua", max),
        "loop_gain": collect(dc, "loop_gain", max),
        "kick_pct": collect(dc, "kick_pct", max),
        "temp": collect(results["temp", corner], "dev_pct", max),
        "sink": collect(results["temp", corner], "ms_margin_min_mv", min),
        "supply": collect(results["supply", corner], "dev_pct", max),
        "vout": collect(results["vout", corner], "dev_pct", max),
        "noise": collect(results["noise", corner], "in_pa", max),
        "t90": slowest(results["startup", corner], "t90_us"),
        "final": collect(results["startup", corner], "iout_end_ua", min),
        "settle": slowest(results["startup", corner], "settle_us"),
        "floor": collect(results["floor", corner], "floor_v", max),
    }
    margins = {stack: collect(dc, f"margin_{stack}_mv", min) for stack in STACKS}
    summary["stack"] = min(margins.values())
    summary["stack_name"] = min(margins, key=margins.get).upper()
    return summary


def verdict(summary):
    misses = []
    if not IOUT_RANGE[0] <= summary["iout_min"] <= summary["iout_max"] <= IOUT_RANGE[1]:
        misses.append("iout")
    for key, limit, name in [("temp", TEMPERATURE_MAX, "temperature"), ("supply", SUPPLY_MAX, "supply"),
                             ("vout", VOUT_MAX, "output voltage"), ("noise", NOISE_MAX, "noise"),
                             ("t90", T90_MAX, "start-up time"), ("settle", SETTLE_MAX, "settling time"),
                             ("floor", FLOOR_MAX, "output floor"), ("loop_gain", LOOP_GAIN_MAX, "loop gain"),
                             ("kick_pct", KICK_MAX, "kick")]:
        if summary[key] > limit:
            misses.append(name)
    if summary["final"] < FINAL_MIN:
        misses.append("start-up final")
    if summary["sink"] < SINK_MIN:
        misses.append("sink margin")
    if summary["stack"] < STACK_MIN:
        misses.append(f"{summary['stack_name']} stack")
    if summary["temp"] > TEMPERATURE_WATCH and "temperature" not in misses:
        misses.append(f"temperature over {TEMPERATURE_WATCH:g} %")
    return misses


def report(results, corners):
    # Print one line for each crossing
    print()
    print(f"{'crossing':24} {'iout uA':>13} {'temp %':>7} {'supply %':>8} {'vout %':>7} {'noise pA':>8} "
          f"{'t90 us':>7} {'settle us':>9} {'floor V':>7} {'end uA':>7} {'stack mV':>12} {'MS mV':>6} {'gain':>6} {'kick %':>8}  verdict")
    flagged = []
    for corner in corners:
        summary = summarise(results, corner)
        misses = verdict(summary)
        if misses:
            flagged.append(corner)
        stack = f"{summary['stack']:.0f} {summary['stack_name']}"
        print(f"{corner:24} {summary['iout_min']:6.2f}-{summary['iout_max']:<6.2f} {summary['temp']:7.2f} "
              f"{summary['supply']:8.2f} {summary['vout']:7.3f} {summary['noise']:8.2f} {summary['t90']:7.2f} "
              f"{summary['settle']:9.2f} {summary['floor']:7.3f} {summary['final']:7.2f} {stack:>12} {summary['sink']:6.0f} {summary['loop_gain']:6.3f} "
              f"{summary['kick_pct']:8.1e}  {', '.join(misses) or 'holds'}")
    print()
    print(f"{len(flagged)} of {len(corners)} crossings join the sign-off corners: {' '.join(flagged) or 'none'}")


def main():
    parser = argparse.ArgumentParser(description="Run the short benches at every corner crossing")
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once")
    arguments = parser.parse_args()

    # Type out the crossings as corners of a configuration that includes the sign-off one
    config = WORK / "crossings.toml"
    write_config(ROOT / config)
    corners = [name for name, *_ in products()]
    print(f"wrote {config} with {len(corners)} crossings", flush=True)

    # Run every bench at every crossing
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        jobs = {(bench, corner): pool.submit(run, ROOT, config, bench, corner, WORK / f"{bench}_{corner}", schematic=False)
                for corner in corners for bench in BENCHES}
        results = {}
        for count, (key, job) in enumerate(jobs.items(), 1):
            results[key] = job.result()
            print(f"ran {key[0]} at {key[1]} ({count} of {len(jobs)})", flush=True)

    report(results, corners)
    return 0


if __name__ == "__main__":
    sys.exit(main())
