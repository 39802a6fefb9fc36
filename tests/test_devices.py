"""Device characterisation."""

import dataclasses
import json
import shutil
from pathlib import Path

import pytest

from estack import devices, spice
from estack.design import load_design
from estack.devices import DevicesError, load_devices

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "devices"
DESIGNS = ("powering8m", "stim15m")

# rough sizing from one operating point at tt, |Vgs| = 3.3 V, Vds = 0.1 V
OPERATING_R = {"sg13_hv_nmos": 1.9e3, "sg13_hv_pmos": 6.0e3}
OPERATING_CG = {"sg13_hv_nmos": 2.4, "sg13_hv_pmos": 2.1}


def committed(name):
    return ROOT / "designs" / name / "devices.json"


def design(name):
    return load_design(ROOT / "designs" / f"{name}.toml")


# least-squares fit
def synthetic(name, cp, w0, r_first, r_second):
    """Fit runs made from chosen resistances, through the time a pair would take."""
    runs = []
    for first, second in devices.FIT_RUNS:
        time_ns = devices.pair_time(name, cp, devices.predict(r_first, r_second, first * w0, second * w0))
        runs.append((first * w0, second * w0, devices.pair_resistance(name, cp, time_ns)))
    return runs


@pytest.mark.parametrize("name", list(devices.PAIRS))
def test_fit_recovers_chosen_resistances(name):
    print(f"{name}: r_first 12 kOhm um, r_second 8 kOhm um through synthetic times")
    first, second = devices.fit(synthetic(name, 2.5e-12, 10.0, 12e3, 8e3))
    assert first == pytest.approx(12e3, rel=1e-12)
    assert second == pytest.approx(8e3, rel=1e-12)


def test_fit_swaps_with_its_inputs():
    print("unequal resistances in both orders")
    forward = devices.fit(synthetic("pull_up", 200e-15, 0.8, 15e3, 5e3))
    backward = devices.fit(synthetic("pull_up", 200e-15, 0.8, 5e3, 15e3))
    print(f"  forward {forward[0]:.1f}, {forward[1]:.1f}; backward {backward[0]:.1f}, {backward[1]:.1f}")
    assert forward == pytest.approx((15e3, 5e3), rel=1e-12)
    assert backward == pytest.approx((forward[1], forward[0]), rel=1e-12)


def test_base_width_follows_the_load():
    print("base widths for 2.5 pF, 200 fF and 1 fF")
    assert devices.base_width(2.5e-12) == pytest.approx(10.0)
    assert devices.base_width(200e-15) == pytest.approx(0.8)
    assert devices.base_width(1e-15) == devices.NARROWEST
    assert [devices.fingers(width) for width in (0.5, 5.0, 5.01, 30.0)] == [1, 1, 2, 6]


# reading files
def test_valid_case_loads():
    data = load_devices(CASES / "valid.json", "powering8m")
    print(f"valid.json: {', '.join(data['paths']['tt'])}")
    assert data["devices"]["ss"]["sg13_hv_pmos"]["cg_on"] == 2.4
    assert data["paths"]["ff"]["share_up"]["r_first"] == 20000.0


@pytest.mark.parametrize("case, message", [
    ("missing_key.json", "paths.ss.share_up.r_second is missing"),
    ("wrong_type.json", 'devices.tt.sg13_hv_pmos.cg_on must be a number; got "2.4"'),
    ("negative_capacitance.json", "devices.ff.isolated_nmos.cd_off = -0.36 is out of range"),
    ("garbled.json", "not valid JSON"),
    ("absent.json", "can't be read"),
])
def test_bad_case_names_file_and_key(case, message):
    path = CASES / case
    with pytest.raises(DevicesError) as error:
        load_devices(path, "powering8m")
    print(error.value)
    assert str(error.value).startswith(f"{path}: ")
    assert message in str(error.value)


def test_wrong_design_names_file_and_key():
    path = CASES / "valid.json"
    with pytest.raises(DevicesError) as error:
        load_devices(path, "stim15m")
    print(error.value)
    assert str(error.value) == f'{path}: design = "powering8m", not "stim15m"'


# committed files and their sources
@pytest.mark.parametrize("name", DESIGNS)
def test_committed_file_is_current(name):
    reason = devices.stale(committed(name), design(name))
    print(f"{name}: {reason or 'current'}")
    assert reason is None


def test_changed_sources_make_the_file_stale(tmp_path):
    powering8m = design("powering8m")
    data = json.loads(committed("powering8m").read_text())
    copy = tmp_path / "devices.json"

    print("missing file")
    assert devices.stale(copy, powering8m) == "missing file"

    # change one source at a time
    for key, reason in (("kit", "kit changed"), ("decks", "decks changed")):
        changed = json.loads(json.dumps(data))
        changed["sources"][key] = "0" * 64
        copy.write_text(json.dumps(changed, indent=1))
        print(f"{key} hash replaced: {devices.stale(copy, powering8m)}")
        assert devices.stale(copy, powering8m) == reason

    copy.write_text(json.dumps(data, indent=1))
    larger = dataclasses.replace(powering8m, cp=3e-12)
    print(f"load of 3 pF: {devices.stale(copy, larger)}")
    assert devices.stale(copy, powering8m) is None
    assert devices.stale(copy, larger) == "load changed"


def test_ensure_reads_a_current_file_without_running(tmp_path, capsys):
    print("ensure on a copy of the committed powering8m file")
    target = tmp_path / "designs" / "powering8m" / "devices.json"
    target.parent.mkdir(parents=True)
    shutil.copy(committed("powering8m"), target)
    data = devices.ensure(design("powering8m"), tmp_path)
    assert data == json.loads(committed("powering8m").read_text())
    assert not (tmp_path / "build").exists()
    assert "characterising" not in capsys.readouterr().out


# figures against hand values
def test_gate_capacitance_on_against_operating_point():
    # The ramp adds the overlap charge that an operating point's cgg leaves out, so the
    # characterised figure must lie above the operating-point value and well below twice it.
    figures = load_devices(committed("powering8m"))["devices"]["tt"]
    for kind, value in OPERATING_CG.items():
        measured = figures[kind]["cg_on"]
        print(f"{kind}: cg_on {measured:.3f} fF/um against {value} fF/um")
        assert value <= measured <= 1.5 * value, kind


@pytest.mark.parametrize("pair, kind", [("pull_up", "sg13_hv_pmos"), ("pull_down", "sg13_hv_nmos")])
def test_stack_pair_is_no_faster_than_two_linear_devices(pair, kind):
    # Neither device conducts more than its linear-region conductance at |Vgs| = 3.3 V,
    # so two equal widths in series are at least as slow as twice that resistance.
    entry = load_devices(committed("powering8m"))["paths"]["tt"][pair]
    equal = next(run for run in entry["runs"] if run["w_first"] == run["w_second"] and not run["held_out"])
    series = equal["r_ohm"] * equal["w_first"]
    print(f"{pair}: {series:.0f} Ohm um at equal widths against 2 x {OPERATING_R[kind]:.0f} Ohm um")
    assert series >= 2 * OPERATING_R[kind]


# a second simulation of the committed fit
def test_pull_up_at_new_widths_matches_the_fit(tmp_path):
    powering8m = design("powering8m")
    entry = load_devices(committed("powering8m"), "powering8m")["paths"]["tt"]["pull_up"]
    w0 = devices.base_width(powering8m.cp)
    widths = (w0, 2 * w0)
    print(f"pull_up at tt, {widths[0]:g} um and {widths[1]:g} um")

    job = devices.pair_job("pull_up", "tt", powering8m.cp, *widths, label="pull_up_check")
    measured = spice.run(job, tmp_path).figures["time_ns"]
    predicted = devices.pair_time("pull_up", powering8m.cp,
                                  devices.predict(entry["r_first"], entry["r_second"], *widths))
    print(f"  simulated {measured:.4f} ns, fit {predicted:.4f} ns")
    assert predicted == pytest.approx(measured, rel=0.05)


def test_run_that_never_crosses_fails(tmp_path):
    print("pull_up with its level above VDDH")
    job = devices.pair_job("pull_up", "tt", 2.5e-12, 10.0, 10.0, label="never")
    job.params["level"] = 1.1
    job.params["stop"] = 5e-9
    with pytest.raises(spice.SpiceError, match="out stayed below 7.26 V until the end of the run"):
        spice.run(job, tmp_path)
