"""Guard-ring test layouts."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from estack.layout import layers

# lengths in nm, one database unit each
DBU = 0.001
GRID = 5
TAP_WIDTH = 500
WELL_WIDTH = 1500
TOP_CELL = "ring_case"


@dataclass
class Expected:
    devices: int
    failing: list = field(default_factory=list)


class Sketch:
    def __init__(self, top=TOP_CELL, layout=None):
        if layout is None:
            layout = db.Layout()
            layout.dbu = DBU
        self.layout = layout
        self.cell = layout.create_cell(top)

    def child(self, name):
        return Sketch(name, self.layout)

    def place(self, child, x, y):
        instance = db.CellInstArray(child.cell.cell_index(), db.Trans(x, y))
        self.cell.insert(instance)

    def box(self, spec, left, bottom, right, top):
        index = self.layout.layer(*spec)
        self.cell.shapes(index).insert(db.Box(left, bottom, right, top))

    def ring(self, specs, hole, width, gap=None):
        # Split the right bar at mid-height when a gap is given, so a gap of
        # zero leaves two pieces that merely abut.
        left, bottom, right, top = hole
        middle = (bottom + top) // 2
        bars = [
            (left - width, bottom - width, right + width, bottom),
            (left - width, top, right + width, top + width),
            (left - width, bottom, left, top),
        ]
        if gap is None:
            bars.append((right, bottom, right + width, top))
        else:
            bars.append((right, bottom, right + width, middle))
            bars.append((right, middle + gap, right + width, top))
        for spec in specs:
            for bar in bars:
                self.box(spec, *bar)

    def write(self, path):
        self.layout.write(str(path))
        return path


def grow(box, left, bottom=None, right=None, top=None):
    bottom = left if bottom is None else bottom
    right = left if right is None else right
    top = left if top is None else top
    return (box[0] - left, box[1] - bottom, box[2] + right, box[3] + top)


# devices, with Activ 2000 nm by 1000 nm from (x, y)
def device_box(x, y):
    return (x, y, x + 2000, y + 1000)


def nmos(sketch, x, y):
    activ = device_box(x, y)
    sketch.box(layers.ACTIV, *activ)
    sketch.box(layers.NSD, *activ)
    sketch.box(layers.GATPOLY, x + 750, y - 300, x + 1250, y + 1300)
    return activ


def pmos(sketch, x, y):
    activ = device_box(x, y)
    sketch.box(layers.ACTIV, *activ)
    sketch.box(layers.PSD, *activ)
    sketch.box(layers.GATPOLY, x + 750, y - 300, x + 1250, y + 1300)
    return activ


def gate_centre(activ):
    return ((activ[0] + 1000) * DBU, (activ[1] + 500) * DBU)


def failure(kind, activ, phrase):
    return (kind, *gate_centre(activ), phrase)


# rings around a hole (left, bottom, right, top)
def ptap_ring(sketch, hole, gap=None):
    sketch.ring([layers.ACTIV, layers.PSD], hole, TAP_WIDTH, gap)
    return grow(hole, TAP_WIDTH)


def ntap_ring(sketch, hole, gap=None):
    sketch.ring([layers.ACTIV, layers.NSD], hole, TAP_WIDTH, gap)
    return grow(hole, TAP_WIDTH)


def isolation_ring(sketch, hole, gap=None):
    sketch.ring([layers.NWELL], hole, WELL_WIDTH, gap)
    sketch.ring([layers.ACTIV, layers.NSD], grow(hole, 500), TAP_WIDTH, gap)
    return grow(hole, WELL_WIDTH)


def guarded_nmos(sketch, x, y, gap=None):
    activ = nmos(sketch, x, y)
    ptap_ring(sketch, grow(activ, 1000), gap)
    return activ


def guarded_pmos(sketch, x, y, gap=None):
    activ = pmos(sketch, x, y)
    edge = ntap_ring(sketch, grow(activ, 1000), gap)
    sketch.box(layers.NWELL, *grow(edge, 300))
    return activ


def isolated_nmos(sketch, x, y, buried="full"):
    activ = nmos(sketch, x, y)
    tap_edge = ptap_ring(sketch, grow(activ, 1000))
    hole = grow(tap_edge, 1000)
    well_edge = isolation_ring(sketch, hole)
    if buried == "full":
        sketch.box(layers.NBULAY, *well_edge)
    elif buried == "hole":
        sketch.box(layers.NBULAY, *hole)
    elif buried == "short":
        sketch.box(layers.NBULAY, hole[0] + 500, hole[1], hole[2], hole[3])
    return activ


# cases that pass
def nmos_in_ptap_ring(sketch):
    guarded_nmos(sketch, 0, 0)
    return Expected(1)


def pmos_in_ntap_ring(sketch):
    guarded_pmos(sketch, 0, 0)
    return Expected(1)


def isolated_nmos_in_both_rings(sketch):
    isolated_nmos(sketch, 0, 0)
    return Expected(1)


def isolated_nmos_nbulay_touching_ring(sketch):
    isolated_nmos(sketch, 0, 0, buried="hole")
    return Expected(1)


def ring_closed_with_zero_gap(sketch):
    guarded_nmos(sketch, 0, 0, gap=0)
    return Expected(1)


def device_inside_ring_by_one_step(sketch):
    activ = nmos(sketch, 0, 0)
    ptap_ring(sketch, grow(activ, GRID, 1000, 1000, 1000))
    return Expected(1)


def shared_and_nested_rings(sketch):
    guarded_nmos(sketch, 0, 0)
    nmos(sketch, 6000, 0)
    guarded_pmos(sketch, 12000, 0)

    # share one ring around all three
    ptap_ring(sketch, (-3000, -3000, 17000, 4000))
    return Expected(3)


def double_isolation_ring(sketch):
    activ = nmos(sketch, 0, 0)
    tap_edge = ptap_ring(sketch, grow(activ, 1000))
    inner_hole = grow(tap_edge, 1000)
    inner_edge = isolation_ring(sketch, inner_hole)
    sketch.box(layers.NBULAY, *inner_edge)

    # add an outer NWell ring without nBuLay
    isolation_ring(sketch, grow(inner_edge, 2000))
    return Expected(1)


# cases that fail
def ring_with_wide_gap(sketch):
    activ = guarded_nmos(sketch, 0, 0, gap=500)
    return Expected(1, [failure("NMOS", activ, "no ptap ring")])


def ring_with_one_step_gap(sketch):
    activ = guarded_nmos(sketch, 0, 0, gap=GRID)
    return Expected(1, [failure("NMOS", activ, "no ptap ring")])


def ring_of_corner_touching_bars(sketch):
    activ = nmos(sketch, 0, 0)
    left, bottom, right, top = grow(activ, 1000)
    width = TAP_WIDTH
    for spec in (layers.ACTIV, layers.PSD):
        sketch.box(spec, left, bottom - width, right, bottom)
        sketch.box(spec, left, top, right, top + width)
        sketch.box(spec, left - width, bottom, left, top)
        sketch.box(spec, right, bottom, right + width, top)
    return Expected(1, [failure("NMOS", activ, "no ptap ring")])


def nmos_in_ndiff_ring(sketch):
    activ = nmos(sketch, 0, 0)
    ntap_ring(sketch, grow(activ, 1000))
    return Expected(1, [failure("NMOS", activ, "no ptap ring")])


def pmos_in_pdiff_ring(sketch):
    activ = pmos(sketch, 0, 0)
    edge = ptap_ring(sketch, grow(activ, 1000))
    sketch.box(layers.NWELL, *grow(edge, 300))
    return Expected(1, [failure("PMOS", activ, "no ntap ring")])


def pmos_ring_in_other_well(sketch):
    activ = pmos(sketch, 0, 0)
    sketch.box(layers.NWELL, *grow(activ, 300))
    hole = grow(activ, 1000)
    ntap_ring(sketch, hole)
    sketch.ring([layers.NWELL], grow(hole, -300), TAP_WIDTH + 600)
    return Expected(1, [failure("PMOS", activ, "another NWell")])


def device_outside_ring_by_one_step(sketch):
    activ = nmos(sketch, 0, 0)
    ptap_ring(sketch, grow(activ, -GRID, 1000, 1000, 1000))
    return Expected(1, [failure("NMOS", activ, "no ptap ring")])


def device_touching_ring(sketch):
    activ = nmos(sketch, 0, 0)
    ptap_ring(sketch, grow(activ, 0, 1000, 1000, 1000))
    return Expected(1, [failure("NMOS", activ, "no ptap ring")])


def pair_open_ring_first(sketch):
    open_activ = guarded_nmos(sketch, 0, 0, gap=GRID)
    guarded_nmos(sketch, 6000, 0, gap=0)
    return Expected(2, [failure("NMOS", open_activ, "no ptap ring")])


def pair_closed_ring_first(sketch):
    guarded_nmos(sketch, 0, 0, gap=0)
    open_activ = guarded_nmos(sketch, 6000, 0, gap=GRID)
    return Expected(2, [failure("NMOS", open_activ, "no ptap ring")])


def isolated_nmos_without_nbulay(sketch):
    activ = isolated_nmos(sketch, 0, 0, buried="none")
    return Expected(1, [failure("NMOS", activ, "no nBuLay")])


def isolated_nmos_nbulay_short(sketch):
    activ = isolated_nmos(sketch, 0, 0, buried="short")
    return Expected(1, [failure("isolated NMOS", activ, "stops short")])


def isolated_nmos_well_ring_gap(sketch):
    activ = nmos(sketch, 0, 0)
    tap_edge = ptap_ring(sketch, grow(activ, 1000))
    hole = grow(tap_edge, 1000)
    well_edge = isolation_ring(sketch, hole, gap=GRID)
    sketch.box(layers.NBULAY, *well_edge)
    return Expected(1, [failure("isolated NMOS", activ, "no isolation ring")])


def isolated_nmos_ptap_outside(sketch):
    activ = nmos(sketch, 0, 0)
    hole = grow(activ, 1000)
    well_edge = isolation_ring(sketch, hole)
    sketch.box(layers.NBULAY, *well_edge)
    ptap_ring(sketch, grow(well_edge, 1000))
    return Expected(1, [failure("isolated NMOS", activ, "no ptap ring inside")])


def butted_tap_strap(sketch):
    activ = guarded_nmos(sketch, 0, 0)

    # join the source to the ring
    for spec in (layers.ACTIV, layers.PSD):
        sketch.box(spec, -1000, 300, 0, 700)
    return Expected(1, [failure("NMOS", activ, "no ptap ring")])


def butted_tap_surround(sketch):
    activ = (0, 0, 2000, 1000)

    # draw one Activ shape with pSD on its rim
    sketch.box(layers.ACTIV, -1500, -1500, 3500, 2500)
    sketch.box(layers.NSD, *activ)
    sketch.box(layers.GATPOLY, 750, -300, 1250, 1300)
    sketch.ring([layers.PSD], (-1000, -1000, 3000, 2000), TAP_WIDTH)
    return Expected(1, [failure("NMOS", activ, "no ptap ring")])


def placed_cell_one_ring(sketch):
    # Draw the device in a child cell, so the check must flatten to see it.
    device = sketch.child("nmos_cell")
    activ = nmos(device, 0, 0)
    sketch.place(device, 0, 0)
    sketch.place(device, 6000, 0)
    ptap_ring(sketch, grow(activ, 1000))
    return Expected(2, [failure("NMOS", device_box(6000, 0), "no ptap ring")])


def gates_partly_over_nbulay(sketch):
    activ = nmos(sketch, 0, 0)
    tap_edge = ptap_ring(sketch, grow(activ, 1000))
    hole = grow(tap_edge, 1000)
    isolation_ring(sketch, hole)
    sketch.box(layers.NBULAY, hole[0], hole[1], 1000, hole[3])
    return Expected(1, [failure("NMOS", activ, "partly over nBuLay")])


def gates_straddle_nwell(sketch):
    activ = guarded_nmos(sketch, 0, 0)
    sketch.box(layers.NWELL, 1000, -500, 4000, 1500)
    return Expected(1, [failure("MOS", activ, "straddle")])


def _double_well_ptap_between(sketch, inner_first):
    # The report must name the inner NWell ring in either drawing order.
    activ = nmos(sketch, 0, 0)
    inner_hole = grow(activ, 1000)
    inner_edge = grow(inner_hole, WELL_WIDTH)
    tap_edge = grow(grow(inner_edge, 1000), TAP_WIDTH)
    outer_hole = grow(tap_edge, 1000)
    if inner_first:
        isolation_ring(sketch, inner_hole)
        isolation_ring(sketch, outer_hole)
    else:
        isolation_ring(sketch, outer_hole)
        isolation_ring(sketch, inner_hole)
    ptap_ring(sketch, grow(inner_edge, 1000))
    sketch.box(layers.NBULAY, *inner_edge)
    return Expected(1, [failure("isolated NMOS", activ, "no ptap ring inside")])


def double_well_inner_drawn_first(sketch):
    return _double_well_ptap_between(sketch, inner_first=True)


def double_well_outer_drawn_first(sketch):
    return _double_well_ptap_between(sketch, inner_first=False)


def double_well_nbulay_between(sketch):
    activ = nmos(sketch, 0, 0)
    tap_edge = ptap_ring(sketch, grow(activ, 1000))
    inner_hole = grow(tap_edge, 1000)
    inner_edge = isolation_ring(sketch, inner_hole)
    outer_hole = grow(inner_edge, 2000)
    isolation_ring(sketch, outer_hole)

    # fill only the space between the two rings
    sketch.ring([layers.NBULAY], grow(inner_edge, 500), 1000)
    return Expected(1, [failure("NMOS", activ, "no nBuLay")])


PASSING = [
    nmos_in_ptap_ring,
    pmos_in_ntap_ring,
    isolated_nmos_in_both_rings,
    isolated_nmos_nbulay_touching_ring,
    ring_closed_with_zero_gap,
    device_inside_ring_by_one_step,
    shared_and_nested_rings,
    double_isolation_ring,
]

FAILING = [
    ring_with_wide_gap,
    ring_with_one_step_gap,
    ring_of_corner_touching_bars,
    nmos_in_ndiff_ring,
    pmos_in_pdiff_ring,
    pmos_ring_in_other_well,
    device_outside_ring_by_one_step,
    device_touching_ring,
    pair_open_ring_first,
    pair_closed_ring_first,
    isolated_nmos_without_nbulay,
    isolated_nmos_nbulay_short,
    isolated_nmos_well_ring_gap,
    isolated_nmos_ptap_outside,
    butted_tap_strap,
    butted_tap_surround,
    placed_cell_one_ring,
    gates_partly_over_nbulay,
    gates_straddle_nwell,
    double_well_inner_drawn_first,
    double_well_outer_drawn_first,
    double_well_nbulay_between,
]

CASES = {case.__name__: case for case in PASSING + FAILING}


def build(name, directory):
    sketch = Sketch()
    expected = CASES[name](sketch)
    path = sketch.write(Path(directory) / f"{name}.gds")
    return path, expected


# broken inputs
def empty_layout(directory):
    sketch = Sketch()
    sketch.box(layers.METAL1, 0, 0, 1000, 1000)
    return sketch.write(Path(directory) / "empty_layout.gds")


def two_top_cells(directory):
    sketch = Sketch()
    guarded_nmos(sketch, 0, 0)
    spare = sketch.layout.create_cell("spare")
    spare.shapes(sketch.layout.layer(*layers.METAL1)).insert(db.Box(0, 0, 100, 100))
    return sketch.write(Path(directory) / "two_top_cells.gds")


def garbled_file(directory):
    path = Path(directory) / "garbled.gds"
    path.write_bytes(bytes((n * 151 + 7) % 256 for n in range(4096)))
    return path


def header_then_garbage(directory):
    path = Path(directory) / "header_then_garbage.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff\x13" * 500)
    return path


def truncated_file(directory):
    good = Path(directory) / "whole.gds"
    sketch = Sketch()
    guarded_nmos(sketch, 0, 0)
    sketch.write(good)
    data = good.read_bytes()
    path = Path(directory) / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    return path
