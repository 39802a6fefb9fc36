Power core of powering8m
========================

The power core drives the output between 0 V and VDDH with a two-high sg13_hv stack and moves part of the load charge into and out of the storage capacitor C1 through two direct share paths. Each share path is a pair of devices with a kept midpoint, so no share passes the fixed-gate cascodes MP2 and MN2. The class-D reference has the same stack, keepers and gate drivers and no storage path, and it is the yardstick of the power rows.

Every device size, the C1 split and the phase timing live in ``designs/powering8m/sizing.json``. The file is written by ``estack size designs/powering8m.toml`` (see the guide "Sizing the power core"), and its first key says so. After ``initial`` it holds a ``predicted`` object with the figures the sizer expects at the corner points ``tt``, ``ss`` and ``ff`` (for example ``power_ratio``, ``rise_ns`` and ``v1_v``) as finite numbers. The power core release had a hand sizing from the requoted direct-share study, which is kept as the sizer's starting point in ``estack/base.json``, together with the three-level drivers and wells of the schematic review. ``estack schematics powering8m`` writes the xschem schematics, their symbols and the pulse bench from it, and ``estack draw powering8m`` draws the output stack from the same file.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices (W in um)
     - Job
   * - ``powering8m_stack``
     - MP1 33.95, MP2 59.4, MN2 15.6, MN1 11.55, KX 2, KY 2
     - output stack, MN2's isolated p-well tied to x
   * - ``powering8m_stack_drive``
     - four inverters (PMOS 10, 3.5 or 3, NMOS 5 or 1.5)
     - MP1 and KY gates on VDDM..VDDH, MN1 and KX gates on 0..VDDM
   * - ``powering8m_share_down``
     - NA 9.5 (isolated), NB 186.2, KM 3 (isolated), NB's well pair of 0.5 and NBW3 1, CM 0.2 pF
     - out to s through NA and NB, midpoint m kept at VDDM by KM except in SD
   * - ``powering8m_share_up``
     - PB 20, PA 110, KN 3, PA's and KN's well pairs of 0.5, PAW3 1, CN 0.2 pF
     - s to out through PA and PB, midpoint n kept at VDDM by KN except in SU
   * - ``powering8m_level3_na``, ``powering8m_level3_pb``
     - PH 7.5 or 6.5, KH 3 or 6, PS 4, QH 4 or 8, PC 6 or 8, NC 3 or 5, NL 3 or 5, KL 4 and four control inverters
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
     - ``powering8m_classd_stack`` (MP1 21, MP2 29.1, MN2 14.55, MN1 7) and ``powering8m_stack_drive``
     - class-D reference, matched to the unit's edges at tt

NMOS devices are drawn at L = 0.6 um and PMOS devices at L = 0.5 um. An NMOS whose bulk is not vss is an isolated NMOS.

Wells
-----

A well that is not on a rail is either driven by a node that the cycle moves anyway or tied to a diffusion, so that no gate step can leave it floating.

.. list-table::
   :header-rows: 1

   * - Well
     - Tied to
     - Level over the cycle
   * - MN2's p-well
     - x, MN2's source
     - x never rises above out in the direct-share cycle, so the well is never forward-biased against out
   * - NA's p-well
     - l of NA's three-level driver
     - 0 while NA's gate is low, a threshold below VDDM in PU and VDDM in SD, so that it never stands more than a few tenths of a volt above the lower of out and m
   * - PB's n-well
     - h of PB's three-level driver
     - VDDH while PB's gate is at VDDH, VDDM otherwise, so PB's gate is 3.135 V from its well in SU at 6.27 V
   * - NB's, PA's and KN's n-wells
     - the higher of the two diffusions, by two cross-coupled PMOS
     - NBW3 and PAW3 also tie NB's and PA's wells to s while their own gate is low, because the pair does not conduct while the two diffusions are equal
   * - h and l of each three-level driver
     - the wells of QH, PC and PS, and of NC and KL
     - kept by the driver's own sequence (below)

Three-level drivers
-------------------

Each three-level driver takes NA's or PB's gate to 0, VDDM or VDDH without putting more than the rail pair across any device. PH pulls the midpoint h to VDDH, and PC passes h to the gate. NL pulls the midpoint l to 0, and NC passes l to the gate. KH keeps h at VDDM and KL keeps l at VDDM while the stack half they belong to is off.

Three devices set the order in which a midpoint is released, because a midpoint that leaves its rail ahead of the gate forward-biases the drain of PC or NC into its well.

- PS, a PMOS from h to VDDM whose gate is PH's own input, carries h and the gate down together from VDDH to VDDM plus a threshold as soon as PH turns off. Only then does PC's gate fall to VDDL (otherwise PC would see VDDH less VDDL), and KH, which has its own input, takes h and the gate the rest of the way to VDDM 0.25 ns later. KH's control inverter has 0.5 um devices, so that KH's gate moves slowly and h does not lead the gate far enough to forward-bias PC's drain.
- KL is an NMOS from VDDM to l gated by the driver's own output. It holds l at VDDM while the gate is at VDDH and lets l follow the gate up from 0 a threshold below it, so that l never leads the gate out of 0.
- QH keeps h at VDDM while the gate is low.

The controls of both drivers, as the pulse bench drives them, are given below at tt. Section Phases gives the times of the period's events and how ``dl`` scales them.

.. list-table::
   :header-rows: 1

   * - Input
     - Level
     - NA's driver
     - PB's driver
   * - ``*_sh_in`` (PH on, PS off)
     - VDDM..VDDH
     - SD start to SD end
     - share-up + 1.0 ns to SD end + 0.5 ns
   * - ``*_kh_in`` (KH off)
     - VDDM..VDDH
     - SD start - 0.7 ns to SD end + 0.8 ns
     - share-up + 0.78 ns to SD end + 1.2 ns
   * - ``*_spc_in`` (PC's gate at VDDL)
     - VDDL..VDDM
     - share-up + 0.3 ns to SD start - 0.4 ns, and SD end + 0.55 ns to SD end + 1.2 ns
     - share-up to share-up + 0.9 ns, and SD end + 1.0 ns to the next period - 0.7 ns
   * - ``*_sl_in`` (NL off)
     - 0..VDDM
     - share-up + 0.5 ns to MN1's turn-on + 0.6 ns
     - share-up to the next period - 0.7 ns

Here share-up is the share-up time after the period's start, SD start is half a period less one dead time after the period's start, SD end is SD start plus the share-down time, and MN1's turn-on is SD end plus one edge time plus one dead time. NA's gate thus rises from 0 to VDDM at the start of PU, from VDDM to VDDH at the start of SD, and falls through VDDM to 0 between the end of SD and the start of PD. PB's gate rises from 0 through VDDM to VDDH at the start of PU, falls to VDDM at the start of PD and to 0 before SU.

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
   * - ``p_in``, ``ky_in``, ``na_sh_in``, ``na_kh_in``, ``pb_sh_in``, ``pb_kh_in``
     - VDDM..VDDH
     - MP1, KY, and the VDDH switches and h keepers of the three-level drivers
   * - ``n_in``, ``kx_in``, ``nbs_in``, ``pas_in``, ``na_sl_in``, ``pb_sl_in``
     - 0..VDDM
     - MN1, KX, the NB and PA sinks, and the lower switches of the three-level drivers
   * - ``nb_in``, ``pa_in``, ``na_spc_in``, ``pb_spc_in``
     - VDDL..VDDM
     - NB, PA and the upper cascodes of the three-level drivers

``n_in`` and ``ky_in`` are active low, so MN1 and KY conduct while their input is low. The reference has ``out``, ``vddh``, ``vddm``, ``vss``, ``p_in``, ``n_in``, ``kx_in`` and ``ky_in``.

Phases
------

A period of 125 ns starts with share-up (SU, 4.381 ns of PA gate at tt), then a dead time of 0.5 ns, then pull-up (PU) from MP1's turn-on, which is share-up plus one dead time. Share-down (SD, 3.632 ns) runs from SD start to SD end, and pull-down (PD) starts at MN1's turn-on, as defined under the drivers' table. The pulse bench drives the stack and share-drive inputs as follows. The last column gives the times of the committed sizing at tt with ``dl = 1``, computed from the ``timing`` table of ``sizing.json`` by ``estack/pulse.py``.

.. list-table::
   :header-rows: 1

   * - Input
     - Level
     - Window
     - At tt (ns)
   * - ``p_in`` high (MP1 on)
     - VDDM..VDDH
     - MP1's turn-on to SD start
     - 4.881 to 62.0
   * - ``n_in`` low (MN1 on)
     - 0..VDDM
     - MN1's turn-on to the next period - 0.7 ns
     - 66.632 to 124.3
   * - ``kx_in`` high (KX on)
     - 0..VDDM
     - MP1's turn-on + 1.0 ns to MN1's turn-on + 0.15 ns
     - 5.881 to 66.782
   * - ``ky_in`` high (KY off)
     - VDDM..VDDH
     - MP1's turn-on + 0.15 ns to MN1's turn-on + 1.0 ns
     - 5.031 to 67.632
   * - ``nb_in`` high (NB on)
     - VDDL..VDDM
     - SD start + two dead times to SD end + one edge time
     - 63.0 to 66.132
   * - ``nbs_in`` high (NB's gate sunk into vss)
     - 0..VDDM
     - from SD start + two dead times, for one edge time plus the sink pulse
     - 63.0 to 64.007
   * - ``pa_in`` high (PA on)
     - VDDL..VDDM
     - the period's start to share-up
     - 0 to 4.381
   * - ``pas_in`` high (PA's gate sunk into vss)
     - 0..VDDM
     - from the period's start, for one edge time plus the sink pulse
     - 0 to 1.007

The two 1.0 ns keeper offsets are ``kx_after_mp1`` and ``ky_after_mn1`` of the ``timing`` table, and the sink pulse is its ``sink_pulse``, 0.507 ns. The reference takes the same ``p_in`` and ``n_in``. Its keeper inputs ``kxr_in`` and ``kyr_in`` follow ``kx_in`` and ``ky_in``, except that KX turns on at MP1's turn-on + 6 ns and KY at MN1's turn-on + 6 ns (``reference_keeper_after``), so that out has passed VDDM.

Every time in this table and in the drivers' table is where a ramp of one edge time, 0.5 ns, starts. On the bench ``dl`` multiplies each offset, but not the period's start, SD start or the next period's start from which the offsets count, and not the 0.5 ns of the ramps.

The order within each hand-over is part of the timing. NB turns on two dead times after SD start, after NA's gate has begun its step to VDDH. If NB is turned on together with NA's ``sh_in``, NB pulls m from VDDM down to s before NA's gate has risen far enough for NA to conduct, and NA then holds out less s from drain to source. NL of NA's driver turns on 0.4 ns after ``na_spc_in`` releases PC. If NL is turned on before that release, it drags h down through PC against KH. Run with those two timings, the unit fails the drain row through NA and the gate row through PH of NA's driver at 6.27 V (``pulse_vds_low`` and ``pulse_vgs_low``). Those runs are not among the project's benches, so this guide gives no figure from them.

``estack/pulse.py`` builds the phase sources from the ``timing`` table of the sizing and refuses a source whose edges overlap or leave the period at either end of the delay-line range that the bench accepts, 0.8 to 1.4.

The pulse bench
---------------

``benches/powering8m/pulse.sp`` drives the unit and the reference from the same phase sources onto equal loads. The load is ``load.cp`` of the design's configuration (2.5 pF in ``designs/powering8m.toml``), and the crowbar figure is taken against the same Cp. Each design's bench is written to ``benches/NAME/pulse.sp`` from the shared template ``benches/pulse.sp.j2``. Each cell has rail sources of its own, all from ``{vdd}``. The run starts at the end of pull-down with s at the fraction of vdd that the sizing gives (0.537) and x, y, m and n at their kept levels, runs four periods, keeps the last three and measures the last. A ``dl`` outside 0.8 to 1.4 stops the run with an error line. Its figures are listed below. The measurements are jinja2 macros in ``benches/measure.j2``, and ``tests/test_pulse_measure.py`` holds each of them to a hand calculation on a stand-in deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``rise_ns``, ``fall_ns``, ``ref_rise_ns``, ``ref_fall_ns``
     - 10-90 % edges of the unit and the reference in the last period
   * - ``out_high_v``, ``out_low_v``
     - out at the end of PU and of PD
   * - ``v1_v``, ``s_min_v``, ``s_max_v``
     - s after SD and the range of s
   * - ``v2_v``
     - out when MP1 is switched on, where ``p_in`` crosses the middle of its swing
   * - ``RAIL_net_pc``, ``RAIL_drawn_pc``, ``RAIL_return_pc``
     - net charge per cycle, charge without returns and net charge taken back, for vddh, vddm and vddl of the unit and ``ref_vddh``, ``ref_vddm`` of the reference
   * - ``power_uw``, ``ref_power_uw``, ``power_ratio``
     - supply power, each rail's net charge times its voltage times f, and a rail that takes charge back counts as zero
   * - ``crowbar_pc``, ``crowbar_pct``
     - charge that MP1 draws while KY, MN1, NA or PB carries charge away from y, x or out, in percent of Cp VDDH. It counts the output stack alone, through MP1's current, and leaves out the shoot-through inside the gate drivers on VDDH, which is part of the unit's VDDH charge and power figures only
   * - ``settle_pct``
     - change of C1 V(s) between the ends of the last two periods, in percent of the VDDH charge per cycle
   * - ``vgs_max_v``, ``vds_max_v``, ``vgb_max_v``
     - worst gate figure (the larger of \|Vgs\| and \|Vgd\|), \|Vds\| and \|Vgb\| of any device of the unit, with the device named on an ``echo`` line
   * - ``ref_vgs_max_v``, ``ref_vds_max_v``, ``ref_vgb_max_v``
     - the same for the reference, printed and not judged
   * - ``well_forward_v``, ``well_NET_v``, ``mn2_well_forward_v``
     - worst forward bias of any well of the unit that is not on a rail, each such well, and MN2's bulk against out and x
   * - ``kx_out_v``, ``ky_out_v``, ``ref_kx_out_v``, ``ref_ky_out_v``
     - out when each keeper is switched, where its input crosses the middle of its swing (``kx_in`` and ``kxr_in`` rising, ``ky_in`` and ``kyr_in`` falling); each ``NAME_at_s`` gives the instant

The bench prints no ``ls_delay_ns``, because the level shifters are not in the signed-off bench, so the stretch row ``ls_delay`` reads "not measured". The kit's ``ids`` of a PSP device carries no sign, so the crowbar counts a path only while its first node is the higher one. The crowbar probes devices by their schematic names, which an extracted netlist renumbers, so the bench runs on the schematic only until that is solved (``estack:extract``).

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

The figures below come from ``signoff run signoff/powering8m.toml`` on the schematics of commit 12ca5b5, called the repair run, with the bench at four periods and ``dl = 1``. The sizing run column is the same command on the sizing of the release before it, whose drivers and wells the schematic review found at fault (Design review, Findings on the power core's schematic).

.. list-table:: Spans over the 18 points of the locked rows
   :header-rows: 1

   * - Figure
     - Sizing run
     - Repair run
     - Limit
   * - rise, fall
     - 6.02 to 7.25 ns, 5.33 to 6.36 ns
     - 6.12 to 7.27 ns, 5.51 to 6.44 ns
     - 10 ns
   * - power ratio
     - 0.643 to 0.664
     - 0.642 to 0.658
     - 0.85 (0.75 stretch)
   * - crowbar, over 30 samples at tt
     - 0.25 to 0.53 %, 0.37 to 0.40 %
     - 0.32 to 0.68 %, 0.48 to 0.52 %
     - 2 %
   * - settle
     - 0.001 to 0.72 %
     - 0.04 to 0.32 %
     - 1 %
   * - gate, drain and bulk voltage
     - 3.23 to 3.58 V, 3.25 to 3.61 V, 3.39 to 3.78 V
     - 3.27 to 3.64 V, 3.27 to 3.64 V, 3.24 to 3.59 V
     - 3.3 V
   * - gate, drain and bulk voltage at 6.27 V
     - 3.25, 3.29 and 3.44 V
     - 3.29, 3.28 and 3.26 V
     - 3.3 V
   * - charge returned into VDDH, VDDM, VDDL
     - 0 pC at every point
     - 0 pC at every point
     - 0 pC
   * - worst forward-biased well, MN2's well
     - 1.04 to 1.22 V, 0.33 to 0.37 V
     - 0.27 to 0.37 V, 0.001 V
     - 0.4 V
   * - stack bench, charge returned into VDDM
     - 0.12 to 0.17 %
     - 0 to 0.11 %
     - 1 %

The driver repair costs nothing in power: the worst ratio falls from 0.664 to 0.658, mostly because the share-down time grew from 3.41 to 3.63 ns when ``estack size --keep`` set the times again around the kept widths. The crowbar charge rises to 0.68 % at ff, 0 °C, 6.93 V, still a third of its limit. The gate and drain figures rise by 0.03 to 0.05 V at 6.6 and 6.93 V, because the three-level drivers' midpoints now move more slowly than before, and the bulk figure falls by 0.19 V with MN2's well on x.

.. list-table:: Nominal points, repair run
   :header-rows: 1

   * - Figure
     - tt, 27 °C, 6.6 V
     - ss, 70 °C, 6.27 V
     - ff, 0 °C, 6.93 V
   * - V1 (s after SD), V2 (out as MP1 turns on)
     - 3.55 V, 2.97 V
     - 3.36 V, 2.67 V
     - 3.74 V, 3.15 V
   * - s min, s max
     - 3.03 V, 3.55 V
     - 2.93 V, 3.36 V
     - 3.12 V, 3.75 V
   * - rise, fall; reference rise, fall
     - 6.51, 5.78; 6.44, 5.38 ns
     - 7.27, 6.44; 8.81, 7.08 ns
     - 6.12, 5.51; 4.94, 4.30 ns
   * - unit power, reference power, ratio
     - 591.2 uW, 917.4 uW, 0.644
     - 542.6 uW, 824.2 uW, 0.658
     - 663.7 uW, 1017.3 uW, 0.652
   * - VDDH, VDDM, VDDL net charge
     - 10.83, 0.54, 0.53 pC
     - 10.52, 0.53, 0.22 pC
     - 11.52, 0.59, 0.86 pC
   * - VDDM, VDDL charge without returns
     - 2.64, 0.94 pC
     - 2.32, 0.59 pC
     - 3.00, 1.33 pC
   * - reference VDDH, VDDM net charge
     - 17.38, -0.23 pC
     - 16.43, -0.18 pC
     - 18.35, -0.28 pC
   * - crowbar, settle
     - 0.50 %, 0.12 %
     - 0.32 %, 0.20 %
     - 0.68 %, 0.26 %
   * - out at KX on, at KY on
     - 4.17 V, 2.43 V
     - 3.48 V, 2.80 V
     - 4.82 V, 2.15 V
   * - reference out at KX on, at KY on
     - 5.07 V, 0.81 V
     - 3.52 V, 1.97 V
     - 6.42 V, 0.23 V
   * - worst well, MN2's well
     - 0.29 V, 0.001 V
     - 0.28 V, 0.001 V
     - 0.37 V, 0.001 V
   * - reference gate, drain, bulk voltage
     - 3.42, 5.73, 3.36 V
     - 3.26, 5.46, 3.20 V
     - 3.56, 5.97, 3.51 V

The worst device at each supply, over its six points of temperature and corner, is named by the bench's ``echo`` lines.

.. list-table:: Worst devices by supply, repair run
   :header-rows: 1

   * - VDDH
     - Gate figure
     - Drain figure
     - Bulk figure
     - Well
   * - 6.27 V
     - 3.291 V, PH of PB's driver (ss, 70 °C)
     - 3.285 V, NL of NA's driver (ff, 70 °C)
     - 3.260 V, NC of PB's driver (ss, 0 °C)
     - 0.315 V, PA's n-well (ff, 70 °C)
   * - 6.6 V
     - 3.460 V, PH of NA's driver (ff, 70 °C)
     - 3.461 V, PH of NA's driver (ff, 70 °C)
     - 3.425 V, NC of PB's driver (ss, 0 °C)
     - 0.329 V, PA's n-well (ff, 70 °C)
   * - 6.93 V
     - 3.641 V, PH of NA's driver (ff, 70 °C)
     - 3.641 V, PH of NA's driver (ff, 70 °C)
     - 3.587 V, NC of PB's driver (ss, 70 °C)
     - 0.373 V, PB's n-well (ff, 0 °C)

What these figures mean for the rows:

- The rise, fall, power, crowbar, settle, return and well rows hold on the schematic at every point, and they stay open until the unit is drawn.
- The three own rows at 6.27 V hold, with 9, 15 and 40 mV to spare. Each figure comes from a kick on a kept node: h of PB's driver sags while PB's gate charges at the start of PU, l of NA's driver is lifted when NA's gate steps to VDDH, and l of PB's driver is pulled below 0 when its NL turns off at the start of PU.
- At 6.6 and 6.93 V the gate and drain figures sit 0.16 and 0.34 V above the rating, which is the static split plus the same kicks, and the soa rows are out of reach there (Design review, Attempts on the 6.6 V figures).
- The reference's cascodes see up to 6.0 V (MP2), which is printed and not judged.

All seven faults are caught: ``c1_tenth`` by the power row (0.879 at ff, 70 °C, 6.93 V), ``cascode_tenth`` by the fall row (14.1 to 21.3 ns), ``well_on_out`` by MN2's well row (1.72 to 1.89 V), ``keeper_early`` by the stack bench's VDDM row, and the three layout faults by LVS, DRC and the ring check.

One schematic pulse run takes about 20 s on one thread at ss. The repair run, with 51 pulse runs and seven faults, took 11 min 8 s on eight shared cores (44 min of CPU time). The whole ``.ci/run`` on a clean clone of commit d97aff4, pinned to two cores with an empty HOME, took 1585 s, of which the spec check took 650 s and the faults 902 s.
