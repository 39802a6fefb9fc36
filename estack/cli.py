"""estack command line."""

import argparse
import sys
from pathlib import Path

PLANNED = {
    "signoff": "the build-then-sign-off step (estack:draw, estack:views)",
    "views": "the xschem symbol, LEF and Verilog-A views (estack:views)",
    "datasheet": "the datasheet from the sign-off report (estack:views)",
    "extract": "the project's R-C extractor (estack:extract)",
}


def project_root():
    """The folder that holds designs/, found from the working folder upwards."""
    here = Path.cwd().resolve()
    for folder in (here, *here.parents):
        if (folder / "designs").is_dir() and (folder / "signoff").is_dir():
            return folder
    raise SystemExit(f"estack: no project found at or above {here} (designs/ and signoff/ are needed)")


def draw(args):
    from estack.layout import stack
    from estack.sizing import SizingError

    root = project_root()

    # the sizing is read and checked, and the cell drawn, before anything is written
    try:
        path = stack.write(args.design, root)
    except SizingError as error:
        print(f"estack draw: {error}", file=sys.stderr)
        return 1
    print(f"estack draw: wrote {path.relative_to(root)}")
    return 0


def derive(args):
    from estack import derive as cycle_model
    from estack import design as configuration
    from estack.spice import SpiceError

    root = project_root()
    paths = [Path(path) for path in args.designs] or sorted((root / "designs").glob("*.toml"))
    if not paths:
        print(f"estack derive: no design configurations in {root / 'designs'}", file=sys.stderr)
        return 1

    # read every input before anything runs
    try:
        designs = [configuration.load_design(path) for path in paths]
        capacitances = [configuration.quantity(text, "c1", configuration.CAPACITANCE, "--c1",
                                               "10 pF") for text in args.c1]
    except configuration.DesignError as error:
        print(f"estack derive: {error}", file=sys.stderr)
        return 1
    for text, value in zip(args.c1, capacitances):
        if value <= 0:
            print(f"estack derive: --c1 = {text!r} is out of range (above 0)", file=sys.stderr)
            return 1

    cycle = cycle_model.derive()
    if not args.check:
        for line in cycle_model.expressions(cycle):
            print(line)
        for design in designs:
            values = capacitances or [ratio * design.cp for ratio in cycle_model.TABLE_RATIOS]
            print()
            for line in cycle_model.table(design, cycle, values):
                print(line)
        return 0

    # ideal-switch check, one run folder per run under build/derive
    held = True
    for design in designs:
        ratios = [value / design.cp for value in capacitances] or cycle_model.CHECK_RATIOS
        try:
            runs = cycle_model.check(design, root / "build" / "derive" / design.name, ratios)
        except (SpiceError, cycle_model.CheckError) as error:
            print(f"estack derive --check: {design.name}: {error}", file=sys.stderr)
            return 1
        lines, design_held = cycle_model.check_report(design, runs)
        held &= design_held
        for line in lines:
            print(line)
    verdict = "PASS" if held else "FAIL"
    print(f"estack derive --check: {verdict}, ngspice against the derivation within "
          f"{cycle_model.AGREEMENT:.0%}")
    return 0 if held else 1


def write_schematics(args):
    from estack import pulse, schematics
    from estack.design import DesignError, load_design
    from estack.sizing import SizingError, load_sizing

    root = project_root()
    source = root / "designs" / args.design / "sizing.json"
    if not source.is_file():
        print(f"estack schematics: {source} is missing, so design {args.design!r} has no sizing",
              file=sys.stderr)
        return 1

    # every view is built in memory before any file is written
    command = f"estack schematics {args.design}"
    try:
        sizing = load_sizing(source, args.design)
        found = schematics.blocks(sizing)
        design = load_design(root / "designs" / f"{args.design}.toml")
        deck = pulse.bench(sizing, found, command, source.relative_to(root), design.cp)
        bench = root / "benches" / args.design / "pulse.sp"
        written = schematics.write_views(found, source.parent, command, source.relative_to(root))
        bench.parent.mkdir(parents=True, exist_ok=True)
        bench.write_text(deck)
        written.append(bench)
    except (SizingError, DesignError, ValueError) as error:
        print(f"estack schematics: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"estack schematics: wrote {path.relative_to(root)}")
    return 0


def bench(args):
    root = project_root()
    corners = [corner.strip() for corner in args.corners.split(",")]
    if not all(corners):
        print(f"estack bench: --corners = {args.corners!r} must name corners, such as tt,ss,ff",
              file=sys.stderr)
        return 1
    if args.mc is not None and args.mc < 0:
        print(f"estack bench: --mc = {args.mc} is out of range (0 or more samples)", file=sys.stderr)
        return 1
    for text in args.at:
        name, _, values = text.partition("=")
        if not name.strip() or not values.strip():
            print(f"estack bench: --at {text!r} must be NAME=VALUES, such as temp=0,70 or dl=1.291",
                  file=sys.stderr)
            return 1

    config = Path("signoff") / f"{args.design}.toml"
    if (root / config).is_file():
        return _bench_signoff(args, root, config, corners)
    return _bench_runner(args, root, corners)


def _bench_signoff(args, root, config, corners):
    import subprocess

    # one schematic run of the pulse bench per corner, output passed through
    worst = 0
    for corner in corners:
        command = ["signoff", "sim", str(config), "pulse", "--schematic", "--corner", corner]
        for text in args.at:
            command += ["--at", text]
        if args.mc is not None:
            command += ["--samples", str(args.mc)]
        try:
            status = subprocess.run(command, cwd=root).returncode
        except FileNotFoundError:
            print("estack bench: the signoff command is not installed", file=sys.stderr)
            return 1
        worst = max(worst, status)
    return worst


def _bench_overrides(args):
    """--at values of the runner route, one number each for temp, vdd or dl."""
    import math

    overrides = {}
    for text in args.at:
        name, _, value = (part.strip() for part in text.partition("="))
        if name not in ("temp", "vdd", "dl"):
            raise ValueError(f"--at {text!r}: {args.design} has no signoff configuration, so --at "
                             "can set only temp, vdd or dl")
        if name in overrides:
            raise ValueError(f"--at {text!r}: {name} is given twice, and without a signoff "
                             "configuration it takes one value")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number) or (name != "temp" and number <= 0):
            kind = "one number" if name == "temp" else "one number above 0"
            raise ValueError(f"--at {text!r}: without a signoff configuration {name} takes {kind}")
        overrides[name] = number
    return overrides


def _bench_runner(args, root, corners):
    import dataclasses
    from concurrent.futures import ThreadPoolExecutor

    from estack import pulse, spice

    design = args.design

    # every input is checked before the first run
    if args.mc is not None:
        print(f"estack bench: --mc {args.mc}: mismatch needs a signoff configuration, and "
              f"{root / 'signoff' / f'{design}.toml'} is missing", file=sys.stderr)
        return 1
    try:
        overrides = _bench_overrides(args)
    except ValueError as error:
        print(f"estack bench: {error}", file=sys.stderr)
        return 1
    if any(corner not in pulse.POINTS for corner in corners) or len(set(corners)) != len(corners):
        print(f"estack bench: --corners = {args.corners!r} must name each of "
              f"{', '.join(pulse.POINTS)} at most once, because {design} has no signoff configuration",
              file=sys.stderr)
        return 1
    deck = root / "benches" / design / "pulse.sp"
    if not deck.is_file():
        print(f"estack bench: {deck} is missing, so design {design!r} has no pulse bench "
              f"(run estack schematics {design})", file=sys.stderr)
        return 1
    netlists = [root / "build" / "netlist" / f"{cell}.spice" for cell in (design, f"{design}_classd")]
    for netlist in netlists:
        if not netlist.is_file():
            print(f"estack bench: {netlist} is missing (run make netlist DESIGN={design})",
                  file=sys.stderr)
            return 1

    # one job per corner point, with the overrides of --at
    text = deck.read_text()
    dl = overrides.pop("dl", None)
    points = [dataclasses.replace(pulse.POINTS[corner], **overrides) for corner in corners]
    try:
        jobs = [pulse.job(point.name, text, netlists, point, dl) for point in points]
    except spice.SpiceError as error:
        print(f"estack bench: {deck}: {error}", file=sys.stderr)
        return 1

    # run side by side and print each point in the order asked for
    folder = root / "build" / "bench" / design
    print(f"estack bench: running {', '.join(corners)} of {design} in {folder.relative_to(root)}",
          flush=True)

    def attempt(job):
        try:
            return spice.run(job, folder)
        except spice.SpiceError as error:
            return error

    failed = False
    with ThreadPoolExecutor(max_workers=min(len(jobs), spice.cores())) as pool:
        for point, outcome in zip(points, pool.map(attempt, jobs)):
            print(f"estack bench: estack.spice run at {point.name} ({point.process}, {point.temp:g} C, "
                  f"{point.vdd:g} V, cap_{point.passives}, dl {1.0 if dl is None else dl:g}) of "
                  f"{deck.relative_to(root)}", flush=True)
            if isinstance(outcome, spice.SpiceError):
                print(f"estack bench: {point.name} failed: {outcome}", file=sys.stderr, flush=True)
                failed = True
                continue
            for name, value in outcome.figures.items():
                print(f"{name} = {value:.6g}", flush=True)
    return 1 if failed else 0


def size(args):
    from estack import size as sizer

    if args.starts < 1:
        print(f"estack size: --starts = {args.starts} is out of range (1 or more)", file=sys.stderr)
        return 1
    return sizer.command(args, project_root())


def not_built(args):
    print(f"estack {args.command}: not built yet: {PLANNED[args.command]} is on signoff/pending",
          file=sys.stderr)
    return 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="estack", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    drawing = commands.add_parser("draw", help="draw a design's cells into build/gds")
    drawing.add_argument("design")
    drawing.set_defaults(run=draw)

    deriving = commands.add_parser(
        "derive", help="the one-capacitor cycle from charge conservation, checked in ngspice")
    deriving.add_argument("designs", nargs="*", help="design configurations (default: designs/*.toml)")
    deriving.add_argument("--c1", action="append", default=[],
                          help='a storage capacitance such as "10 pF" (repeatable)')
    deriving.add_argument("--check", action="store_true",
                          help="compare V1, V2 and the VDDH energy with ideal switches in ngspice")
    deriving.set_defaults(run=derive)

    writing = commands.add_parser(
        "schematics", help="write a design's xschem schematics and its pulse bench from sizing.json")
    writing.add_argument("design")
    writing.set_defaults(run=write_schematics)

    benching = commands.add_parser(
        "bench", help="run the pulse bench on the schematic, corner by corner, through signoff sim "
                      "or, for a design without a signoff configuration, through estack.spice")
    benching.add_argument("design")
    benching.add_argument("--corners", default="tt,ss,ff", help="corners, comma-separated (tt,ss,ff)")
    benching.add_argument("--mc", type=int, help="mismatch samples per corner (signoff's --samples)")
    benching.add_argument("--at", action="append", default=[], metavar="NAME=VALUES",
                          help="set vdd, temp or a parameter such as dl, passed to signoff sim "
                               "(repeatable); without signoff, one value of temp, vdd or dl")
    benching.set_defaults(run=bench)

    sizing = commands.add_parser(
        "size", help="size a design's power core from its loss model and write its sizing and views")
    sizing.add_argument("config", help="design configuration, such as designs/powering8m.toml")
    sizing.add_argument("--seed", type=int, default=8, help="seed of the optimiser's starts (8)")
    sizing.add_argument("--starts", type=int, default=6, help="optimiser starts (6)")
    sizing.add_argument("--workers", type=int, help="ngspice runs side by side when characterising")
    sizing.add_argument("--keep", action="store_true",
                        help="keep the switch widths and C1 of the design's sizing.json, optimise "
                             "only the share, dead and sink times, and rebuild every other device")
    sizing.set_defaults(run=size)

    for name, what in PLANNED.items():
        planned = commands.add_parser(name, help=f"not built yet: {what}")
        planned.add_argument("rest", nargs=argparse.REMAINDER)
        planned.set_defaults(run=not_built)

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
