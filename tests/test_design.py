"""Design configurations."""

import re
import tomllib
from pathlib import Path

import pytest

from estack.design import (CAPACITANCE, FREQUENCY, TIME, VOLTAGE, DesignError, load_design,
                           quantity)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "designs"
VALID = CASES / "valid.toml"


# real configurations
def test_powering8m_targets_sit_inside_its_limits():
    design = load_design(ROOT / "designs" / "powering8m.toml")
    print(f"powering8m: {design.cp:g} F, {design.frequency:g} Hz, {design.vddh:g} V")

    assert design.name == "powering8m"
    assert design.kit == "ihp-sg13g2"
    assert design.cp == pytest.approx(2.5e-12, rel=1e-12)
    assert design.rp is None
    assert design.frequency == pytest.approx(8e6, rel=1e-12)
    assert design.vddh == pytest.approx(6.6, rel=1e-12)
    assert design.vddm == pytest.approx(3.3, rel=1e-12)
    assert design.vddl == pytest.approx(1.2, rel=1e-12)
    assert design.period == pytest.approx(125e-9, rel=1e-12)
    assert "powering8m specification" in design.reason
    assert (design.rise, design.fall, design.power_ratio) == (9e-9, 9e-9, 0.70)

    # compare with the locked rows
    limits = tomllib.loads((ROOT / "signoff" / "powering8m.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    scale = {"ns": 1e-9, "um": 1e-6, None: 1.0}
    for name, value, equal in [("rise", design.rise, False), ("fall", design.fall, False),
                               ("power", design.power_ratio, False), ("width", design.width, True),
                               ("height", design.height, True)]:
        row = rows[name]
        limit = row["max"] * scale[row.get("unit")]
        print(f"  {name}: design {value:g}, limit {limit:g}")
        if equal:
            assert value == pytest.approx(limit, rel=1e-12), name
        else:
            assert value < limit, name


def test_stim15m_loads():
    design = load_design(ROOT / "designs" / "stim15m.toml")
    print(f"stim15m: {design.cp:g} F, {design.frequency:g} Hz, {design.vddh:g} V")

    expected = {
        "cp": 200e-15,
        "frequency": 15e6,
        "vddh": 6.6,
        "width": 50e-6,
        "height": 50e-6,
        "rise": 5e-9,
        "fall": 5e-9,
        "power_ratio": 0.85,
    }
    for key, value in expected.items():
        assert getattr(design, key) == pytest.approx(value, rel=1e-12), key
    assert design.name == "stim15m"
    assert design.kit == "ihp-sg13g2"
    assert design.rp is None
    assert design.reason.strip()


def test_series_resistance_loads():
    design = load_design(VALID)
    print(f"valid.toml: rp = {design.rp:g} Ohm")
    assert design.rp == pytest.approx(50.0, rel=1e-12)


# bad files
BAD = {
    "missing_key.toml": 'drive.vddh is missing (a voltage such as "6.6 V")',
    "missing_table.toml": "footprint is missing",
    "number_for_quantity.toml": 'load.cp must be a string such as "2.5 pF"; got 2.5',
    "boolean_for_quantity.toml": 'drive.frequency must be a string such as "8 MHz"; got true',
    "negative_value.toml": 'load.cp = "-2.5 pF" is out of range (above 0, at most 1 nF)',
    "zero_value.toml": 'footprint.width = "0 um" is out of range (above 0, at most 10 mm)',
    "unknown_unit.toml": ("drive.frequency = \"8 Mhz\" has an unknown unit 'Mhz' "
                          "(allowed: kHz, MHz, GHz)"),
    "unknown_kit.toml": 'kit = "nokit" is not a kit estack supports (allowed: ihp-sg13g2)',
    "unknown_key.toml": ("targets.edge is not a known key "
                         "(allowed: rise, fall, power_ratio, reason)"),
    "unknown_table.toml": "supply is not a known key",
    "garbled.toml": "not valid TOML (",
    "truncated.toml": "targets.fall is missing",
    "power_ratio_as_string.toml": ('targets.power_ratio must be a number above 0 and below 1; '
                                   'got "0.85"'),
    "rise_past_half_period.toml": 'targets.rise = "80 ns" is out of range',
    "empty_reason.toml": "targets.reason must be a non-empty string",
    "absent.toml": "can't be read (",
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_file_names_file_and_key(name):
    path = CASES / name
    before = path.read_bytes() if path.exists() else None

    with pytest.raises(DesignError) as error:
        load_design(path)
    message = str(error.value)
    print(f"design case {name}: {message}")

    assert message.startswith(f"{path}: ")
    assert BAD[name] in message

    # check the file is unchanged
    if before is None:
        assert not path.exists()
    else:
        assert path.read_bytes() == before


def test_rise_past_half_period_gives_the_half_period():
    with pytest.raises(DesignError) as error:
        load_design(CASES / "rise_past_half_period.toml")
    print(f"half period: {error.value}")
    assert "below half the period, 62.5 ns at 8 MHz" in str(error.value)


# range limits
def variant(tmp_path, changes):
    """Write valid.toml with some values replaced into tmp_path."""
    text = VALID.read_text()
    for key, value in changes.items():
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.M)
        assert count == 1, key
    path = tmp_path / "variant.toml"
    path.write_text(text)
    return path


FAST = {"rise": '"1 ns"', "fall": '"1 ns"'}

LIMITS = [
    ("drive.vddh", {"vddh": '"6.6 V"'}, {"vddh": '"6.61 V"'}),
    ("drive.vddh", {"vddh": '"6600 mV"'}, {"vddh": '"6601 mV"'}),
    ("load.cp", {"cp": '"1 nF"'}, {"cp": '"1.001 nF"'}),
    ("load.rp", {"rp": '"10 MOhm"'}, {"rp": '"10.01 MOhm"'}),
    ("drive.frequency", {"frequency": '"100 MHz"', **FAST},
     {"frequency": '"100.1 MHz"', **FAST}),
    ("footprint.width", {"width": '"10 mm"'}, {"width": '"10.01 mm"'}),
    ("footprint.height", {"height": '"10000 um"'}, {"height": '"10001 um"'}),
    ("targets.power_ratio", {"power_ratio": "0.999"}, {"power_ratio": "1.0"}),
    ("targets.power_ratio", {"power_ratio": "0.001"}, {"power_ratio": "0"}),
    ("targets.rise", {"rise": '"62.49 ns"'}, {"rise": '"62.5 ns"'}),
    ("targets.fall", {"fall": '"62499 ps"'}, {"fall": '"62500 ps"'}),
]


@pytest.mark.parametrize("key, inside, outside", LIMITS,
                         ids=[f"{key}={list(outside.values())[0]}"
                              for key, _, outside in LIMITS])
def test_value_at_limit_loads_and_past_it_fails(tmp_path, key, inside, outside):
    print(f"{key}: {inside} loads, {outside} fails")
    load_design(variant(tmp_path, inside))

    path = variant(tmp_path, outside)
    with pytest.raises(DesignError) as error:
        load_design(path)
    message = str(error.value)
    print(f"  {message}")
    assert message.startswith(f"{path}: {key} = ")
    assert "is out of range" in message


def test_values_at_limits_are_exact():
    print("6600 mV and 6.6 V give the same VDDH, 1000 pF and 1 nF the same Cp")
    assert quantity("6600 mV", "drive.vddh", VOLTAGE, "--vddh") == 6.6
    assert quantity("1000 pF", "load.cp", CAPACITANCE, "--cp") == 1e-9


# quantity strings
@pytest.mark.parametrize("text, units, value", [
    ("2.5 pF", CAPACITANCE, 2.5e-12),
    ("2.5pF", CAPACITANCE, 2.5e-12),
    ("1e3 fF", CAPACITANCE, 1e-12),
    ("10 pF", CAPACITANCE, 10e-12),
    ("8 MHz", FREQUENCY, 8e6),
    ("62.5 ns", TIME, 62.5e-9),
])
def test_quantity_parses(text, units, value):
    result = quantity(text, "c1", units, "--c1")
    print(f"{text!r} -> {result:g}")
    assert result == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, phrase", [
    ("2.5e-12 F", "c1 = \"2.5e-12 F\" has an unknown unit 'F' (allowed: fF, pF, nF)"),
    ("2.5 PF", "has an unknown unit 'PF'"),
    ("pF", 'c1 = "pF" is not a number and a unit'),
    ("2.5 3 pF", 'c1 = "2.5 3 pF" is not a number and a unit'),
    ("2.5  pF", 'c1 = "2.5  pF" is not a number and a unit'),
    ("", "c1 is empty"),
    ("1e999 pF", "is too large"),
    (2.5, "c1 must be a string"),
    (True, "c1 must be a string"),
])
def test_quantity_rejects(text, phrase):
    with pytest.raises(DesignError) as error:
        quantity(text, "c1", CAPACITANCE, "--c1")
    print(f"{text!r}: {error.value}")
    assert str(error.value).startswith("--c1: c1")
    assert phrase in str(error.value)


def test_frequency_units_are_case_sensitive():
    with pytest.raises(DesignError) as error:
        quantity("8 mhz", "drive.frequency", FREQUENCY, "designs/x.toml")
    print(error.value)
    assert str(error.value) == ("designs/x.toml: drive.frequency = \"8 mhz\" has an unknown "
                                "unit 'mhz' (allowed: kHz, MHz, GHz)")
