"""Output stack layout."""

import pathlib

import klayout.db as db

from estack.sizing import SizingError, load_sizing

from . import layers
from . import primitives as p
from .primitives import nm

CELL = "powering8m_stack"
PORTS = ["out", "vddh", "vddm", "vss", "x", "y", "mp1_gate", "mn1_gate", "kx_gate", "ky_gate"]

# devices as the floorplan draws them
FLOORPLAN = {
    "MP1": ("pmos", False, {"d": "y", "g": "mp1_gate", "s": "vddh", "b": "vddh"}),
    "MP2": ("pmos", False, {"d": "out", "g": "vddm", "s": "y", "b": "vddh"}),
    "MN2": ("nmos", True, {"d": "out", "g": "vddm", "s": "x", "b": "x"}),
    "MN1": ("nmos", False, {"d": "x", "g": "mn1_gate", "s": "vss", "b": "vss"}),
    "KX": ("pmos", False, {"d": "x", "g": "kx_gate", "s": "vddm", "b": "vddm"}),
    "KY": ("nmos", True, {"d": "y", "g": "ky_gate", "s": "vddm", "b": "vddm"}),
}

# net on each upper strap
UPPER_NET = {"MP1": "vddh", "MP2": "y", "MN2": "out", "MN1": "x", "KY": "vddm", "KX": "vddm"}

# wells and rings, in um
RING_GAP = 0.30
WELL_GAP = 0.62
TAP_TO_WELL = 0.62
ISOLATION = p.TAP + p.NWELL_TO_TAP + p.NWELL_OVER_TAP + p.TAP + p.NWELL_OVER_TAP

# KX's n-well is on vddm, so it keeps NBL.d (2.2 um) from the isolated nBuLay
# beside it and NW.b1 (1.8 um) from the vddh n-well above it, each with 0.1 um to spare.
VDDM_WELL_SIDE = 2.30
VDDM_WELL_ROW = 1.90

# metal, in um
STRAP_SPLIT = 0.12
STRAP_END = 0.035
BAND_SPLIT = 0.30
BAND_GAP = 0.60
GATE_NEAR = 0.205
GATE_FAR = 0.80
TRUNK = 1.0
PIN = 1.0


def finger_width(device):
    return device["w"] / device["ng"]


def centre(low, high):
    return (low + high) // 2 // p.GRID * p.GRID


def pins(name):
    return FLOORPLAN[name][2]


def check_devices(devices):
    """Refuse devices that this floorplan does not draw, naming the device and key."""
    for name in FLOORPLAN:
        if name not in devices:
            raise ValueError(f"{name} is missing, the floorplan draws {', '.join(FLOORPLAN)}")
    for name in devices:
        if name not in FLOORPLAN:
            raise ValueError(f"{name} is not drawn, the floorplan draws {', '.join(FLOORPLAN)}")
    for name, (kind, isolated, _) in FLOORPLAN.items():
        device = devices[name]
        if device["model"] != f"sg13_hv_{kind}":
            raise ValueError(f"{name}.model = {device['model']!r}, the floorplan draws an sg13_hv_{kind}")
        sized = bool(device.get("isolated", False))
        if sized != isolated:
            raise ValueError(f"{name}.isolated = {str(sized).lower()}, the floorplan draws it "
                             f"{'in' if isolated else 'outside'} an isolated p-well")


def stack_devices(sizing):
    """The stack's devices from a checked sizing, refused with the file and key if not drawable."""
    devices = sizing.devices(CELL)
    try:
        check_devices(devices)
    except ValueError as error:
        raise SizingError(f"{sizing.path}: cells.{CELL}.{error}") from None
    return devices


class Stack:
    def __init__(self, devices):
        check_devices(devices)
        self.devices = devices
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)
        self.mos = {}
        self.rings = {}
        self.gates = {}
        self.bands = {}

    def place(self, name, x, y, bar_top, isolated=False):
        device = self.devices[name]
        size = (finger_width(device), device["l"], device["ng"], x, y, bar_top)
        try:
            if isolated:
                placed, self.rings[name] = p.isolated_nmos(self.cell, *size)
            else:
                placed = p.mos(self.cell, FLOORPLAN[name][0], *size)
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
        self.mos[name] = placed
        return placed

    def draw_devices(self):
        tap, well = p.TAP, p.NWELL_OVER_TAP

        # output NMOS in vss ring
        mn1 = self.place("MN1", tap + p.SIDE_CLEARANCE, tap + p.END_CLEARANCE, bar_top=True)
        self.rings["MN1"] = p.ring(self.cell, "ptap", mn1.clearance)

        # cascode in its isolated p-well
        bottom = p.um(self.rings["MN1"].outer.top) + TAP_TO_WELL + ISOLATION + p.END_CLEARANCE
        mn2 = self.place("MN2", ISOLATION + p.SIDE_CLEARANCE, bottom, bar_top=True)
        self.rings["MN2"] = p.isolated_well(self.cell, mn2.clearance)

        # pull-up PMOS pair
        bottom = p.um(self.rings["MN2"].outer.top) + WELL_GAP + well + tap + p.END_CLEARANCE
        mp2 = self.place("MP2", well + tap + p.SIDE_CLEARANCE, bottom, bar_top=True)
        self.rings["MP2"] = p.ring(self.cell, "ntap", mp2.clearance)
        bottom = p.um(self.rings["MP2"].outer.top) + RING_GAP + tap + p.BAR_CLEARANCE
        mp1 = self.place("MP1", well + tap + p.SIDE_CLEARANCE, bottom, bar_top=False)
        self.rings["MP1"] = p.ring(self.cell, "ntap", mp1.clearance)
        self.pmos_well = p.pmos_well(self.cell, [self.rings["MP1"], self.rings["MP2"]])

        # KY beside MP1
        left = p.um(self.pmos_well[0].right) + WELL_GAP + ISOLATION + p.SIDE_CLEARANCE
        bottom = p.um(self.pmos_well[1].top) + WELL_GAP + ISOLATION + p.BAR_CLEARANCE
        self.place("KY", left, bottom, bar_top=False, isolated=True)

        # KX beside the p-well
        left = p.um(self.rings["MN2"].outer.right) + VDDM_WELL_SIDE + well + tap + p.SIDE_CLEARANCE
        top = p.um(self.pmos_well[1].bottom) - VDDM_WELL_ROW - well - tap - p.END_CLEARANCE
        kx = self.place("KX", left, top - finger_width(self.devices["KX"]), bar_top=False)
        self.rings["KX"] = p.ring(self.cell, "ntap", kx.clearance)
        self.kx_well = p.pmos_well(self.cell, [self.rings["KX"]])[0]

        # one thick-oxide region
        activ = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*layers.ACTIV)))
        oxide = nm(p.THICK_OXIDE)
        p.draw(self.cell, layers.THICKGATEOX, activ.bbox().enlarged(oxide, oxide))

    def gate_strip(self, name, left, right):
        """Metal2 over a device's gate bar, stretched to reach left and right."""
        device = self.mos[name]
        activ, gate = device.activ, device.gate
        p.cut_array(self.cell, "Via1", gate)
        if device.bar_top:
            bottom, top = activ.top + nm(GATE_NEAR), activ.top + nm(GATE_FAR)
        else:
            bottom, top = activ.bottom - nm(GATE_FAR), activ.bottom - nm(GATE_NEAR)
        strip = db.Box(min(left, gate.left), bottom, max(right, gate.right), top)
        self.gates[name] = p.draw(self.cell, layers.METAL2, strip)
        return strip

    def extend_sources(self, name, hole, upward):
        """Metal1 from each source stripe to the ring around hole."""
        overlap = nm(0.1)
        for stripe in self.mos[name].sources:
            if upward:
                bridge = db.Box(stripe.left, stripe.top - overlap, stripe.right, hole.top)
                p.draw(self.cell, layers.METAL1, bridge)
            else:
                bridge = db.Box(stripe.left, hole.bottom, stripe.right, stripe.bottom + overlap)
                p.draw(self.cell, layers.METAL1, bridge)

    def join(self, strap, bottom=None, top=None):
        """Via2 from a strap up to its band, inside the band's edges."""
        bottom = strap.bottom if bottom is None else max(strap.bottom, bottom)
        top = strap.top if top is None else min(strap.top, top)
        area = db.Box(strap.left, bottom, strap.right, top)
        p.cut_array(self.cell, "Via2", area)

    def tie(self, strap, side):
        """Via1 where a strap crosses a ring side on its own net."""
        p.cut_array(self.cell, "Via1", strap & side)

    def route(self):
        mos, rings = self.mos, self.rings
        split, gap = nm(BAND_SPLIT), nm(BAND_GAP)
        mp1, mp2, mn2, mn1, kx, ky = (mos[name] for name in FLOORPLAN)

        # source and drain straps
        halves = {}
        for name, net in UPPER_NET.items():
            device = mos[name]
            activ = device.activ
            upper = db.Box(activ.left, device.middle + nm(STRAP_SPLIT), activ.right, activ.top - nm(STRAP_END))
            lower = db.Box(activ.left, activ.bottom + nm(STRAP_END), activ.right, device.middle - nm(STRAP_SPLIT))
            on_top, below = device.sources, device.drains
            if pins(name)["d"] == net:
                on_top, below = below, on_top
            p.strap(self.cell, on_top, upper)
            p.strap(self.cell, below, lower)
            halves[name] = upper, lower

        # sources to their rings
        self.extend_sources("MP1", rings["MP1"].inner, upward=True)
        self.extend_sources("MN1", rings["MN1"].inner, upward=False)
        self.extend_sources("KY", rings["KY"].ptap.inner, upward=True)
        self.extend_sources("KX", rings["KX"].inner, upward=True)

        # vddh rings joined
        overlap = nm(0.1)
        for lower_ring, upper_ring in ((rings["MP2"], rings["MP1"]), (rings["MN2"].ntap, rings["MP2"])):
            narrow = min(lower_ring.outer, upper_ring.outer, key=lambda outer: outer.width())
            for x in (narrow.left, narrow.right - nm(PIN)):
                bridge = db.Box(x, lower_ring.outer.top - overlap, x + nm(PIN), upper_ring.outer.bottom + overlap)
                p.draw(self.cell, layers.METAL1, bridge)

        # gates
        wells = [*self.pmos_well, self.kx_well, rings["KY"].outer, rings["MN2"].outer]
        trunk_left = max(box.right for box in wells) + nm(0.3)
        trunk_right = trunk_left + nm(TRUNK)
        edge = trunk_right + nm(0.6)
        ky_upper, kx_upper = halves["KY"][0], halves["KX"][0]
        self.gate_strip("MP1", 0, mp1.gate.right)
        self.gate_strip("MN1", 0, mn1.gate.right)
        self.gate_strip("KY", ky.gate.left, edge)
        self.gate_strip("KX", kx.gate.left, edge)
        mp2_gate = self.gate_strip("MP2", mp2.gate.left, trunk_right)
        mn2_gate = self.gate_strip("MN2", mn2.gate.left, kx_upper.left)
        joint = db.Box(kx_upper.left - nm(0.6), kx_upper.bottom, kx_upper.left, kx_upper.top)
        p.draw(self.cell, layers.METAL2, joint + db.Box(joint.left, mn2_gate.bottom, joint.right, mn2_gate.top))

        self.tie(mn2_gate, rings["KX"].left)

        # vddm trunk on Metal4
        ky_feed = p.draw(self.cell, layers.METAL2, db.Box(ky_upper.left, ky_upper.bottom, trunk_right, ky_upper.top))
        kx_feed = p.draw(self.cell, layers.METAL2, db.Box(kx_upper.left, kx_upper.bottom, trunk_right, kx_upper.top))
        self.tie(ky_feed, rings["KY"].ptap.right)
        self.tie(kx_feed, rings["KX"].right)
        feeds = [ky_feed, kx_feed, mp2_gate]
        for feed in feeds:
            p.via_stack(self.cell, db.Box(trunk_left, feed.bottom, trunk_right, feed.top), "Metal2", "Metal4")
        reach = db.Region(feeds).bbox()
        self.trunk = db.Box(trunk_left, reach.bottom, trunk_right, reach.top)
        p.draw(self.cell, layers.METAL4, self.trunk)

        # ring ties to bands
        inset = nm(1.0)
        side = rings["MP1"].top
        p.via_stack(self.cell, db.Box(side.left + inset, side.bottom, side.right - inset, side.top), "Metal1", "Metal3")
        side = rings["KY"].ntap.top
        p.via_stack(self.cell, db.Box(ky.activ.left, side.bottom, ky.activ.right, side.top), "Metal1", "Metal3")
        side = rings["MN1"].bottom
        p.via_stack(self.cell, db.Box(side.left + inset, side.bottom, side.right - inset, side.top), "Metal1", "Metal3")
        side = rings["MN2"].ptap.bottom
        p.via_stack(self.cell, db.Box(side.left + inset, side.bottom, side.right - inset, side.top), "Metal1", "Metal3")

        # Metal3 band per net
        margin = nm(0.2)
        top = max(rings["KY"].outer.top, self.pmos_well[0].top)
        mp1_right, mp2_right = mp1.activ.right + margin, mp2.activ.right + margin
        ky_right, kx_right = ky.activ.right + margin, kx.activ.right + margin
        iso_right = rings["MN2"].ptap.inner.right
        reach = halves["KX"][1].top + nm(0.05)
        self.bands = {
            "vddh": [db.Box(0, mp1.middle + split, mp1_right, top), db.Box(0, ky.middle + split, ky_right, top)],
            "y": [db.Box(0, mp2.middle + split, mp2_right, mp1.middle - split),
                  db.Box(mp1_right + gap, mp2.middle + split, ky_right, ky.middle - split)],
            "out": [db.Box(0, mn2.middle + split, iso_right, mp2.middle - split),
                    db.Box(0, reach + gap, mp2_right, mp2.middle - split)],
            "x": [db.Box(0, mn1.middle + split, kx_right, mn2.middle - split),
                  db.Box(iso_right + gap, mn2.middle - split - nm(0.1), kx_right, reach)],
            "vss": [db.Box(0, rings["MN1"].outer.bottom, rings["MN1"].outer.right, mn1.middle - split)],
        }
        for boxes in self.bands.values():
            p.draw(self.cell, layers.METAL3, db.Region(boxes).merged())

        # straps up to their bands
        for name in ("MP1", "MP2", "MN2", "MN1"):
            upper, lower = halves[name]
            self.join(upper, bottom=mos[name].middle + split)
            self.join(lower, top=mos[name].middle - split)
        self.join(halves["KY"][1], top=ky.middle - split)
        self.join(halves["KX"][1])

    def label(self):
        half = nm(PIN / 2)
        for net, boxes in self.bands.items():
            first = boxes[0]
            middle = centre(first.bottom, first.top)
            p.pin(self.cell, "Metal3", db.Box(first.left, middle - half, first.left + nm(PIN), middle + half), net)
        for name in ("MP1", "MN1", "KX", "KY"):
            strip = self.gates[name]
            left = strip.left if name in ("MP1", "MN1") else strip.right - nm(PIN)
            net = pins(name)["g"]
            p.pin(self.cell, "Metal2", db.Box(left, strip.bottom, left + nm(PIN), strip.top), net)
        middle = centre(self.trunk.bottom, self.trunk.top)
        p.pin(self.cell, "Metal4", db.Box(self.trunk.left, middle - half, self.trunk.right, middle + half), "vddm")

    def finish(self):
        """Move the cell so that its extent starts at the origin."""
        extent = self.cell.bbox()
        self.cell.transform(db.Trans(-extent.left, -extent.bottom))
        return self.layout


def draw(devices):
    """The powering8m_stack cell, drawn from the sizes of its devices."""
    stack = Stack(devices)
    stack.draw_devices()
    stack.route()
    stack.label()
    return stack.finish()


def write(design, root):
    root = pathlib.Path(root)
    source = root / "designs" / design / "sizing.json"
    sizing = load_sizing(source, design)
    devices = stack_devices(sizing)

    # draw in memory before the folder is made
    try:
        layout = draw(devices)
    except ValueError as error:
        raise SizingError(f"{source}: cells.{CELL} can't be drawn at these sizes ({error})") from None
    folder = root / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{design}_stack.gds"
    layout.write(str(path))
    return path
