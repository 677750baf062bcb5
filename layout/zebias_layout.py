# Zebias leaf cell layout

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Device sizes in um, as in the schematics (count is units, fingers or segments)
SIZES = {
    "m1": {"w": 4.0, "l": 3.0, "units": 4},  # every M1 and M2 unit and the row dummies
    "m2": {"units": 8},
    "mc2": {"w": 4.0, "l": 1.0},
    "md": {"w": 120.0, "l": 3.0, "fingers": 4},
    "mb": {"w": 0.65, "l": 1.5},
    "mpl": {"w": 4.0, "l": 0.5},
    "r1": {"w": 1.695, "l": 50.0, "segments": 4},  # the fixed part, from the lowest tap to nb
    "trim": {"w": 6.38, "l": 12.5, "units": 7},
    "switch": {"w": 4.0, "l": 0.15},
    "keeper": {"w": 0.42, "l": 8.0},  # the keeper, ramp capacitor and inverter of each trim pin and of pd
    "trim_cap": {"w": 3.0, "l": 3.0},
    "inverter": {"wn": 0.42, "wp": 0.84, "l": 0.5},
    "mpu": {"w": 0.5, "l": 20.0},
    "msn": {"w": 2.0, "l": 1.0},
    "mk": {"w": 1.0, "l": 1.0},
    "mtc": {"w": 1.5, "l": 20.0},
    "mtr": {"w": 0.42, "l": 1.0},
    "ctm": {"w": 8.5, "l": 8.5},
    "release": {"w": 0.42, "l": 1.0},  # both devices of the release inverter
    "mdp": {"w": 0.5, "l": 10.0},
    "mdn": {"w": 2.0, "l": 0.5},
    "detector": {"w": 0.42, "l": 1.0},  # both devices of the detector's inverter
    "mdr": {"w": 0.42, "l": 1.0},
    "clamp": {"w": 0.42, "l": 1.0},  # the kick and timer clamps of power-down
    "mpp": {"w": 1.0, "l": 0.5},
    "string": {"w": 0.35, "l": 26.1, "segments": 30, "tap": 1},  # l of one segment
    "msw": {"w": 2.0, "l": 0.15},
    "mf": {"w": 1.0, "l": 3.0},
    "mb_filter": {"w": 10.0, "l": 0.15},  # drawn as two fingers
    "mgc": {"w": 1.0, "l": 1.0},
    "rf": {"w": 0.35, "l": 700.0, "segments": 20},
    "cf": {"w": 27.0, "l": 27.0, "array": 2},  # array x array equal units
    "ms": {"w": 47.0, "l": 6.0, "units": 4},  # each of MS1 and MS2; the row dummies are one unit
    "msc": {"w": 40.0, "l": 1.0, "fingers": 4},  # each of MSC1 and MSC2
    "mirror": {"w": 18.75, "l": 3.0, "fingers": 8},  # fingers of each of MP0, MP1, MP3 and MP4
}

ROOT = Path(__file__).resolve().parent.parent
GDS_DIR = ROOT / "build" / "gds"
PNG_WIDTH = 800

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "lvtn": (125, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
TEXT, PIN = 5, 16

# Drawing dimensions in nm, at or above the SKY130 minima
GRID = 5
LICON, LICON_SPACE = 170, 170
MCON, MCON_SPACE = 170, 190
VIA1, VIA1_SPACE = 150, 170
VIA2, VIA2_SPACE = 200, 200
VIA3, VIA3_SPACE = 200, 200
WIRE = 320            # met1 risers and met2 tracks, 85 nm around a via1
TRACK_PITCH = 800
SD_END = 540          # diffusion beyond the outer gates
SD_INNER = 570        # diffusion between two gates
CUT_TO_GATE = 200
GATE_CUT_GAP = 300    # gate contact row to the diffusion
ENDCAP = 200
LVTN_MARGIN = 180
PAD_REACH = GATE_CUT_GAP + LICON + 80
DEVICE_GAP = 800
MARGIN = 500
ROW_Y = 1500          # bottom device row, above the substrate tap rail
TAP_HEIGHT = 410
RES_HEAD = 2080       # poly head beyond the body; it holds the 2.0 um contact
RES_GAP = 650
CAPM_GAP = 1200
PLATE_MARGIN = 500
RING_GAP = 600        # n-tap ring to the PMOS diffusion
WELL_MARGIN = 400
SHORT_GAP = 320       # contact column to an L 0.15 gate, so that a riser passes its gate pad
LINE_PITCH = 500      # met2 lines over the tap tree and the trim drivers


def nm(microns):
    return int(round(microns * 1000))


def snap(value):
    return value - value % GRID


def share(total, count, what):
    """Split a drawn size into count equal parts, which must each lie on the grid."""
    part = total * 1000 / count
    if abs(part - round(part)) > 1e-6 or round(part) % GRID:
        raise ValueError(f"{what}: {total} um in {count} parts is off the {GRID} nm grid")
    return round(part)


class Canvas:
    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)
        self.track_vias = {}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if any(value % GRID for value in (box.left, box.bottom, box.right, box.top)):
            raise ValueError(f"{self.cell.name}: {layer} {box} is off the {GRID} nm grid")
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def cuts(self, layer, area, size, space):
        """Centre as many square cuts in area as fit; return their extent."""
        columns = max(1, (area.width() + space) // (size + space))
        rows = max(1, (area.height() + space) // (size + space))
        left = area.left + snap((area.width() - columns * size - (columns - 1) * space) // 2)
        bottom = area.bottom + snap((area.height() - rows * size - (rows - 1) * space) // 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + space)
                self.rect(layer, x, y, x + size, y + size)
        return db.Box(left, bottom, left + columns * size + (columns - 1) * space, bottom + rows * size + (rows - 1) * space)

    def label(self, net, metal, box):
        number = LAYERS[metal][0]
        centre = box.center()
        self.cell.shapes(self.layout.layer(number, TEXT)).insert(db.Text(net, db.Trans(snap(centre.x), snap(centre.y))))
        self.cell.shapes(self.layout.layer(number, PIN)).insert(box)

    def name(self, net, metal, box):
        """Name a net with a text alone, which is no port."""
        centre = box.center()
        self.cell.shapes(self.layout.layer(LAYERS[metal][0], TEXT)).insert(db.Text(net, db.Trans(snap(centre.x), snap(centre.y))))

    def label_tracks(self, track, nets):
        """Label each net's met2 track as a port at its left end."""
        for net in nets:
            box = track[net]
            self.label(net, "met2", db.Box(box.left, box.bottom, box.left + WIRE, box.top))

    def label_rail(self, net, rail):
        """Label a met1 tap rail as a port at its left end."""
        self.label(net, "met1", db.Box(rail.left, rail.bottom, rail.left + TAP_HEIGHT, rail.top))


# Devices

def transistor(canvas, x, y, width, length, fingers=1, gate_side="top", gap=CUT_TO_GATE):
    """Diffusion, gates and contacts, with gap from each contact column to its gate; returns the met1 of every
    diffusion column and gate pad."""
    end, inner = max(SD_END, gap + LICON + 60), max(SD_INNER, 2 * gap + LICON)
    total = 2 * end + fingers * length + (fingers - 1) * inner
    diffusion = canvas.rect("diff", x, y, x + total, y + width)
    gates = [x + end + index * (length + inner) for index in range(fingers)]
    offset = gap + LICON // 2
    centres = [gates[0] - offset] + [gate + length + offset for gate in gates]

    columns = []
    for centre in centres:
        area = db.Box(centre - LICON // 2, y + 100, centre + LICON // 2, y + width - 100)
        contacts = canvas.cuts("licon", area, LICON, LICON_SPACE)
        vias = canvas.cuts("mcon", area, MCON, MCON_SPACE)
        covered = contacts + vias
        canvas.rect("li", centre - LICON // 2 - 80, covered.bottom - 80, centre + LICON // 2 + 80, covered.top + 80)
        columns.append(canvas.rect("met1", centre - WIRE // 2, vias.bottom - 60, centre + WIRE // 2, vias.top + 60))

    pads = []
    for gate in gates:
        if length < 2 * 130 + LICON:
            pads.append(short_gate_pad(canvas, gate, y, width, length, gate_side))
            continue
        if gate_side == "top":
            row_bottom = y + width + GATE_CUT_GAP
            canvas.rect("poly", gate, y - ENDCAP, gate + length, row_bottom + LICON + 80)
        else:
            row_bottom = y - GATE_CUT_GAP - LICON
            canvas.rect("poly", gate, row_bottom - 80, gate + length, y + width + ENDCAP)
        row = db.Box(gate + 130, row_bottom, gate + length - 130, row_bottom + LICON)
        canvas.cuts("licon", row, LICON, LICON_SPACE)
        canvas.rect("npc", gate, row_bottom - 100, gate + length, row_bottom + LICON + 100)
        canvas.rect("li", gate + 50, row_bottom - 80, gate + length - 50, row_bottom + LICON + 80)
        vias = canvas.cuts("mcon", row, MCON, MCON_SPACE)
        pads.append(canvas.rect("met1", gate + 50, vias.bottom - 60, gate + length - 50, vias.top + 60))
    return {"box": diffusion, "columns": columns, "gates": pads}


def short_gate_pad(canvas, gate, y, width, length, gate_side):
    """A square poly pad beyond the diffusion for a gate too short to hold its own contact; returns its met1."""
    centre = gate + length // 2
    if gate_side == "top":
        row_bottom = y + width + GATE_CUT_GAP
        canvas.rect("poly", gate, y - ENDCAP, gate + length, row_bottom)
    else:
        row_bottom = y - GATE_CUT_GAP - LICON
        canvas.rect("poly", gate, row_bottom + LICON, gate + length, y + width + ENDCAP)
    cut = canvas.rect("licon", centre - LICON // 2, row_bottom, centre - LICON // 2 + LICON, row_bottom + LICON)
    for layer, margin in (("poly", 80), ("npc", 100), ("li", 80)):
        grown = cut.enlarged(margin, margin)
        canvas.rect(layer, grown.left, grown.bottom, grown.right, grown.top)
    canvas.rect("mcon", cut.left, cut.bottom, cut.right, cut.top)
    return canvas.rect("met1", centre - 145, cut.bottom - 60, centre + 145, cut.top + 60)


def tap_strip(canvas, box, implant, metal=True):
    """A contacted tap; returns its met1, or its li where metal is False."""
    canvas.rect("tap", box.left, box.bottom, box.right, box.top)
    canvas.rect(implant, box.left - 125, box.bottom - 125, box.right + 125, box.top + 125)
    inner = box.enlarged(-120, -120)
    canvas.cuts("licon", inner, LICON, LICON_SPACE)
    local = canvas.rect("li", box.left + 40, box.bottom + 40, box.right - 40, box.top - 40)
    if not metal:
        return local
    canvas.cuts("mcon", inner, MCON, MCON_SPACE)
    return canvas.rect("met1", box.left, box.bottom, box.right, box.top)


def tap_rail(canvas, x0, x1, y, implant):
    return tap_strip(canvas, db.Box(x0, y, x1, y + TAP_HEIGHT), implant)


def resistor_segment(canvas, centre, y, width, length):
    """One straight res_high_po with its body from y to y + length; returns the bottom and top head met1."""
    left, right = centre - width // 2, centre - width // 2 + width
    canvas.rect("poly", left, y - RES_HEAD, right, y + length + RES_HEAD)
    canvas.rect("polyres", left, y, right, y + length)
    heads = []
    for base, li_bottom in ((y - 2000, y - RES_HEAD), (y + length, y + length - 80)):
        columns = max(1, round((width - 160) / 710))
        for index in range(columns):
            x = snap(centre + (2 * index - (columns - 1)) * 355)
            canvas.rect("licon", x - 95, base, x + 95, base + 2000)
        canvas.rect("li", left, li_bottom, right, li_bottom + RES_HEAD + 80)
        vias = canvas.cuts("mcon", db.Box(left + 60, base, right - 60, base + 2000), MCON, MCON_SPACE)
        heads.append(canvas.rect("met1", vias.left - 60, vias.bottom - 60, vias.right + 60, vias.top + 60))
    return heads


def resistor_array(canvas, x, y, width, length, count):
    """count segments side by side, with one marker, implant and nitride cut over them all."""
    pitch = width + RES_GAP
    segments = [resistor_segment(canvas, x + width // 2 + index * pitch, y, width, length) for index in range(count)]
    poly = db.Box(x, y - RES_HEAD, x + (count - 1) * pitch + width, y + length + RES_HEAD)
    for layer, margin in (("rpm", 250), ("psdm", 110), ("npc", 95)):
        grown = poly.enlarged(margin, margin)
        canvas.rect(layer, grown.left, grown.bottom, grown.right, grown.top)
    return segments


def series(canvas, segments, start):
    """Join the segments into one string from the start side (0 bottom, 1 top); returns its links and far end."""
    links, side = [], 1 - start
    for first, second in zip(segments, segments[1:]):
        low, high = first[side], second[side]
        if side:
            links.append(canvas.rect("met1", low.left, low.top - 400, high.right, high.top))
        else:
            links.append(canvas.rect("met1", low.left, low.bottom, high.right, low.bottom + 400))
        side = 1 - side
    return links, segments[-1][side], side


def tie_dummy(canvas, segment):
    bottom, top = segment
    centre = snap(bottom.center().x)
    return canvas.rect("met1", centre - WIRE // 2, bottom.bottom, centre + WIRE // 2, top.top)


# Wiring

def via1(canvas, x, y):
    canvas.rect("via1", x - VIA1 // 2, y - VIA1 // 2, x - VIA1 // 2 + VIA1, y - VIA1 // 2 + VIA1)


def via2_at(canvas, x, y):
    canvas.rect("via2", x - VIA2 // 2, y - VIA2 // 2, x - VIA2 // 2 + VIA2, y - VIA2 // 2 + VIA2)


def tracks(canvas, nets, x0, x1, y):
    """Horizontal met2 tracks, the first at y, each to x1 or to its own end where x1 maps nets to ends."""
    return {net: canvas.rect("met2", x0, y + index * TRACK_PITCH, x1[net] if isinstance(x1, dict) else x1,
                             y + index * TRACK_PITCH + WIRE) for index, net in enumerate(nets)}


def line(canvas, x0, x1, y):
    """A horizontal met2 line centred on y that reaches past the vias at x0 and x1."""
    return canvas.rect("met2", min(x0, x1) - WIRE // 2, y - WIRE // 2, max(x0, x1) + WIRE // 2, y + WIRE // 2)


def join(canvas, x0, x1, y):
    """A met2 line at y with a via1 at each end."""
    line(canvas, x0, x1, y)
    via1(canvas, x0, y)
    via1(canvas, x1, y)


def contact(canvas, x, y, line_y, reach=None):
    """A met1 strip at x from height y to the met2 line at line_y, with its via1; notes x in reach."""
    y = snap(y)
    canvas.rect("met1", x - WIRE // 2, min(y, line_y - WIRE // 2), x + WIRE // 2, max(y, line_y + WIRE // 2))
    via1(canvas, x, line_y)
    if reach is not None:
        reach.append(x)


def riser(canvas, box, track):
    """A met1 strip from a column or gate pad to a track, with its via1."""
    x = snap(box.center().x)
    if track.bottom > box.top:
        canvas.rect("met1", x - WIRE // 2, box.bottom, x + WIRE // 2, track.top)
    else:
        canvas.rect("met1", x - WIRE // 2, track.bottom, x + WIRE // 2, box.top)
    placed = canvas.track_vias.setdefault(str(track), [])
    near = [other for other in placed if abs(other - x) < WIRE + 280]
    if near:
        # Bridge to a neighbouring via of the same track, since a second one would sit too close
        canvas.rect("met1", min(x, near[0]) - WIRE // 2, track.bottom, max(x, near[0]) + WIRE // 2, track.top)
    else:
        via1(canvas, x, snap(track.center().y))
        placed.append(x)


def drop(canvas, box, rail):
    """A met1 strip from a column or pad down to a met1 rail."""
    x = snap(box.center().x)
    canvas.rect("met1", x - WIRE // 2, rail.bottom, x + WIRE // 2, box.top)


def climb(canvas, box, rail):
    """A met1 strip from a column or pad up to a met1 rail."""
    x = snap(box.center().x)
    canvas.rect("met1", x - WIRE // 2, box.bottom, x + WIRE // 2, rail.top)


def bridge(canvas, x, y0, y1, over):
    """A met2 line at x from a via1 at y0 up to one at y1, which passes the met2 line at height over on met3."""
    low, high = over - 500, over + 500
    canvas.rect("met2", x - WIRE // 2, y0 - WIRE // 2, x + WIRE // 2, low + VIA2 // 2 + 85)
    canvas.rect("met2", x - WIRE // 2, high - VIA2 // 2 - 85, x + WIRE // 2, y1 + WIRE // 2)
    canvas.rect("met3", x - 200, low - VIA2 // 2 - 65, x + 200, high + VIA2 // 2 + 65)
    for y in (low, high):
        via2_at(canvas, x, y)
    for y in (y0, y1):
        via1(canvas, x, y)
    return db.Box(x - WIRE // 2, y0 - WIRE // 2, x + WIRE // 2, low)


def stack(canvas, x, y, top_metal):
    """A 1.2 um square via stack from met1 at (x, y) up to top_metal; returns its met1."""
    box = db.Box(x, y, x + 1200, y + 1200)
    inner = box.enlarged(-150, -150)
    metals = ["met1", "met2", "met3", "met4"]
    for metal in metals[:metals.index(top_metal) + 1]:
        canvas.rect(metal, box.left, box.bottom, box.right, box.top)
    for cut, size, space in (("via1", VIA1, VIA1_SPACE), ("via2", VIA2, VIA2_SPACE), ("via3", VIA3, VIA3_SPACE))[:metals.index(top_metal)]:
        canvas.cuts(cut, inner, size, space)
    return box


def implant(canvas, layer, boxes, margin=125):
    extent = db.Box()
    for box in boxes:
        extent += box
    grown = extent.enlarged(margin, margin)
    return canvas.rect(layer, grown.left, grown.bottom, grown.right, grown.top)


# Cells

def draw_core(layout):
    canvas = Canvas(layout, "zebias_core")
    unit, mb, mc2, md, r1, trim = (SIZES[name] for name in ("m1", "mb", "mc2", "md", "r1", "trim"))
    if SIZES["m2"]["units"] != 2 * unit["units"] or r1["segments"] % 2:
        raise ValueError("M2 needs twice the units of M1 and R1 an even number of segments")
    if trim["units"] != 7:
        raise ValueError("the tap tree is drawn for seven trim units")

    # Place the matched row, M2 M1 M2 for each M1 unit, which shares one centroid, then MB and MC2
    roles = ["dummy"] + ["m2", "m1", "m2"] * unit["units"] + ["dummy"]
    left = MARGIN + TAP_HEIGHT + 1000
    x, row = left, []
    for role in roles:
        device = transistor(canvas, x, ROW_Y, nm(unit["w"]), nm(unit["l"]))
        row.append((role, device))
        x = device["box"].right + DEVICE_GAP
    bias = transistor(canvas, x, ROW_Y, nm(mb["w"]), nm(mb["l"]))
    x = bias["box"].right + DEVICE_GAP
    cascode = transistor(canvas, x, ROW_Y, nm(mc2["w"]), nm(mc2["l"]))
    bottom_devices = [device for _, device in row] + [bias, cascode]
    implant(canvas, "nsdm", [device["box"] for device in bottom_devices])
    release = SIZES["mpl"]
    latch = transistor(canvas, cascode["box"].right + DEVICE_GAP, ROW_Y, nm(release["w"]), nm(release["l"]))
    implant(canvas, "psdm", [latch["box"]])
    nsel_x = snap([device for role, device in row if role == "m1"][-1]["gates"][0].center().x)

    # Place MD above the track stack
    order = ["nc", "nd", "ncas", "nsel", "nb", "S", "nin", "vss"]
    track_y = max(device["box"].top for device in bottom_devices) + PAD_REACH + 800
    tracks_top = track_y + (len(order) - 1) * TRACK_PITCH + WIRE
    diode = transistor(canvas, left, tracks_top + PAD_REACH, share(md["w"], md["fingers"], "MD finger width"),
                       nm(md["l"]), md["fingers"], "bottom")
    implant(canvas, "nsdm", [diode["box"]])
    cell_top = diode["box"].top + ENDCAP

    # Keep MD within latch-up reach of a substrate tap
    tie = tap_strip(canvas, db.Box(MARGIN, TAP_HEIGHT, MARGIN + TAP_HEIGHT, diode["box"].top), "psdm")
    side = diode["box"].right + 700
    far_tie = tap_strip(canvas, db.Box(side, diode["box"].bottom, side + TAP_HEIGHT, diode["box"].top), "psdm")

    # Place the trim units beside MD and R1 below their right end. R1's first gap lies under the gap between the
    # last two units, so that tap1 comes straight down through both.
    trim_width, trim_length = nm(trim["w"]), nm(trim["l"])
    trim_pitch = trim_width + RES_GAP
    trim_x = far_tie.right + 620
    trim_y = cell_top - 250 - RES_HEAD - trim_length
    units = resistor_array(canvas, trim_x, trim_y, trim_width, trim_length, trim["units"] + 2)
    r1_width, r1_length = nm(r1["w"]), share(r1["l"], r1["segments"], "R1 segment length")
    r1_pitch = r1_width + RES_GAP
    r1_x = trim_x + trim["units"] * trim_pitch - RES_GAP - r1_width
    r1_y = trim_y - 2 * RES_HEAD - RES_GAP - r1_length
    segments = resistor_array(canvas, r1_x, r1_y, r1_width, r1_length, r1["segments"] + 2)
    r1_right = r1_x + (r1["segments"] + 1) * r1_pitch + r1_width
    for layer, margin in (("rpm", 250), ("psdm", 110), ("npc", 95)):
        canvas.rect(layer, r1_x - margin, r1_y + r1_length, r1_right + margin, trim_y)
    cell_right = trim_x + (trim["units"] + 1) * trim_pitch + trim_width + MARGIN
    nb_x = r1_x + r1["segments"] * r1_pitch + r1_width + RES_GAP // 2
    nin_x = side + TAP_HEIGHT + 790

    # Stop each track at its last device, clear of R1's bodies
    latch_nin_x = latch["box"].right + 1230
    latch_vdd_x = latch_nin_x + 605
    ends = {"nc": cascode["box"].right + 300, "nd": snap(latch["gates"][0].center().x) + 300,
            "ncas": cascode["box"].right + 300, "nsel": snap(latch["columns"][0].center().x) + 300, "nb": nb_x + 500,
            "S": far_tie.right, "nin": latch_nin_x + 250,
            "vss": snap(segments[0][0].center().x) + 400}
    track = tracks(canvas, order, left - 600, ends, track_y)
    rail = tap_rail(canvas, MARGIN, cell_right, 0, "psdm")
    canvas.rect("li", tie.left + 40, rail.top - 80, tie.right - 40, tie.bottom + 80)
    riser(canvas, far_tie, track["vss"])
    canvas.rect("met2", tie.left, track["vss"].bottom, track["vss"].left, track["vss"].top)
    via1(canvas, snap(tie.center().x), snap(track["vss"].center().y))

    # Wire the matched row and its dummies
    for role, device in row:
        source, drain = device["columns"]
        gate = device["gates"][0]
        drop(canvas, source, rail)
        if role == "dummy":
            canvas.rect("met1", source.left, source.bottom, drain.right, gate.top)
        else:
            riser(canvas, gate, track["nb" if role == "m2" else "nsel"])
            riser(canvas, drain, track["nc" if role == "m2" else "nb"])

    # Wire MB and MC2
    drop(canvas, bias["columns"][0], rail)
    riser(canvas, bias["columns"][1], track["ncas"])
    riser(canvas, bias["gates"][0], track["ncas"])
    riser(canvas, cascode["columns"][0], track["nc"])
    riser(canvas, cascode["gates"][0], track["ncas"])
    riser(canvas, cascode["columns"][1], track["nd"])

    # Wire MD down to nb and S
    for index, column in enumerate(diode["columns"]):
        riser(canvas, column, track["S" if index % 2 else "nb"])
    for gate in diode["gates"]:
        riser(canvas, gate, track["S"])

    # Wire R1 from tap0 to nb
    active = segments[1:-1]
    series(canvas, active, 1)

    # Take nb down the gap after R1
    nb_head = active[-1][1]
    canvas.rect("met1", nb_head.left, nb_head.top - 400, nb_x + WIRE // 2, nb_head.top)
    canvas.rect("met1", nb_x - WIRE // 2, track["nb"].bottom, nb_x + WIRE // 2, nb_head.top)
    via1(canvas, nb_x, snap(track["nb"].center().y))

    # Tie R1's dummies to vss
    for dummy in (segments[0], segments[-1]):
        tie_dummy(canvas, dummy)
    via1(canvas, snap(segments[0][0].center().x), snap(track["vss"].center().y))
    dummy_head = segments[-1][1]

    # Wire the trim units from nin down to tap0
    links, tap0_head, _ = series(canvas, units[1:-1], 1)
    tap0_link = canvas.rect("met1", active[0][1].left, active[0][1].top - 400, active[0][1].right, tap0_head.bottom + 400)
    heads = {"nin": units[1][1], "tap0": tap0_head}
    for index, link in enumerate(links):
        heads[f"tap{6 - index}"] = link
    gaps = [trim_x + index * trim_pitch + trim_width + RES_GAP // 2 for index in range(trim["units"] + 1)]

    # Tie their dummies to vss
    for dummy in (units[0], units[-1]):
        tie_dummy(canvas, dummy)
    canvas.rect("met1", far_tie.left, units[0][0].bottom, units[0][0].right, units[0][0].bottom + 400)
    foot = units[-1][0]
    canvas.rect("met1", foot.right - WIRE, rail.bottom, foot.right, foot.top)

    # Tie R1's right dummy across to that strip at its top head, which leaves room for the latch release below
    canvas.rect("met1", dummy_head.left, dummy_head.top - 400, foot.right, dummy_head.top)

    # Place the tap tree under the units. Each first-level pair lies below the gap that brings its upper tap down,
    # and the output pair over the last M1 gate, so that nsel drops straight onto that gate's riser.
    switch_w, switch_l = nm(SIZES["switch"]["w"]), nm(SIZES["switch"]["l"])
    switch_y = trim_y - RES_HEAD - 530 - ENDCAP - switch_w
    first_column = LICON // 2 + 60

    def switch(x):
        return transistor(canvas, x, switch_y, switch_w, switch_l, 2, "bottom", SHORT_GAP)

    pairs = {3: switch(gaps[0] - first_column), 2: switch(gaps[2] - first_column), 1: switch(gaps[4] - first_column)}
    middle_column = pairs[3]["columns"][1].center().x - pairs[3]["box"].left
    pairs[0] = switch(r1_x - 700 - pairs[1]["box"].width())
    upper = switch(pairs[3]["box"].right + 3630)
    last = switch(nsel_x - middle_column)
    lower = switch(last["box"].right + 720)
    tree = list(pairs.values()) + [upper, last, lower]
    implant(canvas, "nsdm", [device["box"] for device in tree])
    if pairs[0]["box"].left - lower["box"].right < 600:
        raise ValueError("the tap tree does not fit under the trim units")

    # Bring the taps down to their pairs
    for index in (3, 2, 1):
        high, low = pairs[index]["columns"][0], pairs[index]["columns"][2]
        tap = heads["nin" if index == 3 else f"tap{2 * index + 1}"]
        gap_x = snap(high.center().x)
        canvas.rect("met1", gap_x - WIRE // 2, high.bottom, gap_x + WIRE // 2, tap.top)
        if index == 3:
            canvas.rect("met1", gap_x - WIRE // 2, tap.top - 400, tap.left + 60, tap.top)
        climb(canvas, low, heads[f"tap{2 * index}"])

    # Stack the tree's met2 lines over the row
    levels = {net: switch_y + 300 + step * LINE_PITCH for step, net in
              enumerate(["trim2_n", "trim2_d", "trim1_d", "trim1_n", "trim0_d", "trim0_n", "mux", "half"])}

    # Bring tap1 and tap0 across to the last pair on met2
    tap1_x = gaps[trim["units"] - 1]
    canvas.rect("met1", tap1_x - WIRE // 2, levels["half"] - WIRE // 2, tap1_x + WIRE // 2, heads["tap1"].top)
    join(canvas, snap(pairs[0]["columns"][0].center().x), tap1_x, levels["half"])
    hop_y = snap(tap0_link.center().y)
    tap0_column = pairs[0]["columns"][2]
    canvas.rect("met1", tap0_column.left, tap0_column.bottom, tap0_column.right, hop_y + WIRE // 2)
    join(canvas, snap(tap0_column.center().x), snap(tap0_link.center().x), hop_y)

    # Join the tree's inner nodes over the row
    joins = [
        ("mux", pairs[3], 1, upper, 0), ("mux", upper, 2, pairs[2], 1),
        ("mux", pairs[1], 1, lower, 0), ("mux", lower, 2, pairs[0], 1),
        ("half", upper, 1, last, 0), ("half", last, 2, lower, 1),
    ]
    for level, start, first, finish, second in joins:
        join(canvas, snap(start["columns"][first].center().x), snap(finish["columns"][second].center().x), levels[level])

    # Take nin down to its track
    nin_y = levels["mux"] + 150
    nin_strap = canvas.rect("met1", nin_x - WIRE // 2, nin_y - WIRE // 2, pairs[3]["columns"][0].right, nin_y + WIRE // 2)
    riser(canvas, db.Box(nin_x - WIRE // 2, nin_strap.bottom, nin_x + WIRE // 2, nin_strap.top), track["nin"])

    # Place the pin drivers below the tree. Each pin's n pair lies under its p pair in a gap of the tree, with its
    # source over a vss column of the row of keepers and capacitors.
    inverter, keeper, gate_cap = SIZES["inverter"], SIZES["keeper"], SIZES["trim_cap"]
    keeper_w, keeper_l, cap_w = nm(keeper["w"]), nm(keeper["l"]), nm(gate_cap["w"])
    bottom_y = track["vss"].top + 430
    n_y = bottom_y + cap_w + 1000
    p_y = n_y + nm(inverter["wn"]) + 1410

    def pair(x):
        n = transistor(canvas, x, n_y, nm(inverter["wn"]), nm(inverter["l"]), 2, "top", SHORT_GAP)
        p = transistor(canvas, x, p_y, nm(inverter["wp"]), nm(inverter["l"]), 2, "bottom", SHORT_GAP)
        implant(canvas, "nsdm", [n["box"]])
        implant(canvas, "psdm", [p["box"]])
        return n, p

    def keeper_at(x):
        return transistor(canvas, x, bottom_y, keeper_w, keeper_l)

    def cap_at(x):
        return transistor(canvas, x, bottom_y, cap_w, nm(gate_cap["l"]))

    # Turn the first keeper's source to the right and the others' to the left
    edge_column = SD_END - CUT_TO_GATE - LICON // 2
    inverters, keepers, caps = {}, {}, {}
    inverters[0] = pair(pairs[3]["box"].right + 270)
    source_column = inverters[0][0]["columns"][1].center().x - inverters[0][0]["box"].left
    keepers[0] = keeper_at(inverters[0][0]["box"].left + source_column + edge_column - 2 * SD_END - keeper_l)
    caps[0] = cap_at(keepers[0]["box"].right + 700)
    inverters[1] = pair(upper["box"].right + 490)
    keepers[1] = keeper_at(inverters[1][0]["box"].left + source_column - edge_column)
    caps[1] = cap_at(keepers[1]["box"].right + 300)
    inverters[2] = pair(caps[1]["box"].right - edge_column - source_column)
    keepers[2] = keeper_at(caps[1]["box"].right + 300)
    caps[2] = cap_at(nsel_x + 670)
    implant(canvas, "nsdm", [device["box"] for device in list(keepers.values()) + list(caps.values())])
    sources = {0: keepers[0]["columns"][1], 1: keepers[1]["columns"][0], 2: caps[1]["columns"][1]}
    drains = {0: keepers[0]["columns"][0], 1: keepers[1]["columns"][1], 2: keepers[2]["columns"][1]}

    # Give each p pair its own n-well and tap. One well over all three would cut the tree off from the substrate
    # taps below, beyond latch-up reach.
    wp = nm(inverter["wp"])
    well_taps = {}
    for pin in range(3):
        box = inverters[pin][1]["box"]
        well_taps[pin] = tap_strip(canvas, db.Box(box.left - 150, p_y + wp + 310, box.right + 150, p_y + wp + 310 + TAP_HEIGHT),
                                   "nsdm", metal=False)
        canvas.rect("nwell", box.left - 450, n_y + nm(inverter["wn"]) + 680, box.right + 450, well_taps[pin].top + 250)

    # Tap the substrate along the vss track, around the nsel riser
    strip_y = track["vss"].bottom - 50
    strips = [
        tap_strip(canvas, db.Box(nin_x + 600, strip_y, nsel_x - 530, strip_y + TAP_HEIGHT), "psdm"),
        tap_strip(canvas, db.Box(nsel_x + 700, strip_y, pairs[0]["box"].right - 300, strip_y + TAP_HEIGHT), "psdm"),
    ]
    for strip in strips:
        canvas.cuts("via1", db.Box(strip.left + 200, track["vss"].bottom + 85, strip.right - 200, track["vss"].top - 85),
                    VIA1, VIA1_SPACE)

    # Drop the keepers' and capacitors' vss columns to the taps
    vss_columns = [keepers[0]["columns"][1], keepers[1]["columns"][0], keepers[2]["columns"][0]]
    for device in caps.values():
        vss_columns += device["columns"]
    for column in vss_columns:
        drop(canvas, column, strips[0] if column.center().x < nsel_x else strips[1])

    # Set the heights of the driver lines, vdd's along the well taps. The trim1_n line sits high enough that its
    # contact from trim1's inverter stops above the column of the first capacitor under it.
    driver_y = {"trim0": 1400, "trim0_n": 1900, "trim1": 2400, "trim1_n": 3300, "trim2_n": 3850, "trim2": 5100}
    driver_y = {net: bottom_y + height for net, height in driver_y.items()}
    vdd_x = side + TAP_HEIGHT + 290
    driver_y["vdd"] = snap(well_taps[0].center().y)
    spans = {net: [] for net in driver_y}
    spans["vdd"].append(vdd_x)

    # Wire the inverter pairs
    for pin in range(3):
        n, p = inverters[pin]
        name, inverted, buffered = f"trim{pin}", f"trim{pin}_n", f"trim{pin}_d"
        for output, net in ((0, inverted), (2, buffered)):
            contact(canvas, snap(n["columns"][output].center().x), n["columns"][output].center().y, levels[net])
        for gate in (0, 1):
            x = snap(n["gates"][gate].center().x)
            canvas.rect("met1", x - WIRE // 2, n["gates"][gate].bottom, x + WIRE // 2, p["gates"][gate].top)
        contact(canvas, snap(n["columns"][0].center().x), n["columns"][0].center().y, driver_y[inverted], spans[inverted])
        contact(canvas, snap(n["gates"][0].center().x), n["gates"][0].center().y, driver_y[name], spans[name])
        contact(canvas, snap(n["gates"][1].center().x), n["gates"][1].center().y, driver_y[inverted], spans[inverted])
        drop(canvas, n["columns"][1], sources[pin])
        climb(canvas, p["columns"][1], well_taps[pin])
        centre = snap(p["columns"][1].center().x)
        canvas.cuts("mcon", db.Box(centre - LICON // 2, well_taps[pin].bottom + 120, centre + LICON // 2,
                                   well_taps[pin].top - 120), MCON, MCON_SPACE)
        contact(canvas, centre, driver_y["vdd"], driver_y["vdd"], spans["vdd"])

    # Wire the keepers and capacitors
    for pin in range(3):
        name, inverted = f"trim{pin}", f"trim{pin}_n"
        pad = keepers[pin]["gates"][0]
        contact(canvas, snap(pad.left + (1700 if pin == 0 else 3100)), pad.center().y, driver_y[inverted], spans[inverted])
        contact(canvas, snap(drains[pin].center().x), drains[pin].center().y, driver_y[name], spans[name])
        pad = caps[pin]["gates"][0]
        contact(canvas, snap(pad.center().x), pad.center().y, driver_y[name], spans[name])

    # Drop nsel to its track, with a step to the right past the trim2 keeper's drain, which lies under the
    # straight path
    column, step = last["columns"][1], SHORT_GAP
    nsel_top, step_y = snap(column.center().x), driver_y["trim2"] + 700
    canvas.rect("met1", nsel_top - WIRE // 2, step_y - WIRE // 2, nsel_top + WIRE // 2, column.top)
    canvas.rect("met1", nsel_top - WIRE // 2, step_y - WIRE // 2, nsel_top + step + WIRE // 2, step_y + WIRE // 2)
    riser(canvas, db.Box(nsel_top + step - WIRE // 2, step_y - WIRE // 2, nsel_top + step + WIRE // 2, step_y + WIRE // 2),
          track["nsel"])

    # Land each pin on a met3 pad for the macro's strap
    ports = {"trim0": (keepers[0]["box"].left + 3950, -950), "trim1": (keepers[1]["box"].left + 4850, -200),
             "trim2": (keepers[2]["box"].left + 5050, -200)}
    pads = {}
    for net, (x, below) in ports.items():
        y = driver_y[net]
        pads[net] = canvas.rect("met3", x - 600, y + below, x + 600, y + below + 1200)
        canvas.cuts("via2", db.Box(x - 500, y - VIA2 // 2, x + 500, y + VIA2 // 2), VIA2, VIA2_SPACE)
        spans[net].append(x)

    # Draw the driver lines
    for net, xs in spans.items():
        line(canvas, min(xs), max(xs), driver_y[net])

    # Wire the tree's gates to the drivers
    gate_nets = [(pairs[index], ("trim0_n", "trim0_d")) for index in range(4)]
    gate_nets += [(upper, ("trim1_n", "trim1_d")), (lower, ("trim1_n", "trim1_d")), (last, ("trim2_d", "trim2_n"))]
    reach = {net: [] for net in levels if net.startswith("trim")}
    for device, nets in gate_nets:
        for gate, net in zip(device["gates"], nets):
            contact(canvas, snap(gate.center().x), gate.center().y, levels[net], reach[net])
    for pin in range(3):
        n = inverters[pin][0]
        reach[f"trim{pin}_n"].append(snap(n["columns"][0].center().x))
        reach[f"trim{pin}_d"].append(snap(n["columns"][2].center().x))
    for net, xs in reach.items():
        line(canvas, min(xs), max(xs), levels[net])

    # Wire the latch release: drain to nsel, gate to nd, source round its well tap to nin
    riser(canvas, latch["columns"][0], track["nsel"])
    riser(canvas, latch["gates"][0], track["nd"])
    latch_source = latch["columns"][1]
    jog_y = latch["gates"][0].top + 400
    canvas.rect("met1", latch_source.left, latch_source.bottom, latch_source.right, jog_y + WIRE)
    canvas.rect("met1", latch_source.left, jog_y, latch_nin_x + WIRE // 2, jog_y + WIRE)
    canvas.rect("met1", latch_nin_x - WIRE // 2, jog_y, latch_nin_x + WIRE // 2, track["nin"].top)
    via1(canvas, latch_nin_x, snap(track["nin"].center().y))

    # Give it its own n-well, tapped to vdd by a met2 line from the drivers' vdd line
    well_tap = tap_strip(canvas, db.Box(latch_vdd_x - TAP_HEIGHT // 2, ROW_Y, latch_vdd_x + TAP_HEIGHT // 2,
                                        latch["box"].top), "nsdm")
    canvas.rect("nwell", latch["box"].left - 300, ROW_Y - 400, well_tap.right + 180, latch["box"].top + 400)
    via1(canvas, latch_vdd_x, snap(well_tap.center().y))
    canvas.rect("met2", latch_vdd_x - WIRE // 2, snap(well_tap.center().y) - WIRE // 2, latch_vdd_x + WIRE // 2,
                driver_y["vdd"] + WIRE // 2)
    line(canvas, max(spans["vdd"]), latch_vdd_x, driver_y["vdd"])

    # Carry vdd up to the top edge
    canvas.rect("met2", vdd_x - WIRE // 2, driver_y["vdd"] - WIRE // 2, vdd_x + WIRE // 2, cell_top)

    # Label the ports
    canvas.label_tracks(track, ("nin", "nb", "nd", "S", "ncas"))
    canvas.label_rail("vss", rail)
    for net, box in pads.items():
        canvas.label(net, "met3", box)
    canvas.label("vdd", "met2", db.Box(vdd_x - WIRE // 2, cell_top - WIRE, vdd_x + WIRE // 2, cell_top))
    return canvas.cell


def draw_startup(layout):
    canvas = Canvas(layout, "zebias_startup")
    pull_up, sense, kick, timer, reset, release = (SIZES[name] for name in ("mpu", "msn", "mk", "mtc", "mtr", "release"))
    mdp, pull, detector = SIZES["mdp"], SIZES["mdn"], SIZES["detector"]
    if detector != SIZES["mdr"]:
        raise ValueError("MDIN and MDR share one diffusion, so they must be of one size")

    # Place the NMOS row: sense, kick, timer reset and the release inverter's nfet
    x, nmos = MARGIN, []
    for size in (sense, kick, reset, release):
        nmos.append(transistor(canvas, x, ROW_Y, nm(size["w"]), nm(size["l"])))
        x = nmos[-1]["box"].right + DEVICE_GAP
    sensor, kicker, resetter, release_n = nmos
    implant(canvas, "nsdm", [device["box"] for device in nmos])
    row_top = max(device["box"].top for device in nmos) + PAD_REACH
    order = ["nin", "nk", "byp", "nd", "ct"]
    track_y = row_top + 800
    tracks_top = track_y + (len(order) - 1) * TRACK_PITCH + WIRE

    # Place the detector's nfets beyond the row, under the tracks: MDN as one finger with nd at the left, then
    # room for the nin riser to MDP's gate, then MDIN and MDR on one shared vss column
    puller = transistor(canvas, x, ROW_Y, nm(pull["w"]), nm(pull["l"]))
    verticals = {"ct": 12200, "nd": 13000, "byp": 13800}
    nin_x = puller["box"].right + DEVICE_GAP
    if nin_x - verticals["byp"] < WIRE + 140:
        raise ValueError("the nin riser to MDP would touch the byp riser; move MDN to the right")
    pair = transistor(canvas, nin_x + DEVICE_GAP, ROW_Y, nm(detector["w"]), nm(detector["l"]), 2)
    implant(canvas, "nsdm", [puller["box"], pair["box"]])

    # Place the power-down nfets over the tracks: the keeper in a lower row with its gate pad down, a substrate
    # tap rail over it, and the pd inverter's nfet and the clamps in an upper row with their gate pads up. The
    # ramp capacitor stands beside both rows at the left. The timer clamp's drain lies under the ct riser and
    # the kick clamp's source under the sx riser.
    keeper, gate_cap, inverter, clamp = SIZES["keeper"], SIZES["trim_cap"], SIZES["inverter"], SIZES["clamp"]
    verticals = {"ct": 12200, "nd": 13000, "byp": 13800}
    edge_column = SD_END - CUT_TO_GATE - LICON // 2
    ramp = transistor(canvas, MARGIN, tracks_top + 250, nm(gate_cap["w"]), nm(gate_cap["l"]))
    holder = transistor(canvas, ramp["box"].right + DEVICE_GAP, tracks_top + 800, nm(keeper["w"]), nm(keeper["l"]), 1,
                        "bottom")
    ground_y = holder["box"].top + 400
    upper_y = ground_y + TAP_HEIGHT + 400
    pin_n = transistor(canvas, holder["box"].left + 1200, upper_y, nm(inverter["wn"]), nm(inverter["l"]))
    clamp_w, clamp_l = nm(clamp["w"]), nm(clamp["l"])
    timer_clamp = transistor(canvas, verticals["ct"] + edge_column - 2 * SD_END - clamp_l, upper_y, clamp_w, clamp_l)
    sx_x = snap(pair["gates"][0].center().x)
    clamps = transistor(canvas, sx_x - edge_column, upper_y, clamp_w, clamp_l)
    power_down = [ramp, holder, pin_n, timer_clamp, clamps]
    for device in power_down:
        implant(canvas, "nsdm", [device["box"]])

    # Place the pull-up, the timer source and the release pfet in the lower three rows of one n-well, with a
    # vdd tap above the pull-up and another above the release pfet
    pmos_y = max(device["box"].top for device in power_down) + 900 + PAD_REACH
    width = nm(pull_up["w"])
    pmos = transistor(canvas, MARGIN, pmos_y, width, nm(pull_up["l"]), 1, "bottom")
    cell_right = max(pmos["box"].right, x - DEVICE_GAP + 2000) + MARGIN
    tap_y = pmos_y + width + ENDCAP + 800
    supply = tap_rail(canvas, MARGIN, cell_right, tap_y, "nsdm")
    source_y = supply.top + 400 + PAD_REACH
    charger = transistor(canvas, MARGIN, source_y, nm(timer["w"]), nm(timer["l"]), 1, "bottom")
    release_y = charger["box"].top + 1200
    release_p = transistor(canvas, verticals["ct"] - SD_END - nm(release["l"]) // 2, release_y, nm(release["w"]),
                           nm(release["l"]), 1, "bottom")

    # Place the detector's pfet in the release row straight over its nfet, and its pull-up MDP in a fourth row
    # above the upper tap, with the drain straight over the sx riser
    inverter_p = transistor(canvas, pair["box"].left, release_y, nm(detector["w"]), nm(detector["l"]), 1, "bottom")

    # Place the pd inverter's pfet and the nd pull-up at the left of the release row, each with its gate over
    # the met2 line that brings it pd or pd_n from below
    parking = SIZES["mpp"]
    pd_x, pd_n_x = snap(holder["columns"][0].center().x), snap(pin_n["columns"][1].center().x)
    pin_p = transistor(canvas, pd_x - SD_END - nm(inverter["l"]) // 2, release_y, nm(inverter["wp"]), nm(inverter["l"]), 1,
                       "bottom")
    parker = transistor(canvas, pd_n_x - SD_END - nm(parking["l"]) // 2, release_y, nm(parking["w"]), nm(parking["l"]), 1,
                        "bottom")
    crown_y = release_p["box"].top + ENDCAP + 800
    crown = tap_rail(canvas, MARGIN, cell_right, crown_y, "nsdm")
    mdp_x = snap(pair["gates"][0].center().x) - SD_END - nm(mdp["l"]) - CUT_TO_GATE - LICON // 2
    sx_pull_up = transistor(canvas, mdp_x, crown.top + 400 + PAD_REACH, nm(mdp["w"]), nm(mdp["l"]), 1, "bottom")
    for device in (pmos, charger, release_p, inverter_p, sx_pull_up, pin_p, parker):
        implant(canvas, "psdm", [device["box"]])

    # Mark MDP low-threshold, since a standard pfet gated by nin barely conducts at -40 C
    marker = sx_pull_up["box"].enlarged(LVTN_MARGIN, LVTN_MARGIN)
    canvas.rect("lvtn", marker.left, marker.bottom, marker.right, marker.top)
    canvas.rect("nwell", MARGIN - 400, pmos_y - PAD_REACH - 400, cell_right + 400, sx_pull_up["box"].top + 400)

    # Stop the tracks in steps, so that ct, nd and byp can rise to the upper rows on met2 past the ends of
    # the tracks above them
    ends = {"nin": nin_x + WIRE // 2, "nk": snap(pmos["columns"][1].center().x) + 300, "byp": cell_right,
            "nd": verticals["nd"] + WIRE // 2, "ct": verticals["ct"] + WIRE // 2}
    track = tracks(canvas, order, MARGIN, ends, track_y)
    rail = tap_rail(canvas, MARGIN, cell_right, 0, "psdm")

    # Wire the NMOS row
    for device in nmos:
        drop(canvas, device["columns"][0], rail)
    riser(canvas, sensor["gates"][0], track["nin"])
    riser(canvas, sensor["columns"][1], track["nk"])
    riser(canvas, kicker["gates"][0], track["nk"])
    riser(canvas, kicker["columns"][1], track["nd"])
    riser(canvas, resetter["gates"][0], track["nk"])
    riser(canvas, resetter["columns"][1], track["ct"])
    riser(canvas, release_n["gates"][0], track["ct"])
    riser(canvas, release_n["columns"][1], track["byp"])

    # Wire the pull-up's source and drain
    source, drain = pmos["columns"]
    canvas.rect("met1", source.left, source.bottom, source.right, supply.top)
    riser(canvas, drain, track["nk"])

    # Raise ct, nd and byp on met2 over the pull-up
    lift = {}
    for net, x in verticals.items():
        bottom = track[net].bottom
        top = {"ct": release_p["gates"][0].top, "nd": charger["gates"][0].top, "byp": release_p["box"].top}[net]
        lift[net] = canvas.rect("met2", x - WIRE // 2, bottom, x + WIRE // 2, top)

    # Wire the timer source: drain to ct, gate to nd, and source on vdd from one tap rail to the other
    drain, source = charger["columns"]
    body_y = snap(drain.center().y)
    canvas.rect("met2", drain.center().x - WIRE // 2, body_y - WIRE // 2, verticals["ct"], body_y + WIRE // 2)
    via1(canvas, snap(drain.center().x), body_y)
    via1(canvas, verticals["nd"], snap(charger["gates"][0].center().y))
    canvas.rect("met1", source.left, supply.bottom, source.right, crown.top)

    # Wire the release pfet: gate to ct, drain to byp, source up to its tap rail
    source, drain = release_p["columns"]
    via1(canvas, verticals["ct"], snap(release_p["gates"][0].center().y))
    drain_y = snap(drain.center().y)
    canvas.rect("met2", drain.center().x - WIRE // 2, drain_y - WIRE // 2, verticals["byp"] + WIRE // 2, drain_y + WIRE // 2)
    via1(canvas, snap(drain.center().x), drain_y)
    climb(canvas, source, crown)

    # Wire MDN: nin on its gate, and nd on its left column alone
    nd_column, sx_column = puller["columns"]
    riser(canvas, puller["gates"][0], track["nin"])
    riser(canvas, nd_column, track["nd"])

    # Join sx and sxb over the pair on met2, under the nin track, with sxb run on past MDR to its own riser
    sxb_column, vss_column, ct_column = pair["columns"]
    sx_pad, sxb_pad = pair["gates"]
    sx_x, sxb_x = snap(sx_pad.center().x), snap(sxb_column.center().x)
    sx_y = snap(sx_pad.top) + 550
    sxb_y = sx_y + TRACK_PITCH
    sx_column_x = snap(sx_column.center().x)
    canvas.rect("met1", sx_column_x - WIRE // 2, sx_column.bottom, sx_column_x + WIRE // 2, sx_y + WIRE // 2)
    join(canvas, sx_column_x, sx_x, sx_y)
    sxb_gate_x = snap(sxb_pad.center().x)
    ct_x = snap(ct_column.center().x)
    sxb_riser_x = ct_x + TRACK_PITCH
    canvas.rect("met1", sxb_x - WIRE // 2, sxb_column.bottom, sxb_x + WIRE // 2, sxb_y + WIRE // 2)
    canvas.rect("met1", sxb_gate_x - WIRE // 2, sxb_pad.bottom, sxb_gate_x + WIRE // 2, sxb_y + WIRE // 2)
    line(canvas, sxb_x, sxb_riser_x, sxb_y)
    for x in (sxb_x, sxb_gate_x, sxb_riser_x):
        via1(canvas, x, sxb_y)
    drop(canvas, vss_column, rail)

    # Take MDR's drain over to ct on met1 under the byp riser
    canvas.rect("met1", verticals["ct"] - WIRE // 2, track["ct"].bottom, ct_x + WIRE // 2, track["ct"].top)
    canvas.rect("met1", ct_x - WIRE // 2, ct_column.bottom, ct_x + WIRE // 2, track["ct"].top)
    via1(canvas, verticals["ct"], snap(track["ct"].center().y))

    # Raise sx and sxb on met1 past the tracks, then on met2 to the detector's pfets. The sxb riser stands
    # beyond MDR, and MDIP takes vdd on its left column, to keep sxb away from sx. Their coupling holds sx at
    # the inverter's trip and slows the re-arm at ss_cold.
    lift_y = track["byp"].top + 330
    for x, bottom in ((sx_x, sx_pad.bottom), (sxb_riser_x, sxb_y - WIRE // 2)):
        canvas.rect("met1", x - WIRE // 2, bottom, x + WIRE // 2, lift_y + WIRE // 2)
        via1(canvas, x, lift_y)
    supply_column, output_column = inverter_p["columns"]
    output_x, output_y = snap(output_column.center().x), snap(output_column.center().y)
    sxb_lift = canvas.rect("met2", sxb_riser_x - WIRE // 2, lift_y - WIRE // 2, sxb_riser_x + WIRE // 2,
                           output_y + WIRE // 2)
    canvas.rect("met2", output_x - WIRE // 2, output_y - WIRE // 2, sxb_riser_x + WIRE // 2, output_y + WIRE // 2)
    via1(canvas, output_x, output_y)
    via1(canvas, sx_x, snap(inverter_p["gates"][0].center().y))
    climb(canvas, supply_column, crown)

    # Wire MDP: gate to nin, source down to the upper tap, drain to the top of the sx riser
    source, drain = sx_pull_up["columns"]
    gate_y = snap(sx_pull_up["gates"][0].center().y)
    canvas.rect("met1", nin_x - WIRE // 2, track["nin"].bottom, nin_x + WIRE // 2, lift_y + WIRE // 2)
    via1(canvas, nin_x, snap(track["nin"].center().y))
    via1(canvas, nin_x, lift_y)
    canvas.rect("met2", nin_x - WIRE // 2, lift_y - WIRE // 2, nin_x + WIRE // 2, gate_y + WIRE // 2)
    via1(canvas, nin_x, gate_y)
    drop(canvas, source, crown)
    drain_y = snap(drain.center().y)
    sx_lift = canvas.rect("met2", sx_x - WIRE // 2, lift_y - WIRE // 2, sx_x + WIRE // 2, drain_y + WIRE // 2)
    via1(canvas, sx_x, drain_y)

    # Draw the timer capacitor over the NMOS row, its bottom plate tied to the vss rail beside it
    side = nm(SIZES["ctm"]["w"])
    tie = stack(canvas, MARGIN, 0, "met3")
    cap = canvas.rect("capm", tie.right + 250, tie.bottom + PLATE_MARGIN, tie.right + 250 + side, tie.bottom + PLATE_MARGIN + side)
    canvas.cuts("via3", cap.enlarged(-300, -300), VIA3, VIA3_SPACE)
    plate = canvas.rect("met4", cap.left + 200, cap.bottom + 200, cap.right - 200, cap.top - 200)
    canvas.rect("met3", MARGIN, 0, cap.right + PLATE_MARGIN, cap.top + PLATE_MARGIN)

    # Take the top plate to ct on met4, landing at the foot of the ct riser
    ct_y = snap(track["ct"].center().y)
    landing = canvas.rect("met3", verticals["ct"] - 300, ct_y - 250, verticals["ct"] + 300, ct_y + 750)
    canvas.rect("met2", verticals["ct"] - 250, ct_y - 250, verticals["ct"] + 250, ct_y + 250)
    via2_at(canvas, verticals["ct"], ct_y)
    canvas.cuts("via3", db.Box(landing.left, ct_y + 250, landing.right, landing.top).enlarged(-100, -100), VIA3, VIA3_SPACE)
    canvas.rect("met4", plate.right - 1200, ct_y + 150, landing.right, landing.top)

    # Tie the tap rail between the power-down rows to the bottom rail with a strip beside the detector
    ground = tap_rail(canvas, ramp["box"].right + 300, pmos["columns"][1].left - 400, ground_y, "psdm")
    ground_x = snap((pair["box"].right + pmos["columns"][1].left) // 2)
    canvas.rect("met1", ground_x - WIRE // 2, rail.bottom, ground_x + WIRE // 2, ground.top)

    # Tie both columns of the ramp capacitor across its body to the tap rail
    canvas.rect("met1", ramp["columns"][0].left, ground.bottom, ground.left + TAP_HEIGHT, ground.top)

    # Run pd on a met1 line over the gates of the upper row and the ramp capacitor
    upper_pads = [pad for device in (pin_n, timer_clamp, clamps) for pad in device["gates"]]
    line_y = max(pad.top for pad in upper_pads) + 140
    port_x = snap(clamps["columns"][1].center().x)
    pd_line = canvas.rect("met1", ramp["gates"][0].left, line_y, port_x + 500, line_y + WIRE)
    pd_y = snap(pd_line.center().y)
    for pad in upper_pads + ramp["gates"]:
        climb(canvas, pad, pd_line)

    # Take the pull-up's gate to pd
    gate = pmos["gates"][0]
    climb(canvas, pd_line, gate)

    # Wire the upper row: sources down to the tap rail, and drains to ct and nk
    climb(canvas, holder["columns"][1], ground)
    for column in (pin_n["columns"][0], timer_clamp["columns"][0], clamps["columns"][0]):
        drop(canvas, column, ground)
    via1(canvas, verticals["ct"], snap(timer_clamp["columns"][1].center().y))
    nk_column = clamps["columns"][1]
    canvas.rect("met1", nk_column.left, nk_column.bottom, pmos["columns"][1].right, nk_column.top)

    # Run pd from the keeper's drain and pd_n from its gate up to the release row on met2
    bridge(canvas, pd_x, snap(holder["columns"][0].center().y), snap(pin_p["gates"][0].center().y), body_y)
    via1(canvas, pd_x, pd_y)
    pd_n_line = bridge(canvas, pd_n_x, snap(holder["gates"][0].center().y), snap(parker["gates"][0].center().y), body_y)
    via1(canvas, pd_n_x, snap(pin_n["columns"][1].center().y))

    # Wire the release row's pfets: sources up to the upper tap, the inverter's drain across to the nd
    # pull-up's gate, and the pull-up's drain down over the timer source to its gate, which is nd
    for device in (pin_p, parker):
        climb(canvas, device["columns"][0], crown)
    output, parker_gate = pin_p["columns"][1], parker["gates"][0]
    canvas.rect("met1", output.left, parker_gate.bottom, output.right, output.top)
    canvas.rect("met1", output.left, parker_gate.bottom, parker_gate.right, parker_gate.top)
    drop(canvas, parker["columns"][1], charger["gates"][0])

    # Land pd on a met3 pad over the kick clamp, clear of the sx riser, for the macro's strap
    canvas.rect("met2", port_x - 500, pd_y - WIRE // 2, port_x + 500, pd_y + WIRE // 2)
    canvas.cuts("via1", db.Box(port_x - 400, pd_y - VIA1 // 2, port_x + 400, pd_y + VIA1 // 2), VIA1, VIA1_SPACE)
    canvas.cuts("via2", db.Box(port_x - 400, pd_y - VIA2 // 2, port_x + 400, pd_y + VIA2 // 2), VIA2, VIA2_SPACE)
    pd_pad = canvas.rect("met3", port_x - 600, pd_y - 600, port_x + 600, pd_y + 600)

    # Label the ports, and name nk, ct, sx, sxb and pd_n for probes
    canvas.label_tracks(track, ("nin", "nd"))
    canvas.label("byp", "met2", db.Box(track["byp"].right - WIRE, track["byp"].bottom, track["byp"].right, track["byp"].top))
    canvas.label_rail("vdd", supply)
    canvas.label_rail("vss", rail)
    canvas.name("nk", "met2", track["nk"])
    canvas.name("ct", "met2", track["ct"])
    canvas.name("sx", "met2", sx_lift)
    canvas.name("sxb", "met2", sxb_lift)
    canvas.label("pd", "met3", pd_pad)
    canvas.name("pd_n", "met2", pd_n_line)
    return canvas.cell


def draw_filter(layout):
    canvas = Canvas(layout, "zebias_filter")
    string, rf, cf = SIZES["string"], SIZES["rf"], SIZES["cf"]
    body_y = 5500

    # Place the string with a dummy at each side, and RF beside it
    string_width, string_length = nm(string["w"]), nm(string["l"])
    chain = resistor_array(canvas, MARGIN, body_y, string_width, string_length, string["segments"] + 2)
    string_right = MARGIN + (len(chain) - 1) * (string_width + RES_GAP) + string_width
    rf_width, rf_length = nm(rf["w"]), share(rf["l"], rf["segments"], "RF segment length")
    rf_x = string_right + 3000
    feed = resistor_array(canvas, rf_x, body_y, rf_width, rf_length, rf["segments"])
    rf_right = rf_x + (len(feed) - 1) * (rf_width + RES_GAP) + rf_width

    # Place CF as an array of equal units on one bottom plate
    count = cf["array"]
    side_x, side_y = share(cf["w"], count, "CF unit width"), share(cf["l"], count, "CF unit length")
    cap_x, cap_y = rf_right + 4500, 4500
    span_x, span_y = count * side_x + (count - 1) * CAPM_GAP, count * side_y + (count - 1) * CAPM_GAP
    for column in range(count):
        for row in range(count):
            x, y = cap_x + column * (side_x + CAPM_GAP), cap_y + row * (side_y + CAPM_GAP)
            canvas.rect("capm", x, y, x + side_x, y + side_y)
            canvas.cuts("via3", db.Box(x + 300, y + 300, x + side_x - 300, y + side_y - 300), VIA3, VIA3_SPACE)
    top_plate = canvas.rect("met4", cap_x + 200, cap_y + 200, cap_x + span_x - 200, cap_y + span_y - 200)
    canvas.rect("met3", cap_x - PLATE_MARGIN, 1400, cap_x + span_x + PLATE_MARGIN, cap_y + span_y + PLATE_MARGIN)
    cell_right = cap_x + span_x + PLATE_MARGIN + MARGIN
    rail = tap_rail(canvas, MARGIN, cell_right, 0, "psdm")

    # Tie the bottom plate down to the vss rail, well clear of the capm edge
    plate_feed = db.Box(cap_x, 1600, cap_x + span_x, 2800)
    canvas.rect("met1", plate_feed.left, rail.bottom, plate_feed.right, plate_feed.top)
    canvas.rect("met2", plate_feed.left, plate_feed.bottom, plate_feed.right, plate_feed.top)
    canvas.cuts("via1", plate_feed.enlarged(-150, -150), VIA1, VIA1_SPACE)
    canvas.cuts("via2", plate_feed.enlarged(-150, -150), VIA2, VIA2_SPACE)

    # Wire the string from nb up to S, and its dummies to vss
    active = chain[1:-1]
    links, far_end, _ = series(canvas, active, 0)
    for dummy in (chain[0], chain[-1]):
        tie_dummy(canvas, dummy)
        drop(canvas, dummy[0], rail)

    # Wire RF from the tap to ng, starting on the side where the tap link lies
    tap = string["tap"]
    tap_side = 1 if tap % 2 else 0
    tap_link = links[tap - 1]
    _, rf_end, rf_end_side = series(canvas, feed, tap_side)
    start = feed[0][tap_side]
    if tap_side:
        route_y = max(chain[0][1].top, feed[0][1].top) + 1000
    else:
        route_y = min(chain[0][0].bottom, feed[0][0].bottom) - 1000
    for box in (tap_link, start):
        x = snap(box.center().x)
        y = snap(box.center().y)
        via1(canvas, x, y)
        canvas.rect("met2", x - WIRE // 2, min(y - WIRE // 2, route_y), x + WIRE // 2, max(y + WIRE // 2, route_y + WIRE))
    canvas.rect("met2", snap(tap_link.center().x) - WIRE // 2, route_y, snap(start.center().x) + WIRE // 2, route_y + WIRE)

    # Carry ng up to met4 and over to the top plate
    end_x = snap(rf_end.center().x) - 600
    end_y = rf_end.top + 400 if rf_end_side else rf_end.bottom - 1600
    ng = stack(canvas, end_x, end_y, "met4")
    canvas.rect("met1", rf_end.left, min(rf_end.bottom, ng.bottom), rf_end.right, max(rf_end.top, ng.top))
    strap_y = ng.bottom
    canvas.rect("met4", ng.left, strap_y, top_plate.left + 1200, strap_y + 1200)
    canvas.rect("met4", top_plate.left, min(strap_y, top_plate.bottom), top_plate.left + 1200, max(strap_y + 1200, top_plate.top))

    # Place the fast path over the top of the string, with the follower's gate pad over the tap three
    # segments under S
    bypass, switch, follower = SIZES["mb_filter"], SIZES["msw"], SIZES["mf"]
    gate_link = links[string["segments"] - 4]
    if (string["segments"] - 4) % 2:
        raise ValueError("the follower's tap must lie on a top link")
    track_y = snap(gate_link.top + 650)
    order = ["byp", "vdd", "nt", "ng"]
    fast_y = track_y + (len(order) - 1) * TRACK_PITCH + WIRE + 400 + PAD_REACH
    follower_x = snap(gate_link.center().x) - nm(follower["l"]) // 2 - SD_END
    drive = transistor(canvas, follower_x, fast_y, nm(follower["w"]), nm(follower["l"]), 1, "bottom")
    switch_width = 2 * (SHORT_GAP + LICON + 60) + nm(switch["l"])
    closer = transistor(canvas, follower_x - DEVICE_GAP - switch_width, fast_y, nm(switch["w"]), nm(switch["l"]), 1,
                        "bottom", SHORT_GAP)
    bypass_width = 4 * (SHORT_GAP + LICON + 60) + 2 * nm(bypass["l"]) + (2 * SHORT_GAP + LICON)
    shunt = transistor(canvas, closer["box"].left - DEVICE_GAP - bypass_width, fast_y, share(bypass["w"], 2, "MB finger width"),
                       nm(bypass["l"]), 2, "bottom", SHORT_GAP)
    implant(canvas, "nsdm", [device["box"] for device in (shunt, closer, drive)])

    # Tap the substrate beside them on the string's right dummy, since the rail lies beyond latch-up reach
    dummy_x = snap(chain[-1][1].center().x)
    well_tie = tap_strip(canvas, db.Box(dummy_x - TAP_HEIGHT // 2, fast_y, dummy_x + TAP_HEIGHT // 2, fast_y + nm(follower["w"]) + 2000), "psdm")
    canvas.rect("met1", dummy_x - WIRE // 2, chain[-1][1].top - 400, dummy_x + WIRE // 2, well_tie.bottom)

    # Run the fast path's tracks under it; byp and vdd go on to the right edge, and nt starts on the tap's riser
    shunt_columns, shunt_gates = shunt["columns"], shunt["gates"]
    tap_x = snap(tap_link.center().x)
    rf_x = snap(rf_end.center().x)
    spans = {"byp": (shunt["box"].left, cell_right), "vdd": (closer["box"].left, cell_right),
             "nt": (tap_x - WIRE // 2, snap(shunt_columns[2].center().x) + 300),
             "ng": (shunt["box"].left, rf_x + WIRE // 2)}
    fast = {net: canvas.rect("met2", spans[net][0], track_y + index * TRACK_PITCH, spans[net][1],
                             track_y + index * TRACK_PITCH + WIRE) for index, net in enumerate(order)}
    canvas.rect("met2", rf_x - WIRE // 2, fast["ng"].bottom, rf_x + WIRE // 2, ng.bottom + 300)

    # Wire the bypass across RF, the drain switch and the follower
    for column in (shunt_columns[0], shunt_columns[2]):
        riser(canvas, column, fast["nt"])
    riser(canvas, shunt_columns[1], fast["ng"])
    for pad in shunt_gates + closer["gates"]:
        riser(canvas, pad, fast["byp"])
    riser(canvas, closer["columns"][0], fast["vdd"])
    riser(canvas, drive["columns"][1], fast["ng"])
    bridge_y = closer["box"].top + 300
    for column in (closer["columns"][1], drive["columns"][0]):
        x = snap(column.center().x)
        canvas.rect("met1", x - WIRE // 2, column.bottom, x + WIRE // 2, bridge_y + WIRE)
    canvas.rect("met1", snap(closer["columns"][1].center().x) - WIRE // 2, bridge_y,
                snap(drive["columns"][0].center().x) + WIRE // 2, bridge_y + WIRE)
    gate_x = snap(gate_link.center().x)
    canvas.rect("met1", gate_x - WIRE // 2, gate_link.bottom, gate_x + WIRE // 2, drive["gates"][0].top)

    # Place the power-down clamp above CF, beside the ng strap, with ng on a via stack into the strap
    clamp_size = SIZES["mgc"]
    tie = stack(canvas, top_plate.left, fast["vdd"].top + 600, "met4")
    clamp = transistor(canvas, tie.right + 600, tie.bottom + 100, nm(clamp_size["w"]), nm(clamp_size["l"]))
    implant(canvas, "nsdm", [clamp["box"]])
    drain, source = clamp["columns"]
    canvas.rect("met1", tie.left, drain.bottom, drain.right, drain.top)

    # Tap the substrate beside it, and tie the tap and its source down to the bottom plate of CF on a met3 tab
    box = clamp["box"]
    clamp_tap = tap_strip(canvas, db.Box(box.right + 300, box.bottom, box.right + 300 + TAP_HEIGHT, box.top), "psdm")
    canvas.rect("met1", source.left, source.bottom, clamp_tap.right, source.top)
    tab_x, tab_y = snap(clamp_tap.center().x), snap(clamp_tap.center().y)
    canvas.rect("met3", tab_x - 300, cap_y + span_y + PLATE_MARGIN - 300, tab_x + 300, tab_y + 300)
    canvas.rect("met2", tab_x - 200, tab_y - 300, tab_x + 200, tab_y + 300)
    via1(canvas, tab_x, tab_y)
    via2_at(canvas, tab_x, tab_y)

    # Land pd on a met3 pad over the clamp's gate, for the macro's strap
    gate = clamp["gates"][0]
    gate_x, gate_y = snap(gate.center().x), snap(gate.center().y)
    canvas.rect("met2", gate.left, gate_y - WIRE // 2, gate.right, gate_y + WIRE // 2)
    via1(canvas, gate_x, gate_y)
    via2_at(canvas, gate_x, gate_y)
    pd_pad = canvas.rect("met3", gate_x - 600, gate_y - 600, gate_x + 600, gate_y + 600)

    # Label the ports
    canvas.label("pd", "met3", pd_pad)
    canvas.label("nb", "met1", active[0][0])
    canvas.label("S", "met1", far_end)
    canvas.label("ng", "met4", db.Box(top_plate.left, top_plate.bottom, top_plate.left + 1200, top_plate.bottom + 1200))
    canvas.label_rail("vss", rail)
    for net in ("byp", "vdd"):
        canvas.label(net, "met2", db.Box(cell_right - WIRE, fast[net].bottom, cell_right, fast[net].top))
    canvas.name("nt", "met2", fast["nt"])
    return canvas.cell


def draw_sinks(layout):
    canvas = Canvas(layout, "zebias_sinks")
    ms, msc = SIZES["ms"], SIZES["msc"]
    if ms["units"] % 4 or msc["fingers"] % 4:
        raise ValueError("MS needs a multiple of four units and MSC a multiple of four fingers")

    # Place MS1 and MS2 as drain-sharing pairs, A B B A, in one diffusion with a dummy at each end
    pairs = ["ms1", "ms2", "ms2", "ms1"] * (ms["units"] // 4)
    roles = ["dummy"] + [role for pair in pairs for role in (pair, pair)] + ["dummy"]
    left = MARGIN + 600
    row = transistor(canvas, left, ROW_Y, share(ms["w"], ms["units"], "MS unit width"), nm(ms["l"]), len(roles))

    # Place MSC1 and MSC2 beside them as two-finger devices, A B B A, each with its drain in the middle
    finger = share(msc["w"], msc["fingers"], "MSC finger width")
    x, cascodes = row["box"].right + DEVICE_GAP, []
    for role in ["msc1", "msc2", "msc2", "msc1"] * (msc["fingers"] // 4):
        device = transistor(canvas, x, ROW_Y, finger, nm(msc["l"]), 2)
        cascodes.append((role, device))
        x = device["box"].right + DEVICE_GAP
    devices = [row] + [device for _, device in cascodes]
    implant(canvas, "nsdm", [device["box"] for device in devices])

    # Run the met2 tracks above the row and the tap rail below it
    cell_right = x - DEVICE_GAP + MARGIN
    row_top = max(device["box"].top for device in devices) + PAD_REACH
    track = tracks(canvas, ["ns1", "ns2", "ng", "ncas", "out1", "out2"], MARGIN, cell_right, row_top + 800)
    rail = tap_rail(canvas, MARGIN, cell_right, 0, "psdm")

    # Wire the matched row, with vss on the odd columns and each pair's drain between them
    columns, gates = row["columns"], row["gates"]
    for index, column in enumerate(columns):
        if index % 2 or index in (0, len(columns) - 1):
            drop(canvas, column, rail)
        else:
            riser(canvas, column, track["ns1" if roles[index] == "ms1" else "ns2"])
    for index, role in enumerate(roles):
        if role != "dummy":
            riser(canvas, gates[index], track["ng"])
            continue

        # Strap a dummy gate to its outer column only, since a met1 block over the whole dummy
        # would be wide metal, which needs 0.28 um to the next gate pad
        gate, outer = gates[index], columns[0 if index == 0 else -1]
        canvas.rect("met1", outer.left, outer.bottom, outer.right, gate.top)
        canvas.rect("met1", min(outer.left, gate.left), gate.bottom, max(outer.right, gate.right), gate.top)

    # Wire the cascodes
    for role, device in cascodes:
        source, drain, other = device["columns"]
        ns = track["ns1" if role == "msc1" else "ns2"]
        riser(canvas, source, ns)
        riser(canvas, other, ns)
        riser(canvas, drain, track["out1" if role == "msc1" else "out2"])
        for gate in device["gates"]:
            riser(canvas, gate, track["ncas"])

    # Label the ports
    canvas.label_tracks(track, ("out1", "out2", "ng", "ncas"))
    canvas.label_rail("vss", rail)
    return canvas.cell


def draw_mirror(layout):
    canvas = Canvas(layout, "zebias_mirror")
    mirror = SIZES["mirror"]
    if mirror["fingers"] % 8:
        raise ValueError("the mirror needs fingers in multiples of eight, so that each row holds whole ABCD DCBA blocks")
    width, length = nm(mirror["w"]), nm(mirror["l"])

    # Order the drain pairs of MP0, MP1, MP3 and MP4 as ABCD DCBA blocks, which are symmetric about the row centre
    order = ["nd", "nin", "S", "ncas"]
    pairs = (order + order[::-1]) * (mirror["fingers"] // 8)
    count = 2 * len(pairs) + 2

    # Place two equal rows with their gate pads facing the tracks between them
    ring_x = ring_y = WELL_MARGIN
    row_x = ring_x + TAP_HEIGHT + RING_GAP
    lower = transistor(canvas, row_x, ring_y + TAP_HEIGHT + RING_GAP, width, length, count, "top")
    track_y = lower["box"].top + PAD_REACH + 400
    tracks_top = track_y + (len(order) - 1) * TRACK_PITCH + WIRE
    upper = transistor(canvas, row_x, tracks_top + 400 + PAD_REACH, width, length, count, "bottom")
    for row in (lower, upper):
        implant(canvas, "psdm", [row["box"]])

    # Close the n-tap ring around both rows
    ring_right = lower["box"].right + RING_GAP + TAP_HEIGHT
    ring_top = upper["box"].top + RING_GAP + TAP_HEIGHT
    bottom = tap_rail(canvas, ring_x, ring_right, ring_y, "nsdm")
    top = tap_rail(canvas, ring_x, ring_right, ring_top - TAP_HEIGHT, "nsdm")
    sides = [tap_strip(canvas, db.Box(x, bottom.top, x + TAP_HEIGHT, top.bottom), "nsdm") for x in (ring_x, ring_right - TAP_HEIGHT)]
    for side in sides:
        for rail in (bottom, top):
            y = rail.top if rail is bottom else rail.bottom
            canvas.rect("li", side.left + 40, y - 80, side.right - 40, y + 80)

    # Tap the well between the rows too, since the far edge of each row lies beyond the 15 um latch-up reach of
    # the ring. The tap stays on li, so that the risers can cross it on met1.
    middle_y = snap((track_y + tracks_top - TAP_HEIGHT) // 2)
    middle = tap_strip(canvas, db.Box(sides[0].right, middle_y, sides[1].left, middle_y + TAP_HEIGHT), "nsdm", metal=False)
    for x in (sides[0].right, sides[1].left):
        canvas.rect("li", x - 80, middle.bottom, x + 80, middle.top)

    cell_right, cell_top = ring_right + WELL_MARGIN, ring_top + WELL_MARGIN
    canvas.rect("nwell", 0, 0, cell_right, cell_top)
    track = tracks(canvas, order, 0, cell_right, track_y)

    # Wire both rows: sources and dummies to the ring, drains and gates to the tracks
    for row, rail in ((lower, bottom), (upper, top)):
        columns, gates = row["columns"], row["gates"]
        strap = drop if rail is bottom else climb
        for column in columns[1::2] + [columns[0], columns[-1]]:
            strap(canvas, column, rail)
        for index, net in enumerate(pairs):
            riser(canvas, columns[2 * index + 2], track[net])
        for gate in gates[1:-1]:
            riser(canvas, gate, track["nd"])

        # Tie each dummy gate to its outer column with a bent strip, since a plate over the whole dummy would
        # be wide metal and need 0.28 um to the next gate pad
        for outer, gate in ((columns[0], gates[0]), (columns[-1], gates[-1])):
            canvas.rect("met1", outer.left, min(outer.bottom, gate.bottom), outer.right, max(outer.top, gate.top))
            canvas.rect("met1", min(outer.left, gate.left), gate.bottom, max(outer.right, gate.right), gate.top)

    # Label the ports
    canvas.label_tracks(track, order)
    canvas.label_rail("vdd", bottom)
    return canvas.cell


# The macro

LEAF_GAP = 2000       # between leaf cells
LEAF_X = 6000         # left edge of the leaf column, right of the bus channel
BUS, BUS_PITCH = 400, 800
BUSES = ["out1", "out2", "nb", "S", "ncas", "nin", "nd"]  # met3 buses of the left channel, from the edge in
PAD = 2000            # the output pins, met3 under met4
SPINE = 1600          # the vss spine and the vdd strap, on met4
STRAP_STACKS = 6      # stacks from the mirror's top ring rail up to the vdd strap
CAPM_REACH = 1400     # capm to unrelated met3
CAPM_SPACE = 900      # between capm plates
CF_VDD_GAP = 3000     # ng top plates to the vdd strap
FEED_BYP = 280        # byp's met2 riser at the right edge, beside the filter's vdd feed
PD_STRAP = 900        # the pd strap on met4, 0.3 um from the vss spine and 0.4 um from the wide CF top plates


def shape_at(cell, metal, x, y):
    """The largest drawn box of metal in cell that holds the point (x, y), in the cell's own coordinates."""
    layer = cell.layout().layer(*LAYERS[metal])
    found = [shape.box for shape in cell.shapes(layer).each() if shape.is_box() and shape.box.contains(db.Point(x, y))]
    if not found:
        raise ValueError(f"{cell.name}: no {metal} at ({x}, {y})")
    return max(found, key=lambda box: box.area())


def port(cell, net):
    """The drawn box of a labelled port: the largest metal box under its label."""
    for metal in ("met1", "met2", "met3", "met4"):
        layer = cell.layout().layer(LAYERS[metal][0], TEXT)
        for shape in cell.shapes(layer).each():
            if shape.is_text() and shape.text_string == net:
                return metal, shape_at(cell, metal, shape.text_pos.x, shape.text_pos.y)
    raise ValueError(f"{cell.name}: no port {net}")


class Placed:
    """A leaf placed in the macro with its bounding box's lower left corner at (x, y)."""

    def __init__(self, top, leaf, x, y):
        self.leaf, box = leaf, leaf.bbox()
        self.shift = db.Trans(x - box.left, y - box.bottom)
        top.insert(db.CellInstArray(leaf.cell_index(), self.shift))
        self.box = box.transformed(self.shift)

    def port(self, net):
        return port(self.leaf, net)[1].transformed(self.shift)

    def shape(self, metal, x, y):
        """The largest box of metal in the leaf at the macro's point (x, y)."""
        point = self.shift.inverted() * db.Point(x, y)
        return shape_at(self.leaf, metal, point.x, point.y).transformed(self.shift)


def spur(canvas, bus, track, right):
    """A met2 spur from a met3 bus to a track or port at the track's height, with its via2 on the bus."""
    y = snap(track.center().y)
    canvas.rect("met2", bus.left, y - WIRE // 2, right, y + WIRE // 2)
    via2_at(canvas, snap(bus.center().x), y)
    return y


def pad(canvas, x, y, met3_top):
    """An output pin: met4 over met3 with a via3 array, met3 reaching up to met3_top."""
    canvas.rect("met3", x, y, x + PAD, met3_top)
    canvas.cuts("via3", db.Box(x, y, x + PAD, y + PAD).enlarged(-150, -150), VIA3, VIA3_SPACE)
    return canvas.rect("met4", x, y, x + PAD, y + PAD)


def snap_10(value):
    return value - value % 10


def narrow_stack(canvas, box, bottom_metal):
    """Vias from bottom_metal up to met4 in a box narrower than a stack, with met2 and met3 pads."""
    metals = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": ("via1", VIA1), "met2": ("via2", VIA2), "met3": ("via3", VIA3)}
    for metal in metals[metals.index(bottom_metal):3]:
        if metal != "met1":
            canvas.rect(metal, box.left, box.bottom, box.right, box.top)
        cut, size = cuts[metal]
        x, y = snap(box.center().x) - size // 2, snap(box.center().y) - size // 2
        canvas.rect(cut, x, y, x + size, y + size)


def draw_macro(layout):
    leaves = {draw.__name__[5:]: draw(layout) for draw in (draw_core, draw_mirror, draw_startup, draw_filter, draw_sinks)}
    canvas = Canvas(layout, "zebias")
    top = canvas.cell

    # Stack the leaves from the bottom: filter, sinks, core, and the mirror with the start-up to its right, placed so
    # that their nd tracks line up
    filter_ = Placed(top, leaves["filter"], LEAF_X, PAD + 1000)
    sinks = Placed(top, leaves["sinks"], LEAF_X, filter_.box.top + LEAF_GAP)
    core = Placed(top, leaves["core"], LEAF_X, sinks.box.top + LEAF_GAP)
    mirror = Placed(top, leaves["mirror"], LEAF_X, core.box.top + LEAF_GAP)
    nd_rise = mirror.port("nd").bottom - port(leaves["startup"], "nd")[1].bottom
    startup = Placed(top, leaves["startup"], mirror.box.right + LEAF_GAP, nd_rise + leaves["startup"].bbox().bottom)

    # Run one met3 bus for each inter-block net up the left channel, with a met2 spur into each leaf's port
    ends = {
        "out1": [sinks.port("out1")], "out2": [sinks.port("out2")],
        "nb": [filter_.port("nb"), core.port("nb")], "S": [filter_.port("S"), core.port("S"), mirror.port("S")],
        "ncas": [sinks.port("ncas"), core.port("ncas"), mirror.port("ncas")],
        "nin": [core.port("nin"), mirror.port("nin")], "nd": [core.port("nd"), mirror.port("nd")],
    }
    lows, highs = {}, {}
    for index, net in enumerate(BUSES):
        x = index * BUS_PITCH
        bus = db.Box(x, 0, x + BUS, 0)
        heights = []
        for end in ends[net]:
            if end.height() > 4 * WIRE:
                # A resistor head of the filter, on met1: enter it on a via1 off its centre, nb above and S below
                y = snap(end.center().y) + (400 if net == "nb" else -400)
                heights.append(spur(canvas, bus, db.Box(end.left, y - WIRE // 2, end.right, y + WIRE // 2), end.right))
                via1(canvas, snap(end.center().x), y)
            else:
                heights.append(spur(canvas, bus, end, end.left + WIRE))
        lows[net], highs[net] = min(heights) - BUS // 2, max(heights) + BUS // 2
        canvas.rect("met3", x, lows[net], x + BUS, highs[net])

    # Bring the outputs down to their pins at the bottom edge; iout2 jogs over the iout1 pin
    iout1 = pad(canvas, 0, 0, PAD)
    canvas.rect("met3", 0, 0, BUS, lows["out1"])
    jog = PAD + 300
    iout2 = pad(canvas, PAD + 500, 0, jog + BUS)
    canvas.rect("met3", BUS_PITCH, jog, 2 * PAD + 500, jog + BUS)
    canvas.rect("met3", BUS_PITCH, jog, BUS_PITCH + BUS, lows["out2"])

    # Join nd straight across to the start-up, and jog nin down to it on met3
    mirror_nd, startup_nd = mirror.port("nd"), startup.port("nd")
    canvas.rect("met2", mirror_nd.right - WIRE, mirror_nd.bottom, startup_nd.left + WIRE, mirror_nd.top)
    mirror_nin, startup_nin = mirror.port("nin"), startup.port("nin")
    turn = mirror.box.right + 700
    canvas.rect("met2", mirror_nin.right - WIRE, mirror_nin.bottom, turn + BUS // 2, mirror_nin.top)
    canvas.rect("met2", turn - BUS // 2, startup_nin.bottom, startup_nin.left + WIRE, startup_nin.top)
    canvas.rect("met3", turn - BUS // 2, startup_nin.bottom - 40, turn + BUS // 2, mirror_nin.top + 40)
    via2_at(canvas, turn, snap(mirror_nin.center().y))
    via2_at(canvas, turn, snap(startup_nin.center().y))

    # Carry ng from the filter's met4 strap straight up over the sinks to their ng track
    sinks_ng = sinks.port("ng")
    riser_x, landing_y = filter_.port("ng").left, snap(sinks_ng.center().y) - 600
    strap = filter_.shape("met4", riser_x + 600, filter_.box.top - 600)
    canvas.rect("met4", riser_x, strap.top - 1200, riser_x + 1200, landing_y + 1200)
    canvas.rect("met3", riser_x, landing_y, riser_x + 1200, landing_y + 1200)
    canvas.cuts("via3", db.Box(riser_x, landing_y, riser_x + 1200, landing_y + 1200).enlarged(-150, -150), VIA3, VIA3_SPACE)
    canvas.cuts("via2", db.Box(riser_x + 150, sinks_ng.bottom + 60, riser_x + 1050, sinks_ng.top - 60), VIA2, VIA2_SPACE)

    # Join every vss rail to one met4 spine at the right, from the vss pin at the bottom edge to the start-up
    spine_x = max(filter_.box.right, sinks.box.right, core.box.right) + 1000
    spine_top = startup.port("vss").top
    vss = canvas.rect("met4", spine_x, 0, spine_x + SPINE, spine_top)
    for leaf in (filter_, sinks, core, startup):
        rail = leaf.port("vss")
        if rail.right < spine_x:
            canvas.rect("met1", rail.left, rail.bottom, spine_x + SPINE, rail.top)
        stack(canvas, spine_x + (SPINE - 1200) // 2, rail.top - 1200, "met4")

    # Join the mirror's n-tap ring and the start-up's vdd rail to one met4 strap along the top edge
    ring = mirror.shape("met1", mirror.box.center().x, mirror.box.top - WELL_MARGIN - TAP_HEIGHT // 2)
    right = max(startup.box.right, vss.right)
    vdd = canvas.rect("met4", 0, ring.bottom, right, ring.bottom + SPINE)
    step = (ring.width() - 1200) // (STRAP_STACKS - 1)
    for index in range(STRAP_STACKS):
        stack(canvas, snap(ring.left + index * step), ring.bottom, "met4")

    # Drop a narrow met4 feed down the right edge, through the start-up's vdd rail to the filter's vdd track,
    # and run byp beside it on met2 from the start-up's byp track to the filter's
    startup_vdd, startup_byp = startup.port("vdd"), startup.port("byp")
    filter_vdd, filter_byp = filter_.port("vdd"), filter_.port("byp")
    byp_x = startup_byp.right - FEED_BYP
    feed = canvas.rect("met4", vss.right + 320, snap(filter_vdd.center().y) - 300, byp_x - 140, vdd.top)
    narrow_stack(canvas, db.Box(feed.left, startup_vdd.center().y - 300, feed.right, startup_vdd.center().y + 300), "met1")
    narrow_stack(canvas, db.Box(feed.left, feed.bottom, feed.right, feed.bottom + 600), "met2")
    canvas.rect("met2", filter_vdd.right - WIRE, filter_vdd.bottom, feed.right, filter_vdd.top)
    canvas.rect("met2", byp_x, filter_byp.bottom, startup_byp.right, startup_byp.top)
    canvas.rect("met2", filter_byp.right - WIRE, filter_byp.bottom, startup_byp.right, filter_byp.top)

    # Bring the trim pins in on met4 from the left edge straight to the core's met3 pads
    for net in ("trim0", "trim1", "trim2"):
        landing = core.port(net)
        strap = canvas.rect("met4", 0, landing.bottom, landing.right, landing.top)
        canvas.cuts("via3", landing.enlarged(-150, -150), VIA3, VIA3_SPACE)
        canvas.label(net, "met4", db.Box(0, strap.bottom, SPINE, strap.top))

    # Bring pd in on met4 from the bottom edge, up between CF and the spine, and land it on the filter's and the
    # start-up's met3 pads
    pd_x = spine_x - 300 - PD_STRAP
    startup_pd, filter_pd = startup.port("pd"), filter_.port("pd")
    pd = canvas.rect("met4", pd_x, 0, pd_x + PD_STRAP, startup_pd.top)
    for landing in (filter_pd, startup_pd):
        canvas.rect("met4", min(landing.left, pd.left), landing.bottom, max(landing.right, pd.right), landing.top)
        canvas.cuts("via3", landing.enlarged(-150, -150), VIA3, VIA3_SPACE)

    # Feed the core's inverters with a met2 strap from its vdd line up to the mirror's n-tap ring
    core_vdd, ring = core.port("vdd"), mirror.port("vdd")
    canvas.rect("met2", core_vdd.left, core_vdd.top - WIRE, core_vdd.right, ring.top)
    via1(canvas, snap(core_vdd.center().x), snap(ring.center().y))

    # Lay CF over the sinks, the core and the mirror: vss on the met3 bottom plate and ng on the met4 top
    # plates, because the mirror's gates, well and taps move with vdd. The plates clear the ng landing, the trim
    # pads and straps, the spine, and by CF_VDD_GAP the vdd strap. The last plate stops 2.4 um under the
    # start-up, clear of its timer's bottom plate and of the spine's stack at its vss rail.
    trim_pads = [core.port(net) for net in ("trim0", "trim1", "trim2")]
    landing = db.Box(riser_x, landing_y, riser_x + 1200, landing_y + 1200)
    low = sinks.box.bottom + PLATE_MARGIN
    band_low = min(box.bottom for box in trim_pads) - CAPM_REACH
    band_high = max(box.top for box in trim_pads) + CAPM_REACH
    left = BUSES.index("nd") * BUS_PITCH + BUS + CAPM_REACH
    right = spine_x - CAPM_REACH
    mirror_top = vdd.bottom - CF_VDD_GAP
    plates = [
        db.Box(left, low, landing.left - CAPM_REACH, band_low),
        db.Box(landing.right + CAPM_REACH, low, right, band_high - 2 * CAPM_REACH),
        db.Box(left, band_high, mirror.box.right - 900, mirror_top),
        db.Box(mirror.box.right - 900 + CAPM_SPACE, band_high, right, startup.box.bottom - 2400),
    ]
    plates = [db.Box(snap_10(box.left), snap_10(box.bottom), snap_10(box.right), snap_10(box.top)) for box in plates]
    for plate in plates:
        canvas.rect("capm", plate.left, plate.bottom, plate.right, plate.top)
        top_plate = canvas.rect("met4", plate.left + 200, plate.bottom + 200, plate.right - 200, plate.top - 200)
        for edge in (top_plate.left, top_plate.right - 1000):
            canvas.cuts("via3", db.Box(edge, top_plate.bottom, edge + 1000, top_plate.top).enlarged(-100, -100), VIA3, VIA3_SPACE)

    # Join the bottom plates in one met3 sheet, which meets the spine's stacks at the rails
    sheet = db.Region()
    for plate in plates:
        sheet.insert(plate.enlarged(PLATE_MARGIN, PLATE_MARGIN))
    sheet.insert(db.Box(left - PLATE_MARGIN, low - PLATE_MARGIN, spine_x + SPINE - 200, plates[3].top + PLATE_MARGIN))
    sheet.insert(db.Box(left - PLATE_MARGIN, low - PLATE_MARGIN, plates[3].left, mirror_top + PLATE_MARGIN))

    # Guard the ng plate under the vdd strap with a vss line on met4, tied down to the sheet, because the
    # strap's 3 fF onto ng is a fifth of the macro's supply ripple at 1 MHz at ss_cold
    guard = db.Box(left, mirror_top + 1000, plates[2].right, mirror_top + 2000)
    canvas.rect("met4", guard.left, guard.bottom, guard.right, guard.top)
    sheet.insert(db.Box(left - PLATE_MARGIN, mirror_top, plates[2].right, guard.top + PLATE_MARGIN))
    canvas.cuts("via3", guard.enlarged(-150, -150), VIA3, VIA3_SPACE)
    sheet -= db.Region(landing.enlarged(PLATE_MARGIN, PLATE_MARGIN))
    for box in trim_pads:
        sheet -= db.Region(box.enlarged(PLATE_MARGIN, PLATE_MARGIN))
    top.shapes(layout.layer(*LAYERS["met3"])).insert(sheet.merged())

    # Join the top plates to the ng riser and to each other on met4
    bridge_y = low + 1500
    canvas.rect("met4", plates[0].right - 400, bridge_y, plates[1].left + 400, bridge_y + 1200)
    column_x = plates[3].left + 2000
    canvas.rect("met4", column_x, plates[1].top - 400, column_x + 1200, plates[3].bottom + 400)
    bridge_y = plates[3].bottom + 1500
    canvas.rect("met4", plates[2].right - 400, bridge_y, plates[3].left + 400, bridge_y + 1200)
    print("  CF plates (w x l um): " + ", ".join(f"{plate.width() / 1000:g} x {plate.height() / 1000:g}" for plate in plates)
          + f", {sum(plate.area() for plate in plates) / 1e6:.0f} um2")

    # Label the pins on met4 at the edges
    canvas.label("iout1", "met4", iout1)
    canvas.label("iout2", "met4", iout2)
    canvas.label("vss", "met4", db.Box(vss.left, 0, vss.right, SPINE))
    canvas.label("vdd", "met4", db.Box(0, vdd.bottom, SPINE, vdd.top))
    canvas.label("pd", "met4", db.Box(pd.left, 0, pd.right, SPINE))
    return top


# Output

def picture(cell, gds, png, lyp):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if lyp.exists():
        view.load_layer_props(str(lyp))
    view.max_hier()
    box = cell.dbbox().enlarged(1, 1)
    view.zoom_box(box)
    view.save_image(str(png), PNG_WIDTH, round(PNG_WIDTH * box.height() / box.width()))


def main():
    GDS_DIR.mkdir(parents=True, exist_ok=True)
    lyp = Path(os.environ.get("PDK_ROOT", "."), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    for draw in (draw_core, draw_mirror, draw_startup, draw_filter, draw_sinks, draw_macro):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        gds = GDS_DIR / f"{cell.name}.gds"
        layout.write(str(gds))
        png = ROOT / "layout" / f"{cell.name}.png"
        picture(cell, gds, png, lyp)
        box = cell.dbbox()
        print(f"wrote {gds.relative_to(ROOT)} and {png.relative_to(ROOT)}: {cell.name}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
