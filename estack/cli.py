"""estack command line."""

import argparse
import sys
from pathlib import Path

PLANNED = {
    "size": "the four-loss model and the xschem schematics (estack:size)",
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
        deck = pulse.bench(sizing, found, command, source.relative_to(root))
        written = schematics.write_views(found, source.parent, command, source.relative_to(root))
        bench = root / "benches" / "pulse.sp"
        bench.write_text(deck)
        written.append(bench)
    except (SizingError, ValueError) as error:
        print(f"estack schematics: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"estack schematics: wrote {path.relative_to(root)}")
    return 0


def bench(args):
    import subprocess

    root = project_root()
    config = Path("signoff") / f"{args.design}.toml"
    if not (root / config).is_file():
        print(f"estack bench: {root / config} is missing, so design {args.design!r} has no benches",
              file=sys.stderr)
        return 1
    corners = [corner.strip() for corner in args.corners.split(",")]
    if not all(corners):
        print(f"estack bench: --corners = {args.corners!r} must name corners, such as tt,ss,ff",
              file=sys.stderr)
        return 1
    if args.mc is not None and args.mc < 0:
        print(f"estack bench: --mc = {args.mc} is out of range (0 or more samples)", file=sys.stderr)
        return 1

    # one schematic run of the pulse bench per corner, output passed through
    worst = 0
    for corner in corners:
        command = ["signoff", "sim", str(config), "pulse", "--schematic", "--corner", corner]
        if args.mc is not None:
            command += ["--samples", str(args.mc)]
        try:
            status = subprocess.run(command, cwd=root).returncode
        except FileNotFoundError:
            print("estack bench: the signoff command is not installed", file=sys.stderr)
            return 1
        worst = max(worst, status)
    return worst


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
        "bench", help="run the pulse bench on the schematic through signoff sim, corner by corner")
    benching.add_argument("design")
    benching.add_argument("--corners", default="tt,ss,ff", help="corners, comma-separated (tt,ss,ff)")
    benching.add_argument("--mc", type=int, help="mismatch samples per corner (signoff's --samples)")
    benching.set_defaults(run=bench)

    for name, what in PLANNED.items():
        planned = commands.add_parser(name, help=f"not built yet: {what}")
        planned.add_argument("rest", nargs=argparse.REMAINDER)
        planned.set_defaults(run=not_built)

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
