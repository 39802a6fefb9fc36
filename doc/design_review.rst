Design review
=============

The two-high sg13_hv stack of powering8m and its charge-recovery paths follow a plan that was examined before any block was drawn. This table lists each finding of that examination, the change it caused in the design, and what covers it. The last column names the sign-off row or bench figure that you can run today. Where the test is not built yet, it names the open row of ``signoff/pending`` that will hold it.

Two limits were recorded in the plan before the review (estack architecture, section Device voltages). At VDDH = 6.93 V no two-high stack keeps every device within 3.3 V, and at 6.6 V the off stack sits exactly at the limit. The soa rows are therefore expected to end as out-of-reach rows after three recorded attempts.

Findings of the design review
-----------------------------

The failing cases below come from the design review of the plan, which worked them by hand and with small ngspice decks of the stack (ideal gate drive, Cp = 2.5 pF, C1 = 10 pF, no extraction). Figures of this project's own benches come from the sign-off run ``signoff run signoff/powering8m.toml`` of ``.ci/run`` on a clean clone at commit 1ef0691, extracted with parasitics ``rc``, called the reference run below. It simulates the stack's layout at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Finding and failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A share path gated at VDDM from the storage side runs as a source follower with only VDDM - V(s) of drive. With SW at 6 um and MN2 at 12 um at tt, V2 was 1.10 V and 1 - V2/VDDH was already 0.83. Every sized point that met the 10 ns rise at ss gave a power ratio of 0.86 to 0.92.
     - Blocks the power row.
     - Share-down runs through the pull-up cascode MP2 and the PMOS pair PS1 and PS2, and share-up runs through MN2 and SW. Each share therefore starts with its cascode at 3.3 V of drive. The size model treats both shares as transients.
     - ``powering8m:spec:power`` and ``powering8m:spec:power_stretch``, with the size model test under ``estack:size`` and ``estack:model:powering8m``.
   * - 2
     - The bench started s at the ideal V2 of 2.93 V, but the unit settles near 1.7 V. s still moved by 180 mV between periods 2 and 3 against a guard of 66 mV, and every run aborted.
     - Blocks the tool and CI.
     - Each bench starts from the settled node voltages that size writes for its corner and condition. Every figure is printed, and the change of charge on C1 between the last two periods is a row of its own.
     - ``powering8m:spec:settle``
   * - 3
     - Because MN1 is weaker than MN2, MN2 cut to a tenth of its width still gave a fall of 9.2 ns at ss and 70 °C, inside the 10 ns limit. The aborted run was counted as no catch.
     - Blocks the fault check.
     - Figures are printed even when a run has not settled (finding 2). The fault is run on the design as sized, and an escape is listed instead of being cured by weakening the design.
     - ``estack:fault:cascode_tenth``
   * - 4
     - From a discharged C1, the first SD put 5.5 to 5.7 V across MN2, and no bench started from that state.
     - Understates the soa figures.
     - The en input precharges s while it is low, and a start-up bench runs from C1 = 0 V at each corner.
     - ``powering8m:spec:startup_vgs``, ``powering8m:spec:startup_vds`` and ``powering8m:spec:startup_vgb``
   * - 5
     - x floated in the dead time between the release of KX and the closing of SW. Gate edges coupled it up to 3.57 to 3.97 V, which is above 3.3 V on MN1 even at -5 % supply.
     - Degrades soa_vds.
     - Share-down no longer passes through x. In the stack bench KX releases x at the instant MN1 starts to turn on, so x does not float while out is high.
     - ``powering8m:spec:soa_vds``. The stack bench prints the worst level of x as ``stack.mn1_vds_v``. It reads 3.36 V at tt, 3.20 V at ss and 3.52 V at ff (reference run), with the peak just after KX releases, so gate coupling still lifts x a little. Node y shows the same effect at the start of PU, when KY has released it 1 ns before MP1 turns on (``stack.mp1_vds_v`` 3.50 V at tt). Both stay open under that row.
   * - 6
     - The crowbar figure missed MP1 conducting into KY at the hand-over from SU to PU. Unequal shifter edges shrink td by 0.58 of the fall time, and an overlap of 0.1 ns at 3.4 mA reaches the 0.33 pC limit while the figure read zero.
     - Lets the crowbar rows pass a failing unit.
     - The crowbar figure counts MP1 charge that leaves through KY, MN1, PS1 or SW. The two shifter paths of each hand-over are matched, and the shifter latch charge is printed beside the figure.
     - ``powering8m:spec:crowbar`` and ``powering8m:spec:crowbar_mc``
   * - 7
     - out stayed at 4.9 V after SD while s was at 2.07 V, so PD started higher than planned. MN2 reached 3.39 V at 6.6 V, and KY carried 2.3 pC per cycle into VDDM.
     - Degrades soa_vds.
     - PD is planned from the level out reaches after SD. MN1 is a third of MN2 (24 um against 72 um in the stack's device table). KY turns on 2 ns after MN1, once out is below VDDM at every corner.
     - ``powering8m:spec:soa_vds``, and the size constraint test under ``estack:size``. Row ``stack_vddm_return`` holds the charge into VDDM. The stack bench has no share phases, so its PD starts from VDDH, and there MN2 still reaches 4.51 V at tt, 4.42 V at ss and 4.60 V at ff (``stack.mn2_vds_v``, reference run).
   * - 8
     - The views were to be built from the sign-off report of the same run that compares them, and stim15m had no edge target to size to.
     - Blocks CI and the sizing of stim15m.
     - The symbol, LEF and Verilog-A model are built before sign-off, and the datasheet after it. Sizing targets are kept in each design's configuration file.
     - ``estack:views`` and ``estack:model:stim15m``
   * - 9
     - With MN2 conducting, KX charged out from VDDM at the start of PU. The reference then drew only 0.90 to 0.97 of Cp VDDH² f, which raised the power ratio by up to 0.05.
     - Distorts the power row.
     - out is charged only from VDDH and s, in the unit and in the reference. KX turns on 2 ns after MP1, once out has passed VDDM at every corner, and the VDDM charge of each cell is printed.
     - ``powering8m:spec:power``. The stack bench prints the VDDM charge per cycle as ``stack.vddm_charge_pc``.
   * - 10
     - At ss, 70 °C and 6.27 V, the PU step of a 33 um pull-up took 3.9 ns and the rise was 11.3 ns.
     - Blocks the rise row.
     - The rise budget is closed at that point. MP1 is 80 um and MP2 160 um, sized for a PU step near 2 ns, and the delay cells use sg13_hv devices so that td and ts follow the switches.
     - ``powering8m:spec:rise``. The stretch row ``stack_rise`` gives 2.20 ns at ss, 70 °C and 6.27 V over the full swing with 0.5 ns gate edges (reference run).
   * - 11
     - Two benches over 18 points, 30 mismatch samples and two spec faults came to 102 runs, about 51 minutes on two cores at a minute each.
     - Blocks CI.
     - One bench prints the waveform and the device voltages from the same simulation. Each extracted run must stay near 20 s, and the plan keeps a table of CI time.
     - The CI time in the closing note of every issue and the CI time table of the plan. One extracted run of the stack bench took 16 s on one thread (ngspice started by hand in the ss run folder of a sign-off run with the same deck and layout as the reference run), and the reference run's whole ``.ci/run`` took 124 s on two cores.
   * - 12
     - A model built on operating-point resistance predicted edges 23 to 25 % fast and power 12 to 15 % low.
     - Blocks the tool's 15 % accuracy proof.
     - The size model characterises each device by transient over the real swing and counts the VDDM charge.
     - ``estack:model:powering8m`` and ``estack:model:stim15m``

Cases from a second reading
---------------------------

Cases 13 to 16 were found by reading the plan a second time, without simulation. The open rows of ``signoff/pending`` refer to them as "review table, case 13" and so on.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 27 24 10

   * - No.
     - Finding and failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 13
     - The delay-line taps swing 0..VDDM and put 3.3 V on 1.2 V sg13_lv gates. The soa rows compare only with 3.3 V, so a thin-oxide gate overstress never shows.
     - Hides a gate overstress.
     - A thick-oxide down-shifter from 0..VDDM to 0..VDDL is placed at every tap that feeds sg13_lv logic. The benches hold each sg13_lv device to its own rating of VGS at most 1.65 V at 125 °C (SG13G2 Process Specification, sections 2.1 to 2.3), apart from the sg13_hv limit.
     - ``estack:size`` and ``powering8m:spec:soa_vgs``
     - Not built yet, because no phase generator exists.
   * - 14
     - If en falls while out is high, the phase generator can skip SD, which puts about 3.9 V or more across MN2.
     - Overstresses MN2.
     - A fall of en completes a rise that has started, then runs SD and PD, and enables the precharge only after PD. The start-up bench drops en at several points of the cycle.
     - ``estack:size`` and ``powering8m:spec:startup_vgs``
     - Not built yet.
   * - 15
     - With its p-well tied to x as in the plan, MN2 is forward-biased against out during share-up, when x rises above out. This turns on the vertical NPN formed by out (n+), the p-well and the nBuLay on vddh. The MOS model contains the junction diode but no bipolar device, so simulation books the current as recovered charge. In the share_up bench (stand-in SW of 30 um gated to VDDH, C1 = 10 pF starting from 0.43 VDDH, MN2 72 um), x rose above out by 0.61 V at tt, 0.68 V at ss and 0.56 V at ff (reference run). That is the forward bias a p-well tied to x would see.
     - Flatters the power row.
     - MN2's p-well was first tied to the lower of x and out by two small cross-coupled isolated NMOS, MB1 and MB2. That well floated in pull-down (finding 28), so it is now tied to x, which never rises above out in the direct-share cycle.
     - Row ``pulse_well_mn2`` of the pulse bench (at most 0.4 V), at most 0.001 V over the 18 points (repair run). The fault ``well_on_out`` ties MN2's bulk to out instead and is caught with 1.72 to 1.89 V. Whether x stays at or below out from power-up is to be shown by the start-up bench (``powering8m:spec:startup_vgs``). The junction diodes of the isolated wells are in neither the schematic nor the extraction.
     - Fixed for the pulse cycle, start-up open.
   * - 16
     - When KY turns on with PD, it drains out through MP2 into VDDM, and only the ideal source of the bench absorbs that charge. With KY on 0.2 ns after MN1 (fault ``keeper_early`` of the reference run), the stack returned 3.2 to 3.9 % of Cp VDDH per cycle into VDDM, 0.62 pC at ss.
     - A real VDDM supply cannot sink the charge.
     - KY turns on 2 ns after MN1, once out is below VDDM at every corner. The stack then returns only the charge of node y from VDDM + \|Vtp\| down to VDDM. That is 0.04 pC (0.25 % of Cp VDDH) at ss, 0.02 pC (0.14 %) at tt and 0.02 pC (0.09 %) at ff (reference run).
     - Row ``stack_vddm_return`` (at most 1 % of Cp VDDH, binding). For the unit, row ``pulse_return_vddm`` of the pulse bench fails on any net charge back into VDDM. It reads 0 pC at all 18 points on the schematic (power-core run).
     - Fixed.

Findings on the share paths
---------------------------

Findings 17 to 27 came from simulating the first revision of the share paths and the three studies that followed it (tt, ss at 70 °C and 6.27 V, ff at 0 °C, gate drivers on the real rails, a class-D reference matched in edge rate, and the net charge of every rail counted). The project's figures in the last column come from ``signoff run signoff/powering8m.toml`` on the power-core schematics, called the power-core run below, and from the side runs of ``doc/side_runs.rst``. The power-core run measures at the six temperature and supply points of each corner, while the studies ran one point per corner.

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 27 24 10

   * - No.
     - Finding and failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 17
     - Sharing down through MP2 and the pair PS1, PS2 left out at 4.83 V after SD and V2 at 1.73 V. Every device of that path is a follower with its gate at VDDM, and wider devices only added gate charge. The ratio was 0.854 against a class-D of the same device sizes.
     - Blocks the power row.
     - The share paths pass no fixed-gate device (finding 21).
     - Row ``power`` on the schematic, at most 0.656 over 18 points (power-core run).
     - Fixed, open until drawn.
   * - 18
     - Against a class-D matched in edge rate the same unit gave 0.93, because a slow reference uses small devices and draws little besides the load.
     - Blocks the power row.
     - The reference is matched in edge rate, and every ratio is quoted against that reference only.
     - The bench prints ``ref_rise_ns`` and ``ref_fall_ns`` beside the unit's. At tt, 6.6 V, 0 °C the reference rises in 7.13 ns against the unit's 6.93 ns (power-core run).
     - Fixed.
   * - 19
     - The midpoint q of the old share-down path overshot at the start of SD, and PS2 saw 3.94 to 4.33 V.
     - Degrades soa_vds.
     - PS1 and PS2 are gone. Each midpoint of the new paths (m, n) is held at VDDM by its keeper until its path conducts, and the bench reads every device.
     - Row ``soa_vds``. The share devices stay below 3.3 V at 6.6 V, and the worst device is NL of NA's three-level driver (``powering8m:spec:soa_vds/schematic``).
     - Fixed for the share paths.
   * - 20
     - At the start of PU, y rose to 5.8 V while out sat at 1.73 V, so MP2 saw 4.07 V. A weaker MP1 fixed it but stretched the ss rise from 9.88 to 12.0 ns.
     - Degrades soa_vds and the rise.
     - PU now starts from V2 near VDDM. ``estack size`` is to hold MP1's drive and gate slew together with V2 and the rise.
     - Rows ``soa_vds`` and ``rise``. MP2 is not the worst device in any run, and V2 is 2.40 to 2.99 V (power-core run). The size constraint test waits in ``estack:size``.
     - Fixed, constraint open.
   * - 21
     - Three share topologies were simulated against edge-matched references. Fixed-gate shares gave 0.773, 0.791 and 0.764, bootstrapped switches 0.811 to 0.818, and the direct paths 0.709, 0.727 and 0.709 with V2 = 2.88 V at tt, a 9.43 ns rise at ss and 3.40 to 3.42 V of coupling overshoot at 6.6 V.
     - Decides the architecture.
     - The direct paths (NA and NB down, PB and PA up, kept midpoints, three-level drivers) are the design. The fixed-gate variant is the recorded fallback.
     - The generated schematics of ``powering8m_core`` and the pulse bench. Rows ``power``, ``power_stretch``, ``rise`` and the soa rows.
     - Built.
   * - 22
     - VDDL took back 0.71 pC net per cycle at tt, because the NB and PA gates discharged from VDDM into VDDL.
     - Fails the return row at every corner.
     - The NB and PA drivers discharge into vss through a 2 um switch cascoded by a 3 um NMOS at VDDM, and a 1.5 um VDDL device finishes the level. Every rail's net charge at or above zero is a row.
     - Rows ``pulse_return_vddh``, ``pulse_return_vddm`` and ``pulse_return_vddl``. No rail of the unit returns charge at any of the 18 points (repair run). The power-core run still found VDDL taking back up to 0.090 pC at 70 °C through the upper-cascode controls of the three-level drivers, until the sized sink pulse took the NB and PA gates below VDDL.
     - Fixed.
   * - 23
     - An sg13_hv delay chain was 1.31 times slower at ss and 0.84 times as slow at ff as at tt. With ts set at tt the ss rise grows from 9.43 to about 10.9 ns. The study also held VDDL at 1.2 V at 6.27 V.
     - Blocks the rise row or the stretch row.
     - The bench scales VDDL with the supply, and its phase offsets carry a factor ``dl`` for a side run. ``estack size`` is to model ts and td per corner.
     - A side run measured the chain at 1.291 (ss) and 0.848 (ff) and put the ss rise at 9.51 ns with ``dl = 1.291``, against 8.86 ns with fixed offsets (``doc/side_runs.rst``). Row ``rise`` and ``estack:size``.
     - Measured, sizing open.
   * - 24
     - The precharge through KN and PA took 108 ns at tt and 148 ns at ss, and nothing held off the first share. From s = 2.0 V, NA saw 3.69 V of Vgs and 4.02 V of Vgb.
     - Fails the start-up rows at nominal supply.
     - A precharge path of its own, and the first SU held off until s is within 0.3 V of VDDM.
     - ``powering8m:spec:startup_vgs``, ``startup_vds`` and ``startup_vgb``.
     - Not built yet.
   * - 25
     - The schematic unit ran 3.8 s a period, and an extracted three-period run with the reference was expected near 100 s.
     - Blocks CI.
     - Start from settled voltages, keep the first of three periods out of the measurement, and time one run.
     - One schematic pulse run takes 16 to 19 s on one thread at ss, the whole sign-off with 51 pulse runs and 7 faults took about 9 minutes on 8 cores (power-core run), and the whole ``.ci/run`` took 1077 s on two cores (clean clone of commit af46d08). The extracted run waits for ``estack:draw``.
     - Open until drawn.
   * - 26
     - The study's reference turned KY fully on with out still at 6.07 V, so it took 0.85 pC back into VDDM, and KX charged out from VDDM, so VDDH gave less than Cp VDDH.
     - Distorts the power row.
     - The reference has keeper taps of its own, 6 ns after its switches, and its ratios are quoted against it.
     - The bench prints the reference's rail charges and the out level at its keeper taps. Its KX turns on with out at 3.28 to 6.18 V and its KY with out at 0.54 to 2.51 V, on the right side of VDDM at every point. The reference still returns 0.15 to 0.22 pC per cycle into VDDM (its node y), which counts as no credit.
     - Fixed.
   * - 27
     - The requoted study gave 0.684, 0.687 and 0.687 at tt, ss and ff, with VDDL net +0.03 to +0.08 pC. The unit's own KX still turned on with out below VDDM, and 0.1 V of coupling overshoot remained at 6.6 V.
     - Record of the plan's figures.
     - KX's tap is 1 ns after MP1, and the bench prints out at that moment. The overshoot is reported, not hidden.
     - The bench gives 0.628 to 0.656 with no shifter energy charged. Charging the study's 0.2 pJ per shifter edge would add about 0.05. The unit's KX turns on with out at 3.25 to 4.55 V, above VDDM at every point. A side run found that slower source edges move the overshoot between devices without lowering it (``doc/side_runs.rst``).
     - Recorded.

Findings on the power core's schematic
--------------------------------------

Findings 28 to 31 came from a review of the power core and its sizing on the schematic: the pulse bench at the nine crossings of the first nine rows of the crossing table below and the device-voltage and well misses traced in the waveforms at tt (6.6 V) and at ss (70 °C, 6.27 V, dl 1.291), with ideal phase sources and no mismatch. Every row but the device voltages and the wells held at every crossing then. The project's figures in the last two columns come from ``signoff run signoff/powering8m.toml`` on the schematics of commit 12ca5b5, called the repair run below, and from ``benches/side/review_runs.py`` on the same schematics (sections Crossings of the repaired core and Attempts on the 6.6 V figures below).

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 27 24 10

   * - No.
     - Finding and failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 28
     - MN2's self-biased p-well floated once MB1 (gate on out) and MB2 (gate on x) both turned off in pull-down, sank to -0.28 V and stayed there until the next share-up, so MN2's gate stood 3.59 V from its bulk at tt and 3.43 V at ss, 6.27 V. Tying the well to x gave 0.0008 V of forward bias, because x never rises above out in the direct-share cycle.
     - Fails soa_vgb at every point.
     - MN2's p-well is on x, and MB1 and MB2 are gone from the schematic and the layout. The fault ``well_on_out`` ties the well to out instead, which forward-biases it against x, and must fail ``pulse_well_mn2``. Whether x stays at or below out from power-up belongs to the start-up bench.
     - Row ``pulse_well_mn2``, at most 0.001 V over the 18 points (repair run), and fault ``well_on_out``, caught with 1.72 to 1.89 V. The start-up case waits in ``powering8m:spec:startup_vgs``.
     - Fixed, start-up open.
   * - 29
     - Six wells passed 0.4 V of forward bias on every cycle. Node h of NA's three-level driver reached 1.15 V and that of PB's 1.05 V, because KH pulled h from VDDH to VDDM while PC, its gate still at VDDM, could not take the driven gate below VDDM plus a threshold. NA's p-well (0.94 V) and PB's n-well (0.87 V) were kicked by their own gate steps while their two diffusions were equal, so the self-bias pairs had no drive. Node l of NA's driver reached 0.54 V, because KL pulled l to VDDM before the gate left 0, and PA's n-well 0.41 V.
     - Injection on every cycle, fails the own well row.
     - In each three-level driver PS, a PMOS from h to VDDM on PH's input, carries h and the gate down together to VDDM plus a threshold, PC's gate drops to VDDL only then, and KH, on a control of its own, finishes the step 0.25 ns later. KL is an NMOS gated by the driver's output, so that l follows the gate up. NA's p-well is on its driver's l and PB's n-well on its driver's h, so a gate step never leaves them floating. NBW3 and PAW3 tie NB's and PA's wells to s while their own gates are low. The power core guide describes the drivers (section Three-level drivers).
     - Row ``pulse_well_forward``, at most 0.373 V over the 18 points (PB's n-well, ff, 0 °C, 6.93 V, repair run), and at most 0.378 V at the crossings.
     - Fixed, open until drawn.
   * - 30
     - At 6.6 V about twenty devices sat at 3.33 to 3.45 V. y dipped 0.11 V below VDDM when MP1's gate fell against the 2 um KY, NA's gate floated for 0.2 ns and was kicked by its upper cascode control, PB's gate undershot to -0.10 V when n collapsed at the start of SU, and n overshot VDDM when PB's gate stepped.
     - The soa rows are out of reach at 6.6 V, as at 6.93 V.
     - The soa rows stay open at 6.6 and 6.93 V with their analysis, the recorded attempts and the best figure. Own rows ``pulse_vgs_low``, ``pulse_vds_low`` and ``pulse_vgb_low`` hold the three figures at 3.3 V at 6.27 V, where the static split leaves 0.165 V.
     - Rows ``pulse_vgs_low``, ``pulse_vds_low`` and ``pulse_vgb_low``: 3.291, 3.285 and 3.260 V (repair run). The 6.6 V attempts are in the table below.
     - Met at 6.27 V, out of reach above.
   * - 31
     - With dl = 0.816 the 0.6 dl ns pulse of ``na_spc_in`` was shorter than its 0.5 ns edge, ngspice warned of non-increasing PWL points and the ff runs used a collapsed pulse without an error. ``v2_v``, ``kx_out_v`` and ``ky_out_v`` were sampled at instants that assume dl = 1.
     - Wrong figures at ff.
     - ``estack/pulse.py`` refuses a phase source whose edges overlap or leave the period at either end of the range 0.8 to 1.4, the deck stops with an error line for a dl outside it, and the five keeper and share figures are taken where their sources cross the middle of their swing.
     - Tests of the bench at dl 0.8 and 1.4 in ``tests/test_benches.py`` and ``tests/test_pulse_measure.py``.
     - Fixed.
   * - 44
     - Read literally, the power-core guide turned NB on with NA's ``sh_in`` and NL on before PC's release, which fails the 6.27 V drain and gate rows.
     - A user fails binding rows.
     - Section Phases tabulates the bench's windows.
     - ``pulse_vds_low``, ``pulse_vgs_low``
     - Fixed.

With MN2 fixed, the worst bulk figure at 6.27 V was PB's gate against its own n-well, 3.317 V at ss and 3.447 V at tt, 6.6 V. The waveforms showed why: in SU PB's gate is at 0 while out rises from 0 to V2 and n sits near s, so the two diffusions are within a threshold of each other and the self-bias pair has no drive. The rise of out then lifts the floating well through PB's drain junction to 0.4 V above n. With the well on h of PB's driver, it stays at VDDM in SU, 3.135 V from the gate at 6.27 V, and the worst bulk figure at 6.27 V is now 3.260 V (NC of PB's driver, repair run).

The same review found the seven open rows that began with 'tool:' to be rows of the project's own pulse bench and fault, which the locked list admits. They are ordinary open rows now, each with its figure.

Crossings of the repaired core
------------------------------

``benches/side/review_runs.py crossings`` runs the pulse bench on the schematics of commit 12ca5b5 at the crossings that the specification's points do not pair, with ``dl`` at the delay line's ratio of the process (1.291 at ss, 0.816 at ff). Every row but the device voltages at 6.6 and 6.93 V and the high output level holds at each of them, and so do the three own rows at 6.27 V. With the fast delay line (dl 0.816) at ff, 70 °C and 6.27 V, out reads 6.2699 V at the end of PU, 0.1 mV below the ``out_high`` limit, which at that supply is VDDH itself. At dl = 1, where the row is judged, the same point reads 6.2702 V.

.. list-table:: Pulse bench at the crossings, repair schematics
   :header-rows: 1

   * - Point
     - Ratio
     - Rise, fall (ns)
     - Crowbar
     - Settle
     - Gate, drain, bulk (V)
     - Worst well (V)
   * - ss, 0 °C, 6.27 V, cap_wcs, dl 1.291
     - 0.634
     - 8.27, 6.92
     - 0.57 %
     - 0.19 %
     - 3.285, 3.265, 3.262
     - 0.273, h of NA's driver
   * - ss, 0 °C, 6.6 V, cap_wcs, dl 1.291
     - 0.635
     - 8.19, 6.89
     - 0.62 %
     - 0.22 %
     - 3.454, 3.438, 3.421
     - 0.302, PB's n-well
   * - ff, 70 °C, 6.27 V, cap_bcs, dl 0.816
     - 0.665
     - 5.64, 5.32
     - 0.37 %
     - 0.18 %
     - 3.290, 3.284, 3.243
     - 0.308, PA's n-well
   * - ff, 70 °C, 6.27 V, cap_bcs, dl 1.291
     - 0.648
     - 7.86, 7.16
     - 0.66 %
     - 0.27 %
     - 3.286, 3.286, 3.247
     - 0.318, PB's n-well
   * - ss, 70 °C, 6.27 V, cap_wcs, dl 1.291
     - 0.638
     - 8.55, 7.45
     - 0.47 %
     - 0.12 %
     - 3.294, 3.278, 3.260
     - 0.273, h of NA's driver
   * - tt, 27 °C, 6.6 V, cap_typ, dl 1
     - 0.644
     - 6.51, 5.78
     - 0.50 %
     - 0.12 %
     - 3.446, 3.446, 3.418
     - 0.292, PA's n-well
   * - ss, 70 °C, 6.27 V, cap_bcs, dl 1.291
     - 0.646
     - 8.59, 7.48
     - 0.47 %
     - 0.42 %
     - 3.294, 3.282, 3.260
     - 0.286, PA's n-well
   * - ff, 70 °C, 6.27 V, cap_wcs, dl 0.816
     - 0.658
     - 5.61, 5.30
     - 0.37 %
     - 0.35 %
     - 3.292, 3.281, 3.243
     - 0.294, h of NA's driver
   * - ff, 70 °C, 6.27 V, cap_wcs, dl 1.291
     - 0.640
     - 7.83, 7.14
     - 0.66 %
     - 0.29 %
     - 3.286, 3.286, 3.247
     - 0.378, PB's n-well
   * - ff, 0 °C, 6.93 V, cap_bcs, dl 0.816
     - 0.654
     - 5.24, 4.74
     - 0.54 %
     - 0.38 %
     - 3.623, 3.623, 3.563
     - 0.329, PA's n-well

The same bench with the delay line mistracking the switches shows how much the drivers' timing leans on the line following them. With dl 1.4 at tt and ff, PH of PB's driver turns on 0.7 ns after MP1 instead of 0.5 ns, out has then passed VDDM by more than 0.4 V, and PB's n-well (h of its driver) is forward-biased by up to 0.61 V (ff, 0 °C, 6.93 V), with NA's p-well (l of its driver) up to 0.50 V. With dl 0.8 at tt and ss, out ends PU 0.1 mV below 6.27 V at every 6.27 V point and VDDL takes back 0.014 pC at ss, 70 °C, 6.27 V. These runs were made with the same bench and netlists through ``estack.spice`` at the 12 points of tt and ff, and of tt and ss. The phase generator must therefore hold the gap from MP1's turn-on to PH of PB's driver closer to its 0.5 ns at tt than the 0.2 ns by which dl 1.4 stretches it, relative to the switches' own speed. A delay line that tracks the switches (1.291 at ss, 0.816 at ff) does, as the crossings above show.

The output stack's own bench was run the same way on its extracted layout with ``signoff sim signoff/powering8m.toml stack`` at ss, 0 °C (6.27 and 6.6 V) and at ff, 70 °C, 6.27 V. It meets every stack row there: rise at most 4.53 ns, fall at most 4.08 ns, out within 0.1 mV of its rails and at most 0.106 % of Cp VDDH returned into VDDM. The passives against the transistors were not crossed for it, because the extraction corner follows the process corner in the limits and ``signoff sim`` has no option to pair them otherwise.

Attempts on the 6.6 V figures
-----------------------------

At 6.6 V the keepers split the off stack at exactly 3.3 V, so every coupling kick on a kept node shows in the soa figures. Each attempt below tried to lower the worst figure of the three soa rows over the six 6.6 V points (tt, ss and ff at 0 and 70 °C). The first two are part of the design. The review design and the design after attempt 1 were run through ``estack.spice`` with the same bench at the 18 points, and the later rows come from ``benches/side/review_runs.py attempts``.

.. list-table:: Worst gate, drain and bulk figure at 6.6 V, with its device and point
   :header-rows: 1

   * - Design
     - Gate (V)
     - Drain (V)
     - Bulk (V)
     - Ratio, worst
     - Kept
   * - Review design (commit b5aeb64)
     - 3.411, KY (ss, 70 °C)
     - 3.450, NL of NA's driver (ss, 70 °C)
     - 3.608, MN2 (ss, 0 °C)
     - 0.664
     - baseline
   * - 1. MN2's p-well on x, MB1 and MB2 gone
     - 3.411, KY (ss, 70 °C)
     - 3.450, NL of NA's driver (ss, 70 °C)
     - 3.470, PB (ss, 0 °C)
     - 0.664
     - yes
   * - 2. Three-level drivers with PS, KH on its own control and KL on the output, NA's and PB's wells on their drivers' midpoints, NBW3 and PAW3
     - 3.460, PH of NA's driver (ff, 70 °C)
     - 3.461, PH of NA's driver (ff, 70 °C)
     - 3.425, NC of PB's driver (ss, 0 °C)
     - 0.658
     - yes, as sized
   * - 3. QH of NA's driver 8 um in place of 4 um, against h sagging at the start of PU
     - 3.455, PH of PB's driver (ss, 70 °C)
     - 3.454, NL of NA's driver (tt, 70 °C)
     - 3.425, NC of PB's driver (ss, 0 °C)
     - 0.660
     - no
   * - 4. CN of NA's driver 1 um in place of 2 um, so that PC's gate falls more slowly
     - 3.455, PH of PB's driver (ss, 70 °C)
     - 3.452, NL of NA's driver (tt, 70 °C)
     - 3.425, NC of PB's driver (ss, 0 °C)
     - 0.658
     - no
   * - 5. Upper and lower control inverters of both drivers at half width, for slower edges
     - 3.463, PH of NA's driver (ff, 70 °C)
     - 3.464, PH of NA's driver (ff, 70 °C)
     - 3.375, KM (ss, 70 °C)
     - 0.657
     - no

The MN2 repair took the worst bulk figure from 3.61 V to 3.47 V. The driver and well repair took it to 3.43 V and raised the drain figure from 3.45 to 3.46 V and the gate figure from 3.41 to 3.46 V, because h of NA's driver now sags by about 0.15 V while KH, narrowed to 3 um so that h follows the gate down at the end of SD, supplies NA's gate at the start of PU. The three later attempts moved the worst figure by less than 0.01 V, since five or six devices of both drivers sit within 0.02 V of it, each kicked by a different edge. None of them was kept. The soa rows therefore stay open at 6.6 V with the analysis of their open rows, and the best figure reached is printed there.
