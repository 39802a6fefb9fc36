"""Level-shifted pulse bench."""

import json
from pathlib import Path

import pytest

from estack import pulse, schematics
from estack.design import load_design
from estack.sizing import SHIFTER_KINDS, SizingError, load_sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "powering8m" / "sizing.json"
UNSHIFTED_SIZING = ROOT / "tests" / "cases" / "sizing" / "stim15m.json"
COMMAND = "estack schematics powering8m"
SOURCE = Path("designs/powering8m/sizing.json")
CP = load_design(ROOT / "designs" / "powering8m.toml").cp

PHASE_TIMING = {"period": 20.0, "dead": 0.5, "edge": 0.5}

# Rise and fall differ on every kind, and every kind differs from the others, so that a swapped
# edge or a wrong kind shows in the time strings.
DELAYS = {
    "shift_low": {"rise": 1.5, "fall": 0.25},
    "shift_mid": {"rise": 1.25, "fall": 0.5},
    "shift_low_wide": {"rise": 1.75, "fall": 0.75},
    "shift_high": {"rise": 2.0, "fall": 1.0},
    "shift_high_wide": {"rise": 2.25, "fall": 1.25},
}


def phase(name, *events, starts_high=False, low="0", high="vm"):
    return pulse.Phase(name, low, high, starts_high, tuple(pulse.Event(*event) for event in events))


@pytest.fixture(scope="module")
def sizing():
    return load_sizing(SIZING)


@pytest.fixture(scope="module")
def shifted(sizing):
    return schematics.blocks(sizing, shifted=True)


@pytest.fixture(scope="module")
def unshifted(sizing):
    return schematics.blocks(sizing)


def test_source_constants():
    print(f"SOURCE_EDGE {pulse.SOURCE_EDGE} ns, LEAD {pulse.LEAD} ns, {pulse.REFERENCE_SOURCES}")
    assert pulse.SOURCE_EDGE == 0.1
    assert pulse.LEAD == 5.0
    assert pulse.REFERENCE_SOURCES == {"kxr_in": "kx_in", "kyr_in": "ky_in"}


# pwl
# n_in starts high on a shift_low, kyr_in starts low on the reference's shift_high
@pytest.mark.parametrize("source, expected", [
    (phase("n_in", ("rise", 0.0, False), ("rise", 3.0, True), starts_high=True),
     [("0", "vl"), ("5n+dl*0n-0.25n", "vl"), ("5n+dl*0n-0.25n+0.1n", "0"),
      ("5n+dl*3n-1.5n", "0"), ("5n+dl*3n-1.5n+0.1n", "vl")]),
    (phase("kyr_in", ("rise", 2.0, True), ("fall", -1.0, False), low="vm", high="vh"),
     [("0", "0"), ("5n+dl*2n-2n", "0"), ("5n+dl*2n-2n+0.1n", "vl"),
      ("14.5n-dl*1n-1n", "vl"), ("14.5n-dl*1n-1n+0.1n", "0")]),
])
def test_pwl_with_delays_leads_and_moves_each_edge_early(source, expected):
    points = pulse.pwl(source, PHASE_TIMING, periods=1, delays=DELAYS)
    print(f"{source.name} on {pulse.shifter_of(source)}: {points}")
    assert points == expected


@pytest.mark.parametrize("source, expected", [
    (phase("n_in", ("rise", 0.0, False), ("rise", 3.0, True), starts_high=True),
     [("0n+dl*0n", "vm"), ("0n+dl*0n+0.5n", "0"), ("0n+dl*3n", "0"), ("0n+dl*3n+0.5n", "vm")]),
    (phase("kyr_in", ("rise", 2.0, True), ("fall", -1.0, False), low="vm", high="vh"),
     [("0", "vm"), ("0n+dl*2n", "vm"), ("0n+dl*2n+0.5n", "vh"),
      ("9.5n-dl*1n", "vh"), ("9.5n-dl*1n+0.5n", "vm")]),
])
def test_pwl_without_delays_is_unchanged(source, expected):
    points = pulse.pwl(source, PHASE_TIMING, periods=1)
    print(f"{source.name} without a delay table: {points}")
    assert points == expected


# order_fault
# kx_in rises at -1.5 ns after its shift_low delay, so the wrap-around limit falls at next - 1.35
@pytest.mark.parametrize("label, source, says", [
    ("wrap_inside", phase("kx_in", ("rise", 0.0, True), ("next", -1.36, False)), None),
    ("wrap_past", phase("kx_in", ("rise", 0.0, True), ("next", -1.34, False)), "across the end of the period"),
    ("lead_inside", phase("kx_in", ("fall", -12.99, True), ("fall", 1.0, False)), None),
    ("lead_past", phase("kx_in", ("fall", -13.01, True), ("fall", 1.0, False)), "lead of 5 ns"),
])
def test_order_fault_with_delays_at_the_wrap_and_the_lead(label, source, says):
    times = pulse.event_times(source, PHASE_TIMING, 1.0, DELAYS)
    wrapped = times[0] + PHASE_TIMING["period"] - times[-1]
    fault = pulse.order_fault(source, PHASE_TIMING, 1.0, DELAYS)
    print(f"{label}: edges at {times} ns, wrapped gap {wrapped:.4g} ns "
          f"against {pulse.SOURCE_EDGE} ns, first edge against -{pulse.LEAD} ns: {fault}")
    if says is None:
        assert fault is None
    else:
        assert fault.startswith("phase kx_in at dl = 1: ")
        assert says in fault


# shifter_ic
def test_shifter_ic_follows_each_first_level():
    table = [
        phase("n_in", ("fall", 1.0, False), ("next", -0.7, True), starts_high=True),
        phase("p_in", ("rise", 1.0, True), ("fall", 0.0, False), low="vm", high="vh"),
        phase("kxr_in", ("rise", 1.0, True), ("fall", 1.0, False)),
        phase("kyr_in", ("fall", 1.0, False), ("next", -1.0, True), starts_high=True, low="vm", high="vh"),
    ]
    found = pulse.shifter_ic(table)
    print(found)
    assert found == [
        ("xunit.xs_n_in.q", "vm"), ("xunit.xs_n_in.qb", "0"),
        ("xunit.xs_p_in.q", "0"), ("xunit.xs_p_in.qb", "vm"),
        ("xunit.xs_p_in.h", "vm"), ("xunit.xs_p_in.hb", "vh"),
        ("xref.xs_kx_in.q", "0"), ("xref.xs_kx_in.qb", "vm"),
        ("xref.xs_ky_in.q", "vm"), ("xref.xs_ky_in.qb", "0"),
        ("xref.xs_ky_in.h", "vh"), ("xref.xs_ky_in.hb", "vm"),
    ]


# sizing shifter_delay
def _edited(tmp_path, change):
    data = json.loads(SIZING.read_text())
    change(data["shifter_delay"])
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("label, change, says", [
    ("missing_kind", lambda table: table.pop("shift_mid"), "(shift_mid is missing)"),
    ("extra_kind", lambda table: table.update(shift_top={"rise": 1.0, "fall": 1.0}),
     "(shift_top is not a shifter kind)"),
    ("extra_edge", lambda table: table["shift_low"].update(typical=1.0),
     "shifter_delay.shift_low.typical is not a key (rise, fall)"),
    ("zero_delay", lambda table: table["shift_high"].update(fall=0),
     "shifter_delay.shift_high.fall = 0 is out of range"),
    ("delay_as_text", lambda table: table["shift_low"].update(rise="1.28"),
     "shifter_delay.shift_low.rise must be a number"),
])
def test_bad_shifter_delay_is_refused(tmp_path, label, change, says):
    path = _edited(tmp_path, change)
    with pytest.raises(SizingError) as error:
        load_sizing(path)
    print(f"{label}: {error.value}")
    assert str(error.value).startswith(f"{path}: ")
    assert says in str(error.value)


def test_shifter_delay_loads_as_floats(tmp_path):
    path = _edited(tmp_path, lambda table: table["shift_low"].update(rise=2))
    delays = load_sizing(path).shifter_delay
    print(delays)
    assert set(delays) == set(SHIFTER_KINDS)
    assert delays["shift_low"] == {"rise": 2.0, "fall": 0.73}
    assert all(type(value) is float for edges in delays.values() for value in edges.values())


def test_sizing_without_shifter_delay_has_none():
    delays = load_sizing(UNSHIFTED_SIZING).shifter_delay
    print(f"{UNSHIFTED_SIZING.name}: shifter_delay {delays}")
    assert delays is None


# blocks
def test_unshifted_blocks_hold_the_core_only(unshifted):
    unit = unshifted["powering8m"]
    reference = unshifted["powering8m_classd"]
    print(f"unit {[instance.name for instance in unit.instances]}, reference ports {reference.ports}")
    assert [instance.name for instance in unit.instances] == ["xcore"]
    assert "vddl" not in reference.ports
    assert not any(instance.name.startswith("xs_") for instance in reference.instances)


def test_shifted_blocks_put_a_shifter_on_every_input(shifted):
    unit = shifted["powering8m"]
    reference = shifted["powering8m_classd"]
    print(f"unit {[instance.name for instance in unit.instances]}")
    print(f"reference {[instance.name for instance in reference.instances]}, ports {reference.ports}")
    assert [instance.name for instance in unit.instances] == (
        ["xcore"] + [f"xs_{port}" for port in schematics.CORE_INPUTS])
    for instance in unit.instances[1:]:
        port = instance.name[3:]
        assert instance.cell == f"powering8m_{schematics.SHIFTED[port]}"
        assert instance.pins["in"] == port
        assert instance.pins["out"] == schematics.shifted_net(port)
    core = unit.instances[0]
    assert all(core.pins[port] == f"{port}_s" for port in schematics.CORE_INPUTS)

    shifters = [instance for instance in reference.instances if instance.name.startswith("xs_")]
    assert [instance.name for instance in shifters] == ["xs_p_in", "xs_n_in", "xs_kx_in", "xs_ky_in"]
    assert "vddl" in reference.ports
    assert set(schematics.SHIFTERS) == set(SHIFTER_KINDS)


def test_sizing_without_shifter_cells_gets_no_shifter_blocks():
    sizing = load_sizing(UNSHIFTED_SIZING)
    found = schematics.blocks(sizing)
    print(f"{UNSHIFTED_SIZING.name}: {sorted(found)}")
    assert not any(name.startswith("stim15m_shift") for name in found)
    with pytest.raises(SizingError) as error:
        schematics.blocks(sizing, shifted=True)
    print(error.value)
    assert f"{UNSHIFTED_SIZING}: cells.stim15m_shift_low is missing" in str(error.value)


@pytest.mark.parametrize("shifted_blocks", [False, True])
def test_sizing_with_some_shifter_cells_is_refused(tmp_path, shifted_blocks):
    data = json.loads(SIZING.read_text())
    data["cells"].pop("powering8m_shift_mid")
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(SizingError) as error:
        schematics.blocks(load_sizing(path), shifted=shifted_blocks)
    print(f"shifted={shifted_blocks}: {error.value}")
    assert f"{path}: cells.powering8m_shift_mid is missing" in str(error.value)


# bench
def _source_levels(text, name):
    lines = text.splitlines()
    start = lines.index(f"v{name} {name} 0 pwl(") + 1
    end = lines.index("+ )", start)
    return {line.split()[-1] for line in lines[start:end]}


def _initial_conditions(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".ic "))
    block = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+ "):
            break
        block.append(line)
    return "\n".join(block)


def test_bench_on_shifted_blocks_drives_from_1_2_v(sizing, shifted):
    text = pulse.bench(sizing, shifted, COMMAND, SOURCE, CP)
    initial = _initial_conditions(text)
    print(f"bench of {len(text.splitlines())} lines, .ic block of {len(initial.splitlines())} lines")
    assert "\nvlr vddl_r 0 {vl}\n" in text
    assert "v(xunit.xs_p_in.h)={vm}" in initial
    assert "v(xunit.xs_p_in.hb)={vh}" in initial

    for source in pulse.phases(sizing.timing):
        levels = _source_levels(text, source.name)
        print(f"{source.name}: levels {sorted(levels)}")
        assert levels == {"{0}", "{vl}"}
        assert f"print ls_{source.name}_rise_ns ls_{source.name}_fall_ns" in text
    assert "print ls_delay_ns" in text
    assert "print lv_vgs_max_v lv_vds_max_v lv_vgb_max_v" in text


def test_bench_on_unshifted_blocks_has_no_1_2_v_parts(sizing, unshifted):
    text = pulse.bench(sizing, unshifted, COMMAND, SOURCE, CP)
    for absent in ("vlr", "ls_delay_ns", "lv_vgs_max_v", "xs_"):
        print(f"unshifted bench holds {absent}: {absent in text}")
        assert absent not in text
    assert _source_levels(text, "p_in") == {"{vm}", "{vh}"}
