"""Stack layout tests."""

import copy
import shutil
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from estack.layout import layers, primitives, rings, stack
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


def test_no_net_label_besides_the_ports(cell):
    texts = {metal: [text.string for text in labels(cell, layer)] for metal, layer in layers.TEXT.items()}
    print(f"net labels: {texts}")
    assert not any(texts.values())


def test_metal5_and_above_stay_free(cell):
    for layer in (layers.VIA4, layers.METAL5, layers.TOPVIA1, layers.TOPMETAL1, layers.MIM):
        print(f"  layer {layer[0]}/{layer[1]}: {merged(cell, layer).count()} shapes")
        assert merged(cell, layer).is_empty()


# cascode well on x
def drawn_stack(devices):
    """The stack left where it was drawn, so that its rings and devices keep their coordinates."""
    drawing = stack.Stack(devices)
    drawing.draw_devices()
    drawing.route()
    drawing.label()
    return drawing


def extract(drawing):
    """Nets of the drawn stack through diffusion, poly and Metal1 to Metal4, named by the pins."""
    layout = drawing.layout
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, drawing.cell, []))

    def layer(spec, name):
        return l2n.make_polygon_layer(layout.layer(*spec), name)

    # conductors and cuts
    poly = layer(layers.GATPOLY, "poly")
    diffusion = layer(layers.ACTIV, "activ") - poly
    l2n.register(diffusion, "diffusion")
    contact = layer(layers.CONT, "contact")
    metals = [layer(DRAWN[metal], metal) for metal in primitives.METALS]
    cuts = [layer(spec, name) for spec, name in ((layers.VIA1, "Via1"), (layers.VIA2, "Via2"), (layers.VIA3, "Via3"))]

    # connect each level to the next
    for region in (diffusion, poly, contact, *metals, *cuts):
        l2n.connect(region)
    l2n.connect(diffusion, contact)
    l2n.connect(poly, contact)
    l2n.connect(contact, metals[0])
    for lower, cut, upper in zip(metals, cuts, metals[1:]):
        l2n.connect(lower, cut)
        l2n.connect(cut, upper)

    # name nets by their pins
    for metal, region in zip(primitives.METALS, metals):
        l2n.connect(region, l2n.make_text_layer(layout.layer(*layers.PIN[metal]), f"{metal} pins"))
    l2n.extract_netlist()
    return l2n, diffusion, metals[0]


def net_at(l2n, region, point):
    net = l2n.probe_net(region, point)
    return net.expanded_name() if net else None


# Below 1.25 um per finger, the halves of MN2's straps leave no room for a Via2 inside their bands.
def narrowest_cascode(devices):
    sized = copy.deepcopy(devices)
    sized["MN2"].update(w=1.25, ng=1)
    return sized


@pytest.mark.parametrize("size", [None, narrowest_cascode], ids=["sized", "one_finger_at_1.25um"])
def test_cascode_well_is_tied_to_x(devices, size):
    sized = size(devices) if size else devices
    mn2 = sized["MN2"]
    print(f"MN2 at {mn2['w']:g} um in {mn2['ng']} fingers")
    drawing = drawn_stack(sized)
    l2n, diffusion, metal1 = extract(drawing)
    well = drawing.rings["MN2"]
    found = {
        "ptap ring": net_at(l2n, diffusion, well.ptap.left.center()),
        "isolation ring": net_at(l2n, diffusion, well.ntap.left.center()),
        "sources": {net_at(l2n, metal1, stripe.center()) for stripe in drawing.mos["MN2"].sources},
        "drains": {net_at(l2n, metal1, stripe.center()) for stripe in drawing.mos["MN2"].drains},
    }
    print(f"  {found}")
    assert found == {"ptap ring": "x", "isolation ring": "vddh", "sources": {"x"}, "drains": {"out"}}


def test_cascode_narrower_than_its_band_joins_is_refused(devices):
    sized = narrowest_cascode(devices)
    sized["MN2"]["w"] = 1.245
    print("MN2 at 1.245 um in one finger")
    with pytest.raises(ValueError, match=r"Via2 does not fit"):
        stack.draw(sized)


def test_every_device_is_in_its_guard_ring(tmp_path, layout):
    path = tmp_path / "stack.gds"
    layout.write(str(path))
    result = rings.check_file(path)
    for device in result.devices:
        print(f"  {device.kind} at ({device.x:.3f}, {device.y:.3f}) um")
    assert result.error is None, result.error
    assert not result.failures
    kinds = Counter(device.kind for device in result.devices)
    assert kinds == {rings.PMOS: 3, rings.NMOS: 1, rings.ISOLATED_NMOS: 2}


# floorplan against the sizing
REFUSED = {
    "stack_mn2_not_isolated.json": "cells.powering8m_stack.MN2.isolated = false, the floorplan draws it in "
                                   "an isolated p-well",
    "stack_without_kx.json": "cells.powering8m_stack.KX is missing, the floorplan draws",
    "stack_with_mb1.json": "cells.powering8m_stack.MB1 is not drawn, the floorplan draws MP1, MP2, MN2, MN1, "
                           "KX, KY",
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
