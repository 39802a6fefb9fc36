"""ngspice runner."""

import math
import shutil
from pathlib import Path

import pytest

from estack import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spice"


def job(name, **options):
    return spice.Job(name.removesuffix(".sp"), (CASES / name).read_text(), **options)


def test_rc_step_against_hand_value(tmp_path):
    print("rc step, 1 kOhm into 1 pF, at tt and 6.6 V")
    result = spice.run(job("rc_step.sp"), tmp_path)

    # half the step is reached after ln 2 time constants
    assert result.figures["delay_ns"] == pytest.approx(math.log(2), rel=0.01)
    assert result.figures["out_end"] == pytest.approx(6.6 * (1 - math.exp(-18)), rel=1e-3)


def test_run_folder_is_fresh_and_holds_the_kit_spiceinit(tmp_path):
    print("stale file in the run folder")
    folder = tmp_path / "rc_step"
    folder.mkdir()
    (folder / "stale.raw").write_text("left from an earlier run")
    result = spice.run(job("rc_step.sp"), tmp_path)

    assert result.deck == folder / "run.sp"
    assert not (folder / "stale.raw").exists()
    kit = spice.kit_folder() / ".spiceinit"
    assert (folder / ".spiceinit").read_text() == kit.read_text()
    assert (folder / "run.log").read_text() == result.log


@pytest.mark.parametrize("corner, seed, lines", [
    (spice.TT, None, ["mos_tt\n", "cap_typ\n", ".temp 27\n", ".param vdd=6.6\n"]),
    (spice.Corner("ss", "ss", 70, 6.27, "wcs"), None,
     ["mos_ss\n", "cap_wcs\n", ".temp 70\n", ".param vdd=6.27\n"]),
    (spice.Corner("ff", "ff", 0, 6.93, "bcs"), None,
     ["mos_ff\n", "cap_bcs\n", ".temp 0\n", ".param vdd=6.93\n"]),
    (spice.TT, 7, ["mos_tt_mismatch\n", "cap_typ_mismatch\n", ".options seed=7\n"]),
])
def test_header_takes_the_corner_sections(corner, seed, lines):
    print(f"header at {corner.name}, seed {seed}")
    text = spice.assemble(job("rc_step.sp", corner=corner, seed=seed))
    for line in lines:
        assert line in text
    assert text.startswith("rc step:")
    if seed is None:
        assert "mismatch" not in text and "seed" not in text


def test_control_block_is_bounded_and_single_threaded():
    print("lines the runner adds to the control block")
    lines = spice.assemble(job("rc_step.sp", steps=1234)).splitlines()
    start = lines.index(".control")
    assert lines[start + 1:start + 3] == ["set num_threads=1", "stop after 1234"]
    assert lines[lines.index(".endc") - 1] == f'echo "{spice.END}"'


def test_bad_corner_fails():
    print("corner with an unknown process and unknown passives")
    with pytest.raises(ValueError, match="process 'xx' is not one of"):
        spice.Corner("odd", process="xx")
    with pytest.raises(ValueError, match="passives 'max' is not one of"):
        spice.Corner("odd", passives="max")


@pytest.mark.parametrize("options, message", [
    ({"seed": 0}, "seed must be a whole number from 1 up"),
    ({"seed": True}, "seed must be a whole number from 1 up"),
    ({"seed": 2.5}, "seed must be a whole number from 1 up"),
    ({"steps": 0}, "step limit must be 1 or more"),
])
def test_bad_job_fails_before_running(options, message):
    print(f"bad job {options}")
    with pytest.raises(spice.SpiceError, match=message):
        spice.assemble(job("rc_step.sp", **options))


def test_deck_without_control_block_fails():
    print("deck with .op and no control block")
    with pytest.raises(spice.SpiceError, match="exactly one .control"):
        spice.assemble(job("no_control.sp"))


def test_deck_without_title_fails():
    print("deck whose first line is a card")
    with pytest.raises(spice.SpiceError, match="first line must be a title"):
        spice.assemble(spice.Job("untitled", ".param a=1\n.control\n.endc\n.end\n"))


def test_step_limit_stops_the_run(tmp_path):
    print("rc step held to 50 time points")
    with pytest.raises(spice.SpiceError) as error:
        spice.run(job("rc_step.sp", steps=50), tmp_path)
    assert "step limit of 50 time points" in str(error.value)
    assert str(tmp_path / "rc_step" / "run.sp") in str(error.value)


def test_step_limit_just_above_the_run_passes(tmp_path):
    print("rc step with room for its time points")
    result = spice.run(job("rc_step.sp"), tmp_path)
    points = int(result.log.split("No. of Data Rows :")[1].split()[0])
    print(f"rc step took {points} time points")
    spice.run(job("rc_step.sp", steps=points + 1), tmp_path / "again")
    with pytest.raises(spice.SpiceError, match="step limit"):
        spice.run(job("rc_step.sp", steps=points - 1), tmp_path / "short")


def test_error_names_the_deck_and_first_error_line(tmp_path):
    print("deck with a model no file defines")
    with pytest.raises(spice.SpiceError) as error:
        spice.run(job("unknown_model.sp"), tmp_path)
    text = str(error.value)
    assert text.startswith(str(tmp_path / "unknown_model" / "run.sp") + ": ")
    assert "nosuchmodel" in text.lower() or "error" in text.lower()


def test_missing_model_file_fails(tmp_path, monkeypatch):
    print("kit folder with a .spiceinit and its compiled models but no model files")
    kit = tmp_path / "kit" / spice.KIT / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    shutil.copy(spice.kit_folder() / ".spiceinit", kit / ".spiceinit")
    (kit / "osdi").symlink_to(spice.kit_folder() / "osdi")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(spice.SpiceError) as error:
        spice.run(job("rc_step.sp"), tmp_path / "runs")
    print(error.value)
    assert "cornerMOShv.lib" in str(error.value)


def test_missing_spiceinit_fails(tmp_path, monkeypatch):
    print("kit folder without .spiceinit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match=r"\.spiceinit is missing"):
        spice.run(job("rc_step.sp"), tmp_path / "runs")


def test_measurement_that_finds_nothing_fails(tmp_path):
    print("measurement of a level the output never reaches")
    with pytest.raises(spice.SpiceError) as error:
        spice.run(job("meas_never.sp"), tmp_path)
    assert "overshoot" in str(error.value)
    assert str(tmp_path / "meas_never" / "run.sp") in str(error.value)


def test_expected_figure_missing_fails(tmp_path):
    print("rc step asked for a figure it does not print")
    with pytest.raises(spice.SpiceError, match="no figure rise_ns"):
        spice.run(job("rc_step.sp", expect=("delay_ns", "rise_ns")), tmp_path)


def drain(tmp_path, label, **options):
    job_ = spice.Job(label, (CASES / "hv_nmos_op.sp").read_text(), **options)
    return spice.run(job_, tmp_path).figures["drain_ua"]


def test_mismatch_seed_is_repeatable(tmp_path):
    print("sg13_hv_nmos at seeds 1, 1 and 2, and without mismatch")
    first = drain(tmp_path, "seed1", seed=1)
    again = drain(tmp_path, "seed1_again", seed=1)
    other = drain(tmp_path, "seed2", seed=2)
    typical = drain(tmp_path, "typical")
    print(f"drain current {first:.4f}, {again:.4f}, {other:.4f}, typical {typical:.4f} uA")
    assert first == again
    assert first != other
    assert typical != first


def test_corner_moves_the_device(tmp_path):
    print("sg13_hv_nmos at ss and ff against tt")
    typical = drain(tmp_path, "tt")
    slow = drain(tmp_path, "ss", corner=spice.Corner("ss", "ss", 70, 6.27, "wcs"))
    fast = drain(tmp_path, "ff", corner=spice.Corner("ff", "ff", 0, 6.93, "bcs"))
    print(f"drain current ss {slow:.3f}, tt {typical:.3f}, ff {fast:.3f} uA")
    assert slow < typical < fast


def test_runs_side_by_side_keep_their_order(tmp_path):
    print("four rc runs at four supplies on two workers")
    supplies = (1.0, 2.0, 3.0, 4.0)
    jobs = [job("rc_step.sp", corner=spice.Corner(f"v{vdd:g}", vdd=vdd)) for vdd in supplies]
    jobs = [spice.Job(f"rc_{index}", item.deck, corner=item.corner)
            for index, item in enumerate(jobs)]
    results = spice.run_all(jobs, tmp_path, workers=2)
    assert [result.label for result in results] == [item.label for item in jobs]
    for vdd, result in zip(supplies, results):
        assert result.figures["out_end"] == pytest.approx(vdd, rel=1e-3)


def test_batch_fails_when_one_run_fails(tmp_path):
    print("batch with one failing run")
    jobs = [job("rc_step.sp"), job("meas_never.sp")]
    with pytest.raises(spice.SpiceError) as error:
        spice.run_all(jobs, tmp_path, workers=2)
    assert "meas_never" in str(error.value)
    assert "rc_step/run.sp" not in str(error.value)


def test_batch_with_a_repeated_label_fails(tmp_path):
    print("two runs in one folder")
    with pytest.raises(spice.SpiceError, match="share the folder name 'rc_step'"):
        spice.run_all([job("rc_step.sp"), job("rc_step.sp")], tmp_path)


def output(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("name", ["v1_first.out", "v2_first.out"])
def test_figures_in_either_order(name):
    print(f"figures of {name}")
    figures = spice.figures_of(output(name), name, expect=("v1", "v2"))
    assert figures == {"v1": 4.4, "v2": 2.2}


def test_measurement_with_its_time_reads_the_value_only():
    print("meas line with at= beside a print line")
    figures = spice.figures_of(output("meas_with_time.out"), "meas", expect=("vmin",))
    assert figures == {"vmin": 2.95824}


@pytest.mark.parametrize("name, message", [
    ("garbled.out", "unparsed figure line 'v2 = 2.2e'"),
    ("truncated.out", "ends before the control block did"),
    ("not_a_number.out", "v1 is not a finite number"),
    ("printed_twice.out", "v1 is printed twice"),
])
def test_bad_output_fails(name, message):
    print(f"output case {name}")
    with pytest.raises(spice.SpiceError) as error:
        spice.figures_of(output(name), f"deck/{name}", expect=("v1", "v2"))
    assert message in str(error.value)
    assert str(error.value).startswith(f"deck/{name}: ")


# meas prints seven digits and print six, so the two lines of one figure differ a little
def test_a_figure_printed_twice_to_different_digits_is_one_figure():
    figures = spice.figures_of(output("printed_twice_rounded.out"), "deck/rounded")
    print(f"out_low_v = {figures['out_low_v']:g}")
    assert figures["out_low_v"] == pytest.approx(-7.709043e-09, rel=1e-12)


def test_nonzero_exit_without_a_fault_line_fails():
    print("clean output but ngspice exit status 1")
    with pytest.raises(spice.SpiceError, match="exited with status 1"):
        spice.figures_of(output("v1_first.out"), "deck", expect=("v1",), status=1)
