# Zebias design-run helpers

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Cells of the first circuit, from which the scans start, and its M1 unit (W, L)
FIRST_CIRCUIT = "70d822c"
FIRST_UNIT = (4, 1.5)

# Benches and configuration of the last revision with one cell per sink, which those cells need
SINGLE_SINK = "c2e0423"

COPIED = ["cells", "benches", "signoff", "zebias"]
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
DIFFUSION = 0.29


def mos(width, length, fingers=1):
    area = round(width * DIFFUSION, 4)
    perimeter = round(2 * (width + DIFFUSION), 4) if fingers == 1 else round(2.1 * width, 4)
    return f"w={width:g} l={length:g} nf={fingers} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def resize(path, pattern, sizes, count):
    text, found = re.subn(rf"^({pattern}) w=.*$", lambda match: f"{match.group(1)} {sizes}", path.read_text(),
                          flags=re.M)
    if found != count:
        raise RuntimeError(f"{path}: found {found} of {count} devices matching {pattern}")
    path.write_text(text)


def copy_project(folder, revision=None):
    """Copy the circuit, benches and sign-off files, or the cells of a git revision with benches that suit them."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for item in COPIED:
        shutil.copytree(ROOT / item, folder / item, ignore=shutil.ignore_patterns("__pycache__", "char"))
    if revision is None:
        return folder

    # Unpack the revision's cells with the benches that drive them, which keeps a recorded scan
    # repeatable after the cells change
    for item, source in (("cells", revision), ("benches", SINGLE_SINK), ("signoff", SINGLE_SINK)):
        shutil.rmtree(folder / item)
        archive = subprocess.run(["git", "archive", "--format=tar", source, item], cwd=ROOT,
                                 capture_output=True, check=True).stdout
        subprocess.run(["tar", "-x", "-C", str(folder)], input=archive, check=True)
    return folder


def run(root, config, bench, corner, out, samples=None, schematic=True):
    """Run one bench at one corner with signoff sim and return (condition, figures) for each run folder."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out)]
    if schematic:
        command.append("--schematic")
    # Ask for no mismatch samples unless the scan wants them, since a sampled row would add them
    command += ["--samples", str(samples or 0)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)

    # Read every printed figure from the run logs, since the summary line is cut short
    runs = []
    for folder in sorted((Path(root) / out / "spec" / bench).glob(f"{corner}*")):
        figures = {}
        for log in ["run.log", "post.log"]:
            if (folder / log).exists():
                for name, value in FIGURE.findall((folder / log).read_text()):
                    figures.setdefault(name, []).append(float(value))
        runs.append((folder.name[len(corner):].strip("_"), figures))

    # Accept a non-zero exit, which a missed row gives, only with figures read
    if not any(figures for _, figures in runs):
        raise RuntimeError(f"{bench} at {corner}: no figures\n{result.stdout}{result.stderr}")
    return runs


def collect(runs, name, pick):
    values = [value for _, figures in runs for value in figures.get(name, [])]
    if not values:
        raise RuntimeError(f"no {name} figure")
    return pick(values)
