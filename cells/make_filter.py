#!/usr/bin/env python3
# Zebias gate filter netlist writer

import argparse
import sys
from pathlib import Path

HEADER = """* Zebias gate filter
* Typed out by cells/make_filter.py ({arguments}); edit the script, not this file.
.subckt zebias_filter {ports}
"""

RF_NOTE = ("* RF, about 0.7 Mohm in {segments} equal segments as drawn, half the planned value, "
           "because the sinks' gates add about 2 pF to CF")
CF_NOTE = ("* CF, the filter's own 2 x 2 units of 13.5 um (about 1.5 pF); the rest of CF is the macro's MIM "
           "over the mirror, core and sinks")
FAST_PATH = """
* fast path, on while byp is asserted: the follower pre-charges ng from vdd, and the bypass shorts RF.
* The follower's gate is three segments under S, so it is nearly off once ng reaches the tap: with the
* bypass closed its leftover current flows into the tap, whose Thevenin is about 30 kohm, and a gate on S
* left 1 to 4 mV on ng at the release. L 3 as MD, which sets S - nb, so the two track.
xmsw vdd byp nfd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf nfd {follower_gate} ng vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass across RF, W 10 because ng near 0.67 V leaves a 1.62 V gate about 0.15 V of overdrive at ss, -40 C
xmb nt byp ng vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down clamp, so both outputs are off. L 1 holds its leakage at 85 C to a few uV across RF.
xmgc ng pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
"""
FOLLOWER_DROP = 3
CF_UNITS = 4
CF_SIDE = 13.5


def chain(prefix, nodes, width, length):
    return [f"x{prefix}{index + 1} {nodes[index]} {nodes[index + 1]} vss sky130_fd_pr__res_high_po "
            f"w={width:g} l={length:g}" for index in range(len(nodes) - 1)]


def netlist(segments, tap, length, width=0.35, rf_segments=20, rf_length=35.0, fast_path=True):
    """Type the filter; without fast_path, the form before the fast start, which the first circuit's
    characterisation copies still instantiate."""
    if not 0 < tap < segments:
        raise ValueError(f"the tap must lie inside the string (1 to {segments - 1})")
    arguments = (f"--segments {segments} --tap {tap} --length {length:g} --width {width:g} "
                 f"--rf-segments {rf_segments} --rf-length {rf_length:g}")
    ports = "S nb ng byp pd vdd vss" if fast_path else "S nb ng vss"
    lines = [HEADER.format(arguments=arguments, ports=ports)]

    # Type the string from nb up to S with its tap
    nodes = ["nb"] + [f"n{index}" for index in range(1, segments)] + ["S"]
    nodes[tap] = "nt"
    follower_gate = nodes[segments - FOLLOWER_DROP]
    lines.append(f"* string S to nb, {segments} equal segments, tap {tap} up from nb (f = {tap}/{segments}), "
                 "which balances the resistor-corner tilts")
    lines += chain("rs", nodes, width, length)

    # Type RF from the tap to the gate, and CF
    nodes = ["nt"] + [f"nf{index}" for index in range(1, rf_segments)] + ["ng"]
    lines += ["", RF_NOTE.format(segments=rf_segments), *chain("rf", nodes, 0.35, rf_length), "", CF_NOTE]
    lines += [f"xcf{index + 1} ng vss sky130_fd_pr__cap_mim_m3_1 w={CF_SIDE:g} l={CF_SIDE:g}"
              for index in range(CF_UNITS)]
    if fast_path:
        lines.append(FAST_PATH.format(follower_gate=follower_gate).rstrip("\n"))
    lines.append(".ends zebias_filter")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the zebias_filter subcircuit")
    parser.add_argument("--segments", type=int, default=29)
    parser.add_argument("--tap", type=int, default=1)
    parser.add_argument("--length", type=float, default=27.0, help="string segment length in um")
    parser.add_argument("--width", type=float, default=0.35, help="string segment width in um")
    parser.add_argument("--rf-segments", type=int, default=20)
    parser.add_argument("--rf-length", type=float, default=35.0, help="RF segment length in um")
    parser.add_argument("--output", default=str(Path(__file__).with_name("zebias_filter.spice")))
    arguments = parser.parse_args()
    text = netlist(arguments.segments, arguments.tap, arguments.length, arguments.width,
                   arguments.rf_segments, arguments.rf_length)
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
