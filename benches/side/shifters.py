#!/usr/bin/env python3
"""Level-shifter candidates, and the unit's generated shifter cells, at the corners."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from pulse_runs import ROOT, print_table  # noqa: E402

from estack import spice  # noqa: E402
from estack.pulse import BENCHES  # noqa: E402
from estack.schematics import FlatDevice, templates  # noqa: E402

CELLS = HERE / "shifters.sp"
RUNS = ROOT / "build" / "side" / "shifters"

# the typical driver input that a shifter sees in the core (PP and PN of MP1's driver)
LOAD = 25e-15
PERIOD = 40e-9
EDGE = 100e-12

# cells and the rail their output swings above
CANDIDATES = {
    "shift_low_latch": "low",
    "shift_low_split": "low",
    "shift_low_soft": "low",
    "shift_low_hold": "low",
    "shift_high_cascode": "high",
    "shift_high_kick": "high",
}

# the shifter cells that estack schematics writes, netlisted by make netlist, and their output side
GENERATED = {
    "powering8m_shift_low": "low",
    "powering8m_shift_low_wide": "low",
    "powering8m_shift_mid": "mid",
    "powering8m_shift_high": "high",
    "powering8m_shift_high_wide": "high",
}
NETLISTS = ROOT / "build" / "netlist"

# the specification's points and the two crossings where the 1.2 V input is weakest
CORNERS = (
    spice.Corner("tt", "tt", 27.0, 6.6, "typ"),
    spice.Corner("ss", "ss", 70.0, 6.27, "wcs"),
    spice.Corner("ff", "ff", 0.0, 6.93, "bcs"),
    spice.Corner("ss_cold", "ss", 0.0, 6.27, "wcs"),
    spice.Corner("ff_hot", "ff", 70.0, 6.27, "bcs"),
)

# the generated cells at the six points of the 6.27 V rows and at tt
LOW_SUPPLY = (
    spice.Corner("tt", "tt", 27.0, 6.6, "typ"),
    *(spice.Corner(f"{process}_{temp}_6.27", process, float(temp), 6.27, passives)
      for process, passives in (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs")) for temp in (0, 70)),
)

DEVICE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\b", re.IGNORECASE)
FIGURES = ("delay_rise_ns", "delay_fall_ns", "vddh_fc", "vddm_fc", "vddl_fc", "energy_pj",
           "hv_vgs_max_v", "hv_vds_max_v", "hv_vgb_max_v", "lv_vgs_max_v", "lv_vds_max_v", "lv_vgb_max_v")
WORST = re.compile(r"^worst (\w+) at (\S+)\s*$", re.MULTILINE)
PORTS = ("vddh", "vddm", "vddl", "vss", "in", "out")

# the pulse bench's own device-voltage macro, once for each kind of device
VOLTAGES = """[% import "measure.j2" as measure %]
[% for kind, devices in kinds %]
[[ measure.device_voltages(kind ~ "_", devices) ]]
[% for figure in ("vgs", "vds", "vgb") %]
echo "worst [[ kind ]]_[[ figure ]]_max_v at $[[ kind ]]_[[ figure ]]_max_v_at"
[% endfor %]
[% endfor %]
"""


class StudyError(ValueError):
    """A cell text that the study can't use, with the cell at fault."""


def cell_devices(path, cell):
    """MOS devices of one .subckt of a cells file, with the deck's names for their nets."""
    path = Path(path)
    inside, devices = False, []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1] == cell
            continue
        if inside and words[:1] == [".ends"]:
            if not devices:
                raise StudyError(f"{path}: {cell} has no MOS device")
            return devices
        match = DEVICE.match(line.strip()) if inside else None
        if match:
            name, *pins, model = match.groups()
            nets = {pin: net if net in PORTS else f"xcell.{net}" for pin, net in zip("dgsb", pins)}
            devices.append(FlatDevice(name.lower(), model, {}, nets))
    raise StudyError(f"{path}: no .subckt {cell} ... .ends")


def device_lines(devices):
    """Control lines with the worst gate, drain and bulk voltage of the hv and lv devices apart."""
    kinds = [(kind, [device for device in devices if device.model[5:7] == kind]) for kind in ("hv", "lv")]
    return templates(BENCHES).from_string(VOLTAGES).render(kinds=kinds).splitlines()


def deck(cell, side, corner, cells=CELLS, load=LOAD):
    """A deck that drives one cell from a 1.2 V clock and measures its second period."""
    devices = cell_devices(cells, cell)
    pins = "in out vddh vddm vddl vss" if side == "high" else "in out vddm vddl vss"
    middle = {"high": "0.75 * vdd_v", "low": "vdd_v / 4", "mid": "(vdd_v / 2 + vl_v) / 2"}[side]
    floor = "vddm" if side == "high" else "vss"
    start, stop = 1.1 * PERIOD, 2.1 * PERIOD
    lines = [
        f"level shifter {cell} on {load * 1e15:g} fF",
        f".lib {spice.kit_folder() / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".include {Path(cells).resolve()}",
        ".param vh={vdd} vm={vdd/2} vl={1.2*vdd/6.6}",
        "vh vddh 0 {vh}",
        "vm vddm 0 {vm}",
        "vl vddl 0 {vl}",
        "vs vss 0 0",
        f"vin in 0 pulse(0 {{vl}} 5n {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        f"xcell {pins} {cell}",
        f"cload out {floor} {load:g}",
        ".control",
        f"tran 2p {2.2 * PERIOD:g}",
        "let vdd_v = v(vddh)[0]",
        "let vl_v = 1.2 * vdd_v / 6.6",
        f"let out_middle = {middle}",
        "meas tran delay_rise_s trig v(in) val=vl_v/2 rise=2 targ v(out) val=out_middle rise=2",
        "meas tran delay_fall_s trig v(in) val=vl_v/2 fall=2 targ v(out) val=out_middle fall=2",
        "let delay_rise_ns = delay_rise_s * 1e9",
        "let delay_fall_ns = delay_fall_s * 1e9",
        f"meas tran vddh_q integ i(vh) from={start:g} to={stop:g}",
        f"meas tran vddm_q integ i(vm) from={start:g} to={stop:g}",
        f"meas tran vddl_q integ i(vl) from={start:g} to={stop:g}",
        "let vddh_fc = -vddh_q * 1e15",
        "let vddm_fc = -vddm_q * 1e15",
        "let vddl_fc = -vddl_q * 1e15",
        "let energy_pj = (vddh_fc * vdd_v + vddm_fc * vdd_v / 2 + vddl_fc * vl_v) * 1e-3",
        *device_lines(devices),
        "print " + " ".join(FIGURES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_one(cell, side, corner, folder=RUNS, cells=CELLS):
    """Figures and worst device names of one cell at one corner, or the reason it gave none."""
    job = spice.Job(f"{cell}_{corner.name}", deck(cell, side, corner, cells), corner, expect=FIGURES)
    try:
        result = spice.run(job, folder)
    except spice.SpiceError as error:
        return {"cell": cell, "corner": corner.name, "fault": str(error).splitlines()[0]}
    row = {"cell": cell, "corner": corner.name, **result.figures}
    for figure, name in WORST.findall(result.log):
        row[f"{figure}_at"] = name
    return row


COLUMNS = (
    ("cell", "cell", 26, ""),
    ("corner", "corner", 7, ""),
    ("rise ns", "delay_rise_ns", 7, ".3f"),
    ("fall ns", "delay_fall_ns", 7, ".3f"),
    ("vddh fC", "vddh_fc", 8, ".1f"),
    ("vddm fC", "vddm_fc", 8, ".1f"),
    ("vddl fC", "vddl_fc", 8, ".1f"),
    ("pJ", "energy_pj", 6, ".3f"),
    ("hv gate", "hv_vgs_max_v", 7, ".3f"),
    ("hv drain", "hv_vds_max_v", 8, ".3f"),
    ("at", "hv_vds_max_v_at", 6, ""),
    ("hv bulk", "hv_vgb_max_v", 7, ".3f"),
    ("lv gate", "lv_vgs_max_v", 7, ".3f"),
    ("lv drain", "lv_vds_max_v", 8, ".3f"),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=spice.cores())
    parser.add_argument("--cells", nargs="*", default=list(CANDIDATES))
    parser.add_argument("--generated", action="store_true",
                        help="run the unit's generated shifter cells from build/netlist instead")
    args = parser.parse_args(argv)
    if args.generated:
        missing = [cell for cell in GENERATED if not (NETLISTS / f"{cell}.spice").is_file()]
        if missing:
            parser.error(f"{NETLISTS / missing[0]}.spice is missing, run make netlist first")
        plan = [(cell, side, corner, RUNS, NETLISTS / f"{cell}.spice")
                for cell, side in GENERATED.items() for corner in LOW_SUPPLY]
    else:
        unknown = [cell for cell in args.cells if cell not in CANDIDATES]
        if unknown:
            parser.error(f"{unknown[0]} is not one of {', '.join(CANDIDATES)}")
        plan = [(cell, CANDIDATES[cell], corner) for cell in args.cells for corner in CORNERS]
    print(f"shifters: {len(plan)} runs on {args.workers} workers, {LOAD * 1e15:g} fF load, "
          f"{PERIOD * 1e9:g} ns period", flush=True)
    with ThreadPoolExecutor(args.workers) as pool:
        rows = list(pool.map(lambda item: run_one(*item), plan))

    faults = [row for row in rows if "fault" in row]
    print_table([row for row in rows if "fault" not in row], COLUMNS)
    for row in faults:
        print(f"{row['cell']} at {row['corner']} gave no figures: {row['fault']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
