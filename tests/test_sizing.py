"""Sizing source of a design."""

from pathlib import Path

import pytest

from estack.design import load_design
from estack.layout import stack
from estack.sizing import SizingError, load_sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
REAL = ROOT / "designs" / "powering8m" / "sizing.json"


# a small file at the kit's limits
def test_valid_file_loads_at_the_limits():
    sizing = load_sizing(CASES / "valid.json")
    print(f"valid.json: {', '.join(sizing.cells)}")

    assert sizing.path == CASES / "valid.json"
    assert sizing.design == "powering8m"
    assert sizing.written_by.startswith("tests")
    assert sizing.timing["period"] == 125.0
    assert sizing.timing["share_up"] == 3.0
    assert all(isinstance(value, float) for value in sizing.timing.values())
    assert sizing.initial == {"s": 0.5}

    devices = sizing.devices("powering8m_stack")
    assert devices["MP1"] == {"model": "sg13_hv_pmos", "w": 20.0, "l": 0.5, "ng": 4, "isolated": False}
    assert devices["MN2"] == {"model": "sg13_hv_nmos", "w": 16.0, "l": 0.6, "ng": 4, "isolated": True}
    assert devices["KY"] == {"model": "sg13_hv_nmos", "w": 2.0, "l": 0.6, "ng": 1, "isolated": True}
    assert sizing.devices("powering8m_storage") == {"C1": {"model": "cap_cmim", "w": 7.0, "l": 7.0}}
    assert sizing.predicted == {}


def test_predicted_figures_load_per_corner_point():
    sizing = load_sizing(CASES / "predicted.json")
    print(f"predicted.json: {sizing.predicted}")
    assert list(sizing.predicted) == ["tt", "ss"]
    assert sizing.predicted["tt"] == {"power_ratio": 0.62, "rise_ns": 4.1, "fall_ns": 3.9,
                                      "v1_v": 3.6, "v2_v": 2.8}
    assert sizing.predicted["ss"]["rise_ns"] == 5.0
    assert isinstance(sizing.predicted["ss"]["rise_ns"], float)


def test_missing_cell_names_file_and_key():
    sizing = load_sizing(CASES / "no_stack_cell.json")
    with pytest.raises(SizingError) as error:
        sizing.devices("powering8m_stack")
    print(error.value)
    assert str(error.value) == f"{CASES / 'no_stack_cell.json'}: cells.powering8m_stack is missing"


# the design's own file
def test_powering8m_sizing_loads():
    sizing = load_sizing(REAL)
    print(f"{REAL.relative_to(ROOT)}: {len(sizing.cells)} cells, written by {sizing.written_by!r}")

    assert sizing.design == "powering8m"
    design = load_design(ROOT / "designs" / "powering8m.toml")
    assert sizing.timing["period"] * 1e-9 == pytest.approx(design.period, rel=1e-12)
    assert 0 < sizing.initial["s"] < 1
    for phase in ("share_up", "share_down"):
        assert sizing.timing[phase] + 2 * sizing.timing["dead"] < sizing.timing["period"] / 2, phase


def test_powering8m_stack_is_the_floorplan():
    devices = load_sizing(REAL).devices(stack.CELL)
    assert sorted(devices) == sorted(stack.FLOORPLAN)
    for name, (kind, isolated, _) in stack.FLOORPLAN.items():
        device = devices[name]
        print(f"  {name}: {device['model']}, {device['w']:g}/{device['l']:g} um, "
              f"{device['ng']} fingers{', isolated' if device['isolated'] else ''}")
        assert device["model"] == f"sg13_hv_{kind}", name
        assert device["isolated"] == isolated, name


# bad files
BAD = {
    "garbled.json": "not valid JSON (Expecting ',' delimiter",
    "not_utf8.json": "not valid JSON (not UTF-8 at byte",
    "written_by_not_first.json": "written_by must be the first key",
    "missing_timing_key.json": "timing.dead is missing",
    "missing_length.json": "cells.powering8m_stack.MN1.l is missing",
    "unknown_top_key.json": "comment is not a known key",
    "unknown_device_key.json": "cells.powering8m_stack.MN1.spacing is not a key of a sg13_hv_nmos",
    "negative_width.json": "cells.powering8m_stack.MN1.w = -10.0 is out of range",
    "zero_width.json": "cells.powering8m_stack.MN1.w = 0.0 is out of range",
    "width_as_text.json": "cells.powering8m_stack.MN1.w must be a number",
    "nmos_length_under_minimum.json": "cells.powering8m_stack.MN1.l = 0.599 is out of range",
    "pmos_length_under_minimum.json": "cells.powering8m_stack.MP1.l = 0.499 is out of range",
    "nmos_at_pmos_length.json": "cells.powering8m_stack.MN1.l = 0.5 is out of range",
    "fractional_fingers.json": "cells.powering8m_stack.MN1.ng must be a whole number of fingers",
    "isolated_pmos.json": "cells.powering8m_stack.MP1.isolated is allowed for sg13_hv_nmos only",
    "unknown_model.json": "cells.powering8m_stack.MN1.model = 'nokit_nmos' is not one of",
    "cap_under_minimum.json": "cells.powering8m_storage.C1.w = 1.13 is out of range, at least 1.14 um",
    "share_up_at_half_period.json": "timing.share_up = 61.5 is out of range",
    "initial_at_one.json": "initial.s = 1 is out of range",
    "predicted_as_list.json": "predicted must be an object with at least one corner point",
    "predicted_unknown_point.json": "predicted.sf is not a corner point (tt, ss, ff)",
    "predicted_empty_point.json": "predicted.tt must be an object with at least one figure",
    "predicted_figure_as_text.json": "predicted.tt.rise_ns must be a finite number; got '4.1 ns'",
    "predicted_not_finite.json": "predicted.ff.power_ratio must be a finite number; got nan",
    "absent.json": "can't be read",
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_file_names_file_and_key(name):
    print(f"sizing case {name}")
    with pytest.raises(SizingError) as error:
        load_sizing(CASES / name)
    print(f"  {error.value}")
    assert str(error.value).startswith(f"{CASES / name}: ")
    assert BAD[name] in str(error.value)


def test_sizing_of_another_design_is_refused():
    assert load_sizing(CASES / "valid.json", "powering8m").design == "powering8m"
    with pytest.raises(SizingError) as error:
        load_sizing(CASES / "valid.json", "stim15m")
    print(error.value)
    assert str(error.value) == f"{CASES / 'valid.json'}: design = 'powering8m', not 'stim15m'"
