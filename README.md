# estack

estack sizes, draws and signs off stacked thick-oxide pulsers for capacitive ultrasound transducers on IHP SG13G2. A pulser unit drives one element of a transmitter array from a 1.2 V logic clock. It swings its output between 0 V and VDDH with a two-high stack of sg13_hv transistors, and it recovers part of the load charge on every edge through an on-chip MIM storage capacitor. You give a load, a frequency and a supply, and you get back a driver unit that is sized, drawn and signed off.

The first configuration, powering8m, drives 2.5 pF at 8 MHz from 6.6 V. Its specification is `signoff/powering8m.limits.toml`, which is locked.

## Set-up

Run these from a clone, as root, on a machine with the tools below. Each of them does all set-up first (system packages with apt-get, the package and its Python dependencies with pip).

| Command | Does |
|---|---|
| `make signoff` | builds every netlist and layout from source and runs the sign-off |
| `make test` | builds the same views and runs the tests and the guard-ring check |

The tests are the command `make test`. CI runs `.ci/run`, which calls `make test`, prints the open list and runs the sign-off whole.

## Tools

estack needs these on PATH: `signoff` (the sign-off command), ngspice, xschem, KLayout, Magic and Netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. The sign-off's last line is its verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the open list `signoff/pending`.

## What is built

| Part | State |
|---|---|
| Design configurations (`designs/NAME.toml`, `estack/design.py`) | load, frequency, supply, footprint and targets of powering8m and stim15m, checked on every read |
| ngspice runner (`estack/spice.py`) | a fresh run folder per run with the kit's `.spiceinit`, corner and mismatch sections, one thread per run, runs side by side, a step limit per run |
| `estack derive` (`estack/derive.py`) | the one-capacitor cycle from charge conservation in sympy, checked in ngspice with ideal switches |
| Layout primitives (`estack/layout/primitives.py`) | multi-finger sg13_hv NMOS and PMOS, isolated NMOS, ptap and ntap rings, contacts and vias, pins |
| Device characterisation (`estack/devices.py`, `estack/decks/devices/`, `designs/NAME/devices.json`) | gate and drain capacitance per um, the series resistance of the six device pairs that move out, driver resistance and the delay line's ratio, at tt, ss and ff on the design's load, rebuilt only when the kit, the decks or the load change |
| Loss model (`estack/losses.py`) | the share and stack steps as chains of exponential stages, V1, V2 and s in steady state, the charge per rail of the unit and of the class-D reference, the power ratio and the 10-90 % edges |
| `estack size` (`estack/size.py`, `estack/base.json`) | the widths of the eight switches, C1, the share and dead times and the sink pulse at the smallest worst power ratio that meets every constraint, written to `sizing.json` and the schematics |
| Sizing source (`designs/NAME/sizing.json`, `estack/sizing.py`) | every device of the power core and the reference, C1 as four cap_cmim devices, the phase timing, the start level of s and the figures that `estack size` predicts at tt, ss and ff |
| Power core schematics (`estack schematics`, `estack/schematics/`) | the unit `powering8m`, its core and blocks, and the class-D reference `powering8m_classd`, as generated xschem schematics and symbols |
| Pulse bench (`benches/NAME/pulse.sp`, `estack/pulse.py`, `benches/*.j2`) | unit and reference on equal loads of the design's `load.cp` from the same phase sources, valid for a delay-line ratio `dl` from 0.8 to 1.4, every figure of the locked pulse rows and the project's own rows, measured on the schematic |
| `estack bench` | the pulse bench through `signoff sim ... --schematic`, corner by corner, or through the project's ngspice runner for a design without a signoff configuration |
| Output stack `powering8m_stack` | generated schematic, layout with MN2's isolated p-well tied to x, stack bench |
| Guard-ring check (`make check-rings`) | fails any MOS device that no guard ring of the right type encloses |
| Everything else of the plan | open, one row each in `signoff/pending` |

`estack draw powering8m` draws the output stack at the sizes that `designs/powering8m/sizing.json` gives under `cells.powering8m_stack`, and writes `build/gds/powering8m_stack.gds`. A missing or bad sizing file, or a stack that the floorplan can't draw, stops it with a message that names the file and the key, and nothing is written. `estack derive` prints the cycle's expressions and its figures for every design, and `estack derive --check designs/powering8m.toml` holds them to ngspice (see `doc/cycle.rst`). `estack schematics powering8m` rewrites the xschem schematics and symbols in `designs/powering8m/` and the pulse bench `benches/powering8m/pulse.sp` from the sizing and the load of `designs/powering8m.toml`. Each generated file names that command in its first lines, and a test holds the committed files to a fresh generation. `make netlist DESIGN=NAME` netlists the schematics of any design into `build/netlist/`. `estack bench powering8m --corners tt,ss,ff` runs `signoff sim signoff/powering8m.toml pulse --schematic --corner C` for each corner and passes its output through unchanged, `--mc N` adds `--samples N`, and every `--at NAME=VALUES` is passed on as given. It judges nothing, and its exit status is the worst of the runs. A design without `signoff/NAME.toml`, such as stim15m, is run by `estack.spice` instead, at tt, ss and ff with one value each of `temp`, `vdd` or `dl` from `--at`. `estack size designs/powering8m.toml` characterises the devices if `designs/powering8m/devices.json` is missing or stale, sizes the power core from its loss model, prints the predicted figures per corner and the energy over a sweep of C1, and writes `sizing.json`, the schematics and the pulse bench. A sized point that breaks a constraint is printed and not written. `estack size designs/powering8m.toml --keep` keeps the switch widths and C1 of the present sizing and sets only the times again. The other subcommands (`signoff`, `views`, `datasheet`, `extract`) exit with status 2 and say that they are not built yet. The power core and its bench are described in `doc/power_core.rst`, and the sizing in the guide "Sizing the power core". The level-shifter candidates, simulated by `benches/side/shifters.py`, are compared in the guide "Level shifters from 1.2 V logic". `estack schematics` also writes the five level-shifter cells of the sizing (`powering8m_shift_*`), which `make netlist` netlists and `python3 benches/side/shifters.py --generated` characterises; `python3 benches/side/shifted_unit.py` runs the pulse bench on the unit and the reference behind their shifters from 1.2 V sources. The signed-off pulse bench does not hold the shifters yet, for the reason that the same guide gives.

## Design configurations

A design is described by `designs/NAME.toml`. Every physical value is a string with its unit.

| Key | Meaning | Units | Range |
|---|---|---|---|
| `kit` | process kit | | `ihp-sg13g2` |
| `load.cp` | transducer capacitance | fF, pF, nF | above 0, at most 1 nF |
| `load.rp` | series resistance, only where the element has one | Ohm, kOhm, MOhm | above 0, at most 10 MOhm |
| `drive.frequency` | drive frequency | kHz, MHz, GHz | above 0, at most 100 MHz |
| `drive.vddh` | high supply | mV, V | above 0, at most 6.6 V |
| `footprint.width`, `footprint.height` | cell outline | um, mm | above 0, at most 10 mm |
| `targets.rise`, `targets.fall` | 10-90 % edge times that sizing aims at | ps, ns, us | above 0, below half the period |
| `targets.power_ratio` | supply power against the class-D reference | a plain number | above 0, below 1 |
| `targets.reason` | where the targets come from | text | not empty |

A missing key, an unknown key, a wrong type, a value out of range, an unknown unit or an unknown kit stops every command with a message that names the file and the key, and nothing is written. The footprint of powering8m equals the limits of its specification, and its targets are tighter (9.0 ns edges at ss, 70 °C, 6.27 V and a power ratio of 0.70), so that the rows keep their margin after extraction. stim15m has no locked specification, so its file gives its own targets and their reason.

## Repository

| Folder | Holds |
|---|---|
| `estack/` | the package: command line, design configurations, ngspice runner, cycle derivation and the characterisation decks (`estack/decks/`), the loss model and the sizer, the sizing reader, schematic templates, layout primitives and cells, ring check |
| `designs/` | the design configurations, and per design its characterisation (`devices.json`), sizing (`sizing.json`) and xschem schematics |
| `benches/` | ngspice decks that the sign-off runs, the pulse bench's templates, and the side runs in `benches/side/` |
| `signoff/` | the sign-off configuration, the locked limits, the open list |
| `tests/` | pytest suites, `cases/` (inputs the project writes), `fixtures/` (files taken from elsewhere), `faults/` (planted patches) |
| `doc/` | the review table, the user guides to the cycle derivation and the power core, and the side runs |
