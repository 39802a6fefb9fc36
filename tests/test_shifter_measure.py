"""Shifter delay and sg13_lv voltages on stand-in decks."""

import math
import re
from pathlib import Path

import pytest

from estack import spice
from estack.schematics import FlatDevice
from test_pulse_measure import run_case, worst_at

CASES = Path(__file__).resolve().parent / "cases" / "pulse"

LV_RATING_V = 1.65
PWL_TOLERANCE_NS = 1e-3
LEVEL_TOLERANCE_V = 2e-3


# shifter path delay
# p crosses 0.6 V at 1.05 ns and 3.05 ns, then again 4 ns later. q crosses 1.65 V 0.7 ns after
# each rise of p and 0.3 ns after each fall.
RC_RISE = ("rc_rise", "a", "rc", "vl / 2", "rise", "0", "8e-9")
P_RISE = ("p_rise", "p", "q", "vm / 2", "rise", "0", "8e-9")
P_FALL = ("p_fall", "p", "q", "vm / 2", "fall", "0", "8e-9")
P_RISE_LATE = ("p_rise_late", "p", "q", "vm / 2", "rise", "4e-9", "8e-9")


def path_delays(folder, label, paths):
    expect = ["ls_delay_ns"] + [f"ls_{path[0]}_ns" for path in paths]
    result = run_case(folder, "path_delay.sp.j2", label, expect, paths=paths)
    at = re.search(r"slowest shifter path at (\S+)", result.log)
    assert at, "no line naming the slowest path"
    return result.figures, at.group(1)


@pytest.mark.parametrize("path, hand_ns, tolerance", [
    (RC_RISE, math.log(2), dict(rel=0.01)),
    (P_RISE, 0.7, dict(abs=PWL_TOLERANCE_NS)),
    (P_FALL, 0.3, dict(abs=PWL_TOLERANCE_NS)),
    (P_RISE_LATE, 0.7, dict(abs=PWL_TOLERANCE_NS)),
], ids=["rc_rise", "p_rise", "p_fall", "p_rise_late"])
def test_path_delay_against_hand_value(tmp_path, path, hand_ns, tolerance):
    label = path[0]
    figures, at = path_delays(tmp_path, label, [path])
    print(f"{label}: {figures[f'ls_{label}_ns']:.5f} ns against {hand_ns:.5f} ns by hand")
    assert figures[f"ls_{label}_ns"] == pytest.approx(hand_ns, **tolerance)
    assert figures["ls_delay_ns"] == figures[f"ls_{label}_ns"]
    assert at == label


@pytest.mark.parametrize("order", ["larger_first", "larger_second"])
def test_slowest_of_two_paths(tmp_path, order):
    paths = [P_RISE, P_FALL] if order == "larger_first" else [P_FALL, P_RISE]
    figures, at = path_delays(tmp_path, order, paths)
    print(f"{order}: rise {figures['ls_p_rise_ns']:.4f} ns, fall {figures['ls_p_fall_ns']:.4f} ns, "
          f"slowest {figures['ls_delay_ns']:.4f} ns at {at}")
    assert figures["ls_delay_ns"] == pytest.approx(0.7, abs=PWL_TOLERANCE_NS)
    assert at == "p_rise"


@pytest.mark.parametrize("label, path, says", [
    ("node_held", ("held", "p", "flat", "vm / 2", "rise", "0", "8e-9"), "flat does not rise"),
    ("level_past_the_swing", ("past", "p", "q", "vm * 2", "fall", "0", "8e-9"), "q does not fall"),
    ("source_before_the_window", ("early", "p", "q", "vm / 2", "rise", "7.5e-9", "8e-9"),
     "p does not rise"),
])
def test_missing_crossing_fails(tmp_path, label, path, says):
    print(f"path {path[0]} with no crossing, {label}")
    with pytest.raises(spice.SpiceError) as error:
        path_delays(tmp_path, label, [path])
    log = (tmp_path / label / "run.log").read_text()
    reported = next((line for line in log.splitlines() if line.startswith("Error: " + says)), None)
    printed = re.search(rf"^ls_{path[0]}_ns = (\S+)$", log, re.MULTILINE)
    print(f"refused: {error.value}")
    print(f"deck: {reported}; ls_{path[0]}_ns printed as {printed and printed.group(1)}")
    assert reported
    assert printed and float(printed.group(1)) == -1


@pytest.mark.parametrize("label, path, trace", [
    ("missing_node", ("lost", "p", "nosuch", "vm / 2", "rise", "0", "8e-9"), "nosuch"),
    ("missing_source", ("lost", "nosuch", "q", "vm / 2", "rise", "0", "8e-9"), "nosuch"),
    ("garbled_node", ("lost", "p", "q)(", "vm / 2", "rise", "0", "8e-9"), "q)("),
])
def test_missing_trace_fails(tmp_path, label, path, trace):
    print(f"path whose trace the deck does not have, {label}")
    with pytest.raises(spice.SpiceError) as error:
        path_delays(tmp_path, label, [path])
    log = (tmp_path / label / "run.log").read_text()
    reported = next((line for line in log.splitlines() if line.startswith(f"Error: {trace} does not")), None)
    print(f"refused: {error.value}")
    print(f"deck: {reported}")
    assert reported


# sg13_lv device voltages
def lv_nmos(path, d, g, s, b):
    return FlatDevice(path, "sg13_lv_nmos", {}, {"d": d, "g": g, "s": s, "b": b})


def lv_pmos(path, d, g, s, b):
    return FlatDevice(path, "sg13_lv_pmos", {}, {"d": d, "g": g, "s": s, "b": b})


LV_UNDER = lv_nmos("xunit.xshift.xunder", d="da", g="gu", s="z", b="z")
LV_OVER = lv_nmos("xunit.xshift.xover", d="db", g="go", s="z", b="z")
LV_DRAIN = lv_pmos("xunit.xshift.xdrain", d="dp", g="gl", s="gl", b="gl")
LV_BULK = lv_nmos("xunit.xshift.xbulk", d="gl", g="gl", s="gl", b="bn")


def lv_voltages(folder, label, devices):
    names = ["lv_vgs_max_v", "lv_vds_max_v", "lv_vgb_max_v"]
    result = run_case(folder, "lv_devices.sp.j2", label, names, devices=devices)
    at = {what: worst_at(result.log, f"sg13_lv {what} voltage") for what in ("gate", "drain", "bulk")}
    values = [result.figures[name] for name in names]
    print(f"sg13_lv {label}: gate {values[0]:.4f} V at {at['gate']}, drain {values[1]:.4f} V at "
          f"{at['drain']}, bulk {values[2]:.4f} V at {at['bulk']}, rating {LV_RATING_V} V")
    return values, at


@pytest.mark.parametrize("device, hand_v, over", [
    (LV_UNDER, 1.64, False),
    (LV_OVER, 1.66, True),
], ids=["just_under", "just_over"])
def test_lv_gate_either_side_of_the_rating(tmp_path, device, hand_v, over):
    (gate, _, bulk), at = lv_voltages(tmp_path, device.path.split(".")[-1], [device])
    assert gate == pytest.approx(hand_v, abs=LEVEL_TOLERANCE_V)
    assert bulk == pytest.approx(hand_v, abs=LEVEL_TOLERANCE_V)
    assert (gate > LV_RATING_V) is over
    assert at["gate"] == device.path


@pytest.mark.parametrize("order", ["over_first", "over_last"])
def test_worse_lv_device_is_named(tmp_path, order):
    devices = [LV_OVER, LV_UNDER] if order == "over_first" else [LV_UNDER, LV_OVER]
    (gate, drain, bulk), at = lv_voltages(tmp_path, order, devices)

    # xover holds the larger gate and bulk figures, xunder the larger drain figure
    assert gate == pytest.approx(1.66, abs=LEVEL_TOLERANCE_V)
    assert drain == pytest.approx(0.8, abs=LEVEL_TOLERANCE_V)
    assert bulk == pytest.approx(1.66, abs=LEVEL_TOLERANCE_V)
    assert at == {"gate": LV_OVER.path, "drain": LV_UNDER.path, "bulk": LV_OVER.path}


def test_lv_gate_takes_vgd_when_larger(tmp_path):
    (gate, drain, bulk), at = lv_voltages(tmp_path, "gate_to_drain", [LV_DRAIN])

    # gate and source held together at 1.2 V while the drain falls to 0 V
    assert gate == pytest.approx(1.2, abs=LEVEL_TOLERANCE_V)
    assert drain == pytest.approx(1.2, abs=LEVEL_TOLERANCE_V)
    assert bulk == pytest.approx(0.0, abs=LEVEL_TOLERANCE_V)
    assert at["gate"] == LV_DRAIN.path


@pytest.mark.parametrize("order", ["bulk_first", "bulk_last"])
def test_lv_bulk_figure(tmp_path, order):
    devices = [LV_BULK, LV_UNDER] if order == "bulk_first" else [LV_UNDER, LV_BULK]
    (gate, drain, bulk), at = lv_voltages(tmp_path, order, devices)

    # xbulk has its gate 1.66 V over its bulk with no Vgs, Vgd or Vds
    assert bulk == pytest.approx(1.66, abs=LEVEL_TOLERANCE_V)
    assert bulk > LV_RATING_V
    assert gate == pytest.approx(1.64, abs=LEVEL_TOLERANCE_V)
    assert at == {"gate": LV_UNDER.path, "drain": LV_UNDER.path, "bulk": LV_BULK.path}
