# dpa915

dpa915 is a 915 MHz two-stage Doherty power amplifier for SKY130 with class-E power cells. It is the transmitter output stage of a battery-powered wireless sensor chip and runs from a 1.7 V to 2.0 V buck supply between -20 C and 85 C. At every start-up, with the RF drive off, a 6-bit successive-approximation loop trims the main cell's bias until a 1:64 replica of the cell draws its target current, and only then raises cal_done and enables the driver. A reference-present detector holds the search at its start while iref is missing, so cal_done never rises without the reference.

The two power cells meet in the compact reactive-compensation LC current combiner of *Design and Implementation of High Efficiency Power Amplifiers for 5G Applications* (Bachi, chapter 3, section 2.1.1), designed over the whole Doherty region. Each cell's stack has a resonator on its middle node, a DC-blocking MIM inside the cell and a coil outside the drawn core. A plain splitter sets the gate phase and amplitude of the two cells, with a high-pass branch to the main cell and a low-pass branch to the peaking cell.

```
             +--------+   +----------+ HP  +-----------+   +--------------+
 rf_in ----->| driver |-->| splitter |---->| main_cell |-->|              |
  50 ohm     +--------+   |          | LP  +-----------+   |   combiner   |--> rf_out
                 ^ en     |          |---->| peak_cell |-->| (+ feeds)    |    50 ohm
                 |        +----------+     +-----------+   +--------------+
                 |                          ^ vb_main ^ vb_peak
  clk, rst_n --> cal_sar (SystemVerilog) --code--> bias_dac --> bias_core --> replica
  cal_done <----/      ^ cmp                                          |
                       +------------- comparator <-- sense pair <-----+
  iref ------> bias_dac --ref_ok--> cal_sar (search held while iref is missing)
```

## Results

The driver, main_cell and peak_cell are drawn (layout/core.tcl), and every figure below simulates their extracted netlists, with the fingers of each transistor merged, together with the schematics of every other block (splitter, combiner, coils, bias DAC, bias core, replica, comparator). Schematics carry the kit's models and junction areas, and estimated wire loads only on nets that no drawn block owns. The figures come from `signoff run signoff/dpa915.toml`, as `make test` runs it in CI (`.ci/run` on a clean clone, commit 8e08c27, run A of the datasheet), with the bench named in the last column. That run met all 28 rows but missed its planted swapped-divider fault, because the turn-on reader gave no figure where the peaking cell conducts from the lowest drive. Commit 0bb3887 mends the reader, and its own CI run ended SIGNOFF PASS for dpa915, driver, main_cell and peak_cell, with the same figures within 0.005 dB and 0.005 points, the replica errors within 0.07 points and the model's AM-PM within 0.45 degrees (Magic's capacitor order differs between extractions). Corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold (1.7 V, -20 C) and ff_cold (2.0 V, -20 C). signoff prints these rows as met "on the schematic" because the undrawn blocks stay schematics.

| Figure | Specification | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Output power after start-up, full drive | 14 dBm min | 16.64 dBm | 15.25 dBm | 16.21 dBm | 18.07 dBm | system |
| Clock cycles from reset to cal_done | 40 max | 36 | 36 | 36 | 36 | system |
| Saturated output power | 14 dBm min at ss_hot | 16.64 dBm | 15.26 dBm | 16.22 dBm | 18.07 dBm | sweep |
| Peak PAE | 30% min | 42.5% | 37.8% | 43.4% | 45.9% | sweep |
| PAE at 6 dB back-off | 20% min, 30% at tt (stretch) | 26.3% | 22.4% | 27.3% | 28.8% | sweep |
| Supply current at saturated output | 100 mA max at tt | 61.6 mA | | | | sweep |
| Peak Vds of any power device, 2.0 V | 5.0 V max | 3.30 V | 3.05 V | 3.48 V | 3.48 V | sweep at 2.0 V |
| Largest voltage across any MIM, 2.0 V | 5.0 V max | 3.19 V | 2.93 V | 3.20 V | 3.40 V | sweep at 2.0 V |
| Drive at which the peaking cell turns on | printed | -9.1 dBm | -8.1 dBm | -8.6 dBm | -10.6 dBm | sweep |
| Peaking cell's DC current at 6 dB back-off, against the main's | 5% max (own aim, R5) | 4.7% | 3.8% | -0.3% | 9.7% | sweep |
| Current phase, peaking against main, where gamma is 0.2 or more | -90 +- 13 deg (own aim, R6) | -79 to -64 deg | -89 to -68 deg | -68 to -47 deg | -85 to -62 deg | sweep |
| Driver output into the splitter at full drive | +11 dBm (plan) | 10.70 dBm | 9.52 dBm | 11.02 dBm | 11.46 dBm | sweep |
| Replica error after calibration | +-5% | -0.85% | -1.38% | -0.49% | -0.22% | calibration |
| Replica error, 40 mismatch samples, 1.7 V, -20 C and 85 C | +-5% | -1.66% to +0.58% | | | | calibration |
| Replica error, 20 mismatch samples each at ss_cold and ff_cold | +-5% | | | -2.03% to +0.46% | | calibration |
| Replica error before trim | printed | +17.7% | +12.3% | -3.0% | +33.5% | calibration |
| Replica error before trim, 40 mismatch samples | printed | -1.7% to +24.8% | | | | calibration |
| Final code's distance from the nearer rail | 2 codes min (own) | 19 | 22 | 29 | 11 | calibration |
| Main cell's quiescent current after trim, against 2.56 mA | printed | -0.04% | -0.12% | +0.81% | -0.01% | calibration |
| Replica error with iref arriving 2 us after reset | +-5% (own) | -0.88% | -1.40% | -0.54% | -0.25% | late_iref |
| cal_done high with iref missing, two searches' time | 0 (own) | 0 | 0 | 0 | 0 | no_reference |
| Largest voltage on a 1.8 V device, kit cells aside, 2.0 V | 1.95 V max (own) | 1.74 V | 1.66 V | 1.74 V | 1.80 V | stress at 2.0 V |
| Least stability factor mu, 50 MHz to 5 GHz (at 5 GHz) | 1 min | 1.0043 | 1.0035 | 1.0034 | 1.0054 | stability |
| Least stability factor mu, every block from its schematic | 1 min | 1.0053 | 1.0042 | 1.0041 | 1.0066 | stability_schematic |
| Model PAE at 6 dB back-off less the transistors' | -3 to +3 points | +0.85 | +0.68 | +1.43 | +0.82 | model |
| PAE at 6 dB back-off, model | printed | 27.15% | 23.10% | 28.90% | 29.59% | model |
| AM-PM over the top 6 dB of output, model | 10 deg max (stretch) | 20.0 deg | 22.6 deg | 21.9 deg | 15.2 deg | model |
| IMD3 at 6 dB back-off, two tones 1 MHz apart, model | printed | -11.7 dBc | -13.6 dBc | -11.8 dBc | -11.2 dBc | model |
| Drive at which the peaking cell turns on, model | -11.25 to -6.25 dBm (own) | -9.00 dBm | -7.90 dBm | -7.91 dBm | -10.46 dBm | model |

| Logic figure | Specification | Value | Bench |
|---|---|---|---|
| Failures of the self-checking bench (1483 checks, 400 start-ups of a real-number bias loop, 960 late-reference starts) | 0 max | 0 | logic |
| Unknown outputs from the first reset on, Icarus (509 samples) | 0 max | 0 | reset |
| Worst setup slack, slow and fast Liberty, 5% derate | 0 ns min | 98.03 ns | flow |
| Worst hold slack, slow and fast Liberty, 5% derate | 0 ns min | 0.111 ns | flow |
| Routing, antenna, DRC and slew or capacitance violations | 0 max | 0 | flow |

| Drawn block | Area | Own row (its configuration) | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| driver | 80164 um2 | output into the splitter, 9 dBm min | 11.17 dBm | 9.99 dBm | 12.17 dBm |
| main_cell | 162683 um2 | drain efficiency alone, 53% min | 60.0% | 56.4% | 62.4% |
| peak_cell | 134099 um2 | drain efficiency alone, 48% min | 54.9% | 52.2% | 56.7% |

The drawn blocks' rows come from `signoff run signoff/CELL.toml`, whose DRC and LVS pass, with the block extracted and its neighbours in the bench from their schematics. The extracted drain wiring is 604 fF on the main cell and 586 fF on the peaking cell (drain_wiring), and each class-E shunt MIM is sized with it on the extracted cell. Each cell's middle node carries a DC-blocking 15 pF MIM inside the cell to a tank pin, and a coil outside the drawn core from that pin to ground, 34 nH for the main cell and 44 nH for the peaking cell. The coils tune the middle nodes below the carrier: they return part of the middle node's charge that the lower switch would otherwise dump, and keep the node capacitive up to the main gate's tank, with which a coil tuned near the carrier oscillated (Design review, Review of the class-E change, C9). The drawn core is plotted in doc/core.png (`make plot`).

The code and cal_done buffers are the kit's 1.8 V standard cells on vdd. At a 2.0 V supply their devices see up to 2.03 V (stress at 2.0 V), above the 1.95 V to which the kit characterises them. Every other 1.8 V device is held to 1.95 V.

The model bench takes the real-number model's parameters from two block runs at each corner, the driver into its real load and the power stage driven at the splitter's input, each at the corner's supply and at the far end of 1.7 to 2.0 V and at the code that the IP's own calibration finds there. The model (model/dpa915.sv) composes them through the splitter-input voltage and runs the long drive sweeps at 1.7, 1.8 and 2.0 V and the two-tone IMD3. Its back-off PAE is compared with a whole-IP drive sweep at that corner on a finer grid of its own. The flow takes cal_sar through the kit's stock OpenROAD flow on sky130hd at 4 MHz (flow/), and times the routed search at the slow (1.60 V, 100 C) and fast (1.95 V, -40 C) Liberty corners, the nearest that the kit has to the IP's 1.7 to 2.0 V and -20 to 85 C.

The datasheet (doc/datasheet.rst) gives the ports, operating conditions, results at every corner and in mismatch, the main curves, the calibration sequence, the area of the drawn blocks and the conditions not met or not checked. Its curves are drawn by `make datasheet RUN=build/signoff/dpa915` from the folder that `signoff run signoff/dpa915.toml` leaves.

The rows that are not met yet, and the parts of the specification that are not built yet, stand in the pending list of the sign-off configuration, which `make test` prints. The design review, with the run that covers each finding and the crossed-corner runs, and the design failures met on the way are kept in doc/.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | RF drive from a 50 ohm source, 915 MHz, full drive 0 dBm available |
| rf_out | output | RF into the 50 ohm antenna load |
| vdd | supply | 1.7 V to 2.0 V |
| vss | ground | chip ground |
| iref | input | reference current, 10 uA into the pin |
| clk | input | 4 MHz clock, 0 to vdd |
| rst_n | input | reset, active low; calibration starts when it rises |
| cal_done | output | high when the bias is trimmed and checked; the driver is then enabled, and the RF drive starts once its bias has settled (1.25 us after cal_done in the system bench) |

## Use

    make          # builds the co-simulated logic and the layout, and runs the whole IP from reset at typical
    make layout   # draws driver, main_cell and peak_cell in Magic into build/layout and extracts them
    make plot     # redraws doc/core.png from the layout
    make model    # the model bench at one corner (CORNER=tt): block runs, the model's sweeps and two-tone run, the whole-IP comparison
    make flow     # takes cal_sar through the OpenROAD flow into build/flow and prints slack and violations
    make datasheet  # redraws the datasheet's curves in doc/ from a whole run (RUN=build/signoff/dpa915)
    make test     # unit tests, signoff run on every configuration in signoff/, then the open items
    make crossed  # each block's shortest bench at the crossed corners of corners/crossed.toml, outside CI

`make test` needs `signoff`, the project's sign-off tool, on the path, with ngspice, Verilator, Icarus Verilog, Magic, KLayout, OpenROAD with its flow scripts under `FLOW_HOME`, and the SKY130 kit under `PDK_ROOT`. `make datasheet` needs matplotlib. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on the items of `signoff/pending`, which `make test` prints at the end.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, the top level dpa915.sp, and the drawn cells' well junctions |
| rtl/ | the calibration search cal_sar and its co-simulation wrapper |
| model/ | the real-number model of AM-AM, AM-PM and PAE against drive and supply, and its sweep and two-tone bench |
| tb/ | ngspice benches, the logic bench and the reset test |
| meas/ | post-processing of the benches (Fourier power, back-off, mu, device stress, drain wiring), the model bench, the flow's report reader, the datasheet's curve reader |
| flow/ | the OpenROAD flow's configuration, constraints, script and timing session for cal_sar |
| layout/ | the Magic script that draws the driver and both class-E cells from the kit's device generators, the finger merge of their extraction, and the plot of the drawn core |
| signoff/ | the sign-off configurations (the IP, and each drawn block), the specification's limits and the open items |
| corners/ | the crossed corners, run by `make crossed` |
| doc/ | datasheet and its curves (plots.py), design review, design failures and the plot of the drawn core |
