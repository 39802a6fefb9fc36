Level shifters from 1.2 V logic
===============================

The unit takes its phases from sg13_lv logic on 0..VDDL, while its switch, keeper and driver inputs swing between 0 and VDDM or between VDDM and VDDH. A shifter therefore sits in front of each of the core's 16 inputs (10 on 0..VDDM, 6 on VDDM..VDDH), and the reference needs 4 of its own. This guide records the candidate cells that were simulated first and why none of them could be used, then the cells that ``estack schematics`` now generates from ``sizing.json``, their figures, and the unit and the reference driven through them from 1.2 V sources. The signed-off pulse bench still drives both cells from phase sources at the core's levels, so the ratio that ``signoff run`` prints carries no shifter energy; the last sections say why, and what the shifted unit gives.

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

The unit's shifter cells
------------------------

The cells are written by ``estack schematics`` from ``cells.powering8m_shift_*`` of ``sizing.json`` (``designs/powering8m/powering8m_shift_*.sch``). Their sizes come from ``estack/base.json`` and are not scaled with the load, because each drives one driver input. Every sg13_hv device is at L >= 0.6 um (NMOS) or 0.5 um (PMOS).

``shift_low`` (0..VDDL to 0..VDDM) answers the first finding above. Its latch (PT and PF, 0.3/1 um) is pulled down on one side by a 2 um NMOS gated from VDDL, as before, but each latch node now also has an NMOS keeper (KT, KF, 0.6 um) gated by the other node, so that a low node never floats while its input device turns off. The overshoot of the high node came from the input device's own gate edge: the rising gate lifted the node that only the weak PMOS held. DT and DF, each a 1 um NMOS with its drain and source on the latch node and its gate on the complementary input, put the opposite charge on the node at each edge. The output follows ``in`` through a small inverter from ``q`` and an output inverter (2/1 um). ``shift_low_wide`` has a 6/3 um output for the large inputs of NB's and PA's drivers. ``shift_mid`` has its output NMOS on VDDL, so that its output swings VDDL..VDDM: it drives ``spc_in`` of the three-level drivers, whose CP would otherwise hold VDDM plus the overshoot of its drain from gate to drain.

``shift_high`` (0..VDDL to VDDM..VDDH) is the same latch, then two 0..VDDM inverters that give fast complementary edges ``a`` and ``ab``, and two 4 by 4 um cap_cmim devices (CA, CB, about 24 fF each) that kick a latch of 0.3 um devices between VDDM and VDDH, whose NMOS sit in isolated p-wells on VDDM. The kick carries each latch node most of the way, so the upper latch draws only its own completion from VDDH and never fights a pull-down, which was the cost of ``shift_high_cascode``. The earlier kicked candidate failed because it was kicked from the slow latch nodes; here both kicks come from inverter edges. ``shift_high_wide`` has a 4/2 um output for MP1's driver.

.. list-table:: Shifter of each core input
   :header-rows: 1

   * - Cell
     - Inputs
   * - ``shift_low``
     - ``n_in``, ``kx_in``, ``nbs_in``, ``pas_in``, ``na_sl_in``, ``pb_sl_in``
   * - ``shift_low_wide``
     - ``nb_in``, ``pa_in``
   * - ``shift_mid``
     - ``na_spc_in``, ``pb_spc_in``
   * - ``shift_high``
     - ``ky_in``, ``na_sh_in``, ``na_kh_in``, ``pb_sh_in``, ``pb_kh_in``
   * - ``shift_high_wide``
     - ``p_in``

The reference takes ``p_in`` through ``shift_high_wide``, ``n_in`` and ``kx_in`` through ``shift_low`` and ``ky_in`` through ``shift_high``.

Figures of the generated cells
------------------------------

``python3 benches/side/shifters.py --generated`` runs the netlisted cells (``make netlist``) on the same 25 fF load and 40 ns clock as the candidates, at tt and at the six points of the 6.27 V rows. The device columns are the worst over the whole run, the first period included. The table is from one run of that command on the committed cells (35 runs, 38 s on eight workers).

.. list-table::
   :header-rows: 1

   * - Cell
     - Point
     - Rise delay (ns)
     - Fall delay (ns)
     - VDDH (fC)
     - VDDM (fC)
     - Energy (pJ)
     - Worst sg13_hv gate (V)
   * - ``shift_low``
     - tt
     - 1.348
     - 0.805
     - 0
     - 226.9
     - 0.758
     - 3.415
   * - ``shift_low``
     - ss, 70 °C, 6.27 V
     - 1.932
     - 1.238
     - 0
     - 217.7
     - 0.691
     - 3.236
   * - ``shift_low``
     - ff, 0 °C, 6.27 V
     - 1.177
     - 0.690
     - 0
     - 217.1
     - 0.690
     - 3.247
   * - ``shift_low_wide``
     - tt
     - 1.502
     - 0.883
     - 0
     - 349.1
     - 1.161
     - 3.407
   * - ``shift_mid``
     - tt
     - 1.275
     - 0.982
     - 0
     - 186.1
     - 0.551
     - 3.415
   * - ``shift_high``
     - tt
     - 1.789
     - 1.167
     - 177.7
     - 7.0
     - 1.205
     - 4.827
   * - ``shift_high``
     - ss, 70 °C, 6.27 V
     - 2.497
     - 1.703
     - 165.0
     - 10.7
     - 1.076
     - 3.236
   * - ``shift_high``
     - ff, 0 °C, 6.27 V
     - 1.580
     - 1.018
     - 171.8
     - 6.2
     - 1.105
     - 4.941
   * - ``shift_high_wide``
     - tt
     - 1.801
     - 1.165
     - 232.3
     - -47.6
     - 1.386
     - 4.751

At the six 6.27 V points every low and mid cell stays at or below 3.249 V on every sg13_hv device, and the sg13_lv devices at or below 1.184 V. ``shift_mid`` returns about 50 fC a period into VDDL, the charge of its load between VDDM and VDDL. The rise delay is the slow edge of every cell, 0.5 to 0.8 ns longer than the fall, because the output follows the latch's PMOS edge.

The high cells give 4.1 to 4.9 V on HP2 at tt and at four of the six 6.27 V points, and 3.24 V at the other two. That figure comes from the first edge of the run: the upper latch wakes in whatever state the simulator settles, and where that state disagrees with ``a``, the first kick drives a latch node beyond VDDH. From the second edge on, the upper latch follows ``a``, and a run measured from the second period gives at most 3.249 V at 6.27 V and 3.415 V at tt. The unit therefore needs its upper latches set to the state of their inputs at power-up, which is the start-up bench's business; the pulse bench sets them with its initial conditions.

The unit behind its shifters
----------------------------

``python3 benches/side/shifted_unit.py`` builds the unit and the reference with their shifters (``estack.schematics.blocks(sizing, shifted=True)``), writes and netlists their views under ``build/side/shifted_unit/``, and runs the pulse bench on them from 1.2 V sources with 100 ps edges. Each source edge comes early by its shifter's delay at tt, from ``shifter_delay`` in ``sizing.json``, so that the core inputs move at the offsets that the ideal sources gave, and the core's periods start 5 ns into the run so that no early edge falls before the start. The bench also prints every path's delay (``ls_<source>_rise_ns`` and ``_fall_ns``), their worst ``ls_delay_ns`` with the path named, and the worst gate, drain and bulk voltage of the sg13_lv devices of each cell apart from the sg13_hv ones. The figures below are from one run of that command at the 18 points of the specification on the committed sizing (18 runs, 6 min 19 s on eight workers).

.. list-table::
   :header-rows: 1

   * - Figure
     - With the shifters
     - Where
   * - Power ratio
     - 0.750 to 0.775
     - 0.7499 at ss, 0 °C, 6.93 V; 0.7748 at ff, 0 °C, 6.93 V
   * - Rise, fall
     - at most 7.461 and 6.208 ns
     - ss, 70 °C, 6.27 V
   * - Crowbar, settle
     - at most 0.783 % and 0.341 %
     - ff, 0 °C, 6.93 V; ff, 70 °C, 6.6 V
   * - Gate voltage at 6.27 V
     - 3.311 to 3.353 V, over 3.3 V at all six points
     - KY, ss, 0 °C (PH of PB's driver at ss, 70 °C)
   * - Drain voltage at 6.27 V
     - 3.301 to 3.343 V, over 3.3 V at all six points
     - YN of KY's driver, ff, 0 °C
   * - Bulk voltage at 6.27 V
     - 3.268 to 3.343 V, over at tt, 0 °C and ff, 0 °C
     - KY, ff, 0 °C
   * - Well forward bias
     - at most 0.614 V, over 0.4 V at ss, 70 °C (6.27 and 6.6 V) and ff, 0 °C, 6.93 V
     - node h of NA's driver, ss, 70 °C, 6.27 V
   * - VDDL returned
     - 0.257 pC at ss, 70 °C, 6.27 V, none elsewhere
     -
   * - sg13_lv gate, drain, bulk
     - at most 1.280, 1.299 and 1.26 V
     - every point under 1.65 V
   * - ``ls_delay_ns``
     - 1.438 to 2.540 ns
     - ``p_in`` rising at every point

At tt, 0 °C, 6.6 V the unit draws 707.8 uW and the reference 940.5 uW, against 590.1 and 917.9 uW with the core-level sources (sign-off run of the repaired core): the shifters add 14.7 pJ a cycle to the unit and 2.8 pJ to the reference, and the ratio moves from 0.643 to 0.753. The target of 0.68 is missed at every point, and so is the stretch row's 0.75 at 17 of 18; the specification's 0.85 holds. The six high cells cost most, about 1.1 to 1.4 pJ each with their loads, then the two wide low cells at about 1.1 pJ. The next step that would save most is fewer shifted phases: with the phase logic on 0..VDDM after one shifter, as the next issue's generator allows, the ten low cells become plain 0..VDDM gates, which removes their latch fight (about 0.4 pJ a cell beyond the load), and the high cells could be kicked from that logic without a low latch of their own.

The shifted unit also breaks figures that the core-level sources met. Every 6.27 V gate and drain figure is now 0.01 to 0.06 V over 3.3 V (it was 3.291 and 3.285 V), PB's and NA's driver midpoints forward-bias by up to 0.61 V at ss, 70 °C, and VDDL takes back 0.257 pC there. The shifter delays are compensated at tt only, and they scale by 1.4 to 1.5 from ff to ss, so the hand-overs that the ideal sources placed 0.15 to 0.5 ns apart drift by up to 0.5 ns: at ss, 70 °C ``p_in`` rises 2.54 ns after its source against 1.83 ns at tt, and ``nbs_in`` falls 0.91 ns after its source while ``nb_in`` falls 1.39 ns after. Paths of different shifter cells that hand over need the same delay at every corner, or the generator's taps must scale with them.

The same script at the specification's three corners (``--points tt_27_6.6,ss_70_6.27,ff_0_6.93``) gave ``ls_delay_ns`` of 1.831 ns at tt, 2.540 ns at ss and 1.438 ns at ff, each on ``p_in``'s rising edge, and a ratio of 0.756 at tt. With the phase offsets scaled as the delay line would scale them at ss (``--points ss_70_6.27 --dl 1.291``) the unit rose in 8.73 ns and fell in 7.20 ns (8.55 ns rise with the core-level sources), its wells stayed at or below 0.271 V and VDDL drew 0.325 pC net, so the well and VDDL misses at ss, 70 °C come from offsets that do not scale with the shifters; KY's gate figure stayed at 3.357 V. The table gives the difference between the delays of the two paths of each hand-over (first minus second), from the same runs; the shifter delay table compensates the difference at tt, so what moves the hand-over is its change from tt.

.. list-table::
   :header-rows: 1

   * - Hand-over (first, second path)
     - tt (ns)
     - ss, 70 °C, 6.27 V (ns)
     - ff, 0 °C, 6.93 V (ns)
   * - KY off, MP1 on (``ky_in`` rise, ``p_in`` rise)
     - -0.118
     - -0.147
     - -0.099
   * - KX off, MN1 on (``kx_in`` fall, ``n_in`` fall)
     - -0.005
     - -0.006
     - -0.004
   * - NB's sink, NB's driver (``nbs_in`` rise, ``nb_in`` rise)
     - -0.407
     - -0.530
     - -0.323
   * - PA's sink, PA's driver (``pas_in`` rise, ``pa_in`` rise)
     - -0.327
     - -0.423
     - -0.265
   * - NA's driver, PS against PC (``na_sh_in`` fall, ``na_spc_in`` fall)
     - 0.270
     - 0.312
     - 0.238
   * - PB's driver, PS against PC (``pb_sh_in`` rise, ``pb_spc_in`` rise)
     - 0.550
     - 0.696
     - 0.454

Paths through the same cell (KX and MN1) stay within 0.01 ns of each other at every corner; paths through different cells move by up to 0.15 ns between tt and ss.

Two attempts on the KY figure were run with the side script's cells and bench, changed in memory, at the six 6.27 V points (not committed). The worst event is MP1's turn-on: ``ky_in`` rises 0.1 ns after ``p_in`` at ss, 0 °C, the fast fall of MP1's gate pulls y 0.12 V below VDDM through MP1's gate-drain capacitance while KY still holds it, and the rising input of KY's driver kicks KY's gate 0.1 V above VDDH, so KY sees 3.353 V from gate to drain. Driving ``p_in`` through ``shift_high`` (2/1 um output) instead of ``shift_high_wide`` slowed MP1's gate and took KY off the list (gate figure 3.302 to 3.347 V, now PC of NA's driver at ss, 0 °C), but MP1's drain reached 3.484 V at ss, 70 °C, because y fell towards out between KY's release and MP1's turn-on. Keeping ``shift_high_wide`` and releasing KY 0.4 ns after MP1's turn-on instead of 0.15 ns gave gate and drain figures of 3.302 to 3.347 V, with PH of PB's driver at 3.30 to 3.31 V and PC of NA's driver at 3.347 V at ss, 0 °C, and left the VDDL return and the wells as they were. Neither attempt brings every 6.27 V figure under 3.3 V, so the phase table and the cells were left as they are.

Why the signed-off bench keeps its core-level sources
------------------------------------------------------

One pulse run of the shifted unit took 122 to 126 s on one thread at tt, 0 °C, 6.6 V and at ss, 70 °C, 6.27 V, against 21.3 and 21.2 s for the unit without shifters at the same points: the 20 shifters bring 360 devices to the 82 MOS devices of the two cells. These times come from a scratch script outside the project, which rendered the same benches through ``estack.pulse`` and ran them one at a time through ``estack.spice``. ``signoff run`` made 51 pulse runs in the last CI run (18 points, 30 mismatch samples and three corners for the stretch rows), so at 124 s a run its spec group alone would take about 53 minutes on two cores, an estimate from those figures, and ``.ci/run`` must end within 60. The same scratch script, with the time step bounded at 50 ps instead of 20 ps, took 57 s a run but moved the worst device voltages by up to 27 mV, which is the margin that the 6.27 V rows hold, so the bench's step was not changed. Until the unit's run is shorter, the signed-off bench keeps the core-level sources, the own rows ``pulse_lv_vgs``, ``pulse_lv_vds`` and ``pulse_lv_vgb`` and the fault with an sg13_lv inverter on VDDM are not in ``signoff/powering8m.toml``, and the shifted figures above come from the side script. The open list says so under ``estack:size``.
