Sizing the power core
=====================

``estack size`` sizes the power core of a design from a model of its losses. It reads the design's configuration, characterises the sg13_hv devices on the design's load, and finds the widths of the eight switches, the storage capacitor C1, the share times, the dead time and the sink pulse at which the worst power ratio over the three corner points is smallest while every constraint holds. It then writes ``designs/NAME/sizing.json`` and the schematics and pulse bench through the same templates as ``estack schematics``.

.. code-block:: console

   estack size designs/powering8m.toml
   make netlist
   estack bench powering8m --corners tt --at temp=27 --at vdd=6.6 --at dl=1 --mc 0

``estack size designs/powering8m.toml --keep`` keeps the eight switch widths and C1 of the design's present ``sizing.json``, optimises only the share, dead and sink times around them, and rebuilds every other device, the reference and the predictions at that point. You use it when a change to the blocks or the model must not move the drawn switches. A sizing that lacks one of the kept values is refused with the file and the key, and nothing is written.

The command prints the progress of each optimiser start, the sized widths against the starting point, the predicted figures per corner point, whether the worst predicted ratio with the shifters meets the design's power target, the energy over a sweep of C1 and the constraints that are within 2 % of their limit. The power target is printed against the objective and is not a constraint, so a design that misses it is still sized and written. A configuration that can't be read stops it before anything is written, with the file and the key at fault. A sized point that breaks a constraint after rounding is printed, and nothing is written. ``--seed`` (8) and ``--starts`` (6) set the optimiser's starts, and ``--workers`` sets how many characterisation runs go side by side.

Every other device of the core starts from ``estack/base.json``, the power core's hand sizing at 2.5 pF, scaled to the design's load with a floor of 0.5 um (7 um a side for cap_cmim). The drivers of MP1, MN1, NA, PB, NB and PA keep their ratio to the switch that they drive, and so do the eight stack devices of each three-level driver (PH, KH, PS, QH, PC, NC, NL and KL). The keepers, the well-bias devices and the control inverters of the three-level drivers keep their scaled widths.

Characterisation
----------------

``estack/devices.py`` runs the decks in ``estack/decks/devices/`` at three points and writes ``designs/NAME/devices.json``. The file records a hash of the kit's model files, of the decks with ``estack/devices.py``, and of the design's load and supply, and ``estack size`` characterises again only when one of them has changed.

.. list-table::
   :header-rows: 1

   * - Point
     - Process
     - Temperature
     - VDDH
     - cap_cmim
   * - tt
     - tt
     - 27 °C
     - 6.6 V
     - typ
   * - ss
     - ss
     - 70 °C
     - 6.27 V
     - wcs
   * - ff
     - ff
     - 0 °C
     - 6.93 V
     - bcs

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - gate capacitance on and off, drain capacitance off (fF/um)
     - a 10 mV ramp on the terminal of a 10 um device and the charge it draws, so the overlap is included
   * - ``pull_up``, ``pull_down``
     - MP1 with MP2, and MN1 with MN2, moving out on Cp from the level a share leaves to 90 % or 10 % of VDDH
   * - ``share_down``, ``share_up``
     - NB with NA, and PA with PB, sharing out with a storage node of 5 Cp, NB's and PA's wells on their higher diffusion as their self-bias pairs hold them, and NA's and PB's wells on VDDM, where the midpoints of their drivers hold them during the share
   * - ``classd_pull_up``, ``classd_pull_down``
     - the reference's pairs, over the full swing
   * - ``driver_pmos``, ``driver_nmos``
     - one device charging or discharging a small load to half the swing
   * - delay line
     - stage delay of a chain of sg13_hv inverters on 0..VDDM against tt

Each pair is run at three width pairs and fitted to R = r1 / W1 + r2 / W2 in Ohm um, and a fourth run at twice the base width is held out of the fit. For powering8m the held-out runs land within 0.8 % of the fit for the PMOS pulls and share-down, 2.3 to 2.5 % for share-up and 3.3 to 4.5 % for the NMOS pulls. At 200 fF, where the fit runs at single fingers of 0.8 um, the NMOS pulls are 6.4 to 7.1 % out, and the cause was not checked. The effective resistances are about 1.8 times the operating-point values of the plan for the stack pairs, so an edge predicted from operating points would be far too fast.

.. list-table:: Fits of powering8m at tt (kOhm um, first device, second device)
   :header-rows: 1

   * - Pair
     - r1
     - r2
   * - pull_up (MP1, MP2)
     - 11.65
     - 10.86
   * - pull_down (MN1, MN2)
     - 3.50
     - 3.59
   * - share_down (NB, NA)
     - 10.15
     - 3.58
   * - share_up (PA, PB)
     - 21.10
     - 6.98

The delay line runs 1.291 times slower at ss and 0.816 times as long at ff than at tt.

The loss model
--------------

``estack/losses.py`` evaluates one corner point in closed form. Each transition of out is a chain of exponential stages, each between two capacitors through the fitted resistance of the devices that conduct.

- Share-up. From PA's turn-on, out and the node x that follows it through MN2 share with s and n through PA and PB for ts (share-up times the delay line's ratio).
- Pull-up. From MP1's turn-on, one dead time later, out rises from V2 to VDDH through MP1 and MP2.
- Share-down. NA conducts for two dead times before NB, so out first shares with m alone. Then out shares with s and m through NA and NB until NB turns off. The charge that y gives back through MP2 down to VDDM plus |Vtp| joins out.
- Pull-down. From MN1's turn-on, out falls from V1 to 0 through MN1 and MN2.

Because every stage is affine in the start level of s, two evaluations of one cycle give the settled s, V1 and V2. The 10-90 % rise and fall are the first crossings of 10 % and 90 % of VDDH in the chain.

The four losses enter as follows. The switch resistance sets the level that each share reaches in ts and the edges. The gate and junction capacitance of every device is charged once a cycle from the rail its driver sits on: MP1, KY and the upper half of the three-level drivers, with the gates of PH, PS and KH, from VDDH, MN1, KX, NB, PA and the lower half from VDDM. The driven gate of each three-level driver also carries the gates of QH and KL. The middle control inverters of the three-level drivers charge from VDDM and discharge into VDDL twice a cycle. The NB and PA gates fall through the vss sink for the sink pulse plus one edge time, and VDDL then finishes them to its level, drawing charge when the sink went below VDDL and taking it back when it stopped above. The shifters, which the bench does not have yet, are charged at the study's 0.2 pJ per edge, 32 edges for the unit and 8 for the reference, and only in the ratio that the optimiser minimises. The charging loss of C1 is the energy that the shares leave behind, because out starts PU from V2 and PD from V1.

Each rail's net charge counts only when it is drawn, as on the bench. The reference is sized so that its tt edges equal the unit's, with the ratio MP2 / MP1 and MN2 / MN1 of the base, and its charges are counted the same way.

The optimum
-----------

scipy's SLSQP minimises the largest power ratio over the three points, in the epigraph form, from the base point and five more starts drawn with the fixed seed. Every variable lives on a log scale between its bounds: 0.3 to 3 times the base width for each switch, 1 to 20 Cp for C1, 0.3 ns up to 8 ns times the target edge over 10 ns for the share times, the edge time to 1.5 ns for the dead time and 0.15 to 0.8 ns for the sink pulse. During the search every constraint keeps a margin of 2 % of its limit (0.02 pC for the rail charges), so that rounding the widths to 0.5 um and the fingers to 0.05 um keeps the limits. The best start that meets every constraint wins. With ``--keep`` the switches and C1 are held, the search starts from the kept times, and because the kept widths are on their grid already, it rounds the drivers as the written sizing will and keeps no margin.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Limit
   * - rise and fall at tt, ss and ff, with ts and td scaled by the delay line
     - the design's targets (9.0 ns for powering8m)
   * - MIM area, and the total device area at 8.8 um2 per um of width (the drawn output stack)
     - 80 % of the footprint each
   * - C1 as two rows of two square plates 2 um apart
     - across the square root of 80 % of the footprint
   * - s against NB's and PA's gates at VDDL, and against VDDM
     - 3.3 V
   * - the sunk NB and PA gate against the highest s
     - 3.3 V
   * - the output stack alone, from MN1's gate edge until out is below VDDM + |Vtp|, as in its own bench
     - 1.5 ns, half an edge before that bench turns KY on
   * - each keeper (KX, KY, KM, KN) against the narrower device that moves its midpoint
     - a third of its width
   * - net charge of VDDH, VDDM and VDDL at every point
     - 0 or more
   * - edges of every phase source, with the offsets scaled by 0.8 and by 1.4
     - one edge time apart, inside the period

For a design with a sign-off configuration, the output stack must also draw in its floorplan, and MN2's fingers are made fewer and wider until it does. stim15m's stack does not draw at its sizes, and it is not drawn in this release, so the command only notes it.

Results for powering8m
----------------------

The figures in this section are those of the first sizing, before the repair described in the next section. They come from ``estack size designs/powering8m.toml`` (seed 8, all six starts reach the same point) and from the pulse bench on the sized schematics, run as ``estack bench powering8m --corners C --at temp=T --at vdd=V --at dl=D --mc 0`` at the three points with the delay line's ratio D, called the sizing runs. The hand columns are the same three bench runs on the schematics of the power core release, with the bench at four periods.

.. list-table:: Sized point against the hand point
   :header-rows: 1

   * - Quantity
     - Hand
     - Sized
   * - MP1, MP2 (um)
     - 20, 28
     - 33.95, 59.4
   * - MN2, MN1 (um)
     - 16, 10
     - 15.6, 11.55
   * - NA, NB (um)
     - 10, 70
     - 9.5, 186.2
   * - PB, PA (um)
     - 24, 90
     - 20, 110
   * - C1
     - 12.5 pF (4 x 45.59 um)
     - 14.94 pF (4 x 49.84 um)
   * - share-up, share-down, dead, sink (ns at tt)
     - 2.951, 4.5, 0.5, 0.3
     - 4.231, 3.408, 0.5, 0.473
   * - reference MP1, MP2, MN2, MN1 (um)
     - 18, 25, 12, 5.5
     - 21.5, 29.4, 15.6, 7
   * - power ratio at tt, ss, ff
     - 0.633, 0.628, 0.640
     - 0.646, 0.640, 0.654
   * - rise at tt, ss, ff (ns)
     - 7.14, 9.52, 5.65
     - 6.44, 8.46, 5.17
   * - fall at tt, ss, ff (ns)
     - 6.84, 8.83, 5.58
     - 5.63, 7.30, 4.59
   * - VDDL net charge at tt (pC)
     - 0.051
     - 0.492
   * - worst gate, drain and bulk voltage at tt (V)
     - 3.40, 3.42, 3.58
     - 3.40, 3.42, 3.59
   * - worst gate, drain and bulk voltage at ff (V)
     - 3.58, 3.58, 3.74
     - 3.58, 3.58, 3.74
   * - worst forward-biased well, MN2's well at tt (V)
     - 1.17, 0.36
     - 1.15, 0.35

The hand point misses the 9.0 ns target at ss by half a nanosecond once the delay line scales its times. The sized point meets it with a wider pull-up, a longer share-up and a shorter share-down, and it pays about 0.013 of power ratio for it. The pull-down stays near the hand widths because the output stack's own bench turns KY on 2 ns after MN1, and the stack alone must have pulled out below VDDM + |Vtp| by then. A first sizing without that constraint narrowed MN1 and MN2 to 7.5 and 10.5 um, and the stack bench then returned 0.95 % of its charge into VDDM at ss against 0 % before. With the constraint it returns 0.17 % at tt, still above the hand point's 0 %, because y is larger with the wider MP1 and MP2. The model predicts 0.687 with the shifters at every point, inside the 0.70 target. The longer sink pulse takes the NB and PA gates below VDDL, so VDDL now draws charge at every point, and the return of up to 0.09 pC that the hand point gave at 70 °C is gone. The worst device voltages change by 0.01 V or less, MN2's bulk figure rising by 0.01 V.

The sweep below holds every other value at the optimum. In this model the energy keeps falling as C1 grows, by less than 1 % for each quarter more C1 above 5 Cp, while the MIM area grows in proportion. The optimum is therefore the largest C1 that two rows of two plates fit into the footprint, and the model does not show the optimum below the largest C1 that the plan expected. The share time constant tends to R Cp as C1 grows, so it does not stop the fall, and an interior optimum would need a cost on the MIM area, which the model does not have.

.. list-table:: C1 sweep of powering8m (estack size, model only)
   :header-rows: 1

   * - C1 (pF)
     - C1 / Cp
     - energy at tt (pJ)
     - worst ratio with shifters
     - rise at ss (ns)
     - MIM area (um2)
   * - 5.97
     - 2.39
     - 75.43
     - 0.730
     - 8.97
     - 4233
   * - 8.96
     - 3.58
     - 73.11
     - 0.707
     - 8.90
     - 6221
   * - 11.95
     - 4.78
     - 71.87
     - 0.695
     - 8.86
     - 8210
   * - 14.94
     - 5.97
     - 71.10
     - 0.687
     - 8.84
     - 10200
   * - 18.67
     - 7.47
     - 70.47
     - 0.682
     - 8.81
     - 12687
   * - 23.90
     - 9.56
     - 69.91
     - 0.678
     - 8.80
     - 16170

After the repair the same sweep, printed by ``estack size designs/powering8m.toml --keep``, gives 76.9, 74.6, 73.3, 72.6, 71.9 and 71.4 pJ at tt for the same six values of C1, with a worst ratio with shifters of 0.743, 0.720, 0.708, 0.700, 0.695 and 0.691, so the model's optimum is still the largest C1 that fits.

Repair of the drivers and wells
-------------------------------

The schematic review moved MN2's p-well to x, took the bulk switches MB1 and MB2 away, rebuilt the three-level drivers and put NA's and PB's wells on their drivers' midpoints (Design review, Findings on the power core's schematic). The base and the model follow: the drivers gained PS, KL as an NMOS on the output and KH's own control, whose gates and junctions the model charges, and the share-pair decks put NA's and PB's wells on VDDM.

A full ``estack size designs/powering8m.toml`` on the repaired blocks moved the switches to MP1 36.8, MP2 63.7, NB 210, PB 15.6 and PA 125 um and the share-down time to 2.80 ns, at a predicted worst ratio of 0.667. On the bench that point gave 0.661 to 0.705 over the 18 points and a settle figure of 1.05 % at ff, 0 °C, 6.93 V, against 0.643 to 0.664 for the sizing before it. The model puts V2 0.43 V above the bench at ss (2.76 against 2.33 V), because it starts the share-up at PA's phase edge, while the sink takes PA's 110 um gate down about 0.7 ns later and PB's gate leaves 0 at the end of the share, so a narrower PB costs more on the bench than the model expects. The switch widths and C1 of the previous sizing were therefore kept with ``estack size designs/powering8m.toml --keep``, which set the times again to share-up 4.381 ns, share-down 3.632 ns and sink 0.507 ns around them. On the bench that point gives 0.642 to 0.658 (Power core of powering8m, Results on the schematic). stim15m was kept the same way.

The repaired drivers also move the model's VDDL balance. The larger PC of each driver (6 and 8 um against 4 and 3.5 um) discharges more gate into VDDL, so the model finds no sink pulse at the old times that keeps both VDDL's net charge at ss at 0 or more and the sunk NB and PA gates within 3.3 V of s at ff. On the bench VDDL draws 0.22 pC at ss, 70 °C, 6.27 V, so the model's VDDL is 0.2 pC pessimistic there, as it was before the repair (0.02 pC predicted against 0.19 pC simulated).

Prediction against ngspice
--------------------------

The model leaves out the shifters, as the bench does, in the columns below. The bench runs are the repair runs of ``benches/side/review_runs.py crossings`` at the corners' own points with the delay line's ratio (1 at tt, 1.291 at ss, 0.816 at ff). Errors are the prediction less the simulation, over the simulation.

.. list-table:: powering8m, repair runs
   :header-rows: 1

   * - Point
     - ratio model / bench
     - rise model / bench (ns)
     - fall model / bench (ns)
   * - tt
     - 0.652 / 0.644 (+1.2 %)
     - 6.85 / 6.51 (+5.2 %)
     - 5.80 / 5.78 (+0.3 %)
   * - ss
     - 0.648 / 0.638 (+1.5 %)
     - 9.00 / 8.55 (+5.3 %)
     - 7.54 / 7.45 (+1.2 %)
   * - ff
     - 0.657 / 0.654 (+0.5 %)
     - 5.50 / 5.24 (+4.9 %)
     - 4.70 / 4.74 (-0.9 %)

The rail charges agree less well than the ratio. The model under-counts VDDH and VDDL and over-counts VDDM, and the errors in energy partly cancel, so the ratio's agreement is not evidence for each loss term on its own.

.. list-table:: powering8m net charge per cycle at tt, model / repair run (pC)
   :header-rows: 1

   * - Rail
     - Unit
     - Reference
   * - VDDH
     - 10.16 / 10.83 (-6 %)
     - 16.81 / 17.38 (-3 %)
   * - VDDM
     - 1.61 / 0.54 (+198 %)
     - 0.07 / -0.23
   * - VDDL
     - 0.15 / 0.53 (-72 %)
     - none

The largest part of the model's VDDM charge is the NB and PA gates, 0.55 pF of gate and driver junction together, charged from VDDL to VDDM once a cycle, about 1.15 pC. The bench draws 0.54 pC from VDDM in all, so either the gate charge is smaller over that swing than the average of the on and off capacitances, or charge comes back into VDDM from m, n, y and the drivers' midpoints that the model does not count. The reference returns 0.23 pC into VDDM on the bench, where the model expects it to draw. Neither was traced further.

stim15m has no sign-off configuration, so ``estack bench stim15m --corners C --at dl=D`` runs its bench through the project's ngspice runner. Its four periods left s unsettled at 200 fF at the first sizing (``settle_pct`` 2.2 to 4.6 %), because C1 is 13 Cp, so ``benches/side/settled_pulse.py stim15m`` runs the same bench for twelve periods, where it settles to 0.20, 0.41 and 0.04 %, and those runs are the comparison.

.. list-table:: stim15m, twelve-period runs after the repair
   :header-rows: 1

   * - Point
     - ratio model / bench
     - rise model / bench (ns)
     - fall model / bench (ns)
   * - tt
     - 0.749 / 0.777, -3.7 %
     - 3.78 / 3.88, -2.6 %
     - 3.83 / 3.34, +14.5 %
   * - ss
     - 0.745 / 0.780, -4.5 %
     - 5.00 / 5.16, -3.2 %
     - 5.00 / 4.36, +14.6 %
   * - ff
     - 0.752 / 0.779, -3.5 %
     - 3.01 / 3.08, -2.2 %
     - 3.08 / 2.71, +13.7 %

Every prediction lands within 15 % of ngspice for both designs, stim15m's fall by the smallest margin. At 200 fF the repaired drivers bring NA's gate to VDDH sooner than the model assumes, so stim15m's fall is now 14 to 15 % slower in the model than on the bench, against 7 to 8 % before the repair. Its ratio is 4 % low (10 % before), because the bench's ratio fell from 0.80 to 0.78 while the model's rose from 0.725 to 0.75 with the drivers' added gates. The rise of powering8m is predicted 5 % slow.

Timing
------

With ``devices.json`` in place, ``estack size designs/powering8m.toml`` takes 4.1 s, of which the optimiser takes 3.8 s for 5212 model evaluations, and ``estack size designs/stim15m.toml`` takes 3.3 s (on two cores, ``taskset -c 0,1``, 4.7 s for powering8m). With ``--keep`` powering8m takes 2.2 s for 2350 model evaluations. The characterisation takes 48 s for powering8m and 47 s for stim15m on two workers pinned to two cores: 21 s for the nine capacitance, driver and delay-chain runs, of which the delay chains take most, and about 9 s for the 24 pair runs of each point.

What is not covered
-------------------

- The model starts each share at its phase edge and leaves out the time that the drivers take to switch NA, NB, PA and PB, so its own optimum can land where the bench loses power, as the repair showed.
- The pulse bench starts s at one fraction of VDDH for every corner, the model's s at tt (0.534 at the first sizing, 0.537 now). With three periods, the sized point's s ended the run between 0.529 and 0.541 of VDDH over the 18 points and was still moving outwards, and the settle row read 1.18 % at ss, 70 °C, 6.27 V. The bench therefore runs four periods. Writing settled node voltages per corner and condition is not built.
- The charge per rail is off by up to 2.5 times on VDDM at tt, as the rail table above shows, and the model's constraint that every rail draws net charge is only as good as those figures. On the bench every rail of the unit draws at every point.
- Ending a share on a level detect instead of a fixed tap is not weighed.
- MP2's n-well stays on VDDH, and a self-biased n-well is not weighed.
- The shifter energy is the study's estimate per edge, the same for both loads. At 200 fF the 32 edges alone are as large as the unit's own energy per cycle, so stim15m's predicted ratio with shifters is 1.18 to 1.26, far above its own 0.85 target, which the command reports as not met, and the optimiser's objective for stim15m is dominated by a constant.
- stim15m's output stack can't be drawn at its sizes by the present floorplan.
- The comparison for powering8m is on the schematic. The plan's proof is on the extracted unit, which waits for the layout and the extractor.
