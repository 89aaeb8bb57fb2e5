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

RESULTS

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
