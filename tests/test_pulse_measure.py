"""Pulse bench measurements on stand-in decks."""

import re
from pathlib import Path

import pytest

from estack import pulse, spice
from estack.design import load_design
from estack.schematics import FlatDevice, blocks, flatten
from estack.sizing import load_sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pulse"
SIZING = ROOT / "designs" / "powering8m" / "sizing.json"

RAIL_FIGURES = ("net_pc", "drawn_pc", "return_pc", "uj")
RAILS = ("charge", "back", "pulse", "cut", "above", "below")

# crowbar stand-in load, 2.5 pF at 2 V
CROWBAR_FULL_PC = 5.0


def run_case(folder, template, label, expect=(), **values):
    deck = pulse.stand_in(CASES / template, **values)
    return spice.run(spice.Job(label, deck, expect=tuple(expect)), folder)


def worst_at(log, what):
    match = re.search(rf"worst {what} at (\S+)", log)
    assert match, f"no line naming the worst {what}"
    return match.group(1)


def nmos(path, d, s, b, g="g"):
    return FlatDevice(path, "sg13_hv_nmos", {}, {"d": d, "g": g, "s": s, "b": b})


def pmos(path, d, s, b, g="g"):
    return FlatDevice(path, "sg13_hv_pmos", {}, {"d": d, "g": g, "s": s, "b": b})


# rail charge per cycle
@pytest.fixture(scope="module")
def rails(tmp_path_factory):
    print("rail stand-in, six rails over a 10 ns window")
    expect = [f"{rail}_{figure}" for rail in RAILS for figure in RAIL_FIGURES]
    result = run_case(tmp_path_factory.mktemp("rails"), "rails.sp.j2", "rails",
                      expect + ["drawing_uw", "returning_uw"], start="0", stop="10e-9", saved=[])
    return result.figures


def test_rail_into_a_capacitor_draws_c_dv(rails):
    print(f"2 V into 1 pF: net {rails['charge_net_pc']:.4f} pC, drawn {rails['charge_drawn_pc']:.4f} pC")
    assert rails["charge_net_pc"] == pytest.approx(2.0, rel=0.01)
    assert rails["charge_drawn_pc"] == pytest.approx(2.0, rel=0.01)
    assert rails["charge_return_pc"] == 0
    assert rails["charge_uj"] == pytest.approx(2e-12 * 2 * 1e6, rel=0.01)


def test_rail_that_takes_charge_back(rails):
    print(f"1 pF from 3 V down to a 1 V rail: net {rails['back_net_pc']:.4f} pC, "
          f"return {rails['back_return_pc']:.4f} pC")
    assert rails["back_net_pc"] == pytest.approx(-2.0, rel=0.01)
    assert rails["back_drawn_pc"] == pytest.approx(0, abs=1e-4)
    assert rails["back_return_pc"] == pytest.approx(2.0, rel=0.01)
    assert rails["back_uj"] == 0


def test_rail_with_pulses_out_and_back(rails):
    print(f"2 pC out, 1 pC back: net {rails['pulse_net_pc']:.4f} pC, "
          f"drawn {rails['pulse_drawn_pc']:.4f} pC")
    assert rails["pulse_net_pc"] == pytest.approx(1.0, rel=0.01)
    assert rails["pulse_drawn_pc"] == pytest.approx(2.0, rel=0.01)
    assert rails["pulse_return_pc"] == 0
    assert rails["pulse_uj"] == pytest.approx(1e-12 * 3 * 1e6, rel=0.01)


def test_window_end_cuts_a_pulse(rails):
    print(f"0.2 mA pulse cut at 10 ns: net {rails['cut_net_pc']:.4f} pC")

    # ramp of 0.1 ns to 0.2 mA at 9 ns, then flat until the window closes
    assert rails["cut_net_pc"] == pytest.approx(0.2 * 0.05 + 0.2 * 0.9, rel=0.01)
    assert rails["cut_drawn_pc"] == pytest.approx(0.19, rel=0.01)


def test_net_charge_just_above_zero(rails):
    print(f"2 pC out, 1.99 pC back: net {rails['above_net_pc']:.6f} pC, "
          f"return {rails['above_return_pc']:.6f} pC")
    assert rails["above_net_pc"] == pytest.approx(0.01, abs=1e-4)
    assert rails["above_drawn_pc"] == pytest.approx(2.0, rel=0.01)
    assert rails["above_return_pc"] == 0
    assert rails["above_uj"] == pytest.approx(0.01e-12 * 1 * 1e6, rel=0.01)


def test_net_charge_just_below_zero(rails):
    print(f"1.99 pC out, 2 pC back: net {rails['below_net_pc']:.6f} pC, "
          f"return {rails['below_return_pc']:.6f} pC")
    assert rails["below_net_pc"] == pytest.approx(-0.01, abs=1e-4)
    assert rails["below_drawn_pc"] == pytest.approx(1.99, rel=0.01)
    assert rails["below_return_pc"] == pytest.approx(0.01, abs=1e-4)
    assert rails["below_uj"] == 0


def test_power_sums_the_rails_over_the_period(rails):
    print(f"power over 10 ns: drawing {rails['drawing_uw']:.2f} uW, returning {rails['returning_uw']:.2f} uW")

    # 2 pC at 2 V, 1 pC at 3 V and 0.01 pC at 1 V in 10 ns
    assert rails["drawing_uw"] == pytest.approx((4e-12 + 3e-12 + 0.01e-12) / 10e-9 * 1e6, rel=0.01)
    assert rails["returning_uw"] == 0


# crowbar
# The overlap is the sink's ramp, its flat top until 3 ns, its level until the source falls
# through 0.5 mA at 3.05 ns, and the source's tail. The dropping mask keeps 1 ns to 2 ns.
@pytest.mark.parametrize("label, source, sinks, hand_pc", [
    ("source_smaller", "i(vsmall)", [("i(vone)", "on", "z")], 0.8),
    ("sink_smaller", "i(vone)", [("i(vlow)", "on", "z")], 0.6),
    ("ammeter_turned", "i(vrev)", [("i(vlow)", "on", "z")], 0.6),
    ("overlap", "i(vone)", [("i(vlate)", "on", "z")], 0.025 + 0.45 + 0.025 + 0.0125),
    ("sinks_add", "i(vone)", [("i(vlow)", "on", "z"), ("i(vsmall)", "on", "z")], 1.4),
    ("masked_beside", "i(vone)", [("i(vlow)", "on", "z"), ("i(vmid)", "z", "on")], 0.6),
    ("masked_only", "i(vone)", [("i(vmid)", "z", "on")], 0.0),
    ("mask_drops", "i(vone)", [("i(vmid)", "drop", "z")], 0.025 + 0.45),
])
def test_crowbar_against_hand_value(tmp_path, label, source, sinks, hand_pc):
    figures = run_case(tmp_path, "crowbar.sp.j2", label, ("crowbar_pc", "crowbar_pct"),
                       source=source, sinks=sinks, saved=[]).figures
    print(f"crowbar {label}: {figures['crowbar_pc']:.5f} pC against {hand_pc:.5f} pC by hand, "
          f"{figures['crowbar_pct']:.3f} %")
    assert figures["crowbar_pc"] == pytest.approx(hand_pc, rel=0.01, abs=1e-6)
    assert figures["crowbar_pct"] == pytest.approx(100 * hand_pc / CROWBAR_FULL_PC, rel=0.01, abs=1e-5)


def test_crowbar_mask_cuts_reverse_conduction_of_a_kit_nmos(tmp_path):
    figures = run_case(tmp_path, "crowbar_mos.sp.j2", "crowbar_mos",
                       ("ids_forward", "ids_reverse", "drain_forward", "drain_reverse",
                        "forward_pc", "both_pc", "masked_pc", "unmasked_pc")).figures
    print(f"sg13_hv_nmos ids {figures['ids_forward']:.4e} A forward, {figures['ids_reverse']:.4e} A reverse; "
          f"drain current {figures['drain_forward']:.4e} A and {figures['drain_reverse']:.4e} A")
    print(f"crowbar with the mask {figures['masked_pc']:.4f} pC against {figures['forward_pc']:.4f} pC "
          f"forward, without it {figures['unmasked_pc']:.4f} pC against {figures['both_pc']:.4f} pC")

    # ids keeps its sign while the drain current turns round
    assert figures["drain_forward"] > 0 > figures["drain_reverse"]
    assert figures["ids_forward"] == pytest.approx(figures["drain_forward"], rel=0.01)
    assert figures["ids_reverse"] == pytest.approx(-figures["drain_reverse"], rel=0.01)

    assert figures["masked_pc"] == pytest.approx(figures["forward_pc"], rel=0.01)
    assert figures["unmasked_pc"] == pytest.approx(figures["both_pc"], rel=0.01)
    assert figures["unmasked_pc"] > 1.5 * figures["masked_pc"]


# charge on C1
@pytest.mark.parametrize("label, node, first, second, hand_pct", [
    ("rising", "up", "2e-9", "4e-9", 5.0),
    ("falling", "down", "2e-9", "4e-9", 5.0),
    ("times_swapped", "up", "4e-9", "2e-9", 5.0),
    ("past_the_ramp", "up", "1.5e-9", "5.5e-9", 8.75),
])
def test_settle_against_hand_value(tmp_path, label, node, first, second, hand_pct):
    figures = run_case(tmp_path, "settle.sp.j2", label, ("settle_pct", "rail_net_pc"),
                       node=node, first=first, second=second, delivered="rail_net_pc").figures
    print(f"settle {label}: {figures['settle_pct']:.4f} % against {hand_pct} % by hand, "
          f"rail {figures['rail_net_pc']:.4f} pC")

    # 10 pF times the step of the node, over 20 pC from the rail
    assert figures["rail_net_pc"] == pytest.approx(20.0, rel=0.01)
    assert figures["settle_pct"] == pytest.approx(hand_pct, rel=0.01)


# node at the crossing of a phase source
CROSSING_TIMING = {"period": 20.0, "dead": 0.5, "edge": 0.5}
CROSSING_HALF = 9.5
CROSSING_PHASES = {
    "p_in": pulse.Phase("p_in", "vm", "vh", False, (
        pulse.Event("rise", 3.0, True), pulse.Event("fall", 1.0, False))),
    "kx_in": pulse.Phase("kx_in", "0", "vm", False, (
        pulse.Event("rise", 4.0, True), pulse.Event("fall", 0.5, False))),
    "ky_in": pulse.Phase("ky_in", "vm", "vh", False, (
        pulse.Event("rise", 2.0, True), pulse.Event("fall", 2.0, False))),
    "twice": pulse.Phase("twice", "vm", "vh", False, (
        pulse.Event("rise", 2.0, True), pulse.Event("rise", 4.0, False),
        pulse.Event("fall", 0.0, True), pulse.Event("fall", 2.0, False))),
}


def node_at_crossing(folder, label, dl, source, node, edge, level=None, start="0", stop="20e-9"):
    phases = [(phase, pulse.pwl(phase, CROSSING_TIMING, periods=1)) for phase in CROSSING_PHASES.values()]
    if level is None:
        level = pulse.swing_middle(CROSSING_PHASES[source])
    deck = pulse.stand_in(CASES / "crossing.sp.j2", phases=phases, source=source, node=node,
                          level=level, edge=edge, start=start, stop=stop)
    job = spice.Job(label, deck, params={"dl": dl}, expect=("value_v", "value_v_at_s"))
    return spice.run(job, folder)


def test_crossing_phases_hold_over_the_dl_range():
    for phase in CROSSING_PHASES.values():
        pulse._check_order(phase, CROSSING_TIMING)


# The edge lasts 0.5 ns at every dl, so each source is at the middle of its swing 0.25 ns into
# its edge. up reads the instant in ns as volts and down reads 20 V less that.
@pytest.mark.parametrize("dl", pulse.DL_RANGE)
@pytest.mark.parametrize("label, source, edge, node, instant_ns", [
    ("p_in_rising", "p_in", "rise", "up", lambda dl: 3.0 * dl + 0.25),
    ("kx_in_rising", "kx_in", "rise", "up", lambda dl: 4.0 * dl + 0.25),
    ("ky_in_falling", "ky_in", "fall", "down", lambda dl: CROSSING_HALF + 2.0 * dl + 0.25),
    ("first_rise_on_a_rising_node", "twice", "rise", "up", lambda dl: 2.0 * dl + 0.25),
    ("first_rise_on_a_falling_node", "twice", "rise", "down", lambda dl: 2.0 * dl + 0.25),
    ("first_fall_on_a_rising_node", "twice", "fall", "up", lambda dl: 4.0 * dl + 0.25),
    ("first_fall_on_a_falling_node", "twice", "fall", "down", lambda dl: 4.0 * dl + 0.25),
])
def test_node_at_crossing_against_hand_value(tmp_path, dl, label, source, edge, node, instant_ns):
    figures = node_at_crossing(tmp_path, label, dl, source, node, edge).figures
    hand_ns = instant_ns(dl)
    hand_v = hand_ns if node == "up" else 20.0 - hand_ns
    print(f"{label} at dl = {dl:g}: {source} {edge}s through the middle at "
          f"{figures['value_v_at_s'] * 1e9:.4f} ns against {hand_ns:.4f} ns, {node} "
          f"{figures['value_v']:.4f} V against {hand_v:.4f} V by hand")
    assert figures["value_v_at_s"] == pytest.approx(hand_ns * 1e-9, abs=1e-12)
    assert figures["value_v"] == pytest.approx(hand_v, abs=1e-3)


def test_window_start_skips_an_earlier_crossing(tmp_path):
    figures = node_at_crossing(tmp_path, "second_rise", 1.0, "twice", "up", "rise", start="5e-9").figures
    print(f"twice rises through the middle after 5 ns at {figures['value_v_at_s'] * 1e9:.4f} ns, "
          f"up {figures['value_v']:.4f} V")

    # the second pulse starts on the falling edge of the period, which dl does not move
    assert figures["value_v_at_s"] == pytest.approx((CROSSING_HALF + 0.25) * 1e-9, abs=1e-12)
    assert figures["value_v"] == pytest.approx(CROSSING_HALF + 0.25, abs=1e-3)


@pytest.mark.parametrize("dl", pulse.DL_RANGE)
@pytest.mark.parametrize("label, source, edge, level, start, says", [
    ("held_source", "flat", "rise", "(vm + vh) / 2", "0", "flat does not rise through 3"),
    ("level_past_the_swing", "kx_in", "rise", "(vm + vh) / 2", "0", "kx_in does not rise through 3"),
    ("crossing_before_the_window", "p_in", "rise", None, "5e-9", "p_in does not rise through 3"),
    ("missing_source", "nosuch", "fall", "(vm + vh) / 2", "0", "nosuch does not fall through 3"),
])
def test_missing_crossing_fails(tmp_path, dl, label, source, edge, level, start, says):
    print(f"{source} with no {edge} in the window at dl = {dl:g}, {label}")
    with pytest.raises(spice.SpiceError) as error:
        node_at_crossing(tmp_path, label, dl, source, "up", edge, level=level, start=start)
    log = (tmp_path / label / "run.log").read_text()
    reported = next((line for line in log.splitlines() if line.startswith("Error: " + source)), None)
    print(f"refused: {error.value}")
    print(f"deck: {reported}")
    assert reported and says in reported
    assert "value_v = " not in log


def test_node_missing_at_the_crossing_fails(tmp_path):
    with pytest.raises(spice.SpiceError) as error:
        node_at_crossing(tmp_path, "missing_node", 1.0, "p_in", "nosuch", "rise")
    print(f"refused: {error.value}")


# dl read back by the deck
@pytest.mark.parametrize("dl, inside", [
    (0.8, True), (0.801, True), (0.799, False),
    (1.4, True), (1.399, True), (1.401, False),
    (1.291, True), (1.0, True),
])
def test_deck_checks_dl_at_run_time(tmp_path, dl, inside):
    low, high = (f"{end:g}" for end in pulse.DL_RANGE)
    label = f"dl_{dl:g}"
    print(f"dl = {dl:g} set after the deck, range {low} to {high}")
    if inside:
        result = run_case(tmp_path, "delay_line.sp.j2", label, ("dl_v",), dl=dl, low=low, high=high)
        print(f"read back as {result.figures['dl_v']:.9g}")
        assert result.figures["dl_v"] == pytest.approx(dl, rel=1e-9)
        return
    with pytest.raises(spice.SpiceError, match=rf"Error: dl = {dl:g} is outside {low} to {high}") as error:
        run_case(tmp_path, "delay_line.sp.j2", label, ("dl_v",), dl=dl, low=low, high=high)
    print(f"refused: {error.value}")


# well forward bias
WELL_NMOS = nmos("xunit.xn1", d="nd", s="ns", b="pw")
WELL_NMOS_SOURCE = nmos("xunit.xn2", d="ns", s="nt", b="pw")
WELL_PMOS = pmos("xunit.xp1", d="pd", s="ps", b="nw")
WELL_REVERSE = nmos("xunit.xr", d="ra", s="rb", b="rw")


def wells_of(tmp_path, label, wells, prefix=""):
    expect = [f"{prefix}well_forward_v"] + [pulse._figure_name(body) for body in wells]
    result = run_case(tmp_path, "wells.sp.j2", label, expect, wells=wells, prefix=prefix)
    at = worst_at(result.log, "forward-biased well")
    shown = ", ".join(f"{body} {result.figures[pulse._figure_name(body)]:.3f} V" for body in wells)
    print(f"wells {label}: {shown}; worst {result.figures[f'{prefix}well_forward_v']:.3f} V at {at}")
    return result.figures, at


@pytest.mark.parametrize("label, devices, hand_v", [
    ("nmos_drain", [WELL_NMOS], 0.2),
    ("nmos_source_of_second_device", [WELL_NMOS, WELL_NMOS_SOURCE], 0.3),
    ("nmos_source_of_first_device", [WELL_NMOS_SOURCE, WELL_NMOS], 0.3),
])
def test_nmos_well_takes_body_over_diffusion(tmp_path, label, devices, hand_v):
    figures, at = wells_of(tmp_path, label, {"pw": devices})
    assert figures["well_pw_v"] == pytest.approx(hand_v, abs=1e-6)
    assert figures["well_forward_v"] == pytest.approx(hand_v, abs=1e-6)
    assert at == "pw"


def test_pmos_well_takes_diffusion_over_body(tmp_path):
    figures, at = wells_of(tmp_path, "pmos", {"nw": [WELL_PMOS]})

    # the NMOS sense would read 3 V - 1 V = 2 V here
    assert figures["well_nw_v"] == pytest.approx(0.5, abs=1e-6)
    assert at == "nw"


@pytest.mark.parametrize("order", ["worst_last", "worst_first"])
def test_worst_of_two_wells(tmp_path, order):
    wells = {"pw": [WELL_NMOS, WELL_NMOS_SOURCE], "nw": [WELL_PMOS]}
    if order == "worst_first":
        wells = dict(reversed(wells.items()))
    figures, at = wells_of(tmp_path, order, wells, prefix="ref_")
    assert figures["well_pw_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["well_nw_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["ref_well_forward_v"] == pytest.approx(0.5, abs=1e-6)
    assert at == "nw"


@pytest.mark.parametrize("order", ["reverse_first", "reverse_last"])
def test_reverse_biased_well_reads_its_margin(tmp_path, order):
    wells = {"rw": [WELL_REVERSE], "pw": [WELL_NMOS]}
    if order == "reverse_last":
        wells = dict(reversed(wells.items()))
    figures, at = wells_of(tmp_path, order, wells)

    # body at 0 V under diffusions at 2 V and 1.5 V
    assert figures["well_rw_v"] == pytest.approx(-1.5, abs=1e-6)
    assert figures["well_forward_v"] == pytest.approx(0.2, abs=1e-6)
    assert at == "pw"


def test_only_reverse_biased_wells(tmp_path):
    figures, at = wells_of(tmp_path, "reverse_only", {"rw": [WELL_REVERSE]})
    assert figures["well_forward_v"] == pytest.approx(-1.5, abs=1e-6)
    assert at == "rw"


# device voltages
DEVICE_BIG = FlatDevice("xunit.xbig", "sg13_hv_nmos", {}, {"d": "dh", "g": "gh", "s": "z", "b": "bh"})
DEVICE_SMALL = FlatDevice("xunit.xsmall", "sg13_hv_pmos", {}, {"d": "dl", "g": "gl", "s": "z", "b": "z"})
DEVICE_BULK = FlatDevice("xunit.xbulk", "sg13_hv_nmos", {}, {"d": "z", "g": "gk", "s": "gk", "b": "bk"})


def device_voltages(tmp_path, label, devices, prefix=""):
    names = [f"{prefix}vgs_max_v", f"{prefix}vds_max_v", f"{prefix}vgb_max_v"]
    result = run_case(tmp_path, "devices.sp.j2", label, names, devices=devices, prefix=prefix)
    at = {what: worst_at(result.log, what) for what in ("gate voltage", "drain voltage", "bulk voltage")}
    values = [result.figures[name] for name in names]
    print(f"devices {label}: gate {values[0]:.3f} V at {at['gate voltage']}, "
          f"drain {values[1]:.3f} V at {at['drain voltage']}, bulk {values[2]:.3f} V at {at['bulk voltage']}")
    return values, at


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_device_voltage(tmp_path, order):
    devices = [DEVICE_BIG, DEVICE_SMALL]
    if order == "worst_last":
        devices.reverse()
    (gate, drain, bulk), at = device_voltages(tmp_path, order, devices)

    # the big device's gate figure comes from Vgd, 6 V against 4.5 V of Vgs
    assert gate == pytest.approx(6.0, abs=1e-6)
    assert drain == pytest.approx(6.0, abs=1e-6)
    assert bulk == pytest.approx(4.5, abs=1e-6)
    assert set(at.values()) == {"xunit.xbig"}


@pytest.mark.parametrize("order", ["bulk_first", "bulk_last"])
def test_each_voltage_keeps_its_own_worst_device(tmp_path, order):
    devices = [DEVICE_BULK, DEVICE_BIG]
    if order == "bulk_last":
        devices.reverse()
    (gate, drain, bulk), at = device_voltages(tmp_path, order, devices, prefix="ref_")
    assert gate == pytest.approx(6.0, abs=1e-6)
    assert drain == pytest.approx(6.0, abs=1e-6)
    assert bulk == pytest.approx(7.0, abs=1e-6)
    assert at == {"gate voltage": "xunit.xbig", "drain voltage": "xunit.xbig",
                  "bulk voltage": "xunit.xbulk"}


# missing or garbled input
@pytest.mark.parametrize("label, template, values, expect", [
    ("gate_node", "devices.sp.j2",
     {"devices": [FlatDevice("xunit.xlost", "sg13_hv_nmos", {}, {"d": "dh", "g": "nosuch", "s": "z", "b": "z"})],
      "prefix": ""}, ("vgs_max_v",)),
    ("well_body", "wells.sp.j2", {"wells": {"nosuch": [nmos("xunit.xlost", "nd", "ns", "nosuch")]},
                                  "prefix": ""}, ("well_forward_v",)),
    ("well_diffusion", "wells.sp.j2", {"wells": {"pw": [nmos("xunit.xlost", "nosuch", "ns", "pw")]},
                                       "prefix": ""}, ("well_forward_v",)),
    ("settle_node", "settle.sp.j2", {"node": "nosuch", "first": "2e-9", "second": "4e-9",
                                     "delivered": "rail_net_pc"}, ("settle_pct",)),
])
def test_missing_node_fails(tmp_path, label, template, values, expect):
    print(f"node that the deck does not have, {label}")
    with pytest.raises(spice.SpiceError) as error:
        run_case(tmp_path, template, label, expect, **values)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("label, template, values, expect", [
    ("rail_current", "rails.sp.j2", {"start": "0", "stop": "10e-9", "saved": ["ch", "cn"]},
     ("charge_net_pc",)),
    ("ammeter", "crowbar.sp.j2", {"source": "i(vone)", "sinks": [("i(vlow)", "on", "z")],
                                  "saved": ["one", "low", "on", "z"]}, ("crowbar_pc",)),
    ("ids_of_sink", "unsaved_ids.sp.j2",
     {"source": "i(vsupply)", "sinks": [("@n.xm.nsg13_hv_nmos[ids]", "d", "z")]}, ("crowbar_pc",)),
    ("ids_of_source", "unsaved_ids.sp.j2",
     {"source": "@n.xm.nsg13_hv_nmos[ids]", "sinks": [("i(vsupply)", "d", "z")]}, ("crowbar_pc",)),
])
def test_unsaved_current_fails(tmp_path, label, template, values, expect):
    print(f"current vector that was not saved, {label}")
    with pytest.raises(spice.SpiceError) as error:
        run_case(tmp_path, template, label, expect, **values)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("label, start, stop", [
    ("after_the_run", "20e-9", "30e-9"),
    ("stop_before_start", "6e-9", "5e-9"),
])
def test_window_without_points_fails(tmp_path, label, start, stop):
    print(f"window from {start} s to {stop} s on a 12 ns run")
    with pytest.raises(spice.SpiceError) as error:
        run_case(tmp_path, "rails.sp.j2", label, ("charge_net_pc",), start=start, stop=stop, saved=[])
    print(f"refused: {error.value}")


@pytest.mark.parametrize("label, volts, line, message", [
    ("cut_number", "2", "rail_uj = 4.0e", "unparsed figure line"),
    ("two_points", "2", "rail_uj = 1.2.3", "unparsed figure line"),
    ("not_a_number", "2", "rail_uj = nan", "not a finite number"),
    ("printed_again", "2", "rail_net_pc = 3.0", "printed twice"),
    ("vector_figure", "v(rail)", "", "no figure rail_net_pc"),
])
def test_garbled_figure_fails(tmp_path, label, volts, line, message):
    print(f"figure output {label}")
    with pytest.raises(spice.SpiceError, match=message) as error:
        run_case(tmp_path, "garbled.sp.j2", label, ("rail_net_pc", "rail_uj"), volts=volts, line=line)
    print(f"refused: {error.value}")


def test_settle_against_a_rail_that_delivers_nothing_fails(tmp_path):
    print("settle over the charge of an idle rail")
    with pytest.raises(spice.SpiceError) as error:
        run_case(tmp_path, "settle.sp.j2", "idle", ("settle_pct",),
                 node="up", first="2e-9", second="4e-9", delivered="idle_net_pc")
    print(f"refused: {error.value}")


# the real bench
CROSSING_FIGURES = [
    ("v2_v", "out_u", "p_in", "rise"),
    ("kx_out_v", "out_u", "kx_in", "rise"),
    ("ky_out_v", "out_u", "ky_in", "fall"),
    ("ref_kx_out_v", "out_r", "kxr_in", "rise"),
    ("ref_ky_out_v", "out_r", "kyr_in", "fall"),
]
TIME_TERM = re.compile(r"([+-]?)(dl\*)?(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(n?)")
DEVICE_BLOCK = re.compile(
    r"let dev_gs = vecmax\(abs\(v\((?P<g>\S+)\) - v\((?P<s>\S+)\)\)\)\n"
    r"let dev_gd = vecmax\(abs\(v\((?P=g)\) - v\((?P<d>\S+)\)\)\)\n"
    r"let dev_gate = .*\n"
    r"let dev_ds = vecmax\(abs\(v\((?P=d)\) - v\((?P=s)\)\)\)\n"
    r"let dev_gb = vecmax\(abs\(v\((?P=g)\) - v\((?P<b>\S+)\)\)\)\n"
    r"if dev_gate > (?P<prefix>\w*?)vgs_max_v\n"
    r"  let \w+ = dev_gate\n"
    r"  set \w+ = (?P<path>\S+)\n")


def pwl_seconds(text, dl):
    terms = TIME_TERM.findall(text)
    assert "".join(sign + scale + number + unit for sign, scale, number, unit in terms) == text, text
    total = 0.0
    for sign, scale, number, unit in terms:
        value = float(number) * (1e-9 if unit else 1.0) * (dl if scale else 1.0)
        total += -value if sign == "-" else value
    return total


def test_real_bench_covers_every_device_well_and_phase():
    sizing = load_sizing(SIZING)
    found = blocks(sizing)
    design = sizing.design
    cp = load_design(ROOT / "designs" / "powering8m.toml").cp
    text = pulse.bench(sizing, found, f"estack schematics {design}", "designs/powering8m/sizing.json",
                       cp)

    # unit and reference wired as the bench wires them
    core_ports = {port: port for port in found[design].ports}
    core_ports.update(out="out_u", vddh="vddh_u", vddm="vddm_u", vddl="vddl_u")
    reference_ports = {port: port for port in found[f"{design}_classd"].ports}
    reference_ports.update(out="out_r", vddh="vddh_r", vddm="vddm_r", kx_in="kxr_in", ky_in="kyr_in")
    sides = {
        "": [device for device in flatten(design, found, "xunit", core_ports) if device.model != "cap_cmim"],
        "ref_": [device for device in flatten(f"{design}_classd", found, "xref", reference_ports)
                 if device.model != "cap_cmim"],
    }

    # every device in the device-voltage section with its own nets
    measured = {(match["prefix"], match["path"]): {pin: match[pin] for pin in "dgsb"}
                for match in DEVICE_BLOCK.finditer(text)}
    expected = {(prefix, device.path): device.nets for prefix, devices in sides.items() for device in devices}
    print(f"device-voltage section: {len(measured)} devices, flatten gives {len(expected)}")
    assert measured == expected
    for prefix, path in expected:
        for figure in ("vds_max_v", "vgb_max_v"):
            assert f"  set {prefix}{figure}_at = {path}\n" in text

    # every well off the rails with a figure over both diffusions
    rail_lines = text.split("* rails of the unit and of the reference\n")[1].split("\n\n")[0]
    rails = {line.split()[1] for line in rail_lines.splitlines()}
    printed = next(line for line in text.splitlines() if line.startswith("print well_")).split()[1:]
    for prefix, devices in sides.items():
        wells = {}
        for device in devices:
            if device.nets["b"] not in rails:
                wells.setdefault(device.nets["b"], []).append(device)
        names = [pulse._figure_name(body) for body in wells]
        print(f"{prefix or 'unit '}wells: {', '.join(wells)}")
        assert wells and len(set(names)) == len(names)
        for body, members in wells.items():
            assert f"let {pulse._figure_name(body)} = " in text
            assert f"set {prefix}well_forward_v_at = {body}\n" in text
            for device in members:
                for pin in "ds":
                    diffusion = device.nets[pin]
                    sense = 1 if device.model == "sg13_hv_nmos" else -1
                    assert f"vecmax({sense} * (v({body}) - v({diffusion})))\n" in text
        if prefix == "":
            assert sorted(printed) == sorted(names)

    # every phase source's PWL times increase at the deck's dl and at both ends of the range
    dl = float(re.search(r"^\.param .*\bdl=(\S+)", text, re.MULTILINE).group(1))
    sources = re.findall(r"^v(\w+) \1 0 pwl\(\n((?:\+ \{.*\} \{.*\}\n)+)\+ \)", text, re.MULTILINE)
    assert [name for name, _ in sources] == [phase.name for phase in pulse.phases(sizing.timing)]
    for scale in (dl, *pulse.DL_RANGE):
        print(f"{len(sources)} phase sources at dl = {scale:g}")
        for name, points in sources:
            times = [pwl_seconds(line.split("}")[0].removeprefix("+ {"), scale) for line in points.splitlines()]
            steps = [later - earlier for earlier, later in zip(times, times[1:])]
            assert min(steps) > 0, f"phase {name} at dl = {scale:g}: PWL times {times} do not increase"

    # dl read back and checked against the range
    low, high = (f"{end:g}" for end in pulse.DL_RANGE)
    assert "vdl delay_line 0 {dl}\n" in text
    assert f"if dl_v < {low} - 1e-9 | dl_v > {high} + 1e-9\n" in text

    # MP1 and keeper figures taken where their sources cross the middle of the swing
    table = {phase.name: phase for phase in pulse.phases(sizing.timing)}
    saved = next(line for line in text.splitlines() if line.startswith("save delay_line")).split()[1:]
    for name, node, source, edge in CROSSING_FIGURES:
        print(f"{name}: {node} where {source} {edge}s through {pulse.swing_middle(table[source])}")
        assert source in saved
        assert f"let {name}_level = {pulse.swing_middle(table[source])}\n" in text
        assert re.search(rf"^meas tran {name}_at_s when v\({source}\)={name}_level {edge}=1 from=\S+ "
                         rf"to=\S+$", text, re.MULTILINE)
        assert f"  meas tran {name} find v({node}) at={name}_at_s\n" in text
        assert len(re.findall(rf"^\s*meas tran {name} ", text, re.MULTILINE)) == 1


# one device's bulk against its own diffusions
@pytest.mark.parametrize("label, device, hand_v", [
    ("nmos", nmos("xunit.xmn2", d="d", s="s", b="b"), 0.7),
    ("nmos_diffusions_swapped", nmos("xunit.xmn2", d="s", s="d", b="b"), 0.7),
    ("pmos", pmos("xunit.xmn2", d="d", s="s", b="b"), 1.0),
])
def test_body_forward_of_one_device(tmp_path, label, device, hand_v):
    result = run_case(tmp_path, "body.sp.j2", label, ("mn2_well_forward_v",), device=device)
    value = result.figures["mn2_well_forward_v"]
    print(f"body {label}: {value:.3f} V against {hand_v} V")
    assert value == pytest.approx(hand_v, abs=1e-6)


def test_body_forward_of_a_missing_net_fails(tmp_path):
    device = nmos("xunit.xmn2", d="d", s="nosuch", b="b")
    with pytest.raises(spice.SpiceError):
        run_case(tmp_path, "body.sp.j2", "missing", ("mn2_well_forward_v",), device=device)
