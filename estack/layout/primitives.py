"""Layout primitives for sg13_hv devices."""

import dataclasses

import klayout.db as db

from . import layers

# manufacturing grid, in nm
GRID = 5

# device rules, in um
SOURCE_DRAIN = 0.40
STRIPE_METAL = 0.29
ENDCAP = 0.18
BAR_GAP = 0.18
BAR = 0.30
TAP = 0.30
MIN_LENGTH = {"nmos": 0.6, "pmos": 0.5}
MIN_WIDTH = 0.30
THICK_OXIDE = 0.34
PSD_OVER_GATE = 0.40
PSD_OVER_ACTIV = 0.18
PSD_OVER_TAP = 0.03
NWELL_OVER_TAP = 0.62
NWELL_TO_TAP = 0.62

# ring clearance, in um
SIDE_CLEARANCE = 0.21
END_CLEARANCE = 0.43
BAR_CLEARANCE = 0.70

METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
METAL_LAYERS = {"Metal1": layers.METAL1, "Metal2": layers.METAL2, "Metal3": layers.METAL3, "Metal4": layers.METAL4}


@dataclasses.dataclass(frozen=True)
class CutRule:
    layer: tuple
    size: float
    space: float
    array_space: float
    crowd: int
    enclosure: float


CUTS = {
    "Cont": CutRule(layers.CONT, 0.16, 0.18, 0.20, 4, 0.07),
    "Via1": CutRule(layers.VIA1, 0.19, 0.22, 0.29, 3, 0.05),
    "Via2": CutRule(layers.VIA2, 0.19, 0.22, 0.29, 3, 0.05),
    "Via3": CutRule(layers.VIA3, 0.19, 0.22, 0.29, 3, 0.05),
}
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}


def nm(value):
    """Database units of a length in um, on the manufacturing grid."""
    return int(round(value * 1000 / GRID)) * GRID


def um(value):
    """um of a length in database units."""
    return value / 1000


def draw(cell, layer, shape):
    cell.shapes(cell.layout().layer(*layer)).insert(shape)
    return shape


def _count(length, rule, space):
    return int((length - 2 * nm(rule.enclosure) + nm(space)) // (nm(rule.size) + nm(space)))


def _offsets(start, length, count, rule, space):
    pitch = nm(rule.size) + nm(space)
    used = count * pitch - nm(space)
    first = start + (length - used) // 2 // GRID * GRID
    return [first + n * pitch for n in range(count)]


def cut_array(cell, cut, area):
    """Fill a rectangle with as many cuts as its metal enclosure allows."""
    rule = CUTS[cut]
    space_x = space_y = rule.space
    columns = _count(area.width(), rule, space_x)
    rows = _count(area.height(), rule, space_y)
    if columns < 1 or rows < 1:
        raise ValueError(f"{cut} does not fit in {area.to_dtype(0.001)}")

    # Space a crowded array wider in both directions, which meets the one-direction rule.
    if columns > rule.crowd and rows > rule.crowd:
        space_x = space_y = rule.array_space
        columns = _count(area.width(), rule, space_x)
        rows = _count(area.height(), rule, space_y)

    size = nm(rule.size)
    cuts = []
    for x in _offsets(area.left, area.width(), columns, rule, space_x):
        for y in _offsets(area.bottom, area.height(), rows, rule, space_y):
            cuts.append(draw(cell, rule.layer, db.Box(x, y, x + size, y + size)))
    return cuts


def via_stack(cell, area, bottom="Metal1", top="Metal4"):
    """Metal on every level from bottom to top over a rectangle, joined by cut arrays.

    A bottom of Activ or GatPoly starts with contacts. The caller draws that layer.
    """
    if bottom in ("Activ", "GatPoly"):
        cut_array(cell, "Cont", area)
        bottom = "Metal1"
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        draw(cell, METAL_LAYERS[metal], area)
    for metal in levels[:-1]:
        cut_array(cell, CUT_ABOVE[metal], area)
    return area


def pin(cell, metal, area, name):
    """A port: a pin shape on the metal and its label, in the top cell."""
    draw(cell, layers.PIN[metal], area)
    draw(cell, layers.PIN[metal], db.Text(name, area.center().x, area.center().y))
    return area


def net_label(cell, metal, point, name):
    """A net name on the metal's text layer, which names the net without making a port."""
    return draw(cell, layers.TEXT[metal], db.Text(name, point.x, point.y))


@dataclasses.dataclass
class Mos:
    kind: str
    activ: db.Box
    stripes: list
    gate: db.Box
    bar_top: bool
    clearance: db.Box

    @property
    def sources(self):
        return self.stripes[0::2]

    @property
    def drains(self):
        return self.stripes[1::2]

    @property
    def middle(self):
        return (self.activ.bottom + self.activ.top) // 2


def check_size(kind, w, l, fingers):
    if kind not in MIN_LENGTH:
        raise ValueError(f"kind must be nmos or pmos, not {kind!r}")
    if l < MIN_LENGTH[kind] - 1e-9:
        raise ValueError(f"l = {l:g} um is below the {MIN_LENGTH[kind]:g} um minimum of sg13_hv_{kind}")
    if w < MIN_WIDTH - 1e-9:
        raise ValueError(f"w = {w:g} um per finger is below the {MIN_WIDTH:g} um minimum of sg13_hv_{kind}")
    if fingers < 1 or int(fingers) != fingers:
        raise ValueError(f"fingers = {fingers} must be a whole number of at least 1")


def mos(cell, kind, w, l, fingers, x=0.0, y=0.0, bar_top=True):
    """A multi-finger sg13_hv MOS whose Activ starts at (x, y) um, with w per finger."""
    check_size(kind, w, l, fingers)
    left, bottom = nm(x), nm(y)
    width, length, stripe = nm(w), nm(l), nm(SOURCE_DRAIN)
    pitch = length + stripe
    activ = draw(cell, layers.ACTIV, db.Box(left, bottom, left + fingers * pitch + stripe, bottom + width))

    # source and drain stripes
    stripes = []
    for n in range(fingers + 1):
        column = db.Box(left + n * pitch, bottom, left + n * pitch + stripe, bottom + width)
        cuts = db.Region(cut_array(cell, "Cont", column)).bbox()
        inset = (stripe - nm(STRIPE_METAL)) // 2
        metal = db.Box(column.left + inset, cuts.bottom - nm(0.05), column.right - inset, cuts.top + nm(0.05))
        stripes.append(draw(cell, layers.METAL1, metal))

    # gates and their bar
    if bar_top:
        bar = db.Box(activ.left + stripe, activ.top + nm(BAR_GAP), activ.right - stripe, activ.top + nm(BAR_GAP + BAR))
        poly_bottom, poly_top = activ.bottom - nm(ENDCAP), bar.top
    else:
        bar = db.Box(activ.left + stripe, activ.bottom - nm(BAR_GAP + BAR),
                     activ.right - stripe, activ.bottom - nm(BAR_GAP))
        poly_bottom, poly_top = bar.bottom, activ.top + nm(ENDCAP)
    for n in range(fingers):
        gate_left = left + stripe + n * pitch
        draw(cell, layers.GATPOLY, db.Box(gate_left, poly_bottom, gate_left + length, poly_top))
    draw(cell, layers.GATPOLY, bar)
    cut_array(cell, "Cont", bar)
    gate = db.Box(bar.left, bar.bottom + nm(0.02), bar.right, bar.top + nm(0.02))
    if not bar_top:
        gate = db.Box(bar.left, bar.bottom - nm(0.02), bar.right, bar.top - nm(0.02))
    draw(cell, layers.METAL1, gate)

    # oxide and implant
    draw(cell, layers.THICKGATEOX, activ.enlarged(nm(THICK_OXIDE), nm(THICK_OXIDE)))
    if kind == "pmos":
        implant = activ.enlarged(nm(PSD_OVER_ACTIV), nm(PSD_OVER_GATE))
        draw(cell, layers.PSD, implant + bar.enlarged(nm(0.07), nm(0.07)))

    # room left for a ring
    bar_side, end_side = nm(BAR_CLEARANCE), nm(END_CLEARANCE)
    clearance = db.Box(activ.left - nm(SIDE_CLEARANCE), activ.bottom - (end_side if bar_top else bar_side),
                       activ.right + nm(SIDE_CLEARANCE), activ.top + (bar_side if bar_top else end_side))
    return Mos(kind, activ, stripes, gate, bar_top, clearance)


@dataclasses.dataclass
class Ring:
    kind: str
    inner: db.Box
    outer: db.Box
    sides: list

    @property
    def bottom(self):
        return self.sides[0]

    @property
    def top(self):
        return self.sides[1]

    @property
    def left(self):
        return self.sides[2]

    @property
    def right(self):
        return self.sides[3]


def ring(cell, kind, inner, width=TAP):
    """A closed tap ring of Activ, contacts and Metal1 around the hole inner (ptap or ntap)."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"kind must be ptap or ntap, not {kind!r}")
    band = nm(width)
    outer = inner.enlarged(band, band)
    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    shape = db.Region(outer) - db.Region(inner)
    draw(cell, layers.ACTIV, shape)
    draw(cell, layers.METAL1, shape)

    # Keep the short sides' contacts off the corners, which the long sides already fill.
    keep_off = nm(0.04)
    for side in sides[:2]:
        cut_array(cell, "Cont", side)
    for side in sides[2:]:
        cut_array(cell, "Cont", side.enlarged(0, -keep_off))

    # implant or well under the ring
    layer, margin = (layers.PSD, nm(PSD_OVER_TAP)) if kind == "ptap" else (layers.NWELL, nm(NWELL_OVER_TAP))
    draw(cell, layer, db.Region(outer.enlarged(margin, margin)) - db.Region(inner.enlarged(-margin, -margin)))
    return Ring(kind, inner, outer, sides)


def nwell(cell, area):
    return draw(cell, layers.NWELL, area)


@dataclasses.dataclass
class IsolatedWell:
    ptap: Ring
    ntap: Ring
    outer: db.Box


def isolated_well(cell, inner):
    """An isolated p-well: a ptap ring around inner, an NWell ring with its ntap, and nBuLay under both."""
    ptap = ring(cell, "ptap", inner)
    gap = nm(NWELL_TO_TAP + NWELL_OVER_TAP)
    ntap = ring(cell, "ntap", ptap.outer.enlarged(gap, gap))
    margin = nm(NWELL_OVER_TAP)
    outer = ntap.outer.enlarged(margin, margin)
    draw(cell, layers.NBULAY, outer)
    return IsolatedWell(ptap, ntap, outer)


def isolated_nmos(cell, w, l, fingers, x=0.0, y=0.0, bar_top=True):
    """An sg13_hv NMOS in its own isolated p-well."""
    device = mos(cell, "nmos", w, l, fingers, x, y, bar_top)
    return device, isolated_well(cell, device.clearance)


def pmos_well(cell, rings):
    """One NWell under PMOS ntap rings and their holes."""
    margin = nm(NWELL_OVER_TAP)
    return [nwell(cell, each.outer.enlarged(margin, margin)) for each in rings]


def strap(cell, stripes, area):
    """A strap on Metal2 over the given Metal1 stripes, with Via1 where each stripe crosses it."""
    for stripe in stripes:
        crossing = stripe & area
        if not crossing.empty():
            cut_array(cell, "Via1", crossing)
    return draw(cell, layers.METAL2, area)
