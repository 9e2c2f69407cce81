"""Tests of the centroid check on the built core and on small drawn cases."""

import os
from pathlib import Path

import klayout.db as db
import pytest

import centroids
from centroids import LayoutError, Offset, Report, measure

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"

KIT_PNP = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/pymacros"
           "/cells/fixed_devices/bjt/pnp/sky130_fd_pr__pnp_05v5_W0p68L0p68.gds")
NWELL = (64, 20)
PSDM = (94, 20)


class Sketch:
    """A one-cell layout on the kit's layers, drawn in um."""

    CUTS = {1: (67, 44), 2: (68, 44), 3: (69, 44)}
    METALS = {0: (67, 20), 1: (68, 20), 2: (69, 20), 3: (70, 20)}

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, text, level, x, y, purpose=5):
        index = self.layout.layer(self.METALS[level][0], purpose)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def contact(self, x, y):
        """licon and an li1 pad over diff or poly."""
        self.box(centroids.LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(self.METALS[0], x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def stack(self, x, y, lower, upper):
        for level in range(lower + 1, upper + 1):
            self.box(self.CUTS[level], x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            for metal in (level - 1, level):
                self.box(self.METALS[metal], x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def wire(self, level, x1, y1, x2, y2, width=0.2):
        half = width / 2
        self.box(self.METALS[level], min(x1, x2) - half, min(y1, y2) - half,
                 max(x1, x2) + half, max(y1, y2) + half)

    def drop(self, x, y, track):
        """From a pad on met1 along a met2 stub to a met3 track at y = track."""
        self.stack(x, y, 1, 2)
        self.wire(2, x, y, x, track)
        self.stack(x, track, 2, 3)

    def write(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def tracks(sketch, spans, labels=True):
    """met3 tracks, one a port, from (y, x1, x2) spans, labelled at their left end."""
    for port, (y, x1, x2) in spans.items():
        sketch.wire(3, x1, y, x2, y, width=0.3)
        if labels:
            sketch.label(port, 3, x1, y)


# pnp array: 5x5 with Q1 in the centre, Q2 around it, Q3 on the ring

PNP_PLAN = [
    "vss vss vss vss vss",
    "vss e2  e2  e2  vss",
    "e3  e2  e1  e2  e3 ",
    "vss e2  e2  e2  vss",
    "vss vss vss vss vss",
]


def pnp_plan(*moves):
    """The plan with ports swapped between (column, row) places."""
    grid = [row.split() for row in PNP_PLAN]
    for (c1, r1), (c2, r2) in moves:
        grid[r1][c1], grid[r2][c2] = grid[r2][c2], grid[r1][c1]
    return grid


def draw_pnp(folder, grid=None, pitch_x=4.0, pitch_y=4.0, labels=True, name="topal_pnp", kit=False):
    """Units drawn here, or the kit's fixed pnp cell with its emitter on each place."""
    grid = grid or pnp_plan()
    sketch = Sketch(name)
    if kit:
        sketch.layout.read(str(KIT_PNP))
        kit_cell = sketch.layout.cell(KIT_PNP.stem)
    ports = ["e1", "e2", "e3", "vss"]
    top = 5 * pitch_y + 1.0
    for row, line in enumerate(grid):
        for column, port in enumerate(line):
            x, y = column * pitch_x, row * pitch_y
            if kit:
                place = db.DCplxTrans(db.DVector(x - 1.99, y - 1.99))
                sketch.cell.insert(db.DCellInstArray(kit_cell.cell_index(), place))
            else:
                sketch.box(centroids.PNP_MARKER, x - 1.5, y - 1.5, x + 1.5, y + 1.5)
                sketch.box(NWELL, x - 1.2, y - 1.2, x + 1.2, y + 1.2)
                sketch.box(PSDM, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
                sketch.box(centroids.DIFF, x - 0.34, y - 0.34, x + 0.34, y + 0.34)
                sketch.contact(x, y)
                sketch.stack(x, y, 0, 1)
            sketch.wire(1, x - 1.0, y, x + 1.0, y, width=0.4)

            # one met2 stub a row, so stubs in a column never overlap
            stub = x + (row - 2) * 0.4
            sketch.drop(stub, y, top + ports.index(port))
    spans = {port: (top + index, -1.0, 4 * pitch_x + 1.0) for index, port in enumerate(ports)}
    tracks(sketch, spans, labels)
    return sketch.write(folder)


# split resistors: one row, every group mirrored about the middle, the trim segments nearest it

RES_PITCH = 2.5
RES_CHAINS = (
    (("R1", "b", "e2"),),
    (("R2", "vref", "t8"), ("T8", "t8", "t4"), ("T4", "t4", "t2"), ("T2", "t2", "t1"), ("T1", "t1", "e3")),
)


def res_plan():
    """114 places between two dummies, counted from the middle out: R1 at every fifth, T1 right of the
    middle, the other trim segments in the free places nearest it, and R2 in the rest."""
    left, right = ["R2"] * 57, ["R2"] * 57
    for distance in range(2, 52, 5):
        left[distance] = right[distance] = "R1"
    right[0] = "T1"
    for group, distances in (("T2", (1,)), ("T4", (3, 4)), ("T8", (5, 6, 8, 9))):
        for distance in distances:
            left[distance] = right[distance] = group
    return ["D"] + left[::-1] + right + ["D"]


def draw_res(folder, plan=None, rename=None):
    plan = plan or res_plan()
    rename = rename or {}
    sketch = Sketch("topal_res")
    head_top, head_bottom = 9.0, 1.0
    top_track, bottom_track = 11.0, -1.0
    links = []

    for place in range(len(plan)):
        x = place * RES_PITCH
        sketch.box(centroids.POLY, x - 0.705, 0.0, x + 0.705, 10.0)
        sketch.box(centroids.POLY_RES, x - 0.705, 3.1, x + 0.705, 6.9)
        for y in (head_bottom, head_top):
            sketch.contact(x, y)
            sketch.stack(x, y, 0, 1)

    # a chain runs up, then down, through the units of each segment from left to right, so a tap
    # joins two heads on one side of the row
    for chain in RES_CHAINS:
        ports = {}
        count = 0
        for group, start, stop in chain:
            heads = []
            for place in [place for place, name in enumerate(plan) if name == group]:
                up = count % 2 == 0
                count += 1
                heads.append(((place, head_bottom if up else head_top),
                              (place, head_top if up else head_bottom)))
            ports.setdefault(start, []).append(heads[0][0])
            ports.setdefault(stop, []).append(heads[-1][1])
            for first, second in zip(heads, heads[1:]):
                links.append((None, [first[1], second[0]]))
        links += [(rename.get(port, port), heads) for port, heads in ports.items()]
    for place, group in enumerate(plan):
        if group == "D":
            links.append(("vss", [(place, head_bottom), (place, head_top)]))

    # every link gets its own met3 track above or below the row
    above, below = 0, 0
    for port, heads in links:
        if port == "vss":
            continue
        side_top = heads[0][1] == head_top
        if side_top:
            track = top_track + above * 0.6
            above += 1
        else:
            track = bottom_track - below * 0.6
            below += 1
        xs = [place * RES_PITCH for place, _ in heads]
        for (place, y), x in zip(heads, xs):
            sketch.drop(x, y, track)
        sketch.wire(3, min(xs), track, max(xs), track, width=0.3)
        if port is not None:
            sketch.label(port, 3, xs[0], track)

    # dummies tie both heads to one vss net joined left of the row
    vss_top = top_track + above * 0.6
    vss_bottom = bottom_track - below * 0.6
    for port, heads in links:
        if port != "vss":
            continue
        for place, y in heads:
            x = place * RES_PITCH
            sketch.drop(x, y, vss_top if y == head_top else vss_bottom)
    right = (len(plan) - 1) * RES_PITCH
    sketch.wire(3, -3.0, vss_top, right, vss_top, width=0.3)
    sketch.wire(3, -3.0, vss_bottom, right, vss_bottom, width=0.3)
    sketch.wire(3, -3.0, vss_bottom, -3.0, vss_top, width=0.3)
    sketch.label("vss", 3, -3.0, vss_top)
    return sketch.write(folder)


# input pair: fingers on diffusions of their own or on one shared diffusion

PAIR_PITCH = 3.0


def draw_pair(folder, gates="ABBA", shared=None):
    """Own diffusions have tail left of the gate and the drain right of it.
    A shared diffusion's pieces carry the nets listed in shared."""
    sketch = Sketch("topal_pair")
    gate_ports = {"A": "ina", "B": "inb", "T": "tail"}
    drains = {"A": "da", "B": "db", "T": "tail"}
    ports = ["tail", "ina", "inb", "da", "db"]
    track = {port: 8.0 + index if port in ("ina", "inb") else -5.0 - index
             for index, port in enumerate(ports)}
    width = len(gates) * PAIR_PITCH
    sketch.box(NWELL, -2.0, -3.0, width + 1.0, 5.0)
    sketch.box(PSDM, -1.0, -1.0, width, 3.0)

    contacts = []
    for index, gate in enumerate(gates):
        x = 1.0 + index * PAIR_PITCH
        sketch.box(centroids.POLY, x - 0.5, -0.3, x + 0.5, 3.5)
        sketch.contact(x, 3.0)
        sketch.stack(x, 3.0, 0, 1)
        sketch.drop(x, 3.0, track[gate_ports[gate]])
        if shared is None:
            sketch.box(centroids.DIFF, x - 1.4, 0.0, x + 1.4, 2.0)
            contacts += [(x - 1.0, "tail"), (x + 1.0, drains[gate])]
    if shared is not None:
        sketch.box(centroids.DIFF, -0.5, 0.0, width - 0.5, 2.0)
        contacts = [(1.0 + (index - 0.5) * PAIR_PITCH, port) for index, port in enumerate(shared)]
    for x, port in contacts:
        sketch.contact(x, 1.0)
        sketch.stack(x, 1.0, 0, 1)
        sketch.drop(x, 1.0, track[port])

    tracks(sketch, {port: (y, -2.0, width) for port, y in track.items()})
    return sketch.write(folder)


# built core

@pytest.mark.parametrize("cell", ["topal_pnp", "topal_res", "topal_pair"])
def test_built_core(cell):
    report = measure(BUILT / f"{cell}.gds")
    print(report.text())
    assert report.cell == cell
    assert report.passed, report.text()


# pnp array

def test_pnp_centred(tmp_path):
    report = measure(draw_pnp(tmp_path))
    assert report.passed, report.text()
    assert [report.count(group) for group in ("Q1", "Q2", "Q3", "dummy")] == [1, 8, 2, 14]
    assert report.centroid("Q1") == pytest.approx((8.0, 8.0), abs=1e-9)
    assert report.worst.distance == pytest.approx(0.0, abs=1e-9)
    assert report.pitch == pytest.approx(4.0)
    assert report.tolerance == pytest.approx(0.04)


def test_pnp_kit_cells(tmp_path):
    # The kit's cell carries Emitter, Base and Collector labels of its own.
    report = measure(draw_pnp(tmp_path, kit=True))
    assert report.passed, report.text()
    assert [report.count(group) for group in ("Q1", "Q2", "Q3", "dummy")] == [1, 8, 2, 14]
    assert report.centroid("Q1") == pytest.approx((8.0, 8.0), abs=1e-9)

    report = measure(draw_pnp(tmp_path, pnp_plan(((2, 2), (3, 2))), kit=True))
    q2, q3 = report.offsets
    assert (q2.dx, q2.dy) == pytest.approx((-4.5, 0.0), abs=1e-9)
    assert (q3.dx, q3.dy) == pytest.approx((-4.0, 0.0), abs=1e-9)
    assert not report.passed


def test_pnp_q1_in_a_corner(tmp_path):
    report = measure(draw_pnp(tmp_path, pnp_plan(((2, 2), (1, 1)))))
    assert not report.passed
    q2, q3 = report.offsets
    assert (q2.dx, q2.dy) == pytest.approx((4.5, 4.5), abs=1e-9)
    assert (q3.dx, q3.dy) == pytest.approx((4.0, 4.0), abs=1e-9)
    assert report.worst is q2
    assert any("Q2 centroid lies 6.3640 um from Q1" in line for line in report.failures)


def test_pnp_worst_is_q3(tmp_path):
    # one Q3 unit one place down the ring
    report = measure(draw_pnp(tmp_path, pnp_plan(((4, 2), (4, 3)))))
    q2, q3 = report.offsets
    assert q2.distance == pytest.approx(0.0, abs=1e-9)
    assert (q3.dx, q3.dy) == pytest.approx((0.0, 2.0), abs=1e-9)
    assert report.worst is q3
    assert len(report.failures) == 1 and "Q3 centroid" in report.failures[0]


def test_pnp_worst_is_q2(tmp_path):
    # one Q2 unit out to the ring's corner
    report = measure(draw_pnp(tmp_path, pnp_plan(((3, 3), (4, 4)))))
    q2, q3 = report.offsets
    assert (q2.dx, q2.dy) == pytest.approx((0.5, 0.5), abs=1e-9)
    assert q3.distance == pytest.approx(0.0, abs=1e-9)
    assert report.worst is q2
    assert len(report.failures) == 1 and "Q2 centroid" in report.failures[0]


@pytest.mark.parametrize("pitch_x, pitch_y", [(4.0, 6.0), (6.0, 4.0)])
def test_pnp_tolerance_from_the_smaller_pitch(tmp_path, pitch_x, pitch_y):
    report = measure(draw_pnp(tmp_path, pitch_x=pitch_x, pitch_y=pitch_y))
    assert report.pitch == pytest.approx(4.0)
    assert report.tolerance == pytest.approx(0.04)
    assert report.centroid("Q1") == pytest.approx((2 * pitch_x, 2 * pitch_y))
    assert report.passed


def test_pnp_wrong_count(tmp_path):
    grid = pnp_plan()
    grid[0][0] = "e3"
    with pytest.raises(LayoutError, match="Q3 has 3 units, not 2"):
        measure(draw_pnp(tmp_path, grid))


def test_pnp_without_labels(tmp_path):
    with pytest.raises(LayoutError, match="no label for port e1, e2, e3, vss"):
        measure(draw_pnp(tmp_path, labels=False))


# split resistors

RES_GROUPS = ("R1", "R2", "T8", "T4", "T2", "T1", "dummy")
RES_AXIS = 57.5 * RES_PITCH


def test_res_centred(tmp_path):
    report = measure(draw_res(tmp_path))
    assert report.passed, report.text()
    assert [report.count(group) for group in RES_GROUPS] == [20, 79, 8, 4, 2, 1, 2]
    for group in ("R1", "T8", "T4", "T2"):
        assert report.centroid(group) == pytest.approx((RES_AXIS, 5.0), abs=1e-9)
    assert report.centroid("T1") == pytest.approx((RES_AXIS + RES_PITCH / 2, 5.0), abs=1e-9)
    assert report.centroid("R2") == pytest.approx((RES_AXIS - RES_PITCH / 2 / 79, 5.0), abs=1e-9)
    assert [offset.first for offset in report.offsets] == ["R2", "T8", "T4", "T2", "T1"]
    assert report.offsets[-1].allowance == pytest.approx(RES_PITCH / 2)
    assert report.worst is report.offsets[0]
    assert report.tolerance == pytest.approx(0.01 * RES_PITCH)


def test_res_neighbours_swapped(tmp_path):
    plan = res_plan()
    place = plan.index("R1")
    assert plan[place - 1] == "R2"
    plan[place - 1], plan[place] = "R1", "R2"
    report = measure(draw_res(tmp_path, plan))
    offset = report.offsets[0]
    assert offset.dx == pytest.approx(RES_PITCH * (1 / 20 + 1 / 79 - 1 / 158), abs=1e-9)
    assert offset.dy == pytest.approx(0.0, abs=1e-9)
    assert not report.passed
    assert "R2 centroid lies 0.1408 um from R1" in report.failures[0]


def test_res_trim_units_swapped(tmp_path):
    # the T4 unit next to the middle's right side changes places with its T8 neighbour
    plan = res_plan()
    place = 1 + 57 + 4
    assert plan[place:place + 2] == ["T4", "T8"]
    plan[place], plan[place + 1] = "T8", "T4"
    report = measure(draw_res(tmp_path, plan))
    assert [report.count(group) for group in RES_GROUPS] == [20, 79, 8, 4, 2, 1, 2]
    offsets = {offset.first: offset for offset in report.offsets}
    assert offsets["T8"].dx == pytest.approx(-RES_PITCH / 8, abs=1e-9)
    assert offsets["T4"].dx == pytest.approx(RES_PITCH / 4, abs=1e-9)
    assert report.worst is offsets["T4"]
    assert report.failures == [
        "topal_res: T8 centroid lies 0.3125 um from R1 (dx -0.3125, dy +0.0000 um), tolerance 0.0250 um",
        "topal_res: T4 centroid lies 0.6250 um from R1 (dx +0.6250, dy +0.0000 um), tolerance 0.0250 um",
    ]


def test_res_lone_unit_off_the_middle(tmp_path):
    plan = res_plan()
    place = plan.index("T1")
    plan[place], plan[place + 10] = plan[place + 10], "T1"
    report = measure(draw_res(tmp_path, plan))
    assert [offset.first for offset in report.offsets if offset.distance > 1.0] == ["T1"]
    assert "T1 centroid lies 26.2500 um from R1" in report.failures[-1]
    assert "tolerance 1.2750 um" in report.failures[-1]


def test_res_wrong_count(tmp_path):
    plan = res_plan()
    plan[plan.index("R1")] = "R2"
    with pytest.raises(LayoutError, match="R1 has 19 units, not 20"):
        measure(draw_res(tmp_path, plan))


def test_res_taps_out_of_order(tmp_path):
    with pytest.raises(LayoutError, match="the R2 segment from vref reaches t4 before t8"):
        measure(draw_res(tmp_path, rename={"t8": "t4", "t4": "t8"}))


def test_res_stray_unit(tmp_path):
    path = draw_res(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    cell.shapes(layout.layer(*centroids.POLY)).insert(db.DBox(-10.7, 0.0, -9.3, 10.0))
    cell.shapes(layout.layer(*centroids.POLY_RES)).insert(db.DBox(-10.7, 3.1, -9.3, 6.9))
    layout.write(str(path))
    with pytest.raises(LayoutError, match=r"resistor at \(-10.000, 5.000\) um is on no segment"):
        measure(path)


# input pair

@pytest.mark.parametrize("shared", [None, ("da", "tail", "db", "tail", "da")])
def test_pair_common_centroid(tmp_path, shared):
    report = measure(draw_pair(tmp_path, "ABBA", shared))
    assert report.passed, report.text()
    assert report.centroid("A") == pytest.approx((1.0 + 1.5 * PAIR_PITCH, 1.0), abs=1e-9)
    assert report.offsets[0].distance == pytest.approx(0.0, abs=1e-9)
    assert report.tolerance == pytest.approx(0.01 * PAIR_PITCH)


@pytest.mark.parametrize("gates, shared, dx", [
    ("ABAB", None, -PAIR_PITCH),
    ("BABA", None, PAIR_PITCH),
    ("AABB", ("tail", "da", "tail", "db", "tail"), -2 * PAIR_PITCH),
])
def test_pair_out_of_centroid(tmp_path, gates, shared, dx):
    report = measure(draw_pair(tmp_path, gates, shared))
    (offset,) = report.offsets
    assert offset.dx == pytest.approx(dx, abs=1e-9)
    assert offset.dy == pytest.approx(0.0, abs=1e-9)
    assert not report.passed
    assert f"A centroid lies {abs(dx):.4f} um from B" in report.failures[0]


def test_pair_drain_on_the_wrong_side(tmp_path):
    with pytest.raises(LayoutError, match="gate at .* is on ina but its diffusion reaches db and tail"):
        measure(draw_pair(tmp_path, "ABBA", ("db", "tail", "db", "tail", "da")))


def test_pair_wrong_count(tmp_path):
    with pytest.raises(LayoutError, match="A has 3 units, not 2"):
        measure(draw_pair(tmp_path, "ABAA"))


def test_pair_dummy_gates(tmp_path):
    report = measure(draw_pair(tmp_path, "TABBAT"))
    assert report.count("dummy") == 2
    assert report.centroid("A") == pytest.approx((1.0 + 2.5 * PAIR_PITCH, 1.0), abs=1e-9)
    assert report.passed, report.text()


# worst of several offsets, in both orders

@pytest.mark.parametrize("first, second, worst", [(0.3, 0.1, 0), (0.1, 0.3, 1)])
def test_worst_offset(first, second, worst):
    offsets = [Offset("Q2", "Q1", first, 0.0), Offset("Q3", "Q1", 0.0, second)]
    report = Report("topal_pnp", [], 4.0, 0.2, offsets)
    assert report.worst is offsets[worst]
    assert len(report.failures) == 1
    assert ("Q2" if worst == 0 else "Q3") in report.failures[0]


# inputs that can't be read

def test_missing_gds(tmp_path):
    with pytest.raises(LayoutError, match="no GDS file"):
        measure(tmp_path / "topal_pnp.gds")


def test_garbled_gds(tmp_path):
    path = tmp_path / "topal_pnp.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(LayoutError):
        measure(path)


def test_cut_gds(tmp_path):
    whole = draw_pnp(tmp_path).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(LayoutError):
        measure(path)


def test_text_file(tmp_path):
    path = tmp_path / "topal_pnp.gds"
    path.write_text("topal_pnp\n")
    with pytest.raises(LayoutError):
        measure(path)


def test_foreign_top_cell(tmp_path):
    with pytest.raises(LayoutError, match="no single top cell"):
        measure(draw_pnp(tmp_path, name="nokit_pnp"))


def test_label_off_metal(tmp_path):
    path = draw_pair(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    cell.shapes(layout.layer(68, 5)).insert(db.DText("ina", db.DTrans(db.DVector(-30.0, -30.0))))
    layout.write(str(path))
    with pytest.raises(LayoutError, match="label ina on met1 .* touches no conductor"):
        measure(path)


def test_shorted_ports(tmp_path):
    path = draw_pair(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    cell.shapes(layout.layer(70, 20)).insert(db.DBox(-2.2, -9.2, -1.8, -5.0))
    layout.write(str(path))
    with pytest.raises(LayoutError, match="are shorted"):
        measure(path)


def test_command_line(tmp_path, capsys):
    (tmp_path / "good").mkdir()
    good = draw_pair(tmp_path / "good")
    assert centroids.main([str(good)]) == 0
    assert "topal_pair: worst offset 0.0000 um (A - B): PASS" in capsys.readouterr().out

    bad = draw_pair(tmp_path, "ABAB")
    assert centroids.main([str(bad)]) == 1
    assert "A centroid lies 3.0000 um from B" in capsys.readouterr().out

    assert centroids.main([str(tmp_path / "none.gds")]) == 1
    assert "error: no GDS file" in capsys.readouterr().err
