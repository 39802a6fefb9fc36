The one-capacitor cycle
=======================

Every pulser unit recovers part of the load charge through one storage capacitor C1 on node s. With ideal switches the cycle is fixed by charge conservation alone, and ``estack derive`` works it out in sympy before any device is sized. Later steps start from its numbers, so ``estack derive --check`` holds them to an ngspice run with ideal switches.

The cycle
---------

The load C0 (the transducer capacitance Cp) is driven from the supply V0 (VDDH) through four phases in every period.

.. list-table::
   :header-rows: 1

   * - Phase
     - Switch
     - Charge balance
   * - SU, share up
     - out to s
     - s falls from V1 to V2 and lifts the discharged out to V2
   * - PU, pull-up
     - out to VDDH
     - VDDH delivers C0 (V0 - V2)
   * - SD, share down
     - out to s
     - out at V0 and s at V2 settle at V1
   * - PD, pull-down
     - out to vss
     - out is discharged, s holds V1

Charge conservation over SD, C0 V0 + C1 V2 = (C0 + C1) V1, and over SU, C1 V1 = (C0 + C1) V2, gives the steady state.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Expression
   * - V1, s after SD
     - V0 (C0 + C1) / (C0 + 2 C1)
   * - V2, s and out after SU
     - V0 C1 / (C0 + 2 C1)
   * - ripple of s, V1 - V2
     - V0 C0 / (C0 + 2 C1), which is C0 V2 / C1
   * - charge from VDDH per cycle
     - C0 (V0 - V2)
   * - energy from VDDH per cycle
     - C0 V0 (V0 - V2)
   * - energy against class-D (C0 V0\ :sup:`2`)
     - 1 - V2 / V0 = (C0 + C1) / (C0 + 2 C1)

At C1 = C0 this gives V2 = V0 / 3, V1 = 2 V0 / 3 and a ratio of 2/3, which the tests hold both the sympy result and the ngspice run to.

The thesis Energy-Efficient High-Voltage Driver for High-Frequency Ultrasound Medical Applications derives the same V2 in section 3.2.2 (equation 3.10) and the same V1 in section 6.1 (equation 6.2). Its equation 6.3 prints V2 with an extra factor V0, so it has the dimension of a voltage squared. ``estack.derive.dimension`` finds this, and a test shows that the printed form fails the check while the derived form passes.

Start-up from a discharged C1
-----------------------------

Let u be s before SU. One period maps it to a u + b, with a = (C1 / (C0 + C1))\ :sup:`2` and b = C0 V0 / (C0 + C1), and the fixed point b / (1 - a) is V1. From u = 0, V2 of period k misses its steady value by a\ :sup:`k-1` of it. It is therefore within 1 % from period 1 + ceil(ln 0.01 / ln a) on. A large C1 settles slowly, because a approaches 1.

.. list-table::
   :header-rows: 1

   * - C1 / C0
     - a
     - Periods to within 1 %
   * - 0.1
     - 0.0083
     - 2
   * - 1
     - 0.25
     - 5
   * - 4
     - 0.64
     - 12
   * - 8
     - 0.79
     - 21

The pre-layout and extracted benches start s at a settled level for this reason. Note that the map assumes ideal switches, so a real unit with its losses and a lower V2 settles at a different rate.

Running the derivation
----------------------

``estack derive`` prints the expressions and, for every ``designs/*.toml`` (or the files you name), the figures over C1 from C0 / 10 to 8 C0. You can give your own storage capacitances with ``--c1 "10 pF"``, once for each value. The command reads every configuration before it prints or runs anything, and a bad file stops it with a message that names the file and the key.

The powering8m rows below come from ``estack derive designs/powering8m.toml``.

.. list-table::
   :header-rows: 1

   * - C1
     - V1 (V)
     - V2 (V)
     - Energy (pJ)
     - Power (uW)
     - Against class-D
   * - 0.25 pF
     - 6.050
     - 0.550
     - 99.83
     - 798.6
     - 0.917
   * - 2.5 pF
     - 4.400
     - 2.200
     - 72.60
     - 580.8
     - 0.667
   * - 10 pF
     - 3.667
     - 2.933
     - 60.50
     - 484.0
     - 0.556
   * - 20 pF
     - 3.494
     - 3.106
     - 57.65
     - 461.2
     - 0.529

Class-D at the same load draws 871.2 uW. The ideal energy keeps falling as C1 grows, but above about 4 C0 it hardly does, while the MIM area and the share time constant keep growing. The losses that set the real optimum are not in this model.

The ideal-switch check
----------------------

``estack derive --check`` writes the deck ``estack/decks/ideal_cycle.sp`` for each C1 and runs it twice through the project's ngspice runner: once with s started at the derived V1, measured in the third period, and once with C1 discharged, run until the map is within 1e-5 and measured in the last period. The deck holds an ideal VDDH source, the load, C1 and four ``sw`` switches (10 Ohm on, 1 TOhm off), each closed for a quarter period less a dead time of 1 % of the period at both ends. These ideal elements stay in this deck and never enter a cell. The charge that VDDH delivers is integrated by a current-controlled source into 1 pF, because ``meas integ`` on the source current gave 11 % too little in the runs from a discharged C1 at 4 C0 and C0 / 10. The meter is integrated by the simulator with the same method and steps as the load.

V1, V2 and the VDDH energy of each run must agree with the derivation within 1 %, and the period in which the discharged run comes within 1 % of V2 must equal the derived one. Any ngspice error, a measurement that found nothing or a run stopped at its step limit fails the check. The figures below come from ``estack derive --check designs/powering8m.toml designs/stim15m.toml`` with ngspice 45 on this project's machine.

.. list-table::
   :header-rows: 1

   * - Design
     - C1 / C0
     - Largest difference, settled start
     - Largest difference, discharged start
     - Periods, derived and ngspice
   * - powering8m
     - 1
     - 0.0000 %
     - 0.0004 %
     - 5 and 5
   * - powering8m
     - 4
     - 0.0000 %
     - 0.0015 %
     - 12 and 12
   * - powering8m
     - 0.1
     - 0.0000 %
     - 0.0001 %
     - 2 and 2
   * - stim15m
     - 1
     - 0.0004 %
     - 0.0084 %
     - 5 and 5
   * - stim15m
     - 4
     - 0.0000 %
     - 0.0009 %
     - 12 and 12
   * - stim15m
     - 0.1
     - 0.0180 %
     - 0.0180 %
     - 2 and 2

The runner
----------

Every simulation of the project goes through ``estack/spice.py``. Each run gets a fresh folder under ``build/`` with the kit's ``.spiceinit``, and ngspice runs there with ``PDK_ROOT`` and ``PDK`` set and one thread. The deck's title line is followed by the ``cornerMOShv.lib`` and ``cornerCAP.lib`` sections of the corner (their mismatch sections and ``.options seed`` when a seed is given), the temperature and ``.param vdd``. Each run is bounded by a number of accepted time points (``stop after``, 200 000 unless a job sets its own), not by seconds. Runs of one batch go side by side on the cores that the process may use, and one failed run fails the batch. A failure names the deck and the first error line that ngspice printed, and a run never returns a zero in place of a figure.
