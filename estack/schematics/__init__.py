"""Power core blocks and their xschem views."""

from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from estack.sizing import SizingError

HERE = Path(__file__).parent


@dataclass
class Device:
    name: str
    model: str
    sizes: dict
    pins: dict


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Block:
    name: str
    title: str
    ports: list
    inputs: frozenset
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    @property
    def others(self):
        return [port for port in self.ports if port not in self.inputs]

    @property
    def input_list(self):
        return [port for port in self.ports if port in self.inputs]


def _nmos(d, g, s, b):
    return "sg13_hv_nmos", {"d": d, "g": g, "s": s, "b": b}


def _pmos(d, g, s, b):
    return "sg13_hv_pmos", {"d": d, "g": g, "s": s, "b": b}


def _lvn(d, g, s, b):
    return "sg13_lv_nmos", {"d": d, "g": g, "s": s, "b": b}


def _lvp(d, g, s, b):
    return "sg13_lv_pmos", {"d": d, "g": g, "s": s, "b": b}


def _cap(top, bottom):
    return "cap_cmim", {"c0": top, "c1": bottom}


# the output stack, for the unit and for the reference
STACK = {
    "MP1": _pmos("y", "mp1_gate", "vddh", "vddh"),
    "MP2": _pmos("out", "vddm", "y", "vddh"),
    "MN2": _nmos("out", "vddm", "x", "x"),
    "MN1": _nmos("x", "mn1_gate", "vss", "vss"),
    "KX": _pmos("x", "kx_gate", "vddm", "vddm"),
    "KY": _nmos("y", "ky_gate", "vddm", "vddm"),
}
STACK_PORTS = (["mp1_gate", "mn1_gate", "kx_gate", "ky_gate"],
               ["out", "vddh", "vddm", "vss", "x", "y", "mp1_gate", "mn1_gate", "kx_gate", "ky_gate"])

# stack switch and keeper gates, each inverter on its own rail pair
STACK_DRIVE = {
    "PP": _pmos("mp1_gate", "p_in", "vddh", "vddh"),
    "PN": _nmos("mp1_gate", "p_in", "vddm", "vddm"),
    "NP": _pmos("mn1_gate", "n_in", "vddm", "vddm"),
    "NN": _nmos("mn1_gate", "n_in", "vss", "vss"),
    "XP": _pmos("kx_gate", "kx_in", "vddm", "vddm"),
    "XN": _nmos("kx_gate", "kx_in", "vss", "vss"),
    "YP": _pmos("ky_gate", "ky_in", "vddh", "vddh"),
    "YN": _nmos("ky_gate", "ky_in", "vddm", "vddm"),
}
STACK_DRIVE_PORTS = (["p_in", "n_in", "kx_in", "ky_in"],
                     ["mp1_gate", "mn1_gate", "kx_gate", "ky_gate", "vddh", "vddm", "vss"])

# out to s through NA and NB, m kept at VDDM by KM
# NA's p-well is the midpoint l of its three-level driver, which sits at 0 while NA's gate is
# low and follows the gate up to VDDM, so a gate step never leaves the well floating. NBW3 ties
# NB's well to s while NB conducts, because the cross-coupled pair does not conduct while the two
# diffusions are equal.
SHARE_DOWN = {
    "NA": _nmos("out", "gna", "m", "wna"),
    "NB": _pmos("s", "gnb", "m", "wnb"),
    "NBW1": _pmos("wnb", "s", "m", "wnb"),
    "NBW2": _pmos("wnb", "m", "s", "wnb"),
    "NBW3": _pmos("wnb", "gnb", "s", "wnb"),
    "KM": _nmos("vddm", "km_gate", "m", "vddm"),
    "CM": _cap("m", "vddm"),
}
SHARE_DOWN_PORTS = (["gna", "gnb", "km_gate"], ["out", "s", "vddm", "wna"])

# s to out through PA and PB, n kept at VDDM by KN
# PB's n-well is the midpoint h of its three-level driver, VDDH while PB's gate is at VDDH and
# VDDM otherwise. PAW3 ties PA's well to s while PA conducts, as NBW3 does for NB.
SHARE_UP = {
    "PB": _pmos("out", "gpb", "n", "wpb"),
    "PA": _pmos("n", "gpa", "s", "wpa"),
    "PAW1": _pmos("wpa", "n", "s", "wpa"),
    "PAW2": _pmos("wpa", "s", "n", "wpa"),
    "PAW3": _pmos("wpa", "gpa", "s", "wpa"),
    "KN": _pmos("n", "kn_gate", "vddm", "wkn"),
    "KNW1": _pmos("wkn", "n", "vddm", "wkn"),
    "KNW2": _pmos("wkn", "vddm", "n", "wkn"),
    "CN": _cap("n", "vddm"),
}
SHARE_UP_PORTS = (["gpb", "gpa", "kn_gate"], ["out", "s", "vddm", "wpb"])

# gate to 0, VDDM or VDDH through a stack with kept midpoints h and l
# KH has a control of its own, so that h is released from VDDH only after PS has carried h and
# the gate down together to VDDM plus a threshold. KL is gated by the output, so that l follows
# the gate up from 0 instead of leading it.
LEVEL3 = {
    "PH": _pmos("h", "sh", "vddh", "vddh"),
    "KH": _nmos("vddm", "kh", "h", "vddm"),
    "PS": _pmos("vddm", "sh_in", "h", "h"),
    "QH": _pmos("h", "gate", "vddm", "h"),
    "PC": _pmos("gate", "spc", "h", "h"),
    "NC": _nmos("gate", "vddm", "l", "l"),
    "NL": _nmos("l", "sl", "vss", "vss"),
    "KL": _nmos("vddm", "gate", "l", "l"),
    "HP": _pmos("sh", "sh_in", "vddh", "vddh"),
    "HN": _nmos("sh", "sh_in", "vddm", "vddm"),
    "KHP": _pmos("kh", "kh_in", "vddh", "vddh"),
    "KHN": _nmos("kh", "kh_in", "vddm", "vddm"),
    "CP": _pmos("spc", "spc_in", "vddm", "vddm"),
    "CN": _nmos("spc", "spc_in", "vddl", "vddl"),
    "LP": _pmos("sl", "sl_in", "vddm", "vddm"),
    "LN": _nmos("sl", "sl_in", "vss", "vss"),
}
LEVEL3_PORTS = (["sh_in", "kh_in", "spc_in", "sl_in"],
                ["gate", "sh", "sl", "h", "l", "vddh", "vddm", "vddl", "vss"])

# NB and PA gates: VDDM-VDDL inverters, falling edge taken by a cascoded sink into vss
SHARE_DRIVE = {
    "BP": _pmos("gnb", "nb_in", "vddm", "vddm"),
    "BN": _nmos("gnb", "nb_in", "vddl", "vddl"),
    "BC": _nmos("gnb", "vddm", "bk", "vss"),
    "BS": _nmos("bk", "nbs_in", "vss", "vss"),
    "AP": _pmos("gpa", "pa_in", "vddm", "vddm"),
    "AN": _nmos("gpa", "pa_in", "vddl", "vddl"),
    "AC": _nmos("gpa", "vddm", "ak", "vss"),
    "AS": _nmos("ak", "pas_in", "vss", "vss"),
}
SHARE_DRIVE_PORTS = (["nb_in", "nbs_in", "pa_in", "pas_in"], ["gnb", "gpa", "vddm", "vddl", "vss"])

STORAGE_PORTS = ([], ["s", "vss"])

# level shifters from 0..VDDL
# The latch on 0..VDDM is pulled down on one side by an NMOS gated from VDDL, and each latch node
# is held by an NMOS keeper from the other node, so that no node floats while its input device
# turns off. DT and DF, each a device with its drain and source on the latch node, take back the
# charge that the input device's gate edge puts on that node, so that the node stays within the
# rails. The output follows in through two inverters from q.
LATCH_LOW = {
    "IP": _lvp("inb", "in", "vddl", "vddl"),
    "IN": _lvn("inb", "in", "vss", "vss"),
    "NT": _nmos("qb", "in", "vss", "vss"),
    "NF": _nmos("q", "inb", "vss", "vss"),
    "DT": _nmos("qb", "inb", "qb", "vss"),
    "DF": _nmos("q", "in", "q", "vss"),
    "PT": _pmos("qb", "q", "vddm", "vddm"),
    "PF": _pmos("q", "qb", "vddm", "vddm"),
    "KT": _nmos("qb", "q", "vss", "vss"),
    "KF": _nmos("q", "qb", "vss", "vss"),
}
SHIFT_LOW = {
    **LATCH_LOW,
    "BP": _pmos("o", "q", "vddm", "vddm"),
    "BN": _nmos("o", "q", "vss", "vss"),
    "OP": _pmos("out", "o", "vddm", "vddm"),
    "ON": _nmos("out", "o", "vss", "vss"),
}
SHIFT_LOW_PORTS = (["in"], ["out", "vddm", "vddl", "vss"])

# The same cell with its output between VDDL and VDDM, for the three-level drivers' inputs spc_in,
# whose inverter has its low rail on VDDL, so that its PMOS never holds VDDM from gate to drain
# while PC's gate coupling lifts its drain above VDDM.
SHIFT_MID = {**SHIFT_LOW, "ON": _nmos("out", "o", "vddl", "vss")}

# The same latch, then fast complementary edges a and ab on 0..VDDM that kick a latch on
# VDDM..VDDH through CA and CB, so that the upper latch draws only its own completion from VDDH.
SHIFT_HIGH = {
    **LATCH_LOW,
    "A1P": _pmos("a1", "q", "vddm", "vddm"),
    "A1N": _nmos("a1", "q", "vss", "vss"),
    "AP": _pmos("a", "a1", "vddm", "vddm"),
    "AN": _nmos("a", "a1", "vss", "vss"),
    "BP": _pmos("ab", "a", "vddm", "vddm"),
    "BN": _nmos("ab", "a", "vss", "vss"),
    "CA": _cap("h", "a"),
    "CB": _cap("hb", "ab"),
    "HP1": _pmos("h", "hb", "vddh", "vddh"),
    "HN1": _nmos("h", "hb", "vddm", "vddm"),
    "HP2": _pmos("hb", "h", "vddh", "vddh"),
    "HN2": _nmos("hb", "h", "vddm", "vddm"),
    "O1P": _pmos("o", "h", "vddh", "vddh"),
    "O1N": _nmos("o", "h", "vddm", "vddm"),
    "OP": _pmos("out", "o", "vddh", "vddh"),
    "ON": _nmos("out", "o", "vddm", "vddm"),
}
SHIFT_HIGH_PORTS = (["in"], ["out", "vddh", "vddm", "vddl", "vss"])

# the shifter cell of each core input, by the input's load
SHIFTED = {
    "p_in": "shift_high_wide", "n_in": "shift_low", "kx_in": "shift_low", "ky_in": "shift_high",
    "nb_in": "shift_low_wide", "nbs_in": "shift_low", "pa_in": "shift_low_wide", "pas_in": "shift_low",
    "na_sh_in": "shift_high", "na_kh_in": "shift_high", "na_spc_in": "shift_mid", "na_sl_in": "shift_low",
    "pb_sh_in": "shift_high", "pb_kh_in": "shift_high", "pb_spc_in": "shift_mid", "pb_sl_in": "shift_low",
}
SHIFTERS = {"shift_low": (SHIFT_LOW_PORTS, SHIFT_LOW), "shift_mid": (SHIFT_LOW_PORTS, SHIFT_MID),
            "shift_low_wide": (SHIFT_LOW_PORTS, SHIFT_LOW),
            "shift_high": (SHIFT_HIGH_PORTS, SHIFT_HIGH),
            "shift_high_wide": (SHIFT_HIGH_PORTS, SHIFT_HIGH)}


def shifted_net(port):
    """The net between a 1.2 V input's shifter and the core."""
    return f"{port}_s"

CORE_INPUTS = ["p_in", "n_in", "kx_in", "ky_in", "nb_in", "nbs_in", "pa_in", "pas_in",
               "na_sh_in", "na_kh_in", "na_spc_in", "na_sl_in",
               "pb_sh_in", "pb_kh_in", "pb_spc_in", "pb_sl_in"]
RAILS = ["vddh", "vddm", "vddl", "vss"]
CLASSD_INPUTS = ["p_in", "n_in", "kx_in", "ky_in"]

TITLES = {
    "stack": "output stack, MN2's isolated p-well tied to x",
    "stack_drive": "inverters of the stack switch and keeper gates",
    "share_down": "share-down path, out to s through NA and NB, m kept by KM, NA's well on its driver's l",
    "share_up": "share-up path, s to out through PA and PB, n kept by KN, PB's well on its driver's h",
    "level3_na": "three-level driver of NA's gate",
    "level3_pb": "three-level driver of PB's gate",
    "share_drive": "NB and PA gate drivers, falling edges into vss",
    "storage": "storage capacitor C1",
    "core": "power core of the unit",
    "unit": "pulser unit, the power core until the phase generator and the shifters are in it",
    "classd": "stacked class-D reference",
    "unit_shifted": "pulser unit, the power core behind its level shifters, driven from 1.2 V phases",
    "classd_shifted": "stacked class-D reference behind its level shifters",
    "shift_low": "level shifter from 0..VDDL to 0..VDDM",
    "shift_mid": "level shifter from 0..VDDL to VDDL..VDDM",
    "shift_low_wide": "level shifter from 0..VDDL to 0..VDDM, wide output",
    "shift_high": "level shifter from 0..VDDL to VDDM..VDDH",
    "shift_high_wide": "level shifter from 0..VDDL to VDDM..VDDH, wide output",
}


def _devices(sizing, cell, topology):
    sized = sizing.devices(cell)
    if set(sized) != set(topology):
        missing = sorted(set(topology) - set(sized))
        extra = sorted(set(sized) - set(topology))
        what = f"{', '.join(missing)} missing" if missing else f"{', '.join(extra)} not in the block"
        raise SizingError(f"{sizing.path}: cells.{cell} does not match the block ({what})")
    devices = []
    for name, (model, pins) in topology.items():
        entry = sized[name]
        if entry["model"] != model:
            raise SizingError(f"{sizing.path}: cells.{cell}.{name}.model = {entry['model']!r} "
                              f"does not fit the block, which has a {model} there")
        devices.append(Device(name, model, entry, dict(pins)))
    return devices


def _order(ports):
    # inputs first, unless the list already gives the whole order
    inputs, listed = ports
    return listed if set(inputs) <= set(listed) else inputs + listed


def _same(ports, **renamed):
    return {port: renamed.get(port, port) for port in _order(ports)}


def blocks(sizing, shifted=False):
    """Every block of a design's core and reference, keyed by cell name.

    With shifted, the unit and the reference take their inputs from 0..VDDL through their level
    shifters; without, the shifter cells are blocks of their own and both cells take their
    inputs at the core's levels."""
    design = sizing.design

    def cell(suffix):
        return f"{design}_{suffix}"

    def block(suffix, ports, topology):
        name = cell(suffix)
        return Block(name, TITLES[suffix], _order(ports), frozenset(ports[0]),
                     _devices(sizing, name, topology))

    # A sizing with any shifter cell must hold them all; one without gets no shifter blocks.
    with_shifters = any(cell(suffix) in sizing.cells for suffix in SHIFTERS)
    if shifted and not with_shifters:
        raise SizingError(f"{sizing.path}: cells.{cell('shift_low')} is missing, so the unit has no "
                          "level shifters to take its inputs from 0..VDDL")
    found = {}
    for suffix, ports, topology in [
        ("stack", STACK_PORTS, STACK),
        ("stack_drive", STACK_DRIVE_PORTS, STACK_DRIVE),
        ("share_down", SHARE_DOWN_PORTS, SHARE_DOWN),
        ("share_up", SHARE_UP_PORTS, SHARE_UP),
        ("level3_na", LEVEL3_PORTS, LEVEL3),
        ("level3_pb", LEVEL3_PORTS, LEVEL3),
        ("share_drive", SHARE_DRIVE_PORTS, SHARE_DRIVE),
        *[(suffix, ports, topology) for suffix, (ports, topology) in SHIFTERS.items()
          if with_shifters],
    ]:
        found[cell(suffix)] = block(suffix, ports, topology)

    storage = sizing.devices(cell("storage"))
    if not storage or any(entry["model"] != "cap_cmim" for entry in storage.values()):
        raise SizingError(f"{sizing.path}: cells.{cell('storage')} must hold cap_cmim devices only")
    if len(storage) < 2:
        raise SizingError(f"{sizing.path}: cells.{cell('storage')} must split C1 into at least two devices")
    found[cell("storage")] = Block(cell("storage"), TITLES["storage"], _order(STORAGE_PORTS), frozenset(),
                                   [Device(name, entry["model"], entry, {"c0": "s", "c1": "vss"})
                                    for name, entry in storage.items()])

    reference_stack = cell("classd_stack")
    found[reference_stack] = Block(reference_stack, TITLES["stack"], _order(STACK_PORTS),
                                   frozenset(STACK_PORTS[0]),
                                   _devices(sizing, reference_stack, STACK))

    core = Block(cell("core"), TITLES["core"], ["out", *RAILS, *CORE_INPUTS], frozenset(CORE_INPUTS))
    core.instances = [
        Instance("xstack", cell("stack"), _same(STACK_PORTS)),
        Instance("xdrive", cell("stack_drive"), _same(STACK_DRIVE_PORTS)),
        Instance("xdown", cell("share_down"), _same(SHARE_DOWN_PORTS, wna="na_l")),
        Instance("xup", cell("share_up"), _same(SHARE_UP_PORTS, wpb="pb_h")),
        Instance("xna", cell("level3_na"), _same(LEVEL3_PORTS, sh_in="na_sh_in", kh_in="na_kh_in",
                                                 spc_in="na_spc_in", sl_in="na_sl_in", gate="gna",
                                                 sh="km_gate", sl="na_sl", h="na_h", l="na_l")),
        Instance("xpb", cell("level3_pb"), _same(LEVEL3_PORTS, sh_in="pb_sh_in", kh_in="pb_kh_in",
                                                 spc_in="pb_spc_in", sl_in="pb_sl_in", gate="gpb",
                                                 sh="pb_sh", sl="kn_gate", h="pb_h", l="pb_l")),
        Instance("xshare", cell("share_drive"), _same(SHARE_DRIVE_PORTS)),
        Instance("xc1", cell("storage"), _same(STORAGE_PORTS)),
    ]
    found[core.name] = core

    def shifters(inputs):
        for port in inputs:
            kind = SHIFTED[port]
            ports = SHIFTERS[kind][0]
            yield Instance(f"xs_{port}", cell(kind), _same(ports, **{"in": port, "out": shifted_net(port)}))

    if shifted:
        unit = Block(design, TITLES["unit_shifted"], list(core.ports), frozenset(CORE_INPUTS))
        unit.instances = [Instance("xcore", core.name, {port: shifted_net(port) if port in CORE_INPUTS
                                                        else port for port in core.ports}),
                          *shifters(CORE_INPUTS)]
        classd = Block(cell("classd"), TITLES["classd_shifted"], ["out", *RAILS, *CLASSD_INPUTS],
                       frozenset(CLASSD_INPUTS))
        classd.instances = [
            Instance("xstack", reference_stack, _same(STACK_PORTS)),
            Instance("xdrive", cell("stack_drive"),
                     _same(STACK_DRIVE_PORTS, **{port: shifted_net(port) for port in CLASSD_INPUTS})),
            *shifters(CLASSD_INPUTS),
        ]
    else:
        unit = Block(design, TITLES["unit"], list(core.ports), frozenset(CORE_INPUTS))
        unit.instances = [Instance("xcore", core.name, {port: port for port in core.ports})]
        classd = Block(cell("classd"), TITLES["classd"], ["out", "vddh", "vddm", "vss", *CLASSD_INPUTS],
                       frozenset(CLASSD_INPUTS))
        classd.instances = [
            Instance("xstack", reference_stack, _same(STACK_PORTS)),
            Instance("xdrive", cell("stack_drive"), _same(STACK_DRIVE_PORTS)),
        ]
    found[unit.name] = unit
    found[classd.name] = classd

    unused = sorted(set(sizing.cells) - set(found))
    if unused:
        raise SizingError(f"{sizing.path}: cells.{unused[0]} is not a block of the core or the reference")
    return found


@dataclass(frozen=True)
class FlatDevice:
    path: str
    model: str
    sizes: dict
    nets: dict


def flatten(top, found, prefix="", ports=None):
    """Devices under a block with ngspice's names for them and their nets.

    ports maps the top block's ports to the nets of the deck that holds it.
    """

    def net(name, mapping, path):
        return mapping.get(name, f"{path}.{name}" if path else name)

    def walk(block, path, mapping):
        for device in block.devices:
            device_path = f"{path}.x{device.name}".lower() if path else f"x{device.name}".lower()
            yield FlatDevice(device_path, device.model, device.sizes,
                             {pin: net(node, mapping, path).lower() for pin, node in device.pins.items()})
        for instance in block.instances:
            child = found[instance.cell]
            child_path = f"{path}.{instance.name}" if path else instance.name
            child_mapping = {port: net(outer, mapping, path) for port, outer in instance.pins.items()}
            yield from walk(child, child_path, child_mapping)

    ports = ports or {}
    mapping = {port: ports.get(port, port) for port in found[top].ports}
    return list(walk(found[top], prefix, mapping))


# xschem views
def templates(*folders):
    """A jinja2 environment whose delimiters leave SPICE and xschem braces alone."""
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader([*folders, HERE]),
        variable_start_string="[[", variable_end_string="]]",
        block_start_string="[%", block_end_string="%]",
        comment_start_string="[#", comment_end_string="#]",
        keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True,
        undefined=jinja2.StrictUndefined)


SYMBOLS = {"sg13_hv_nmos": "sg13g2_pr/sg13_hv_nmos.sym", "sg13_hv_pmos": "sg13g2_pr/sg13_hv_pmos.sym",
           "sg13_lv_nmos": "sg13g2_pr/sg13_lv_nmos.sym", "sg13_lv_pmos": "sg13g2_pr/sg13_lv_pmos.sym",
           "cap_cmim": "sg13g2_pr/cap_cmim.sym"}
PIN_PLACES = {
    "sg13_hv_nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "sg13_hv_pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "sg13_lv_nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "sg13_lv_pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "cap_cmim": {"c0": (0, -30), "c1": (0, 30)},
}
COLUMN = 200
ROW = 140
PER_ROW = 6
SYMBOL_HALF_WIDTH = 120
PIN_PITCH = 20


def _number(value):
    return f"{value:g}"


def _symbol_pins(block):
    """Pin places of a block's symbol: inputs on the left, the rest on the right."""
    places = {}
    for side, ports in ((-1, block.input_list), (1, block.others)):
        top = -(len(ports) - 1) * PIN_PITCH // 2
        for index, port in enumerate(ports):
            places[port] = (side * (SYMBOL_HALF_WIDTH + 20), top + index * PIN_PITCH)
    return places


def schematic(block, found, command, source):
    """The xschem schematic of one block."""
    parts = []
    labels = []
    items = [(device.name, device) for device in block.devices]
    items += [(instance.name, instance) for instance in block.instances]
    for index, (name, item) in enumerate(items):
        column, row = index % PER_ROW, index // PER_ROW
        if isinstance(item, Device):
            x, y = column * COLUMN, row * ROW
            places = PIN_PLACES[item.model]
            if item.model == "cap_cmim":
                attributes = (f"name={item.name} model=cap_cmim w={_number(item.sizes['w'])}e-6 "
                              f"l={_number(item.sizes['l'])}e-6 m=1 spiceprefix=X")
            else:
                attributes = (f"name={item.name} l={_number(item.sizes['l'])}u w={_number(item.sizes['w'])}u "
                              f"ng={item.sizes['ng']} m=1 model={item.model} spiceprefix=X")
            parts.append({"symbol": SYMBOLS[item.model], "x": x, "y": y, "attributes": attributes})
            pins = item.pins
        else:
            x, y = column * 2 * COLUMN, (row + 2) * 3 * ROW
            places = _symbol_pins(found[item.cell])
            parts.append({"symbol": f"{item.cell}.sym", "x": x, "y": y, "attributes": f"name={item.name}"})
            pins = item.pins
        for pin, net in pins.items():
            px, py = places[pin]
            labels.append({"x": x + px, "y": y + py, "flip": 1 if px > 0 else 0, "net": net})

    ports = []
    for index, port in enumerate(block.ports):
        kind = "ipin.sym" if port in block.inputs else "iopin.sym"
        ports.append({"symbol": kind, "x": -400, "y": -400 + index * PIN_PITCH, "net": port})

    text = templates().get_template("schematic.sch.j2").render(
        command=command, source=source, title=f"{block.name}: {block.title}",
        parts=parts, labels=labels, ports=ports)
    return text


def symbol(block, command, source):
    """The xschem symbol of one block."""
    places = _symbol_pins(block)
    pins = [{"name": port, "x": places[port][0], "y": places[port][1],
             "direction": "in" if port in block.inputs else "inout"} for port in block.ports]
    rows = max(len(block.input_list), len(block.others), 1)
    half_height = (rows + 1) * PIN_PITCH // 2
    return templates().get_template("symbol.sym.j2").render(
        command=command, source=source, name=block.name, pins=pins,
        half_width=SYMBOL_HALF_WIDTH, half_height=half_height)


def write_views(found, folder, command, source):
    """Write every block's schematic and symbol; return the paths written."""
    folder = Path(folder)
    texts = {}
    for name, block in found.items():
        texts[folder / f"{name}.sch"] = schematic(block, found, command, source)
        texts[folder / f"{name}.sym"] = symbol(block, command, source)
    folder.mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        path.write_text(text)
    return sorted(texts)
