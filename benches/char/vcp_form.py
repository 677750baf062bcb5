#!/usr/bin/env python3
# Zebias sinks-at-VCP form

import argparse
import concurrent.futures
import io
import os
import re
import shutil
import subprocess
import sys
import tarfile
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
COPIED = ["cells", "benches", "signoff", "zebias"]
CONFIG = "signoff/vcp_corners.toml"
CORNERS_FILE = Path(__file__).with_name("vcp_corners.toml")
KIT = "sky130A/libs.tech/combined"
DIFFUSION = 0.29
KELVIN = 273.15
SAMPLES = 30
MAX_JOBS = 4

# The run copies take benches, configuration and the present cells from this commit, not from the working
# tree, which can be mid-edit. At this commit the dc bench probes M2 and MC2 by name and nothing is drawn.
BASE_COMMIT = "70d822ca852121febc458643d08cc60fdc0f7d76"

# Corners and benches of the figures table
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_reslow_cold", "fs_reshigh_hot", "sf_reslow_hot", "fs_reslow_cold",
           "tt_reslow", "tt_reshigh"]
BENCHES = ["dc", "settled", "temp", "supply", "vout", "noise", "startup"]
STACKS = ["m2", "mc2", "mp1", "mp3", "mp4", "msc"]

# Row limits, judged again here so that the table can name each miss
LIMITS = {
    "iout": (5, 20),
    "iout_tt": (8, 12),
    "idd": (None, 50),
    "temp": (None, 3),
    "temp_mismatch": (None, 3),
    "supply": (None, 1.5),
    "vout": (None, 1),
    "noise": (None, 15),
    "t90_1u": (None, 20),
    "t90_1m": (None, 20),
    "end_1u": (5, None),
    "end_1m": (5, None),
    "stack": (50, None),
    "ms_margin": (100, None),
    "loop_gain": (None, 0.8),
    "kick_pct": (None, 0.1),
}

# The committed dc bench does not measure the kick, and trapezoidal ringing on the supply can leave its
# idd_ua anywhere between two extremes once the mirror is wide, so this deck takes the mean over 9 us.
SETTLED_DECK = """Zebias settled: start-up kick and mean supply current at the settled point
.include $ROOT/cells/zebias.spice

* supply ramp through 1 ohm
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 1
xdut vdd 0 o1 o2 zebias

* outputs at 1.2 V through ammeters
vo vout 0 1.2
vm1 vout o1 0
vm2 vout o2 0

.control
set num_threads=1
save i(vsup) @m.xdut.xstartup.xmk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmc2.msky130_fd_pr__nfet_01v8[id]
tran 10n 100u 0 50n

* supply current, mean over 9 us
meas tran idd_mean avg i(vsup) from=90u to=99u
let idd_ua = -idd_mean*1e6
print idd_ua

* kick current over I(M2), which MC2 carries
meas tran i_kick find @m.xdut.xstartup.xmk.msky130_fd_pr__nfet_01v8[id] at=99u
meas tran i_m2 find @m.xdut.xcore.xmc2.msky130_fd_pr__nfet_01v8[id] at=99u
let kick_pct = 100*abs(i_kick)/i_m2
print kick_pct
.endc
.end
"""


class FormError(Exception):
    pass


# Device lines

def mos(name, drain, gate, source, bulk, kind, width, length, fingers=1):
    area = round(width * DIFFUSION, 4)
    perimeter = round(2 * (width + DIFFUSION), 4) if fingers == 1 else round(2.1 * width, 4)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 w={width:g} l={length:g} "
            f"nf={fingers} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def nmos(name, drain, gate, source, size):
    return mos(name, drain, gate, source, "vss", "nfet", *size)


def pmos(name, drain, gate, size):
    return mos(name, drain, gate, "vdd", "vdd", "pfet", *size)


def resistor(name, plus, minus, width, length, body="vss"):
    return f"{name} {plus} {minus} {body} sky130_fd_pr__res_high_po w={width:g} l={length:g}"


def chain(prefix, top, bottom, count, width, length, node):
    nodes = [top] + [f"{node}{index}" for index in range(1, count)] + [bottom]
    lines = [resistor(f"{prefix}{index + 1}", nodes[index], nodes[index + 1], width, length) for index in range(count)]
    return lines, nodes[1:-1]


# Attempt sizes

@dataclass(frozen=True)
class Attempt:
    name: str
    change: str
    m1: tuple = (128, 1.5, 8)
    r1_segments: int = 2
    segment: tuple = (1.41, 60)
    rl_segments: int = 11
    lift: str = "branch"
    md: tuple = (40, 1.5, 4)
    mc2: tuple = (1.1, 9)
    mb: tuple = (0.5, 9)
    mirror: tuple = (150, 1.5, 20)
    string_segments: int = 24
    string_length: float = 29
    tap: int = 4
    rf_length: float = 350
    cf_side: float = 27
    ms: tuple = (9.6, 12)
    msc: tuple = (40, 1.1, 4)
    reasons: dict = field(default_factory=dict)
    variants: tuple = ()

    def label(self):
        return f"{self.name}_rl{self.rl_segments}_tap{self.tap}"

    def sizes(self):
        return f"RL/R1 {self.rl_segments}/{self.r1_segments}, f {self.tap}/{self.string_segments}"


REASONS = {
    "m1": "M1 in weak inversion, so that I(R1) R1 follows n UT; 192 um^2 holds the M1 to M2 offset, which the "
          "lift multiplies, near 0.3 mV sigma",
    "r1": "R1, {count} segments of the RL array, puts Iin near 1.9 uA at tt",
    "rl": "RL, {count} segments equal to those of R1, carries I(MP3) from nb down to npeak, the drain of M1; "
          "RL/R1 = {ratio:g} sets the slope of the sinks' gate",
    "m2": "M2, two units of M1; in weak inversion the loop settles a little past the peak, loop gain 0.1 to 0.3",
    "mc2": "MC2 cascode of M2, long like MB, so that its VGS rises with ncas over temperature and V(nc) stays "
           "between 0.1 and 0.25 V",
    "md": "MD threshold diode, wide for a low VGS, because S sits a lift higher than in the present form",
    "mb": "MB cascode bias diode, long and narrow, sets ncas near 1.15 V for about 0.45 V on MS",
    "mirror": "diode and copies, W/L 100, because MP0's VSG at sf, 85 C and 1.62 V decides the MC2 stack",
    "string": "string S to nb, {count} equal segments, tap {tap} up from nb (f = {tap}/{count}), which lifts the "
              "gate's 0 K intercept to VCP",
    "rf": "RF, about 0.65 Mohm as in the present form, with CF and the sinks' gates well inside the start-up time",
    "cf": "CF, about 1.5 pF, traded between start-up and noise",
    "ms": "MS at its cross-point, W/L 0.8 for 10 uA at VCP, L 12 for a small bow and little DIBL",
    "msc": "MSC cascode, wide for a low VGS, which leaves MS about 0.45 V of drain voltage",
    "pull_up": "weak pull-up, a few hundred nA; w=0.42 l=20 fails the BSIM4 check at ss (pclm < 0)",
    "sense": "sense on nin, one unit of M1, so that it sinks the pull-up with M1 in weak inversion",
    "kick": "kick on the mirror gate",
}

HEADROOM_REASONS = {
    "mirror": "diode and copies, L 3, where the pfet bins have the least output conductance (about 1.3 %/V at "
              "-40 C against 2.6 %/V at L 1.5), W/L 100 for the least VSG",
    "md": "MD threshold diode, W 160 for a low VGS, which gives MP3 more VSD at 1.62 V",
    "mc2": "MC2 cascode of M2, long like MB and narrow, which shares V(nd) between the M2 and MC2 stacks at sf, "
           "85 C and 1.62 V",
}

ATTEMPTS = [
    Attempt(
        name="a1",
        change="form 1 as planned: M1 W 128 L 1.5 in weak inversion, M2 two units, RL from nb to M1's drain "
               "carrying I(MP3), MS W 9.6 L 12, MSC W 40 L 1.1, sense on nin with one M1 unit",
        variants=((10, 4), (11, 4), (12, 4), (11, 5), (12, 5)),
    ),
    Attempt(
        name="a2",
        change="a1 with the mirror at W 300 L 3 for the supply row and the mismatch of the lift current, MD W 160 "
               "for more VSD on MP3, MC2 W 0.9 L 9, and a string of 48 segments for finer taps",
        mirror=(300, 3, 20),
        md=(160, 1.5, 16),
        mc2=(0.9, 9),
        string_segments=48,
        string_length=14.5,
        reasons=HEADROOM_REASONS,
        variants=((10, 8), (11, 7), (11, 8), (12, 7), (12, 8)),
    ),
    Attempt(
        name="a3",
        change="a2 with RL moved in series above M1's gate, so that RL and R1 carry the whole M1 current and no "
               "mirror ratio enters the lift, RL and R1 segments of 30 um, and MSC W 80",
        segment=(1.41, 30),
        lift="series",
        mirror=(300, 3, 20),
        md=(160, 1.5, 16),
        mc2=(0.9, 9),
        string_segments=48,
        string_length=14.5,
        msc=(80, 1.1, 8),
        reasons={
            **HEADROOM_REASONS,
            "r1": "R1, {count} segments of the RL array, carries the whole M1 current and puts it near 3.8 uA at tt",
            "rl": "RL, {count} segments equal to those of R1, above M1's gate, and xrx from nb to nin; RL and R1 "
                  "carry the whole M1 current, so the lift is a multiple of the R1 drop with no mirror ratio in it, "
                  "and RL/R1 = {ratio:g} sets the slope of the sinks' gate",
            "msc": "MSC cascode, W 80 for a low VGS, which keeps MS 0.1 V over Vdsat at 85 C with res high",
        },
        variants=((8, 8), (9, 7), (9, 8), (9, 9), (10, 8)),
    ),
]


def reason(attempt, key, **values):
    return (attempt.reasons.get(key) or REASONS[key]).format(**values)


# Cell files

def core_cell(attempt):
    width, length = attempt.segment
    ratio = attempt.rl_segments / attempt.r1_segments
    lines = ["* Zebias Nagata core", ".subckt zebias_core nin nb nd S ncas vss", ""]

    # Place RL in the MP3 branch, or in series above M1's gate so that it carries the whole M1 current
    gate = "ngate" if attempt.lift == "series" else "nin"
    lines += [f"* {reason(attempt, 'm1')}", nmos("xm1", "npeak", gate, "vss", attempt.m1), ""]
    r1, r1_nodes = chain("xr1_", gate, "npeak", attempt.r1_segments, width, length, "nr")
    lines += [f"* {reason(attempt, 'r1', count=attempt.r1_segments)}", *r1, ""]
    if attempt.lift == "series":
        rl, rl_nodes = chain("xrl_", "nin", "ngate", attempt.rl_segments, width, length, "nl")
        rl.append(resistor("xrx", "nb", "nin", width, length))
        wires = ["cw_ngate ngate 0 5f"]
    else:
        rl, rl_nodes = chain("xrl_", "nb", "npeak", attempt.rl_segments, width, length, "nl")
        wires = []
    lines += [f"* {reason(attempt, 'rl', count=attempt.rl_segments, ratio=ratio)}", *rl, ""]
    lines += [f"* {reason(attempt, 'm2')}", nmos("xm2a", "nc", "npeak", "vss", attempt.m1),
              nmos("xm2b", "nc", "npeak", "vss", attempt.m1), ""]

    # Add the cascode and the diodes
    lines += [f"* {reason(attempt, 'mc2')}", nmos("xmc2", "nd", "ncas", "nc", attempt.mc2), ""]
    lines += [f"* {reason(attempt, 'md')}", nmos("xmd", "S", "S", "nb", attempt.md), ""]
    lines += [f"* {reason(attempt, 'mb')}", nmos("xmb", "ncas", "ncas", "vss", attempt.mb), ""]

    lines += ["* wire estimates", "cw_nin nin 0 5f", "cw_npeak npeak 0 10f", "cw_nb nb 0 5f", "cw_nc nc 0 2f",
              "cw_nd nd 0 5f", "cw_s S 0 5f", "cw_ncas ncas 0 5f", *wires]
    lines += [f"cw_{node} {node} 0 1f" for node in r1_nodes + rl_nodes]
    lines.append(".ends zebias_core")
    return "\n".join(lines) + "\n"


def mirror_cell(attempt):
    lines = ["* Zebias PMOS mirror", ".subckt zebias_mirror vdd nd nin S ncas", "", f"* {reason(attempt, 'mirror')}"]
    lines += [pmos(name, drain, "nd", attempt.mirror)
              for name, drain in (("xmp0", "nd"), ("xmp1", "nin"), ("xmp3", "S"), ("xmp4", "ncas"))]
    lines += ["", "* wire estimates", "cw_nd nd 0 20f", "cw_nin nin 0 10f", "cw_s S 0 10f", "cw_ncas ncas 0 10f",
              ".ends zebias_mirror"]
    return "\n".join(lines) + "\n"


def startup_cell(attempt):
    lines = ["* Zebias start-up", ".subckt zebias_startup vdd nin nd vss", ""]
    lines += [f"* {reason(attempt, 'pull_up')}", pmos("xmpu", "nk", "vss", (0.5, 20)), ""]
    lines += [f"* {reason(attempt, 'sense')}", nmos("xmsn", "nk", "nin", "vss", attempt.m1), ""]
    lines += [f"* {reason(attempt, 'kick')}", nmos("xmk", "nd", "nk", "vss", (1, 1)), ""]
    lines += ["* wire estimates", "cw_nk nk 0 3f", "cw_nd nd 0 3f", "cw_nin nin 0 3f", ".ends zebias_startup"]
    return "\n".join(lines) + "\n"


def filter_cell(attempt):
    count, tap = attempt.string_segments, attempt.tap
    if not 0 < tap < count:
        raise FormError(f"{attempt.label()}: the tap must lie inside the string (1 to {count - 1})")

    # Name the string nodes from nb up to S
    nodes = ["nb"] + [f"n{index}" for index in range(1, count)] + ["S"]
    nodes[tap] = "nt"
    lines = ["* Zebias gate filter", ".subckt zebias_filter S nb ng vss", ""]
    lines.append(f"* {reason(attempt, 'string', count=count, tap=tap)}")
    lines += [resistor(f"xrs{index + 1}", nodes[index], nodes[index + 1], 0.35, attempt.string_length)
              for index in range(count)]
    lines += ["", f"* {reason(attempt, 'rf')}", resistor("xrf1", "nt", "nf1", 0.35, attempt.rf_length),
              resistor("xrf2", "nf1", "ng", 0.35, attempt.rf_length), ""]
    lines += [f"* {reason(attempt, 'cf')}",
              f"xcf ng vss sky130_fd_pr__cap_mim_m3_1 w={attempt.cf_side:g} l={attempt.cf_side:g}", ""]
    lines += ["* wire estimates", "cw_nt nt 0 5f", "cw_nf1 nf1 0 2f", "cw_ng ng 0 10f"]
    lines += [f"cw_{node} {node} 0 1f" for node in nodes[1:-1] if node != "nt"]
    lines.append(".ends zebias_filter")
    return "\n".join(lines) + "\n"


def sink_cell(attempt):
    lines = ["* Zebias output sink", ".subckt zebias_sink out ng ncas vss", ""]
    lines += [f"* {reason(attempt, 'ms')}", nmos("xms", "ns", "ng", "vss", attempt.ms), ""]
    lines += [f"* {reason(attempt, 'msc')}", nmos("xmsc", "out", "ncas", "ns", attempt.msc), ""]
    lines += ["* wire estimates", "cw_ns ns 0 3f", "cw_out out 0 10f", ".ends zebias_sink"]
    return "\n".join(lines) + "\n"


def top_cell():
    return "\n".join([
        "* Zebias bias-current reference",
        ".subckt zebias vdd vss iout1 iout2",
        "xmirror vdd nd nin S ncas zebias_mirror",
        "xcore nin nb nd S ncas vss zebias_core",
        "xstartup vdd nin nd vss zebias_startup",
        "xfilter S nb ng vss zebias_filter",
        "xsink1 iout1 ng ncas vss zebias_sink",
        "xsink2 iout2 ng ncas vss zebias_sink",
        ".ends zebias",
    ]) + "\n"


def cell_files(attempt):
    return {
        "zebias.spice": top_cell(),
        "zebias_core.spice": core_cell(attempt),
        "zebias_mirror.spice": mirror_cell(attempt),
        "zebias_startup.spice": startup_cell(attempt),
        "zebias_filter.spice": filter_cell(attempt),
        "zebias_sink.spice": sink_cell(attempt),
    }


# Run copies

def make_copy(work, label, files):
    folder = work / label
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Unpack the base commit
    archive = subprocess.run(["git", "archive", "--format=tar", BASE_COMMIT, *COPIED], cwd=ROOT, capture_output=True)
    if archive.returncode != 0:
        raise FormError(f"git archive failed: {archive.stderr.decode(errors='replace').strip()}")
    with tarfile.open(fileobj=io.BytesIO(archive.stdout)) as bundle:
        bundle.extractall(folder, filter="data")
    shutil.rmtree(folder / "benches" / "char", ignore_errors=True)

    # Write the cells, the settled-point deck and the corner configuration. No probe name of the benches
    # changes, so they stay as committed.
    for name, text in files.items():
        (folder / "cells" / name).write_text(text)
    (folder / "benches" / "settled.sp").write_text(SETTLED_DECK)
    shutil.copy(CORNERS_FILE, folder / CONFIG)
    return folder


# Characterisation decks

CHAR_CORNERS = [("tt", "typical"), ("ss", "typical"), ("ff", "typical"), ("tt", "low"), ("tt", "high")]
CHAR_PROCESSES = ("tt", "ss", "ff")
CORE_CANDIDATES = [
    ("W 4 L 1.5 (present M1)", (4, 1.5, 1), 71, 700),
    ("W 12 L 4.5", (12, 4.5, 2), 71, 700),
    ("W 32 L 1.5", (32, 1.5, 4), 120, 700),
    ("W 64 L 1.5", (64, 1.5, 8), 120, 700),
    ("W 128 L 1.5", (128, 1.5, 8), 120, 700),
    ("W 128 L 1.5, half Iin", (128, 1.5, 8), 240, 1400),
]
SINK_CANDIDATES = [((9.6, 12), 0.45), ((9.6, 12), 0.55), ((8, 10), 0.5), ((4.6, 6), 0.5)]
CORE_MD = (40, 1.5, 4)
CORE_LIFT = 5.5
CORE_TAP = 0.125
SINK_GATES = (0.6, 1.1, 0.001)
TEMPERATURES = range(-40, 86)
PLACEMENT = 0.015
DONE = "characterisation deck finished"


def header(process, res):
    kit = Path(os.environ["PDK_ROOT"]) / KIT
    parameters = {"typical": "nom"}.get(res, res)
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice"]
    files += [f"continuous/models_{group}.spice"
              for group in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{res}.spice", f"rescap/res_{res}__cap_{res}__lin.spice"]
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    return lines + [f".include {kit / name}" for name in files]


def core_deck(process, res):
    # Close each loop with ideal copies of I(M2); only this characterisation deck uses them
    body, vectors = ["vd vd 0 0.3"], []
    for index, (_, m1, r1_length, string_length) in enumerate(CORE_CANDIDATES):
        def node(name):
            return f"{name}_{index}"

        body += [
            mos(f"xm1_{index}", node("npeak"), node("nin"), "0", "0", "nfet", *m1),
            mos(f"xm2a_{index}", node("nc"), node("npeak"), "0", "0", "nfet", *m1),
            mos(f"xm2b_{index}", node("nc"), node("npeak"), "0", "0", "nfet", *m1),
            f"vm2_{index} vd {node('nc')} 0",
            f"f1_{index} 0 {node('nin')} vm2_{index} 1",
            f"f3_{index} 0 {node('s')} vm2_{index} 1",
            f"istart_{index} 0 {node('nin')} 1n",
            resistor(f"xr1_{index}", node("nin"), node("npeak"), 1.41, r1_length, "0"),
            resistor(f"xrl_{index}", node("nb"), node("npeak"), 1.41, CORE_LIFT * r1_length, "0"),
            mos(f"xmd_{index}", node("s"), node("s"), node("nb"), "0", "nfet", *CORE_MD),
            resistor(f"xrsl_{index}", node("nb"), node("nt"), 0.35, CORE_TAP * string_length, "0"),
            resistor(f"xrsh_{index}", node("nt"), node("s"), 0.35, (1 - CORE_TAP) * string_length, "0"),
            f".nodeset v({node('nin')})=0.5 v({node('npeak')})=0.45",
        ]
        vectors += [f"v({node(name)})" for name in ("npeak", "nin", "nb", "s")] + [f"i(vm2_{index})"]
    control = ["dc temp -40 85 1", f"wrdata core_{process}_{res}.txt {' '.join(vectors)}"]
    return f"core_{process}_{res}", process, res, body, control


def sink_deck(process):
    body, vectors = ["vg g 0 0.8"], []
    for index, ((width, length), drain) in enumerate(SINK_CANDIDATES):
        body += [f"vd_{index} d_{index} 0 {drain}", f"vm_{index} d_{index} n_{index} 0",
                 mos(f"xms_{index}", f"n_{index}", "g", "0", "0", "nfet", width, length)]
        vectors.append(f"i(vm_{index})")
    start, stop, step = SINK_GATES
    control = []
    for index, temp in enumerate(TEMPERATURES):
        control += [f"option temp={temp}", f"dc vg {start} {stop} {step}",
                    f"wrdata sink_{process}_t{index}.txt {' '.join(vectors)}"]
    return f"sink_{process}", process, "typical", body, control


def run_deck(work, deck):
    name, process, res, body, control = deck
    lines = [f"Zebias form characterisation, {name}", *header(process, res), *body, ".control",
             "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *control, f"echo {DONE}", ".endc", ".end"]
    (work / f"{name}.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    if result.returncode != 0 or DONE not in result.stdout:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-6:])
        raise FormError(f"{name}: ngspice failed\n{tail}")
    return name


def read_columns(path, count):
    if not path.exists():
        raise FormError(f"{path} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != count + 1 or not np.all(np.isfinite(data)):
        raise FormError(f"{path}: expected {count + 1} finite columns")
    return data[:, 0], data[:, 1:]


# Characterisation analysis

def intercept(temps, values):
    # Extrapolate the -40 C to 85 C chord to 0 K
    slope = (values[-1] - values[0]) / (temps[-1] - temps[0])
    return values[0] - slope * (temps[0] + KELVIN), slope


def cross_point(gates, cold, hot):
    difference = hot - cold
    index = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
    if index.size == 0:
        raise FormError("a sink candidate has no cross-point in the gate sweep")
    i = index[0]
    return gates[i] + (gates[i + 1] - gates[i]) * difference[i] / (difference[i] - difference[i + 1])


def sink_current(gates, currents, gate):
    # Interpolate each temperature's row at that temperature's gate voltage
    position = np.clip((gate - gates[0]) / (gates[1] - gates[0]), 0, gates.size - 1.001)
    index = position.astype(int)
    fraction = position - index
    rows = np.arange(gate.size)
    return currents[rows, index] * (1 - fraction) + currents[rows, index + 1] * fraction


def table(title, header_row, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header_row, *rows)]
    lines = ["", title, "  ".join(cell.rjust(width) for cell, width in zip(header_row, widths))]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines)


def characterise(work, jobs):
    work.mkdir(parents=True, exist_ok=True)
    decks = [core_deck(process, res) for process, res in CHAR_CORNERS]
    decks += [sink_deck(process) for process in CHAR_PROCESSES]
    print(f"characterisation: {len(decks)} decks in {work}", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for name in pool.map(lambda deck: run_deck(work, deck), decks):
            print(f"  ran {name}", flush=True)

    # Read the sink sweeps, one row per temperature, and find each candidate's VCP
    sinks, vcp = {}, {}
    for process in CHAR_PROCESSES:
        rows = [read_columns(work / f"sink_{process}_t{index}.txt", len(SINK_CANDIDATES))
                for index in range(len(TEMPERATURES))]
        gates, currents = rows[0][0], np.array([np.abs(columns) for _, columns in rows])
        sinks[process] = gates, currents
        for sink in range(len(SINK_CANDIDATES)):
            vcp[sink, process] = cross_point(gates, currents[0, :, sink], currents[-1, :, sink])

    # Split each core run into V(npeak), the R1 drop and VGS(MD)
    cores = {}
    for process, res in CHAR_CORNERS:
        temps, columns = read_columns(work / f"core_{process}_{res}.txt", 5 * len(CORE_CANDIDATES))
        if temps[0] != -40 or temps[-1] != 85 or 27 not in temps:
            raise FormError(f"core_{process}_{res}: the sweep does not run from -40 C to 85 C through 27 C")
        for index in range(len(CORE_CANDIDATES)):
            npeak, nin, nb, s, current = columns[:, 5 * index:5 * index + 5].T
            cores[index, process, res] = temps, npeak, nin - npeak, s - nb, current
    room = int(np.flatnonzero(temps == 27)[0])

    # Print the intercepts beside each sink's VCP
    sink_names = [f"{width:g}/{length:g} at {drain:g} V" for (width, length), drain in SINK_CANDIDATES]
    rows = []
    for index, (name, *_) in enumerate(CORE_CANDIDATES):
        for process, res in CHAR_CORNERS:
            temps, npeak, drop, diode, current = cores[index, process, res]
            peak_zero, peak_slope = intercept(temps, npeak)
            rows.append([name, f"{process} {res}", f"{1e6 * current[room]:.2f}", f"{npeak[room]:.3f}",
                         f"{peak_zero:.3f}", f"{1e3 * peak_slope:+.3f}", f"{1e3 * intercept(temps, drop)[0]:+.1f}",
                         f"{intercept(temps, diode)[0]:.3f}",
                         *(f"{vcp[sink, process]:.3f}" if res == "typical" else ""
                           for sink in range(len(SINK_CANDIDATES)))])
    print(table("Core at the loop current with an ideal mirror, 0 K intercepts of the -40 C to 85 C chord (V), "
                "and VCP of each sink at its VDS (V)",
                ["M1", "corner", "Iin uA", "V(npeak) 27C", "V(npeak) 0K", "slope mV/K", "V(R1) 0K mV",
                 "VGS(MD) 0K", *(f"VCP {sink}" for sink in sink_names)], rows))

    # Solve RL/R1 and f for a flat gate at VCP at tt, then hold them at the other corners
    rows = []
    for index, (name, *_) in enumerate(CORE_CANDIDATES):
        temps, npeak, drop, diode, _ = cores[index, "tt", "typical"]
        parts = [intercept(temps, values) for values in (npeak, drop, diode)]
        for sink in range(len(SINK_CANDIDATES)):
            matrix = np.array([[parts[1][1], parts[2][1]], [parts[1][0], parts[2][0]]])
            target = np.array([-parts[0][1], vcp[sink, "tt"] - parts[0][0]])
            lift, fraction = np.linalg.solve(matrix, target)
            offsets = []
            for process, res in CHAR_CORNERS:
                temps, npeak, drop, diode, _ = cores[index, process, res]
                gate = npeak + lift * drop + fraction * diode
                if (process, res) == ("tt", "typical"):
                    chord = gate[0] + (gate[-1] - gate[0]) * (temps - temps[0]) / (temps[-1] - temps[0])
                    bow = 1e3 * (gate - chord)[room]
                    gates, currents = sinks["tt"]
                    current = sink_current(gates, currents[:, :, sink], gate)
                    deviation = 100 * np.max(np.abs(current / current[room] - 1))
                else:
                    offsets.append(intercept(temps, gate)[0] - vcp[sink, process if res == "typical" else "tt"])
            placed = "yes" if max(abs(offset) for offset in offsets) <= PLACEMENT else "no"
            rows.append([name, sink_names[sink], f"{lift:.2f}", f"{fraction:.3f}", f"{bow:+.2f}",
                         f"{deviation:.2f}", *(f"{1e3 * offset:+.0f}" for offset in offsets), placed])
    print(table("Flat gate at VCP solved at tt, then held: the gate's 0 K intercept less VCP at each other corner "
                "(mV), and the tt deviation that its bow leaves on the sink",
                ["M1", "sink", "RL/R1", "f", "bow mV", "tt dev %", "ss", "ff", "tt res low", "tt res high",
                 "within 15 mV"], rows))


# Simulation runs

def parse_value(text):
    # Read a nominal value or pair, or a mismatch range with its sigma
    match = re.fullmatch(r"(\S+?)\.\.(\S+?)\(sigma (\S+)\)", text)
    if match:
        return float(match.group(1)), float(match.group(2)), float(match.group(3))
    low, _, high = text.partition("..")
    return float(low), float(high or low), 0.0


def simulate(folder, bench, corner, samples):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", f"build/sim/{bench}_{corner}", "-j", "1",
               "--schematic", "--samples", str(samples)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)

    # Keep the figure lines; a missed row only gives a non-zero exit, a failed run gives no figures
    runs = {}
    for condition, text in re.findall(rf"^{bench} {corner}(.*?): (.*)$", result.stdout, flags=re.M):
        try:
            runs[condition.strip()] = {name: parse_value(value)
                                       for name, value in (item.split("=", 1) for item in text.split(", "))}
        except ValueError:
            raise FormError(f"{folder.name}: {bench} at {corner} failed: {text[:300]}") from None
    if not runs or (samples and "mismatch" not in runs):
        raise FormError(f"{folder.name}: {bench} at {corner} gave no figures\n"
                        f"{result.stdout[-1500:]}{result.stderr[-500:]}")
    return runs


def run_all(jobs, tasks):
    # Collect every failure, so that one broken run does not hide the others
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, *task): task for task in tasks}
        for future in concurrent.futures.as_completed(futures):
            folder, bench, corner, _ = futures[future]
            try:
                results[folder.name, bench, corner] = future.result()
                print(f"  ran {folder.name} {bench} {corner}", flush=True)
            except FormError as error:
                failures.append(str(error))
                print(f"  FAILED {folder.name} {bench} {corner}", flush=True)
    return results, failures


# Attempts

def scan(work, attempt, jobs):
    variants = [replace(attempt, rl_segments=rl, tap=tap) for rl, tap in attempt.variants]
    folders = {variant.label(): make_copy(work, variant.label(), cell_files(variant)) for variant in variants}
    print(f"{attempt.name}: scanning {len(variants)} variants at {len(CORNERS)} corners", flush=True)
    results, failures = run_all(jobs, [(folders[variant.label()], "temp", corner, 0)
                                       for variant in variants for corner in CORNERS])
    if failures:
        raise FormError("\n".join(failures))

    # Take the smallest worst deviation among the variants in the typical current range
    ranked = []
    for variant in variants:
        deviations = [results[variant.label(), "temp", corner][""]["dev_pct"][1] for corner in CORNERS]
        current = results[variant.label(), "temp", "tt"][""]["iref_ua"][0]
        worst = max(deviations)
        print(f"  {variant.label()}: {variant.sizes()}, worst temp {worst:.2f} % at "
              f"{CORNERS[int(np.argmax(deviations))]}, tt current {current:.2f} uA", flush=True)
        ranked.append((not 8 <= current <= 12, worst, variant.label(), variant))
    chosen = min(ranked, key=lambda item: item[:3])[3]
    print(f"  chose {chosen.label()}", flush=True)
    return chosen, folders[chosen.label()]


def figures(results, label, corner):
    def value(bench, name, condition="", side=1):
        run = results.get((label, bench, corner), {}).get(condition, {})
        return run[name][side] if name in run else None

    supply = [value("supply", "dev_pct", f"temp={temp}") for temp in (-40, 85)]
    row = {
        "temp": value("temp", "dev_pct"),
        "temp_mismatch": value("temp", "dev_pct", "mismatch"),
        "temp_sigma": value("temp", "dev_pct", "mismatch", side=2),
        "iout_low": value("dc", "iout_ua", side=0),
        "iout_high": value("dc", "iout_ua"),
        "idd_dc": value("dc", "idd_ua"),
        "idd": value("settled", "idd_ua"),
        "loop_gain": value("dc", "loop_gain"),
        "ms_margin": value("temp", "ms_margin_min_mv", side=0),
        "supply": max(supply) if None not in supply else None,
        "vout": value("vout", "dev_pct"),
        "noise": value("noise", "in_pa"),
        "t90_1u": value("startup", "t90_us", "tramp=1u"),
        "t90_1m": value("startup", "t90_us", "tramp=1m"),
        "end_1u": value("startup", "iout_end_ua", "tramp=1u", side=0),
        "end_1m": value("startup", "iout_end_ua", "tramp=1m", side=0),
        "kick_pct": value("settled", "kick_pct"),
    }
    row.update({stack: value("dc", f"margin_{stack}_mv", side=0) for stack in STACKS})
    return row


def misses(row, corner):
    found = []

    def check(key, value, limits):
        low, high = limits
        if value is None or (low is not None and value < low) or (high is not None and value > high):
            found.append(f"{key} {'none' if value is None else f'{value:.3g}'}")

    for key in ("temp", "temp_mismatch", "supply", "vout", "noise", "t90_1u", "t90_1m", "end_1u", "end_1m",
                "ms_margin", "loop_gain", "kick_pct"):
        check(key, row[key], LIMITS[key])
    for stack in STACKS:
        check(stack, row[stack], LIMITS["stack"])
    iout = LIMITS["iout_tt"] if corner == "tt" else LIMITS["iout"]
    check("iout", row["iout_low"], iout)
    check("iout", row["iout_high"], iout)
    if corner == "tt":
        check("idd", row["idd"], LIMITS["idd"])
    return found


COLUMNS = [("temp %", "temp", 2), ("temp 30 %", "temp_mismatch", 2), ("sigma %", "temp_sigma", 2),
           ("iout uA", "iout_low", 2), ("idd dc uA", "idd_dc", 1), ("idd uA", "idd", 1),
           *((f"{stack.upper()} mV", stack, 0) for stack in STACKS), ("loop", "loop_gain", 2),
           ("MS mV", "ms_margin", 0), ("supply %", "supply", 2), ("vout %", "vout", 3), ("noise pA", "noise", 1),
           ("t90 1u us", "t90_1u", 1), ("t90 1m us", "t90_1m", 1), ("end 1u uA", "end_1u", 2),
           ("end 1m uA", "end_1m", 2), ("kick %", "kick_pct", 4)]


def attempts(work, jobs, names):
    # Make the present circuit's copy, then scan each attempt for its variant
    runs = []
    if "present" in names:
        runs.append(("present", f"the cells of commit {BASE_COMMIT[:7]}", make_copy(work, "present", {})))
    for attempt in ATTEMPTS:
        if attempt.name in names:
            chosen, folder = scan(work, attempt, jobs)
            runs.append((chosen.label(), f"{attempt.change}; {chosen.sizes()}", folder))

    # Run every bench at every corner, with the mismatch samples on the temp bench
    print(f"running {len(BENCHES)} benches at {len(CORNERS)} corners for {len(runs)} circuits", flush=True)
    tasks = [(folder, bench, corner, SAMPLES if bench == "temp" else 0)
             for _, _, folder in runs for corner in CORNERS for bench in BENCHES]
    results, failures = run_all(jobs, tasks)

    # Print the table and the misses
    rows, missed = [], []
    print()
    for label, change, _ in runs:
        print(f"{label}: {change}")
        for corner in CORNERS:
            row = figures(results, label, corner)
            rows.append([label, corner, *("" if row[key] is None else f"{row[key]:.{digits}f}"
                                          for _, key, digits in COLUMNS)])
            found = misses(row, corner)
            if found:
                missed.append(f"{label} {corner}: {', '.join(found)}")
    print(table("Figures at each corner; temp 30 % and sigma % are the largest value and the sigma over the 30 "
                "mismatch samples", ["circuit", "corner", *(title for title, _, _ in COLUMNS)], rows))
    print()
    print("Missed rows:" if missed else "Missed rows: none")
    for line in missed:
        print(f"  {line}")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description="Characterise and run the sinks-at-VCP form of Zebias")
    parser.add_argument("step", choices=["characterise", "attempts"])
    parser.add_argument("--work", default="build/vcp", help="folder for the decks and the run copies")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help="simulations at once, at most 4")
    parser.add_argument("--only", action="append", help="run only this circuit (present, a1, a2 or a3)")
    arguments = parser.parse_args()
    work = (ROOT / arguments.work).resolve()
    jobs = max(1, min(arguments.jobs, MAX_JOBS))
    if arguments.step == "characterise":
        characterise(work / "char", jobs)
        return 0
    names = arguments.only or ["present", *(attempt.name for attempt in ATTEMPTS)]
    return attempts(work, jobs, names)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FormError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
