"""Pulse bench of a power core and its class-D reference."""

import re
from dataclasses import dataclass
from pathlib import Path

from estack import spice
from estack.schematics import SHIFTED, flatten, shifted_net, templates

BENCHES = Path(__file__).resolve().parent.parent / "benches"
RAILS = {"vddh_u", "vddm_u", "vddl_u", "vddh_r", "vddm_r", "vddl_r", "vss"}
PERIODS = 4

# corner points of a design without a signoff configuration
POINTS = spice.POINTS
DELAY_LINE = re.compile(r"^(\.param\s.*\bdl=)\S+(.*)$", re.MULTILINE)

# delay-line scale, slowest and fastest the phase sources must hold for
DL_RANGE = (0.8, 1.4)

# Allow this much rounding in ns on an event time, so that a pulse of exactly one edge is still
# refused and an edge that ends exactly on the period is still kept.
ROUNDING = 1e-6

# edge of the 1.2 V phase sources in ns
SOURCE_EDGE = 0.1

# time in ns from the start of a run with 1.2 V sources to the core's first period, longer than
# any shifter's delay, so that no source edge falls before the start of the run
LEAD = 5.0

# the reference's keeper sources and the core inputs whose shifters they drive
REFERENCE_SOURCES = {"kxr_in": "kx_in", "kyr_in": "ky_in"}

# cap_cmim at cap_typ, per um2 of plate and per um of edge
MIM_AREA = 1.5e-15
MIM_EDGE = 40e-18


@dataclass(frozen=True)
class Event:
    """One edge of a phase source: its reference edge, offset in ns and new level."""
    edge: str
    offset: float
    high: bool


@dataclass(frozen=True)
class Phase:
    name: str
    low: str
    high: str
    starts_high: bool
    events: tuple


def phases(timing):
    """Phase sources of the bench, one period, offsets at tt in ns.

    Offsets count from the rising edge of the period (rise), from the start of
    share-down at half a period less one dead time (fall), or back from the
    next rising edge (next).
    """
    share_up = timing["share_up"]
    share_down = timing["share_down"]
    dead = timing["dead"]
    edge = timing["edge"]
    sink = timing["sink_pulse"]

    # hand-overs of the stack
    mp1_on = share_up + dead
    mn1_on = share_down + edge + dead
    ky_off = mp1_on + 0.15
    kx_off = mn1_on + 0.15
    reference = timing["reference_keeper_after"]

    def pulse(name, low, high, rise, fall):
        events = [Event(rise[0], rise[1], True), Event(fall[0], fall[1], False)]
        return Phase(name, low, high, False, tuple(events))

    table = [
        # stack switches and keepers
        pulse("p_in", "vm", "vh", ("rise", mp1_on), ("fall", 0.0)),
        Phase("n_in", "0", "vm", True, (Event("fall", mn1_on, False), Event("next", -0.7, True))),
        pulse("kx_in", "0", "vm", ("rise", mp1_on + timing["kx_after_mp1"]), ("fall", kx_off)),
        pulse("ky_in", "vm", "vh", ("rise", ky_off), ("fall", mn1_on + timing["ky_after_mn1"])),

        # share switches NB and PA, falling edges through the sinks
        pulse("nb_in", "vl", "vm", ("fall", 2 * dead), ("fall", share_down + edge)),
        pulse("nbs_in", "0", "vm", ("fall", 2 * dead), ("fall", 2 * dead + edge + sink)),
        pulse("pa_in", "vl", "vm", ("rise", 0.0), ("rise", share_up)),
        pulse("pas_in", "0", "vm", ("rise", 0.0), ("rise", edge + sink)),

        # three-level driver of NA, KM on its upper control
        # From VDDH, PS carries h and the gate to VDDM plus a threshold, PC's gate drops to VDDL
        # only then, and KH takes h the rest of the way after that, so h never leads the gate.
        pulse("na_sh_in", "vm", "vh", ("fall", 0.0), ("fall", share_down)),
        pulse("na_kh_in", "vm", "vh", ("fall", -0.7), ("fall", share_down + 0.8)),
        Phase("na_spc_in", "vl", "vm", False, (
            Event("rise", share_up + 0.3, True), Event("fall", -0.4, False),
            Event("fall", share_down + 0.55, True), Event("fall", share_down + 1.2, False))),
        pulse("na_sl_in", "0", "vm", ("rise", share_up + 0.5), ("fall", mn1_on + 0.6)),

        # three-level driver of PB, KN on its lower control
        pulse("pb_sh_in", "vm", "vh", ("rise", share_up + 1.0), ("fall", share_down + edge)),
        pulse("pb_kh_in", "vm", "vh", ("rise", share_up + 0.78), ("fall", share_down + edge + 0.7)),
        Phase("pb_spc_in", "vl", "vm", False, (
            Event("rise", share_up, True), Event("rise", share_up + 0.9, False),
            Event("fall", share_down + edge + 0.5, True), Event("next", -0.7, False))),
        Phase("pb_sl_in", "0", "vm", False, (Event("rise", share_up, True), Event("next", -0.7, False))),

        # reference keepers on taps of their own
        pulse("kxr_in", "0", "vm", ("rise", mp1_on + reference), ("fall", kx_off)),
        pulse("kyr_in", "vm", "vh", ("rise", ky_off), ("fall", mn1_on + reference)),
    ]
    return table


def shifter_of(phase):
    """The shifter cell kind behind a phase source."""
    return SHIFTED[REFERENCE_SOURCES.get(phase.name, phase.name)]


def source_delays(phase, delays):
    """The shifter's delay in ns at tt on a phase's rising and falling edge, from a sizing's
    shifter_delay table, or none where no table is given."""
    if delays is None:
        return {"rise": 0.0, "fall": 0.0}
    return delays[shifter_of(phase)]


def _shifter_path(phase, what):
    """A shifter's instance (xs_INPUT) or output net (INPUT_s) as the bench names it."""
    port = REFERENCE_SOURCES.get(phase.name, phase.name)
    cell = "xref." if phase.name in REFERENCE_SOURCES else "xunit."
    return cell + (f"xs_{port}" if what == "instance" else shifted_net(port))


def shifter_ic(table):
    """Initial levels of the shifters' latch nodes, each at its phase source's first level."""
    found = []
    for phase in table:
        cell = _shifter_path(phase, "instance")
        high = phase.starts_high
        found += [(f"{cell}.q", "vm" if high else "0"), (f"{cell}.qb", "0" if high else "vm")]
        if shifter_of(phase).startswith("shift_high"):
            found += [(f"{cell}.h", "vh" if high else "vm"), (f"{cell}.hb", "vm" if high else "vh")]
    return found


def _edge_time(event, period, half):
    base = {"rise": 0.0, "fall": half, "next": period}[event.edge]
    return base, event.offset


def pwl(phase, timing, periods=PERIODS, delays=None):
    """PWL points of one phase source over the run, with offsets scaled by dl.

    With a shifter delay table the source is a 1.2 V phase on 0..VDDL with edges of SOURCE_EDGE,
    each edge early by its shifter's delay at tt, so that the core input moves at the offset, and
    the core's periods start LEAD ns into the run.
    """
    period = timing["period"]
    half = period / 2 - timing["dead"]
    if delays is None:
        edge, low, high, lead = timing["edge"], phase.low, phase.high, 0.0
    else:
        edge, low, high, lead = SOURCE_EDGE, "0", "vl", LEAD
    shift = source_delays(phase, delays)
    start = high if phase.starts_high else low
    first, offset = _edge_time(phase.events[0], period, half)
    points = [] if first + offset == 0 and lead == 0 else [("0", start)]
    for index in range(periods):
        for event in phase.events:
            base, offset = _edge_time(event, period, half)
            before, after = (low, high) if event.high else (high, low)
            sign = "-" if offset < 0 else "+"
            delay = shift["rise" if event.high else "fall"]
            time = f"{lead + index * period + base:.10g}n{sign}dl*{abs(offset):.10g}n"
            if delay:
                time += f"-{delay:.10g}n"
            points.append((time, before))
            points.append((f"{time}+{edge:g}n", after))
    return points


def swing_middle(phase):
    """Middle of a phase source's swing, as an expression on the control block's vh, vm and vl."""
    return f"({phase.low} + {phase.high}) / 2"


def event_times(phase, timing, dl=1.0, delays=None):
    """Event times of a phase source in ns from the start of its period, at dl, each early by
    its shifter's delay where a delay table is given."""
    period = timing["period"]
    half = period / 2 - timing["dead"]
    shift = source_delays(phase, delays)
    times = []
    for event in phase.events:
        base, offset = _edge_time(event, period, half)
        times.append(base + dl * offset - shift["rise" if event.high else "fall"])
    return times


def _source_edge(timing, delays):
    return timing["edge"] if delays is None else SOURCE_EDGE


def clearance(phase, timing, dl):
    """Least room in ns at dl between one edge's end and the next edge or either end of the period.

    It is below zero where edges overlap or leave the period. It holds for the core-level sources,
    whose edges stay inside the period; order_fault checks the 1.2 V sources.
    """
    edge = timing["edge"]
    times = event_times(phase, timing, dl)
    gaps = [later - earlier - edge for earlier, later in zip(times, times[1:])]
    return min([times[0], timing["period"] - times[-1] - edge, *gaps])


def order_fault(phase, timing, dl, delays=None):
    """Why the edges of a phase source overlap or leave the period at dl, or None."""
    period = timing["period"]
    edge = _source_edge(timing, delays)
    times = event_times(phase, timing, dl, delays)
    shown = ", ".join(f"{time:.6g}" for time in times)
    gaps = [later - earlier for earlier, later in zip(times, times[1:])]
    if any(gap <= edge + ROUNDING for gap in gaps):
        return (f"phase {phase.name} at dl = {dl:g}: edges at {shown} ns overlap or are out of order, "
                f"the closest two starting {min(gaps):.6g} ns apart with edges of {edge:g} ns")
    if delays is not None:
        # An edge before the start of the period follows the last edge of the period before,
        # and the run starts LEAD ns early for it.
        wrapped = times[0] + period - times[-1]
        if wrapped <= edge + ROUNDING:
            return (f"phase {phase.name} at dl = {dl:g}: edges at {shown} ns overlap across the end "
                    f"of the period, the first starting {wrapped:.6g} ns after the last with edges "
                    f"of {edge:g} ns")
        if times[0] < -LEAD + ROUNDING:
            return (f"phase {phase.name} at dl = {dl:g}: edges at {shown} ns start more than the "
                    f"run's lead of {LEAD:g} ns before the period")
        return None
    if times[0] < -ROUNDING:
        return (f"phase {phase.name} at dl = {dl:g}: edges at {shown} ns leave the period, "
                f"the first {-times[0]:.6g} ns before its start")
    if times[-1] + edge > period + ROUNDING:
        return (f"phase {phase.name} at dl = {dl:g}: edges at {shown} ns leave the period, "
                f"the last ending {times[-1] + edge - period:.6g} ns after its end at {period:g} ns")
    return None


def _check_order(phase, timing, delays=None):
    """Refuse a phase source whose edges overlap or leave the period anywhere in DL_RANGE."""
    # Check both ends of the range only, because every event time is linear in dl.
    for dl in DL_RANGE:
        fault = order_fault(phase, timing, dl, delays)
        if fault:
            raise ValueError(fault)


def mim_capacitance(width, length):
    """cap_cmim at cap_typ in F, plate and edge, for a plate in um."""
    return MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)


def _storage(found, design):
    return sum(mim_capacitance(device.sizes["w"], device.sizes["l"])
               for device in found[f"{design}_storage"].devices)


def _wells(devices):
    """Devices grouped by a body net that is not a rail."""
    wells = {}
    for device in devices:
        body = device.nets["b"]
        if body in RAILS:
            continue
        wells.setdefault(body, []).append(device)
    return wells


def _figure_name(net):
    return "well_" + net.replace(".", "_") + "_v"


def stand_in(path, **values):
    """Text of a small deck that imports the bench's measurement macros."""
    path = Path(path)
    values.setdefault("figure", _figure_name)
    return templates(BENCHES, path.parent).get_template(path.name).render(**values)


def bench_ports(found, design):
    """Bench nets on the ports of the unit and of the reference."""
    unit = {port: port for port in found[design].ports}
    unit.update(out="out_u", vddh="vddh_u", vddm="vddm_u", vddl="vddl_u")
    reference = {port: port for port in found[f"{design}_classd"].ports}
    reference.update(out="out_r", vddh="vddh_r", vddm="vddm_r", kx_in="kxr_in", ky_in="kyr_in")
    if "vddl" in reference:
        reference.update(vddl="vddl_r")
    return unit, reference


def bench_devices(found, design):
    """MOS devices of the unit and of the reference, with the bench's names for their nets."""
    unit_ports, reference_ports = bench_ports(found, design)
    unit = flatten(design, found, "xunit", unit_ports)
    reference = flatten(f"{design}_classd", found, "xref", reference_ports)
    return ([device for device in unit if device.model != "cap_cmim"],
            [device for device in reference if device.model != "cap_cmim"])


def _capacitance(value):
    """A capacitance as a SPICE number and as text, such as 2.5p and 2.5 pF."""
    for scale, prefix in ((1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if value >= scale:
            break
    number = f"{value / scale:.6g}"
    return f"{number}{prefix}", f"{number} {prefix}F"


def bench(sizing, found, command, source, cp, periods=PERIODS):
    """The text of a design's pulse bench, with both cells on a load of cp farads."""
    design = sizing.design
    timing = sizing.timing
    # 1.2 V sources only where the unit has its shifters
    shifted = any(instance.name.startswith("xs_") for instance in found[design].instances)
    if shifted and sizing.shifter_delay is None:
        raise ValueError(f"{sizing.path}: shifter_delay is missing, so the 1.2 V sources of a unit "
                         "with level shifters can't be timed")
    delays = sizing.shifter_delay if shifted else None
    table = phases(timing)
    for phase in table:
        _check_order(phase, timing, delays)

    core_ports, reference_ports = bench_ports(found, design)
    unit, reference = bench_devices(found, design)

    period = timing["period"] * 1e-9
    load, load_text = _capacitance(cp)
    text = templates(BENCHES).get_template("pulse.sp.j2").render(
        command=command, source=source, design=design,
        unit_cell=design, classd=f"{design}_classd", core="xunit.xcore",
        core_pins=[core_ports[port] for port in found[design].ports],
        classd_pins=[reference_ports[port] for port in found[f"{design}_classd"].ports],
        phases=[(phase, pwl(phase, timing, periods, delays)) for phase in table],
        middle={phase.name: swing_middle(phase) for phase in table},
        shifted=shifted,
        driven={phase.name: _shifter_path(phase, "net") if shifted else phase.name for phase in table},
        shifter_ic=shifter_ic(table) if shifted else [],
        dl_range=DL_RANGE, lead=(LEAD if shifted else 0.0) * 1e-9,
        timing=timing, period=period, periods=periods, cp=cp,
        load=load, load_text=load_text,
        c1=_storage(found, design), initial_s=sizing.initial["s"],
        unit=unit, reference=reference,
        unit_wells=_wells(unit), reference_wells=_wells(reference),
        figure=_figure_name,
        hv_models=("sg13_hv_nmos", "sg13_hv_pmos"), lv_models=("sg13_lv_nmos", "sg13_lv_pmos"))
    return text


def job(label, deck, netlists, corner, dl=None):
    """A runner job of a pulse bench on schematic netlists, with dl set if given.

    The deck's own .param line sets dl after the runner's header, so a new
    value replaces the one on that line.
    """
    title, _, body = deck.partition("\n")
    if dl is not None:
        low, high = DL_RANGE
        if not low <= dl <= high:
            raise spice.SpiceError(f"dl = {dl:g} is outside {low:g} to {high:g}, the range the "
                                   "bench's phase sources are checked for")
        body, count = DELAY_LINE.subn(rf"\g<1>{dl:.12g}\g<2>", body)
        if count != 1:
            raise spice.SpiceError("the bench has no single .param line that sets dl")
    includes = [f".include {Path(path).resolve()}" for path in netlists]
    return spice.Job(label, "\n".join([title, *includes, body]), corner)
