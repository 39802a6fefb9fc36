Power core of powering8m
========================

The power core drives the output between 0 V and VDDH with a two-high sg13_hv stack and moves part of the load charge into and out of the storage capacitor C1 through two direct share paths. Each share path is a pair of devices with a kept midpoint, so no share passes the fixed-gate cascodes MP2 and MN2. The class-D reference has the same stack, keepers and gate drivers and no storage path, and it is the yardstick of the power rows.

Every device size, the C1 split and the phase timing live in ``designs/powering8m/sizing.json``. The file is written by ``estack size designs/powering8m.toml`` (see the guide "Sizing the power core"), and its first key says so. After ``initial`` it holds a ``predicted`` object with the figures the sizer expects at the corner points ``tt``, ``ss`` and ``ff`` (for example ``power_ratio``, ``rise_ns`` and ``v1_v``) as finite numbers. The power core release had a hand sizing from the requoted direct-share study, which is kept as the sizer's starting point in ``estack/base.json``. ``estack schematics powering8m`` writes the xschem schematics, their symbols and the pulse bench from it, and ``estack draw powering8m`` draws the output stack from the same file.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices (W in um)
     - Job
   * - ``powering8m_stack``
     - MP1 33.95, MP2 59.4, MN2 15.6, MN1 11.55, MB1 and MB2 2, KX 2, KY 2
     - output stack, MN2's isolated p-well held at the lower of x and out by MB1 and MB2
   * - ``powering8m_stack_drive``
     - four inverters (PMOS 10.5, 3.5 or 3, NMOS 5 or 1.5)
     - MP1 and KY gates on VDDM..VDDH, MN1 and KX gates on 0..VDDM
   * - ``powering8m_share_down``
     - NA 9.5 (isolated), NB 186.2, KM 3 (isolated), self-bias pairs of 0.5, CM 0.2 pF
     - out to s through NA and NB, midpoint m kept at VDDM by KM except in SD
   * - ``powering8m_share_up``
     - PB 20, PA 110, KN 3, self-bias pairs of 0.5, CN 0.2 pF
     - s to out through PA and PB, midpoint n kept at VDDM by KN except in SU
   * - ``powering8m_level3_na``, ``powering8m_level3_pb``
     - PH 6.5 to 7.5, KH 5 to 5.5, QH, PC, NC, NL, KL 1.5 to 2 and three control inverters
     - drive NA's and PB's gates to 0, VDDM or VDDH through a stack with kept midpoints h and l
   * - ``powering8m_share_drive``
     - PMOS 31.85 or 14.55 to VDDM, NMOS 4 or 2 to VDDL, sink 5.5 or 2.5 cascoded by 8 or 3.5
     - NB and PA gates, falling edges taken into vss by a short sink pulse
   * - ``powering8m_storage``
     - four cap_cmim of 49.84 um by 49.84 um
     - C1, 14.94 pF at cap_typ
   * - ``powering8m_core``
     - the blocks above
     - the power core
   * - ``powering8m``
     - ``powering8m_core``
     - the unit, which gains the phase generator and the level shifters later
   * - ``powering8m_classd``
     - ``powering8m_classd_stack`` (MP1 21.5, MP2 29.4, MN2 15.6, MN1 7) and ``powering8m_stack_drive``
     - class-D reference, matched to the unit's edges at tt

NMOS devices are drawn at L = 0.6 um and PMOS devices at L = 0.5 um. An NMOS whose bulk is not vss is an isolated NMOS. Every self-biased well is tied to the higher (n-well) or the lower (p-well) of its device's two diffusions by two small cross-coupled devices.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Level
     - Use
   * - ``out``
     - 0 to VDDH
     - transducer electrode
   * - ``vddh``, ``vddm``, ``vddl``, ``vss``
     - vdd, vdd / 2, 1.2 V * vdd / 6.6, 0
     - rails
   * - ``p_in``, ``ky_in``, ``na_sh_in``, ``pb_sh_in``
     - VDDM..VDDH
     - MP1, KY and the VDDH switches of the three-level drivers
   * - ``n_in``, ``kx_in``, ``nbs_in``, ``pas_in``, ``na_sl_in``, ``pb_sl_in``
     - 0..VDDM
     - MN1, KX, the NB and PA sinks, and the lower switches of the three-level drivers
   * - ``nb_in``, ``pa_in``, ``na_spc_in``, ``pb_spc_in``
     - VDDL..VDDM
     - NB, PA and the upper cascodes of the three-level drivers

The reference has ``out``, ``vddh``, ``vddm``, ``vss``, ``p_in``, ``n_in``, ``kx_in`` and ``ky_in``.

Phases
------

A period of 125 ns starts with share-up (SU, 4.231 ns of PA gate at tt), then a dead time of 0.5 ns, then pull-up (PU). Share-down (SD, 3.408 ns) starts half a period less one dead time after the rising edge, and pull-down (PD) follows it after one dead time. KX turns on 1 ns after MP1 and is released as MN1 turns on. KY turns on 1 ns after MN1 and is released as MP1 turns on. The reference's keepers take the same releases but turn on 6 ns after its switches, so that out has passed VDDM. ``estack/pulse.py`` builds the phase sources from the ``timing`` table of the sizing and refuses sources whose edges overlap or leave the period.

The pulse bench
---------------

``benches/powering8m/pulse.sp`` drives the unit and the reference from the same phase sources onto equal loads. The load is ``load.cp`` of the design's configuration (2.5 pF in ``designs/powering8m.toml``), and the crowbar figure is taken against the same Cp. Each design's bench is written to ``benches/NAME/pulse.sp`` from the shared template ``benches/pulse.sp.j2``. Each cell has rail sources of its own, all from ``{vdd}``. The run starts at the end of pull-down with s at the fraction of vdd that the sizing gives (0.534) and x, y, m and n at their kept levels, runs four periods, keeps the last three and measures the last. Its figures are listed below. The measurements are jinja2 macros in ``benches/measure.j2``, and ``tests/test_pulse_measure.py`` holds each of them to a hand calculation on a stand-in deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``rise_ns``, ``fall_ns``, ``ref_rise_ns``, ``ref_fall_ns``
     - 10-90 % edges of the unit and the reference in the last period
   * - ``out_high_v``, ``out_low_v``
     - out at the end of PU and of PD
   * - ``v1_v``, ``v2_v``, ``s_min_v``, ``s_max_v``
     - s after SD, out after SU, and the range of s
   * - ``RAIL_net_pc``, ``RAIL_drawn_pc``, ``RAIL_return_pc``
     - net charge per cycle, charge without returns and net charge taken back, for vddh, vddm and vddl of the unit and ``ref_vddh``, ``ref_vddm`` of the reference
   * - ``power_uw``, ``ref_power_uw``, ``power_ratio``
     - supply power, each rail's net charge times its voltage times f, and a rail that takes charge back counts as zero
   * - ``crowbar_pc``, ``crowbar_pct``
     - charge that MP1 draws while KY, MN1, NA or PB carries charge away from y, x or out, in percent of Cp VDDH
   * - ``settle_pct``
     - change of C1 V(s) between the ends of the last two periods, in percent of the VDDH charge per cycle
   * - ``vgs_max_v``, ``vds_max_v``, ``vgb_max_v``
     - worst gate figure (the larger of \|Vgs\| and \|Vgd\|), \|Vds\| and \|Vgb\| of any device of the unit, with the device named on an ``echo`` line
   * - ``ref_vgs_max_v``, ``ref_vds_max_v``, ``ref_vgb_max_v``
     - the same for the reference, printed and not judged
   * - ``well_forward_v``, ``well_NET_v``, ``mn2_well_forward_v``
     - worst forward bias of any well of the unit that is not on a rail, each such well, and MN2's bulk against out and x
   * - ``kx_out_v``, ``ky_out_v``, ``ref_kx_out_v``, ``ref_ky_out_v``
     - out when each keeper turns on

The bench prints no ``ls_delay_ns``, because the level shifters do not exist yet, so the stretch row ``ls_delay`` reads "not measured". The kit's ``ids`` of a PSP device carries no sign, so the crowbar counts a path only while its first node is the higher one. The crowbar probes devices by their schematic names, which an extracted netlist renumbers, so the bench runs on the schematic only until that is solved (``estack:pulse:extracted``).

You run one bench over corners while you design with

.. code-block:: sh

   estack schematics powering8m
   make netlist
   estack bench powering8m --corners tt,ss,ff

and add ``--mc 30`` for mismatch. Each ``--at NAME=VALUES`` is passed to ``signoff sim`` as given. ``--at temp=27`` replaces the temperatures of the rows, which otherwise sweep 0 and 70 °C, and ``--at dl=1.291`` runs the phase sources with the delay line's ratio at ss, because signoff's parameter line follows the bench's own ``.param`` line and so takes its place. Note that ``signoff sim`` also runs the 30 mismatch samples of the ``crowbar_mc`` row unless you give ``--mc 0``. ``signoff run signoff/powering8m.toml`` measures every row, and the rows of the unit stay open until the unit is drawn.

A design without a signoff configuration, such as stim15m, is benched by the project's own ngspice runner instead:

.. code-block:: sh

   estack schematics stim15m
   make netlist DESIGN=stim15m
   estack bench stim15m

The bench is run once per corner point on ``build/netlist/NAME.spice`` and ``build/netlist/NAME_classd.spice``, and every figure is printed as ``name = value`` in the order the bench prints it, under a line that names the point and the deck. The run folders are placed in ``build/bench/NAME/``, and the exit status is 1 when any run fails.

.. list-table::
   :header-rows: 1

   * - Point
     - Process
     - Temperature
     - vdd
     - MIM capacitors
   * - ``tt``
     - tt
     - 27 °C
     - 6.6 V
     - cap_typ
   * - ``ss``
     - ss
     - 70 °C
     - 6.27 V
     - cap_wcs
   * - ``ff``
     - ff
     - 0 °C
     - 6.93 V
     - cap_bcs

On this route ``--at`` can set ``temp``, ``vdd`` and ``dl``, one value each, for every point, and ``--mc`` is refused, because mismatch needs a signoff configuration.

Results on the schematic
------------------------

The sized point of ``estack size`` was run through ``signoff run signoff/powering8m.toml`` with the bench at four periods, called the sizing run. Its spans over the 18 points of the locked rows are below. Rise and fall hold ts and td at their tt values (dl = 1).

.. list-table:: Sizing run, 18 points
   :header-rows: 1

   * - Figure
     - Span
     - Limit
   * - rise, fall
     - 6.02 to 7.25 ns, 5.33 to 6.36 ns
     - 10 ns
   * - power ratio
     - 0.643 to 0.664
     - 0.85 (0.75 stretch)
   * - crowbar, over 30 samples at tt
     - 0.25 to 0.53 %, 0.37 to 0.40 %
     - 2 %
   * - settle
     - 0.001 to 0.72 %
     - 1 %
   * - gate, drain and bulk voltage
     - 3.23 to 3.58 V, 3.25 to 3.61 V, 3.39 to 3.78 V
     - 3.3 V
   * - charge returned into VDDH, VDDM, VDDL
     - 0 pC at every point
     - 0 pC
   * - worst forward-biased well, MN2's well
     - 1.04 to 1.22 V, 0.33 to 0.37 V
     - 0.4 V
   * - stack bench, charge returned into VDDM
     - 0.12 to 0.17 %
     - 1 %

Against the hand point, the rise at ss fell from 8.86 ns to 7.25 ns and the fall from 7.55 ns to 6.36 ns, while the worst power ratio rose from 0.656 to 0.664, the crowbar from 0.52 % to 0.53 %, the settle figure from 0.58 % to 0.72 % and MN2's well from 0.366 V to 0.367 V. The stack bench, which returned no charge into VDDM with the hand widths, now returns 0.17 % of Cp VDDH at tt through KY, because y is larger with the wider MP1 and MP2. The C1 fault is now caught (0.863 against 0.85 at ff, 70 °C, 6.27 V), and VDDL no longer takes charge back at 70 °C.

The tables that follow are the power-core run of the hand point.

The figures below come from one ``signoff run signoff/powering8m.toml`` of the power core on its schematics, called the power-core run (the release that added the core, before its own rows were given the six temperature and supply points). The nominal columns are the corners' own points, and the last column spans the 18 points of the locked rows (tt, ss and ff at 0 and 70 °C and 6.27, 6.6 and 6.93 V). No shifter energy is charged, because the phase sources are ideal. Charging the study's 0.2 pJ per shifter edge (32 edges of the unit, 8 of the reference) would raise the ratio at tt from 0.632 to about 0.68.

.. list-table:: Pulse bench on the schematic, ``signoff run signoff/powering8m.toml``, power-core run
   :header-rows: 1

   * - Figure
     - tt, 27 °C, 6.6 V
     - ss, 70 °C, 6.27 V
     - ff, 0 °C, 6.6 V
     - ff, 0 °C, 6.93 V
     - 18 points
   * - V1 (s after SD)
     - 3.63 V
     - 3.47 V
     - 3.61 V
     - 3.79 V
     - 3.44 V to 3.83 V
   * - V2 (out after SU)
     - 2.77 V
     - 2.40 V
     - 2.83 V
     - 2.99 V
     - 2.40 V to 2.99 V
   * - s min
     - 3.03 V
     - 2.99 V
     - 2.94 V
     - 3.08 V
     - 2.81 V to 3.28 V
   * - s max
     - 3.63 V
     - 3.47 V
     - 3.62 V
     - 3.80 V
     - 3.45 V to 3.83 V
   * - rise
     - 7.14 ns
     - 8.87 ns
     - 6.37 ns
     - 6.22 ns
     - 6.22 ns to 8.87 ns
   * - fall
     - 6.84 ns
     - 7.55 ns
     - 6.52 ns
     - 6.50 ns
     - 6.50 ns to 7.55 ns
   * - reference rise
     - 7.51 ns
     - 10.28 ns
     - 6.07 ns
     - 5.77 ns
     - 5.77 ns to 10.28 ns
   * - reference fall
     - 6.72 ns
     - 8.84 ns
     - 5.56 ns
     - 5.38 ns
     - 5.38 ns to 8.84 ns
   * - unit power
     - 576.0 uW
     - 537.5 uW
     - 576.7 uW
     - 636.5 uW
     - 518.2 uW to 648.3 uW
   * - reference power
     - 910.8 uW
     - 818.8 uW
     - 914.0 uW
     - 1009.0 uW
     - 818.8 uW to 1009.0 uW
   * - power ratio
     - 0.632
     - 0.656
     - 0.631
     - 0.631
     - 0.628 to 0.656
   * - VDDH net charge
     - 10.84 pC
     - 10.66 pC
     - 10.85 pC
     - 11.40 pC
     - 10.27 pC to 11.63 pC
   * - VDDM net charge
     - 0.117 pC
     - 0.110 pC
     - 0.092 pC
     - 0.096 pC
     - 0.058 pC to 0.162 pC
   * - VDDM charge without returns
     - 2.17 pC
     - 1.90 pC
     - 2.26 pC
     - 2.42 pC
     - 1.90 pC to 2.42 pC
   * - VDDL net charge
     - 0.050 pC
     - -0.090 pC
     - 0.162 pC
     - 0.187 pC
     - -0.090 pC to 0.187 pC
   * - VDDL charge without returns
     - 0.33 pC
     - 0.15 pC
     - 0.45 pC
     - 0.50 pC
     - 0.15 pC to 0.50 pC
   * - reference VDDH net charge
     - 17.25 pC
     - 16.32 pC
     - 17.31 pC
     - 18.20 pC
     - 16.32 pC to 18.20 pC
   * - reference VDDM net charge
     - -0.183 pC
     - -0.152 pC
     - -0.203 pC
     - -0.221 pC
     - -0.221 pC to -0.152 pC
   * - crowbar
     - 0.38 %
     - 0.24 %
     - 0.49 %
     - 0.52 %
     - 0.24 % to 0.52 %
   * - settle_pct
     - 0.03 %
     - 0.58 %
     - 0.35 %
     - 0.46 %
     - 0.01 % to 0.58 %
   * - worst gate figure
     - 3.40 V
     - 3.23 V
     - 3.40 V
     - 3.57 V
     - 3.23 V to 3.58 V
   * - worst Vds
     - 3.42 V
     - 3.29 V
     - 3.41 V
     - 3.57 V
     - 3.25 V to 3.61 V
   * - worst Vgb
     - 3.58 V
     - 3.42 V
     - 3.57 V
     - 3.73 V
     - 3.39 V to 3.77 V
   * - worst well forward bias
     - 1.17 V
     - 1.05 V
     - 1.20 V
     - 1.24 V
     - 1.05 V to 1.25 V
   * - MN2 bulk forward bias
     - 0.36 V
     - 0.37 V
     - 0.34 V
     - 0.34 V
     - 0.33 V to 0.38 V
   * - reference worst gate figure
     - 4.97 V
     - 4.83 V
     - 4.93 V
     - 5.07 V
     - 4.78 V to 5.16 V
   * - reference worst Vds
     - 5.74 V
     - 5.46 V
     - 5.73 V
     - 5.99 V
     - 5.46 V to 6.00 V
   * - reference worst Vgb
     - 4.74 V
     - 4.65 V
     - 4.71 V
     - 4.80 V
     - 4.60 V to 4.87 V
   * - out at KX on
     - 3.92 V
     - 3.25 V
     - 4.24 V
     - 4.55 V
     - 3.25 V to 4.55 V
   * - out at KY on
     - 1.90 V
     - 2.40 V
     - 1.49 V
     - 1.48 V
     - 1.48 V to 2.44 V
   * - reference out at KX on
     - 4.73 V
     - 3.27 V
     - 5.68 V
     - 6.18 V
     - 3.27 V to 6.18 V
   * - reference out at KY on
     - 1.41 V
     - 2.51 V
     - 0.62 V
     - 0.54 V
     - 0.54 V to 2.51 V

The worst devices are named by the bench's ``echo`` lines.

.. list-table:: Worst devices, power-core run
   :header-rows: 1

   * - Point
     - Gate figure
     - Vds
     - Vgb
     - Well
     - Reference gate, Vds, Vgb
   * - tt, 27 °C, 6.6 V
     - NC of PB's driver
     - NL of NA's driver
     - MN2
     - h of NA's driver
     - MB1, MP2, MB1
   * - ss, 70 °C, 6.27 V
     - KN
     - NL of NA's driver
     - MN2
     - h of NA's driver
     - MB2, MP2, MB1
   * - ff, 0 °C, 6.6 V
     - QH of PB's driver
     - NL of NA's driver
     - MN2
     - h of NA's driver
     - MB1, MP2, MB1
   * - ff, 0 °C, 6.93 V
     - NC of PB's driver
     - PC of PB's driver
     - MN2
     - h of NA's driver
     - MB1, MP2, MB1

What these figures mean for the rows:

- The rise, fall, power, crowbar and settle rows hold on the schematic at every point, and they stay open until the unit is drawn. The ss rise of 8.86 ns holds ts and td at their tt values. With the offsets scaled by the delay chain's 1.291 at ss, the rise is 9.51 ns (``doc/side_runs.rst``).
- The gate and drain figures sit at 3.40 to 3.45 V at 6.6 V, in the three-level drivers and KN, and at 3.57 to 3.61 V at 6.93 V. They meet 3.3 V only at 6.27 V.
- Vgb misses at every point because MN2's gate is at VDDM while its self-biased p-well dips to -0.28 V when x falls.
- VDDL takes charge back at every 70 °C point (up to 0.090 pC at ss, 6.27 V). The upper-cascode controls of the three-level drivers discharge from VDDM into VDDL. Narrowing their inverters to a quarter only lowered the return at ss, 70 °C, 6.27 V to 0.037 pC, so the design stays as sized.
- The worst forward-biased well is node h of NA's three-level driver, the n-well of PC and QH, at 1.06 to 1.25 V. When KH pulls h to VDDM at the end of SD, NA's gate is still at VDDH, and PC's drain junction conducts. NA's and PB's self-biased wells reach 0.94 and 0.88 V at tt when their gates step. MN2's p-well stays at 0.33 to 0.38 V.
- The reference returns 0.15 to 0.22 pC per cycle into VDDM, the charge of its node y, which the power figure counts as no credit. Its own cascode devices see up to 6.0 V (MP2) and its MB1 up to 5.2 V, which is printed and not judged.

The C1 fault (``c1_tenth``) gives a power ratio of at most 0.841, so it escapes the 0.85 row on the schematic, and the MN2 fault (``cascode_tenth``) gives a fall of 15.0 to 22.1 ns and is caught. With MN2's bulk on x (``well_on_x``) the forward bias stays below 0.001 V, because x never rises above out in this cycle.

One schematic pulse run takes 16 to 19 s on one thread at ss. The whole sign-off, with 51 pulse runs and seven faults, took 8 min 38 s on eight shared cores (29 min of CPU time). The whole ``.ci/run`` on a clean clone of commit af46d08, pinned to two cores with an empty HOME, took 1077 s, of which the spec check took 432 s and the faults 623 s.
