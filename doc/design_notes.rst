Design notes
============

1. False operating point at -40 C
---------------------------------

At ss_cold ngspice stopped on an operating point with the isolated p-well near -4 V and the deep n-well far above vdd, which raised the series switches' on-resistance and made the trim sweep non-monotonic. A plain resistor tie did not show it, so the cause is the solver with the kit's rppd model on a node held only by 52 kohm. A nodeset of the p-well to 0 V in pad4 and pad8 starts the solver at the real point.

2. Trim range used by the slow corner
-------------------------------------

With shunt switches at 20 % of the arm, the calibration-level code of p16a moved from 16 at tt to 30 at ss_hot, which leaves no room for the comparator offset. The shunt switches were widened to 14 % of the arm and the trim centre was lowered. Wider switches load the reference state at 6 GHz and raise the step errors there, so this trade is still open.

3. Sequencer cosimulation
-------------------------

A 37-bit d_cosim output port hung ngspice because the Icarus shim passes at most 32 bits a port, so the outputs are split into two ports. A missing .vvp image also hangs ngspice, so the image is built before any bench.
