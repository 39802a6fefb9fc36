"""Design configurations."""

import json
import math
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from estack.sizes import read_toml

KITS = ("ihp-sg13g2",)

# units and their SI factors
CAPACITANCE = {"fF": 1e-15, "pF": 1e-12, "nF": 1e-9}
RESISTANCE = {"Ohm": 1.0, "kOhm": 1e3, "MOhm": 1e6}
FREQUENCY = {"kHz": 1e3, "MHz": 1e6, "GHz": 1e9}
VOLTAGE = {"mV": 1e-3, "V": 1.0}
LENGTH = {"um": 1e-6, "mm": 1e-3}
TIME = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}

TABLES = {
    "load": ("cp", "rp"),
    "drive": ("frequency", "vddh"),
    "footprint": ("width", "height"),
    "targets": ("rise", "fall", "power_ratio", "reason"),
}
OPTIONAL = {"load.rp"}

# kind, example, units, inclusive maximum in SI and as written
BOUNDED = {
    "load.cp": ("a capacitance", "2.5 pF", CAPACITANCE, 1e-9, "1 nF"),
    "load.rp": ("a resistance", "50 Ohm", RESISTANCE, 10e6, "10 MOhm"),
    "drive.frequency": ("a frequency", "8 MHz", FREQUENCY, 100e6, "100 MHz"),
    "drive.vddh": ("a voltage", "6.6 V", VOLTAGE, 6.6, "6.6 V"),
    "footprint.width": ("a length", "116 um", LENGTH, 10e-3, "10 mm"),
    "footprint.height": ("a length", "116 um", LENGTH, 10e-3, "10 mm"),
}

QUANTITY = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?) ?([^\d\s.+-]\S*)")


class DesignError(ValueError):
    """A design configuration that can't be used, with the file and key at fault."""


@dataclass(frozen=True)
class Design:
    name: str
    path: Path
    kit: str
    cp: float
    rp: float | None
    frequency: float
    vddh: float
    width: float
    height: float
    rise: float
    fall: float
    power_ratio: float
    reason: str

    @property
    def period(self):
        return 1 / self.frequency

    @property
    def vddm(self):
        return self.vddh / 2

    @property
    def vddl(self):
        return 1.2 * self.vddh / 6.6


def shown(value):
    """A value as it would be written in TOML."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, list):
        return "an array"
    return str(value)


def quantity(text, key, units, where, example=None):
    """Parse one "NUMBER UNIT" string into SI units."""
    if example is None:
        names = list(units)
        example = f"1 {names[len(names) // 2]}"
    if not isinstance(text, str):
        raise DesignError(f'{where}: {key} must be a string such as "{example}"; got {shown(text)}')
    if not text.strip():
        raise DesignError(f'{where}: {key} is empty (a number and a unit such as "{example}")')

    match = QUANTITY.fullmatch(text.strip())
    if not match:
        raise DesignError(f'{where}: {key} = {shown(text)} is not a number and a unit '
                          f'such as "{example}"')
    number, unit = match.groups()
    if unit not in units:
        raise DesignError(f"{where}: {key} = {shown(text)} has an unknown unit '{unit}' "
                          f"(allowed: {', '.join(units)})")

    # Scale in decimal so that "6600 mV" lands on exactly the same float as "6.6 V".
    value = float(Decimal(number) * Decimal(repr(units[unit])))
    if not math.isfinite(value):
        raise DesignError(f"{where}: {key} = {shown(text)} is too large to be a number")
    return value


def _bounded(path, key, entry):
    _, example, units, high, written = BOUNDED[key]
    text = entry[key.split(".")[1]]
    value = quantity(text, key, units, path, example)
    if not 0 < value <= high:
        raise DesignError(f"{path}: {key} = {shown(text)} is out of range "
                          f"(above 0, at most {written})")
    return value


def _edge(path, key, entry, frequency):
    text = entry[key.split(".")[1]]
    value = quantity(text, key, TIME, path, "10 ns")
    half = 0.5 / frequency
    if not 0 < value < half:
        raise DesignError(f"{path}: {key} = {shown(text)} is out of range (above 0, below half "
                          f"the period, {half * 1e9:.6g} ns at {frequency / 1e6:.6g} MHz)")
    return value


def _missing(path, key):
    if key in BOUNDED:
        kind, example = BOUNDED[key][:2]
        return DesignError(f'{path}: {key} is missing ({kind} such as "{example}")')
    if key in ("targets.rise", "targets.fall"):
        return DesignError(f'{path}: {key} is missing (a time such as "10 ns")')
    if key == "targets.power_ratio":
        return DesignError(f"{path}: {key} is missing (a number above 0 and below 1, such as 0.85)")
    return DesignError(f"{path}: {key} is missing (a sentence saying where the targets come from)")


def load_design(path):
    """Read and check one design configuration."""
    path = Path(path)
    table = read_toml(path, DesignError)

    # top level
    known = ("kit", *TABLES)
    for name in table:
        if name not in known:
            raise DesignError(f"{path}: {name} is not a known key (allowed: {', '.join(known)})")
    if "kit" not in table:
        raise DesignError(f"{path}: kit is missing (allowed: {', '.join(KITS)})")
    kit = table["kit"]
    if not isinstance(kit, str) or kit not in KITS:
        raise DesignError(f"{path}: kit = {shown(kit)} is not a kit estack supports "
                          f"(allowed: {', '.join(KITS)})")

    # tables and their keys
    for name, keys in TABLES.items():
        required = [key for key in keys if f"{name}.{key}" not in OPTIONAL]
        if name not in table:
            raise DesignError(f"{path}: {name} is missing "
                              f"(a [{name}] table with {', '.join(required)})")
        entry = table[name]
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: {name} must be a table ([{name}]); got {shown(entry)}")
        for key in entry:
            if key not in keys:
                raise DesignError(f"{path}: {name}.{key} is not a known key "
                                  f"(allowed: {', '.join(keys)})")
        for key in required:
            if key not in entry:
                raise _missing(path, f"{name}.{key}")

    load, drive = table["load"], table["drive"]
    footprint, targets = table["footprint"], table["targets"]

    # load, drive and footprint
    cp = _bounded(path, "load.cp", load)
    rp = _bounded(path, "load.rp", load) if "rp" in load else None
    frequency = _bounded(path, "drive.frequency", drive)
    vddh = _bounded(path, "drive.vddh", drive)
    width = _bounded(path, "footprint.width", footprint)
    height = _bounded(path, "footprint.height", footprint)

    # targets
    rise = _edge(path, "targets.rise", targets, frequency)
    fall = _edge(path, "targets.fall", targets, frequency)
    ratio = targets["power_ratio"]
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)):
        raise DesignError(f"{path}: targets.power_ratio must be a number above 0 and below 1; "
                          f"got {shown(ratio)}")
    if not 0 < ratio < 1:
        raise DesignError(f"{path}: targets.power_ratio = {shown(ratio)} is out of range "
                          "(above 0, below 1)")
    reason = targets["reason"]
    if not isinstance(reason, str) or not reason.strip():
        raise DesignError(f"{path}: targets.reason must be a non-empty string saying where the "
                          f"targets come from; got {shown(reason)}")

    return Design(
        name=path.stem,
        path=path,
        kit=kit,
        cp=cp,
        rp=rp,
        frequency=frequency,
        vddh=vddh,
        width=width,
        height=height,
        rise=rise,
        fall=fall,
        power_ratio=float(ratio),
        reason=reason,
    )
