"""Pulse-bench runs at a corner."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from estack.pulse import bench_devices  # noqa: E402
from estack.spice import Job  # noqa: E402

BENCH = ROOT / "benches" / "powering8m" / "pulse.sp"
NETLISTS = (ROOT / "build" / "netlist" / "powering8m.spice",
            ROOT / "build" / "netlist" / "powering8m_classd.spice")
FIGURES = ("rise_ns", "fall_ns", "out_high_v", "power_ratio", "v2_v", "settle_pct", "crowbar_pct",
           "vgs_max_v", "vds_max_v", "vgb_max_v", "well_forward_v")
DELAY_LINE = re.compile(r"^(\.param vh=.*\s)dl=1(\s*)$", re.MULTILINE)
WORST = re.compile(r"^worst (.+) of the (unit|reference) at (\S+)\s*$", re.MULTILINE)


def pulse_job(label, corner, dl=1.0, deck=None, netlists=NETLISTS, extra=()):
    """A run of the pulse bench (or of a deck rendered like it) with its dl set.

    extra holds control lines that go after the bench's own measurements.
    """
    text = deck if deck is not None else BENCH.read_text()
    title, _, body = text.partition("\n")
    body, count = DELAY_LINE.subn(rf"\g<1>dl={dl:.6g}\g<2>", body)
    if count != 1:
        raise ValueError(f"{label}: no single '.param vh=... dl=1' line in the bench")
    if extra:
        head, end, tail = body.rpartition("\n.endc")
        body = "\n".join([head, *extra]) + end + tail

    # netlists go after the corner header that the runner puts under the title
    missing = [path for path in netlists if not Path(path).is_file()]
    if missing:
        raise FileNotFoundError(f"{missing[0]} is missing, run make netlist first")
    includes = [f".include {path}" for path in netlists]
    return Job(label, "\n".join([title, *includes, body]), corner, expect=FIGURES)


def unit_devices(found, design="powering8m"):
    """Devices of the unit with the bench's net names, as benches/powering8m/pulse.sp sees them."""
    return bench_devices(found, design)[0]


def device_lines(devices):
    """Control lines that print every device's own worst gate and drain voltage."""
    lines = ["* worst gate and drain voltage of every unit device"]
    for device in devices:
        key = device.path.replace(".", "_")
        nets = device.nets
        lines += [
            f"let side_gs = vecmax(abs(v({nets['g']}) - v({nets['s']})))",
            f"let side_gd = vecmax(abs(v({nets['g']}) - v({nets['d']})))",
            f"let gate_{key} = (side_gs + side_gd + abs(side_gs - side_gd)) / 2",
            f"let drain_{key} = vecmax(abs(v({nets['d']}) - v({nets['s']})))",
            f"print gate_{key} drain_{key}",
        ]
    return lines


def ranked(figures, kind, count=4):
    """The devices with the highest printed gate or drain voltage, highest first."""
    prefix = f"{kind}_xunit_xcore_"
    found = [(value, name[len(prefix):]) for name, value in figures.items()
             if name.startswith(prefix)]
    return sorted(found, reverse=True)[:count]


def worst_devices(log):
    """Device names from the bench's echoed 'worst ... at NAME' lines, unit only."""
    return {what: name for what, side, name in WORST.findall(log) if side == "unit"}


def print_table(rows, columns):
    """Print rows of figures and device names under their column titles."""
    print(" ".join(f"{title:>{width}}" for title, _, width, _ in columns))
    for row in rows:
        cells = []
        for title, key, width, form in columns:
            value = row[key]
            cells.append(f"{value:>{width}{form}}" if form else f"{value:>{width}}")
        print(" ".join(cells))
