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

Class-E cell at its K-set point with a stacked switch
   The main cell was resized to the K-set point for q = 1.3 (R_L 60 ohm, C1 1.74 pF with a 0.35 pF shunt MIM, 10.4 nH feed). With an ideal switch the same network reaches 3.2 x vdd and 72% at the drain with the q = 12 coils. With the transistor stack the single-cell bench gave 56.1% drain efficiency, 13.9 dBm and a 4.38 V drain peak, against 55.8%, 14.5 dBm and 3.56 V for the first-cut values. The stack's middle node carries about 5 pF, mostly the upper device's gate-source capacitance to its bypassed gate. It charges to about 1.3 V each time the lower switch opens, holds the drain off zero at turn-on and is dumped into the lower switch, about 7 to 9 mW a device. The first-cut values were kept.

Upper gate coupled near 0.2
   An upper-gate MIM of 1 to 3 pF with a coupling MIM of 0.5 to 2 pF gave 21 to 34% drain efficiency, and 10 pF with 1 to 3 pF gave 44 to 46%, against 48%. The upper gate follows its own source through its gate-source capacitance, and the coupling path adds 1 to 2 pF at the drain. The coupling stays near 0.05.

Searched class-E cell
   A search of the cell's load, shunt and feed found 59.3% drain efficiency at 41 + j30 ohm with a 1.1 pF shunt and an 11.2 nH feed. The extra branch reactance costs its coil loss in the combiner (power_stage back-off PAE 29.7% against 31.1%), and the shunt and feed part alone moved the tt sweep's back-off PAE by -0.04 points. A larger q, to shrink the branch coil, gave 42 to 48%. None was kept.

Peaking bias at 0.05 of the main bias
   vb_peak at 0.05 x vb_main cut the peaking cell's share at back-off at ff_cold from 14.5% to 12.4% and moved back-off PAE from 28.60% to 28.55%. The turn-on is set by the gate swing more than by the bias, so 0.1 x vb_main stays.

Splitter search on the schematic
   Five splitter values in power_stage gave at most 0.2 points of back-off PAE for 0.17 dB less saturated output, so the splitter was left as it was.

Branch currents lost after a reset
   In a control loop, ``reset`` drops device currents from the save list. A ``let`` of such a vector then held one point and the measures read zero. The power stage bench gives the save list again on each pass.

Bare diode model in a cell
   signoff writes every line of a cell as a subcircuit call, so a ``d`` line naming a .model failed as an unknown subcircuit. The p-well junction uses the kit's rf_diode_pw2dn subcircuit, which wraps the junction without the 1e-9 ohm series resistance and adds the p-well's spreading resistance.

Well diodes inside the drawn cells
   signoff's LVS counts the kit's ps2dn and pw2dn diodes of a cell schematic as devices, and Magic's extraction has no device for either (it gives the p-well over deep n-well and the deep n-well over substrate as linear capacitance), so LVS of both cells failed. The diodes moved beside each cell (cell_wells, at the drawn areas), with middle and deep_well made ports. The extraction's linear copy of the junctions stays, so their depletion capacitance is counted twice.

Extraction one transistor a finger
   Magic writes every gate finger as a device, 1301 devices a cell, and power_stage took over 7 CPU-minutes for the first of its five drive levels, against 3.4 s for all five on the schematic. The fingers of each transistor are merged into one device with nf fingers and summed junctions (layout/merge.py), which signoff checks against the schematic and Magic's capacitance. power_stage then takes 6.9 s.

Magic's own device merge
   ``ext2spice merge conservative`` wrote M=640 with per-finger junction areas on one switch and summed areas on the other, so one switch's junctions would have been 640 times too large. The merge is done on the unmerged extraction instead.

Driver pfet sources off vdd
   The source stub of the enable pfets started 25 nm above the via on the source bar, and LVS found the sources open. The stub now starts at the bar's far edge.

Drain metal over the whole strip
   Metal over the full height of every source and drain strip gave 546 fF of drain-to-middle coupling between neighbouring strips, and 917 and 852 fF of drain wiring in the two cells. Metal only on the half that each bar needs brought it to 640 and 575 fF.

Crossing stubs in the first driver floorplan
   The cascode's drain stub crossed the last inverter's supply stub. The script's crossing check stopped the build, and the inverters moved to the right of the supply capacitors.

Splitter tuned on the schematic gates
   The extraction puts about 0.56 pF of drawn wiring on each power gate, where the schematics carried a 60 fF estimate. The main gate and its shunt coil form a tank with a Q near 6, so the splitter tuned on the schematics left the main gate at 0.54 V and -62 degrees in place of 1.01 V and -94 degrees, and the stage gave 15.95 dBm and 33.9% against 16.9 dBm and 36.3% at tt (power_stage). Retuning the main coil alone moved the gate phase by about 13 degrees a 0.1 nH. Both branches and the input match were sized again together from the drawn gates' large-signal impedances.

Splitter on a steep slope
   The first retune against the drawn gates put both branches near resonance at about 6 - j11 ohm at the split node. It gave 25.7% back-off PAE at ss_hot, but with the MIMs at their low corner the main gate swung to -154 degrees and the stage gave 11.4 dBm and 1.4% PAE at 11 dBm (power_stage at ss, 1.7 V, 85 C, passives low, a crossed corner). The main branch's MIM spread of about 11% moves its phase by about 17 degrees either way, and that cannot be removed with a MIM-coupled bias bypass in the branch. The final splitter lowers the main branch's loaded Q (72 - j32 ohm in place of 34 - j45 ohm) and centres its phase between the MIM corners (-70 degrees at ss_hot, -105 degrees with low MIMs). The stage then gives 15.9 dBm and 27.0% at that crossed corner, for 1.4 to 2.4 points of back-off PAE at the locked corners.

Splitter trials between the two
   Two intermediate sets (input coil 2.92 and 3.26 nH, block 26.3 and 44.8 pF, main MIM 2.26 and 1.70 pF, main coil 4.93 and 5.30 nH, peaking coil 3.49 and 3.12 nH) left the phase window centred too far lagging: -132 and -116 degrees with low MIMs, 13.8% and 23.3% PAE there.

Gate swings of the first retune
   With the main gate driven to 1.2 V the splitter's power went to the main gate and its coil, the peaking gate got 1.2 V and saturated output at ss_hot fell to 14.05 dBm. With the main gate at 0.87 V the main cell no longer saturated at back-off, and back-off PAE at ss_hot fell to 22.7%. A gate phase set for exactly -90 degrees of drain current cost 0.12 dB of output and 2 points of peak PAE against a lagging one, and a 70 ohm input cost 0.8 dB, because the saturated driver delivers less power into a higher load. The old splitter with the peaking bias at 0.3 of the main bias let the peaking cell draw 30% of the main's current at back-off (21.0% back-off PAE at ss_hot). The main gate stays near 1.0 V, the input near 40 ohm, and the bias was raised only with the retuned splitter.

Comparator on a divided local rail
   To keep 2.0 V off its thin oxide, the comparator first ran from a res_high_po divider at 0.9 and then 0.85 of vdd (18 and 23 kohm, 20 pF), with a thick-oxide clock inverter. Its stress fell to about 1.85 V, but the inputs at vdd - 0.4 V then sat within about 0.1 V of the rail. Over 10 mismatch samples at ff_cold the trip point moved by up to 5 mV at 0.9 (4 mV with a stiffer 5 kohm divider) against 1.4 mV on vdd, three samples at 0.85 fell outside the bench's +-6 mV ramp, and the replica error spread to -3.8% and +4.2%. The comparator is now thick oxide on vdd.

Thick-oxide comparator at the thin-oxide sizes
   With the first cut's device sizes in thick oxide, the trip point over 10 samples at ff_cold ran from -2.4 to +5.6 mV. An input pair of 64 um by 3 um brought it to -1.9 to +3.6 mV. A larger latch nmos (16 um by 1 um) left the worst sample at 3.6 mV and slowed the ss_cold decision from 35 to 72 ns, so it was not kept.

Tolerance with the first-cut comparator
   At reltol 5e-4 and 3e-4 every +-0.5 mV decision of the first-cut comparator was right, but its trip point at ff_cold moved by 0.5 and 0.25 mV from the 1e-6 value, and at 1e-3 it reversed 2 of 21 decisions at tt. The thick-oxide comparator decides them all at 1e-3 and 3e-3, and every loop deck sets 1e-3.

Two-pass calibration bench
   The calibration bench ran the search twice, at 4 MHz and at a clock slow enough to settle every code, to print each compare's residual. At reltol 1e-4 it took 174 s at tt, about four CPU-hours for its 84 runs. The residual moved to a bench of its own (settling), run once a corner.

Element currents after alterparam and reset
   Element currents saved before ``alterparam`` and ``reset`` read zero in the later runs of the driver bench. The bench gives its save list again after each reset.

Narrower driver for the line-up gain
   A 32-finger common source with the same match gave 8.50 dBm at 8.68 mA at ss_hot, 1.8 dB below the 52-finger driver, and the line-up at tt still came within 1 dB of its full-drive output from -5 dBm, because the narrow stage compresses softly from low drive up. Retuning its input coil to 28 nH mismatched the input (-1.75 dBm delivered). 40 fingers gave 9.56 dBm at 9.74 mA with about 5 dB of early saturation left. The driver's efficiency stayed between 53 and 62% for 40 to 64 fingers, feed coils of 13.4 to 17 nH and output MIMs of 2.0 to 3.5 pF. Its width stays, and a 0.6 kohm load at its gate takes the gain out instead.

Driver quiescent current
   At 0.26 mA the tt sweep lost 1.1 points of peak PAE and 0.5 of back-off PAE. At 1.04 mA it gained 0.25 and 0.4 points but the line-up saturated from -5 dBm again. The mirror keeps its 0.52 mA aim.

Stress bench without the wells
   The stress bench flattens the netlist itself to find every 1.8 V device. Once the cells' well junctions moved into cell_wells, which the configuration's include list defines and the cell netlists do not, it stopped on an unknown subcircuit at every corner. It now also reads the project's own files that the simulation header includes.

Crossed runs with mismatch
   The first ``make crossed`` ran the calibration bench with the mismatch samples of its rows, about 40 runs a corner. The crossed runs now pass ``--samples 0``, one run a corner.

Power-stage table from -8 dBm
   The model's first power-stage run started at 0.14 V at the splitter input, so the model drew one straight line from zero drive to that point, where the stage's gain rises from 1.05 to 1.33. The run now starts at -22 dBm. At tt the model's back-off PAE moved from 25.95% to 25.87%, against 25.39% on transistors.

Power stage driven from 50 ohm
   At the same splitter-input voltage the stage gives less output and less phase from a 50 ohm source than behind the driver: up to 2.1 dB and 26 degrees near -12 dBm of drive at ff_cold, where the main cell leaves class AB, and under 0.4 dB and 7 degrees from -7.3 dBm to full drive. The gates are nonlinear, so the splitter voltage alone does not fix their drive. Not mended: a source with the driver's output impedance has not been tried, and the model's AM-PM and IMD3 carry this error.

Block steps of 24 cycles
   Read 12 cycles earlier in a 30-cycle step, the block outputs moved by up to 0.36 dB and the currents by 2% near turn-on (ff_cold); read 6 cycles earlier, by 0.04 dB and 0.44%. The block runs keep 30 cycles a step and read the last 10.

Peaking divider one unit off as the model fault
   Taps of 0.4 and 0.5 of vb_main moved the peaking cell's turn-on splitter voltage only from 0.41 V to 0.35 V and 0.27 V (power stage alone, tt), about 0.7 and 1.7 dB of drive, too little for a window with margin on both sides. The planted slip swaps the divider's two legs instead.

Two-tone run in Icarus
   Icarus 13 takes neither an array initialiser in a task nor output arguments of a function, and a sine and a cosine per sample at 256 samples a beat made the model bench take 11.7 s. A table of unit phasors and 64 samples a beat brings it to about 2 s.

Clock edge at the Liberty's slew limit
   The flow's first constraints gave every input 1.5 ns, reading the benches' 2 ns edge as 10 to 90%. The clock root buffer then sat at 1.50 ns against its 1.50 ns limit, one max-slew violation at each corner. The benches' clock is a linear 2 ns ramp, 1.2 ns between 20 and 80%, and the constraint is now 1.2 ns.

Fanout count in the timing session
   ``sta::max_fanout_violation_count`` crashed OpenROAD (segmentation fault) on the routed search, whose Liberty sets no fanout limit. The timing session counts slew and capacitance violations only.

Reset release at half a period
   The first constraint put rst_n's latest release 125 ns after the rising edge, but the benches release it 150 ns after. It is now 150 ns.

Peaking cell with the main cell's tank coil
   With the main cell's 8 nH tank coil, a 1.25 pF shunt and the 10.2 nH feed, the peaking cell gave 62.8% drain efficiency alone (peak_cell_stage, tt, extracted), but its off branch fell to 6.0 R_L from the common node (peak_off, tt). With the cell off, a 6 to 8 nH tank coil resonates the middle node near the carrier, and the middle node then loads the drain through the upper device. A 4 nH coil, or one of 11 nH and more, leaves the off branch near 11 to 14 R_L. The peaking cell's tank coil is 11 nH.

Peaking cell's shunt against its off branch
   With the 11 nH tank coil, 27 sets of coupling (0.5 to 1.2 pF), shunt (0.3 to 0.66 pF) and feed (9.3 to 10.2 nH) gave 53.9 to 61.4% alone (tt, extracted). Every set above 60% left the off branch below 10 R_L at ss_hot (down to 4.9 R_L), because the added drain capacitance moves the off cell's drain resonance below the carrier. The cell keeps the 10.2 nH feed and 0.5 pF coupling with a 0.59 pF shunt: 58.8% alone and 11.3 R_L at worst.

Main cell's coupling left at 0.5 pF
   With the 60 pF upper-gate bypass, the 0.5 pF coupling MIM (0.71 pF with the drawn wiring) gave 61.9% alone (extracted, tt), against 62.6% at 0.3 pF and 63.2% at 0.05 pF, while the upper device's peak rose only from 2.4 V to 2.7 V. The coupling path is charged and dumped every cycle. The MIM is 0.3 pF, 0.5 pF with the drawn wiring, so that the drain still couples to the upper gate as the specification has it.

Main cell on a more inductive load
   A 13 nH main branch coil in place of 11 nH (about 45 + j29 ohm at the drain) gave 64.9% alone on the schematic at tt with a 10 nH feed, but 15.6 dBm against 16.4 dBm. That 0.8 dB would leave little of the saturated output's margin at ss_hot (14.97 dBm against 14 dBm), so the branch coil is 11 nH.

Peaking shunt before the redraw
   The redrawn peaking cell carries 586 fF of drain wiring against 554 fF before. With the 0.66 pF shunt chosen on the earlier extraction, the off branch fell to 10.2 R_L at ss_hot (peak_off). The shunt is 0.59 pF, which brings it to 11.3 R_L for 0.5 points of the cell's efficiency.

Larger time step for the calibration bench
   With RF off, raising the calibration bench's largest step from 10 ns to 50 ns, 200 ns, 250 ns or 1 us cut its timepoints at tt only from 13230 to 13038, and its CPU time by about 1 s of 37, within the spread between repeated runs on this machine (at ss_cold and ff_cold the 50 ns runs took longer). The step is set by the clock edges and the comparator's decisions, not by the ceiling. The bench keeps 10 ns and runs at reltol 2e-3, which takes 37 s to 29 s at tt with the replica error within 0.03 points and the same code at tt, ss_cold and ff_cold.

Missing-reference bench at the loop's tolerance
   The first missing-reference bench ran at the loop's reltol of 1e-3 and took 57 s of CPU at tt, 65 s and 63 s with 50 ns and 200 ns steps. With the comparator then forced, its decisions were all 0.6 V or more, and at 1e-2 it took 20 to 24 s a corner with the same figures. The detector now holds the search at its start, so the bench reads no decision at all; it stays at 1e-2 and takes 39 to 50 s a corner.

Reference detector forcing the replica below target
   The first reference-present detector pulled target low while iref was missing, so every decision read the replica below target and the search ended at code 63. When iref arrived between the bracket's two compares, the code-62 compare was still forced below while the code-63 compare was real and read above, and cal_done rose at code 63, about 1.56 times the nominal DAC current. The logic bench's late-release case, with the force released at every cycle from 0 to 79 at twelve trim points, gave 98 such start-ups of 960. The force device now pulls sense low, the search ends at code 0 and the compare below the result is forced above, so the bracket fails. The same case gives none.

Early done with the replica forced above
   With the force above, the late-reference bench at tt (iref 2 us after reset, trim code 19) cleared the msb on a forced decision, which agrees with a trim point under 32, and the rest of that first search ran with iref present. cal_done rose at cycle 36 with code 19 (replica -0.89%), so late_iref_early_done reads 1 at tt. At ss_cold the first search failed its bracket and cal_done rose at cycle 72. In the logic bench's late-release case 123 of 960 start-ups end on a search that read a forced decision, every one within a code of its trim point, against 231 with the force below. Either direction keeps a forced decision whenever it agrees with the trim point, so a force on the comparator alone cannot hold cal_done low until a whole search has run with iref present. The detector's flag now reaches the logic as ref_ok through a thick-oxide inverter and two flip-flops, and the search is held at its start while it is low; the force device and its twin left the replica. The same late-release case gives no early and no wrong done.

Driver output counted with its harmonics
   The driver bench took its output as the mean of the splitter's voltage times its current, which counts the drain's harmonics, 0.25 to 0.33 dB at full drive. The whole-IP sweep reads the fundamental, 9.8 dBm at tt where the bench printed 10.2 dBm. The bench now reads the fundamental too.

Driver at its +11 dBm budget
   On the fundamental the driver reaches 54 to 56% into the splitter, so +11 dBm at 1.8 V needs about 12.5 mA. On the driver bench with the first-cut cells, a 3.4 or 3.8 pF output arm with an 11 nH feed and the 0.6 kohm gate load gave 10.48 and 10.56 dBm at 11.2 and 11.6 mA, a 16 nH or 19 nH feed dropped the fundamental efficiency to 45 to 50%, and a 1.0 to 1.6 pF output shunt to 51 to 55%. A gate load of about 1.5 kohm with the 3.2 pF arm and an 11 nH feed gives 10.73 dBm at 11.6 mA in the whole IP at tt (sweep), which is kept. At 1.7 V the cold corner draws 12.6 mA (ss_cold). The line-up is then within 1 dB of its full-drive output from about -6 dBm of drive at tt, against -4 dBm before.

Main high-pass MIM at 1.12 pF
   With the middle-node cells, a 1.12 pF main MIM and a 3.1 nH input coil set the peaking current -97 to -79 degrees behind the main's wherever gamma is 0.2 or more, on a drive staircase of the driver and power stage at tt, with 29.1% back-off and 42.0% peak PAE there against 27.6% and 45.3%. The gate phase at tt then sits about 25 degrees from the centre of the crossed corners' range. power_stage at ss, 1.7 V, 85 C with fast passives gave 7.3 dBm and -6.4% PAE at 11 dBm (gate phase -177 degrees), against 15.3 dBm and 20.7% with the kept splitter. Not kept.

Main high-pass MIM at 1.42 pF
   A 1.42 pF main MIM with a 3.0 nH peaking coil and a 3.15 nH input coil gave -82 to -58 degrees, 0.27 dB of main drain flatness and 0.6 points more back-off PAE on the same staircase at tt, but power_stage at ss, 1.7 V, 85 C with fast passives fell to 14.1 dBm and 11.3% PAE at 11 dBm. A 1.2 pF MIM gave -92 to -72 degrees with 1.26 dB of flatness. Not kept.

Splitter held at -90 degrees over the Doherty region
   The main gate and its 5.45 nH coil form a tank near resonance. From the peaking cell's turn-on to full drive the drawn gate moves from -1.2 - j27.7 ohm to 0.1 - j30 ohm (its Miller resistance and capacitance change with the main's drain swing), which turns the main gate's phase by about 32 degrees, while the peaking branch moves by 3. A search of the six splitter values on a linear model of the splitter with those gate impedances, the driver's power and the MIM corners found no set that holds the gate phase within 13 degrees over that range and over the MIM corners. The sets nearest to it leave the main gate at 0.5 to 0.8 V at full drive against 1.37 V, because a lower-Q tank takes gate power that the driver does not have. The splitter stays as it was, with the current phase at -75 to -52 degrees at tt (sweep).

Back-off PAE at tt with the middle-node cells
   Until the peaking cell conducts, the combiner shows the main cell 43 + j55 ohm, so the main saturates (2.1 V of drain fundamental) only from about 12 dBm of output, where the line-up gives 30.9% (sweep, tt). 6 dB below the 16.7 dBm saturated output the main swings 1.8 V, and back-off PAE is 27.5%. 30% needs about 18 dBm of saturated output, or a larger back-off load in the combiner. The 1.12 pF main MIM saturated the main earlier (29.1% against 27.6% on the drive staircase at tt) but failed at the crossed corner above. The peaking bias at 0.3 of the main bias gave 27.8% at tt and 28.9% at ff_cold against 27.5% and 28.2% (sweep), with the peaking cell still under 1% of the main's current at back-off, a turn-on 0.5 to 0.7 dB earlier and 1 point more peak PAE. The driver at its budget moved back-off PAE from 25.5% to 25.8% with the first-cut cells. The bias stays at 0.2.

Middle-node tank oscillating with the main gate tank
   With the 8 nH tank on the main cell's middle node, the whole-IP sweep at ff_cold (2.0 V) swings between 0.3 V and 2.07 V of output with a period of about 20 carrier cycles from -14 to -11 dBm of drive, and ss_cold at 2.0 V loses 1.6 dB at -12 dBm. The power stage alone, 150 ns at ff_cold, shows a tone at 855 to 885 MHz up to 14 dB above the carrier on rf_out and both middle nodes from -8 to 0 dBm available at the splitter (ss_cold at 2.0 V: -4 to 0 dBm), and none at -10 dBm or from 4 dBm. The loop is the lower switch's gate-drain capacitance between two tanks, the main gate with its 5.45 nH splitter coil and the middle node with its tank, a tuned-gate tuned-drain oscillator whose gain rises as the lower switch conducts harder at mid drive and cold. The main tank replaced by an open removes the tone. The main coupling MIM removed, or the upper gate held at vdd, leaves it. A 4.5 nH splitter coil moves it to 985 MHz. A main tank coil of 6 to 16 nH leaves it (16 nH: -15 dBc at -4 dBm). A resistor in series with the tank removes it only from 30 ohm, where main_cell_stage falls from 63.6% to 55.5% at tt (10 ohm: 59.7%, -7.6 dBc left). A resistor between the gate port and the lower switch's gate removes it from 4 to 5 ohm, at 62.1% and 59.0% (5 ohm, tt and ss_hot) against 63.6% and 60.4%, and 5 dB less main gain at low drive. The same resistance in series with the splitter's main coil (4 ohm) gives 61.3% and 58.1%. A 5.45 ohm poly resistor between the splitter's gate tank and the main gate (4.7 ohm at ff_cold) removes it: no tone other than a harmonic above -71 dBc on rf_out from -10 to 13 dBm at the splitter, 200 ns, at ff_cold, ss_cold at 2.0 V and tt, while 3.1 ohm at ff_cold still leaves -69 dBc at 875 MHz. The damped gate tank drops the main gate from 1.20 V to 0.68 V at full drive (power_stage, tt), so the main cell alone at that swing gives 56.8% and 53.2% (tt and ss_hot) and the sweep's back-off PAE falls to 23.1% at tt and 18.8% at ss_hot, with 14.94 dBm saturated there. Not kept. The tank coils were then moved below the carrier, 34 nH on the main cell and 44 nH on the peaking cell, so that each middle node stays capacitive up to the gate tank's resonance. On the same power stage, 200 ns at ff_cold and ss_cold at 2.0 V, no tone other than a harmonic rises above -71 dBc from -10 to 13 dBm, and every sweep step rises. A 26 nH main coil with the 11 nH peaking coil still left -37 dBc, because the peaking cell's middle node joined the loop through the common node, and a 4 nH peaking coil cost the peaking cell 14 points alone (44.2%). The cells give 60.0% and 54.2% alone at tt against 63.6% and 58.7% with the 8 and 11 nH coils (main_cell_stage, peak_cell_stage, extracted).

Splitter gate resistor against the gain
   The oscillation above lifted the main gate tank's Q: at low drive the drawn gate is -1.2 - j27.7 ohm, a negative resistance that cancels most of the 5.45 nH coil's loss, and the main drew its low-drive gain from that. A resistance that removes the tone at the low poly corner (4.7 ohm) is more than twice the coil's own loss of about 2 ohm and takes that gain with it: power_stage at tt gives 6.6 dBm and 15.3% PAE at 0 dBm available against 11.2 dBm and 33.0%, and 36.9% against 41.3% at 11 dBm.

Swapped peaking divider with no turn-on
   With the peaking bias at 0.25 of the main's, the swapped divider puts vb_peak at 0.75 of vb_main, and at tt, ss_hot and ff_cold the peaking cell already carries 5% of the main's current at the lowest drive of the model and of the whole-IP comparison. The turn-on reader then gave no figure, the model bench stopped at three corners, and signoff did not count the planted fault as caught, although the row had no value. Equal divider legs (0.5) moved the model's turn-on only to -11.13 dBm at tt, -10.24 at ss_hot and -9.87 at ss_cold, inside the window. The reader now gives the lowest drive of the sweep, with a note, where the cell carries its share there already, so the swapped divider reads -20.15 dBm at tt, -25 dBm at ss_hot, -14.09 dBm at ss_cold and -19.53 dBm at ff_cold (model bench in a patched copy).

Peaking bias at 0.2 with the tanks below the carrier
   With the 34 and 44 nH tank coils and the peaking bias at 0.2 of the main's, the sweep gave 15.13 dBm saturated and 22.18% back-off PAE at ss_hot, under the 22.2% of the design before the middle-node tanks, with the peaking share at back-off 2.6% (tt), 2.0% (ss_hot), -0.4% (ss_cold) and 6.3% (ff_cold) (signoff sim of the sweep at commit b0747a8). At 0.25 the same sweep gave 15.26 dBm and 22.37% at ss_hot and 9.7% of share at ff_cold. The bias is 0.25, for the specification's rows at ss_hot, and the share at ff_cold stays open.
