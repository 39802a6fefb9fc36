"""Sizing of the power core."""

import argparse
import copy
import dataclasses
import json
import math
import shutil
import time
from pathlib import Path

import numpy as np
import pytest

from estack import losses, pulse, size
from estack.design import load_design

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = load_design(ROOT / "designs" / "powering8m.toml")
DEVICES = json.loads((CASES / "size" / "devices.json").read_text())


def _quiet(*_):
    pass


# minimise W1 + W2 with r1/W1 + r2/W2 at most R: W_i = sqrt(r_i) (sqrt(r1) + sqrt(r2)) / R
@pytest.mark.parametrize("r1, r2", [(1.0, 4.0), (4.0, 1.0)])
def test_search_finds_the_hand_optimum(r1, r2):
    limit = 1.0

    def widths(unit):
        return 0.5 + 9.5 * np.asarray(unit)

    def costs(unit):
        return [float(np.sum(widths(unit)))]

    def constraints(unit):
        first, second = widths(unit)
        return [limit - (r1 / first + r2 / second)]

    found = widths(size.search(costs, constraints, np.array([0.5, 0.5]), log=_quiet))
    total = math.sqrt(r1) + math.sqrt(r2)
    expected = [math.sqrt(r1) * total / limit, math.sqrt(r2) * total / limit]
    print(f"r {r1}, {r2}: found {found[0]:.4f}, {found[1]:.4f}; by hand {expected[0]:.4f}, {expected[1]:.4f}")
    assert found == pytest.approx(expected, rel=1e-3)


# the largest of two costs, given in either order
@pytest.mark.parametrize("order", [(0.2, 0.8), (0.8, 0.2)])
def test_search_minimises_the_largest_cost(order):
    def costs(unit):
        return [(unit[0] - centre) ** 2 for centre in order]

    found = size.search(costs, lambda unit: [1.0], np.array([0.1]), log=_quiet)
    print(f"centres {order}: found {found[0]:.5f}")
    assert found[0] == pytest.approx(0.5, abs=1e-4)


# a feasible start beats a lower cost that breaks a constraint
def test_search_prefers_the_feasible_start():
    found = size.search(lambda unit: [unit[0]], lambda unit: [unit[0] - 0.3], np.array([0.9]),
                        log=_quiet)
    print(f"found {found[0]:.5f}")
    assert found[0] == pytest.approx(0.3, abs=1e-4)


def _sized():
    problem = size.Problem(DESIGN, DEVICES, rounded=True)
    cells, timing, predicted = problem.evaluate(problem.start)
    return problem, cells, timing, predicted


def _margins(cells, timing, predicted, problem, design=DESIGN):
    return size.constraint_margins(design, problem.points, cells, timing, predicted)


def _edit(predicted, point, **figures):
    changed = copy.deepcopy(predicted)
    changed[point].update(figures)
    return changed


# every constraint, just inside and just past its limit
@pytest.mark.parametrize("key, point, figure, limit", [
    ("rise_ss", "ss", "rise_ns", lambda p: 9.0),
    ("fall_ss", "ss", "fall_ns", lambda p: 9.0),
    ("rise_tt", "tt", "rise_ns", lambda p: 9.0),
    ("vddl_ff", "ff", "vddl_net_pc", lambda p: 0.0),
    ("vddm_tt", "tt", "vddm_net_pc", lambda p: 0.0),
    ("vddh_ss", "ss", "vddh_net_pc", lambda p: 0.0),
    ("stack_release_ss", "ss", "stack_release_ns", lambda p: size.STACK_RELEASE),
])
def test_figure_limits(key, point, figure, limit):
    problem, cells, timing, predicted = _sized()
    edge = limit(problem.points[point])
    lower_is_worse = figure.endswith("_pc")
    for step, holds in ((-1e-6, not lower_is_worse), (1e-6, lower_is_worse)):
        margins = _margins(cells, timing, _edit(predicted, point, **{figure: edge + step}), problem)
        print(f"{key}: {figure} = {edge + step:.7g} gives {margins[key]:+.3g}")
        assert (margins[key] >= 0) == holds


@pytest.mark.parametrize("key, figure, bound", [
    ("s_high_tt", "s_max_v", lambda p, f: p.vddl + losses.RATING),
    ("s_low_tt", "s_min_v", lambda p, f: p.vddm - losses.RATING),
    ("sink_tt", "sunk_v", lambda p, f: f["s_max_v"] - losses.RATING),
])
def test_rating_limits(key, figure, bound):
    problem, cells, timing, predicted = _sized()
    edge = bound(problem.points["tt"], predicted["tt"])
    higher_is_worse = figure == "s_max_v"
    for step, holds in ((-1e-6, higher_is_worse), (1e-6, not higher_is_worse)):
        margins = _margins(cells, timing, _edit(predicted, "tt", **{figure: edge + step}), problem)
        print(f"{key}: {figure} = {edge + step:.7g} gives {margins[key]:+.3g}")
        assert (margins[key] >= 0) == holds


def test_footprint_limit():
    problem, cells, timing, predicted = _sized()
    mim, _ = size.areas(cells, DESIGN.name)
    for scale, holds in ((1.001, True), (0.999, False)):
        side = math.sqrt(mim / size.USABLE) * scale * 1e-6
        design = dataclasses.replace(DESIGN, width=side, height=side)
        margins = size.constraint_margins(design, problem.points, cells, timing, predicted)
        print(f"footprint {side * 1e6:.2f} um square for {mim:.0f} um2 of MIM: {margins['mim_area']:+.3g}")
        assert (margins["mim_area"] >= 0) == holds


def test_device_area_limit():
    problem, cells, timing, predicted = _sized()
    _, devices = size.areas(cells, DESIGN.name)
    for scale, holds in ((1.001, True), (0.999, False)):
        side = math.sqrt(devices / size.USABLE) * scale * 1e-6
        design = dataclasses.replace(DESIGN, width=side * 10, height=side / 10)
        margins = size.constraint_margins(design, problem.points, cells, timing, predicted)
        print(f"footprint {side * 1e7:.1f} by {side * 1e5:.2f} um for {devices:.0f} um2 of devices: "
              f"{margins['device_area']:+.3g}")
        assert (margins["device_area"] >= 0) == holds


def test_keeper_limit():
    problem, cells, timing, predicted = _sized()
    narrow = min(cells["powering8m_stack"]["MN1"]["w"], cells["powering8m_stack"]["MN2"]["w"])
    for scale, holds in ((0.999, True), (1.001, False)):
        changed = copy.deepcopy(cells)
        changed["powering8m_stack"]["KX"]["w"] = narrow * size.KEEPER_SHARE * scale
        margins = _margins(changed, timing, predicted, problem)
        print(f"KX {changed['powering8m_stack']['KX']['w']:.4f} um: {margins['keeper_x']:+.3g}")
        assert (margins["keeper_x"] >= 0) == holds


def test_phase_table_limit():
    problem, cells, timing, predicted = _sized()
    assert _margins(cells, timing, predicted, problem)["phases"] >= 0
    broken = dict(timing, dead=timing["period"] / 4)
    print(f"dead {broken['dead']} ns: {_margins(cells, broken, predicted, problem)['phases']}")
    assert _margins(cells, broken, predicted, problem)["phases"] < 0


# the reference's tt edges follow the unit's
def test_reference_matches_the_unit_at_tt():
    problem, cells, timing, predicted = _sized()
    figures = predicted["tt"]
    print(f"unit {figures['rise_ns']:.3f}/{figures['fall_ns']:.3f} ns, reference "
          f"{figures['ref_rise_ns']:.3f}/{figures['ref_fall_ns']:.3f} ns")
    assert figures["ref_rise_ns"] == pytest.approx(figures["rise_ns"], rel=0.1)
    assert figures["ref_fall_ns"] == pytest.approx(figures["fall_ns"], rel=0.1)


def test_storage_splits_into_equal_devices():
    problem = size.Problem(DESIGN, DEVICES)
    for c1 in (3.0, 12.5):
        cells, _ = problem.build(dict(problem.start, c1=c1))
        storage = cells["powering8m_storage"]
        total = sum(pulse.MIM_AREA * d["w"] * d["l"] + pulse.MIM_EDGE * 2 * (d["w"] + d["l"])
                    for d in storage.values())
        print(f"C1 {c1} pF: {len(storage)} devices, {total * 1e12:.4f} pF")
        assert len(storage) == 4
        assert len({(d["w"], d["l"]) for d in storage.values()}) == 1
        assert total == pytest.approx(c1 * 1e-12, rel=1e-9)


# two rows of two plates must fit across the usable footprint
def test_storage_array_limit():
    problem, cells, timing, predicted = _sized()
    side = cells["powering8m_storage"]["C1"]["w"]
    across = size.MIM_ROWS * side + (size.MIM_ROWS - 1) * size.MIM_GAP
    for scale, holds in ((1.001, True), (0.999, False)):
        footprint = across / math.sqrt(size.USABLE) * scale * 1e-6
        design = dataclasses.replace(DESIGN, width=footprint, height=footprint)
        margins = size.constraint_margins(design, problem.points, cells, timing, predicted)
        print(f"footprint {footprint * 1e6:.2f} um for plates of {side} um: {margins['mim_array']:+.3g}")
        assert (margins["mim_array"] >= 0) == holds


def test_no_starts_is_refused(capsys):
    from estack import cli

    status = cli.main(["size", "designs/powering8m.toml", "--starts", "0"])
    error = capsys.readouterr().err
    print(error.strip())
    assert status == 1 and "--starts = 0 is out of range" in error


# the power target line, just met and just missed
def test_power_target_line():
    result, values, problem = size.size(DESIGN, DEVICES, starts=1, log=_quiet)
    worst = max(figures["power_ratio_shifters"] for figures in result.predicted.values())
    for target, says in ((worst + 1e-6, ", met"), (worst - 1e-6, ", NOT met")):
        lines = []
        size.report(dataclasses.replace(DESIGN, power_ratio=target), result, values, problem,
                    log=lines.append)
        line = next(line for line in lines if line.startswith("power ratio target"))
        print(line)
        assert line.endswith(says)


def _write_sizing(folder, edit=None):
    """A copy of the powering8m sizing, edited in place, in folder."""
    data = json.loads((ROOT / "designs" / "powering8m" / "sizing.json").read_text())
    if edit:
        edit(data)
    path = Path(folder) / "sizing.json"
    path.write_text(json.dumps(data))
    return path


# a kept point holds the switches and C1 of the sizing it reads
def test_kept_point_reads_the_switches_c1_and_times(tmp_path):
    path = _write_sizing(tmp_path)
    kept = size.kept_point(path, DESIGN)
    sizing = json.loads(path.read_text())
    storage = sizing["cells"]["powering8m_storage"].values()
    c1 = sum(pulse.mim_capacitance(d["w"], d["l"]) for d in storage) * 1e12
    print(f"kept: PB {kept['PB']} um, C1 {kept['c1']:.4f} pF, share-up {kept['share_up']} ns")
    assert kept["PB"] == sizing["cells"]["powering8m_share_up"]["PB"]["w"]
    assert kept["MN2"] == sizing["cells"]["powering8m_stack"]["MN2"]["w"]
    assert kept["c1"] == pytest.approx(c1)
    assert kept["sink_pulse"] == sizing["timing"]["sink_pulse"]
    assert set(kept) == set(size.NAMES)


@pytest.mark.parametrize("edit, says", [
    (lambda data: data["cells"]["powering8m_share_up"].pop("PB"),
     "cells.powering8m_share_up.PB is missing, so its width can't be kept"),
    (lambda data: data["cells"].pop("powering8m_storage"), "cells.powering8m_storage is missing"),
    (lambda data: data["timing"].pop("sink_pulse"), "timing.sink_pulse is missing"),
])
def test_kept_point_refuses_a_sizing_without_a_variable(tmp_path, edit, says):
    from estack.sizing import SizingError

    path = _write_sizing(tmp_path, edit)
    with pytest.raises(SizingError) as error:
        size.kept_point(path, DESIGN)
    print(error.value)
    assert str(path) in str(error.value) and says in str(error.value)


def test_kept_point_refuses_a_garbled_sizing(tmp_path):
    from estack.sizing import SizingError

    path = tmp_path / "sizing.json"
    path.write_text('{"written_by": "tests", "design": ')
    with pytest.raises(SizingError) as error:
        size.kept_point(path, DESIGN)
    print(error.value)
    assert str(path) in str(error.value)


# a kept search moves only the times, and every switch and C1 comes back as it went in
def test_kept_search_holds_the_switches(tmp_path):
    kept = size.kept_point(_write_sizing(tmp_path), DESIGN)
    result, values, _ = size.size(DESIGN, DEVICES, starts=1, log=_quiet, drawn=False, kept=kept)
    for name in (*size.SWITCHES, "c1"):
        assert values[name] == pytest.approx(kept[name]), name
    cells = result.cells
    print(f"kept PB {kept['PB']} um, written {cells['powering8m_share_up']['PB']['w']} um; "
          f"share-up {kept['share_up']} ns to {result.timing['share_up']} ns")
    assert cells["powering8m_share_up"]["PB"]["w"] == kept["PB"]
    assert cells["powering8m_stack"]["MP1"]["w"] == kept["MP1"]


def test_keep_without_a_sizing_writes_nothing(tmp_path, capsys):
    from estack import cli

    root = tmp_path / "project"
    (root / "designs").mkdir(parents=True)
    shutil.copy(ROOT / "designs" / "powering8m.toml", root / "designs" / "powering8m.toml")
    (root / "designs" / "powering8m").mkdir()
    shutil.copy(ROOT / "designs" / "powering8m" / "devices.json", root / "designs" / "powering8m")
    args = argparse.Namespace(config=str(root / "designs" / "powering8m.toml"), seed=8, starts=1,
                              workers=1, keep=True)
    status = size.command(args, root)
    error = capsys.readouterr().err
    print(error.strip())
    assert status == 1 and "--keep:" in error and "sizing.json" in error
    assert not (root / "designs" / "powering8m" / "sizing.json").exists()
