"""Device characterisation."""

import hashlib
import json
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from estack import spice
from estack.design import KITS
from estack.sizes import read_json

HERE = Path(__file__).resolve()
DECKS = HERE.parent / "decks" / "devices"
WRITTEN_BY = "estack size (estack/devices.py) from estack/decks/devices/*; do not edit"
UNITS = {"capacitance": "fF/um", "resistance": "Ohm um", "time": "ns"}

POINTS = spice.POINTS

# widths in um, loads in F
BASE_WIDTH = 10.0
BASE_LOAD = 2.5e-12
NARROWEST = 0.5
FINGER = 5.0
STORAGE = 5.0
DRIVER_LOAD = 100e-15 / 2.5
CAPACITANCE_WIDTH = 10.0

# run length from a pessimistic resistance per device in Ohm um, times a margin
GUESS = 20e3
MARGIN = 10.0

FIT_RUNS = ((1, 1), (1, 3), (3, 1))
HELD_OUT = (2, 2)

# devices of the capacitance deck, by the letter its node names start with
DEVICES = {"sg13_hv_nmos": ("n", 0.6), "sg13_hv_pmos": ("p", 0.5), "isolated_nmos": ("i", 0.6)}
CAPACITANCES = {"cg_on": "gon", "cg_off": "goff", "cd_off": "doff"}
DRIVERS = {"driver_pmos": "pmos_ns", "driver_nmos": "nmos_ns"}

REFERENCE = re.compile(r"^\s*\.(?:include|inc|lib)\s+[\"']?([^\s\"']+)", re.IGNORECASE | re.MULTILINE)
HEX = re.compile(r"[0-9a-f]{64}")


class DevicesError(ValueError):
    """A devices file that can't be used, with the file and key at fault."""


@dataclass(frozen=True)
class Pair:
    deck: str
    start: float
    final: float | None = None
    level: float | None = None
    store: float | None = None


# out's start, the rail it heads for and the level it must cross, as fractions of VDDH.
# A share heads for the level at which out and s settle, and s starts at store.
PAIRS = {
    "pull_up": Pair("pull_up.sp", 0.42, 1.0, 0.9),
    "pull_down": Pair("pull_down.sp", 0.55, 0.0, 0.1),
    "share_down": Pair("share_down.sp", 1.0, store=0.42),
    "share_up": Pair("share_up.sp", 0.0, store=0.55),
    "classd_pull_up": Pair("pull_up.sp", 0.0, 1.0, 0.9),
    "classd_pull_down": Pair("pull_down.sp", 1.0, 0.0, 0.1),
}


@dataclass(frozen=True)
class Step:
    start: float
    final: float
    level: float
    load: float

    @property
    def ratio(self):
        return (self.final - self.start) / (self.final - self.level)


def step(pair, cp):
    """Levels of one pair's run and the capacitance that moves, for a load cp in F."""
    if pair.store is None:
        return Step(pair.start, pair.final, pair.level, cp)
    storage = STORAGE * cp
    final = (cp * pair.start + storage * pair.store) / (cp + storage)
    return Step(pair.start, final, final + 0.1 * (pair.start - final), cp * storage / (cp + storage))


def base_width(cp):
    return max(BASE_WIDTH * cp / BASE_LOAD, NARROWEST)


def fingers(width):
    return max(1, math.ceil(width / FINGER - 1e-9))


def fit(runs):
    """r_first and r_second in Ohm um from runs of (w_first, w_second, R in Ohm)."""
    matrix = numpy.array([[1 / first, 1 / second] for first, second, _ in runs])
    values = numpy.array([resistance for _, _, resistance in runs])
    (first, second), *_ = numpy.linalg.lstsq(matrix, values, rcond=None)
    return float(first), float(second)


def predict(first, second, w_first, w_second):
    return first / w_first + second / w_second


# hashes of what the figures depend on
def _digest(files):
    digest = hashlib.sha256()
    for name in sorted(files):
        digest.update(name.encode() + b"\0" + files[name] + b"\0")
    return digest.hexdigest()


def kit_files():
    """The two corner libraries and every models file they read, by name."""
    models = spice.kit_folder() / "models"
    pending = [models / "cornerMOShv.lib", models / "cornerCAP.lib"]
    found = {}
    while pending:
        path = pending.pop()
        if path.name in found:
            continue
        try:
            found[path.name] = path.read_bytes()
        except OSError as error:
            raise DevicesError(f"{path}: can't be read ({error.strerror}), "
                               "so the kit the decks use can't be hashed") from None
        for name in REFERENCE.findall(found[path.name].decode("latin-1")):
            if (models / name).is_file() and name not in found:
                pending.append(models / name)
    return found


def kit_hash():
    return _digest(kit_files())


def decks_hash():
    files = {f"decks/devices/{path.name}": path.read_bytes() for path in DECKS.glob("*.sp")}
    files["devices.py"] = HERE.read_bytes()
    return _digest(files)


def load_entry(design):
    return {"cp_ff": round(design.cp * 1e15, 6), "vddh": design.vddh}


# runs
def _deck(name):
    path = DECKS / name
    try:
        return path.read_text()
    except OSError as error:
        raise DevicesError(f"{path}: can't be read ({error.strerror})") from None


def _stop(load, ratio, widths):
    """A run length several times the time a slow pair of these widths would take."""
    return MARGIN * load * math.log(ratio) * sum(GUESS / width for width in widths)


def pair_job(name, point, cp, w_first, w_second, label=None):
    """The job of one pair at one point, widths in um and cp in F."""
    pair = PAIRS[name]
    levels = step(pair, cp)
    params = {
        "cp": cp,
        "w1": w_first * 1e-6, "ng1": fingers(w_first),
        "w2": w_second * 1e-6, "ng2": fingers(w_second),
        "start": levels.start, "level": levels.level,
        "stop": _stop(levels.load, levels.ratio, (w_first, w_second)),
    }
    if pair.store is not None:
        params.update(c1=STORAGE * cp, store=pair.store)
    label = label or f"{point}_{name}_{w_first:g}_{w_second:g}"
    return spice.Job(label, _deck(pair.deck), POINTS[point], params=params, expect=("time_ns",))


def pair_resistance(name, cp, time_ns):
    """R in Ohm of a pair whose out crossed its level after time_ns."""
    levels = step(PAIRS[name], cp)
    return time_ns * 1e-9 / (levels.load * math.log(levels.ratio))


def pair_time(name, cp, resistance):
    """The crossing time in ns that a pair of resistance R in Ohm gives."""
    levels = step(PAIRS[name], cp)
    return resistance * levels.load * math.log(levels.ratio) * 1e9


def _driver_width(w0):
    return max(w0 / 4, NARROWEST)


def _point_jobs(point, w0):
    corner = POINTS[point]
    driver = _driver_width(w0)

    # the driver's load follows its width, so the clamp to NARROWEST keeps the ratio
    # of the device's own drain capacitance to its load
    load = DRIVER_LOAD * driver
    return [
        spice.Job(f"{point}_capacitance", _deck("capacitance.sp"), corner,
                  params={"w": CAPACITANCE_WIDTH * 1e-6, "ng": fingers(CAPACITANCE_WIDTH)},
                  expect=tuple(f"c_{letter}{node}" for letter, _ in DEVICES.values()
                               for node in CAPACITANCES.values())),
        spice.Job(f"{point}_driver", _deck("driver.sp"), corner,
                  params={"w": driver * 1e-6, "ng": fingers(driver), "c": load,
                          "stop": _stop(load, 2.0, (driver,))},
                  expect=tuple(DRIVERS.values())),
        spice.Job(f"{point}_delay_chain", _deck("delay_chain.sp"), corner, expect=("stage_ps",)),
    ]


def _batch(design, what, jobs, folder, workers):
    started = time.monotonic()
    results = spice.run_all(jobs, folder, workers=workers)
    print(f"devices {design.name}: {what}, {len(jobs)} runs on {workers or spice.cores()} workers "
          f"in {time.monotonic() - started:.1f} s", flush=True)
    return [result.figures for result in results]


def _positive(figures, name, where):
    value = figures[name]
    if not value > 0:
        raise spice.SpiceError(f"{where}: {name} = {value:g} must be above 0")
    return value


def _capacitances(figures, where):
    """Capacitances per um of width of every device kind, from one capacitance run."""
    return {kind: {"l": length,
                   **{key: round(_positive(figures, f"c_{letter}{node}", where) / CAPACITANCE_WIDTH, 4)
                      for key, node in CAPACITANCES.items()}}
            for kind, (letter, length) in DEVICES.items()}


def _drivers(figures, width, where):
    """Driver resistances in Ohm um from the times to half of VDDM of one driver run."""
    load = DRIVER_LOAD * width
    return {key: {"r": round(_positive(figures, name, where) * 1e-9 * width / (load * math.log(2)), 1),
                  "w": width, "c_ff": round(load * 1e15, 6), "time_ns": round(figures[name], 5)}
            for key, name in DRIVERS.items()}


def _pair_entry(name, cp, measured):
    """Fit of one pair from its runs of (w_first, w_second, time in ns), the last held out."""
    fitted = [(w_first, w_second, pair_resistance(name, cp, time_ns))
              for w_first, w_second, time_ns in measured[:len(FIT_RUNS)]]
    r_first, r_second = fit(fitted)
    w_first, w_second, held_ns = measured[-1]
    predicted = pair_time(name, cp, predict(r_first, r_second, w_first, w_second))
    return {
        "r_first": round(r_first, 1),
        "r_second": round(r_second, 1),
        "held_out_error_pct": round((predicted - held_ns) / held_ns * 100, 2),
        "runs": [{"w_first": round(w_first, 6), "w_second": round(w_second, 6), "time_ns": round(time_ns, 5),
                  "r_ohm": round(pair_resistance(name, cp, time_ns), 3),
                  "held_out": index == len(FIT_RUNS)}
                 for index, (w_first, w_second, time_ns) in enumerate(measured)],
    }


def characterise(design, folder, workers=None):
    """Capacitances, pair resistances, driver resistances and delay-line ratios of one design."""
    folder = Path(folder)
    cp = design.cp
    w0 = base_width(cp)
    driver = _driver_width(w0)

    # capacitances, drivers and delay chains at every point
    jobs = [job for point in POINTS for job in _point_jobs(point, w0)]
    figures = dict(zip((job.label for job in jobs),
                       _batch(design, f"capacitances, drivers and delay chains at {', '.join(POINTS)}",
                              jobs, folder, workers)))
    stages = {point: _positive(figures[f"{point}_delay_chain"], "stage_ps", folder / f"{point}_delay_chain")
              for point in POINTS}

    devices = {point: _capacitances(figures[f"{point}_capacitance"], folder / f"{point}_capacitance")
               for point in POINTS}
    drivers = {point: _drivers(figures[f"{point}_driver"], driver, folder / f"{point}_driver")
               for point in POINTS}

    # pairs, one batch per point
    paths = {}
    runs = [*FIT_RUNS, HELD_OUT]
    for point in POINTS:
        jobs = [pair_job(name, point, cp, first * w0, second * w0)
                for name in PAIRS for first, second in runs]
        found = _batch(design, f"series pairs at {point}", jobs, folder, workers)
        times = [_positive(figures, "time_ns", folder / job.label) for job, figures in zip(jobs, found)]
        paths[point] = {}
        for index, name in enumerate(PAIRS):
            chunk = times[index * len(runs):(index + 1) * len(runs)]
            measured = [(first * w0, second * w0, time_ns) for (first, second), time_ns in zip(runs, chunk)]
            paths[point][name] = _pair_entry(name, cp, measured)
        paths[point].update(drivers[point])

    return {
        "written_by": WRITTEN_BY,
        "design": design.name,
        "kit": design.kit,
        "sources": {"kit": kit_hash(), "decks": decks_hash(), "load": load_entry(design)},
        "points": {name: {"process": corner.process, "temp": corner.temp, "vdd": corner.vdd,
                          "passives": corner.passives} for name, corner in POINTS.items()},
        "delay_line": {point: round(stages[point] / stages["tt"], 4) for point in POINTS},
        "devices": devices,
        "paths": paths,
        "units": dict(UNITS),
    }


# reading a devices file
def _member(path, table, key, where):
    name = f"{where}.{key}" if where else key
    if key not in table:
        raise DevicesError(f"{path}: {name} is missing")
    return table[key], name


def _table(path, value, name):
    if not isinstance(value, dict):
        raise DevicesError(f"{path}: {name} must be an object; got {json.dumps(value)}")
    return value


def _number(path, table, key, where, positive=True):
    value, name = _member(path, table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DevicesError(f"{path}: {name} must be a number; got {json.dumps(value)}")
    if not math.isfinite(value):
        raise DevicesError(f"{path}: {name} = {value} is not a finite number")
    if positive and not value > 0:
        raise DevicesError(f"{path}: {name} = {value} is out of range (above 0)")
    return value


def _text(path, table, key, where):
    value, name = _member(path, table, key, where)
    if not isinstance(value, str) or not value.strip():
        raise DevicesError(f"{path}: {name} must be a non-empty string; got {json.dumps(value)}")
    return value


def _object(path, table, key, where):
    value, name = _member(path, table, key, where)
    return _table(path, value, name), name


def _pair(path, entry, where):
    for key in ("r_first", "r_second"):
        _number(path, entry, key, where)
    _number(path, entry, "held_out_error_pct", where, positive=False)
    runs, name = _member(path, entry, "runs", where)
    if not isinstance(runs, list) or not runs:
        raise DevicesError(f"{path}: {name} must be a list of runs; got {json.dumps(runs)}")
    for index, run in enumerate(runs):
        run = _table(path, run, f"{name}[{index}]")
        for key in ("w_first", "w_second", "time_ns", "r_ohm"):
            _number(path, run, key, f"{name}[{index}]")
        held, held_name = _member(path, run, "held_out", f"{name}[{index}]")
        if not isinstance(held, bool):
            raise DevicesError(f"{path}: {held_name} must be true or false; got {json.dumps(held)}")


def load_devices(path, design=None):
    """Read and check a devices.json, for the named design if one is given."""
    path = Path(path)
    data = read_json(path, DevicesError)
    data = _table(path, data, "the file")

    # writer, design and kit
    if not data or next(iter(data)) != "written_by":
        raise DevicesError(f"{path}: written_by must be the first key")
    _text(path, data, "written_by", "")
    name = _text(path, data, "design", "")
    if design is not None and name != design:
        raise DevicesError(f"{path}: design = {json.dumps(name)}, not {json.dumps(design)}")
    kit = _text(path, data, "kit", "")
    if kit not in KITS:
        raise DevicesError(f"{path}: kit = {json.dumps(kit)} is not a kit estack supports "
                           f"(allowed: {', '.join(KITS)})")

    # sources
    sources, where = _object(path, data, "sources", "")
    for key in ("kit", "decks"):
        value = _text(path, sources, key, where)
        if not HEX.fullmatch(value):
            raise DevicesError(f"{path}: {where}.{key} must be a sha256 in hex; got {json.dumps(value)}")
    load, where = _object(path, sources, "load", where)
    for key in ("cp_ff", "vddh"):
        _number(path, load, key, where)

    # points and delay line
    points, where = _object(path, data, "points", "")
    delay, delay_where = _object(path, data, "delay_line", "")
    for point in POINTS:
        entry, entry_where = _object(path, points, point, where)
        _text(path, entry, "process", entry_where)
        _number(path, entry, "temp", entry_where, positive=False)
        _number(path, entry, "vdd", entry_where)
        _text(path, entry, "passives", entry_where)
        _number(path, delay, point, delay_where)

    # capacitances
    devices, where = _object(path, data, "devices", "")
    for point in POINTS:
        kinds, kinds_where = _object(path, devices, point, where)
        for kind in DEVICES:
            entry, entry_where = _object(path, kinds, kind, kinds_where)
            for key in ("l", *CAPACITANCES):
                _number(path, entry, key, entry_where)

    # pairs and drivers
    paths, where = _object(path, data, "paths", "")
    for point in POINTS:
        pairs, pairs_where = _object(path, paths, point, where)
        for pair in PAIRS:
            _pair(path, *_object(path, pairs, pair, pairs_where))
        for key in DRIVERS:
            entry, entry_where = _object(path, pairs, key, pairs_where)
            _number(path, entry, "r", entry_where)

    units, where = _object(path, data, "units", "")
    for key, unit in UNITS.items():
        if _text(path, units, key, where) != unit:
            raise DevicesError(f"{path}: {where}.{key} = {json.dumps(units[key])}, not {json.dumps(unit)}")
    return data


def stale(path, design):
    """Why a devices file no longer fits the kit, the decks or the design's load, or None."""
    path = Path(path)
    if not path.exists():
        return "missing file"
    sources = load_devices(path, design.name)["sources"]
    if sources["kit"] != kit_hash():
        return "kit changed"
    if sources["decks"] != decks_hash():
        return "decks changed"
    load = load_entry(design)
    if any(not math.isclose(sources["load"][key], load[key], rel_tol=1e-9) for key in load):
        return "load changed"
    return None


def ensure(design, root, workers=None):
    """A design's checked devices file, characterised first if it is missing or stale."""
    root = Path(root)
    path = root / "designs" / design.name / "devices.json"
    try:
        reason = stale(path, design)
    except DevicesError as error:
        raise DevicesError(f"{error} (delete the file to characterise the devices again)") from None
    if reason:
        print(f"devices {design.name}: {path.relative_to(root)} needs characterising ({reason})",
              flush=True)
        started = time.monotonic()
        data = characterise(design, root / "build" / "devices" / design.name, workers)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1) + "\n")
        print(f"devices {design.name}: wrote {path.relative_to(root)} "
              f"in {time.monotonic() - started:.0f} s", flush=True)
    return load_devices(path, design.name)
