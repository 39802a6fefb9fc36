#!/usr/bin/env python3
"""The unit and the reference behind their level shifters, on the pulse bench from 1.2 V sources.

The signed-off pulse bench still drives both cells from phase sources at the core's levels (see the
guide "Level shifters from 1.2 V logic"). This script builds both cells with their shifters from
designs/powering8m/sizing.json, writes their xschem views into build/side/shifted_unit/views,
netlists them with xschem as the Makefile does, renders the pulse bench for them and runs it at the
given points, one ngspice thread per run.

    python3 benches/side/shifted_unit.py                 the 18 points of the specification
    python3 benches/side/shifted_unit.py --points ss_70_6.27,tt_27_6.6 --workers 2
    python3 benches/side/shifted_unit.py --points ss_70_6.27 --dl 1.291   phase offsets scaled
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

from pulse_runs import pulse_job  # noqa: E402

from estack import pulse, schematics, spice  # noqa: E402
from estack.design import load_design  # noqa: E402
from estack.sizing import load_sizing  # noqa: E402

DESIGN = "powering8m"
FOLDER = ROOT / "build" / "side" / "shifted_unit"
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
FIGURES = ("power_ratio", "rise_ns", "fall_ns", "crowbar_pct", "settle_pct", "vgs_max_v", "vds_max_v",
           "vgb_max_v", "well_forward_v", "lv_vgs_max_v", "lv_vds_max_v", "lv_vgb_max_v",
           "ls_delay_ns", "vddh_net_pc", "vddm_net_pc", "vddl_net_pc", "ref_vddl_net_pc",
           "vddh_return_pc", "vddm_return_pc", "vddl_return_pc")
WORST = re.compile(r"^(worst .+ at|slowest shifter path at) (\S+)\s*$", re.MULTILINE)


def points(text):
    """Corners named PROCESS_TEMP_VDD, such as ss_70_6.27."""
    found = []
    for name in text.split(","):
        parts = name.strip().split("_")
        try:
            process, temp, vdd = parts[0], float(parts[1]), float(parts[2])
        except (IndexError, ValueError):
            process = None
        if len(parts) != 3 or process not in PASSIVES:
            raise SystemExit(f"shifted_unit: point {name!r} is not PROCESS_TEMP_VDD, such as ss_70_6.27")
        found.append(spice.Corner(name.strip(), process, temp, vdd, PASSIVES[process]))
    return found


def netlist(views, cell, out):
    """Netlist one cell of the views with xschem, as the Makefile does for the design's cells."""
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    home = Path(os.environ.get("HOME") or "/tmp")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, XSCHEM_USER_LIBRARY_PATH=str(views))
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", "set top_is_subckt 1",
                    "-o", str(out), "-N", f"{cell}.spice", str(views / f"{cell}.sch")],
                   check=True, env=env, capture_output=True)
    path = out / f"{cell}.spice"
    if not re.search(rf"^\.subckt {cell} ", path.read_text(), re.MULTILINE):
        raise SystemExit(f"shifted_unit: xschem wrote no subcircuit {cell} into {path}")
    return path


def build():
    source = ROOT / "designs" / DESIGN / "sizing.json"
    sizing = load_sizing(source, DESIGN)
    found = schematics.blocks(sizing, shifted=True)
    design = load_design(ROOT / "designs" / f"{DESIGN}.toml")
    command = "benches/side/shifted_unit.py"
    views = FOLDER / "views"
    schematics.write_views(found, views, command, source.relative_to(ROOT))
    netlists = [netlist(views, cell, FOLDER / "netlist") for cell in (DESIGN, f"{DESIGN}_classd")]
    deck = pulse.bench(sizing, found, command, source.relative_to(ROOT), design.cp)
    (FOLDER / "pulse.sp").write_text(deck)
    return deck, netlists


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--points", default=",".join(f"{p}_{t}_{v}" for p in ("tt", "ss", "ff")
                                                       for t in (0, 70) for v in (6.27, 6.6, 6.93)))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--dl", type=float, default=1.0, help="delay-line scale of the phase offsets (1)")
    args = parser.parse_args()
    low, high = pulse.DL_RANGE
    if not low <= args.dl <= high:
        parser.error(f"--dl = {args.dl:g} is outside {low:g} to {high:g}, the range the sources are checked for")
    deck, netlists = build()
    suffix = "" if args.dl == 1.0 else f"_dl{args.dl:g}"
    jobs = [pulse_job(corner.name + suffix, corner, dl=args.dl, deck=deck, netlists=netlists)
            for corner in points(args.points)]
    for job in jobs:
        job.expect = FIGURES
    for result in spice.run_all(jobs, FOLDER / "runs", workers=args.workers):
        print(f"{result.label}: " + " ".join(f"{name} {result.figures[name]:.4g}" for name in FIGURES))
        print("  " + "; ".join(f"{what} {name}" for what, name in WORST.findall(result.log)))


if __name__ == "__main__":
    main()
