"""Stack schematic against the sizing."""

import re
from pathlib import Path

from estack.layout import stack
from estack.sizing import load_sizing

ROOT = Path(__file__).resolve().parents[1]


def schematic_devices(path):
    """Devices of an xschem netlist as name -> (model, w, l, ng, m, pins)."""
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
            "m": int(values.get("m", "1")),
            "pins": dict(zip("dgsb", nets)),
        }
    return devices


def test_stack_schematic_matches_the_sizing():
    netlist = ROOT / "build" / "netlist" / "powering8m_stack.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make netlist first"
    print(f"comparing {netlist.name} with sizing.json")

    sized = load_sizing(ROOT / "designs" / "powering8m" / "sizing.json").devices(stack.CELL)
    drawn = schematic_devices(netlist)
    assert sorted(drawn) == sorted(sized)
    for name, device in sized.items():
        print(f"  {name}: {device['w']:g}/{device['l']:g} um, {device['ng']} fingers")
        wanted = {key: device[key] for key in ("model", "w", "l", "ng")}
        wanted.update(m=1, pins=stack.FLOORPLAN[name][2])
        assert drawn[name] == wanted, name

    header = re.search(r"^\.subckt powering8m_stack (.*)$", netlist.read_text(), re.M)
    assert header.group(1).split() == stack.PORTS
