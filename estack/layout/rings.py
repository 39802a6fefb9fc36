"""Guard-ring check."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from estack.layout import layers

# GDS HEADER record
GDS_HEADER = b"\x00\x06\x00\x02"

NMOS = "NMOS"
PMOS = "PMOS"
ISOLATED_NMOS = "isolated NMOS"
MIXED_MOS = "MOS"


class CheckError(Exception):
    pass


@dataclass
class Device:
    kind: str
    x: float
    y: float


@dataclass
class Failure:
    device: Device
    missing: str


@dataclass
class Result:
    path: str
    devices: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    error: str | None = None

    @property
    def passed(self):
        return self.error is None and not self.failures


@dataclass
class Hole:
    ring: db.Polygon
    outline: db.Polygon
    covered: bool = False
    reached: bool = False

    def __post_init__(self):
        self.box = self.outline.bbox()
        self.area = self.outline.area()
        self.region = db.Region(self.outline)


def read_layout(path):
    # refuse anything but a GDS stream
    path = Path(path)
    if not path.is_file():
        raise CheckError("no such file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as exc:
        raise CheckError(f"cannot open file ({exc.strerror})") from exc
    if head != GDS_HEADER:
        raise CheckError("not a GDS file (no HEADER record at the start)")

    # read the stream
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        message = str(exc).split(", in file:")[0].removesuffix(" in Layout.read")
        raise CheckError(f"unreadable GDS ({message})") from exc
    return layout


def select_top(layout, name=None):
    if name is not None:
        if not layout.has_cell(name):
            raise CheckError(f"no cell named {name}")
        return layout.cell(name)
    tops = layout.top_cells()
    if not tops:
        raise CheckError("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"several top cells ({names}), choose one with --top")
    return tops[0]


def flat_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def ring_holes(region):
    # Merge with minimum coherence, because shapes that touch only at a corner
    # carry no current and must not close a ring.
    strict = region.dup()
    strict.min_coherence = True
    holes = []
    for polygon in strict.merged().each():
        for n in range(polygon.holes()):
            outline = db.Polygon(list(polygon.each_point_hole(n)))
            holes.append(Hole(polygon, outline))
    return holes


def encloses(hole, activ):
    if not activ.bbox().enlarged(1, 1).inside(hole.box):
        return False

    # Grow the Activ by one database unit first, so that a device touching
    # the edge of the hole does not count as enclosed.
    return (activ.sized(1) - hole.region).is_empty()


def within(polygon, hole):
    return (db.Region(polygon) - hole.region).is_empty()


class RingCheck:
    def __init__(self, layout, cell):
        self.dbu = layout.dbu

        # read flat layers
        self.activ = flat_region(layout, cell, layers.ACTIV)
        self.gatpoly = flat_region(layout, cell, layers.GATPOLY)
        self.psd = flat_region(layout, cell, layers.PSD)
        self.nwell = flat_region(layout, cell, layers.NWELL)
        self.nbulay = flat_region(layout, cell, layers.NBULAY)

        # derive ring candidates
        self.ptap = ring_holes((self.activ & self.psd) - self.nwell)
        self.ntap = ring_holes((self.activ & self.nwell) - self.psd)
        self.isolation = ring_holes(self.nwell)
        for hole in self.isolation:
            hole.covered = (hole.region - self.nbulay).is_empty()
            hole.reached = not (hole.region & self.nbulay).is_empty()

    def devices(self):
        for polygon in self.activ.each():
            activ = db.Region(polygon)
            gates = activ & self.gatpoly
            if not gates.is_empty():
                yield activ, gates

    def check(self, activ, gates):
        # locate the gate centre
        centre = gates.bbox().center()
        position = (centre.x * self.dbu, centre.y * self.dbu)

        # classify by the layers under the gates
        in_well = not (gates & self.nwell).is_empty()
        out_of_well = not (gates - self.nwell).is_empty()
        if in_well and out_of_well:
            return Device(MIXED_MOS, *position), "gates straddle the NWell edge"
        if in_well:
            device = Device(PMOS, *position)
            return device, self.check_pmos(activ, gates)

        over_buried = not (gates & self.nbulay).is_empty()
        off_buried = not (gates - self.nbulay).is_empty()
        if over_buried and off_buried:
            return Device(NMOS, *position), "gates lie partly over nBuLay"
        # Treat an NMOS inside a closed NWell ring as isolated and demand the
        # nBuLay, because a well ring without it isolates nothing.
        wells = [hole for hole in self.isolation if encloses(hole, activ)]
        if over_buried or wells:
            kind = ISOLATED_NMOS if over_buried else NMOS
            return Device(kind, *position), self.check_isolated(wells, activ)
        # plain NMOS
        device = Device(NMOS, *position)
        if any(encloses(hole, activ) for hole in self.ptap):
            return device, None
        return device, "no ptap ring"

    def check_pmos(self, activ, gates):
        rings = [hole for hole in self.ntap if encloses(hole, activ)]
        if not rings:
            return "no ntap ring"
        well = self.nwell.interacting(gates)
        for hole in rings:
            if not well.interacting(db.Region(hole.ring)).is_empty():
                return None
        return "ntap ring lies in another NWell than the device"

    def check_isolated(self, wells, activ):
        if not wells:
            return "no isolation ring (NWell ring over nBuLay)"
        taps = [hole for hole in self.ptap if encloses(hole, activ)]
        for well in wells:
            if well.covered and any(within(tap.ring, well) for tap in taps):
                return None

        # report against the innermost isolation ring
        inner = min(wells, key=lambda hole: hole.area)
        if not inner.reached:
            return "no nBuLay under the hole of its NWell ring"
        if not inner.covered:
            return "nBuLay stops short of the hole of its NWell ring"
        return "no ptap ring inside its isolation ring"


def check_file(path, top=None, allow_empty=False):
    result = Result(str(path))
    try:
        layout = read_layout(path)
        cell = select_top(layout, top)
        ring_check = RingCheck(layout, cell)

        # collect failing devices
        for activ, gates in ring_check.devices():
            device, missing = ring_check.check(activ, gates)
            result.devices.append(device)
            if missing:
                result.failures.append(Failure(device, missing))
        if not result.devices and not allow_empty:
            raise CheckError("no MOS device found (Activ crossed by GatPoly)")
    except CheckError as exc:
        result.error = str(exc)
    except Exception as exc:
        result.error = f"check crashed ({type(exc).__name__}: {exc})"
    result.devices.sort(key=lambda device: (device.x, device.y))
    result.failures.sort(key=lambda failure: (failure.device.x, failure.device.y))
    return result


def report(result, out=None):
    out = out or sys.stdout
    name = result.path
    if result.error:
        print(f"rings: {name}: error: {result.error}", file=out)
        return
    for failure in result.failures:
        device = failure.device
        where = f"({device.x:.3f}, {device.y:.3f}) um"
        print(f"rings: {name}: {device.kind} at {where}: {failure.missing}", file=out)
    count = len(result.devices)
    if result.failures:
        print(f"rings: {name}: {len(result.failures)} of {count} devices fail", file=out)
    elif count == 1:
        print(f"rings: {name}: 1 device, enclosed by its guard ring", file=out)
    elif count:
        print(f"rings: {name}: {count} devices, each enclosed by its guard ring", file=out)
    else:
        print(f"rings: {name}: no MOS device, allowed by --allow-empty", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m estack.layout.rings",
        description="Check that every MOS device is enclosed by its guard ring.",
    )
    parser.add_argument("gds", nargs="+", help="GDS file to check")
    parser.add_argument("--top", help="cell to check (default: the single top cell)")
    parser.add_argument(
        "--allow-empty", action="store_true", help="pass a layout with no MOS device"
    )
    args = parser.parse_args(argv)

    # check each file
    failed = 0
    for path in args.gds:
        result = check_file(path, top=args.top, allow_empty=args.allow_empty)
        report(result)
        if not result.passed:
            failed += 1

    # summarize several files
    if len(args.gds) > 1:
        print(f"rings: {failed} of {len(args.gds)} files fail")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
