#!/usr/bin/env python3
"""Pulse bench with a corner-scaled delay line."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from delay_chain import CORNERS, measure, ratios  # noqa: E402
from pulse_runs import ROOT, print_table, pulse_job, worst_devices  # noqa: E402

from estack.spice import run_all  # noqa: E402

RUNS = ROOT / "build" / "side" / "delay_line"
CHAIN = {corner.name: corner for corner in CORNERS}

# pulse-bench corner and the chain corner whose ratio sets its dl
PLAN = (("ss", "ss"), ("ff_6v93", "ff_6v93"))

COLUMNS = (
    ("run", "label", 14, ""),
    ("dl", "dl", 6, ".3f"),
    ("rise ns", "rise_ns", 8, ".3f"),
    ("fall ns", "fall_ns", 8, ".3f"),
    ("ratio", "power_ratio", 7, ".4f"),
    ("v2 V", "v2_v", 6, ".3f"),
    ("settle %", "settle_pct", 9, ".3f"),
    ("crowbar %", "crowbar_pct", 9, ".3f"),
    ("vgs V", "vgs_max_v", 6, ".3f"),
    ("vds V", "vds_max_v", 6, ".3f"),
    ("vgb V", "vgb_max_v", 6, ".3f"),
    ("well V", "well_forward_v", 6, ".3f"),
    ("gate at", "gate voltage", 22, ""),
    ("drain at", "drain voltage", 22, ""),
)


def main():
    # scale factors from the chain
    scale = {name: round(value, 3) for name, value in ratios(measure()).items()}
    print("delay_line: chain ratios to tt " +
          ", ".join(f"{name} {value:.3f}" for name, value in scale.items()), flush=True)

    # one run at dl = 1 and one at the chain's ratio per corner
    jobs = []
    for bench_corner, chain_corner in PLAN:
        corner = CHAIN[bench_corner]
        for dl in (1.0, scale[chain_corner]):
            label = f"{corner.name}_dl{dl:.3f}".replace(".", "p")
            jobs.append(pulse_job(label, corner, dl))
            print(f"delay_line: {label} ({corner.process}, {corner.temp:g} C, {corner.vdd:g} V, "
                  f"cap_{corner.passives}, dl {dl:.3f})", flush=True)
    results = run_all(jobs, RUNS, workers=2)

    rows = []
    for job, result in zip(jobs, results):
        dl = float(job.label.rsplit("_dl", 1)[1].replace("p", "."))
        rows.append({"label": job.label, "dl": dl, **result.figures, **worst_devices(result.log)})
    print()
    print_table(rows, COLUMNS)
    print(f"delay_line: run folders under {RUNS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
