"""Netlist variants of the review side runs."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "side"


@pytest.fixture
def review(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("review_runs", ROOT / "benches" / "side" / "review_runs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "UNIT", CASES / "two_drivers.spice")
    monkeypatch.setattr(module, "RUNS", tmp_path)
    return module


def _device(text, cell, name):
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1] == cell
        if inside and words[:1] == [name]:
            return line
    raise AssertionError(f"{name} not found in {cell}")


# only the named cell's device changes, though the other cell has one of the same name
def test_variant_changes_one_cell_only(review):
    path = review.variant_netlist("QH wider", {"powering8m_level3_na": {"XQH": (8.0, 2)}})
    text = path.read_text()
    na, pb = _device(text, "powering8m_level3_na", "XQH"), _device(text, "powering8m_level3_pb", "XQH")
    print(na, pb, sep="\n")
    assert "w=8u" in na and "ng=2" in na and "l=0.5u" in na
    assert pb == "XQH h gate vddm h sg13_hv_pmos w=8u l=0.5u ng=2 m=1"
    assert _device(text, "powering8m_level3_na", "XCN").endswith("w=2u l=0.6u ng=1 m=1")


def test_no_edit_keeps_the_netlist(review):
    assert review.variant_netlist("as sized", {}) == CASES / "two_drivers.spice"


@pytest.mark.parametrize("edits", [
    {"powering8m_level3_na": {"XKL": (4.0, 1)}},
    {"powering8m_level3_pb": {"XCN": (1.0, 1)}},
])
def test_variant_of_a_missing_device_is_refused(review, edits):
    with pytest.raises(SystemExit) as error:
        review.variant_netlist("missing", edits)
    print(error.value)
    assert "has no" in str(error.value)
