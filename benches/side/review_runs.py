#!/usr/bin/env python3
"""Crossings and device-voltage attempts on the pulse bench."""

import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from pulse_runs import print_table, worst_devices  # noqa: E402

from estack import pulse, spice  # noqa: E402

BENCH = ROOT / "benches" / "powering8m" / "pulse.sp"
UNIT = ROOT / "build" / "netlist" / "powering8m.spice"
REFERENCE = ROOT / "build" / "netlist" / "powering8m_classd.spice"
RUNS = ROOT / "build" / "side" / "review_runs"
DEVICE = re.compile(r"^(X\S+)(\s.*\bw=)([0-9.]+)u(.*\bng=)(\d+)(.*)$")

# corners the specification's points do not pair: cold slow, hot fast at low supply,
# passives against transistors, and the delay line's ratio at ss (1.291) and ff (0.816)
CROSSINGS = (
    ("ss", 0, 6.27, "wcs", 1.291),
    ("ss", 0, 6.6, "wcs", 1.291),
    ("ff", 70, 6.27, "bcs", 0.816),
    ("ff", 70, 6.27, "bcs", 1.291),
    ("ss", 70, 6.27, "wcs", 1.291),
    ("tt", 27, 6.6, "typ", 1.0),
    ("ss", 70, 6.27, "bcs", 1.291),
    ("ff", 70, 6.27, "wcs", 0.816),
    ("ff", 70, 6.27, "wcs", 1.291),
    ("ff", 0, 6.93, "bcs", 0.816),
)

# Each attempt aims at one of the coupling events behind the worst 6.6 V figures:
# h of NA's driver sagging while its gate charges at the start of pull-up, PC's gate
# falling fast, and the edges of the upper and lower controls of both drivers.
ATTEMPTS = {
    "as sized": {},
    "NA's QH 8 um": {"powering8m_level3_na": {"XQH": (8.0, 2)}},
    "NA's CN 1 um": {"powering8m_level3_na": {"XCN": (1.0, 1)}},
    "controls halved": {
        cell: {"XHP": (2.0, 1), "XHN": (1.0, 1), "XLP": (2.0, 1), "XLN": (1.0, 1)}
        for cell in ("powering8m_level3_na", "powering8m_level3_pb")},
}
SUPPLY_POINTS = tuple((process, temp, vdd) for vdd in (6.27, 6.6) for process in ("tt", "ss", "ff")
                      for temp in (0, 70))
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}


def variant_netlist(name, edits):
    """A copy of the unit's netlist with some device widths and finger counts replaced."""
    if not edits:
        return UNIT
    lines, cell, done = [], None, set()
    for line in UNIT.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        change = edits.get(cell, {}).get(words[0] if words else None)
        match = DEVICE.match(line) if change else None
        if match:
            width, fingers = change
            line = f"{match[1]}{match[2]}{width:g}u{match[4]}{fingers}{match[6]}"
            done.add((cell, match[1]))
        lines.append(line)
    wanted = {(cell, device) for cell, devices in edits.items() for device in devices}
    if wanted - done:
        raise SystemExit(f"review_runs: {UNIT} has no {sorted(wanted - done)[0]}")
    path = RUNS / "netlists" / f"{re.sub(r'[^a-z0-9]+', '_', name.lower())}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


COLUMNS = (
    ("run", "label", 34, ""),
    ("ratio", "power_ratio", 6, ".4f"),
    ("rise", "rise_ns", 5, ".2f"),
    ("fall", "fall_ns", 5, ".2f"),
    ("high", "out_high_v", 6, ".4f"),
    ("crowbar", "crowbar_pct", 7, ".3f"),
    ("settle", "settle_pct", 6, ".3f"),
    ("gate V", "vgs_max_v", 6, ".3f"),
    ("device", "gate voltage", 14, ""),
    ("drain V", "vds_max_v", 7, ".3f"),
    ("device", "drain voltage", 14, ""),
    ("bulk V", "vgb_max_v", 6, ".3f"),
    ("device", "bulk voltage", 14, ""),
    ("well V", "well_forward_v", 6, ".3f"),
    ("well", "forward-biased well", 8, ""),
)


def print_rows(rows):
    print_table([{"label": label, **figures,
                  **{what: name.replace("xunit.xcore.", "") for what, name in worst.items()}}
                 for label, figures, worst in rows], COLUMNS)


def run(jobs, folder):
    results = spice.run_all(jobs, folder)
    return [(result.label, result.figures, worst_devices(result.log)) for result in results]


def crossings():
    deck = BENCH.read_text()
    jobs = []
    for process, temp, vdd, passives, dl in CROSSINGS:
        label = f"{process}_{temp}C_{vdd:g}V_cap{passives}_dl{dl:g}"
        corner = spice.Corner(label, process, temp, vdd, passives)
        jobs.append(pulse.job(label, deck, (UNIT, REFERENCE), corner, dl))
    print(f"review_runs: {len(jobs)} crossings", flush=True)
    print_rows(run(jobs, RUNS / "crossings"))


def attempts():
    deck = BENCH.read_text()
    for name, edits in ATTEMPTS.items():
        netlist = variant_netlist(name, edits)
        jobs = []
        for process, temp, vdd in SUPPLY_POINTS:
            label = f"{process}_{temp}C_{vdd:g}V"
            corner = spice.Corner(label, process, temp, vdd, PASSIVES[process])
            jobs.append(pulse.job(label, deck, (netlist, REFERENCE), corner))
        print(f"review_runs: attempt {name!r} at {len(jobs)} points", flush=True)
        rows = run(jobs, RUNS / "attempts" / re.sub(r"[^a-z0-9]+", "_", name.lower()))
        print_rows(rows)
        for vdd in ("6.27", "6.6"):
            own = [(label, figures) for label, figures, _ in rows if label.endswith(f"_{vdd}V")]
            print(f"{name} at {vdd} V: " + ", ".join(
                f"{key} {max(figures[key] for _, figures in own):.3f}"
                for key in ("vgs_max_v", "vds_max_v", "vgb_max_v", "well_forward_v")))
        print(flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", help="crossings, attempts or both (both)")
    args = parser.parse_args()
    runs = args.runs or ["crossings", "attempts"]
    unknown = sorted(set(runs) - {"crossings", "attempts"})
    if unknown:
        parser.error(f"{unknown[0]!r} is not a run, choose crossings or attempts")
    for path in (BENCH, UNIT, REFERENCE):
        if not path.is_file():
            print(f"review_runs: {path} is missing, run estack schematics and make netlist first",
                  file=sys.stderr)
            return 1
    if "crossings" in runs:
        crossings()
    if "attempts" in runs:
        attempts()
    return 0


if __name__ == "__main__":
    sys.exit(main())
