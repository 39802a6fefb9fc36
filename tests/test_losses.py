"""Loss model of the power core."""

import copy
import json
import math
from pathlib import Path

import pytest

from estack import derive, losses, pulse
from estack.design import load_design
from estack.size import load_base, scaled_base
from estack.spice import Job, run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "size"
DESIGN = load_design(ROOT / "designs" / "powering8m.toml")


def _points():
    return losses.points(json.loads((CASES / "devices.json").read_text()))


# one share through a linear resistor, by hand: level 3.6 V, series 2.0833 pF, tau 2.0833 ns
def test_share_matches_the_hand_value():
    out, store = losses.share(6.6, 2.5e-12, 3.0, 12.5e-12, 1e3, 2.5e-12 * 12.5e-12 / 15e-12 * 1e3)
    print(f"out {out:.5f} V, s {store:.5f} V")
    assert out == pytest.approx(3.6 + 3.0 / math.e, abs=1e-6)
    assert store == pytest.approx(3.0 + 0.2 * (6.6 - 3.6 - 3.0 / math.e), abs=1e-6)
    assert 2.5 * out + 12.5 * store == pytest.approx(2.5 * 6.6 + 12.5 * 3.0, rel=1e-12)


def test_share_settles_exponentially():
    tau = 1e3 * 2.5e-12 * 12.5e-12 / 15e-12
    gaps = [losses.share(6.6, 2.5e-12, 3.0, 12.5e-12, 1e3, k * tau)[0] - 3.6 for k in range(4)]
    print("gaps " + ", ".join(f"{gap:.4f}" for gap in gaps))
    for earlier, later in zip(gaps, gaps[1:]):
        assert later / earlier == pytest.approx(1 / math.e, rel=1e-9)


# the same share in ngspice, with a resistor between the two capacitors
def test_share_matches_ngspice(tmp_path):
    deck = """share through a resistor
cp out 0 2.5p ic=6.6
c1 s 0 12.5p ic=3.0
r1 out s 1k
.control
tran 1p 2.0833n uic
meas tran out_v find v(out) at=2.0833n
meas tran s_v find v(s) at=2.0833n
.endc
.end
"""
    figures = run(Job("share", deck, expect=("out_v", "s_v")), tmp_path).figures
    out, store = losses.share(6.6, 2.5e-12, 3.0, 12.5e-12, 1e3, 2.0833e-9)
    print(f"ngspice out {figures['out_v']:.4f} s {figures['s_v']:.4f}, model {out:.4f} {store:.4f}")
    assert figures["out_v"] == pytest.approx(out, abs=2e-3)
    assert figures["s_v"] == pytest.approx(store, abs=2e-3)


def test_share_refuses_a_zero_resistance():
    with pytest.raises(losses.ModelError, match="resistance"):
        losses.share(6.6, 2.5e-12, 3.0, 12.5e-12, 0.0, 1e-9)


@pytest.mark.parametrize("start, end, level, expected", [
    (0.0, 1.0, 0.5, math.log(2)),
    (1.0, 0.0, 0.5, math.log(2)),
    (0.0, 1.0, 0.9, math.log(10)),
    (0.0, 1.0, 1.5, None),
    (1.0, 0.0, 1.2, None),
])
def test_crossing_of_an_exponential(start, end, level, expected):
    found = losses.crossing(start, end, level, 1.0)
    print(f"{start} -> {end} crosses {level} at {found}")
    assert found == (None if expected is None else pytest.approx(expected, rel=1e-12))


def _ideal(factor):
    """Devices so wide and parasitics so small that the shares are charge conservation alone."""
    points = {}
    for name, point in _points().items():
        devices = {kind: dict(table, cg_on=1e-9, cg_off=1e-9, cd_off=1e-9)
                   for kind, table in point.devices.items()}
        paths = {path: ({"r": fit["r"] * factor} if "r" in fit else
                        {"r_first": fit["r_first"] * factor, "r_second": fit["r_second"] * factor})
                 for path, fit in point.paths.items()}
        points[name] = losses.Point(name, 6.6, "typ", point.delay, devices, paths)
    return points


# charge conservation at very wide switches, against estack derive
@pytest.mark.parametrize("c1", [5e-12, 12.5e-12])
def test_wide_switches_reach_the_derived_levels(c1):
    cells = scaled_base(load_base(), "powering8m", 2.5e-12)
    for cell in ("powering8m_share_down", "powering8m_share_up"):
        for name in ("CM", "CN"):
            if name in cells[cell]:
                cells[cell][name] = {"model": "cap_cmim", "w": 0.01, "l": 0.01}
    side = math.sqrt(c1 / 2 / pulse.MIM_AREA)
    cells["powering8m_storage"] = {f"C{k}": {"model": "cap_cmim", "w": side, "l": side}
                                   for k in (1, 2)}
    c1 = 2 * (pulse.MIM_AREA * side * side + pulse.MIM_EDGE * 4 * side)
    timing = dict(load_base()["timing"])
    derived = derive.evaluate(derive.derive(), DESIGN, c1)

    point = _ideal(1e-6)["tt"]
    figures = losses.predict(cells, "powering8m", timing, 2.5e-12, point)
    print(f"C1 {c1 * 1e12:.2f} pF: V2 {figures['v2_v']:.5f} against {derived['v2']:.5f}, "
          f"V1 {figures['v1_v']:.5f} against {derived['v1']:.5f}, ratio {figures['power_ratio']:.5f} "
          f"against {derived['ratio']:.5f}")
    assert figures["v2_v"] == pytest.approx(derived["v2"], rel=1e-4)
    assert figures["v1_v"] == pytest.approx(derived["v1"], rel=1e-4)
    assert figures["power_ratio"] == pytest.approx(derived["ratio"], rel=1e-3)


# the same unit with slower switches ends its shares further from the derived levels
def test_slower_switches_lose_level():
    cells = scaled_base(load_base(), "powering8m", 2.5e-12)
    timing = dict(load_base()["timing"])
    fast = losses.predict(cells, "powering8m", timing, 2.5e-12, _ideal(1.0)["tt"])
    slow = losses.predict(cells, "powering8m", timing, 2.5e-12, _ideal(3.0)["tt"])
    print(f"V2 {fast['v2_v']:.3f} V at the fitted resistance, {slow['v2_v']:.3f} V at three times")
    assert slow["v2_v"] < fast["v2_v"]
    assert slow["rise_ns"] > fast["rise_ns"]
    assert slow["power_ratio"] > fast["power_ratio"]


def test_a_missing_device_names_the_cell():
    cells = scaled_base(load_base(), "powering8m", 2.5e-12)
    broken = copy.deepcopy(cells)
    del broken["powering8m_share_up"]["PA"]
    with pytest.raises(losses.ModelError, match=r"cells\.powering8m_share_up\.PA is missing"):
        losses.predict(broken, "powering8m", load_base()["timing"], 2.5e-12, _points()["tt"])
