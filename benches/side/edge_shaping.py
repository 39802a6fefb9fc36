#!/usr/bin/env python3
"""Phase-source edge time against overshoot, rise and power."""

import dataclasses
import re
import sys
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from pulse_runs import (BENCH, NETLISTS, ROOT, device_lines, print_table, pulse_job,  # noqa: E402
                        ranked, unit_devices, worst_devices)

from estack import pulse, schematics  # noqa: E402
from estack.design import load_design  # noqa: E402
from estack.sizing import load_sizing  # noqa: E402
from estack.spice import TT, run_all  # noqa: E402

SOURCE = Path("designs/powering8m/sizing.json")
CP = load_design(ROOT / "designs" / "powering8m.toml").cp
RUNS = ROOT / "build" / "side" / "edge_shaping"
EDGES = (0.5, 1.0, 1.5)
SMALLER = (0.75, 0.6, 0.55, 0.51)
WEAK_CELLS = ("powering8m_level3_na", "powering8m_level3_pb")
WEAK_DEVICES = ("XHP", "XHN", "XCP", "XCN", "XLP", "XLN")
WEAK_SCALES = (0.5, 0.25)
WIDTH = re.compile(r"\bw=([0-9.]+)u\b")

COLUMNS = (
    ("run", "label", 14, ""),
    ("edge ns", "edge", 8, ".2f"),
    ("vgs V", "vgs_max_v", 6, ".3f"),
    ("gate at", "gate voltage", 22, ""),
    ("vds V", "vds_max_v", 6, ".3f"),
    ("drain at", "drain voltage", 22, ""),
    ("vgb V", "vgb_max_v", 6, ".3f"),
    ("rise ns", "rise_ns", 8, ".3f"),
    ("fall ns", "fall_ns", 8, ".3f"),
    ("ratio", "power_ratio", 7, ".4f"),
    ("crowbar %", "crowbar_pct", 9, ".3f"),
    ("settle %", "settle_pct", 9, ".3f"),
)


def spill_allowed(phase, timing):
    """The phase table's order check without its end-of-period rule."""
    period = timing["period"]
    base = {"rise": 0.0, "fall": period / 2 - timing["dead"], "next": period}
    times = [base[event.edge] + event.offset for event in phase.events]
    if times != sorted(times) or any(b - a <= timing["edge"] for a, b in zip(times, times[1:])):
        raise ValueError(f"phase {phase.name}: edges at {times} ns overlap or are out of order")
    if times[0] < 0:
        raise ValueError(f"phase {phase.name}: edges at {times} ns start before the period")


def render(sizing, found, edge, spill=False):
    """The pulse bench for one source edge time, from a copy of the sizing."""
    variant = dataclasses.replace(sizing, timing={**sizing.timing, "edge": edge})
    command = f"benches/side/edge_shaping.py (edge {edge:g} ns)"
    if not spill:
        return pulse.bench(variant, found, command, SOURCE, CP)

    # Let the last edge of a phase run into the next period. The phase table
    # refuses this, because n_in then still rises while share-up has started.
    with mock.patch.object(pulse, "_check_order", spill_allowed):
        return pulse.bench(variant, found, command, SOURCE, CP)


def weak_netlist(scale):
    """A copy of the unit's netlist with the level3 input inverters scaled in width.

    Only the level3 cells are touched, because powering8m_stack_drive is shared
    with the class-D reference and would shift the power ratio.
    """
    source, reference = NETLISTS
    lines = []
    cell = None
    for line in source.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        if cell in WEAK_CELLS and words and words[0] in WEAK_DEVICES:
            line = WIDTH.sub(lambda match: f"w={float(match.group(1)) * scale:g}u", line)
        lines.append(line)
    path = RUNS / "netlists" / f"powering8m_level3_inputs_x{scale:g}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return (path, reference)


def label_of(edge, spill):
    return f"edge{edge:.2f}".replace(".", "p") + ("_spill" if spill else "")


def print_ranking(jobs, results):
    """Print the highest gate and drain voltages of each run by device."""
    print()
    for (edge, job), result in zip(jobs, results):
        for kind in ("gate", "drain"):
            top = ", ".join(f"{name} {value:.3f}" for value, name in ranked(result.figures, kind))
            print(f"{job.label:14} {kind:5} {top}")


def main():
    sizing = load_sizing(ROOT / SOURCE)
    found = schematics.blocks(sizing)

    # check the unchanged variant against the committed bench
    own = render(sizing, found, sizing.timing["edge"]).split("\n", 2)
    committed = BENCH.read_text().split("\n", 2)
    same = own[0] == committed[0] and own[2] == committed[2]
    print(f"edge_shaping: edge {sizing.timing['edge']:g} ns renders benches/powering8m/pulse.sp "
          f"{'exactly, apart from its generated-by line' if same else 'DIFFERENTLY'}", flush=True)
    if not same:
        return 1

    # render every edge the phase table accepts, and note every refusal
    decks = {}
    refused = []
    for edge in sorted(set(EDGES + SMALLER)):
        try:
            decks[(edge, False)] = render(sizing, found, edge)
            print(f"edge_shaping: edge {edge:g} ns accepted", flush=True)
        except ValueError as error:
            refused.append(edge)
            print(f"edge_shaping: edge {edge:g} ns refused: {error}", flush=True)

    # run the refused requested edges with the end-of-period rule lifted
    for edge in EDGES:
        if edge in refused:
            decks[(edge, True)] = render(sizing, found, edge, spill=True)
            print(f"edge_shaping: edge {edge:g} ns rendered with its last edges past the "
                  "period end", flush=True)

    extra = device_lines(unit_devices(found))
    jobs = []
    for (edge, spill), deck in sorted(decks.items()):
        label = label_of(edge, spill)
        jobs.append((edge, pulse_job(label, TT, 1.0, deck, extra=extra)))
        print(f"edge_shaping: {label} (tt, 27 C, 6.6 V, cap_typ, dl 1)", flush=True)

    # optional, weaker level3 input inverters at the committed edge
    committed_edge = sizing.timing["edge"]
    for scale in WEAK_SCALES:
        label = f"weak_x{scale:g}".replace(".", "p")
        jobs.append((committed_edge, pulse_job(label, TT, 1.0, decks[(committed_edge, False)],
                                     netlists=weak_netlist(scale), extra=extra)))
        print(f"edge_shaping: {label} (tt, 27 C, 6.6 V, cap_typ, dl 1, level3 input inverters "
              f"at {scale:g} of their width)", flush=True)
    results = run_all([job for _, job in jobs], RUNS, workers=2)

    rows = [{"label": job.label, "edge": edge, **result.figures, **worst_devices(result.log)}
            for (edge, job), result in zip(jobs, results)]
    print()
    print_table(rows, COLUMNS)
    print_ranking(jobs, results)
    print(f"edge_shaping: refused by the phase table: {', '.join(f'{e:g}' for e in refused)} ns")
    print(f"edge_shaping: run folders under {RUNS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
