"""Centroid check of the matched groups in the drawn core cells."""

import argparse
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# SKY130 GDS layers
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
PNP_MARKER = (82, 44)
METALS = [
    ("li1", (67, 20), (67, 44)),
    ("met1", (68, 20), (68, 44)),
    ("met2", (69, 20), (69, 44)),
    ("met3", (70, 20), (70, 44)),
    ("met4", (71, 20), None),
]
LABEL_PURPOSES = (5, 16, 20)

# Two centroids match when they lie within this fraction of the cell's unit
# pitch (the smallest distance between two unit centres). A layout drawn on
# the manufacturing grid reaches exactly zero, and the smallest slip, two
# neighbouring resistor units swapped, moves R1 against R2 by 6% of a pitch.
TOLERANCE_FRACTION = 0.01

CELLS = {
    "topal_pnp": {
        "ports": ("e1", "e2", "e3", "vss"),
        "groups": {"Q1": 1, "Q2": 8, "Q3": 2},
        "pairs": (("Q2", "Q1"), ("Q3", "Q1")),
    },
    "topal_res": {
        "ports": ("b", "e2", "vref", "t8", "t4", "t2", "t1", "e3", "vss"),
        "groups": {"R1": 20, "R2": 79, "T8": 8, "T4": 4, "T2": 2, "T1": 1},
        "pairs": (("R2", "R1"), ("T8", "R1"), ("T4", "R1"), ("T2", "R1"), ("T1", "R1")),
    },
    "topal_pair": {
        "ports": ("tail", "ina", "inb", "da", "db"),
        "groups": {"A": 2, "B": 2},
        "pairs": (("A", "B"),),
    },
}
DUMMY = "dummy"

# Resistor segments in the order of their chains: R1, then R2's fixed part
# and its trim segments, which end on the taps t8 to t1.
SEGMENTS = (
    ("R1", "b", "e2"),
    ("R2", "vref", "t8"),
    ("T8", "t8", "t4"),
    ("T4", "t4", "t2"),
    ("T2", "t2", "t1"),
    ("T1", "t1", "e3"),
)

# A lone unit can't sit on the axis of a row with an even number of stripes,
# so T1 may lie half a pitch further from R1 than the other groups.
ALLOWANCE = {("T1", "R1"): 0.5}


class LayoutError(Exception):
    """The layout can't be read or doesn't have the structure the check needs."""


@dataclass
class Unit:
    group: str
    x: float
    y: float


def um(value, sign=False):
    # rounded first, so that float noise never prints as -0.0000
    value = round(value, 4) + 0.0
    return f"{value:+.4f}" if sign else f"{value:.4f}"


@dataclass
class Offset:
    first: str
    second: str
    dx: float
    dy: float
    allowance: float = 0.0

    @property
    def distance(self):
        return math.hypot(self.dx, self.dy)


@dataclass
class Report:
    cell: str
    units: list
    pitch: float
    tolerance: float
    offsets: list

    def centroid(self, group):
        members = [unit for unit in self.units if unit.group == group]
        return (sum(unit.x for unit in members) / len(members),
                sum(unit.y for unit in members) / len(members))

    def count(self, group):
        return sum(1 for unit in self.units if unit.group == group)

    @property
    def worst(self):
        return max(self.offsets, key=lambda offset: offset.distance - offset.allowance)

    @property
    def failures(self):
        return [
            f"{self.cell}: {offset.first} centroid lies {um(offset.distance)} um "
            f"from {offset.second} (dx {um(offset.dx, True)}, dy {um(offset.dy, True)} um), "
            f"tolerance {um(self.tolerance + offset.allowance)} um"
            for offset in self.offsets if offset.distance > self.tolerance + offset.allowance
        ]

    @property
    def passed(self):
        return not self.failures

    def text(self):
        lines = [f"{self.cell}: unit pitch {um(self.pitch)} um, "
                 f"tolerance {um(self.tolerance)} um"]
        for group in CELLS[self.cell]["groups"]:
            x, y = self.centroid(group)
            lines.append(f"  {group:<5} {self.count(group):3d} units, "
                         f"centroid ({um(x)}, {um(y)}) um")
        lines.append(f"  {DUMMY:<5} {self.count(DUMMY):3d} units")
        for offset in self.offsets:
            allowance = f", allowance {um(offset.allowance)} um" if offset.allowance else ""
            lines.append(f"  {offset.first} - {offset.second}: "
                         f"dx {um(offset.dx, True)}, dy {um(offset.dy, True)}, "
                         f"distance {um(offset.distance)} um{allowance}")
        lines.extend(self.failures)
        worst = self.worst
        verdict = "PASS" if self.passed else "FAIL"
        lines.append(f"{self.cell}: worst offset {um(worst.distance)} um "
                     f"({worst.first} - {worst.second}): {verdict}")
        return "\n".join(lines)


# Reading and connectivity

class Extraction:
    """Flattened copy of a cell with its nets and the nets of its port labels."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise LayoutError(f"no GDS file at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"{path} can't be read: {error}") from None

        names = [cell.name for cell in self.layout.top_cells() if cell.name in CELLS]
        if len(names) != 1:
            found = ", ".join(cell.name for cell in self.layout.top_cells()) or "none"
            raise LayoutError(f"{path} has no single top cell of the core "
                              f"(top cells: {found})")
        self.cell_name = names[0]
        self.top = self.layout.cell(self.cell_name)
        self.dbu = self.layout.dbu

        # The kit's pnp cell carries labels of its own, so only labels
        # placed in the top cell itself count as ports.
        labels = self._top_labels()
        self.top.flatten(-1, True)
        self._connect()
        self.ports = self._port_nets(labels)

    def _index(self, layer):
        return self.layout.find_layer(layer[0], layer[1])

    def region(self, layer):
        index = self._index(layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def _top_labels(self):
        labels = []
        for metal, conductor, _ in METALS:
            for purpose in LABEL_PURPOSES:
                index = self._index((conductor[0], purpose))
                if index is None:
                    continue
                for shape in self.top.shapes(index).each():
                    if shape.is_text():
                        labels.append((shape.text_string, metal, shape.text_pos))
        return labels

    def _connect(self):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        l2n = self.l2n

        def layer(name, spec):
            index = self._index(spec)
            if index is None:
                return l2n.make_layer(name)
            return l2n.make_layer(index, name)

        # Resistor bodies and MOS channels are cut out of the conductors, so
        # each unit keeps two terminals on two nets.
        poly_all = layer("poly_all", POLY)
        diff_all = layer("diff_all", DIFF)
        self.poly = poly_all - layer("poly_res", POLY_RES)
        self.sd = diff_all - poly_all
        l2n.register(self.poly, "poly")
        l2n.register(self.sd, "sd")
        tap = layer("tap", TAP)
        licon = layer("licon", LICON)
        for conductor in (self.poly, self.sd, tap):
            l2n.connect(conductor)
            l2n.connect(conductor, licon)
        l2n.connect(licon)

        self.metals = {}
        below = licon
        for name, conductor, cut in METALS:
            metal = layer(name, conductor)
            self.metals[name] = metal
            l2n.connect(metal)
            l2n.connect(below, metal)
            if cut is not None:
                below = layer(f"{name}_cut", cut)
                l2n.connect(below)
                l2n.connect(metal, below)
        l2n.extract_netlist()

    def net(self, conductor, point, what):
        net = self.l2n.probe_net(conductor, point)
        if net is None:
            raise LayoutError(f"{self.cell_name}: {what} at {self.where(point)} "
                              "touches no conductor")
        return net.cluster_id

    def where(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um"

    def _port_nets(self, labels):
        ports = {}
        for name, metal, point in labels:
            net = self.net(self.metals[metal], point, f"label {name} on {metal}")
            if ports.setdefault(name, net) != net:
                raise LayoutError(f"{self.cell_name}: port {name} is labelled "
                                  "on two separate nets")
        for first, second in itertools.combinations(sorted(ports), 2):
            if ports[first] == ports[second]:
                raise LayoutError(f"{self.cell_name}: ports {first} and {second} "
                                  "are shorted")
        missing = [port for port in CELLS[self.cell_name]["ports"] if port not in ports]
        if missing:
            raise LayoutError(f"{self.cell_name}: no label for port "
                              f"{', '.join(missing)} on li1 to met4 of the top cell")
        return ports

    def port_of(self, net):
        for name, port_net in self.ports.items():
            if port_net == net:
                return name
        return None

    def terminals(self, body, conductor, conductor_region, what):
        """Nets of the conductor pieces that touch one side of a body each."""
        strips = (conductor_region & db.Region(body).sized(2)).merged()
        points = [strip.bbox().center() for strip in strips.each()]
        return [self.net(conductor, point, what) for point in points]


def centre(polygon, dbu):
    box = polygon.bbox()
    return (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu


# Units and their groups

def pnp_units(extraction):
    groups = {"e1": "Q1", "e2": "Q2", "e3": "Q3", "vss": DUMMY}
    emitters = extraction.region(DIFF) & extraction.region(PNP_MARKER)
    units = []
    for emitter in emitters.each():
        point = emitter.bbox().center()
        port = extraction.port_of(extraction.net(extraction.sd, point, "emitter"))
        if port not in groups:
            raise LayoutError(f"topal_pnp: emitter at {extraction.where(point)} "
                              f"reaches {port or 'no port'}, not e1, e2, e3 or vss")
        units.append(Unit(groups[port], *centre(emitter, extraction.dbu)))
    return units


def resistor_units(extraction):
    bodies = list((extraction.region(POLY) & extraction.region(POLY_RES)).each())
    poly = extraction.region(POLY) - extraction.region(POLY_RES)
    ends = []
    for body in bodies:
        point = body.bbox().center()
        nets = extraction.terminals(body, extraction.poly, poly, "resistor head")
        if len(nets) != 2:
            raise LayoutError(f"topal_res: resistor body at {extraction.where(point)} "
                              f"has {len(nets)} heads, not 2")
        if nets[0] == nets[1] and nets[0] != extraction.ports["vss"]:
            raise LayoutError(f"topal_res: resistor at {extraction.where(point)} "
                              "has both heads on one net")
        ends.append(nets)

    # Segments from port to port
    vss = extraction.ports["vss"]
    groups = [None] * len(bodies)
    for index, nets in enumerate(ends):
        if nets[0] == vss and nets[1] == vss:
            groups[index] = DUMMY
    for group, start, stop in SEGMENTS:
        net = extraction.ports[start]
        target = extraction.ports[stop]
        while net != target:
            attached = [index for index, nets in enumerate(ends)
                        if net in nets and groups[index] is None]
            if len(attached) != 1:
                raise LayoutError(f"topal_res: the {group} segment from {start} meets "
                                  f"{len(attached)} free units at one node, not 1")
            index = attached[0]
            groups[index] = group
            net = ends[index][1] if ends[index][0] == net else ends[index][0]
            port = extraction.port_of(net)
            if port is not None and net != target:
                raise LayoutError(f"topal_res: the {group} segment from {start} "
                                  f"reaches {port} before {stop}")

    units = []
    for body, group in zip(bodies, groups):
        if group is None:
            point = body.bbox().center()
            raise LayoutError(f"topal_res: resistor at {extraction.where(point)} "
                              "is on no segment and is not a dummy on vss")
        units.append(Unit(group, *centre(body, extraction.dbu)))
    return units


def pair_units(extraction):
    sides = {"ina": ("A", "da"), "inb": ("B", "db")}
    gates = extraction.region(POLY) & extraction.region(DIFF)
    sd = extraction.region(DIFF) - extraction.region(POLY)
    units = []
    for gate in gates.each():
        point = gate.bbox().center()
        where = extraction.where(point)
        port = extraction.port_of(extraction.net(extraction.poly, point, "gate"))
        if port is None:
            raise LayoutError(f"topal_pair: gate at {where} reaches no port")
        if port not in sides:
            units.append(Unit(DUMMY, *centre(gate, extraction.dbu)))
            continue
        group, drain = sides[port]
        nets = extraction.terminals(gate, extraction.sd, sd, "source or drain")
        found = sorted(extraction.port_of(net) or "no port" for net in nets)
        if found != sorted(["tail", drain]):
            raise LayoutError(f"topal_pair: gate at {where} is on {port} but its "
                              f"diffusion reaches {' and '.join(found)}, "
                              f"not tail and {drain}")
        units.append(Unit(group, *centre(gate, extraction.dbu)))
    return units


FINDERS = {"topal_pnp": pnp_units, "topal_res": resistor_units, "topal_pair": pair_units}


# Centroids

def unit_pitch(units):
    pitch = min((math.hypot(a.x - b.x, a.y - b.y)
                 for a, b in itertools.combinations(units, 2)), default=0.0)
    if pitch <= 0:
        raise LayoutError("two units share one centre, or there is only one unit")
    return pitch


def measure(path):
    extraction = Extraction(path)
    cell = extraction.cell_name
    units = FINDERS[cell](extraction)

    for group, expected in CELLS[cell]["groups"].items():
        found = sum(1 for unit in units if unit.group == group)
        if found != expected:
            raise LayoutError(f"{cell}: {group} has {found} units, not {expected}")

    pitch = unit_pitch(units)
    report = Report(cell, units, pitch, TOLERANCE_FRACTION * pitch, [])
    for first, second in CELLS[cell]["pairs"]:
        x1, y1 = report.centroid(first)
        x2, y2 = report.centroid(second)
        allowance = ALLOWANCE.get((first, second), 0.0) * pitch
        report.offsets.append(Offset(first, second, x1 - x2, y1 - y2, allowance))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroid check of the drawn core cells")
    parser.add_argument("gds", nargs="+", help="GDS of topal_pnp, topal_res or topal_pair")
    args = parser.parse_args(argv)

    status = 0
    for path in args.gds:
        try:
            report = measure(path)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        print(report.text())
        if not report.passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
