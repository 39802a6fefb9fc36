"""Device tables and the stack schematic."""

import re
from pathlib import Path

import pytest

from estack.sizes import TableError, load_devices

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stack_tables"

BAD = {
    "missing_length.toml": "device.MN1.l is missing",
    "width_as_text.toml": "device.MN1.w must be a number",
    "negative_width.toml": "device.MN1.w = -24.0 is out of range",
    "zero_width.toml": "device.MN1.w = 0.0 is out of range",
    "length_below_minimum.toml": "device.MN1.l = 0.59 is out of range",
    "nmos_at_pmos_length.toml": "device.MN1.l = 0.5 is out of range",
    "pmos_length_below_minimum.toml": "device.MN1.l = 0.49 is out of range",
    "unknown_model.toml": "device.MN1.model = 'nokit_nmos'",
    "no_fingers.toml": "device.MN1.ng must be a whole number",
    "missing_bulk_pin.toml": "device.MN1.pins must name exactly",
    "unknown_key.toml": "device.MN1.spacing is not a known key",
    "isolated_pmos.toml": "device.MN1.isolated is allowed for sg13_hv_nmos only",
    "truncated.toml": "device.MN1.ng is missing",
    "garbled.toml": "not valid TOML",
    "absent.toml": "can't be read",
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_table_names_file_and_key(name):
    print(f"table case {name}")
    with pytest.raises(TableError) as error:
        load_devices(CASES / name)
    assert str(CASES / name) in str(error.value)
    assert BAD[name] in str(error.value)


@pytest.mark.parametrize("name, model, length", [
    ("valid.toml", "sg13_hv_nmos", 0.6),
    ("pmos_at_minimum.toml", "sg13_hv_pmos", 0.5),
])
def test_table_at_the_length_limit_loads(name, model, length):
    print(f"table case {name}")
    devices = load_devices(CASES / name)
    assert devices["MN1"]["model"] == model
    assert devices["MN1"]["l"] == length
    assert devices["MN1"]["pins"] == {"d": "x", "g": "mn1_gate", "s": "vss", "b": "vss"}


def schematic_devices(path):
    """Devices of an xschem netlist as name -> (model, w, l, ng, pins)."""
    devices = {}
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        name, nets, model = fields[0][1:], fields[1:5], fields[5]
        values = dict(field.split("=") for field in fields[6:])
        devices[name] = {
            "model": model,
            "w": float(values["w"].rstrip("u")),
            "l": float(values["l"].rstrip("u")),
            "ng": int(values["ng"]),
            "pins": dict(zip("dgsb", nets)),
        }
    return devices


def test_stack_schematic_matches_its_table():
    netlist = ROOT / "build" / "netlist" / "powering8m_stack.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make netlist first"
    print(f"comparing {netlist.name} with stack.toml")

    table = load_devices(ROOT / "designs" / "powering8m" / "stack.toml")
    drawn = schematic_devices(netlist)
    assert sorted(drawn) == sorted(table)
    for name, device in table.items():
        assert drawn[name] == {key: device[key] for key in ("model", "w", "l", "ng", "pins")}, name

    header = re.search(r"^\.subckt powering8m_stack (.*)$", netlist.read_text(), re.M)
    assert header.group(1).split() == [
        "out", "vddh", "vddm", "vss", "x", "y", "mp1_gate", "mn1_gate", "kx_gate", "ky_gate"]
