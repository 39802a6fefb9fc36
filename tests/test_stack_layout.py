"""Stack layout tests."""

import copy
import shutil
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from estack.layout import layers, primitives, stack
from estack.sizing import SizingError, load_sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "powering8m" / "sizing.json"
CASES = ROOT / "tests" / "cases" / "sizing"
DRAWN = {"Metal1": layers.METAL1, "Metal2": layers.METAL2, "Metal3": layers.METAL3, "Metal4": layers.METAL4,
         "Metal5": layers.METAL5, "TopMetal1": layers.TOPMETAL1}


@pytest.fixture(scope="module")
def devices():
    return stack.stack_devices(load_sizing(SIZING))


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
def test_one_gate_per_finger_at_its_size(cell, devices):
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
    print(f"gate area {total:g} um2, sizing {wanted:g} um2")
    assert total == pytest.approx(wanted, abs=1e-6)


# sizes below the kit's minimum
def test_short_nmos_in_sizing_is_refused(devices):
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


# bulk switch widths
def with_switches(devices, width):
    sized = copy.deepcopy(devices)
    for name in ("MB1", "MB2"):
        sized[name]["w"] = width
    return sized


@pytest.mark.parametrize("width", [1.0, 2.0])
def test_bulk_switches_draw(devices, width):
    layout = stack.draw(with_switches(devices, width))
    top = layout.cell(stack.CELL)
    print(f"MB1 and MB2 at {width:g} um: {top.dbbox().width():g} x {top.dbbox().height():g} um")
    assert top.dbbox().width() > 0


@pytest.mark.parametrize("width, reason", [
    (0.9, r"MB1: w = 0.9 um per finger is too narrow to put its gate strip on its band"),
    (2.5, r"MB1: w = 2.5 um per finger is too wide, its gate strip comes within 0.21 um of MN2's"),
])
def test_bulk_switch_that_does_not_fit_is_refused(devices, width, reason):
    # MN2 as four fingers of 4 um, beside which a 2.5 um bulk switch no longer fits
    sized = with_switches(devices, width)
    sized["MN2"].update(w=16.0, ng=4)
    print(f"MB1 and MB2 at {width:g} um beside MN2 at 16 um in four fingers")
    with pytest.raises(ValueError, match=reason):
        stack.draw(sized)


# floorplan against the sizing
REFUSED = {
    "stack_mn2_not_isolated.json": "cells.powering8m_stack.MN2.isolated = false, the floorplan draws it in "
                                   "an isolated p-well",
    "stack_without_mb2.json": "cells.powering8m_stack.MB2 is missing, the floorplan draws",
    "no_stack_cell.json": "cells.powering8m_stack is missing",
}


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_stack_the_floorplan_does_not_draw_is_refused(name):
    print(f"sizing case {name}")
    with pytest.raises(SizingError) as error:
        stack.stack_devices(load_sizing(CASES / name))
    print(f"  {error.value}")
    assert str(error.value).startswith(f"{CASES / name}: ")
    assert REFUSED[name] in str(error.value)


# writing
@pytest.mark.parametrize("source", [SIZING, CASES / "valid.json"], ids=["powering8m", "valid"])
def test_write_creates_gds(tmp_path, source):
    design = tmp_path / "designs" / "powering8m"
    design.mkdir(parents=True)
    shutil.copy(source, design / "sizing.json")
    path = stack.write("powering8m", tmp_path)
    print(f"wrote {path} from {source.name}")
    assert path == tmp_path / "build" / "gds" / "powering8m_stack.gds"

    layout = db.Layout()
    layout.read(str(path))
    assert [top.name for top in layout.top_cells()] == [stack.CELL]


def test_write_refuses_another_design(tmp_path):
    design = tmp_path / "designs" / "stim15m"
    design.mkdir(parents=True)
    shutil.copy(CASES / "valid.json", design / "sizing.json")
    with pytest.raises(SizingError, match=r"sizing.json: design = 'powering8m', not 'stim15m'"):
        stack.write("stim15m", tmp_path)
    assert not (tmp_path / "build").exists()


def test_floorplan_routes_the_schematic_topology():
    from estack.schematics import STACK

    print("comparing the stack floorplan with the schematic's topology")
    assert set(stack.FLOORPLAN) == set(STACK)
    for name, (kind, _, pins) in stack.FLOORPLAN.items():
        model, topology = STACK[name]
        assert model == f"sg13_hv_{kind}", name
        assert pins == topology, name
