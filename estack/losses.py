"""Loss model of the power core."""

import math
from dataclasses import dataclass

from estack.pulse import mim_capacitance

# cap_cmim against cap_typ
PASSIVES = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

# constant-current thresholds of the sg13_hv devices at tt (10 um, 50 mV drain)
THRESHOLD_N = 0.82
THRESHOLD_P = 0.67

# Each shifter edge costs the study's 0.2 pJ; the unit has 32 such edges a
# cycle and the reference 8. The bench drives the gates from ideal phase
# sources, so this term is added only to the unit's own prediction.
SHIFTER_EDGE = 0.2e-12
SHIFTER_EDGES = {"unit": 32, "reference": 8}

# devices whose widths follow the switch that they drive
DRIVERS = {
    "stack_drive": {"PP": "MP1", "PN": "MP1", "NP": "MN1", "NN": "MN1"},
    "level3_na": {name: "NA" for name in ("PH", "KH", "PS", "QH", "PC", "NC", "NL", "KL")},
    "level3_pb": {name: "PB" for name in ("PH", "KH", "PS", "QH", "PC", "NC", "NL", "KL")},
    "share_drive": {"BP": "NB", "BN": "NB", "BC": "NB", "BS": "NB",
                    "AP": "PA", "AN": "PA", "AC": "PA", "AS": "PA"},
}

# switch and its cell
SWITCHES = {"MP1": "stack", "MP2": "stack", "MN2": "stack", "MN1": "stack",
            "NA": "share_down", "NB": "share_down", "PB": "share_up", "PA": "share_up"}

RATING = 3.3


class ModelError(ValueError):
    """A model input that can't be evaluated, with the quantity at fault."""


@dataclass(frozen=True)
class Point:
    """One characterised corner point."""
    name: str
    vdd: float
    passives: str
    delay: float
    devices: dict
    paths: dict

    @property
    def vddm(self):
        return self.vdd / 2

    @property
    def vddl(self):
        return 1.2 * self.vdd / 6.6


def points(devices):
    """Characterised points of a devices.json, keyed by name."""
    found = {}
    for name, corner in devices["points"].items():
        found[name] = Point(name, float(corner["vdd"]), corner["passives"],
                            float(devices["delay_line"][name]), devices["devices"][name],
                            devices["paths"][name])
    return found


def share(out, c_out, store, c_store, resistance, time):
    """Levels of out and the storage side after a resistive share lasting time."""
    if min(c_out, c_store, resistance) <= 0:
        raise ModelError(f"share: capacitances and resistance must be above 0 (c_out {c_out}, "
                         f"c_store {c_store}, resistance {resistance})")
    level = (c_out * out + c_store * store) / (c_out + c_store)
    series = c_out * c_store / (c_out + c_store)
    left = math.exp(-max(time, 0.0) / (resistance * series))
    end = level + (out - level) * left
    return end, store - c_out / c_store * (end - out)


def crossing(start, end, level, tau):
    """Time at which an exponential from start towards end crosses level, or None."""
    if (level - start) * (end - level) <= 0 or level == end:
        return None
    return tau * math.log((end - start) / (end - level))


def first_crossing(stages, level):
    """First time at which a chain of exponential stages crosses level.

    Each stage is (start time, duration, start value, end value, time constant).
    """
    for begins, lasts, start, end, tau in stages:
        found = crossing(start, end, level, tau)
        if found is not None and found <= lasts:
            return begins + found
    raise ModelError(f"out never crosses {level:.4g} V")


class Core:
    """Widths and capacitances of one design's unit and reference at one point."""

    def __init__(self, cells, design, point):
        self.cells = cells
        self.design = design
        self.point = point

    def device(self, cell, name):
        key = f"{self.design}_{cell}"
        try:
            return self.cells[key][name]
        except KeyError:
            raise ModelError(f"cells.{key}.{name} is missing") from None

    def width(self, cell, name):
        return self.device(cell, name)["w"] * 1e-6

    def _table(self, device):
        kind = "isolated_nmos" if device.get("isolated") else device["model"]
        return self.point.devices[kind]

    def gate(self, cell, name):
        device = self.device(cell, name)
        table = self._table(device)
        return (table["cg_on"] + table["cg_off"]) / 2 * 1e-15 * device["w"]

    def drain(self, cell, name):
        device = self.device(cell, name)
        return self._table(device)["cd_off"] * 1e-15 * device["w"]

    def capacitor(self, cell, name):
        device = self.device(cell, name)
        return mim_capacitance(device["w"], device["l"]) * PASSIVES[self.point.passives]

    def storage(self):
        cell = f"{self.design}_storage"
        return sum(self.capacitor("storage", name) for name in self.cells[cell])

    def pair(self, path, first, second):
        fit = self.point.paths[path]
        return fit["r_first"] * 1e-6 / first + fit["r_second"] * 1e-6 / second

    def pair_second(self, path, second):
        return self.point.paths[path]["r_second"] * 1e-6 / second

    def driver(self, kind, width):
        return self.point.paths[f"driver_{kind}"]["r"] * 1e-6 / width


def _net(charges, point):
    return (max(charges["vddh"], 0.0) * point.vdd + max(charges["vddm"], 0.0) * point.vddm
            + max(charges["vddl"], 0.0) * point.vddl)


def unit(core, timing, cp):
    """Steady cycle of the unit: levels, charge per rail, energy and edges."""
    point = core.point
    high, middle, low = point.vdd, point.vddm, point.vddl
    ns = 1e-9
    delay = point.delay

    # node capacitances
    c_out = (cp + core.drain("stack", "MP2") + core.drain("stack", "MN2")
             + core.drain("share_down", "NA") + core.drain("share_up", "PB"))
    c_y = core.drain("stack", "MP1") + core.drain("stack", "MP2") + core.drain("stack", "KY")
    c_x = core.drain("stack", "MN2") + core.drain("stack", "MN1") + core.drain("stack", "KX")
    c_m = (core.capacitor("share_down", "CM") + core.drain("share_down", "NA")
           + core.drain("share_down", "NB") + core.drain("share_down", "KM"))
    c_n = (core.capacitor("share_up", "CN") + core.drain("share_up", "PB")
           + core.drain("share_up", "PA") + core.drain("share_up", "KN"))
    c_store = core.storage() + core.drain("share_down", "NB") + core.drain("share_up", "PA")

    # path resistances
    width = core.width
    r_up = core.pair("share_up", width("share_up", "PA"), width("share_up", "PB"))
    r_down = core.pair("share_down", width("share_down", "NB"), width("share_down", "NA"))
    r_pull_up = core.pair("pull_up", width("stack", "MP1"), width("stack", "MP2"))
    r_pull_down = core.pair("pull_down", width("stack", "MN1"), width("stack", "MN2"))

    # share windows as the delay line scales them
    share_up = delay * timing["share_up"] * ns
    share_down = delay * (timing["share_down"] + timing["edge"] - 2 * timing["dead"]) * ns
    pull_up_at = delay * (timing["share_up"] + timing["dead"]) * ns
    pull_down_at = delay * (timing["share_down"] + timing["edge"] + timing["dead"]) * ns

    # x follows out up through MN2, y follows it down through MP2
    c_rising = c_out + c_x
    y_charge = c_y * max(0.0, high - middle - THRESHOLD_P)

    # NA conducts two dead times before NB, so out first shares with m alone
    lead_down = delay * 2 * timing["dead"] * ns
    r_na = core.pair_second("share_down", width("share_down", "NA"))
    out_late, m_late = share(high + y_charge / c_out, c_out, middle, c_m, r_na, lead_down)

    def cycle(start):
        su_store = c_store + c_n
        su_start = (c_store * start + c_n * middle) / su_store
        v2, after_up = share(0.0, c_rising, su_start, su_store, r_up, share_up)
        sd_store = c_store + c_m
        sd_start = (c_store * after_up + c_m * m_late) / sd_store
        v1, after_down = share(out_late, c_out, sd_start, sd_store, r_down, share_down)
        return v2, after_up, v1, after_down, su_start, sd_start

    # the cycle map is affine in s, so two evaluations give its fixed point
    zero = cycle(0.0)[3]
    slope = cycle(1.0)[3] - zero
    if not slope < 1:
        raise ModelError(f"point {point.name}: the share map does not settle (slope {slope:.4g})")
    settled = zero / (1 - slope)
    v2, after_up, v1, after_down, su_start, sd_start = cycle(settled)

    # charge per rail: stack
    vddh = c_out * (high - v2) + c_x * max(0.0, middle - THRESHOLD_N - v2) + c_y * (high - middle)
    vddm = c_x * min(THRESHOLD_N, middle) - c_y * THRESHOLD_P
    vddl = 0.0

    # midpoints of the share paths come back to VDDM
    vddm += c_n * (middle - after_up) + c_m * (middle - after_down)

    # switch gates and their drivers
    def driven(cell, names):
        return sum(core.drain(cell, name) for name in names)

    mp1 = core.gate("stack", "MP1") + driven("stack_drive", ("PP", "PN"))
    mn1 = core.gate("stack", "MN1") + driven("stack_drive", ("NP", "NN"))
    kx = core.gate("stack", "KX") + driven("stack_drive", ("XP", "XN"))
    ky = core.gate("stack", "KY") + driven("stack_drive", ("YP", "YN"))
    vddh += (mp1 + ky) * middle
    vddm += (mn1 + kx) * middle

    # three-level drivers: gate, h (VDDM..VDDH), l (0..VDDM), control nodes
    for cell, switch, km_or_kn, switch_cell in (("level3_na", "NA", "KM", "share_down"),
                                                ("level3_pb", "PB", "KN", "share_up")):
        gate = (core.gate(switch_cell, switch) + core.gate(cell, "QH") + core.gate(cell, "KL")
                + driven(cell, ("PC", "NC")))
        h = driven(cell, ("PH", "KH", "PS", "QH", "PC"))
        l_node = driven(cell, ("NC", "NL", "KL"))
        control_high = (core.gate(cell, "PH") + core.gate(cell, "PS") + core.gate(cell, "KH")
                        + driven(cell, ("HP", "HN", "KHP", "KHN")))
        control_mid = core.gate(cell, "PC") + driven(cell, ("CP", "CN"))
        control_low = core.gate(cell, "NL") + driven(cell, ("LP", "LN"))
        if switch == "NA":
            control_high += core.gate(switch_cell, km_or_kn)
        else:
            control_low += core.gate(switch_cell, km_or_kn)
        vddh += (gate + h + control_high) * middle
        vddm += (l_node + control_low) * middle
        if switch == "NA":
            vddm += gate * middle
        # the middle control swings VDDL..VDDM twice a cycle and discharges into VDDL
        vddm += 2 * control_mid * (middle - low)
        vddl -= 2 * control_mid * (middle - low)

    # NB and PA gates: up to VDDM, down through the vss sink, VDDL finishes either way
    lowest = middle
    for switch, cell, prefix in (("NB", "share_down", "B"), ("PA", "share_up", "A")):
        gate = core.gate(cell, switch) + driven("share_drive", (f"{prefix}P", f"{prefix}N",
                                                                f"{prefix}C"))
        vddm += gate * (middle - low)
        sink = (core.driver("nmos", width("share_drive", f"{prefix}C"))
                + core.driver("nmos", width("share_drive", f"{prefix}S")))
        # the sink source is high for one edge time longer than its pulse, counted at half level
        sunk = middle * math.exp(-(timing["sink_pulse"] + timing["edge"]) * ns / (sink * gate))
        vddl += gate * (low - sunk)
        lowest = min(lowest, sunk)

    charges = {"vddh": vddh, "vddm": vddm, "vddl": vddl}
    energy = _net(charges, point)

    # edges: the stages of each transition, timed from PA's and from NA's turn-on
    def series(first, second):
        return first * second / (first + second)

    su_store, sd_store = c_store + c_n, c_store + c_m
    rising = [
        (0.0, share_up, 0.0, su_store * su_start / (c_rising + su_store),
         r_up * series(c_rising, su_store)),
        (pull_up_at, math.inf, v2, high, r_pull_up * (c_out - core.drain("stack", "MP2"))),
    ]
    start_level = high + y_charge / c_out
    falling = [
        (0.0, lead_down, start_level, (c_out * start_level + c_m * middle) / (c_out + c_m),
         r_na * series(c_out, c_m)),
        (lead_down, share_down, out_late, (c_out * out_late + sd_store * sd_start) / (c_out + sd_store),
         r_down * series(c_out, sd_store)),
        (pull_down_at, math.inf, v1, 0.0, r_pull_down * (c_out - core.drain("stack", "MN2"))),
    ]
    rise = first_crossing(rising, 0.9 * high) - first_crossing(rising, 0.1 * high)
    fall = first_crossing(falling, 0.1 * high) - first_crossing(falling, 0.9 * high)

    return {
        "v1_v": v1, "v2_v": v2, "s_min_v": after_up, "s_max_v": after_down, "sunk_v": lowest,
        "charges": charges, "energy_j": energy,
        "rise_s": rise, "fall_s": fall,
        "c_out": c_out, "c_store": c_store,
    }


def reference(core, cp):
    """Cycle of the class-D reference: charge per rail, energy and edges."""
    point = core.point
    high, middle = point.vdd, point.vddm

    c_out = cp + core.drain("classd_stack", "MP2") + core.drain("classd_stack", "MN2")
    c_y = (core.drain("classd_stack", "MP1") + core.drain("classd_stack", "MP2")
           + core.drain("classd_stack", "KY"))
    c_x = (core.drain("classd_stack", "MN2") + core.drain("classd_stack", "MN1")
           + core.drain("classd_stack", "KX"))

    def driven(names):
        return sum(core.drain("stack_drive", name) for name in names)

    mp1 = core.gate("classd_stack", "MP1") + driven(("PP", "PN"))
    mn1 = core.gate("classd_stack", "MN1") + driven(("NP", "NN"))
    kx = core.gate("classd_stack", "KX") + driven(("XP", "XN"))
    ky = core.gate("classd_stack", "KY") + driven(("YP", "YN"))

    vddh = c_out * high + c_x * max(0.0, middle - THRESHOLD_N) + c_y * (high - middle)
    vddh += (mp1 + ky) * middle
    vddm = c_x * min(THRESHOLD_N, middle) - c_y * THRESHOLD_P + (mn1 + kx) * middle
    charges = {"vddh": vddh, "vddm": vddm, "vddl": 0.0}

    width = core.width
    r_up = core.pair("classd_pull_up", width("classd_stack", "MP1"), width("classd_stack", "MP2"))
    r_down = core.pair("classd_pull_down", width("classd_stack", "MN1"),
                       width("classd_stack", "MN2"))
    return {
        "charges": charges, "energy_j": _net(charges, point),
        "rise_s": r_up * (c_out - core.drain("classd_stack", "MP2")) * math.log(9),
        "fall_s": r_down * (c_out - core.drain("classd_stack", "MN2")) * math.log(9),
    }


def stack_release(core, timing, cp):
    """Time from MN1's gate edge until the stack alone has pulled out from VDDH to VDDM + |Vtp|.

    This is the output stack's own bench, a full class-D fall with no share
    first; below that level MP2 no longer passes charge from out into y.
    """
    point = core.point
    width = core.width
    resistance = core.pair("classd_pull_down", width("stack", "MN1"), width("stack", "MN2"))
    load = cp + core.drain("stack", "MP2")
    level = point.vddm + THRESHOLD_P
    return timing["edge"] * 1e-9 / 2 + resistance * load * math.log(point.vdd / level)


def predict(cells, design, timing, cp, point):
    """Figures of the unit against its reference at one point."""
    core = Core(cells, design, point)
    own = unit(core, timing, cp)
    other = reference(core, cp)
    shifters = SHIFTER_EDGE * SHIFTER_EDGES["unit"]
    reference_shifters = SHIFTER_EDGE * SHIFTER_EDGES["reference"]
    return {
        "power_ratio": own["energy_j"] / other["energy_j"],
        "power_ratio_shifters": (own["energy_j"] + shifters) / (other["energy_j"] + reference_shifters),
        "energy_pj": own["energy_j"] * 1e12,
        "ref_energy_pj": other["energy_j"] * 1e12,
        "rise_ns": own["rise_s"] * 1e9, "fall_ns": own["fall_s"] * 1e9,
        "ref_rise_ns": other["rise_s"] * 1e9, "ref_fall_ns": other["fall_s"] * 1e9,
        "v1_v": own["v1_v"], "v2_v": own["v2_v"],
        "s_min_v": own["s_min_v"], "s_max_v": own["s_max_v"], "sunk_v": own["sunk_v"],
        "vddh_net_pc": own["charges"]["vddh"] * 1e12,
        "vddm_net_pc": own["charges"]["vddm"] * 1e12,
        "vddl_net_pc": own["charges"]["vddl"] * 1e12,
        "ref_vddh_net_pc": other["charges"]["vddh"] * 1e12,
        "ref_vddm_net_pc": other["charges"]["vddm"] * 1e12,
        "stack_release_ns": stack_release(core, timing, cp) * 1e9,
    }
