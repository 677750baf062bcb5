# Zebias abstract views

import re
from dataclasses import dataclass, field
from pathlib import Path

PIN_USE = {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "iout1": ("OUTPUT", "SIGNAL"),
           "iout2": ("OUTPUT", "SIGNAL")}
CONTROL = ("INPUT", "SIGNAL")
SIZE_TOLERANCE = 0.0025


class ViewError(Exception):
    pass


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


def subckt_ports(text, name):
    """Return the ports of subcircuit name in a SPICE netlist, in order."""
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ViewError(f"the netlist has no .subckt {name}")


def read_lef(text):
    """Return the one macro of a LEF abstract: its size, each pin's layers and rectangles, and the
    obstruction rectangles by layer."""
    macros = re.findall(r"^\s*MACRO\s+(\S+)", text, re.MULTILINE)
    if len(macros) != 1:
        raise ViewError(f"the LEF holds {len(macros)} macros, not one")
    size = re.search(r"^\s*SIZE\s+([-\d.]+)\s+BY\s+([-\d.]+)\s*;", text, re.MULTILINE)
    if not size:
        raise ViewError("the LEF macro has no SIZE")
    macro = Macro(macros[0], float(size.group(1)), float(size.group(2)))

    # Walk the pins and the obstruction block, keeping the layer of each rectangle
    owner, layer = None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            owner = macro.pins.setdefault(words[1], {})
        elif words[0] == "OBS":
            owner = macro.obstructions
        elif words[0] == "END" and len(words) > 1 and words[1] in macro.pins:
            owner, layer = None, None
        elif words[0] == "LAYER" and owner is not None:
            layer = words[1]
            owner.setdefault(layer, [])
        elif words[0] == "RECT" and owner is not None:
            if layer is None or len(words) != 5:
                raise ViewError(f"line {number}: a RECT without a layer or with {len(words) - 1} values")
            try:
                owner[layer].append(tuple(float(value) for value in words[1:]))
            except ValueError as error:
                raise ViewError(f"line {number}: {error}") from error
    for pin, layers in macro.pins.items():
        if not any(layers.values()):
            raise ViewError(f"pin {pin} has no rectangle")
    return macro


def dress_lef(text, blocked):
    """Give every pin its direction and use, and add met5 obstructions over the rectangles blocked
    (x0, y0, x1, y1 in um), so that nothing is routed over the capacitor plates."""
    lines, out = text.splitlines(), []
    for line in lines:
        out.append(line)
        words = line.split()
        if len(words) == 2 and words[0] == "PIN":
            direction, use = PIN_USE.get(words[1], CONTROL)
            indent = line[:len(line) - len(line.lstrip())] + "  "
            out += [f"{indent}DIRECTION {direction} ;", f"{indent}USE {use} ;"]
        elif blocked and line.strip() == "OBS":
            indent = line[:len(line) - len(line.lstrip())] + "    "
            out.append(f"{indent}LAYER met5 ;")
            out += [f"{indent}  RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in blocked]
    if blocked and not any(line.strip() == "OBS" for line in lines):
        raise ViewError("the LEF has no OBS block for the met5 obstructions")
    return "\n".join(out) + "\n"


def check_lef(macro, ports, size, labels):
    """Return the mismatches between a LEF macro and the layout: the pins against the netlist's
    ports, the size against the layout's (width, height) in um, and each pin's layer against the
    metal of its label in the layout (name: metal)."""
    problems = []
    if sorted(macro.pins) != sorted(ports):
        problems.append(f"pins {sorted(macro.pins)} differ from the ports {sorted(ports)}")
    if abs(macro.width - size[0]) > SIZE_TOLERANCE or abs(macro.height - size[1]) > SIZE_TOLERANCE:
        problems.append(f"size {macro.width:g} x {macro.height:g} um differs from the layout's "
                        f"{size[0]:g} x {size[1]:g} um")
    for pin, layers in sorted(macro.pins.items()):
        metals = sorted(layer for layer, rectangles in layers.items() if rectangles)
        if pin in labels and metals != [labels[pin]]:
            problems.append(f"pin {pin} is on {', '.join(metals)}, its label on {labels[pin]}")
        elif pin not in labels:
            problems.append(f"pin {pin} has no label in the layout")
    return problems


def symbol(name, ports, netlist):
    """Return an xschem symbol of the macro: inputs on the left, the outputs on the right, vdd on top
    and vss at the bottom, pointing at the SPICE netlist for its subcircuit."""
    left = [port for port in ports if PIN_USE.get(port, CONTROL)[0] == "INPUT"]
    right = [port for port in ports if PIN_USE.get(port, CONTROL)[0] == "OUTPUT"]
    height = 20 * (max(len(left), len(right)) + 1)
    lines = [
        "v {xschem version=3.4.4 file_version=1.2}",
        f'G {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n'
        f'spice_sym_def=".include {netlist}"}}',
        "V {}", "S {}", "E {}",
        f"B 4 -60 -{height // 2} 60 {height // 2} {{}}",
        f"T {{@symname}} -30 -6 0 0 0.2 0.2 {{}}",
        f"T {{@name}} 62 -{height // 2 + 14} 0 0 0.2 0.2 {{}}",
    ]

    # Place each pin on its side, and write the pins in the subcircuit's order, which @pinlist follows
    places = {}
    for index, port in enumerate(left):
        y = -height // 2 + 20 * (index + 1)
        places[port] = (-80, y, "in", f"-80 {y} -60 {y}")
    for index, port in enumerate(right):
        y = -height // 2 + 20 * (index + 1)
        places[port] = (80, y, "out", f"60 {y} 80 {y}")
    places["vdd"] = (0, -height // 2 - 20, "inout", f"0 {-height // 2 - 20} 0 {-height // 2}")
    places["vss"] = (0, height // 2 + 20, "inout", f"0 {height // 2} 0 {height // 2 + 20}")
    missing = [port for port in ports if port not in places]
    if missing or len(places) != len(ports):
        raise ViewError(f"the ports {ports} do not all have one place on the symbol")
    for port in ports:
        x, y, direction, line = places[port]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        lines.append(f"L 4 {line} {{}}")
        lines.append(f"T {{{port}}} {x + (5 if x <= 0 else -5)} {y - 4} 0 {0 if x <= 0 else 1} 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def symbol_pins(text):
    """Return the pin names of an xschem symbol, in the order written."""
    return re.findall(r"^B 5 [^{]*\{name=(\S+) dir=\S+\}", text, re.MULTILINE)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path} does not exist")
    return path.read_text()
