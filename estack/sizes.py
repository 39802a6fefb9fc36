"""Device tables of drawn cells."""

import tomllib
from pathlib import Path

MODELS = {
    "sg13_hv_nmos": 0.6,
    "sg13_hv_pmos": 0.5,
}
TERMINALS = ("d", "g", "s", "b")


class TableError(ValueError):
    """A device table that can't be used, with the file and key at fault."""


def _number(path, key, value, low, allowed):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TableError(f"{path}: {key} must be a number, {allowed}; got {value!r}")
    if value < low:
        raise TableError(f"{path}: {key} = {value} is out of range, {allowed}")
    return value


def read_toml(path, error_type):
    """A TOML file as a dict, or error_type naming the file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise error_type(f"{path}: can't be read ({error.strerror})") from None
    try:
        return tomllib.loads(data.decode("utf-8"))
    except UnicodeDecodeError as error:
        raise error_type(f"{path}: not valid TOML (not UTF-8 at byte {error.start})") from None
    except tomllib.TOMLDecodeError as error:
        raise error_type(f"{path}: not valid TOML ({error})") from None


def load_devices(path):
    """Read and check the [device.*] tables of a cell's TOML file."""
    path = Path(path)
    table = read_toml(path, TableError)

    devices = table.get("device")
    if not isinstance(devices, dict) or not devices:
        raise TableError(f"{path}: device is missing, at least one [device.NAME] table is needed")

    checked = {}
    for name, entry in devices.items():
        where = f"device.{name}"
        if not isinstance(entry, dict):
            raise TableError(f"{path}: {where} must be a table")
        unknown = set(entry) - {"model", "w", "l", "ng", "isolated", "pins"}
        if unknown:
            raise TableError(f"{path}: {where}.{sorted(unknown)[0]} is not a known key "
                             "(model, w, l, ng, isolated, pins)")
        for key in ("model", "w", "l", "ng", "pins"):
            if key not in entry:
                raise TableError(f"{path}: {where}.{key} is missing")

        model = entry["model"]
        if model not in MODELS:
            raise TableError(f"{path}: {where}.model = {model!r} is not one of {', '.join(MODELS)}")
        l_min = MODELS[model]
        width = _number(path, f"{where}.w", entry["w"], 1e-9, "a width in um above 0")
        length = _number(path, f"{where}.l", entry["l"], l_min,
                         f"at least {l_min} um for {model}")
        fingers = entry["ng"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise TableError(f"{path}: {where}.ng must be a whole number of fingers, 1 or more; "
                             f"got {fingers!r}")
        isolated = entry.get("isolated", False)
        if not isinstance(isolated, bool):
            raise TableError(f"{path}: {where}.isolated must be true or false")
        if isolated and model != "sg13_hv_nmos":
            raise TableError(f"{path}: {where}.isolated is allowed for sg13_hv_nmos only")

        pins = entry["pins"]
        if not isinstance(pins, dict) or set(pins) != set(TERMINALS):
            raise TableError(f"{path}: {where}.pins must name exactly d, g, s and b")
        for terminal, net in pins.items():
            if not isinstance(net, str) or not net:
                raise TableError(f"{path}: {where}.pins.{terminal} must be a net name")

        checked[name] = {
            "model": model,
            "w": float(width),
            "l": float(length),
            "ng": fingers,
            "isolated": isolated,
            "pins": dict(pins),
        }
    return checked
