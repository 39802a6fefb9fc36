#!/usr/bin/env python3
"""Pulse bench run long enough to settle."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from estack import pulse, schematics, spice  # noqa: E402
from estack.devices import load_devices  # noqa: E402
from estack.design import load_design  # noqa: E402
from estack.sizing import load_sizing  # noqa: E402

RUNS = ROOT / "build" / "side" / "settled_pulse"
FIGURES = ("power_ratio", "rise_ns", "fall_ns", "settle_pct", "v1_v", "vddh_net_pc")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design")
    parser.add_argument("--periods", type=int, default=12)
    parser.add_argument("--points", default="tt,ss,ff", help="corner points, comma-separated")
    args = parser.parse_args()

    # render the design's bench with more periods; the last one is measured
    sizing = load_sizing(ROOT / "designs" / args.design / "sizing.json", args.design)
    design = load_design(ROOT / "designs" / f"{args.design}.toml")
    deck = pulse.bench(sizing, schematics.blocks(sizing), "benches/side/settled_pulse.py",
                       "sizing.json", design.cp, periods=args.periods)
    netlists = [ROOT / "build" / "netlist" / f"{args.design}.spice",
                ROOT / "build" / "netlist" / f"{args.design}_classd.spice"]

    # each point as the specification gives it, the phase offsets scaled by the delay line
    jobs = []
    delays = load_devices(ROOT / "designs" / args.design / "devices.json", args.design)["delay_line"]
    for name in args.points.split(","):
        corner, delay = spice.POINTS[name], delays[name]
        job = pulse.job(f"{args.design}_{name}", deck, netlists, corner, delay)
        job.steps = 100_000 * args.periods
        job.expect = FIGURES
        jobs.append(job)
        print(f"settled_pulse: {job.label}, {args.periods} periods, dl {delay}", flush=True)
    for job, result in zip(jobs, spice.run_all(jobs, RUNS, workers=3)):
        figures = "  ".join(f"{name} {result.figures[name]:.4g}" for name in FIGURES)
        print(f"{job.label}: {figures}")


if __name__ == "__main__":
    main()
