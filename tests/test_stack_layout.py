"""Stack layout tests."""

import copy
import shutil
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from estack.layout import layers, primitives, stack
from estack.sizes import load_devices

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "designs" / "powering8m" / "stack.toml"
DRAWN = {"Metal1": layers.METAL1, "Metal2": layers.METAL2, "Metal3": layers.METAL3, "Metal4": layers.METAL4,
         "Metal5": layers.METAL5, "TopMetal1": layers.TOPMETAL1}


@pytest.fixture(scope="module")
def devices():
    return load_devices(TABLE)


@pytest.fixture(scope="module")
def layout(devices):
    return stack.draw(devices)


@pytest.fixture
def cell(layout):
    top = layout.cell(stack.CELL)
    print(f"drew {stack.CELL}, {top.dbbox().width():g} x {top.dbbox().height():g} um")
    return top


def merged(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


def labels(cell, layer):
    shapes = cell.shapes(cell.layout().layer(*layer))
    return [shape.text for shape in shapes.each() if shape.is_text()]


# gates
def test_one_gate_per_finger_with_table_size(cell, devices):
    activ, poly = merged(cell, layers.ACTIV), merged(cell, layers.GATPOLY)
    dbu = cell.layout().dbu
    found = Counter()
    for polygon in activ.each():
        if polygon.holes():
            continue
        gates = list((poly & db.Region(polygon)).each())
        sizes = {(round(gate.bbox().width() * dbu, 3), round(gate.bbox().height() * dbu, 3)) for gate in gates}
        assert all(gate.is_box() for gate in gates)
        assert len(sizes) == 1, f"device at {polygon.bbox().to_dtype(dbu)} has fingers of sizes {sizes}"
        length, width = sizes.pop()
        area = sum(gate.area() for gate in gates) * dbu * dbu
        corner = polygon.bbox().to_dtype(dbu).p1
        print(f"  Activ at {corner}: fingers {len(gates)}, each {width:g} x {length:g} um, {area:g} um2")
        found[len(gates), width, length] += 1

    wanted = Counter()
    for name, device in devices.items():
        width = round(device["w"] / device["ng"], 3)
        wanted[device["ng"], width, device["l"]] += 1
        print(f"{name}: fingers {device['ng']}, each {width:g} x {device['l']:g} um wanted")
    assert found == wanted


def test_gate_area_totals(cell, devices):
    poly_over_activ = merged(cell, layers.GATPOLY) & merged(cell, layers.ACTIV)
    dbu = cell.layout().dbu
    total = poly_over_activ.area() * dbu * dbu
    wanted = sum(device["w"] * device["l"] for device in devices.values())
    print(f"gate area {total:g} um2, table {wanted:g} um2")
    assert total == pytest.approx(wanted, abs=1e-6)


# sizes below the kit's minimum
def test_short_nmos_in_table_is_refused(devices):
    wrong = copy.deepcopy(devices)
    wrong["MN1"]["l"] = 0.4
    with pytest.raises(ValueError, match=r"MN1: l = 0.4 um is below the 0.6 um minimum of sg13_hv_nmos"):
        stack.draw(wrong)


@pytest.mark.parametrize("kind, length", [("nmos", 0.4), ("nmos", 0.5), ("pmos", 0.45)])
def test_short_gate_is_refused(kind, length):
    print(f"{kind} with l = {length} um")
    layout = db.Layout()
    cell = layout.create_cell("short")
    with pytest.raises(ValueError, match=rf"l = {length:g} um is below"):
        primitives.mos(cell, kind, 2.0, length, 2)


def test_narrow_finger_is_refused():
    layout = db.Layout()
    cell = layout.create_cell("narrow")
    with pytest.raises(ValueError, match=r"w = 0.2 um per finger"):
        primitives.mos(cell, "pmos", 0.2, 0.5, 1)


# ports and net labels
def test_ten_ports_are_labelled(cell):
    found = []
    for metal, layer in layers.PIN.items():
        pins = merged(cell, layer)
        drawn = merged(cell, DRAWN[metal])
        for text in labels(cell, layer):
            print(f"  port {text.string} on {metal}")
            assert pins.interacting(db.Region(db.Box(text.x, text.y, text.x + 1, text.y + 1))).count() == 1
            found.append(text.string)
        assert (pins - drawn).is_empty(), f"a {metal} pin shape lies off its metal"
    assert sorted(found) == sorted(stack.PORTS)


def test_well_label_is_no_port(cell):
    texts = {metal: [text.string for text in labels(cell, layer)] for metal, layer in layers.TEXT.items()}
    print(f"net labels: {texts}")
    assert texts["Metal1"] == ["bw"]
    assert "bw" not in stack.PORTS


def test_metal5_and_above_stay_free(cell):
    for layer in (layers.VIA4, layers.METAL5, layers.TOPVIA1, layers.TOPMETAL1, layers.MIM):
        print(f"  layer {layer[0]}/{layer[1]}: {merged(cell, layer).count()} shapes")
        assert merged(cell, layer).is_empty()


# writing
def test_write_creates_gds(tmp_path):
    design = tmp_path / "designs" / "powering8m"
    design.mkdir(parents=True)
    shutil.copy(TABLE, design / "stack.toml")
    path = stack.write("powering8m", tmp_path)
    print(f"wrote {path}")
    assert path == tmp_path / "build" / "gds" / "powering8m_stack.gds"

    layout = db.Layout()
    layout.read(str(path))
    assert [top.name for top in layout.top_cells()] == [stack.CELL]
