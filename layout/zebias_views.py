#!/usr/bin/env python3
# Zebias macro views

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from zebias import views  # noqa: E402

GDS = ROOT / "build" / "gds" / "zebias.gds"
NETLIST = ROOT / "cells" / "zebias.spice"
OUT = ROOT / "build" / "views"
METALS = {68: "met1", 69: "met2", 70: "met3", 71: "met4"}
LABEL_DATATYPE = 5
CAPM = (89, 44)

MAGIC_SCRIPT = """\
gds read {gds}
load zebias
select top cell
port makeall
lef write {lef} -hide
quit -noprompt
"""


def magic_lef(raw):
    # Write the abstract with Magic, every pin from a label of the top cell
    pdk = os.environ.get("PDK", "sky130A")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not rcfile.is_file():
        raise views.ViewError(f"{rcfile} does not exist; set PDK_ROOT and PDK")
    script = OUT / "lef.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=GDS, lef=raw))
    log = OUT / "magic.log"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=OUT,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not raw.is_file():
        raise views.ViewError(f"magic did not write {raw.name} (status {result.returncode}), see {log}")


def layout_facts():
    # Read the macro's size, its pin labels and its capacitor plates from the GDS
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell("zebias")
    if top is None:
        raise views.ViewError(f"{GDS} has no cell zebias")
    box = top.dbbox()
    labels = {}
    for number, metal in METALS.items():
        index = layout.find_layer(number, LABEL_DATATYPE)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text_string] = metal
    blocked = []
    capm = layout.find_layer(*CAPM)
    if capm is not None:
        for found in top.begin_shapes_rec(capm):
            plate = found.shape().dbbox().transformed(found.dtrans())
            blocked.append((plate.left - box.left, plate.bottom - box.bottom,
                            plate.right - box.left, plate.top - box.bottom))
    return (box.width(), box.height()), labels, sorted(blocked)


def main():
    try:
        if not GDS.is_file():
            raise views.ViewError(f"{GDS} does not exist; run make layout first")
        OUT.mkdir(parents=True, exist_ok=True)
        ports = views.subckt_ports(views.read_text(NETLIST), "zebias")

        # Write the LEF, with directions, uses and met5 over the capacitor plates
        raw = OUT / "zebias_magic.lef"
        print(f"writing the LEF abstract of {GDS.name} with magic")
        magic_lef(raw)
        size, labels, blocked = layout_facts()
        lef = OUT / "zebias.lef"
        lef.write_text(views.dress_lef(views.read_text(raw), blocked))
        print(f"wrote {lef.relative_to(ROOT)}: {len(blocked)} capacitor plates blocked on met5")

        # Write the symbol
        sym = OUT / "zebias.sym"
        sym.write_text(views.symbol("zebias", ports, NETLIST))
        print(f"wrote {sym.relative_to(ROOT)}")

        # Read both back against the netlist and the GDS
        problems = views.check_lef(views.read_lef(views.read_text(lef)), ports, size, labels)
        if views.symbol_pins(views.read_text(sym)) != ports:
            problems.append("the symbol's pins differ from the netlist's ports")
        if not blocked:
            problems.append("the GDS has no capacitor plate to block on met5")
    except (views.ViewError, OSError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"views: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"views match the netlist and the GDS: {len(ports)} pins, {size[0]:g} x {size[1]:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
