Level shifters from 1.2 V logic
===============================

The unit takes its phases from sg13_lv logic on 0..VDDL, while its switch, keeper and driver inputs swing between 0 and VDDM or between VDDM and VDDH. A shifter therefore sits in front of each of the core's 16 inputs (10 on 0..VDDM, 6 on VDDM..VDDH), and the reference needs 4 of its own. This guide records the candidate cells that were simulated, their figures, and why none of them is in the unit yet. The pulse bench still drives both cells from ideal phase sources on the high-voltage rails, so the ratio that ``signoff run`` prints carries no shifter energy.

Candidate cells
---------------

The cells are in ``benches/side/shifters.sp``. Each takes ``in`` on 0..VDDL, and its output follows ``in``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Output
     - Structure
   * - ``shift_low_latch``
     - 0..VDDM
     - sg13_lv inverter for the complement, cross-coupled sg13_hv PMOS (0.3/2 um) over two 1 um NMOS gated at VDDL, output inverter on ``qb``
   * - ``shift_low_split``
     - 0..VDDM
     - the same latch (1.5 um NMOS), then a stage whose pull-down follows ``in`` and whose pull-up follows the falling ``q``, so that both output edges come from a fast edge
   * - ``shift_low_soft``
     - 0..VDDM
     - the split cell behind two sg13_lv inverters of 0.5 um length, so that the latch sees soft input edges
   * - ``shift_low_hold``
     - 0..VDDM
     - the split cell with latch PMOS of 1 um length, each latch NMOS held on until the other latch node has fallen (its gate is the OR of its input and a copy of it two slow sg13_lv inverters later)
   * - ``shift_high_cascode``
     - VDDM..VDDH
     - the low latch, inverters on 0..VDDM, and on each side a pull-down of a switch, an NMOS cascode and a PMOS cascode (gates on VDDM) into a latch of cross-coupled inverters between VDDM and VDDH; both pull-downs end on one diode-connected NMOS
   * - ``shift_high_kick``
     - VDDM..VDDH
     - the low latch with 3 um NMOS, and two 10.6 fF cap_cmim devices that kick the VDDM..VDDH latch from ``q`` and ``qb``

Figures
-------

``python3 benches/side/shifters.py`` drives each cell from a 1.2 V clock (VDDL scaled with the supply, 100 ps edges, 40 ns period) into 25 fF, the input of MP1's driver, and measures the second period. The delay runs from the input's 50 % crossing to the middle of the output swing. The charge is each rail's net charge over one period, and the energy is their sum times the rail voltages, the load included (25 fF swung over VDDM alone takes 0.27 pJ). The device columns come from the pulse bench's own device-voltage measurement, run once over the sg13_hv and once over the sg13_lv devices: the worst |Vgs| or |Vgd| and the worst |Vds| over the whole run. The script also prints the worst |Vgb|. The table is from one run of the script on the candidate file as committed.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Rise delay (ns)
     - Fall delay (ns)
     - VDDH (fC)
     - VDDM (fC)
     - Energy (pJ)
     - Worst sg13_hv |Vds| (V)
   * - ``shift_low_latch``
     - tt
     - 1.172
     - 2.320
     - 0
     - 267.2
     - 0.888
     - 3.874 (xpf)
   * - ``shift_low_latch``
     - ss
     - 2.080
     - 3.283
     - 0
     - 264.9
     - 0.836
     - 3.673 (xpf)
   * - ``shift_low_latch``
     - ff
     - 0.745
     - 1.797
     - 0
     - 283.0
     - 0.988
     - 4.057 (xpf)
   * - ``shift_low_split``
     - tt
     - 1.180
     - 1.145
     - 0
     - 237.8
     - 0.793
     - 3.939 (xpf)
   * - ``shift_low_split``
     - ss
     - 1.884
     - 1.664
     - 0
     - 223.0
     - 0.706
     - 3.729 (xpf)
   * - ``shift_low_split``
     - ff
     - 0.783
     - 0.856
     - 0
     - 254.4
     - 0.891
     - 4.133 (xpf)
   * - ``shift_low_hold``
     - tt
     - 0.967
     - 1.184
     - 0
     - 209.9
     - 0.741
     - 3.510 (xpt)
   * - ``shift_low_hold``
     - ss
     - 1.517
     - 1.763
     - 0
     - 197.8
     - 0.663
     - 3.404 (xpt)
   * - ``shift_low_hold``
     - ff
     - 0.672
     - 0.878
     - 0
     - 228.7
     - 0.848
     - 3.670 (xnt)
   * - ``shift_high_cascode``
     - tt
     - 1.703
     - 4.849
     - 509.0
     - -164.3
     - 2.823
     - 4.415 (xcnf)
   * - ``shift_high_cascode``
     - ss
     - 2.620
     - 6.968
     - 455.4
     - -123.5
     - 2.474
     - 4.204 (xcnf)
   * - ``shift_high_cascode``
     - ff
     - 1.194
     - 3.575
     - 562.6
     - -197.6
     - 3.221
     - 4.610 (xcnf)

The same run at ss, 0 °C and at ff, 70 °C, both at 6.27 V, gave ``shift_low_latch`` 1.870 and 1.184 ns of rise delay and 3.711 and 3.654 V on xpf, and ``shift_high_cascode`` 4.195 and 4.220 V on xcnf. ``shift_low_soft`` took 1.996 and 1.594 ns at tt and 2.997 and 2.274 ns at ss, 0.45 to 1.11 ns more than ``shift_low_split``, and still put 3.668 to 4.065 V on xpf. ``shift_high_kick`` gave no output edge at any of the five points. The sg13_lv devices stayed at or below 1.466 V in every cell (xf1 of ``shift_low_hold`` at ff), under their 1.65 V rating. Each cell draws under 45 fC per period from VDDL.

What the figures show
---------------------

None of the six cells can go into the unit as it is.

1. Every low cell breaks the 3.3 V rating on its latch at every point, the first three by 3.65 to 4.13 V. When ``qb`` falls, its step couples through xpf's gate into ``q``, which floats for a moment between the release of its NMOS and the turn-on of xpf, and ``q`` dips below vss. Softer input edges do not help (``shift_low_soft``, 3.882 V at tt), because the kick comes from ``qb``, not from the input. Holding each latch node with its NMOS until the other node has fallen (``shift_low_hold``) lowered the worst figure to 3.575 V at tt (gate of xpt) and 3.404 V at ss, with 3.369 to 3.414 V at the two 6.27 V crossings, still over the rating. Its hold NMOS has only VDDL on its gate. A wider hold device or a kick into a node that a stronger device holds is the next attempt.
2. ``shift_low_latch`` rises in 1.17 ns and falls in 2.32 ns at tt. The sink pulses ``nbs_in`` and ``pas_in`` last 0.8 ns at the core's input, so no 1.2 V pulse could make them through this cell: its input pulse would have to be 0.35 ns shorter than nothing. ``shift_low_split`` removes the asymmetry (1.18 and 1.15 ns).
3. The delay of the low cells spreads over 0.8 to 1.5 ns between ff and ss, and that of the high cell over 3.4 ns on its falling edge. The hand-overs of the core leave 0.5 ns of dead time and 0.15 ns between a keeper and its switch, so paths of different structure cannot share the same 1.2 V timing at every corner. Paths that hand over must pass through cells of one structure, and the delay must be small against the dead time or scale with the switches.
4. ``shift_high_cascode`` puts 4.42 V (tt) and 4.20 V (ss) across its NMOS cascode, because the foot of the side that is off sinks towards vss while the PMOS cascode holds its drain at VDDH. It also takes 509 fC a period from VDDH and returns 164 fC into VDDM at tt, because its latch fights the pull-down for the whole slow rise of the other latch node. A keeper that holds the idle foot at VDDM would bring the cascode back to VDDM, and a return into VDDM fails the bench's own return row.
5. The kicked cell gave no output edge: its latch restores each node while ``q`` and ``qb`` are still moving, so neither kick carries a latch node past the other. A kick from an edge that is fast against the latch, with the low latch's fast-falling node on each side, is still the way to a high shifter that draws little from VDDH.

Energy against the power ratio
------------------------------

The sign-off run of the repaired core (``signoff run signoff/powering8m.toml``, tt, 0 °C, 6.6 V) gave 590.1 uW for the unit and 917.9 uW for the reference, that is 73.8 and 114.7 pJ per cycle at 8 MHz. Ten ``shift_low_hold`` and six ``shift_high_cascode`` cells at their tt figures add 7.4 and 16.9 pJ to the unit, and two of each add 7.1 pJ to the reference, so the ratio would move from 0.643 to about 0.81. The high cells cost most: their VDDH charge alone is 20 pJ of the 24 pJ added to the unit. A ratio of 0.68 with the shifters, which keeps about 0.02 for the phase generator under 0.70, leaves the unit about 5 pJ for all its shifters together, or about 0.3 pJ a cell, near the 0.27 pJ that the 25 fF load itself takes. Reaching it needs a high shifter that takes its charge from VDDM through a coupling capacitor rather than from VDDH through a fighting latch, and fewer shifted phases: the four sink and share-drive inputs could come from 0..VDDM logic after one shifter each, once the phase generator makes its taps on 0..VDDM.
