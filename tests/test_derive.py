"""One-capacitor cycle and its ideal-switch check."""

import subprocess
import sys
from pathlib import Path

import pytest
import sympy

from estack import derive, spice
from estack.derive import C0, C1, V0
from estack.design import load_design

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POWERING = ROOT / "designs" / "powering8m.toml"


@pytest.fixture(scope="module")
def cycle():
    return derive.derive()


@pytest.fixture(scope="module")
def powering():
    return load_design(POWERING)


def same(first, second):
    return sympy.simplify(first - second) == 0


def test_steady_state_matches_the_circuit(cycle):
    print(f"V1 = {cycle.v1}, V2 = {cycle.v2}")
    assert same(cycle.v1, V0 * (C0 + C1) / (C0 + 2 * C1))
    assert same(cycle.v2, V0 * C1 / (C0 + 2 * C1))
    assert same(cycle.charge, C0 * (V0 - cycle.v2))
    assert same(cycle.energy, C0 * V0 * (V0 - cycle.v2))
    assert same(cycle.ratio, 1 - cycle.v2 / V0)
    assert same(cycle.ripple, C0 * cycle.v2 / C1)


def test_hand_values_at_equal_capacitors(cycle):
    print("C1 = C0: V2 = V0/3, V1 = 2 V0/3, ratio 2/3")
    equal = {C1: C0}
    assert same(cycle.v2.subs(equal), V0 / 3)
    assert same(cycle.v1.subs(equal), 2 * V0 / 3)
    assert same(cycle.ratio.subs(equal), sympy.Rational(2, 3))
    assert same(cycle.gain.subs(equal), sympy.Rational(1, 4))


def test_thesis_forms(cycle):
    print("thesis equations 3.10, 6.2 and 6.3 against the derivation")
    equation_3_10 = V0 / (2 + C0 / C1)
    equation_6_2 = V0 * (C1 + C0) / (2 * C1 + C0)
    equation_6_3 = V0 * C1 * V0 / (2 * C1 + C0)
    assert same(equation_3_10, cycle.v2)
    assert same(equation_6_2, cycle.v1)
    assert not same(equation_6_3, cycle.v2)
    assert same(equation_6_3, V0 * cycle.v2)


def test_dimension_check_fails_the_printed_form_and_passes_the_derived(cycle):
    print("dimensions of V2 as derived and as printed in equation 6.3")
    printed = V0 * C1 * V0 / (2 * C1 + C0)
    assert derive.dimension(printed) == {"V": 2}
    assert not derive.has_dimension(printed, {"V": 1})
    assert derive.has_dimension(cycle.v2, {"V": 1})
    assert derive.has_dimension(cycle.v1, {"V": 1})
    assert derive.has_dimension(cycle.charge, {"F": 1, "V": 1})
    assert derive.has_dimension(cycle.energy, {"F": 1, "V": 2})
    assert derive.has_dimension(cycle.ratio, {})


def test_dimension_of_unlike_sums_and_unknown_symbols_fails():
    print("V0 + C0, and a symbol with no dimension")
    with pytest.raises(derive.DimensionError, match="adds"):
        derive.dimension(V0 + C0)
    with pytest.raises(derive.DimensionError, match="adds"):
        derive.dimension(C0 + V0)
    with pytest.raises(derive.DimensionError, match="has no dimension"):
        derive.dimension(V0 * sympy.Symbol("R"))
    assert not derive.has_dimension(V0 + 1, {"V": 1})


@pytest.mark.parametrize("ratio, gain, periods", [
    (1.0, 1 / 4, 5),
    (4.0, 16 / 25, 12),
    (0.1, 1 / 121, 2),
])
def test_settle_periods_by_hand(cycle, powering, ratio, gain, periods):
    print(f"C1 = {ratio:g} C0: gain {gain:.4f}, {periods} periods")
    number = derive.evaluate(cycle, powering, ratio * powering.cp)
    assert number["gain"] == pytest.approx(gain, rel=1e-12)
    assert number["periods"] == periods

    # V2 of the period before misses by more than 1 %, and of this one by no more
    levels = derive.start_up(number, periods)
    error = [abs(v2 - number["v2"]) / number["v2"] for v2, _ in levels]
    assert error[-1] <= 0.01
    if periods > 1:
        assert error[-2] > 0.01


def test_settle_periods_at_the_limit():
    print("gain 0.1 reaches 1 % exactly at its third period")
    assert derive.settle_periods(0.1) == 3
    assert derive.settle_periods(0.1 * 1.001) == 4
    assert derive.settle_periods(0.0) == 1
    for gain in (1.0, 1.5, -0.1):
        with pytest.raises(ValueError, match="does not settle"):
            derive.settle_periods(gain)


def test_start_up_map_follows_the_phases(cycle, powering):
    print("map against the phases worked one by one at C1 = 4 C0")
    c0, c1, v0 = powering.cp, 4 * powering.cp, powering.vddh
    number = derive.evaluate(cycle, powering, c1)
    s = 0.0
    for v2, v1 in derive.start_up(number, 15):
        s = c1 * s / (c0 + c1)
        assert v2 == pytest.approx(s, rel=1e-12, abs=1e-12)
        s = (c0 * v0 + c1 * s) / (c0 + c1)
        assert v1 == pytest.approx(s, rel=1e-12)


def test_numbers_for_powering8m(cycle, powering):
    print("powering8m at C1 = C0: 4.4 V, 2.2 V, 72.6 pJ, 580.8 uW")
    number = derive.evaluate(cycle, powering, powering.cp)
    assert number["v1"] == pytest.approx(4.4, rel=1e-12)
    assert number["v2"] == pytest.approx(2.2, rel=1e-12)
    assert number["charge"] == pytest.approx(11e-12, rel=1e-12)
    assert number["energy"] == pytest.approx(72.6e-12, rel=1e-12)
    assert number["power"] == pytest.approx(580.8e-6, rel=1e-12)
    assert number["classd_power"] == pytest.approx(871.2e-6, rel=1e-12)


# Agreement between the derivation and a run

DERIVED = {"v1": 4.4, "v2": 2.2, "energy": 72.6e-12}


@pytest.mark.parametrize("factor, holds", [
    (1.0, True),
    (1.0099, True),
    (0.9901, True),
    (1.0101, False),
    (0.9899, False),
])
def test_agreement_limit(factor, holds):
    print(f"every figure at {factor} of the derivation")
    measured = {name: value * factor for name, value in DERIVED.items()}
    rows = derive.compare(DERIVED, measured)
    assert [row.holds for row in rows] == [holds] * 3


def test_swapped_levels_fail_and_are_named():
    print("V1 and V2 given in both orders")
    right = derive.compare(DERIVED, {"v1": 4.4, "v2": 2.2, "energy": 72.6e-12})
    swapped = derive.compare(DERIVED, {"v1": 2.2, "v2": 4.4, "energy": 72.6e-12})
    assert all(row.holds for row in right)
    assert {row.quantity: row.holds for row in swapped} == {"v1": False, "v2": False,
                                                          "energy": True}
    assert {row.quantity: round(row.difference, 3) for row in swapped} == {
        "v1": -0.5, "v2": 1.0, "energy": 0.0}


def test_factor_of_two_and_wrong_sign_fail():
    print("energy doubled, and charge read with the wrong sign")
    doubled = derive.compare(DERIVED, {**DERIVED, "energy": 2 * DERIVED["energy"]})
    negative = derive.compare(DERIVED, {**DERIVED, "energy": -DERIVED["energy"]})
    assert not doubled[2].holds and not negative[2].holds


@pytest.mark.parametrize("measured, message", [
    ({"v1": 4.4, "v2": 2.2}, "the run has no energy"),
    ({"v1": 4.4, "v2": float("nan"), "energy": 1.0}, "not a number"),
    ({"v1": 4.4, "v2": "2.2", "energy": 1.0}, "not a number"),
    ({"v1": True, "v2": 2.2, "energy": 1.0}, "not a number"),
])
def test_bad_run_figures_fail(measured, message):
    print(f"run figures {measured}")
    with pytest.raises(derive.CheckError, match=message):
        derive.compare(DERIVED, measured)


def test_zero_derived_value_fails():
    print("derived V2 of zero")
    with pytest.raises(derive.CheckError, match="no relative difference"):
        derive.compare({**DERIVED, "v2": 0.0}, DERIVED)


def ideal_output(order):
    """Output of a three-period ideal run, with v2 and v1 printed in the given order."""
    lines = [f"three periods, {order[0]} printed first"]
    for period in (1, 2, 3):
        values = {"v2": 2.2 - 0.1 / period, "v1": 4.4 - 0.1 / period}
        lines += [f"{name}_{period} = {values[name]:e}" for name in order]
    lines += ["out_su = 2.2", "out_high = 6.6", "out_low = 0", "vddh_charge = 1.1e-11",
              "vddh_energy = 7.26e-11", spice.END]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [("v2", "v1"), ("v1", "v2")])
def test_run_figures_in_either_order(order):
    print(f"ideal run output with {order[0]} first")
    figures = spice.figures_of(ideal_output(order), "ideal")
    measured = derive.simulated(figures, 3)
    assert measured["v1"] == pytest.approx(4.4 - 0.1 / 3)
    assert measured["v2"] == pytest.approx(2.2 - 0.1 / 3)
    assert measured["levels"][0] == pytest.approx((2.1, 4.3))


def test_run_output_missing_a_period_fails():
    print("ideal run output without v1 of the last period")
    text = ideal_output(("v2", "v1")).replace("v1_3 =", "w1_3 =")
    with pytest.raises(derive.CheckError, match="printed no v1_3"):
        derive.simulated(spice.figures_of(text, "ideal"), 3)


@pytest.mark.parametrize("cut, message", [
    (lambda text: text.replace("v1_3 = 4.366667e+00", "v1_3 = 4.36e+"), "unparsed figure line"),
    (lambda text: text.split("out_su")[0], "ends before the control block did"),
])
def test_garbled_or_truncated_run_output_fails(cut, message):
    print(f"ideal run output, {message}")
    with pytest.raises(spice.SpiceError, match=message):
        spice.figures_of(cut(ideal_output(("v2", "v1"))), "ideal")


def test_settled_at_picks_the_first_period_within_tolerance():
    print("levels that enter the 1 % band at period 3")
    levels = [(0.0, 0.0), (1.9, 0.0), (1.99, 0.0), (2.0, 0.0), (1.95, 0.0)]
    assert derive.settled_at(levels, 2.0) == 3
    assert derive.settled_at(levels[:2], 2.0) is None
    assert derive.settled_at([(2.0201, 0.0)], 2.0) is None
    assert derive.settled_at([(2.0199, 0.0)], 2.0) == 1


# Ideal-switch runs

@pytest.fixture(scope="module")
def check_runs(powering, tmp_path_factory):
    return derive.check(powering, tmp_path_factory.mktemp("derive"))


def test_ideal_check_agrees_at_three_capacitances(check_runs):
    for run in check_runs:
        print(f"C1 = {run.ratio:g} C0 from {run.start}: " + ", ".join(
            f"{row.quantity} {100 * row.difference:+.4f} %" for row in run.rows))
        assert all(row.holds for row in run.rows)
    assert sorted({run.ratio for run in check_runs}) == [0.1, 1.0, 4.0]
    assert {run.start for run in check_runs} == {"settled", "discharged"}


def test_ideal_run_at_equal_capacitors_against_hand_values(check_runs):
    print("ngspice at C1 = C0: V1 = 4.4 V, V2 = 2.2 V, 72.6 pJ, out after SU 2.2 V")
    for run in check_runs:
        if run.ratio != 1.0:
            continue
        measured = run.measured
        assert measured["v1"] == pytest.approx(2 * 6.6 / 3, rel=1e-3)
        assert measured["v2"] == pytest.approx(6.6 / 3, rel=1e-3)
        assert measured["out_su"] == pytest.approx(6.6 / 3, rel=1e-3)
        assert measured["out_high"] == pytest.approx(6.6, rel=1e-3)
        assert measured["energy"] / (2.5e-12 * 6.6 ** 2) == pytest.approx(2 / 3, rel=1e-3)


def test_ideal_start_up_follows_the_map(check_runs):
    for run in check_runs:
        if run.start != "discharged":
            continue
        predicted = derive.start_up(run.number, len(run.measured["levels"]))
        print(f"C1 = {run.ratio:g} C0: {len(predicted)} periods from 0 V against the map")
        for (v2, v1), (sim_v2, sim_v1) in zip(predicted, run.measured["levels"]):
            assert sim_v2 == pytest.approx(v2, rel=0.01, abs=1e-4)
            assert sim_v1 == pytest.approx(v1, rel=0.01)
        assert derive.settled_at(run.measured["levels"], run.number["v2"]) \
            == run.number["periods"]


# Command line

def estack(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "estack.cli", *args], cwd=cwd,
                          capture_output=True, text=True)


def test_derive_prints_both_designs():
    print("estack derive")
    result = estack("derive")
    assert result.returncode == 0, result.stderr
    assert "C1*V0/(C0 + 2*C1)" in result.stdout
    assert "powering8m (" in result.stdout and "stim15m (" in result.stdout
    row = next(line for line in result.stdout.splitlines()
               if line.split()[:2] == ["1", "2.5"])
    assert row.split()[2:4] == ["4.4000", "2.2000"]


def test_derive_with_a_storage_capacitance():
    print('estack derive --c1 "10 pF" designs/powering8m.toml')
    result = estack("derive", "--c1", "10 pF", "designs/powering8m.toml")
    assert result.returncode == 0, result.stderr
    row = next(line for line in result.stdout.splitlines() if line.split()[:2] == ["4", "10"])
    assert row.split()[2:4] == ["3.6667", "2.9333"]
    assert row.split()[-1] == "12"


def test_derive_check_passes_for_powering8m():
    print("estack derive --check designs/powering8m.toml")
    result = estack("derive", "--check", "designs/powering8m.toml")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert result.stdout.rstrip().endswith("PASS, ngspice against the derivation within 1%")
    assert result.stdout.count("periods to settle") == 3


@pytest.mark.parametrize("args, message", [
    (["derive", "tests/cases/designs/unknown_kit.toml"], "kit = \"nokit\""),
    (["derive", "--check", "tests/cases/designs/negative_value.toml"], "is out of range"),
    (["derive", "--c1", "10 pH", "designs/powering8m.toml"], "--c1: c1 = \"10 pH\""),
    (["derive", "--c1", "-1 pF", "designs/powering8m.toml"], "is out of range"),
    (["derive", "designs/absent.toml"], "can't be read"),
])
def test_derive_with_bad_input_names_the_input(args, message):
    print("estack " + " ".join(args))
    result = estack(*args)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_derive_check_with_bad_design_writes_nothing(tmp_path):
    print("estack derive --check on a bad design in a bare project")
    (tmp_path / "designs").mkdir()
    (tmp_path / "signoff").mkdir()
    bad = CASES / "designs" / "unknown_unit.toml"
    (tmp_path / "designs" / "broken.toml").write_text(bad.read_text())
    result = estack("derive", "--check", cwd=tmp_path)
    assert result.returncode == 1
    assert "designs/broken.toml" in result.stderr
    assert (tmp_path / "designs" / "broken.toml").read_text() == bad.read_text()
    assert not (tmp_path / "build").exists()
