"""Guard-ring check tests."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases import ring_cases
from estack.layout import rings

REPO = Path(__file__).resolve().parents[1]


def run_command(*arguments):
    completed = subprocess.run(
        [sys.executable, "-m", "estack.layout.rings", *map(str, arguments)],
        cwd=REPO,
        capture_output=True,
        text=True,
        timeout=120,
    )
    lines = completed.stdout.strip().splitlines()
    print(f"  command exit {completed.returncode}: {lines[-1] if lines else '(no output)'}")
    return completed.returncode, lines


def assert_fails_naming(path, result):
    print(f"  {path.name}: {result.error}")
    assert not result.passed
    assert result.error
    assert not result.devices


# drawn cases
@pytest.mark.parametrize("name", list(ring_cases.CASES))
def test_drawn_case(name, tmp_path):
    path, expected = ring_cases.build(name, tmp_path)
    result = rings.check_file(path)
    print(f"{name}: {len(result.devices)} devices, {len(result.failures)} failing")
    for failure in result.failures:
        device = failure.device
        print(f"  {device.kind} at ({device.x:.3f}, {device.y:.3f}): {failure.missing}")

    assert result.error is None, result.error
    assert len(result.devices) == expected.devices
    assert len(result.failures) == len(expected.failing)
    for failure, (kind, x, y, phrase) in zip(result.failures, expected.failing):
        assert failure.device.kind == kind
        assert failure.device.x == pytest.approx(x, abs=1e-9)
        assert failure.device.y == pytest.approx(y, abs=1e-9)
        assert phrase in failure.missing
    assert result.passed == (not expected.failing)


# enclosure limit
def test_enclosure_is_strict():
    print("Activ touching the edge of an L-shaped hole, then one unit inside it")
    points = [(0, 0), (1000, 0), (1000, 500), (500, 500), (500, 1000), (0, 1000)]
    outline = db.Polygon([db.Point(x, y) for x, y in points])
    hole = rings.Hole(outline, outline)
    assert not rings.encloses(hole, db.Region(db.Box(600, 100, 900, 500)))
    assert rings.encloses(hole, db.Region(db.Box(600, 100, 900, 499)))
    assert not rings.encloses(hole, db.Region(db.Box(0, 100, 400, 400)))
    assert rings.encloses(hole, db.Region(db.Box(1, 100, 400, 400)))


# command line
def test_command_passes_ring(tmp_path):
    print("command on an NMOS in its ptap ring")
    path, _ = ring_cases.build("nmos_in_ptap_ring", tmp_path)
    status, lines = run_command(path)
    assert status == 0
    assert lines == [f"rings: {path}: 1 device, enclosed by its guard ring"]


def test_command_names_failing_device(tmp_path):
    print("command on two NMOS, the right one with a 5 nm gap")
    path, _ = ring_cases.build("pair_closed_ring_first", tmp_path)
    status, lines = run_command(path)
    assert status == 1
    assert lines == [
        f"rings: {path}: NMOS at (7.000, 0.500) um: no ptap ring",
        f"rings: {path}: 1 of 2 devices fail",
    ]


def test_command_several_files(tmp_path):
    print("command on a passing and a failing file")
    good, _ = ring_cases.build("pmos_in_ntap_ring", tmp_path)
    bad, _ = ring_cases.build("ring_with_one_step_gap", tmp_path)
    status, lines = run_command(good, bad)
    assert status == 1
    assert lines[-1] == "rings: 1 of 2 files fail"


def test_command_missing_file(tmp_path):
    print("command on a missing file")
    path = tmp_path / "absent.gds"
    status, lines = run_command(path)
    assert status == 1
    assert lines == [f"rings: {path}: error: no such file"]


# unreadable input
def test_missing_file(tmp_path):
    path = tmp_path / "absent.gds"
    assert_fails_naming(path, rings.check_file(path))


def test_directory_instead_of_file(tmp_path):
    assert_fails_naming(tmp_path, rings.check_file(tmp_path))


@pytest.mark.parametrize(
    "writer",
    [
        ring_cases.garbled_file,
        ring_cases.header_then_garbage,
        ring_cases.truncated_file,
    ],
)
def test_broken_file(writer, tmp_path, capsys):
    path = writer(tmp_path)
    status = rings.main([str(path)])
    output = capsys.readouterr().out
    assert status == 1
    assert output.startswith(f"rings: {path}: error: ")

    assert_fails_naming(path, rings.check_file(path))


def test_crash_is_reported(tmp_path, monkeypatch):
    print("crash inside the check")
    path, _ = ring_cases.build("nmos_in_ptap_ring", tmp_path)

    def explode(*arguments):
        raise ValueError("simulated fault")

    monkeypatch.setattr(rings.RingCheck, "__init__", explode)
    result = rings.check_file(path)
    assert_fails_naming(path, result)
    assert "simulated fault" in result.error


# empty layouts and top cells
def test_empty_layout_fails(tmp_path):
    path = ring_cases.empty_layout(tmp_path)
    result = rings.check_file(path)
    assert_fails_naming(path, result)
    assert "no MOS device" in result.error


def test_empty_layout_allowed(tmp_path, capsys):
    path = ring_cases.empty_layout(tmp_path)
    result = rings.check_file(path, allow_empty=True)
    print(f"  {path.name} with allow_empty: passed={result.passed}")
    assert result.passed
    assert rings.main([str(path), "--allow-empty"]) == 0
    assert rings.main([str(path)]) == 1


def test_several_top_cells(tmp_path):
    path = ring_cases.two_top_cells(tmp_path)
    result = rings.check_file(path)
    assert_fails_naming(path, result)
    assert "several top cells" in result.error

    chosen = rings.check_file(path, top=ring_cases.TOP_CELL)
    print(f"  --top {ring_cases.TOP_CELL}: passed={chosen.passed}")
    assert chosen.passed
    assert len(chosen.devices) == 1


def test_unknown_top_cell(tmp_path):
    path, _ = ring_cases.build("nmos_in_ptap_ring", tmp_path)
    result = rings.check_file(path, top="no_such_cell")
    assert_fails_naming(path, result)
    assert "no_such_cell" in result.error
