Design failures
===============

Each entry is a design attempt that did not work, with its cause and the fix that replaced it.


The kit's p-well diode in the transient
   The kit's p-well/deep n-well (pw2dn) and deep n-well/substrate (ps2dn) diodes are subcircuits whose area and perimeter are given in square microns and microns, as for MOSFET junctions. An area scaled to square metres gives an empty diode of 6e-20 F. With the right area the pw2dn diode's series resistance, which the kit gives per area, falls well below an ohm. With a pw2dn diode in each cell, the first microsecond of the whole IP took 6 min 39 s of CPU (156705 accepted and 84253 rejected timepoints), against 4.7 s without it (1801 and 393). Gear integration and the KLU solver did not help, nor did tying the deep n-well straight to vdd. The pw2dn diode is left out of both cells, and the sweep reads the p-well's voltage against the deep n-well node instead. The ps2dn diode and the deep n-well's 200 kohm tie stay.

Standard pfet current sources in the DAC
   The DAC's current sources were first standard-threshold pfets of long length. At 1.7 V and -20 C they ran out of headroom above vb_main and the top codes lost current. They are now low-threshold pfets of 4 um length.

Thin-oxide target mirror
   The target branch first mirrored iref with nfet_01v8 devices. Their drain voltage near vdd - 0.4 V against a diode near 0.5 V gave a channel-length error of several percent. The target devices are now thick-oxide copies of the DAC's input device, 16 um long.

Bare sense nodes
   The StrongARM's input pair kicked the two 10 kohm sense nodes by about 0.4 V, unevenly, and left them 12 mV apart at the next decision. Each sense node now carries a matched 2 pF MIM to vdd, which holds the kick to a few millivolts that recover within the cycle.

Comparator with memory
   The first SR output latch was two NAND gates loading the StrongARM's outputs directly. The unequal load gave the latch a preference for its last state, so a 1 mV input after a large opposite one was resolved wrongly. Inverters now buffer the StrongARM's outputs before the SR latch.

Resistor-drop readout of the replica current
   The replica error was first read as the drop across the sense resistor over its nominal value. At the slow and fast corners the resistor itself moves by 10 to 20%, so the figure was wrong by that much. The bench now reads the current in the resistor's body.

Comparison operators in ngspice control scripts
   A ``let`` with ``>`` wrote a file named after the right-hand side, because ``>`` is a redirect in the control language. The scripts use ``gt`` and ``lt``.

A measure that failed kept its old value
   A ``.meas`` that found no crossing left the value of the previous loop pass, and the residual printed for a missing compare edge looked valid. Every measure in a loop now has its own name and is reset before it runs, and a missing edge is printed as such.

Driver current read before the bias settled
   The first driver bench read the supply current 100 to 140 ns after enable, over a window that was not a whole number of carrier cycles, and gave 12.38 mA. The settled figure is 12.7 mA. The bench now reads 36 whole cycles ending 300 ns after enable.

Cascode stress as a difference of two maxima
   The driver bench first took the cascode's stress as the drain's peak less the middle node's peak, which is not the largest drain-source voltage because the two peaks fall at different times. It now takes the maximum of the difference.

Driver efficiency
   The driver was sized for +11 dBm from 12 mA, an overall efficiency of 58%. The output network loses about 16%, mostly in the q = 12 feed coil at a drain load near 120 ohm, and the coil's DC drop takes another 4%, so the stage reaches 54 to 56% whatever the bias ratio, device width, input coil or output capacitors. The first cut keeps 11 dBm at 12.7 mA. A second-harmonic trap at the drain has not been tried.

Cascode gate at vdd lets the middle node rise
   With the cascode's gate at vdd, the node under it rises to vdd less the cascode's threshold while the common-source device is off, 1.30 V at 2.0 V against the 1.0 V that the plan allows the nfet_01v8. A larger gate bypass gains only 0.06 V, and longer cascodes cost current. The miss stays open in the first cut.

Upper gate following the drain
   With only the coupling MIM and the 20 kohm tie to vdd, the upper gate followed the drain with a coupling near 0.95. The upper switch then saw 0.9 V of gate-source voltage while conducting, and the stage gave 5 dBm. A MIM from the upper gate to ground, first 8 pF and then 30 pF, set the coupling.

RF on vb_peak
   The peaking gate's 20 kohm bias resistor fed RF back into vb_peak, which is a 32 kohm divider tap with no bypass, and vb_peak carried 0.78 V of RF. A 10 pF MIM at vb inside peak_cell removed it.

Splitter detuned by the main gate's bias bypass
   The high-pass branch's shunt coil returns through the 27 pF bypass at gb_main, about 6.4 ohm at the carrier, which the first splitter design left out. The main gate then got 0.71 V at -174 degrees and the stage gave 8 dBm. With the bypass in the design the stage gave 16.5 dBm and -102 degrees.

Off peaking branch too low
   With a 2.2 pF drain shunt the off peaking branch showed 245 ohm, 6 R_L, from the common node. The shunt MIM was cut to 1.0 pF and the feed coil retuned against the remaining drain capacitance, which raised it to 727 ohm, 18 R_L, with the pw2dn diode still in the cells. Without the diode it is 597 ohm, 14.9 R_L, at tt.

Well solver aids
   A 20 kohm bleeder on each p-well and 2 kohm resistors between the deep n-well and its junctions were first added so that the operating point with the pw2dn diode would converge. The bleeder alone drew 35 uA a cell at rest. Both went with the pw2dn diode.

Replica and bias diode sized for another main cell
   The replica and the bias diode were first sized for a main cell of 1280 um a device, with four 5 um fingers in the replica and 16 in the diode. The main cell came out at 640 fingers, 3.2 mm, and at the DAC's 160 uA the diode's current density would have put about 6.4 mA into the main cell at rest. The replica now has ten of the main cell's fingers (1:64) and the diode forty, four replicas wide, so mid-scale gives 40 uA in the replica and about 2.5 mA in the main cell.

Peaking branch current from a resistor the model does not have
   The sweep first read the peaking branch current from the series resistor inside the kit's MIM subcircuit. The models that the benches load give the MIM as a bare capacitor, so the vector did not exist and the run stopped. The sweep reads the capacitor's own current instead.

Standard cells missing from the stability run
   The stability bench builds its own decks from the netlist of the listed blocks, which holds no standard cells, so the code buffers were unknown subcircuits. The bench now copies the buffers it instantiates from the kit's standard-cell SPICE into its decks.

Unknown outputs read from a concatenation
   The first reset test counted every sample as unknown. Icarus returned true from ``$isunknown`` applied to a concatenation of known signals. The test applies it to each output on its own.

Block benches held at 1.8 V
   The driver and comparator benches first set ``.param vdd=1.8`` after the corner's own, so every corner ran at 1.8 V. The line is gone, and the driver's 2.0 V stress run comes last.

Peaking branch impedance read with the typical MIM value
   The off-branch impedance was first computed with the peaking branch MIM at its typical 5.09 pF at every corner, which read 12.4 R_L at ss_hot where the corner's own MIM gives 11.0 R_L. The bench now takes the MIM's value from the corner's parameters.
