#!/usr/bin/env python3
"""Delay-chain corners."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from estack.spice import Corner, Job, run_all  # noqa: E402

DECK = ROOT / "estack" / "decks" / "devices" / "delay_chain.sp"
RUNS = ROOT / "build" / "side" / "delay_chain"
FIGURES = ("stage_ps", "rise_stage_ps", "fall_stage_ps", "vddm_v")

CORNERS = (
    Corner("tt", "tt", 27.0, 6.6, "typ"),
    Corner("ss", "ss", 70.0, 6.27, "wcs"),
    Corner("ff", "ff", 0.0, 6.6, "bcs"),
    Corner("ff_6v93", "ff", 0.0, 6.93, "bcs"),
)


def measure(corners=CORNERS):
    """Run the chain at every corner and return its figures by corner name."""
    deck = DECK.read_text()
    jobs = [Job(f"chain_{corner.name}", deck, corner, expect=FIGURES) for corner in corners]
    for job in jobs:
        print(f"delay_chain: {job.label} ({job.corner.process}, {job.corner.temp:g} C, "
              f"{job.corner.vdd:g} V)", flush=True)
    results = run_all(jobs, RUNS, workers=2)
    return {corner.name: result.figures for corner, result in zip(corners, results)}


def ratios(figures):
    """Mean stage delay of each corner against tt."""
    reference = figures["tt"]["stage_ps"]
    return {name: values["stage_ps"] / reference for name, values in figures.items()}


def main():
    figures = measure()
    scale = ratios(figures)

    # print the table
    print()
    print(f"{'corner':10} {'VDDM V':>7} {'stage ps':>9} {'rise ps':>8} {'fall ps':>8} {'to tt':>6}")
    for corner in CORNERS:
        values = figures[corner.name]
        print(f"{corner.name:10} {values['vddm_v']:7.3f} {values['stage_ps']:9.1f} "
              f"{values['rise_stage_ps']:8.1f} {values['fall_stage_ps']:8.1f} "
              f"{scale[corner.name]:6.3f}")
    print(f"delay_chain: run folders under {RUNS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
