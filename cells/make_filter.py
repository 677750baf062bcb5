#!/usr/bin/env python3
# Zebias gate filter netlist writer

import argparse
import sys
from pathlib import Path

HEADER = """* Zebias gate filter
* Typed out by cells/make_filter.py ({arguments}); edit the script, not this file.
.subckt zebias_filter S nb ng vss
"""

BODY = """
* RF, about 0.65 Mohm, half the planned value, because the sinks' gates add about 2 pF to CF
xrf1 nt nf1 vss sky130_fd_pr__res_high_po w=0.35 l=350
xrf2 nf1 ng vss sky130_fd_pr__res_high_po w=0.35 l=350

* CF, about 1.5 pF, tau about 2.4 us with the gates, traded between start-up and noise
xcf ng vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* wire estimates
cw_nt nt 0 5f
cw_nf1 nf1 0 2f
cw_ng ng 0 10f
"""


def netlist(segments, tap, length):
    if not 0 < tap < segments:
        raise ValueError(f"the tap must lie inside the string (1 to {segments - 1})")

    # Name the string nodes from nb up to S
    nodes = ["nb"] + [f"n{index}" for index in range(1, segments)] + ["S"]
    nodes[tap] = "nt"

    # Type the string, RF, CF and the wire estimates
    lines = [HEADER.format(arguments=f"--segments {segments} --tap {tap} --length {length:g}")]
    lines.append(f"* string S to nb, {segments} equal segments, tap {tap} up from nb (f = {tap}/{segments}), "
                 "which balances the ss_cold and ff_hot tilts")
    for index in range(segments):
        lines.append(f"xrs{index + 1} {nodes[index]} {nodes[index + 1]} vss sky130_fd_pr__res_high_po w=0.35 l={length:g}")
    lines.append(BODY.rstrip("\n"))
    lines += [f"cw_{node} {node} 0 1f" for node in nodes[1:-1] if node != "nt"]
    lines.append(".ends zebias_filter")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the zebias_filter subcircuit")
    parser.add_argument("--segments", type=int, default=29)
    parser.add_argument("--tap", type=int, default=1)
    parser.add_argument("--length", type=float, default=27.0, help="segment length in um")
    parser.add_argument("--output", default=str(Path(__file__).with_name("zebias_filter.spice")))
    arguments = parser.parse_args()
    Path(arguments.output).write_text(netlist(arguments.segments, arguments.tap, arguments.length))
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
