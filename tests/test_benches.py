"""Bench decks on stand-in cells."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from estack import pulse, spice
from estack.sizing import load_sizing

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)

# bench load and drive timing
LOAD = 2.5e-12
EDGE = 0.5e-9
KX_LOW = 58e-9

# stand-in elements
R_UP = 400.0
R_DOWN = 200.0
SWITCH_THRESHOLD = 1.0
RETURN_CURRENT = 20e-6
Y_FRACTION = 0.4
X_FRACTION = 0.3


@dataclass
class Run:
    figures: dict
    faults: list
    log: str

    @property
    def void(self):
        return bool(self.faults)


def deck_body(name):
    return (BENCHES / name).read_text().split("\n", 1)[1]


def run_deck(folder, body, cells, vdd=6.6):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(NGSPICE / ".spiceinit", folder / ".spiceinit")
    shutil.copy(cells, folder / "cells.spice")

    # write the sign-off header at tt
    models = NGSPICE / "models"
    header = [
        f"* run at tt, {vdd:g} V, 27 C",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".temp 27",
        f".param vdd={vdd:g}",
        ".include cells.spice",
    ]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)

    # run on one thread
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr

    # collect figures and faults
    figures = {}
    faults = []
    for line in log.splitlines():
        if ERROR.search(line) or "failed!" in line or "missing .endc" in line.lower():
            faults.append(line.strip())
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return Run(figures, faults, log)


def compare(run, expected, rel=0.01, zero=1e-3):
    assert not run.void, "run is void:\n" + "\n".join(run.faults)
    misses = []
    for name, hand in expected.items():
        deck = run.figures.get(name)
        print(f"  {name:16} deck {deck!s:>14}  hand {hand:.6g}")
        if deck is None or deck != pytest.approx(hand, rel=rel, abs=zero):
            misses.append(f"{name}: deck {deck}, hand {hand:.6g}")
    assert not misses, "\n".join(misses)


def stack_hand(vdd, returned):
    vddm = vdd / 2
    tau_up = R_UP * LOAD
    tau_down = R_DOWN * LOAD

    # time the switch threshold on each gate edge
    reach = EDGE * SWITCH_THRESHOLD / vddm
    pulse = KX_LOW + 2 * EDGE * (1 - SWITCH_THRESHOLD / vddm)
    charge = RETURN_CURRENT * pulse

    return {
        "rise_ns": math.log(9) * tau_up * 1e9,
        "fall_ns": math.log(9) * tau_down * 1e9,
        "up_delay_ns": (reach + math.log(2) * tau_up) * 1e9,
        "down_delay_ns": (reach + math.log(2) * tau_down) * 1e9,
        "out_high_v": vdd,
        "out_low_v": 0.0,
        "mp1_vds_v": Y_FRACTION * vdd,
        "mp2_vds_v": (1 - Y_FRACTION) * vdd,
        "mn2_vds_v": (1 - X_FRACTION) * vdd,
        "mn1_vds_v": X_FRACTION * vdd,
        "vddh_charge_pc": LOAD * vdd * 1e12,
        "vddm_charge_pc": (-charge if returned else charge) * 1e12,
        "vddm_return_pct": 100 * charge / (LOAD * vdd) if returned else 0.0,
    }


@pytest.mark.parametrize("vdd", [6.6, 6.27])
def test_stack_figures_match_hand_calculation(tmp_path, vdd):
    print(f"stack.sp on stack_returns.spice at {vdd} V")
    run = run_deck(tmp_path, deck_body("stack.sp"), CASES / "stack_returns.spice", vdd)
    compare(run, stack_hand(vdd, returned=True))


def test_stack_counts_no_drawn_charge(tmp_path):
    print("stack.sp on stack_draws.spice at 6.6 V")
    run = run_deck(tmp_path, deck_body("stack.sp"), CASES / "stack_draws.spice")
    compare(run, stack_hand(6.6, returned=False))
    assert run.figures["vddm_return_pct"] == 0.0


def test_stack_with_a_stuck_output_is_void(tmp_path):
    print("stack.sp on stack_stuck.spice")
    run = run_deck(tmp_path, deck_body("stack.sp"), CASES / "stack_stuck.spice")
    for fault in run.faults:
        print(f"  {fault}")
    assert run.void
    assert any("rise_s" in fault and "failed!" in fault for fault in run.faults)
    for name in ("rise_ns", "fall_ns", "vddm_return_pct"):
        assert name not in run.figures, f"{name} printed from a stuck output"


def truncated_stack(inside_line):
    body = deck_body("stack.sp")
    start = body.index(".control")
    end = body.index(".endc")
    lines = body[start:end].splitlines(keepends=True)
    middle = len(lines) // 2
    kept = body[:start] + "".join(lines[:middle])
    if not inside_line:
        return kept

    # cut the next measurement or assignment in half
    statement = next(line for line in lines[middle:] if line.startswith(("meas", "let")))
    return kept + "".join(lines[middle:lines.index(statement)]) + statement[:len(statement) // 2]


@pytest.mark.parametrize("inside_line", [
    pytest.param(False, id="between_lines"),
    pytest.param(True, id="inside_a_line"),
])
def test_truncated_stack_deck_is_void(tmp_path, inside_line):
    body = truncated_stack(inside_line)
    print(f"stack.sp cut after {body.splitlines()[-1]!r}")
    run = run_deck(tmp_path, body, CASES / "stack_returns.spice")
    for fault in run.faults:
        print(f"  {fault}")
    print(f"  figures still printed: {', '.join(sorted(run.figures)) or 'none'}")
    assert run.void


# phase sources of the pulse bench over the dl range
PHASE_TIMING = {"period": 20.0, "dead": 0.5, "edge": 0.5}
DESIGNS = ("powering8m", "stim15m")


def phase(name, *events, starts_high=False):
    return pulse.Phase(name, "0", "vm", starts_high, tuple(pulse.Event(*event) for event in events))


def test_dl_range_is_0_8_to_1_4():
    print(f"dl range {pulse.DL_RANGE}")
    assert pulse.DL_RANGE == (0.8, 1.4)


@pytest.mark.parametrize("label, source", [
    ("wide_pulse", phase("wide", ("rise", 1.0, True), ("rise", 4.0, False))),
    ("pulse_just_past_the_edge_at_0_8", phase("just_past", ("rise", 1.0, True), ("rise", 1.63, False))),
    ("ends_on_the_period_at_0_8", phase("on_the_end", ("fall", 1.0, True), ("next", -0.625, False))),
    ("ends_inside_the_period_at_1_4", phase("late", ("rise", 1.0, True), ("fall", 7.1, False))),
    ("starts_inside_the_period_at_1_4", phase("early", ("fall", -6.78, True), ("fall", 1.0, False))),
])
def test_phase_edges_that_hold_over_the_dl_range_are_kept(label, source):
    for dl in pulse.DL_RANGE:
        times = pulse.event_times(source, PHASE_TIMING, dl)
        print(f"{label} at dl = {dl:g}: edges at {', '.join(f'{time:.4g}' for time in times)} ns, "
              f"clearance {pulse.clearance(source, PHASE_TIMING, dl):.4g} ns")
    pulse._check_order(source, PHASE_TIMING)


# A pulse of 0.6 dl ns is shorter than its 0.5 ns edge below dl = 0.833, and ngspice then warns
# of PWL points that do not increase and runs on with the pulse collapsed.
@pytest.mark.parametrize("label, source, dl, says", [
    ("pulse_shorter_than_the_edge_at_0_8", phase("short", ("rise", 1.0, True), ("rise", 1.6, False)),
     0.8, "overlap or are out of order"),
    ("pulse_exactly_the_edge_at_0_8", phase("exact", ("rise", 1.0, True), ("rise", 1.625, False)),
     0.8, "overlap or are out of order"),
    ("ends_past_the_period_at_0_8", phase("past_the_end", ("fall", 1.0, True), ("next", -0.5, False)),
     0.8, "leave the period"),
    ("ends_past_the_period_at_1_4", phase("too_late", ("rise", 1.0, True), ("fall", 7.2, False)),
     1.4, "leave the period"),
    ("starts_before_the_period_at_1_4", phase("too_early", ("fall", -6.8, True), ("fall", 1.0, False)),
     1.4, "leave the period"),
    ("order_turned_at_1_4", phase("turned", ("rise", 3.0, True), ("fall", -4.5, False)),
     1.4, "overlap or are out of order"),
])
def test_phase_edges_that_fail_at_one_end_of_the_dl_range_are_refused(label, source, dl, says):
    assert pulse.order_fault(source, PHASE_TIMING, 1.0) is None
    with pytest.raises(ValueError) as error:
        pulse._check_order(source, PHASE_TIMING)
    print(f"{label}: {error.value}")
    times = ", ".join(f"{time:.6g}" for time in pulse.event_times(source, PHASE_TIMING, dl))
    assert str(error.value).startswith(f"phase {source.name} at dl = {dl:g}: edges at {times} ns {says}")


@pytest.mark.parametrize("dl", pulse.DL_RANGE)
@pytest.mark.parametrize("design", DESIGNS)
def test_phase_table_of_the_sizing_holds_at_the_ends_of_the_dl_range(design, dl):
    timing = load_sizing(ROOT / "designs" / design / "sizing.json").timing
    faults = []
    for source in pulse.phases(timing):
        room = pulse.clearance(source, timing, dl)
        fault = pulse.order_fault(source, timing, dl)
        print(f"{design} {source.name} at dl = {dl:g}: clearance {room:.4g} ns" + (", refused" if fault else ""))
        if fault:
            faults.append(f"{fault} (clearance {room:.4g} ns)")
    assert not faults, "\n".join(faults)


DL_DECK = "pulse stand-in\n.param vh={vdd} dl=1\n.control\n.endc\n.end\n"


@pytest.mark.parametrize("dl", [0.8, 0.801, 1.0, 1.291, 1.399, 1.4])
def test_runner_job_takes_dl_inside_the_range(dl):
    job = pulse.job("tt", DL_DECK, [], spice.TT, dl=dl)
    line = next(line for line in job.deck.splitlines() if line.startswith(".param"))
    print(f"dl = {dl:g}: {line}")
    assert line == f".param vh={{vdd}} dl={dl:.12g}"


@pytest.mark.parametrize("dl", [0.799, 1.401, 0.5, 2.0, math.nan])
def test_runner_job_refuses_dl_outside_the_range(dl):
    with pytest.raises(spice.SpiceError, match=f"dl = {dl:g} is outside 0.8 to 1.4") as error:
        pulse.job("tt", DL_DECK, [], spice.TT, dl=dl)
    print(f"refused: {error.value}")
