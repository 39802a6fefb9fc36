"""estack command line."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def estack(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "estack.cli", *args], cwd=cwd,
                          capture_output=True, text=True)


@pytest.mark.parametrize("command", ["size", "bench", "signoff", "views",
                                     "datasheet", "extract"])
def test_planned_command_exits_2(command):
    print(f"estack {command}")
    result = estack(command, "powering8m")
    assert result.returncode == 2
    assert "not built yet" in result.stderr


def test_draw_of_unknown_design_names_the_file():
    result = estack("draw", "nodesign")
    assert result.returncode == 1
    assert "designs/nodesign/stack.toml is missing" in result.stderr


def test_draw_outside_a_project_fails(tmp_path):
    result = estack("draw", "powering8m", cwd=tmp_path)
    assert result.returncode != 0
    assert "no project found" in result.stderr


def test_draw_with_a_bad_table_loses_nothing(tmp_path):
    design = tmp_path / "designs" / "broken"
    design.mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    table = ROOT / "tests" / "cases" / "stack_tables" / "negative_width.toml"
    (design / "stack.toml").write_text(table.read_text())
    result = estack("draw", "broken", cwd=tmp_path)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "device.MN1.w = -24.0 is out of range" in result.stderr
    assert (design / "stack.toml").read_text() == table.read_text()
    assert not (tmp_path / "build").exists()
