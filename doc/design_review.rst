Design review
=============

The plan was reviewed before design work began, by reviewers who had only the specification and the plan, and a second set of cases came later from a reading of the plan. Each row below is a failing case that the reviewers could show, the fix that the design carries, and the run that covers it. The column "now" gives what that run printed on the schematic. A run is named by its bench and corner as ``signoff sim signoff/dpa915.toml BENCH --corner CORNER`` makes it, and "at 2.0 V" is the bench's second run at that supply. The figures come from those runs of the first cut, made one bench at a time.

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
     - logic: 0 failures in 121 checks. late_iref: cal_done rises at cycle 72 with the replica at -0.91% (tt), -0.60% (ss_hot), -0.15% (ss_cold), and never before a whole search with iref.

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
