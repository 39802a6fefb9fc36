Side runs on the pulse bench
============================

The pulse bench (``benches/powering8m/pulse.sp``) drives the powering8m unit and its class-D reference from ideal PWL phase sources. Their offsets from the two reference edges of each period are multiplied by ``dl``, and every source edge takes ``timing.edge`` (0.5 ns) from ``designs/powering8m/sizing.json``. The real phase generator will be an sg13_hv delay chain on the 0..VDDM rail, so its delay moves with the corner while the bench keeps ``dl = 1``. The runs below put a number on that delay, rerun the bench at ss and ff with the line scaled to match, and test whether slower gate edges lower the overshoot on the driver devices.

The delay chain, scaled-line and edge-shaping runs below were made on the hand sizing of the power core release, before ``estack size`` wrote the present sizing, and their figures are of that point. Every script is in ``benches/side/``, prints its progress and its table, and writes its ngspice run folders under ``build/side/``. The corners are those of ``signoff/powering8m.limits.toml``, and the chain is also run at ff with 6.6 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - Temperature
     - vdd (VDDH)
     - VDDM
   * - tt
     - mos_tt, cap_typ
     - 27 C
     - 6.6 V
     - 3.3 V
   * - ss
     - mos_ss, cap_wcs
     - 70 C
     - 6.27 V
     - 3.135 V
   * - ff
     - mos_ff, cap_bcs
     - 0 C
     - 6.6 V
     - 3.3 V
   * - ff_6v93
     - mos_ff, cap_bcs
     - 0 C
     - 6.93 V
     - 3.465 V

Delay chain
-----------

The chain deck, ``estack/decks/devices/delay_chain.sp``, is the one that ``estack size`` characterises the delay line with. The runs below were made with an earlier copy of it in ``benches/side/``, which held the same circuit and measurements. It holds ten inverters (sg13_hv_pmos 2 um / 0.5 um, sg13_hv_nmos 1 um / 0.6 um) on the 0..VDDM rail. Every stage drives the next one and three dummy inverters, so the fanout is four, and the input is a pulse with 0.5 ns edges. The stage delay is taken at VDDM / 2 from n2 to n8, over six stages and both input edges, so that neither the ideal input nor the lighter last load enters the mean. ``benches/side/delay_chain.py`` adds the corner header through ``estack.spice`` and runs the four corners.

.. list-table:: Stage delay, ``delay_chain.py``, run folders ``build/side/delay_chain/chain_CORNER``
   :header-rows: 1

   * - Corner
     - Mean stage delay
     - Output rising
     - Output falling
     - Ratio to tt
   * - tt
     - 234.4 ps
     - 255.3 ps
     - 213.5 ps
     - 1.000
   * - ss
     - 302.6 ps
     - 324.6 ps
     - 280.7 ps
     - 1.291
   * - ff
     - 198.8 ps
     - 218.4 ps
     - 179.2 ps
     - 0.848
   * - ff_6v93
     - 191.2 ps
     - 209.7 ps
     - 172.7 ps
     - 0.816

The ratios agree with the earlier study (1.31 at ss and 0.84 at ff) to within 0.02.

Rise with a scaled delay line
-----------------------------

``benches/side/delay_line.py`` runs the chain first and rounds its ratios to three digits. It then runs the pulse bench at ss and at ff_6v93, once with ``dl = 1`` and once with ``dl`` equal to the chain's ratio at the same corner. Each run deck is the kit header, ``.include build/netlist/powering8m.spice`` and ``.include build/netlist/powering8m_classd.spice``, and the body of ``benches/powering8m/pulse.sp`` with ``dl=1`` on its ``.param`` line replaced. Voltages are the worst over the two kept periods, and the device names are the bench's own "worst ... at" lines for the unit.

.. list-table:: Pulse bench, ``delay_line.py``, run folders ``build/side/delay_line/RUN``
   :header-rows: 1

   * - Run
     - Corner
     - dl
     - rise_ns
     - fall_ns
     - power_ratio
     - v2_v
     - settle_pct
     - crowbar_pct
     - vgs_max_v
     - vds_max_v
     - vgb_max_v
     - well_forward_v
   * - ss_dl1p000
     - ss
     - 1
     - 8.865
     - 7.553
     - 0.6564
     - 2.398
     - 0.580
     - 0.243
     - 3.233 (xup.xkn)
     - 3.288 (xna.xnl)
     - 3.422
     - 1.055
   * - ss_dl1p291
     - ss
     - 1.291
     - 9.514
     - 8.833
     - 0.6273
     - 2.364
     - 0.204
     - 0.391
     - 3.265 (xstack.xky)
     - 3.285 (xna.xnl)
     - 3.420
     - 1.064
   * - ff_6v93_dl1p000
     - ff_6v93
     - 1
     - 6.217
     - 6.500
     - 0.6309
     - 2.988
     - 0.460
     - 0.520
     - 3.574 (xpb.xnc)
     - 3.574 (xpb.xpc)
     - 3.733
     - 1.244
   * - ff_6v93_dl0p816
     - ff_6v93
     - 0.816
     - 5.654
     - 5.584
     - 0.6393
     - 3.197
     - 0.124
     - 0.375
     - 3.576 (xpb.xqh)
     - 3.575 (xpb.xpc)
     - 3.735
     - 1.225

Device names are under ``xunit.xcore``. With the line slowed to match ss, the rise grows from 8.87 ns to 9.51 ns, which leaves 0.49 ns to the 10 ns limit, and the fall grows from 7.55 ns to 8.83 ns. The power ratio improves from 0.656 to 0.627. At ff_6v93 the faster line shortens both edges and changes the device voltages by no more than 2 mV. Note that ``dl`` scales the offsets only, so the 0.5 ns source edges stay as they are, although a real chain would also have slower edges at ss.

The gate and drain limits of 3.3 V are met at ss and exceeded at ff_6v93 in both runs. The gate-to-bulk voltage and the well forward bias exceed their limits (3.3 V and 0.4 V) in every run, as they already do at tt.

Driver edge shaping
-------------------

``benches/side/edge_shaping.py`` loads the sizing with ``estack.sizing.load_sizing``, replaces ``timing["edge"]`` in a copy (``dataclasses.replace`` with a new timing dict), builds the blocks with ``estack.schematics.blocks`` and renders the deck with ``estack.pulse.bench`` into its own run folder. The 0.5 ns variant renders ``benches/powering8m/pulse.sp`` exactly, apart from its generated-by line, and the script checks this before it runs.

The phase table refuses every edge above 0.5 ns. The last edge of ``n_in`` starts 0.5 ns before the next period, so an edge of e ns ends e - 0.5 ns into that period, while share-up has started (``phase n_in: edges at [68.0, 124.5] ns leave the period`` at 1.0 ns). The smaller steps 0.75, 0.6, 0.55 and 0.51 ns were refused in the same way. To still answer the question, the 1.0 ns and 1.5 ns decks were rendered with the end-of-period rule lifted (the order and overlap rules still hold), and they are marked "spill" below. Their results include the late turn-off of MN1 into share-up and are not a design point.

All runs are at tt (27 C, 6.6 V, dl = 1). Each deck also prints the worst gate and drain voltage of every unit device, so the second table shows whether the devices that set the figure moved.

.. list-table:: Pulse bench at tt, ``edge_shaping.py``, run folders ``build/side/edge_shaping/RUN``
   :header-rows: 1

   * - Run
     - Edge
     - vgs_max_v
     - vds_max_v
     - rise_ns
     - fall_ns
     - power_ratio
     - crowbar_pct
     - settle_pct
   * - edge0p50
     - 0.5 ns
     - 3.403 (xpb.xnc)
     - 3.419 (xna.xnl)
     - 7.140
     - 6.836
     - 0.6324
     - 0.376
     - 0.031
   * - edge1p00_spill
     - 1.0 ns
     - 3.407 (xup.xkn)
     - 3.404 (xna.xph)
     - 7.164
     - 7.373
     - 0.6405
     - 0.326
     - 0.674
   * - edge1p50_spill
     - 1.5 ns
     - 5.343 (xpb.xpc)
     - 3.400 (xna.xph)
     - 7.192
     - 7.912
     - 0.6522
     - 0.306
     - 1.123

.. list-table:: Highest device voltages per run, ``edge_shaping.py`` at tt
   :header-rows: 1

   * - Run
     - Gate (four highest)
     - Drain (four highest)
   * - edge0p50
     - xpb.xqh 3.403, xpb.xnc 3.403, xpb.xpc 3.402, xup.xkn 3.393
     - xna.xnl 3.419, xpb.xnl 3.419, xpb.xpc 3.402, xstack.xmp1 3.376
   * - edge1p00_spill
     - xup.xkn 3.407, xpb.xqh 3.400, xpb.xnc 3.400, xpb.xpc 3.398
     - xna.xph 3.404, xpb.xpc 3.400, xpb.xnl 3.383, xna.xnl 3.381
   * - edge1p50_spill
     - xpb.xpc 5.343, xup.xkn 3.404, xpb.xqh 3.392, xpb.xnc 3.392
     - xna.xph 3.400, xpb.xpc 3.392, xpb.xnl 3.375, xna.xnl 3.363

A 1.0 ns edge lowers the drain figure by 15 mV and leaves the gate figure at 3.40 V, because the worst moves to KN and to PH of NA's driver. KY's gate and MP1's drain in the output stack fall by 34 mV and 24 mV (to 3.351 V), still above 3.3 V. The cost is 0.54 ns more fall, a power ratio 0.008 higher and a settle figure that rises from 0.03 % to 0.67 %. At 1.5 ns PC in PB's three-level driver sees 5.34 V. The phase table's fixed offsets around that driver (0.1 to 0.9 ns) do not grow with the edge, which is the likely cause, but the waveforms were not traced. The source edge is therefore not the lever on the 3.40 V overshoot, probably because the driver inverters sharpen the edge again.

The optional runs below keep the 0.5 ns edge and scale the widths of the level3 input inverters (HP, HN, CP, CN, LP, LN in both three-level drivers) in a copy of the netlist, ``build/side/edge_shaping/netlists/``. The stack drive inverters were left alone, because ``powering8m_stack_drive`` is shared with the class-D reference.

.. list-table:: Optional, weaker level3 input inverters at tt, ``edge_shaping.py``
   :header-rows: 1

   * - Run
     - Width
     - vgs_max_v
     - vds_max_v
     - rise_ns
     - fall_ns
     - power_ratio
     - settle_pct
   * - edge0p50
     - as drawn
     - 3.403 (xpb.xnc)
     - 3.419 (xna.xnl)
     - 7.140
     - 6.836
     - 0.6324
     - 0.031
   * - weak_x0p5
     - 0.5
     - 3.395 (xpb.xqh)
     - 3.407 (xna.xnl)
     - 7.118
     - 6.771
     - 0.6292
     - 0.041
   * - weak_x0p25
     - 0.25
     - 3.402 (xna.xpc)
     - 3.384 (xna.xnl)
     - 7.093
     - 6.638
     - 0.6317
     - 0.243

At a quarter of the width the drain figure falls by 35 mV and the gate figure stays at 3.40 V, now on PC of NA's driver. Rise and power do not suffer, and settle_pct rises to 0.24 %. KY's gate (3.385 V) and MP1's drain (3.375 V) in the output stack do not move with the level3 inverters, so these inverters alone cannot bring the unit under 3.3 V at tt.

Run time
--------

``benches/side/time_ss.py`` runs the pulse bench at ss with ``dl = 1`` on one thread, twice in a row and with no other run of its own alongside. The time is wall clock around ``estack.spice.run`` and includes model loading. Other workers shared the 8 cores.

.. list-table:: Wall clock at ss, ``time_ss.py``, run folders ``build/side/time_ss/ss_runN``
   :header-rows: 1

   * - Run
     - Load average at start
     - Wall clock
   * - ss_run1
     - 4.13
     - 19.0 s
   * - ss_run2
     - 3.46
     - 16.4 s

Settled pulse runs
------------------

``benches/side/settled_pulse.py DESIGN`` renders the design's pulse bench with twelve periods (``--periods``), runs it through the project's runner at tt (27 °C, 6.6 V, dl 1), ss (70 °C, 6.27 V) and ff (0 °C, 6.93 V) with dl from the design's ``devices.json`` (1.2911 and 0.8157), and prints the power ratio, both edges, ``settle_pct``, V1 and the VDDH charge of the last period. It exists for stim15m, whose four-period bench ends 2 to 5 % unsettled. Its figures for the sized stim15m are in "Sizing the power core", section Prediction against ngspice. The first twelve-period run at tt stopped at 232.3 ns with "timestep too small", because the phase sources wrote their corners to six digits, which put the fourth period's half-period edges of the 66.667 ns period a few femtoseconds off. The sources now keep ten digits, and the run completes.

Running the scripts
-------------------

Run them from the repository root after ``make netlist``. Each one runs at most two ngspice jobs at a time.

.. code-block:: sh

   python3 benches/side/delay_chain.py
   python3 benches/side/delay_line.py
   python3 benches/side/edge_shaping.py
   python3 benches/side/time_ss.py

Both netlists define ``powering8m_stack_drive``, so ngspice warns of a redefinition and keeps the first one. The two definitions are identical.

What was not run
----------------

- Edge times of 1.0 and 1.5 ns within the phase table's rules, which refuse them. Only the "spill" decks above were run.
- The pulse bench at ff with 6.6 V, and any corner other than tt for edge shaping.
- Source edges scaled together with ``dl``, and any run that combines a scaled line with slower edges.
- Mismatch samples, and the resistor corner of the specification (``res = "wcs"`` or ``"bcs"``), which the runner does not load. The netlists hold no resistors.
- Weaker stack drive or share drive inverters.

Crossings and attempts of the repair
------------------------------------

``benches/side/review_runs.py crossings`` runs the pulse bench at the crossings of the schematic review, and ``benches/side/review_runs.py attempts`` runs it at the six 6.27 V and the six 6.6 V points for the design as sized and for each attempt on the 6.6 V device figures, applied as width changes to a copy of ``build/netlist/powering8m.spice``. Each prints a row per run with the worst devices it names and, for the attempts, the worst figures at each supply. Its run folders are under ``build/side/review_runs/``, and its results are in the design review (sections Crossings of the repaired core and Attempts on the 6.6 V figures). The earlier runs on this page were made on the hand sizing and on the first sizing, with the drivers and wells of those releases.
