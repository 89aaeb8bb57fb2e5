Design review
=============

The plan was reviewed before design work began, by reviewers who had only the specification and the plan, and a second set of cases came later from a reading of the plan. Each row below is a failing case that the reviewers could show, the fix that the design carries, and the run that shows the case gone. The column "now" gives what that run printed in the run named there, or says that the run does not exist yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 18 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run
     - Now
   * - R1
     - An upper switch whose gate is coupled to the drain by about 0.5 sits below threshold while the stack conducts, so neither cell switches.
     - severe
     - Upper device in its own p-well over deep n-well, body to source, drain coupling about 0.27.
     - sweep: ``main_vgs_upper_min_v``, ``peak_vgs_upper_min_v`` at 1.7 V; ``vds_peak_v`` at 2.0 V
     - TBD
   * - R2
     - Cells sized for 30 mW of lossless power give about 14 dBm at ss_hot after feed losses.
     - severe
     - Each cell sized for output over efficiency, about 45 mW of K-set power at 1.7 V.
     - sweep: ``psat_dbm`` at ss_hot, ``idd_sat_ma`` at tt
     - TBD
   * - R3
     - The q = 12 feed coils drop 8 to 23% of the supply and the combiner loses 1.4 to 1.9 dB.
     - severe
     - q of the main cell between 1.3 and 1.5, feed loss budgeted in the cells.
     - sweep: ``main_vd_dc_v``, ``peak_vd_dc_v``
     - TBD
   * - R4
     - An off peaking cell at q = 1.3 loads the common node with about +j1.8 R_L and shrinks the Doherty region.
     - severe
     - The peaking feed resonates its own off-state drain capacitance at the carrier.
     - power_stage design run and ``peak_off``: ``z_off_ratio``
     - TBD
   * - R5
     - vb_peak = 0.65 vb_main turns the peaking cell on about 9 dB before back-off.
     - severe
     - vb_peak between 0.1 and 0.3 of vb_main, more swing on the peaking branch.
     - sweep: ``peak_share_backoff_pct``, ``peak_on_dbm``
     - TBD
   * - R6
     - A 90 degree gate phase gives about -60 degrees between the drain currents.
     - severe
     - Gate phase and amplitude ratio chosen from the cells' own drain currents.
     - sweep: ``phase_backoff_deg``, ``phase_sat_deg``, ``main_vd_flat_db``
     - TBD
   * - R7
     - A calibration bench without the cells' gate bias networks settles faster than the product and passes while the product misses.
     - severe
     - The calibration bench carries both bias networks, each bit has four cycles, the system bench prints the replica error too.
     - calibration: ``replica_error_pct``, ``vb_residual_*``; system: ``replica_error_pct``
     - TBD
   * - R8
     - With iref missing or the supply ramping the search ends at a rail and raises cal_done.
     - severe
     - Bracket check after the search; cal_done stays low and the search restarts where it fails.
     - logic bench with a stuck comparator (not built yet); system with late iref (not built yet)
     - not built yet

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 18 26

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
     - calibration: ``cal_cycles``; logic bench with a comparator that flips at the edge (not built yet)
     - TBD
   * - S2
     - The class-E shunt capacitor and the peaking branch capacitor see about 6.5 V and 5 V at 2.0 V full drive, above the MIM's 5 V rating.
     - severe
     - Every MIM that would see more than 5 V is built from series units with res_high_po-balanced midpoints. The sweep prints each capacitor's peak voltage.
     - sweep at 2.0 V: ``mim_peak_v``
     - TBD
   * - S3
     - The upper switch's p-well, tied to the mid node, rises above vdd and forward-biases its deep n-well.
     - severe
     - The deep n-well is tied to vdd through a large res_high_po, so it follows the p-well up, and the kit's p-well/deep n-well and deep n-well/substrate diodes are in the netlist.
     - sweep at 2.0 V: ``dnw_diode_ma``
     - TBD
