"""One-capacitor charge-recovery cycle."""

import math
from dataclasses import dataclass
from pathlib import Path

import jinja2
import sympy

from estack import spice

C0, C1, V0 = sympy.symbols("C0 C1 V0", positive=True)
V1, V2, S = sympy.symbols("V1 V2 s", positive=True)

SETTLE = 0.01
AGREEMENT = 0.01
CHECK_RATIOS = (1.0, 4.0, 0.1)
TABLE_RATIOS = (0.1, 0.5, 1.0, 2.0, 3.0, 4.0, 5.0, 8.0)
DIMENSIONS = {V0: {"V": 1}, V1: {"V": 1}, V2: {"V": 1}, S: {"V": 1},
              C0: {"F": 1}, C1: {"F": 1}}
DECKS = Path(__file__).resolve().parent / "decks"


class DimensionError(ValueError):
    """An expression that adds unlike quantities or holds an unknown symbol."""


class CheckError(ValueError):
    """Simulated figures that can't be compared with the derivation."""


@dataclass(frozen=True)
class Cycle:
    v1: sympy.Expr
    v2: sympy.Expr
    charge: sympy.Expr
    energy: sympy.Expr
    classd: sympy.Expr
    ratio: sympy.Expr
    ripple: sympy.Expr
    gain: sympy.Expr
    offset: sympy.Expr


def share(charge_before, capacitance):
    """Level that two capacitors reach once they have shared their charge."""
    level = sympy.Symbol("level")
    return sympy.solve(sympy.Eq(charge_before, capacitance * level), level)[0]


def derive():
    """Steady state and start-up map of the cycle, from charge conservation."""
    # steady state: SD shares out (V0) with s (V2), SU shares s (V1) with the discharged out
    share_down = sympy.Eq(C0 * V0 + C1 * V2, (C0 + C1) * V1)
    share_up = sympy.Eq(C1 * V1, (C0 + C1) * V2)
    solution = sympy.solve([share_down, share_up], [V1, V2], dict=True)
    if len(solution) != 1:
        raise ArithmeticError(f"charge conservation gave {len(solution)} steady states")
    v1 = sympy.factor(solution[0][V1])
    v2 = sympy.factor(solution[0][V2])

    # supply side: PU lifts out from V2 to V0
    charge = sympy.factor(C0 * (V0 - v2))
    energy = sympy.factor(V0 * charge)
    classd = C0 * V0 ** 2
    ratio = sympy.factor(sympy.simplify(energy / classd))
    ripple = sympy.factor(sympy.simplify(v1 - v2))

    # map of s before SU from one period to the next
    after_up = share(C1 * S, C0 + C1)
    after_down = sympy.expand(share(C0 * V0 + C1 * after_up, C0 + C1))
    gain = sympy.factor(sympy.diff(after_down, S))
    offset = sympy.factor(after_down.subs(S, 0))
    fixed = sympy.simplify(offset / (1 - gain) - v1)
    if fixed != 0:
        raise ArithmeticError(f"the start-up map settles {fixed} away from V1")
    return Cycle(v1, v2, charge, energy, classd, ratio, ripple, gain, offset)


def normalise(dimension):
    return {unit: power for unit, power in dimension.items() if power != 0}


def dimension(expression, dimensions=DIMENSIONS):
    """Dimension of an expression as {unit: power}, or DimensionError."""
    if expression.is_Number:
        return {}
    if expression.is_Symbol:
        if expression not in dimensions:
            raise DimensionError(f"{expression} has no dimension")
        return normalise(dimensions[expression])
    if expression.is_Add:
        terms = [dimension(term, dimensions) for term in expression.args]
        for term in terms[1:]:
            if term != terms[0]:
                raise DimensionError(f"{expression} adds {terms[0] or 'a number'} "
                                     f"to {term or 'a number'}")
        return terms[0]
    if expression.is_Mul:
        total = {}
        for factor in expression.args:
            for unit, power in dimension(factor, dimensions).items():
                total[unit] = total.get(unit, 0) + power
        return normalise(total)
    if expression.is_Pow and expression.exp.is_Number:
        base = dimension(expression.base, dimensions)
        return normalise({unit: power * expression.exp for unit, power in base.items()})
    raise DimensionError(f"{expression} is not a sum, product or power of known quantities")


def has_dimension(expression, expected, dimensions=DIMENSIONS):
    try:
        return dimension(sympy.sympify(expression), dimensions) == normalise(expected)
    except DimensionError:
        return False


def settle_periods(gain, tolerance=SETTLE):
    """First period from a discharged C1 whose V2 is within tolerance of the steady state.

    V2 of period k misses its steady value by gain**(k - 1) of it.
    """
    if not 0 <= gain < 1:
        raise ValueError(f"the map gain {gain} does not settle")
    if gain <= tolerance:
        return 2 if gain > 0 else 1
    return 1 + math.ceil(math.log(tolerance) / math.log(gain) - 1e-12)


def evaluate(cycle, design, c1):
    """The cycle's figures in SI for a design's load and supply and a storage capacitance."""
    values = {C0: design.cp, C1: c1, V0: design.vddh}
    number = {name: float(getattr(cycle, name).subs(values))
              for name in ("v1", "v2", "charge", "energy", "classd", "ratio", "ripple", "gain",
                           "offset")}
    number["c1"] = c1
    number["power"] = number["energy"] * design.frequency
    number["classd_power"] = number["classd"] * design.frequency
    number["periods"] = settle_periods(number["gain"])
    return number


def start_up(number, periods):
    """V2 and V1 of each period from a discharged C1, by the map."""
    gain = number["gain"]
    before = 0.0
    levels = []
    for _ in range(periods):
        v2 = number["v2"] / number["v1"] * before
        before = gain * before + number["offset"]
        levels.append((v2, before))
    return levels


# Ideal-switch check

def deck(design, c1, start, periods):
    """The ideal-switch deck for one storage capacitance and starting level of s."""
    period = design.period
    marks = [{"number": k + 1,
              "start": k * period,
              "after_su": k * period + period / 4,
              "after_pu": k * period + period / 2,
              "after_sd": k * period + 3 * period / 4,
              "end": (k + 1) * period} for k in range(periods)]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("ideal_cycle.sp").render(
        c0=f"{design.cp:.9g}", c1=f"{c1:.9g}", period=f"{period:.9g}",
        dead=f"{period / 100:.9g}", edge=f"{period / 1000:.9g}",
        ron=10, roff="1e12", start=f"{start:.9g}", periods=periods,
        step=f"{period / 400:.9g}", stop=f"{(periods + 0.005) * period:.9g}",
        marks=marks, last=marks[-1])


def simulated(figures, periods):
    """Last-period figures of an ideal run, named as the derivation names them."""
    names = [f"{level}_{period}" for period in range(1, periods + 1) for level in ("v2", "v1")]
    names += ["out_su", "out_high", "out_low", "vddh_charge", "vddh_energy"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise CheckError(f"the ideal run printed no {missing[0]}")
    return {
        "v1": figures[f"v1_{periods}"],
        "v2": figures[f"v2_{periods}"],
        "out_su": figures["out_su"],
        "out_high": figures["out_high"],
        "charge": figures["vddh_charge"],
        "energy": figures["vddh_energy"],
        "levels": [(figures[f"v2_{k}"], figures[f"v1_{k}"]) for k in range(1, periods + 1)],
    }


@dataclass(frozen=True)
class Agreement:
    quantity: str
    derived: float
    simulated: float

    @property
    def difference(self):
        return (self.simulated - self.derived) / self.derived

    @property
    def holds(self):
        return abs(self.difference) <= AGREEMENT


def compare(derived, measured, quantities=("v1", "v2", "energy")):
    """Agreement of each quantity between the derivation and a run."""
    rows = []
    for quantity in quantities:
        for source, values in (("derivation", derived), ("run", measured)):
            if quantity not in values:
                raise CheckError(f"the {source} has no {quantity}")
            value = values[quantity]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise CheckError(f"the {source} gives {quantity} = {value!r}, not a number")
        if derived[quantity] == 0:
            raise CheckError(f"the derivation gives {quantity} = 0, so no relative difference")
        rows.append(Agreement(quantity, float(derived[quantity]), float(measured[quantity])))
    return rows


def settled_at(levels, v2, tolerance=SETTLE):
    """First period (from 1) whose V2 is within tolerance of v2, or None."""
    for number, (level, _) in enumerate(levels, start=1):
        if abs(level - v2) <= tolerance * v2:
            return number
    return None


@dataclass
class CheckRun:
    ratio: float
    start: str
    number: dict
    measured: dict
    rows: list
    deck: Path


def check_jobs(design, cycle, ratios=CHECK_RATIOS):
    """Two ideal runs per storage capacitance: from the derived start and from 0 V."""
    corner = spice.Corner("tt", vdd=design.vddh)
    jobs = []
    for ratio in ratios:
        number = evaluate(cycle, design, ratio * design.cp)

        # from 0 V, run until the map is within 1e-5 and measure the last period
        cold = 3
        if number["gain"] > 0:
            cold = max(cold, 1 + math.ceil(math.log(1e-5) / math.log(number["gain"])))
        for start, level, periods in (("settled", number["v1"], 3), ("discharged", 0.0, cold)):
            label = f"{design.name}-c1x{ratio:g}-{start}"
            jobs.append((ratio, start, number, periods,
                         spice.Job(label, deck(design, number["c1"], level, periods),
                                   corner=corner)))
    return jobs


def check(design, parent, ratios=CHECK_RATIOS, workers=None):
    """Run the ideal-switch deck and compare V1, V2 and VDDH energy with the derivation."""
    cycle = derive()
    planned = check_jobs(design, cycle, ratios)
    results = spice.run_all([job for *_, job in planned], parent, workers)
    runs = []
    for (ratio, start, number, periods, _), result in zip(planned, results):
        measured = simulated(result.figures, periods)
        runs.append(CheckRun(ratio, start, number, measured, compare(number, measured),
                             result.deck))
    return runs


# Reports

def expressions(cycle):
    """The cycle's expressions as printed lines."""
    rows = [
        ("V1, s after SD", cycle.v1),
        ("V2, s and out after SU", cycle.v2),
        ("ripple of s, V1 - V2", cycle.ripple),
        ("charge from VDDH per cycle", cycle.charge),
        ("energy from VDDH per cycle", cycle.energy),
        ("energy of class-D per cycle", cycle.classd),
        ("energy against class-D", cycle.ratio),
        ("start-up map gain a", cycle.gain),
        ("start-up map offset b", cycle.offset),
    ]
    lines = ["one storage capacitor C1, load C0 = Cp, supply V0 = VDDH, ideal switches"]
    lines += [f"  {name:<30} {expression}" for name, expression in rows]
    lines.append("  V1 of the next period is a V1 + b; from a discharged C1, V2 of period k")
    lines.append(f"  misses its steady value by a**(k-1) of it, so it is within {SETTLE:.0%} "
                 f"from period 1 + ceil(ln {SETTLE:g} / ln a)")
    return lines


def table(design, cycle, capacitances):
    """Figures of a design over storage capacitances, as printed lines."""
    lines = [f"{design.name} ({design.path}): Cp {design.cp * 1e12:g} pF, "
             f"{design.frequency / 1e6:g} MHz, VDDH {design.vddh:g} V, class-D "
             f"{design.cp * design.vddh ** 2 * design.frequency * 1e6:.1f} uW",
             f"  {'C1/C0':>6} {'C1 pF':>7} {'V1 V':>7} {'V2 V':>7} {'ripple V':>9} "
             f"{'Q pC':>7} {'E pJ':>7} {'P uW':>7} {'ratio':>7} {'periods':>8}"]
    for c1 in capacitances:
        number = evaluate(cycle, design, c1)
        lines.append(f"  {c1 / design.cp:>6.3g} {c1 * 1e12:>7.4g} {number['v1']:>7.4f} "
                     f"{number['v2']:>7.4f} {number['ripple']:>9.4f} "
                     f"{number['charge'] * 1e12:>7.3f} {number['energy'] * 1e12:>7.3f} "
                     f"{number['power'] * 1e6:>7.1f} {number['ratio']:>7.4f} "
                     f"{number['periods']:>8d}")
    return lines


QUANTITIES = {"v1": ("V1", "V", 1.0), "v2": ("V2", "V", 1.0), "energy": ("E", "pJ", 1e12)}


def check_report(design, runs):
    """The ideal-switch check as printed lines, and whether every figure agreed."""
    lines = [f"{design.name}: ideal switches, VDDH {design.vddh:g} V, Cp {design.cp * 1e12:g} pF, "
             f"{design.frequency / 1e6:g} MHz, agreement within {AGREEMENT:.0%}",
             f"  {'C1/C0':>6} {'start':<10} {'figure':<7} {'derived':>10} {'ngspice':>10} "
             f"{'difference':>11}"]
    held = True
    for run in runs:
        for row in run.rows:
            name, unit, scale = QUANTITIES[row.quantity]
            verdict = "" if row.holds else "  outside"
            held &= row.holds
            lines.append(f"  {run.ratio:>6g} {run.start:<10} {name + ' ' + unit:<7} "
                         f"{row.derived * scale:>10.5f} {row.simulated * scale:>10.5f} "
                         f"{100 * row.difference:>+10.4f}%{verdict}")
        if run.start == "discharged":
            reached = settled_at(run.measured["levels"], run.number["v2"])
            agree = reached == run.number["periods"]
            held &= agree
            lines.append(f"  {run.ratio:>6g} {run.start:<10} periods to settle within "
                         f"{SETTLE:.0%}: derived {run.number['periods']}, ngspice "
                         f"{reached if reached else 'not within the run'}"
                         f"{'' if agree else '  differ'}")
    folders = sorted({str(run.deck.parent.parent) for run in runs})
    lines.append(f"  {len(runs)} runs in {', '.join(folders)}")
    return lines, held
