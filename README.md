# dpa915

dpa915 is a 915 MHz two-stage Doherty power amplifier for SKY130 with class-E power cells. It is the transmitter output stage of a battery-powered wireless sensor chip and runs from a 1.7 V to 2.0 V buck supply between -20 C and 85 C. At every start-up, with the RF drive off, a 6-bit successive-approximation loop trims the main cell's bias until a 1:64 replica of the cell draws its target current, and only then raises cal_done and enables the driver.

The two power cells meet in the compact reactive-compensation LC current combiner of *Design and Implementation of High Efficiency Power Amplifiers for 5G Applications* (Bachi, chapter 3, section 2.1.1), designed over the whole Doherty region. A plain splitter sets the gate phase and amplitude of the two cells, with a high-pass branch to the main cell and a low-pass branch to the peaking cell.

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
  iref ------> bias_dac
```

## Results

Every figure below is from the schematic, simulated in ngspice with the kit's models, junction areas and estimated wire loads. Each comes from one bench at one corner, run as `signoff sim signoff/dpa915.toml BENCH --corner CORNER`, with the bench named in the last column. Corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold (1.7 V, -20 C) and ff_cold (2.0 V, -20 C).

| Figure | Specification | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Output power after start-up, full drive | 14 dBm min | 16.88 dBm | 15.58 dBm | 16.20 dBm | 18.47 dBm | system |
| Clock cycles from reset to cal_done | 40 max | 36 | 36 | 36 | 36 | system |
| Saturated output power | 14 dBm min at ss_hot | 16.90 dBm | 15.61 dBm | 16.22 dBm | 18.44 dBm | sweep |
| Peak PAE | 30% min | 41.1% | 37.6% | 41.4% | 44.1% | sweep |
| PAE at 6 dB back-off | 20% min, 30% at tt (stretch) | 27.6% | 25.4% | 29.4% | 29.2% | sweep |
| Supply current at saturated output | 100 mA max at tt | 67.2 mA | | | | sweep |
| Peak Vds of any power device, 2.0 V | 5.0 V max | 2.85 V | 2.68 V | 3.06 V | 3.03 V | sweep at 2.0 V |
| Drive at which the peaking cell turns on | printed | -12.7 dBm | -12.1 dBm | -12.9 dBm | -13.7 dBm | sweep |
| Replica error after calibration | +-5% | -0.90% | -0.59% | -0.15% | +0.08% | calibration |
| Replica error, 40 mismatch samples, 1.7 V, -20 C and 85 C | +-5% | -1.37% to +0.35% | | | | calibration |
| Replica error before trim | printed | +6.0% | +1.3% | -12.1% | +20.3% | calibration |
| Replica error before trim, 40 mismatch samples | printed | -13.0% to +12.1% | | | | calibration |
| Least stability factor mu, 50 MHz to 5 GHz | 1 min | 1.0048 | 1.0037 | 1.0037 | 1.0061 | stability |

The rows that are not met yet, and the parts of the specification that are not built yet, stand in the pending list of the sign-off configuration, which `make test` prints. The design review, with the run that covers each finding, and the design failures met on the way are kept in doc/.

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
| cal_done | output | high when the bias is trimmed and checked; the RF drive may start |

## Use

    make          # builds the co-simulated logic and runs the whole IP from reset at typical
    make test     # unit tests, signoff run on every configuration in signoff/, then the open items

`make test` needs `signoff`, the project's sign-off tool, on the path, with ngspice, Verilator and Icarus Verilog and the SKY130 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on the items of `signoff/pending`, which `make test` prints at the end.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level dpa915.sp |
| rtl/ | the calibration search cal_sar and its co-simulation wrapper |
| tb/ | ngspice benches, the logic bench and the reset test |
| meas/ | post-processing of the benches (Fourier power, back-off, mu) |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| doc/ | design review and design failures |
