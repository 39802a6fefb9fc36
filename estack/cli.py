"""estack command line."""

import argparse
import sys
from pathlib import Path

from estack.sizes import TableError

PLANNED = {
    "derive": "the one-capacitor cycle from charge conservation (estack:derive)",
    "size": "the four-loss model and the xschem schematics (estack:size)",
    "bench": "the pre-layout runs over corners and mismatch (estack:bench)",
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
    root = project_root()
    table = root / "designs" / args.design / "stack.toml"
    if not table.is_file():
        print(f"estack draw: {table} is missing, so design {args.design!r} has no stack to draw",
              file=sys.stderr)
        return 1

    # the table is read and checked before anything is drawn or written
    from estack.layout import stack
    try:
        path = stack.write(args.design, root)
    except TableError as error:
        print(f"estack draw: {error}", file=sys.stderr)
        return 1
    print(f"estack draw: wrote {path.relative_to(root)}")
    return 0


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

    for name, what in PLANNED.items():
        planned = commands.add_parser(name, help=f"not built yet: {what}")
        planned.add_argument("rest", nargs=argparse.REMAINDER)
        planned.set_defaults(run=not_built)

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
