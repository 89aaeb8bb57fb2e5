dpa915 915 MHz Doherty power amplifier
======================================

dpa915 is a 915 MHz two-stage Doherty power amplifier for SKY130, for the transmitter of a battery-powered wireless sensor chip. It runs from a 1.7 V to 2.0 V buck supply between -20 C and 85 C and delivers at least 14 dBm of saturated output at 1.7 V, slow process and 85 C. A class-AB cascode driver feeds a plain splitter, whose high-pass branch drives a class-E main cell and whose low-pass branch drives a class-C peaking cell. The two cells meet in the compact reactive-compensation LC current combiner of *Design and Implementation of High Efficiency Power Amplifiers for 5G Applications* (Bachi, chapter 3, section 2.1.1), which is designed over the whole Doherty region.

At every start-up, with the RF drive off, a 6-bit successive-approximation search (cal_sar, SystemVerilog) trims the main cell's bias until a 1:64 replica of the cell draws its target current. Only then is cal_done raised and the driver enabled. While iref is missing the search is held at its start.

::

                 +--------+   +----------+ HP  +-----------+   +--------------+
     rf_in ----->| driver |-->| splitter |---->| main_cell |-->|              |
      50 ohm     +--------+   |          | LP  +-----------+   |   combiner   |--> rf_out
                     ^ en     |          |---->| peak_cell |-->| (+ feeds)    |    50 ohm
                     |        +----------+     +-----------+   +--------------+
                     |                          ^ vb_main ^ vb_peak
      clk, rst_n --> cal_sar (SystemVerilog) --code--> bias_dac --> bias_core --> replica
      cal_done <----/      ^ cmp    ^ ref_ok (from bias_dac)              |
                           +------------- comparator <-- sense pair <-----+
      iref ------> bias_dac

Each power cell is two stacked g5v0d10v5 switches. The upper switch sits in its own p-well over deep n-well with its body tied to its source. Its gate is held at vdd through 20 kohm with a 60 pF bypass and coupled to the drain by a MIM (0.3 pF on the main cell, 0.5 pF with the drawn wiring). The stack's middle node is resonated by a 15 pF DC-blocking MIM inside the cell, which leads to the cell's tank port, and a coil from that port to vss outside the drawn core, 34 nH on the main cell and 44 nH on the peaking cell. Both are tuned below the carrier, so that the middle node stays capacitive up to the resonance of the main gate's tank. A pair tuned near the carrier (8 and 11 nH) oscillated with that tank at ff_cold and at ss_cold with a 2.0 V supply (Design failures, "Middle-node tank oscillating with the main gate tank"). The cells are tuned for a 40 ohm load (R_L), so the combiner presents R_L(1 + j) to the main cell at 6 dB back-off and R_L at full drive. The peaking cell is biased at 0.25 of the main cell's bias (vb_main) by a 300 kohm over 100 kohm divider. The coils are lumped models with a Q of 12 and lie outside the drawn core. Capacitors are cap_mim_m3_1 and resistors are res_high_po.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - rf_in
     - input
     - RF drive from a 50 ohm source, 915 MHz, full drive 0 dBm available
   * - rf_out
     - output
     - RF into the 50 ohm antenna load
   * - vdd
     - supply
     - 1.7 V to 2.0 V from the chip's buck
   * - vss
     - ground
     - chip ground
   * - iref
     - input
     - reference current, 10 uA into the pin
   * - clk
     - input
     - 4 MHz clock, 0 to vdd
   * - rst_n
     - input
     - reset, active low; calibration starts when it rises
   * - cal_done
     - output
     - high when the bias is trimmed and checked; the driver is then enabled, and the RF drive starts once its bias has settled (1.25 us after cal_done in the system bench)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 34

   * - Condition
     - Min
     - Typ
     - Max
     - Notes
   * - Supply (vdd)
     - 1.7 V
     - 1.8 V
     - 2.0 V
     - fed through 0.2 ohm in the testbenches
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
     -
   * - Carrier
     -
     - 915 MHz
     -
     -
   * - Available drive at rf_in
     - -20 dBm
     -
     - 0 dBm
     - 50 ohm source, 10 ns ramp; 0 dBm is full drive
   * - Load at rf_out
     -
     - 50 ohm
     -
     -
   * - Reference current (iref)
     -
     - 10 uA
     -
     - into the pin; every bias current is a ratio of it
   * - Clock (clk)
     -
     - 4 MHz
     -
     - 0 to vdd through 50 ohm with 2 ns edges in the testbenches
   * - RF drive before cal_done
     -
     - off
     -
     - calibration runs with the RF drive off

Saturated output (Psat) is the output power at full drive. Back-off is taken 6 dB below each corner's own Psat. PAE is (Pout - Pin) / Pdc, with Pout the fundamental power in the 50 ohm load, Pin the power delivered into rf_in, and Pdc everything drawn from vdd, bias and logic included.

Corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold (1.7 V, -20 C) and ff_cold (2.0 V, -20 C), with resistors and capacitors at their high corner at ss and their low corner at ff. Rows marked "at 2.0 V" rerun the bench at each corner's process and temperature with a 2.0 V supply. Mismatch runs use fixed seeds.

Results
-------

Each figure names its run and its netlist. "Extracted" means the drawn driver, main_cell and peak_cell as extracted from their layout, with the fingers of each transistor merged, together with the schematics of every other block (splitter, combiner, coils, bias DAC, bias core, replica, comparator). signoff prints such rows as met "on the schematic" because the undrawn blocks stay schematics. Schematics carry the kit's models and junction areas, and estimated wire loads only on nets that no drawn block owns.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - Run
     - Command
     - Source
   * - A
     - ``signoff run signoff/dpa915.toml``, in CI (``.ci/run`` on a clean clone)
     - commit 8e08c27; 28 of 28 rows met, the planted swapped-divider fault missed (no turn-on figure). The CI run of commit 0bb3887, which mends the turn-on reader, ended SIGNOFF PASS with the same figures within extraction noise (README)
   * - B
     - ``signoff run signoff/driver.toml``, ``signoff/main_cell.toml`` and ``signoff/peak_cell.toml``, in the same CI run
     - commit 8e08c27; SIGNOFF PASS each

.. list-table::
   :header-rows: 1
   :widths: 26 12 9 9 9 9 12 4 10

   * - Figure
     - Specification
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench
     - Run
     - Netlist
   * - Output power after start-up, full drive
     - 14 dBm min
     - 16.64 dBm
     - 15.25 dBm
     - 16.21 dBm
     - 18.07 dBm
     - system
     - A
     - extracted
   * - Clock cycles from reset to cal_done
     - 40 max
     - 36
     - 36
     - 36
     - 36
     - system
     - A
     - extracted
   * - Saturated output power (Psat)
     - 14 dBm min at ss_hot
     - 16.64 dBm
     - 15.26 dBm
     - 16.22 dBm
     - 18.07 dBm
     - sweep
     - A
     - extracted
   * - Peak PAE
     - 30% min
     - 42.5%
     - 37.8%
     - 43.4%
     - 45.9%
     - sweep
     - A
     - extracted
   * - PAE at 6 dB back-off
     - 20% min, 30% at tt (stretch)
     - 26.3%
     - 22.4%
     - 27.3%
     - 28.8%
     - sweep
     - A
     - extracted
   * - Supply current at Psat
     - 100 mA max at tt
     - 61.6 mA
     -
     -
     -
     - sweep
     - A
     - extracted
   * - Available drive at which the peaking cell turns on
     - printed
     - -9.1 dBm
     - -8.1 dBm
     - -8.6 dBm
     - -10.6 dBm
     - sweep
     - A
     - extracted
   * - Peak Vds of any power device, full drive
     - 5.0 V max at 2.0 V
     - 3.30 V
     - 3.05 V
     - 3.48 V
     - 3.48 V
     - sweep at 2.0 V
     - A
     - extracted
   * - Largest voltage across any MIM, full drive
     - 5.0 V max at 2.0 V
     - 3.19 V
     - 2.93 V
     - 3.20 V
     - 3.40 V
     - sweep at 2.0 V
     - A
     - extracted
   * - Replica current error after calibration, comparator offset included
     - +-5%
     - -0.85%
     - -1.38%
     - -0.49%
     - -0.22%
     - calibration
     - A
     - extracted
   * - Replica current error before trim
     - printed
     - +17.7%
     - +12.3%
     - -3.0%
     - +33.5%
     - calibration
     - A
     - extracted
   * - Final code's distance from the nearer end of the DAC
     - 2 codes min (own)
     - 19
     - 22
     - 29
     - 11
     - calibration
     - A
     - extracted
   * - Main cell's quiescent current after trim, against 2.56 mA
     - printed
     - -0.04%
     - -0.12%
     - +0.81%
     - -0.01%
     - calibration
     - A
     - extracted
   * - Replica current error after a start with iref arriving 2 us after reset
     - +-5%
     - -0.88%
     - -1.40%
     - -0.54%
     - -0.25%
     - late_iref
     - A
     - extracted
   * - cal_done raised before a whole search with iref present (1 is a fault)
     - 0 max (own)
     - 0
     - 0
     - 0
     - 0
     - late_iref
     - A
     - extracted
   * - cal_done high with iref missing for the time of two whole searches (1 is a fault)
     - 0 max (own)
     - 0
     - 0
     - 0
     - 0
     - no_reference
     - A
     - extracted
   * - MSB decisions taken with iref missing in that time
     - 0 max (own)
     - 0
     - 0
     - 0
     - 0
     - no_reference
     - A
     - extracted
   * - Largest voltage on a 1.8 V device outside the kit's standard cells, start-up and full drive
     - 1.95 V max at 2.0 V (own)
     - 1.74 V
     - 1.66 V
     - 1.74 V
     - 1.80 V
     - stress at 2.0 V
     - A
     - extracted
   * - Least stability factor mu, 50 MHz to 5 GHz, calibrated bias
     - 1 min
     - 1.0043
     - 1.0035
     - 1.0034
     - 1.0054
     - stability
     - A
     - extracted
   * - Least stability factor mu, every block from its schematic
     - 1 min
     - 1.0053
     - 1.0043
     - 1.0041
     - 1.0066
     - stability_schematic
     - A
     - schematic
   * - Model PAE at 6 dB back-off less the transistors' PAE
     - +-3 points
     - +0.85 points
     - +0.68 points
     - +1.43 points
     - +0.82 points
     - model
     - A
     - model
   * - PAE at 6 dB back-off
     - printed
     - 27.15%
     - 23.10%
     - 28.90%
     - 29.59%
     - model
     - A
     - model
   * - AM-PM over the top 6 dB of output
     - 10 deg max (stretch)
     - 20.0 deg
     - 22.6 deg
     - 21.9 deg
     - 15.2 deg
     - model
     - A
     - model
   * - IMD3 at 6 dB back-off, two tones 1 MHz apart
     - printed
     - -11.7 dBc
     - -13.6 dBc
     - -11.8 dBc
     - -11.2 dBc
     - model
     - A
     - model
   * - Available drive at which the peaking cell turns on
     - -11.25 to -6.25 dBm (own)
     - -9.00 dBm
     - -7.90 dBm
     - -7.91 dBm
     - -10.46 dBm
     - model
     - A
     - model

The least stability factor falls at 5 GHz, the top of the range, at every corner. Rows marked own are the project's, not the specification's.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 22 10 4 16

   * - Figure in mismatch
     - Specification
     - Samples
     - Conditions
     - Range
     - Run
     - Bench, netlist
   * - Replica current error after calibration
     - +-5%
     - 40
     - typical process, 1.7 V, -20 C and 85 C
     - -1.66% to +0.58%
     - A
     - calibration, extracted
   * - Replica current error after calibration
     - +-5%
     - 40
     - ss_cold and ff_cold, 20 each
     - -2.03% to +0.46%
     - A
     - calibration, extracted
   * - Replica current error before trim
     - printed
     - 40
     - typical process, 1.7 V, -20 C and 85 C
     - -1.7% to +24.8%
     - A
     - calibration, extracted
   * - Clock cycles from reset to cal_done
     - 40 max
     - 40
     - ss_cold and ff_cold, 20 each
     - 36
     - A
     - calibration, extracted
   * - Main cell's quiescent current after trim, against 2.56 mA
     - printed
     - 80
     - both of the above
     - -5.3% to +6.9%
     - A
     - calibration, extracted
   * - Final code's distance from the nearer end of the DAC
     - 2 codes min (own)
     - 40
     - ss_cold and ff_cold, 20 each
     - 7 to 31
     - A
     - calibration, extracted

.. list-table::
   :header-rows: 1
   :widths: 40 16 24 6 14

   * - Logic figure
     - Specification
     - Result
     - Run
     - Netlist
   * - Failures of the self-checking search bench
     - 0 max
     - 0 in 1483 checks, among them 400 start-ups of a real-number bias loop, 960 start-ups with a late ref_ok and starts with ref_ok low from reset or lost mid-search
     - A
     - SystemVerilog, Icarus
   * - Unknown outputs after reset
     - 0 max
     - 0 in 509 samples
     - A
     - SystemVerilog, Icarus
   * - Worst setup slack, slow and fast corners, 5% derate
     - 0 ns min
     - 98.03 ns (slow), 98.95 ns (fast); the worst path is rst_n's recovery check
     - A
     - OpenROAD flow, routed
   * - Worst hold slack, slow and fast corners, 5% derate
     - 0 ns min
     - 0.111 ns (fast), 0.357 ns (slow)
     - A
     - OpenROAD flow, routed
   * - Routing, antenna, design-rule and slew or capacitance violations
     - 0 max
     - 0; 194 cells on an 80.55 x 80.55 um die
     - A
     - OpenROAD flow, routed

Curves
------

The plots are drawn by ``make datasheet RUN=build/signoff/dpa915`` (doc/plots.py) from the folder of run A, and each names it in its footer.

Output power and PAE against available drive at each corner, from the sweep bench (run A, extracted). The sweep calibrates the bias and then steps the drive from -20 dBm to full drive in 1 dB steps.

.. image:: output_power.png

The main cell's load over the Doherty region, as its fundamental drain voltage over its branch current, from the last step below 6 dB back-off to full drive (run A, extracted). The combiner is designed for R_L(1 + j) at back-off and R_L at full drive. At full drive the main cell sees 52.8 + j25.7 ohm at tt. At each step the sweep also prints the current ratio gamma, the current phase, both cells' loads and the main load that the combiner's equation gives for the measured currents (46.5 + j26.5 ohm at full drive, tt), in sweep_steps.csv of the run's sweep folder.

.. image:: main_load.png

AM-PM and two-tone IMD3 against output power, from the model bench at tt (run A, model). The model's parameters come from block runs at tt, at 1.8 V and 2.0 V; its 1.7 V curve lies on their straight line. The phase is taken from its value at full drive, and the dots are the whole-IP drive sweep that the model is compared with. Over the top 6 dB the model follows the transistors within about 2 degrees; from 0 to 10 dBm of output it gives up to 20 degrees less, because the power stage runs from a 50 ohm source for its parameters (Design review, M4). IMD3 is the larger of the two third-order products against the smaller tone, at total two-tone output power. The gain rises by about 18 dB from -20 dBm to -5 dBm of drive as the main cell leaves class AB (sweep, tt), and the cells then saturate, so IMD3 lies between -28 and -7 dBc from -23 dBm of output up. Below about -24 dBm the model runs under its lowest block-run level, where it is a straight line, so its IMD3 falls away; that part is not a figure of the amplifier.

.. image:: linearity.png

The drawn core, left to right driver, main_cell and peak_cell (``make plot``).

.. image:: core.png

Calibration
-----------

The DAC current flows into a diode-connected g5v0d10v5 in bias_core, so vb_main follows the threshold of the process and temperature, and the trim removes only what tracking cannot. The replica's drain current flows through one sense resistor from vdd, and the target, 4 x iref (40 uA), through its matched twin. On each clock the StrongARM comparator compares the two voltages, and cmp is high while the replica draws more than the target. The DAC gives 0.65 to 1.59 of its nominal 160 uA in 2.4 uA steps (1.5% of nominal), with mid-scale (code 32) at 1.13. At the trimmed code the main cell draws 64 x 40 uA (2.56 mA) at rest.

A reference-present detector in bias_dac compares a copy of iref with a small pull-up (0.8 to 2.4 uA over the corners) and drives ref_ok through a thick-oxide inverter on vdd. ref_ok is high while iref is present. cal_sar takes it through two flip-flops, whose first sample after reset reaches the search at the edge that ends cycle 2.

Cycle 0 ends at the first clock edge after rst_n rises. The code is set at the start of a cycle and the comparator's answer is taken at the edge that ends it.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycle
     - Action
   * - 0 to 3
     - code at mid-scale (32), bias and sense nodes settle
   * - 4 to 27
     - four cycles a bit (set, settle, settle, compare), MSB first. A bit is cleared when cmp is high at its compare
   * - 28 to 31
     - bracket check below: the code one below the result (clamped at 0) must read low
   * - 32 to 35
     - bracket check above: the code two above the result (clamped at 63) must read high
   * - 36
     - cal_done high from the 36th edge, code back at the result and frozen, driver enabled. The driver's bias nodes charge only from then, so a drive started as cal_done rises gives less than full output until that bias has settled
   * - any, from the edge that ends cycle 2 until cal_done
     - search held at cycle 0 with the code at mid-scale while the synchronised ref_ok is low

The search takes 36 cycles, 9 us at 4 MHz. A missing reference keeps cal_done low, and every search that can end in cal_done runs wholly with iref present. If either bracket check fails, as it does with vdd still ramping or a stuck comparator, the search restarts from mid-scale at cycle 0 and cal_done stays low. Once cal_done is high, ref_ok is ignored and the code is held until the next reset. The check skips the final code and compares two codes above it, so a comparator that answers at random at one code still passes it (logic bench). The late_iref bench starts with iref arriving 2 us after reset and holds that cal_done does not rise before a whole search with iref present and that the replica is then within 5%. The no_reference bench leaves iref absent for the time of two whole searches and holds that cal_done stays low and that no MSB decision is taken. The settling bench prints vb_main's largest residual at a compare against a fully settled search, with both gate bias networks in place (0.0087 LSB at worst, ss_hot, run A, against 0.1 LSB).

The budget of the replica row is quantisation 1.5%, target mirror 1.5%, sense resistor mismatch 0.5% and comparator offset 1.2%, all 3 sigma.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 14 18 12 26 10 10 10

   * - Drawn block
     - Width x height
     - Area
     - Own row (run B, extracted)
     - tt
     - ss_hot
     - ff_cold
   * - driver
     - 346.7 x 231.2 um
     - 80164 um2
     - output into the splitter, 9 dBm min
     - 11.17 dBm
     - 9.99 dBm
     - 12.17 dBm
   * - main_cell
     - 555.6 x 292.8 um
     - 162683 um2
     - drain efficiency alone, 53% min
     - 60.0%
     - 56.4%
     - 62.4%
   * - peak_cell
     - 551.1 x 243.3 um
     - 134099 um2
     - drain efficiency alone, 48% min
     - 54.9%
     - 52.2%
     - 56.7%

The three drawn blocks take 376946 um2 together (run B, where DRC and LVS pass). The splitter, combiner, bias DAC, bias core, replica, comparator and the calibration logic are not drawn, and the coils, the two tank coils among them, lie outside the core. The extracted drain wiring is 603.8 fF on the main cell and 585.9 fF on the peaking cell (drain_wiring bench, run A), and each class-E shunt MIM is sized with it counted in the shunt capacitance.

Conditions not met or not checked
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Condition
     - Status
   * - PAE at 6 dB back-off at tt, 30% (stretch)
     - Missed, 26.3% (sweep, run A, extracted). Until the peaking cell conducts, the combiner shows the main cell about 43 + j55 ohm, so the main saturates only from about 12 dBm of output (Design failures, "Back-off PAE at tt with the middle-node cells").
   * - Class-E switching
     - Not reached (Design review, Review of the first cut, F5). The main cell alone gives 60.0% drain efficiency at tt (56.4% at ss_hot, 62.4% at ff_cold; run B, extracted) against the 62% aim, with its middle-node tank tuned below the carrier. The 8 nH tank gave 63.6% but oscillated with the main gate's tank, and every damping of that loop cost more than it gave (Design failures, "Middle-node tank oscillating with the main gate tank" and "Splitter gate resistor against the gain").
   * - Peaking cell's share at back-off
     - Missed at ff_cold (Design review, R5). At 6 dB back-off the peaking cell draws 9.7% of the main's DC current at ff_cold against 5% (4.7% at tt, 3.8% at ss_hot, -0.3% at ss_cold; sweep, run A, extracted). The peaking bias is kept at 0.25 of the main's for the margin of the saturated output and of back-off PAE at ss_hot.
   * - Current phase between the cells
     - Missed (Design review, R6). Where gamma is 0.2 or more, the phase of the peaking cell's drain current against the main's runs from -79 to -64 degrees at tt (-89 to -68 at ss_hot, -68 to -47 at ss_cold, -85 to -62 at ff_cold) against -90 +- 13 degrees, and the main's drain voltage moves 0.96 to 1.29 dB over the top 6 dB against 0.5 dB (sweep, run A, extracted). No splitter found in three recorded attempts holds the main gate's phase over the Doherty region and the MIM corners (Design failures, "Splitter held at -90 degrees over the Doherty region").
   * - Driver budget
     - Missed. The driver gives 10.70 dBm into the splitter at 11.6 mA at tt (9.52 dBm at ss_hot, 11.46 dBm at 12.4 mA at ff_cold; sweep, run A, extracted) against a budget of +11 dBm in 12 mA or less (Design failures, "Driver at its +11 dBm budget").
   * - Comparator offset
     - The budget of 4 mV (3 sigma) is missed, about 4.5 mV from 10 mismatch samples of the comparator bench at ff_cold. The replica rows, which include the offset, hold in every sample.
   * - Thin oxide of the kit's buffers
     - The code and cal_done buffers are the kit's 1.8 V standard cells on vdd. At a 2.0 V supply their devices see up to 2.03 V (stress at 2.0 V, run A), above the 1.95 V to which the kit characterises them. No limit is held on this figure.
   * - Main cell's quiescent current in mismatch
     - The loop trims the replica, so the replica's own mismatch is written onto the main cell. The main cell's current after trim is printed, -5.3% to +6.9% in 80 mismatch samples (calibration, run A), and has no limit.
   * - AM-PM over the top 6 dB (stretch)
     - Missed: 15.2 to 22.6 degrees at the four corners against 10 (model, run A). The whole-IP drive sweep of the model bench gives 14.7 to 22.4 degrees over the same range. No design attempt was made on it.
   * - The model below the top 6 dB
     - The model's power stage is run from 50 ohm for its parameters, and from -16 to -10 dBm of drive, where the main cell leaves class AB, it is off the driven stage by up to 2.8 dB (ss_cold) and 27 degrees (tt and ss_hot) (model, run A; Design review, M4). Its back-off PAE agrees within 1.5 points; its AM-PM and IMD3 carry the error. It leaves out the comparator's supply current (M3).
   * - Reset release
     - The search has an asynchronous reset and no synchroniser. The flow times rst_n's release as synchronous, 150 ns after a rising clock edge as the benches drive it; a release at any moment can go metastable (Design review, L2).
   * - Logic supply corners
     - The kit's standard-cell Liberty stops at 1.95 V, so the flow times the search at 1.60 V, 100 C (slow) and 1.95 V, -40 C (fast), the nearest to the IP's 1.7 to 2.0 V and -20 to 85 C.
   * - Crossed corners
     - The crossings of process, supply, temperature and passives outside the four corners run each block's shortest bench outside CI (``make crossed``, Design review, Crossed corners). No locked row reaches them. They were last run on the cells before the middle-node tanks; the cells and driver of this release have not been run there.
   * - Noise
     - Not checked. ngspice has no periodic noise analysis.
   * - Harmonics
     - Not checked. No bench measures harmonic output.
   * - Load mismatch
     - Not held. The vswr bench drives the power stage at 11 dBm, the driver's full output, into a 3:1 mismatch at eight phases and into 50 ohm, outside CI (``signoff sim signoff/dpa915.toml vswr --corner ff_cold``). At ff_cold the combiner's output shunt MIM reaches 5.7 V, above the 5.0 V that the specification sets into 50 ohm, and the main upper device 4.70 V (Design review, Review of the class-E change, C2). No row judges a mismatched load.
   * - P-well junction capacitance
     - The extraction keeps its own linear copy of the cells' well junctions beside the kit's diodes, so their depletion capacitance is counted twice (Design review, D2).
   * - 2.45 GHz variant
     - Not started. It belongs to a later release.

The open items of the sign-off are listed by ``make pending``.
