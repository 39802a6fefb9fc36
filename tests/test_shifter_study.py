"""Level-shifter study decks on stand-in cells."""

import importlib.util
import math
from pathlib import Path

import pytest

from estack import spice

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "side" / "shifter_stand_in.sp"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("shifters", ROOT / "benches" / "side" / "shifters.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_devices_of_one_cell(study):
    devices = study.cell_devices(STAND_IN, "stand_in_low")
    print(devices)
    assert [(device.path, device.model) for device in devices] == [("xoff", "sg13_hv_nmos")]
    assert devices[0].nets == {"d": "out", "g": "vss", "s": "vss", "b": "vss"}


def test_inner_nets_get_the_cell_prefix(study):
    devices = study.cell_devices(STAND_IN, "stand_in_inner")
    print(devices)
    assert devices[0].nets == {"d": "xcell.mid", "g": "in", "s": "vss", "b": "vss"}


def test_cell_without_devices_fails(study):
    print("a cell with a resistor only")
    with pytest.raises(study.StudyError, match="stand_in_empty has no MOS device"):
        study.cell_devices(STAND_IN, "stand_in_empty")


def test_missing_cell_fails(study):
    print("a cell name the file does not hold")
    with pytest.raises(study.StudyError, match=r"shifter_stand_in\.sp: no \.subckt shift_nothing"):
        study.cell_devices(STAND_IN, "shift_nothing")


# the switch's 1 kOhm and the load give the delay by hand; VDDM gives the load's charge
def test_stand_in_against_hand_values(study, tmp_path):
    corner = study.CORNERS[0]
    row = study.run_one("stand_in_low", "low", corner, folder=tmp_path, cells=STAND_IN)
    print(row)
    assert "fault" not in row, row.get("fault")

    # drain of the off NMOS, from the kit's operating point, is under 1 fF
    load = study.LOAD
    delay_ns = math.log(2) * 1e3 * load * 1e9
    print(f"hand delay {delay_ns * 1e3:.1f} ps, charge {load * corner.vdd / 2 * 1e15:.1f} fC")
    assert row["delay_rise_ns"] == pytest.approx(delay_ns, rel=0.1)
    assert row["delay_fall_ns"] == pytest.approx(delay_ns, rel=0.1)
    assert row["vddm_fc"] == pytest.approx(load * corner.vdd / 2 * 1e15, rel=0.1)
    assert row["energy_pj"] == pytest.approx(load * (corner.vdd / 2) ** 2 * 1e12, rel=0.1)

    # the NMOS holds VDDM from drain to source and from drain to gate
    assert row["hv_vds_max_v"] == pytest.approx(corner.vdd / 2, abs=0.02)
    assert row["hv_vgs_max_v"] == pytest.approx(corner.vdd / 2, abs=0.02)
    assert row["hv_vgb_max_v"] == pytest.approx(0, abs=0.02)
    assert row["hv_vds_max_v_at"] == "xoff"

    # no lv device reads as -1 and none, never as a pass at 0 V
    assert row["lv_vds_max_v"] == -1 and row["lv_vds_max_v_at"] == "none"


def test_stuck_output_gives_no_figures(study, tmp_path):
    print("a stand-in whose output never moves")
    text = STAND_IN.read_text().replace("sup vddm out in vss stand_in_switch on", "sup vddm out vss vss stand_in_switch on")
    cells = tmp_path / "stuck.sp"
    cells.write_text(text)
    row = study.run_one("stand_in_low", "low", study.CORNERS[0], folder=tmp_path / "runs", cells=cells)
    print(row)
    assert "failed" in row["fault"]


# VDDM on xout beats VDDL on xrail in either order; the lv device is kept apart
@pytest.mark.parametrize("cell", ["stand_in_order_a", "stand_in_order_b"])
def test_worst_device_in_either_order(study, tmp_path, cell):
    corner = study.CORNERS[0]
    row = study.run_one(cell, "low", corner, folder=tmp_path, cells=STAND_IN)
    print(row)
    assert row["hv_vds_max_v_at"] == "xout" and row["hv_vgs_max_v_at"] == "xout"
    assert row["hv_vds_max_v"] == pytest.approx(corner.vdd / 2, abs=0.02)
    assert row["lv_vds_max_v_at"] == "xthin"
    assert row["lv_vds_max_v"] == pytest.approx(1.2 * corner.vdd / 6.6, abs=0.01)


# the unit behind its shifters
@pytest.fixture(scope="module")
def shifted():
    import sys
    sys.path.insert(0, str(ROOT / "benches" / "side"))
    spec = importlib.util.spec_from_file_location("shifted_unit", ROOT / "benches" / "side" / "shifted_unit.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_points_name_process_temperature_and_supply(shifted):
    found = shifted.points("ss_70_6.27,ff_0_6.93")
    print(found)
    assert [(c.name, c.process, c.temp, c.vdd, c.passives) for c in found] == [
        ("ss_70_6.27", "ss", 70.0, 6.27, "wcs"), ("ff_0_6.93", "ff", 0.0, 6.93, "bcs")]


@pytest.mark.parametrize("text", ["ss_70", "sf_70_6.27", "ss_hot_6.27", ""])
def test_garbled_point_is_refused(shifted, text):
    print(f"point {text!r}")
    with pytest.raises(SystemExit, match="is not PROCESS_TEMP_VDD"):
        shifted.points(text)
