"""Sizing source of a design."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from estack.sizes import read_json
from estack.spice import POINTS as CORNER_POINTS

MIN_LENGTH = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5, "sg13_lv_nmos": 0.13, "sg13_lv_pmos": 0.13}
# the kit's least MIM width (SG13G2 Layout Rules, MIM.a)
MIM_NARROWEST = 1.14
MODELS = (*MIN_LENGTH, "cap_cmim")
TIMING = ("period", "edge", "share_up", "share_down", "dead", "kx_after_mp1", "ky_after_mn1",
          "reference_keeper_after", "sink_pulse")
TOP_KEYS = ("written_by", "design", "units", "timing", "initial", "shifter_delay", "predicted", "cells")
OPTIONAL = ("predicted", "shifter_delay")
SHIFTER_KINDS = ("shift_low", "shift_low_wide", "shift_mid", "shift_high", "shift_high_wide")
POINTS = tuple(CORNER_POINTS)
FIGURE_NAME = re.compile(r"[A-Za-z_]\w*")


class SizingError(ValueError):
    """A sizing file that can't be used, with the file and key at fault."""


@dataclass(frozen=True)
class Sizing:
    path: Path
    written_by: str
    design: str
    timing: dict
    initial: dict
    cells: dict
    predicted: dict = field(default_factory=dict)
    shifter_delay: dict | None = None

    def devices(self, cell):
        if cell not in self.cells:
            raise SizingError(f"{self.path}: cells.{cell} is missing")
        return self.cells[cell]


def _number(path, key, value, low, allowed, above=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{path}: {key} must be a number, {allowed}; got {value!r}")
    if value < low or (above and value == low):
        raise SizingError(f"{path}: {key} = {value} is out of range, {allowed}")
    return float(value)


def _device(path, where, entry):
    if not isinstance(entry, dict):
        raise SizingError(f"{path}: {where} must be an object")
    model = entry.get("model")
    if model not in MODELS:
        raise SizingError(f"{path}: {where}.model = {model!r} is not one of {', '.join(MODELS)}")

    known = {"model", "w", "l"} if model == "cap_cmim" else {"model", "w", "l", "ng", "isolated"}
    unknown = sorted(set(entry) - known)
    if unknown:
        raise SizingError(f"{path}: {where}.{unknown[0]} is not a key of a {model} "
                          f"({', '.join(sorted(known))})")
    for key in ("w", "l") if model == "cap_cmim" else ("w", "l", "ng"):
        if key not in entry:
            raise SizingError(f"{path}: {where}.{key} is missing")

    if model == "cap_cmim":
        return {"model": model,
                "w": _number(path, f"{where}.w", entry["w"], MIM_NARROWEST, f"at least {MIM_NARROWEST} um",
                             above=False),
                "l": _number(path, f"{where}.l", entry["l"], MIM_NARROWEST, f"at least {MIM_NARROWEST} um",
                             above=False)}

    shortest = MIN_LENGTH[model]
    fingers = entry["ng"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizingError(f"{path}: {where}.ng must be a whole number of fingers, 1 or more; "
                          f"got {fingers!r}")
    isolated = entry.get("isolated", False)
    if not isinstance(isolated, bool):
        raise SizingError(f"{path}: {where}.isolated must be true or false")
    if isolated and model != "sg13_hv_nmos":
        raise SizingError(f"{path}: {where}.isolated is allowed for sg13_hv_nmos only")
    return {"model": model,
            "w": _number(path, f"{where}.w", entry["w"], 0.0, "a width in um above 0"),
            "l": _number(path, f"{where}.l", entry["l"], shortest,
                         f"at least {shortest} um for {model}", above=False),
            "ng": fingers,
            "isolated": isolated}


def _shifter_delay(path, table):
    """Each shifter kind's delay in ns at tt on its rising and falling edge."""
    if not isinstance(table, dict):
        raise SizingError(f"{path}: shifter_delay must be an object of {', '.join(SHIFTER_KINDS)}, each "
                          "with its rise and fall delay in ns")
    missing = [kind for kind in SHIFTER_KINDS if kind not in table]
    extra = sorted(set(table) - set(SHIFTER_KINDS))
    if missing or extra:
        what = f"{missing[0]} is missing" if missing else f"{extra[0]} is not a shifter kind"
        raise SizingError(f"{path}: shifter_delay must hold exactly {', '.join(SHIFTER_KINDS)} ({what})")
    checked = {}
    for kind in SHIFTER_KINDS:
        edges = table[kind]
        if not isinstance(edges, dict):
            raise SizingError(f"{path}: shifter_delay.{kind} must hold exactly rise and fall in ns")
        for edge in ("rise", "fall"):
            if edge not in edges:
                raise SizingError(f"{path}: shifter_delay.{kind}.{edge} is missing")
        extra = sorted(set(edges) - {"rise", "fall"})
        if extra:
            raise SizingError(f"{path}: shifter_delay.{kind}.{extra[0]} is not a key (rise, fall)")
        checked[kind] = {edge: _number(path, f"shifter_delay.{kind}.{edge}", edges[edge], 0.0,
                                       "a delay in ns above 0") for edge in ("rise", "fall")}
    return checked


def _predicted(path, predicted):
    """Figures the sizer expects at each corner point, checked and as floats."""
    if not isinstance(predicted, dict) or not predicted:
        raise SizingError(f"{path}: predicted must be an object with at least one corner point "
                          f"({', '.join(POINTS)})")
    checked = {}
    for point, figures in predicted.items():
        if point not in POINTS:
            raise SizingError(f"{path}: predicted.{point} is not a corner point ({', '.join(POINTS)})")
        if not isinstance(figures, dict) or not figures:
            raise SizingError(f"{path}: predicted.{point} must be an object with at least one "
                              "figure, such as rise_ns")
        checked[point] = {}
        for name, value in figures.items():
            if not FIGURE_NAME.fullmatch(name):
                raise SizingError(f"{path}: predicted.{point}.{name} is not a figure name "
                                  "(letters, digits and underscores, such as rise_ns)")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{path}: predicted.{point}.{name} must be a finite number; "
                                  f"got {value!r}")
            checked[point][name] = float(value)
    return checked


def load_sizing(path, design=None):
    """Read and check a design's sizing.json, for the named design if one is given."""
    path = Path(path)
    data = read_json(path, SizingError)
    if not isinstance(data, dict):
        raise SizingError(f"{path}: must hold one JSON object")

    # the writer comes first, so a reader sees who made the file
    keys = list(data)
    if not keys or keys[0] != "written_by":
        raise SizingError(f"{path}: written_by must be the first key")
    for key in TOP_KEYS:
        if key not in data and key not in OPTIONAL:
            raise SizingError(f"{path}: {key} is missing")
    unknown = sorted(set(keys) - set(TOP_KEYS))
    if unknown:
        raise SizingError(f"{path}: {unknown[0]} is not a known key ({', '.join(TOP_KEYS)})")
    for key in ("written_by", "design"):
        if not isinstance(data[key], str) or not data[key].strip():
            raise SizingError(f"{path}: {key} must be a non-empty string")
    if design is not None and data["design"] != design:
        raise SizingError(f"{path}: design = {data['design']!r}, not {design!r}")

    timing = data["timing"]
    if not isinstance(timing, dict):
        raise SizingError(f"{path}: timing must be an object")
    for key in TIMING:
        if key not in timing:
            raise SizingError(f"{path}: timing.{key} is missing")
        _number(path, f"timing.{key}", timing[key], 0.0, "a time in ns above 0")
    unknown = sorted(set(timing) - set(TIMING))
    if unknown:
        raise SizingError(f"{path}: timing.{unknown[0]} is not a known key")
    half = timing["period"] / 2
    for key in ("share_up", "share_down"):
        if timing[key] + 2 * timing["dead"] >= half:
            raise SizingError(f"{path}: timing.{key} = {timing[key]} is out of range, with two dead "
                              f"times it must stay under half the period ({half} ns)")

    initial = data["initial"]
    if not isinstance(initial, dict) or set(initial) != {"s"}:
        raise SizingError(f"{path}: initial must hold exactly s, the storage node at the start "
                          "of share-up as a fraction of VDDH")
    _number(path, "initial.s", initial["s"], 0.0, "a fraction of VDDH between 0 and 1")
    if initial["s"] >= 1:
        raise SizingError(f"{path}: initial.s = {initial['s']} is out of range, "
                          "a fraction of VDDH between 0 and 1")

    predicted = _predicted(path, data["predicted"]) if "predicted" in data else {}
    shifter_delay = _shifter_delay(path, data["shifter_delay"]) if "shifter_delay" in data else None

    cells = data["cells"]
    if not isinstance(cells, dict) or not cells:
        raise SizingError(f"{path}: cells must be an object with at least one cell")
    checked = {}
    for cell, devices in cells.items():
        if not isinstance(devices, dict) or not devices:
            raise SizingError(f"{path}: cells.{cell} must be an object with at least one device")
        checked[cell] = {name: _device(path, f"cells.{cell}.{name}", entry)
                         for name, entry in devices.items()}

    return Sizing(path, data["written_by"], data["design"],
                  {key: float(timing[key]) for key in TIMING}, {"s": float(initial["s"])}, checked,
                  predicted, shifter_delay)
