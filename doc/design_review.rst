Design review
=============

The plan was reviewed before design work began, by reviewers who had only the specification and the plan, and a second set of cases came later from a reading of the plan. Each row below is a failing case that the reviewers could show, the fix that the design carries, and the run that covers it. The column "now" gives what that run printed on the schematic. A run is named by its bench and corner as ``signoff sim signoff/dpa915.toml BENCH --corner CORNER`` makes it, and "at 2.0 V" is the bench's second run at that supply. The first three tables give the figures of the first cut, made one bench at a time on the schematic. The later tables give the repaired design with the driver and both cells drawn, and their figures come from ``signoff run signoff/dpa915.toml`` (the extracted driver, main_cell and peak_cell with every other block from its schematic) unless a row names another run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 18 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run
     - Now
   * - R1
     - An upper switch whose gate is coupled to the drain by about 0.5 sits below threshold while the stack conducts, so neither cell switches.
     - severe
     - Upper device in its own p-well over deep n-well, body to source. The first cut holds the upper gate near vdd (coupling about 0.05, see C2).
     - sweep: ``main_upper_vgs_on_min_v``, ``peak_upper_vgs_on_min_v`` at 1.7 V, ``vds_peak_v`` at 2.0 V
     - ss_cold: 1.49 V and 1.38 V on-phase gate-source voltage. Largest Vds at 2.0 V: 2.85 V (tt), 3.06 V (ss_cold), 2.68 V (ss_hot).
   * - R2
     - Cells sized for 30 mW of lossless power give about 14 dBm at ss_hot after feed losses.
     - severe
     - Each cell is sized for output over efficiency (3.2 mm switches, R_L 40 ohm, see C1).
     - sweep: ``psat_dbm`` at ss_hot, ``idd_sat_ma`` at tt
     - 15.61 dBm at ss_hot, 67.2 mA at tt.
   * - R3
     - The q = 12 feed coils drop 8 to 23% of the supply and the combiner loses 1.4 to 1.9 dB.
     - severe
     - Feed loss budgeted in the cells, feeds of 8 nH (main) and 10.2 nH (peaking).
     - sweep: ``main_drain_dc_v``, ``peak_drain_dc_v``
     - tt: 1.661 V and 1.679 V from 1.8 V. ss_hot: 1.579 V and 1.604 V from 1.7 V.
   * - R4
     - An off peaking cell at q = 1.3 loads the common node with about +j1.8 R_L and shrinks the Doherty region.
     - severe
     - The peaking feed resonates the off cell's drain capacitance at the carrier.
     - peak_off: ``peak_branch_over_rl``
     - 14.9 R_L (tt), 11.0 (ss_hot), 11.7 (ss_cold), 13.1 (ff_cold).
   * - R5
     - vb_peak = 0.65 vb_main turns the peaking cell on about 9 dB before back-off.
     - severe
     - vb_peak = 0.2 vb_main, and the peaking gate gets about 4.8 dB more swing than the main gate.
     - sweep: ``peak_share_backoff_pct``, ``peak_on_dbm``
     - Still open. At back-off the peaking cell draws 10.1% of the main's current at tt (7.4% ss_hot, 1.7% ss_cold) against 5%, and turns on at -12.7 dBm of drive at tt.
   * - R6
     - A 90 degree gate phase gives about -60 degrees between the drain currents.
     - severe
     - Gate phase and amplitude ratio chosen from a run of the two cells driven apart.
     - sweep: ``phase_backoff_deg``, ``phase_sat_deg``, ``main_flatness_db``
     - Still open. At tt the current phase is -83 degrees at full drive but -127 degrees at back-off, and the main's drain voltage moves 1.07 dB over the top 6 dB against 0.5 dB.
   * - R7
     - A calibration bench without the cells' gate bias networks settles faster than the product and passes while the product misses.
     - severe
     - The calibration bench runs the whole IP with RF off, each bit has four cycles, and the system bench prints the replica error too.
     - calibration: ``replica_error_pct``, ``vb_residual_max_uv``; system: ``replica_error_pct``
     - tt: -0.90% after calibration, +6.0% before, largest vb_main residual 3.4 uV (0.005 LSB). 40 mismatch samples at 1.7 V: -1.37% to +0.35%. system: -0.92% (tt), -0.61% (ss_hot), -0.16% (ss_cold), +0.06% (ff_cold).
   * - R8
     - With iref missing or the supply ramping the search ends at a rail and raises cal_done.
     - severe
     - Bracket check after the search; cal_done stays low and the search restarts where it fails.
     - logic: stuck low, stuck high, alternating, out of range, late reference; late_iref
     - logic: 0 failures in 521 checks, 400 start-ups of the real-number bias loop among them (but see L1). late_iref: cal_done rises at cycle 72 with the replica at -0.91% (tt), -0.60% (ss_hot), -0.15% (ss_cold), and never before a whole search with iref.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 18 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run
     - Now
   * - S1
     - Comparator noise at the code edge flips the repeated compare of the final code, the bracket check fails and start-up takes about 72 cycles in roughly one part in nine.
     - moderate
     - The bracket check compares one code below and two codes above the final code (clamped to 0 and 63) and needs low, then high. The final code itself is not compared again.
     - logic: 50 start-ups with a comparator that answers at random at one code; system: ``cal_cycles``
     - logic: every start-up ends within 36 cycles at one of the two codes. system: 36 cycles at every corner.
   * - S2
     - The class-E shunt capacitor and the peaking branch capacitor see about 6.5 V and 5 V at 2.0 V full drive, above the MIM's 5 V rating.
     - severe
     - The drain shunt MIM is placed from the drain to vdd, and the drain peaks are lower than the plan's (see C1), so no MIM needs series units. The sweep prints the largest voltage across any MIM.
     - sweep at 2.0 V: ``mim_peak_v``
     - 3.37 V (tt), 3.34 V (ss_cold), 3.25 V (ss_hot).
   * - S3
     - The upper switch's p-well, tied to the mid node, rises above vdd and forward-biases its deep n-well.
     - severe
     - The deep n-well is tied to vdd through 200 kohm and carries the kit's deep n-well/substrate diode. The p-well/deep n-well diode is left out of the transients (see C3), so the sweep prints the p-well's voltage over the deep n-well.
     - sweep at 2.0 V: ``pwell_forward_v``
     - -0.12 V (tt), -0.25 V (ss_cold), -0.16 V (ss_hot): the p-well stays below the deep n-well. The junction's own capacitance is still missing from the netlist.

Changes after the review
------------------------

The first cut departs from the plan in three places. Each was worked through as the review worked through the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 18 28

   * - Case
     - Change and its risk
     - Severity
     - Handling
     - Run
     - Now
   * - C1
     - The cells run at R_L = 40 ohm with q near 1 (C1 about 3.5 pF, 8 nH feed) in place of 85 ohm at q of 1.3 to 1.4. The drain no longer reaches the class-E peak, so the stage's drain efficiency is near 47% and PAE margins are thin at the slow corner.
     - moderate
     - PAE and output rows at every corner.
     - sweep: ``pae_peak_pct``, ``pae_backoff_pct``, ``psat_dbm``
     - Peak PAE 41.1% (tt), 37.6% (ss_hot). Back-off PAE 27.6% (tt), 25.4% (ss_hot), 29.4% (ss_cold). The 30% stretch row at tt is missed.
   * - C2
     - The upper gate's coupling to the drain is about 0.05 (0.5 pF against 30 pF to ground), not 0.27, so the upper switch holds most of the drain swing.
     - moderate
     - Each device's peak Vds at 2.0 V.
     - sweep at 2.0 V: ``main_upper_vds_peak_v``
     - 2.85 V (tt), 3.06 V (ss_cold), against 5.0 V.
   * - C3
     - The kit's p-well/deep n-well diode slows every transient of the IP about a hundredfold and is left out. Its capacitance, near 3 pF on each middle node, is missing, which flatters the efficiency.
     - moderate
     - Still open. The forward voltage is read from node voltages.
     - sweep at 2.0 V: ``pwell_forward_v``
     - See S3.

Review of the first cut
-----------------------

The first cut was read against the specification and the plan, with short runs of one bench at one corner. Each finding was then repaired or, where three recorded attempts fell short, left open in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 18 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run
     - Now
   * - F1
     - At ss_cold a replica 16% below its neighbours still reads low at code 63, the bracket check fails and the search restarts for ever. The DAC spans 0.68 to 1.31 of nominal.
     - serious
     - The DAC spans 0.65 to 1.59 of nominal in 2.4 uA steps (1.5% of nominal), mid-scale at 1.13, so the untrimmed spread of every corner plus 4 sigma of mismatch lands between codes 7 and 48.
     - calibration at every corner and 20 mismatch samples each at ss_cold and ff_cold: ``replica_error_trim_range``, ``cal_cycles_trim_range``, ``trim_rail_margin_mismatch``
     - Replica error -2.02% to +0.68% and 36 cycles in all 40 samples, final code at least 8 codes from a rail (ff_cold). Before trim: -3.0% (ss_cold) to +33.5% (ff_cold).
   * - F2
     - The comparator, the DAC's switches and inverters, the driver's enable inverters and the kit's buffers run from vdd, so at 2.0 V their thin oxide sees 2.0 V, above 1.95 V.
     - serious
     - The comparator, the DAC's steering switches and bit inverters and the driver's enable devices are thick oxide. The driver's cascode gate sits on its bias stack. The kit's code and cal_done buffers stay on vdd.
     - stress at 2.0 V: ``thin_oxide_stress_v``, ``standard_cell_stress_v``
     - Largest voltage on a 1.8 V device outside the kit's cells 1.66 to 1.80 V, on the driver's common source and the DAC's driver-bias source. The kit's buffers see 2.03 V.
   * - F3
     - The loop trims the replica, so the replica's own mismatch is written onto the main cell's bias.
     - moderate
     - None in the circuit. The main cell's quiescent current after trim is printed against 64 replicas at target (2.56 mA).
     - calibration: ``main_quiescent``, ``main_quiescent_mismatch``, ``main_quiescent_trim_range``
     - -0.1% to +0.8% at the corners. In the 80 mismatch samples -3.0% to +8.4%.
   * - F4
     - The class-C gate's capacitance moves with drive, so the gate phase between the cells runs from -58 to -101 degrees over 13 dB of drive.
     - moderate
     - The peaking bias moved to 0.3 of vb_main with a splitter sized again against the drawn gates. The splitter's phase is centred between the MIM corners (see D3), so the drain-current phase once the peaking cell conducts is about -52 to -65 degrees.
     - sweep: ``phase_doherty_min_deg``, ``phase_doherty_max_deg``
     - Open, with R6.
   * - F5
     - The stage's drain efficiency is 48% at full drive and the main drain peaks at 2.1 x vdd, where class-E switching gives 3 to 3.6 x vdd.
     - serious
     - Four attempts (the K-set point at q = 1.3, a stronger upper-gate coupling, a searched cell, a larger q) gave no more than 59% in the single-cell bench. The stack's middle node, about 5 pF, charges to about 1.3 V at each turn-off and is dumped at turn-on. The first-cut cells are kept.
     - main_cell_stage, peak_cell_stage; sweep: ``main_de_pct``, ``peak_de_pct`` and the loads at each step
     - Open. main_cell_stage at tt: 15.2 dBm, 54.7% drain efficiency, drain peak 3.60 V (2.0 x vdd). In the tt sweep at full drive each cell gives 55% and the main sees 61 + j20 ohm; at back-off it sees 43 + j48 ohm.
   * - F6
     - The 52:1 driver mirror at 0.5 V against the common source's 1.3 V draws 1.61 mA at -20 dBm at ff_cold, and the driver bench loads it with 50 ohm.
     - moderate
     - A 13:1 mirror of four unit fingers under a replica of the cascode, whose top sets the cascode gate, so the common source rests at the reference's drain voltage. The bench loads the driver with the splitter and both cells.
     - driver_stage in ``signoff run signoff/driver.toml`` (extracted driver)
     - Quiescent 0.524 to 0.525 mA at tt, ss_hot and ff_cold. At full drive 10.44 dBm into the splitter at 10.5 mA (tt), and the common source peaks at 0.84 V at 2.0 V (ff_cold).
   * - F7
     - The default reltol reverses sub-millivolt decisions of the first-cut comparator, and the loop's benches run at the default.
     - moderate
     - Every deck that runs the loop sets reltol = 1e-3. The thick-oxide comparator decides every sub-millivolt input of its bench correctly up to 3e-3, with the same trip point as at 1e-6.
     - comparator_latch at every corner; calibration at 1e-3 and 1e-4 over 24 runs
     - 0 decision errors, trip point -0.125 mV at every corner. The 24 calibration runs end on the same code at both tolerances.
   * - F8
     - The kit's p-well/deep n-well diode was left out because its 1e-9 ohm series resistance made every transient a hundred times slower.
     - moderate
     - Both well junctions of each cell sit beside it (cell_wells) at the drawn areas, the p-well junction through the kit's rf model with the p-well's spreading resistance. power_stage takes 3.8 s with them against 4.0 s without.
     - sweep at 2.0 V: ``pwell_forward_v``
     - -0.38 to -0.44 V. The junction cost 1.1 points of PAE at 0 dBm into the splitter (power_stage, tt, schematic).
   * - F9
     - mu's least value falls at 5 GHz, the top of the sweep, on a nearly lossless port.
     - moderate
     - The frequency is printed with the figure. stability runs the extracted driver and cells, stability_schematic every block from its schematic.
     - stability, stability_schematic: ``mu_min``, ``mu_min_frequency_ghz``
     - 1.0038 (ss_cold) to 1.0061 extracted, 1.0046 to 1.0077 schematic, each at 5 GHz.
   * - F10
     - The output is within 1 dB of its full-drive value from -8 dBm of drive at ss_hot, so the cells are driven 6 to 9 dB past saturation and the driver's current climbs for 0.1 dB more output.
     - moderate
     - The driver's gate is loaded with 0.6 kohm of res_high_po and its series input MIM raised to 1.3 pF, which takes about 5 dB out of its gain with the input still matched. Narrower drivers compressed early with no better efficiency.
     - sweep at ss_hot and tt (sweep_steps.csv)
     - Within 1 dB of full-drive output from -3 dBm at ss_hot and -4 dBm at tt. Supply current at saturation 49.6 mA (ss_hot) and 57.9 mA (tt). Peak PAE did not rise, because it now falls at full drive.

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 18 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run
     - Now
   * - D1
     - Magic writes every gate finger as a device, so a cell simulates as 1301 transistors and power_stage takes over 7 CPU-minutes for one of its five drive levels.
     - serious
     - The fingers of each transistor are merged into one device with nf fingers and summed junctions (layout/merge.py). signoff checks that netlist against the schematic and Magic's capacitance.
     - power_stage at tt (``signoff sim``)
     - 6.9 s with the drawn cells against 3.4 s on the schematic.
   * - D2
     - signoff's LVS counts the kit's well diodes of a cell schematic as devices, which Magic's extraction does not give, so both cells fail LVS.
     - serious
     - The diodes moved beside each cell, with middle and deep_well as ports. The extraction keeps its linear copy of the junctions, so their depletion capacitance is counted twice.
     - ``signoff run signoff/main_cell.toml``, ``signoff run signoff/peak_cell.toml``
     - DRC and LVS pass in both. The planted open at the main cell's shunt MIM fails LVS.
   * - D3
     - The drawn gates carry about 0.56 pF of wiring each, where the schematic had 60 fF. The splitter tuned on the schematic leaves the main gate at 0.54 V (power_stage, tt). Retuned near resonance, it collapses with the MIMs at their low corner (11.4 dBm and 1.4% PAE at ss, 1.7 V, 85 C, passives low).
     - serious
     - Both branches and the input match were sized against the drawn gates, with the main branch's loaded Q lowered and its phase centred between the MIM corners.
     - power_stage at the crossed corners (``make crossed``); sweep
     - 15.9 dBm and 27.0% PAE at 11 dBm with low MIMs at ss and 85 C. Saturated output 14.97 dBm and back-off PAE 22.2% at ss_hot.
   * - D4
     - The class-E shunt MIMs were sized with a 120 fF estimate of the drain wiring, and the drawn wiring is about five times that.
     - moderate
     - Each shunt MIM is smaller by the drawn drain wiring less its estimate (main 30.6 um, 1.9 pF; peaking 16.5 um, 0.56 pF), in the schematic and the layout alike, so C1 keeps its design value.
     - drain_wiring: ``main_cell_drain_wiring_ff``, ``peak_cell_drain_wiring_ff``
     - 616 fF and 554 fF with the smaller MIMs, both MIMs positive.

Crossed corners
---------------

Each block's shortest bench was run once at crossings of the specification's ranges that the locked corners leave out, with ``make crossed`` (corners/crossed.toml, outside CI, no mismatch). The corners are ss at 2.0 V and -20 C with slow passives, ff at 1.7 V and 85 C with fast passives, and the four crossings of ss and ff transistors with the other passives' corner at 1.7 V, 85 C and 2.0 V, -20 C (ss_hot_fast_passives, ss_cold_fast_passives, ff_cold_slow_passives, ff_hot_slow_passives).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block (bench)
     - Worst crossed corner
     - Range over the six corners
   * - driver (driver_stage)
     - ff, 1.7 V, 85 C, fast passives: 8.14 dBm into the splitter at 7.35 mA
     - 8.14 to 11.95 dBm; 7.35 to 12.64 mA (ss, 2.0 V, -20 C)
   * - power stage (power_stage, 11 dBm)
     - ss, 1.7 V, 85 C, fast passives: 15.86 dBm, 27.0% PAE
     - 15.86 to 17.63 dBm, 27.0 to 41.4% PAE
   * - main cell (main_cell_stage)
     - ss, 1.7 V, 85 C, fast passives: 13.89 dBm, 48.9%
     - 48.9 to 58.2% drain efficiency
   * - peaking cell (peak_cell_stage)
     - ss, 1.7 V, 85 C, fast passives: 12.40 dBm, 44.2%
     - 44.2 to 53.6% drain efficiency
   * - off peaking branch (peak_off)
     - ss, 1.7 V, -20 C, fast passives: 12.3 R_L
     - 12.3 to 14.6 R_L
   * - comparator (comparator_latch)
     - ss, 1.7 V, -20 C, fast passives: decisions in 37.6 ns
     - 0 decision errors, trip point -0.125 mV at every corner
   * - bias loop (calibration)
     - ss, 1.7 V, 85 C, fast passives: replica -1.46% after trim, code 22
     - -1.46% to -0.09% after trim, 36 cycles, final codes 11 to 34 (ff, 2.0 V, -20 C, slow passives: +33.3% before trim)

The power stage was the one block that stopped working at a crossing: the first splitter sized against the drawn gates (D3) gave 1.4% PAE at ss, 1.7 V, 85 C with fast passives, 10.9% at ss, 1.7 V, -20 C and 13.1% at ff, 1.7 V, 85 C, all with fast passives. The splitter now in place is the mend. No locked row can reach a passives corner other than its own, so the case is kept in ``make crossed`` and in this table rather than as a row. This table is of the cells before the middle-node tanks. With the class-E cells and their first 8 and 11 nH tanks, power_stage at ss, 1.7 V, 85 C with fast passives gave 15.3 dBm and 20.7% PAE at 11 dBm with the present splitter. ``make crossed`` has not been run on the final cells, tanks and driver.

Review of the model, the logic and its flow
-------------------------------------------

The model, the logic bench and the flow were read against the specification and the plan, with the model bench run once at each corner, the logic and reset benches and the flow run once (``signoff sim``), and each planted fault applied to a copy.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 18 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run
     - Now
   * - M1
     - A model whose tables are fitted at the levels it is compared at agrees by construction, and says nothing of the levels between.
     - serious
     - The parameters come from the driver and the power stage run apart, on grids of their own; the whole IP is swept on a finer grid that shares no level with them except full drive, and back-off is taken from each side's own saturated output.
     - model: ``pae_backoff_error_pts``
     - -0.04 to +0.96 points at the four corners.
   * - M2
     - The peaking divider's two legs swapped leave the back-off PAE within its limit (25.7% at tt) but turn the peaking cell on about 6 dB early, which no transistor row catches.
     - serious
     - The model's turn-on drive has its own row, a 5 dB window about the turn-ons, with the swapped divider as its planted fault.
     - model: ``peak_on_dbm``; tests/faults/swapped_peak_divider.patch
     - -10.46 to -7.90 dBm in a window of -11.25 to -6.25 dBm, centred on the turn-ons of the 0.25 peaking bias; -20.15, -25, -14.09 and -19.53 dBm (tt, ss_hot, ss_cold, ff_cold) with the fault (model bench in a patched copy), where the peaking cell carries its share from the lowest drive.
   * - M3
     - The model leaves out the comparator's supply current.
     - moderate
     - None: the model's quiescent current is printed beside the transistors'.
     - model: ``quiescent_ma``, ``transistor_quiescent_ma``
     - within 0.013 mA at every corner.
   * - M4
     - The power stage run from 50 ohm is off the driven stage by up to 2.1 dB and 26 degrees near -12 dBm of drive at ff_cold, where the main cell leaves class AB, because the splitter voltage alone does not fix the gates' drive.
     - moderate
     - None yet (design failures, "Power stage driven from 50 ohm"). From -7.3 dBm to full drive the error is under 0.4 dB and 7 degrees.
     - model bench at ff_cold
     - The back-off PAE agrees; the model's AM-PM and IMD3 carry the error.
   * - L1
     - With iref missing both sense nodes sit at vdd, the comparator reads its own offset against its noise, and a random answer passes the two-read bracket check about one search in four, so the search can end with cal_done high.
     - moderate
     - A reference-present detector holds the search at its start while iref is missing (C1 and C10 of the review of the class-E change).
     - logic: ``no_reference_done``; no_reference at every corner
     - 0 of 40 start-ups in the logic bench (4 of 40 before the detector). no_reference: cal_done low and no MSB decision at all four corners.
   * - L2
     - The search has an asynchronous reset and no synchroniser, so a release of rst_n at any moment of the clock can go metastable.
     - moderate
     - None: the flow times the release as synchronous, 150 ns after a rising edge, as every bench drives it, and the constraints say so.
     - flow: ``setup_slack_ns`` (the recovery check is the worst path)
     - 98.08 ns at the slow corner.

Review of the class-E change
----------------------------

The change that puts a resonator on each cell's middle node, brings the driver to its budget, lowers the peaking bias and adds a reference-present detector was read before design by a reviewer who had only the specification, the plan and the change, with trial values in scratch copies (a 15 pF block and 7.5 nH coil on both cells, a 60 pF upper-gate bypass, 0.2 peaking bias). C1 to C8 are that reviewer's cases. C9 and C10 were found later on the design itself, by the sweep at ff_cold and by late_iref. Figures come from the CI run of the datasheet (run A, extracted driver and cells) unless a row names another run. The mismatch rows use the vswr bench (tb/vswr.sp, the power stage at 11 dBm into a 3:1 load at eight phases and into 50 ohm), which `signoff sim signoff/dpa915.toml vswr --corner ff_cold` runs outside CI, because the specification judges the IP into 50 ohm.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 18 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run
     - Now
   * - C1
     - A detector that forces the replica to read below target drives the search to code 63. If iref arrives between the bracket's two compares, the code-62 compare is still forced below while the code-63 compare reads above, and cal_done rises at code 63, about 1.56 of the nominal DAC current (Icarus run around cal_sar: 4 of every 36 release cycles).
     - serious
     - The detector's flag reaches cal_sar as ref_ok through a thick-oxide inverter and two flip-flops, and the search is held at its start while it is low, so every search that can end in cal_done runs wholly with the reference present.
     - logic: late-release case (twelve trim points, release at every cycle from 0 to 79); no_reference and late_iref at every corner
     - logic: 0 failures in 1483 checks, no wrong and no early done in 960 late-release start-ups. no_reference: cal_done low, no MSB decision. late_iref: replica -1.40% to -0.25%, early_done 0.
   * - C2
     - Into a 3:1 mismatch at ff_cold, 2.0 V, the main upper device reaches 5.47 V at -90 degrees (trial values, 13 dBm into the splitter).
     - moderate
     - None in the circuit. The specification's 5.0 V row is judged into 50 ohm; the case is printed by the vswr bench.
     - vswr at ff_cold
     - 4.70 V at 270 degrees at 11 dBm, under the 5.0 V that the specification sets into 50 ohm. The combiner's output shunt MIM reaches 5.70 V at 0 degrees, above 5.0 V, and stays open: no row judges a mismatched load.
   * - C3
     - The off peaking cell's middle node rings to 3.08 V under mismatch and its lower device's gate-drain voltage reaches 4.68 V (4.02 V into 50 ohm), with the p-well forward by 0.11 V.
     - moderate
     - The peaking cell's tank coil is 44 nH, well below the carrier, so its off middle node does not resonate near it.
     - vswr at ff_cold
     - Peaking lower gate-drain 3.05 V at worst, middle node from 0.00 V, p-well at -0.25 V or less (never forward).
   * - C4
     - Under mismatch the main middle node falls to -0.62 V, forward-biasing the lower drain's junction to the substrate.
     - minor
     - As C3, with the 34 nH main tank.
     - vswr at ff_cold
     - Least main middle node -0.06 V.
   * - C5
     - The driver gives 9.47 dBm at 10.09 mA at ss_hot (driver_stage). +11 dBm in 12 mA needs 62% at 1.7 V, above what a class-AB stage with a Q 12 feed reaches.
     - moderate
     - Gate load 1.5 kohm, 3.2 pF output arm and 11 nH feed (design failures, "Driver at its +11 dBm budget"). The budget stays open in the pending list.
     - sweep: ``driver_out_dbm``, ``driver_idd_ma``
     - 10.70 dBm at 11.6 mA (tt), 9.52 dBm (ss_hot), 11.46 dBm at 12.4 mA (ff_cold).
   * - C6
     - The splitter's gate phase moves 17 degrees over the MIM corners alone, so little of the 26 degrees that R6 allows is left for the drain currents.
     - moderate
     - None: three splitter attempts are in the design failures. R6 stays open.
     - sweep: ``phase_doherty_min_deg``, ``phase_doherty_max_deg``, printed only where gamma is 0.2 or more
     - -79 to -64 degrees (tt), -89 to -68 (ss_hot), -68 to -47 (ss_cold), -85 to -62 (ff_cold).
   * - C7
     - The sweep's MIM row does not list the new DC-block MIMs.
     - minor
     - Both block MIMs are in the sweep's list.
     - sweep at 2.0 V: ``mim_peak_v``
     - 3.40 V at most over every MIM (ff_cold); the block MIMs stay under 1 V under mismatch (vswr).
   * - C8
     - The tank pin swings about 1.7 V below ground, so any diffusion on it would forward-bias.
     - minor
     - The tank pin is the block MIM's plate and metal only. It must stay free of diffusion when the core's pins are drawn.
     - layout/core.tcl; LVS of main_cell and peak_cell
     - DRC and LVS pass (run B).
   * - C9
     - With an 8 nH main tank the power stage oscillates at ff_cold and ss_cold at 2.0 V from mid drive: a tuned-gate tuned-drain loop through the lower switch's gate-drain capacitance, between the main gate's tank and the middle node's tank, at 845 to 885 MHz up to 13 dB above the carrier. mu at the quiescent bias does not see it.
     - serious
     - Tank coils of 34 nH (main) and 44 nH (peaking), tuned below the carrier, so each middle node stays capacitive up to the gate tank's resonance. Damping the gate path instead took the main's gain (design failures).
     - power stage, 200 ns, -10 to 13 dBm at the splitter, spectrum of rf_out, ff_cold and ss_cold at 2.0 V and tt (scratch decks of the power_stage circuit); sweep: every step
     - No tone other than a harmonic above -71 dBc. Every sweep step rises, by 0.03 dB at least (ff_cold).
   * - C10
     - A forced decision can agree with the trim point, so the first search with iref arriving late finishes on it: late_iref reads early_done 1 at tt with the comparator forced above.
     - moderate
     - As C1: the flag holds the search rather than forcing the comparator, and the force device left the replica.
     - late_iref at every corner; logic: late-release case
     - early_done 0 at every corner, 47 cycles from reset with iref at 2 us.

The items of the earlier reviews that this change was to close stand as follows. F5: the main cell alone gives 60.0% drain efficiency extracted at tt against 54.7% before and the 62% aim (main_cell_stage in run B: 60.0%, 56.4% and 62.4% at tt, ss_hot and ff_cold), the 8 nH tank's 63.6% having oscillated (C9). R5: the peaking cell draws 4.7%, 3.8%, -0.3% and 9.7% of the main's current at back-off (tt, ss_hot, ss_cold, ff_cold), open at ff_cold, because the 0.25 peaking bias was kept for the saturated output (15.26 dBm) and back-off PAE (22.36%) at ss_hot. R6: open (C6), with the main drain voltage moving 0.96 to 1.29 dB over the top 6 dB. Back-off PAE at tt is 26.3% against the 30% stretch. Each stays in the pending list with its attempts. The calibration bench runs at reltol 2e-3 rather than 1e-3, which saves about 9 s of its 37 s a run for the missing-reference bench; the comparator decides every sub-millivolt input correctly up to 3e-3 (F7), and the codes at tt, ss_cold and ff_cold and in five mismatch samples at ss_cold are the same at both tolerances.
