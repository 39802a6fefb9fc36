"""Sizing of the power core from the loss model."""

import copy
import json
import math
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from estack import losses
from estack.devices import fingers as _fingers
from estack.pulse import (DL_RANGE, MIM_AREA, MIM_EDGE, _check_order, clearance,
                          mim_capacitance, phases)

BASE = Path(__file__).resolve().with_name("base.json")
SEED = 8
STARTS = 6

# switches the optimiser sizes, then C1 in pF and three times in ns at tt
SWITCHES = ("MP1", "MP2", "MN2", "MN1", "NA", "NB", "PB", "PA")
TIMES = ("share_up", "share_down", "dead", "sink_pulse")
NAMES = (*SWITCHES, "c1", *TIMES)

# device area per um of width, from the drawn output stack (722 um2 for 82 um)
DEVICE_AREA = 8.8
# share of the footprint that the MIM array and the devices may each fill
USABLE = 0.8
GRID = 0.5

# Finger widths are whole multiples of this, so that the floorplan's
# half-finger offsets stay on the 5 nm drawing grid.
FINGER_GRID = 0.05
SMALLEST = 0.5
MIM_SMALLEST = 7.0

# C1 is four equal square cap_cmim devices in two rows of two, plates this far apart in um
MIM_ROWS = 2
MIM_GAP = 2.0

# margin kept on every constraint while optimising, as a share of its limit
SLACK = 0.02

# a keeper is at most this share of the narrower device on its midpoint
KEEPER_SHARE = 1 / 3
MIDPOINTS = {"x": ("KX", ("MN1", "MN2")), "y": ("KY", ("MP1", "MP2")),
             "m": ("KM", ("NA", "NB")), "n": ("KN", ("PB", "PA"))}
KEEPER_CELL = {"KX": "stack", "KY": "stack", "KM": "share_down", "KN": "share_up"}

# The output stack's bench turns KY on 2 ns after MN1's gate edge. Alone, the
# stack must bring out below VDDM + |Vtp| half an edge (0.5 ns) before that, or
# out drains through MP2 and KY into VDDM.
STACK_RELEASE = 1.5

# reference devices follow the base's ratios
REFERENCE_PAIRS = {"classd_pull_up": ("MP1", "MP2"), "classd_pull_down": ("MN1", "MN2")}


class SizeError(ValueError):
    """A sizing run that can't go on, with the reason."""


@dataclass
class Result:
    cells: dict
    timing: dict
    predicted: dict
    evaluations: int
    seconds: float
    feasible: bool
    margins: dict


def load_base(path=BASE):
    return json.loads(Path(path).read_text())


def _on_grid(width, fingers=None):
    """A width whose fingers are a whole number of FINGER_GRID, with its finger count.

    A given finger count is kept when its fingers are on the grid already.
    """
    if fingers and abs(width / fingers / FINGER_GRID - round(width / fingers / FINGER_GRID)) < 1e-6:
        return width, fingers
    return _gridded(width, _fingers(width))


def _gridded(width, fingers):
    """The width nearest to width as that many fingers, each a whole number of FINGER_GRID wide."""
    finger = max(FINGER_GRID, round(width / fingers / FINGER_GRID) * FINGER_GRID)
    return round(finger * fingers, 4), fingers


def _rounded(width):
    return max(SMALLEST, round(width / GRID) * GRID)


def _mim_side(capacitance):
    # solve MIM_AREA a^2 + 4 MIM_EDGE a = C for the side a in um
    a, b = MIM_AREA, 4 * MIM_EDGE
    return (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)


def scaled_base(base, design, cp):
    """The base cells under the design's name, widths scaled to its load."""
    factor = cp / (base["load_pf"] * 1e-12)
    cells = {}
    for suffix, devices in base["cells"].items():
        if suffix.startswith("shift_"):
            # the level shifters drive one gate each and keep their sizes at every load
            cells[f"{design}_{suffix}"] = {name: dict(device) for name, device in devices.items()}
            continue
        cell = {}
        for name, device in devices.items():
            device = dict(device)
            if device["model"] == "cap_cmim":
                side = device["w"] * math.sqrt(factor)
                device["w"] = device["l"] = round(max(MIM_SMALLEST, side), 2)
            else:
                fingers = device["ng"] if factor == 1 else None
                device["w"], device["ng"] = _on_grid(max(SMALLEST, device["w"] * factor), fingers)
            cell[name] = device
        cells[f"{design}_{suffix}"] = cell
    return cells


class Problem:
    """The sizing problem of one design over the characterised points."""

    def __init__(self, design, devices, base=None, rounded=False, round_times=None):
        self.design = design
        # the optimiser keeps a little margin, so that rounding the widths keeps the limits
        self.slack = 0.0 if rounded else SLACK
        self.round_times = rounded if round_times is None else round_times
        self.name = design.name
        self.cp = design.cp
        self.points = losses.points(devices)
        self.base = base or load_base()
        self.cells = scaled_base(self.base, self.name, self.cp)
        self.rounded = rounded
        self.evaluations = 0

        stack = self.cells[f"{self.name}_stack"]
        down, up = self.cells[f"{self.name}_share_down"], self.cells[f"{self.name}_share_up"]
        self.start_widths = {name: max(SMALLEST, cell[name]["w"]) for cell in (stack, down, up)
                             for name in cell if name in SWITCHES}
        timing = self.base["timing"]
        edge_scale = max(0.2, min(1.0, design.rise / 10e-9))
        self.start = {**self.start_widths,
                      "c1": 5 * self.cp * 1e12,
                      "share_up": timing["share_up"] * edge_scale,
                      "share_down": timing["share_down"] * edge_scale,
                      "dead": timing["dead"],
                      "sink_pulse": timing["sink_pulse"]}
        self.low = {**{name: 0.3 * width for name, width in self.start_widths.items()},
                    "c1": 1.0 * self.cp * 1e12, "share_up": 0.3, "share_down": 0.3,
                    "dead": timing["edge"], "sink_pulse": 0.15}
        self.high = {**{name: 3.0 * width for name, width in self.start_widths.items()},
                     "c1": 20.0 * self.cp * 1e12, "share_up": 8.0 * edge_scale,
                     "share_down": 8.0 * edge_scale, "dead": 1.5, "sink_pulse": 0.8}
        for name in SWITCHES:
            self.low[name] = max(SMALLEST, self.low[name])

    # variables live in [0, 1], on a log scale between the bounds
    def values(self, unit):
        return {name: self.low[name] * (self.high[name] / self.low[name]) ** float(u)
                for name, u in zip(NAMES, unit)}

    def unit(self, values):
        return np.array([math.log(values[name] / self.low[name])
                         / math.log(self.high[name] / self.low[name]) for name in NAMES])

    def build(self, values):
        """Cells and timing of the unit at these values, reference matched at tt."""
        cells = copy.deepcopy(self.cells)
        name = self.name

        def setw(suffix, device, width):
            entry = cells[f"{name}_{suffix}"][device]
            if self.rounded:
                entry["w"], entry["ng"] = _on_grid(_rounded(width))
            else:
                entry["w"], entry["ng"] = width, _fingers(width)

        for switch in SWITCHES:
            setw(losses.SWITCHES[switch], switch, values[switch])
        for suffix, followers in losses.DRIVERS.items():
            for device, switch in followers.items():
                base = self.cells[f"{name}_{suffix}"][device]["w"]
                ratio = values[switch] / self.start_widths[switch]
                setw(suffix, device, max(SMALLEST, base * ratio))

        # storage as equal square cap_cmim devices
        capacitance = values["c1"] * 1e-12
        count = MIM_ROWS * MIM_ROWS
        side = _mim_side(capacitance / count)
        if self.rounded:
            side = round(side, 2)
        cells[f"{name}_storage"] = {f"C{index + 1}": {"model": "cap_cmim", "w": side, "l": side}
                                    for index in range(count)}

        timing = dict(self.base["timing"])
        timing["period"] = round(1e9 / self.design.frequency, 3)
        for key in TIMES:
            timing[key] = round(values[key], 3) if self.round_times else values[key]

        self.match_reference(cells, timing)
        return cells, timing

    def match_reference(self, cells, timing):
        """Size the reference's stack so that its tt edges equal the unit's.

        Each pair's own drains are in its fit, so the load it sees is Cp and the
        drain of the other pair's device on out.
        """
        point = self.points["tt"]
        core = losses.Core(cells, self.name, point)
        own = losses.unit(core, timing, self.cp)
        reference = cells[f"{self.name}_classd_stack"]
        base = self.base["cells"]["classd_stack"]
        for path, (first, second) in REFERENCE_PAIRS.items():
            edge = own["rise_s"] if path == "classd_pull_up" else own["fall_s"]
            ratio = base[second]["w"] / base[first]["w"]
            fit = point.paths[path]
            load = self.cp + core.drain("classd_stack", "MN2" if second == "MP2" else "MP2")
            resistance_um = fit["r_first"] + fit["r_second"] / ratio
            width = max(SMALLEST, resistance_um * load * math.log(9) / edge)
            for device, value in ((first, width), (second, width * ratio)):
                if self.rounded:
                    reference[device]["w"], reference[device]["ng"] = _on_grid(_rounded(value))
                else:
                    reference[device]["w"], reference[device]["ng"] = value, _fingers(value)

    def evaluate(self, values):
        """Predicted figures at every point, built from the values."""
        self.evaluations += 1
        cells, timing = self.build(values)
        return cells, timing, {name: losses.predict(cells, self.name, timing, self.cp, point)
                               for name, point in self.points.items()}

    def margins(self, values):
        """Every constraint as a margin that must be at least 0, by name."""
        try:
            cells, timing, predicted = self.evaluate(values)
        except (losses.ModelError, ZeroDivisionError, OverflowError, TypeError) as error:
            return {"model": -1.0, "error": str(error)}
        return constraint_margins(self.design, self.points, cells, timing, predicted, self.slack)

    def objective(self, values):
        """Worst power ratio over the points, shifters counted."""
        try:
            _, _, predicted = self.evaluate(values)
        except (losses.ModelError, ZeroDivisionError, OverflowError, TypeError):
            return 10.0
        return max(figures["power_ratio_shifters"] for figures in predicted.values())


def areas(cells, name):
    """MIM area and device area of the unit in um2."""
    mim = sum(device["w"] * device["l"] for devices in cells.values()
              for device in devices.values() if device["model"] == "cap_cmim")
    reference = f"{name}_classd_stack"
    widths = sum(device["w"] for cell, devices in cells.items() if cell != reference
                 for device in devices.values() if device["model"] != "cap_cmim")
    return mim, widths * DEVICE_AREA


def constraint_margins(design, points, cells, timing, predicted, slack=0.0):
    """Every constraint as a margin, negative when broken; relative except the rail charges."""
    found = {}
    ns = 1e-9

    # edges at every point, against the design's targets
    for name, figures in predicted.items():
        found[f"rise_{name}"] = (design.rise / ns - figures["rise_ns"]) / (design.rise / ns)
        found[f"fall_{name}"] = (design.fall / ns - figures["fall_ns"]) / (design.fall / ns)

    # footprint, the MIM array above the devices
    mim, devices = areas(cells, design.name)
    usable = USABLE * design.width * design.height * 1e12
    found["mim_area"] = (usable - mim) / usable
    storage = cells[f"{design.name}_storage"].values()
    across = math.sqrt(usable)
    needed = MIM_ROWS * max(device["w"] for device in storage) + (MIM_ROWS - 1) * MIM_GAP
    found["mim_array"] = (across - needed) / across
    found["device_area"] = (usable - devices) / usable

    # NB and PA within their rating: s against VDDL and VDDM, the sunk gate against s
    for name, figures in predicted.items():
        point = points[name]
        rating = losses.RATING
        found[f"s_high_{name}"] = (rating - (figures["s_max_v"] - point.vddl)) / rating
        found[f"s_low_{name}"] = (rating - (point.vddm - figures["s_min_v"])) / rating
        found[f"sink_{name}"] = (rating - (figures["s_max_v"] - figures["sunk_v"])) / rating

    # the stack alone must release y before its own bench turns KY on
    for name, figures in predicted.items():
        found[f"stack_release_{name}"] = (STACK_RELEASE - figures["stack_release_ns"]) / STACK_RELEASE

    # keepers against the devices that move their midpoints
    for midpoint, (keeper, movers) in MIDPOINTS.items():
        keeper_width = cells[f"{design.name}_{KEEPER_CELL[keeper]}"][keeper]["w"]
        narrow = min(cells[f"{design.name}_{losses.SWITCHES[mover]}"][mover]["w"]
                     for mover in movers)
        found[f"keeper_{midpoint}"] = (KEEPER_SHARE * narrow - keeper_width) / narrow

    # every rail draws net charge, in pC
    for name, figures in predicted.items():
        for rail in ("vddh", "vddm", "vddl"):
            found[f"{rail}_{name}"] = figures[f"{rail}_net_pc"]

    # the bench's phase table must hold, each edge clear of the next by one edge time
    margins = {key: value - slack for key, value in found.items()}
    margins["phases"] = phase_clearance(timing) / timing["edge"]
    return margins


def search(costs, constraints, first, seed=SEED, starts=STARTS, iterations=200, spread=0.15,
           log=print):
    """Minimise the largest of several costs on the unit cube, from first and seeded starts.

    The largest cost is taken as an extra variable that bounds every cost (the
    epigraph form), because SLSQP handles a smooth bound better than a kink.
    The best start that meets every constraint wins, else the least broken one.
    """
    generator = np.random.default_rng(seed)
    count = len(first)
    initial = [np.clip(first, 0, 1)] + [
        np.clip(first + generator.normal(0, spread, count), 0, 1) for _ in range(starts - 1)]

    def bound(extended):
        return extended[-1] - np.asarray(costs(extended[:-1]))

    def limits(extended):
        return np.asarray(constraints(extended[:-1]))

    best = None
    for index, start in enumerate(initial):
        extended = np.append(start, max(costs(start)))
        outcome = minimize(lambda point: point[-1], extended, method="SLSQP",
                           bounds=[(0, 1)] * count + [(None, None)],
                           constraints=[{"type": "ineq", "fun": bound},
                                        {"type": "ineq", "fun": limits}],
                           options={"maxiter": iterations, "ftol": 1e-7})
        unit = np.clip(outcome.x[:-1], 0, 1)
        worst = float(np.min(constraints(unit)))
        value = float(max(costs(unit)))
        feasible = worst >= -1e-4
        log(f"estack size: start {index + 1} of {len(initial)}: largest cost {value:.4f}, "
            f"{'feasible' if feasible else f'infeasible by {-worst:.3g}'}, {outcome.nit} steps")
        rank = (not feasible, value if feasible else -worst)
        if best is None or rank < best[0]:
            best = (rank, unit)
    return best[1]


def phase_clearance(timing):
    """Least clearance in ns of the phase table at either end of the bench's dl range: between
    two edges of a source, less one edge time, and from the period's ends."""
    return min(clearance(phase, timing, dl) for dl in DL_RANGE for phase in phases(timing))


def optimise(problem, seed=SEED, starts=STARTS, log=print, held=None):
    """The problem's variables at the smallest worst power ratio, those in held kept as given."""
    began = time.monotonic()
    held = held or {}
    free = [index for index, name in enumerate(NAMES) if name not in held]
    fixed = problem.unit({**problem.start, **held})

    def full(unit):
        whole = np.array(fixed)
        whole[free] = unit
        return whole

    def costs(unit):
        try:
            _, _, predicted = problem.evaluate(problem.values(full(unit)))
        except (losses.ModelError, ZeroDivisionError, OverflowError, TypeError):
            return [10.0]
        return [figures["power_ratio_shifters"] for figures in predicted.values()]

    def constraints(unit):
        margins = problem.margins(problem.values(full(unit)))
        return [value for key, value in margins.items() if key != "error"]

    first = np.clip(problem.unit(problem.start)[free], 0, 1)
    found = search(costs, constraints, first, seed, starts, log=log)
    return full(found), time.monotonic() - began


def drawable_fingers(devices):
    """Give the output stack finger counts that its floorplan can draw.

    MN2's fingers are made fewer and wider until the floorplan accepts them.
    Returns None once the stack draws, else the floorplan's last refusal.
    """
    from estack.layout import stack

    mn2 = devices["MN2"]
    width, count = mn2["w"], mn2["ng"]
    refusal = None
    for fingers in range(count, 0, -1):
        mn2["w"], mn2["ng"] = _gridded(width, fingers)
        try:
            stack.draw(devices)
            return None
        except ValueError as error:
            refusal = f"the output stack can't be drawn: {error}"
    mn2["w"], mn2["ng"] = width, count
    return refusal


def kept_point(path, design):
    """The switch widths, C1 in pF and the times of an existing sizing.json."""
    from estack.sizing import SizingError, load_sizing

    sizing = load_sizing(path, design.name)
    values = {}
    for switch in SWITCHES:
        cell = f"{design.name}_{losses.SWITCHES[switch]}"
        devices = sizing.devices(cell)
        if switch not in devices:
            raise SizingError(f"{path}: cells.{cell}.{switch} is missing, so its width can't be kept")
        values[switch] = devices[switch]["w"]
    storage = sizing.devices(f"{design.name}_storage")
    values["c1"] = sum(mim_capacitance(device["w"], device["l"]) for device in storage.values()) * 1e12
    values.update({key: sizing.timing[key] for key in TIMES})
    return values


def size(design, devices, seed=SEED, starts=STARTS, drawn=True, log=print, kept=None):
    """Optimise (or take kept values), round and predict one design; a drawn design's output
    stack must draw."""
    # A kept point's widths are on their grid already, so its search rounds them as the written
    # sizing will and keeps no margin for rounding; its times stay continuous for the gradient.
    problem = Problem(design, devices) if kept is None else Problem(design, devices, rounded=True,
                                                                    round_times=False)
    if kept is None:
        log(f"estack size: {design.name}: {len(NAMES)} variables, {len(problem.points)} points, "
            f"seed {seed}, {starts} starts")
        found, seconds = optimise(problem, seed, starts, log=log)
        values = problem.values(found)
    else:
        held = {name: value for name, value in kept.items() if name not in TIMES}
        problem.start.update(kept)
        log(f"estack size: {design.name}: switch widths and C1 kept, {len(NAMES) - len(held)} "
            f"times optimised, {len(problem.points)} points, seed {seed}, {starts} starts")
        found, seconds = optimise(problem, seed, starts, log=log, held=held)
        values = {**problem.values(found), **held}

    # round, fit MN2's fingers to the floorplan, then predict the point as written
    rounded = Problem(design, devices, problem.base, rounded=True)
    cells, timing, _ = rounded.evaluate(values)
    refusal = drawable_fingers(cells[f"{design.name}_stack"])
    predicted = {name: losses.predict(cells, design.name, timing, design.cp, point)
                 for name, point in rounded.points.items()}
    margins = constraint_margins(design, rounded.points, cells, timing, predicted)
    if drawn:
        margins["stack_drawable"] = 1.0 if refusal is None else -1.0
    if refusal is not None:
        log(f"estack size: {'' if drawn else 'note: '}{refusal}")
        margins["error"] = refusal
    feasible = all(value >= -1e-3 for key, value in margins.items() if key != "error")
    return Result(cells, timing, predicted, problem.evaluations, seconds, feasible,
                  margins), values, rounded


def sweep(problem, values, factors=(0.4, 0.6, 0.8, 1.0, 1.25, 1.6, 2.0)):
    """Energy and edges over C1 around the optimum, every other value held."""
    rows = []
    for factor in factors:
        trial = dict(values, c1=values["c1"] * factor)
        try:
            cells, _, predicted = problem.evaluate(trial)
        except losses.ModelError as error:
            rows.append((factor, trial["c1"], None, str(error)))
            continue
        mim, _ = areas(cells, problem.name)
        rows.append((factor, trial["c1"], predicted, mim))
    return rows


def _format(data):
    """sizing.json text: one device to a line, as the hand-written file has it."""
    lines = ["{"]
    keys = list(data)
    for index, key in enumerate(keys):
        comma = "," if index < len(keys) - 1 else ""
        value = data[key]
        if key == "cells":
            lines.append(' "cells": {')
            cells = list(value)
            for number, cell in enumerate(cells):
                lines.append(f"  {json.dumps(cell)}: {{")
                devices = list(value[cell])
                for order, device in enumerate(devices):
                    end = "," if order < len(devices) - 1 else ""
                    lines.append(f"   {json.dumps(device)}: {json.dumps(value[cell][device])}{end}")
                lines.append("  }" + ("," if number < len(cells) - 1 else ""))
            lines.append(" }" + comma)
        elif key == "predicted":
            lines.append(' "predicted": {')
            names = list(value)
            for number, name in enumerate(names):
                end = "," if number < len(names) - 1 else ""
                lines.append(f"  {json.dumps(name)}: {json.dumps(value[name])}{end}")
            lines.append(" }" + comma)
        else:
            lines.append(f" {json.dumps(key)}: {json.dumps(value)}{comma}")
    lines.append("}")
    return "\n".join(lines) + "\n"


PREDICTED = ("power_ratio", "power_ratio_shifters", "rise_ns", "fall_ns", "ref_rise_ns",
             "ref_fall_ns", "v1_v", "v2_v", "s_min_v", "s_max_v", "vddh_net_pc", "vddm_net_pc",
             "vddl_net_pc")


def sizing_text(design, result, command, seed):
    """The text of designs/NAME/sizing.json for a sized design."""
    tt = result.predicted["tt"]
    timing = {key: round(value, 4) for key, value in result.timing.items()}
    cells = {}
    for cell, devices in result.cells.items():
        cells[cell] = {}
        for name, device in devices.items():
            entry = {key: (round(value, 4) if isinstance(value, float) else value)
                     for key, value in device.items()}
            cells[cell][name] = entry
    data = {
        "written_by": f"{command} (estack/size.py, seed {seed}); do not edit",
        "design": design.name,
        "units": {"w": "um", "l": "um", "time": "ns"},
        "timing": timing,
        "initial": {"s": round(tt["s_max_v"] / design.vddh, 4)},
        "shifter_delay": load_base()["shifter_delay"],
        "predicted": {name: {key: round(figures[key], 4) for key in PREDICTED}
                      for name, figures in result.predicted.items()},
        "cells": cells,
    }
    return _format(data)


def report(design, result, values, problem, log=print):
    """Print the sized point, its predictions and the C1 sweep."""
    log(f"estack size: optimum after {result.evaluations} model evaluations in "
        f"{result.seconds:.1f} s, {'every' if result.feasible else 'NOT every'} constraint met "
        "after rounding")

    # widths against the start
    log("")
    log(f"{'switch':8} {'start um':>9} {'sized um':>9}")
    for name in SWITCHES:
        cell = f"{design.name}_{losses.SWITCHES[name]}"
        log(f"{name:8} {problem.start[name]:9.2f} {result.cells[cell][name]['w']:9.2f}")
    timing = result.timing
    log(f"C1 {values['c1']:.2f} pF, share-up {timing['share_up']:.3f} ns, share-down "
        f"{timing['share_down']:.3f} ns, dead {timing['dead']:.3f} ns, sink {timing['sink_pulse']:.3f} ns "
        "(at tt; the delay line scales them)")

    # predictions per point
    log("")
    log(f"{'point':6} {'ratio':>6} {'+shift':>7} {'rise ns':>8} {'fall ns':>8} {'V2':>6} {'V1':>6} "
        f"{'s min':>6} {'s max':>6} {'VDDH pC':>8} {'VDDM pC':>8} {'VDDL pC':>8}")
    for name, figures in result.predicted.items():
        log(f"{name:6} {figures['power_ratio']:6.3f} {figures['power_ratio_shifters']:7.3f} "
            f"{figures['rise_ns']:8.2f} {figures['fall_ns']:8.2f} {figures['v2_v']:6.3f} "
            f"{figures['v1_v']:6.3f} {figures['s_min_v']:6.3f} {figures['s_max_v']:6.3f} "
            f"{figures['vddh_net_pc']:8.3f} {figures['vddm_net_pc']:8.3f} {figures['vddl_net_pc']:8.3f}")

    # the power target is the objective's yardstick, not a constraint
    worst = max(figures["power_ratio_shifters"] for figures in result.predicted.values())
    verdict = "met" if worst <= design.power_ratio else "NOT met"
    log(f"power ratio target {design.power_ratio:g}: worst predicted {worst:.3f} with the shifters, "
        f"{verdict}")

    # C1 sweep
    log("")
    log("C1 sweep, every other value held at the optimum:")
    log(f"{'C1 pF':>6} {'C1/Cp':>6} {'E tt pJ':>8} {'worst ratio':>12} {'rise ss':>8} "
        f"{'fall ss':>8} {'MIM um2':>8}")
    for factor, c1, predicted, mim in sweep(problem, values):
        if predicted is None:
            log(f"{c1:6.2f} {'':>6} model error: {mim}")
            continue
        worst = max(figures["power_ratio_shifters"] for figures in predicted.values())
        mark = " <" if factor == 1.0 else ""
        log(f"{c1:6.2f} {c1 * 1e-12 / design.cp:6.2f} {predicted['tt']['energy_pj']:8.2f} "
            f"{worst:12.4f} {predicted['ss']['rise_ns']:8.2f} {predicted['ss']['fall_ns']:8.2f} "
            f"{mim:8.0f}{mark}")

    # constraints that bind
    log("")
    tight = [(key, value) for key, value in result.margins.items()
             if key != "error" and value < 0.02]
    log("constraints within 2 % of their limit: "
        + (", ".join(f"{key} {value:+.4f}" for key, value in tight) if tight else "none"))


def command(args, root):
    """estack size DESIGN.toml: characterise if needed, optimise, write the sizing and views."""
    from estack import devices as characterisation
    from estack.design import DesignError, load_design

    began = time.monotonic()
    try:
        design = load_design(args.config)
    except DesignError as error:
        print(f"estack size: {error}", file=sys.stderr)
        return 1
    try:
        data = characterisation.ensure(design, root, workers=args.workers)
    except (characterisation.DevicesError, RuntimeError) as error:
        print(f"estack size: {error}", file=sys.stderr)
        return 1

    # keep the optimised point of the design's sizing, if asked, before anything is built
    folder = root / "designs" / design.name
    kept = None
    if args.keep:
        from estack.sizing import SizingError
        try:
            kept = kept_point(folder / "sizing.json", design)
        except SizingError as error:
            print(f"estack size: --keep: {error}", file=sys.stderr)
            return 1

    # only a design with a sign-off configuration has its output stack drawn
    drawn = (root / "signoff" / f"{design.name}.toml").is_file()
    result, values, problem = size(design, data, seed=args.seed, starts=args.starts, drawn=drawn,
                                   kept=kept)
    report(design, result, values, problem)
    if not result.feasible:
        broken = [f"{key} {value:+.4f}" for key, value in result.margins.items()
                  if key != "error" and value < -1e-3]
        print(f"estack size: {args.config}: no sized point meets every constraint ({', '.join(broken)}), "
              "so nothing was written", file=sys.stderr)
        return 1

    # check the new sizing as the schematics will read it before replacing anything
    written = f"estack size {args.config}" + (" --keep" if args.keep else "")
    text = sizing_text(design, result, written, args.seed)
    from estack import schematics
    from estack.sizing import SizingError, load_sizing
    with tempfile.TemporaryDirectory() as scratch:
        trial = Path(scratch) / "sizing.json"
        trial.write_text(text)
        try:
            checked = load_sizing(trial, design.name)
            schematics.blocks(checked)
            for phase in phases(checked.timing):
                _check_order(phase, checked.timing)
        except (SizingError, ValueError) as error:
            print(f"estack size: the sized point can't be written, nothing was changed: {error}",
                  file=sys.stderr)
            return 1

    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "sizing.json"
    target.write_text(text)
    print(f"estack size: wrote {target.relative_to(root)}")

    from estack import cli
    status = cli.main(["schematics", design.name])
    print(f"estack size: done in {time.monotonic() - began:.1f} s")
    return status
