"""estack command line."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"


def estack(*args, cwd=ROOT, path=None):
    # Import this checkout's package even where it isn't installed or another copy is.
    paths = [str(ROOT), *filter(None, [os.environ.get("PYTHONPATH")])]
    environment = {**os.environ, "PYTHONPATH": os.pathsep.join(paths)}
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run([sys.executable, "-m", "estack.cli", *args], cwd=cwd,
                          capture_output=True, text=True, env=environment)


@pytest.mark.parametrize("command", ["signoff", "views", "datasheet", "extract"])
def test_planned_command_exits_2(command):
    print(f"estack {command}")
    result = estack(command, "powering8m")
    assert result.returncode == 2
    assert "not built yet" in result.stderr


def test_draw_of_unknown_design_names_the_file():
    result = estack("draw", "nodesign")
    print(result.stderr.strip())
    assert result.returncode == 1
    assert result.stderr.startswith(f"estack draw: {ROOT / 'designs' / 'nodesign' / 'sizing.json'}: ")
    assert "can't be read" in result.stderr


def test_draw_outside_a_project_fails(tmp_path):
    result = estack("draw", "powering8m", cwd=tmp_path)
    assert result.returncode != 0
    assert "no project found" in result.stderr


def project(tmp_path, case=None):
    """A bare project whose powering8m sizing is a copy of a case, or missing."""
    design = tmp_path / "designs" / "powering8m"
    design.mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    if case:
        (design / "sizing.json").write_bytes((CASES / case).read_bytes())
    return design / "sizing.json"


def test_draw_writes_the_stack(tmp_path):
    project(tmp_path, "valid.json")
    result = estack("draw", "powering8m", cwd=tmp_path)
    print(result.stdout.strip())
    assert result.returncode == 0
    assert result.stdout == "estack draw: wrote build/gds/powering8m_stack.gds\n"
    assert (tmp_path / "build" / "gds" / "powering8m_stack.gds").is_file()


REFUSED = {
    None: "can't be read",
    "negative_width.json": "cells.powering8m_stack.MN1.w = -10.0 is out of range",
    "garbled.json": "not valid JSON",
    "stack_mn2_not_isolated.json": "cells.powering8m_stack.MN2.isolated = false",
    "stack_without_kx.json": "cells.powering8m_stack.KX is missing",
    "stack_with_mb1.json": "cells.powering8m_stack.MB1 is not drawn",
    "no_stack_cell.json": "cells.powering8m_stack is missing",
}


@pytest.mark.parametrize("case", list(REFUSED), ids=lambda case: case or "missing")
def test_draw_with_a_bad_sizing_writes_nothing(tmp_path, case):
    source = project(tmp_path, case)
    before = source.read_bytes() if case else None
    result = estack("draw", "powering8m", cwd=tmp_path)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"estack draw: {source}: ")
    assert REFUSED[case] in result.stderr
    assert (source.read_bytes() if case else None) == before
    assert not (tmp_path / "build").exists()


def test_draw_of_a_stack_that_does_not_fit_writes_nothing(tmp_path):
    source = project(tmp_path)
    sizing = json.loads((CASES / "valid.json").read_text())
    sizing["cells"]["powering8m_stack"]["MN1"].update(w=0.58, ng=2)
    source.write_text(json.dumps(sizing))
    result = estack("draw", "powering8m", cwd=tmp_path)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert result.stderr.startswith(f"estack draw: {source}: cells.powering8m_stack can't be drawn")
    assert "MN1: w = 0.29 um per finger is below the 0.3 um minimum of sg13_hv_nmos" in result.stderr
    assert not (tmp_path / "build").exists()


def stand_in_signoff(folder, status=0):
    """A signoff on PATH that logs its arguments and prints a fixed line."""
    folder.mkdir(exist_ok=True)
    script = folder / "signoff"
    script.write_text("#!/bin/sh\n"
                      f'echo "$@" >> "{folder / "calls"}"\n'
                      'echo "pulse $6: rise_ns=7.1 from the stand-in"\n'
                      f"exit {status}\n")
    script.chmod(0o755)
    return folder


def test_bench_runs_signoff_sim_per_corner_and_passes_its_output(tmp_path):
    folder = stand_in_signoff(tmp_path / "bin")
    result = estack("bench", "powering8m", "--corners", "tt,ss,ff", path=folder)
    print(result.stdout.strip())
    assert result.returncode == 0
    calls = (folder / "calls").read_text().splitlines()
    assert calls == [f"sim signoff/powering8m.toml pulse --schematic --corner {corner}"
                     for corner in ("tt", "ss", "ff")]
    assert result.stdout.splitlines() == [f"pulse {corner}: rise_ns=7.1 from the stand-in"
                                          for corner in ("tt", "ss", "ff")]


def test_bench_mc_adds_samples(tmp_path):
    folder = stand_in_signoff(tmp_path / "bin")
    result = estack("bench", "powering8m", "--corners", "ss", "--mc", "30", path=folder)
    assert result.returncode == 0
    calls = (folder / "calls").read_text().splitlines()
    assert calls == ["sim signoff/powering8m.toml pulse --schematic --corner ss --samples 30"]


def test_bench_passes_at_to_signoff_sim(tmp_path):
    folder = stand_in_signoff(tmp_path / "bin")
    result = estack("bench", "powering8m", "--corners", "tt,ss", "--at", "dl=1.291",
                    "--at", "temp=0,70", "--mc", "0", path=folder)
    calls = (folder / "calls").read_text().splitlines()
    print("\n".join(calls))
    assert result.returncode == 0
    assert calls == [f"sim signoff/powering8m.toml pulse --schematic --corner {corner} "
                     "--at dl=1.291 --at temp=0,70 --samples 0" for corner in ("tt", "ss")]


def test_bench_returns_the_worst_status(tmp_path):
    folder = stand_in_signoff(tmp_path / "bin", status=1)
    result = estack("bench", "powering8m", "--corners", "tt", path=folder)
    assert result.returncode == 1


@pytest.mark.parametrize("args, says", [
    (["nodesign"], "benches/nodesign/pulse.sp is missing"),
    (["powering8m", "--at", "dl"], "--at 'dl' must be NAME=VALUES"),
    (["powering8m", "--at", "=1.2"], "--at '=1.2' must be NAME=VALUES"),
    (["powering8m", "--corners", "tt,,ff"], "--corners = 'tt,,ff' must name corners"),
    (["powering8m", "--corners", ""], "--corners = '' must name corners"),
    (["powering8m", "--mc", "-1"], "--mc = -1 is out of range"),
])
def test_bench_refuses_bad_input_before_any_run(tmp_path, args, says):
    folder = stand_in_signoff(tmp_path / "bin")
    result = estack("bench", *args, path=folder)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert says in result.stderr
    assert not (folder / "calls").exists()


def test_bench_mc_must_be_a_whole_number(tmp_path):
    folder = stand_in_signoff(tmp_path / "bin")
    result = estack("bench", "powering8m", "--mc", "three", path=folder)
    assert result.returncode == 2
    assert "invalid int value" in result.stderr
    assert not (folder / "calls").exists()


# a design without a signoff configuration
@pytest.fixture(scope="module")
def stim15m(tmp_path_factory):
    """A project whose stim15m has a sizing, its views and its bench, and no netlists."""
    root = tmp_path_factory.mktemp("stim15m")
    (root / "designs" / "stim15m").mkdir(parents=True)
    (root / "signoff").mkdir()
    (root / "designs" / "stim15m.toml").write_bytes((ROOT / "designs" / "stim15m.toml").read_bytes())
    (root / "designs" / "stim15m" / "sizing.json").write_bytes((CASES / "stim15m.json").read_bytes())
    result = estack("schematics", "stim15m", cwd=root)
    assert result.returncode == 0, result.stderr
    print(f"stim15m project in {root}")
    return root


@pytest.mark.parametrize("args, says", [
    (["--mc", "30"], "--mc 30: mismatch needs a signoff configuration"),
    (["--at", "cload=1p"], "--at 'cload=1p': stim15m has no signoff configuration, so --at can set "
                           "only temp, vdd or dl"),
    (["--at", "temp=0,70"], "--at 'temp=0,70': without a signoff configuration temp takes one number"),
    (["--at", "dl=0"], "--at 'dl=0': without a signoff configuration dl takes one number above 0"),
    (["--at", "vdd=6.27", "--at", "vdd=6.93"], "--at 'vdd=6.93': vdd is given twice"),
    (["--corners", "tt,sf"], "--corners = 'tt,sf' must name each of tt, ss, ff at most once"),
    ([], "build/netlist/stim15m.spice is missing (run make netlist DESIGN=stim15m)"),
])
def test_bench_without_signoff_refuses_before_any_run(stim15m, tmp_path, args, says):
    folder = stand_in_signoff(tmp_path / "bin")
    result = estack("bench", "stim15m", *args, cwd=stim15m, path=folder)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert result.stdout == ""
    assert says in result.stderr
    assert not (folder / "calls").exists()
    assert not (stim15m / "build").exists()
