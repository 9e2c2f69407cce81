#!/usr/bin/env python3
"""Draws the matched core of TOPAL: topal_pnp, topal_res and topal_pair."""

import os
import subprocess
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
PNP_GDS = f"{KIT}/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W0p68L0p68.gds"
WORK = "build/layout"
OUT = "build/gds"

MCON, M1, VIA1, M2 = (67, 44), (68, 20), (68, 44), (69, 20)
LABEL = {M1: (68, 5), M2: (69, 5)}
PIN = {M1: (68, 16), M2: (69, 16)}

# pnp array, row 0 on top: Q1 at the centre, Q2 around it, Q3 at the middle of the top and bottom rows
PNP_PITCH = 4.45
PNP_PLAN = ["DD3DD",
            "D222D",
            "D212D",
            "D222D",
            "DD3DD"]

# resistor row: 116 stripes of res_xhigh_po_1p41, end dummies, every group mirrored about the middle
R1_UNITS, R2_UNITS, RES_LENGTH = 20, 79, 3.8
TRIM_WEIGHTS = (8, 4, 2, 1)
RES_PITCH = 1.89

# metal 2 track centres over the bottom pads (0.595 to 2.7 um), mirrored onto the top pads as RES_TOP - y
RES_TRACKS = (0.745, 1.195, 1.645, 2.095, 2.545)
RES_TOP = 9.09

# input pair: fingers a1 b1 b2 a2 on a shared n-tap ring, the right two mirrored
PAIR_ORDER = "abba"
PAIR_PITCH = 5.43


class Cell:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def region(self, layer, region):
        self.top.shapes(self.layout.layer(*layer)).insert(region)

    def via1(self, x, y):
        for layer, half in ((VIA1, 0.075), (M1, 0.16), (M2, 0.16)):
            self.box(layer, x - half, y - half, x + half, y + half)

    def mcon(self, x, y):
        self.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def port(self, name, layer, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(name, x, y))
        self.box(PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def place(self, path, x=0.0, y=0.0, mirror=False):
        """Reads a GDS into this layout and places its top cell."""
        before = {cell.cell_index() for cell in self.layout.each_cell()}
        self.layout.read(path)
        child = next(cell for cell in self.layout.top_cells() if cell.cell_index() not in before)
        return self.instance(child, x, y, mirror)

    def instance(self, child, x=0.0, y=0.0, mirror=False):
        transform = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(child.cell_index(), transform))
        return child

    def write(self):
        os.makedirs(OUT, exist_ok=True)
        self.layout.write(f"{OUT}/{self.name}.gds")


def magic_device(name, device, **params):
    """Runs one of Magic's device generators in batch and returns the GDS it wrote."""
    os.makedirs(WORK, exist_ok=True)
    settings = "\n".join(f"dict set p {key} {value}" for key, value in params.items())
    script = f"""load {name}
box 0 0 0 0
set p [sky130::{device}_defaults]
{settings}
magic::gencell sky130::{device} unit {{*}}$p
gds write {name}.gds
quit -noprompt
"""
    with open(f"{WORK}/{name}.tcl", "w") as handle:
        handle.write(script)
    rc = f"{KIT}/libs.tech/magic/sky130A.magicrc"
    with open(f"{WORK}/{name}.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, f"{name}.tcl"],
                       cwd=WORK, check=True, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    path = f"{WORK}/{name}.gds"
    if os.path.getsize(path) < 1000:
        sys.exit(f"magic wrote no device into {path}")
    return path


def pnp():
    cell = Cell("topal_pnp")
    layout = db.Layout()
    layout.read(PNP_GDS)
    unit = cell.layout.create_cell(layout.top_cell().name)
    unit.copy_tree(layout.top_cell())

    rows, size = len(PNP_PLAN), PNP_PITCH * (len(PNP_PLAN) - 1) + 3.98
    centre = lambda index: index * PNP_PITCH + 1.99
    sheet = db.Region(db.Box(130, 130, int(size * 1000) - 130, int(size * 1000) - 130))
    for row, line in enumerate(PNP_PLAN):
        y = (rows - 1 - row) * PNP_PITCH
        for column, kind in enumerate(line):
            x = column * PNP_PITCH
            cell.instance(unit, x, y)

            # base and collector rings up to the vss sheet
            for offset in (0.385, 1.125):
                steps = 6 if offset < 1 else 3
                along = [round((offset + step * (3.98 - 2 * offset) / steps) / 0.005) * 0.005 for step in range(steps + 1)]
                spots = {(a, b) for a in along for b in along if a in (along[0], along[-1]) or b in (along[0], along[-1])}
                for px, py in sorted(spots):
                    cell.mcon(x + px, y + py)

            # emitters of Q1, Q2 and Q3 come up through holes in the sheet, dummies stay on it
            if kind != "D":
                hole = db.DBox(x + 1.275, y + 1.275, x + 2.705, y + 2.705).to_itype(cell.layout.dbu)
                sheet -= db.Region(hole)
    cell.region(M1, sheet)
    cell.port("vss", M1, 0.4, 0.4)

    # emitter tracks on metal 2: e1 to the left, e2 and e3 to buses on the right
    right_e2, right_e3 = size + 0.6, size + 1.6
    for row, line in enumerate(PNP_PLAN):
        y = (rows - 1 - row) * PNP_PITCH + 1.99
        columns = {kind: [c for c, k in enumerate(line) if k == kind] for kind in "123"}
        if columns["1"]:
            yt = y + 0.25
            cell.via1(centre(columns["1"][0]), yt)
            cell.box(M2, -0.6, yt - 0.14, centre(columns["1"][0]), yt + 0.14)
            cell.port("e1", M2, -0.4, yt)
        if columns["2"]:
            yt = y - 0.25 if columns["1"] else y
            for column in columns["2"]:
                cell.via1(centre(column), yt)
            cell.box(M2, centre(columns["2"][0]), yt - 0.14, right_e2 + 0.2, yt + 0.14)
        if columns["3"]:
            for column in columns["3"]:
                cell.via1(centre(column), y)
            cell.box(M2, centre(columns["3"][0]), y - 0.14, right_e3 + 0.2, y + 0.14)

    e2_rows = [r for r, line in enumerate(PNP_PLAN) if "2" in line]
    e3_rows = [r for r, line in enumerate(PNP_PLAN) if "3" in line]
    top_y = lambda r: (rows - 1 - r) * PNP_PITCH + 1.99
    cell.box(M2, right_e2 - 0.2, top_y(e2_rows[-1]) - 0.4, right_e2 + 0.2, top_y(e2_rows[0]) + 0.14)
    cell.box(M2, right_e3 - 0.2, top_y(e3_rows[-1]) - 0.14, right_e3 + 0.2, top_y(e3_rows[0]) + 0.14)
    cell.port("e2", M2, right_e2, size / 2)
    cell.port("e3", M2, right_e3, size / 2)
    cell.write()


def res_plan():
    """Returns the group of each stripe: d (dummy), R1, R2 (its fixed part) or T8 to T1 (its trim segments)."""
    half = (R1_UNITS + R2_UNITS + sum(TRIM_WEIGHTS)) // 2
    left, right = [None] * half, [None] * half
    for index in range(R1_UNITS // 2):
        place = int((index + 0.5) * half / (R1_UNITS // 2))
        left[place] = right[place] = "R1"

    # Trim segments take the free places nearest the middle, smallest first. The single unit of T1 takes the
    # right stripe beside the middle and R2, whose count is odd too, the left one.
    right[0], left[0] = "T1", "R2"
    for weight in sorted(TRIM_WEIGHTS)[1:]:
        free = [place for place in range(half) if right[place] is None]
        for place in free[:weight // 2]:
            left[place] = right[place] = f"T{weight}"
    plan = [group or "R2" for group in left[::-1] + right]
    return ["d"] + plan + ["d"]


def res_chains():
    """The series segments as (group, start port, end port, direction along the row, edge of the end port).

    R2 snakes through its trim segments, so each tap leaves at the end of the row where its segment turns."""
    chains = [("R1", "b", "e2", 1, "right"), ("R2", "vref", "t8", 1, "right")]
    ports = [f"t{weight}" for weight in TRIM_WEIGHTS] + ["e3"]
    for index, weight in enumerate(TRIM_WEIGHTS):
        direction = -1 if index % 2 == 0 else 1
        edge = "left" if direction < 0 else "right"
        chains.append((f"T{weight}", ports[index], ports[index + 1], direction, edge))
    return chains


def res_tracks(wires):
    """Puts each wire (a span along the row) on the first free track of its side of the row."""
    tracks = {}
    ends = {"bottom": [], "top": []}
    for name, (side, left, right) in sorted(wires.items(), key=lambda item: (item[1][1], item[1][2], item[0])):
        free = [index for index, end in enumerate(ends[side]) if end < left]
        if free:
            index = free[0]
            ends[side][index] = right
        else:
            index = len(ends[side])
            ends[side].append(right)
        tracks[name] = side, index
    return tracks


def res():
    cell = Cell("topal_res")
    plan = res_plan()
    cell.place(magic_device("topal_res_row", "sky130_fd_pr__res_xhigh_po_1p41",
                            l=RES_LENGTH, nx=len(plan), viagl=100, viagr=100))

    # stripe i: pads at x 0.615 to 1.925 plus i pitches, bottom pad 0.595 to 2.7, top pad 6.39 to 8.495
    x = lambda index: 1.27 + index * RES_PITCH
    left_edge, right_edge = -1.4, x(len(plan) - 1) + 1.8
    edges = {"left": left_edge, "right": right_edge}

    # Every node of a chain becomes one metal 2 wire over the pads of one side. A segment enters on the side
    # where the one before it left, so a tap's two pads and its run to the edge share one wire.
    nodes = {}
    side = {}
    for group, start, end, direction, edge in res_chains():
        stripes = [index for index, kind in enumerate(plan) if kind == group][::direction]
        first = start not in side
        chain_side = side.get(start, "bottom")
        names = [start] + [f"{group}_{index}" for index in range(1, len(stripes))] + [end]
        for index, stripe in enumerate(stripes):
            other = "top" if chain_side == "bottom" else "bottom"
            nodes.setdefault(names[index], (chain_side, []))[1].append(stripe)
            nodes.setdefault(names[index + 1], (other, []))[1].append(stripe)
            chain_side = other
        side[end] = chain_side
        if first:
            nodes[start][1].append("left")
        nodes[end][1].append(edge)

    wires = {}
    for name, (wire_side, stops) in nodes.items():
        along = [edges[stop] if stop in edges else x(stop) for stop in stops]
        wires[name] = wire_side, min(along), max(along)
    tracks = res_tracks(wires)
    count = 1 + max(index for _, index in tracks.values())
    if count > len(RES_TRACKS):
        sys.exit(f"topal_res needs {count} tracks a side, and the pads hold {len(RES_TRACKS)}")

    # Tracks are 0.26 um wide, just the via's enclosure, so that five fit on a pad. The pads give the cuts
    # their metal 1.
    for name, (wire_side, stops) in nodes.items():
        _, index = tracks[name]
        y = RES_TRACKS[index] if wire_side == "bottom" else RES_TOP - RES_TRACKS[index]
        _, left, right = wires[name]
        cell.box(M2, left - 0.16, y - 0.13, right + 0.16, y + 0.13)
        for stop in stops:
            if stop in edges:
                inset = 0.3 + 2.6 * (index % 2)
                cell.port(name, M2, edges[stop] + (inset if stop == "left" else -inset), y)
            else:
                cell.box(VIA1, x(stop) - 0.075, y - 0.075, x(stop) + 0.075, y + 0.075)

    # dummies shorted onto the guard ring's metal, which ties the substrate to vss
    cell.box(M1, -0.115, 0.595, x(0), 2.7)
    cell.box(M1, -0.115, 6.39, x(0), 8.495)
    cell.box(M1, x(len(plan) - 1), 0.595, x(len(plan) - 1) + 1.385, 2.7)
    cell.box(M1, x(len(plan) - 1), 6.39, x(len(plan) - 1) + 1.385, 8.495)
    cell.port("vss", M1, 0.0, 3.6)
    cell.write()


def pair():
    cell = Cell("topal_pair")
    finger = magic_device("topal_pair_finger", "sky130_fd_pr__pfet_01v8_lvt",
                          w=30, l=4, nf=1, viagl=100, viagr=100)
    unit = None
    for index, side in enumerate(PAIR_ORDER):
        mirror = index >= len(PAIR_ORDER) // 2
        x = index * PAIR_PITCH + (PAIR_PITCH if mirror else 0.0)
        unit = cell.place(finger, x, 0.0, mirror) if unit is None else cell.instance(unit, x, 0.0, mirror)

    # buses on metal 2: sources and the ring to tail, drains to da and db, gates to ina (bottom) and inb (top)
    tail_y, drain_y = 8.0, {"a": 15.5, "b": 23.0}
    gate_y = {"a": 0.51, "b": 31.15}
    width = PAIR_PITCH * len(PAIR_ORDER)
    for ring in range(len(PAIR_ORDER) + 1):
        cell.via1(ring * PAIR_PITCH, tail_y)
    for index, side in enumerate(PAIR_ORDER):
        mirror = index >= len(PAIR_ORDER) // 2
        left, right = index * PAIR_PITCH + 0.57, index * PAIR_PITCH + 4.86
        source, drain = (right, left) if mirror else (left, right)
        cell.via1(source, tail_y)
        cell.via1(drain, drain_y[side])
        for along in (1.5, 2.715, 3.93):
            cell.via1(index * PAIR_PITCH + along, gate_y[side])
    for y in [tail_y] + list(drain_y.values()) + list(gate_y.values()):
        cell.box(M2, -0.16, y - 0.25, width + 0.16, y + 0.25)
    for name, y in [("tail", tail_y), ("da", drain_y["a"]), ("db", drain_y["b"]),
                    ("ina", gate_y["a"]), ("inb", gate_y["b"])]:
        cell.port(name, M2, 0.0, y)
    cell.write()


def png(name, notes):
    """Writes doc/layout_NAME.png from the written GDS, with the unit roles as notes."""
    import klayout.lay as lay

    layout = db.Layout()
    layout.read(f"{OUT}/{name}.gds")
    top = layout.top_cell()
    note_layer = layout.layer(1000, 0)
    for text, x, y in notes:
        top.shapes(note_layer).insert(db.DText(text, x, y))

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.clear_layers()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "0.9")
    view.set_config("apply-text-trans", "false")
    styles = [((64, 20), "#a0d0a0", 1, 1), ((65, 20), "#30a030", 0, 0), ((65, 44), "#c0a080", 0, 1),
              ((66, 20), "#e04040", 0, 0), ((66, 13), "#ff9090", 0, 0), ((68, 20), "#8098e0", 0, 9),
              ((69, 20), "#e08000", 0, 0), ((68, 44), "#000000", 0, 0),
              ((68, 5), "#000000", 1, 0), ((69, 5), "#000000", 1, 0), ((1000, 0), "#a00000", 1, 0)]
    for (layer, datatype), colour, width, pattern in styles:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = pattern
        props.width = width
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    bbox = top.dbbox().enlarged(1.0, 1.0)
    os.makedirs("doc", exist_ok=True)

    # a long cell is cut into strips stacked top to bottom, left part first
    width, strips = 900, max(1, round(bbox.width() / bbox.height() / 6))
    span = bbox.width() / strips
    strip_height = min(900, int(width * bbox.height() / span))
    image = lay.PixelBuffer(width, strip_height * strips)
    for index in range(strips):
        box = db.DBox(bbox.left + index * span, bbox.bottom, bbox.left + (index + 1) * span, bbox.top)
        part = view.get_pixels_with_options(width, strip_height, 0, 1, 0, box)
        for y in range(strip_height):
            for x in range(width):
                image.set_pixel(x, index * strip_height + y, part.pixel(x, y))
    image.write_png(f"doc/layout_{name}.png")


def notes():
    pnp_notes = [(("Q" + kind) if kind != "D" else "d", c * PNP_PITCH + 0.5, (4 - r) * PNP_PITCH + 3.3)
                 for r, line in enumerate(PNP_PLAN) for c, kind in enumerate(line)]
    plan = res_plan()
    res_notes = [(kind if kind != "R2" else "", 0.7 + index * RES_PITCH, 5.2) for index, kind in enumerate(plan)]
    res_notes.append(("axis", (len(plan) / 2) * RES_PITCH - 0.4, 3.6))
    pair_notes = [(side + str(1 + (index >= 2)), index * PAIR_PITCH + 2.3, 28.0) for index, side in enumerate(PAIR_ORDER)]
    return {"topal_pnp": pnp_notes, "topal_res": [n for n in res_notes if n[0]], "topal_pair": pair_notes}


if __name__ == "__main__":
    pnp()
    res()
    pair()
    if "--png" in sys.argv[1:]:
        for name, marks in notes().items():
            png(name, marks)
