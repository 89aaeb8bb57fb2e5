Design failures
===============

Each entry is a design attempt that did not work, with its cause and the fix that replaced it.


Well diodes with areas in square microns
   The kit's p-well/deep n-well diode was first given its area in square microns, as the MOSFET junctions are. Under the simulator's scale of 1e-6 its series resistance, which the model gives per area, then became a conductance near 1e11 S, and a bench of the diode alone passed 1 A at 0.3 V forward. The diode areas and perimeters are now given in square metres and metres, and each diode is checked against the kit's figure of about 0.39 fF per square micron. The replica leaves its well diodes out, because their real leakage is picoamperes.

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
