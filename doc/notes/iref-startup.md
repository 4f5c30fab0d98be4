# Reference start-up

In the first reference the start-up transistor (W = 0.42 um, L = 1 um) was strong enough to hold the mirror gate down after start. The resistor node settled at 0.43 V, below the threshold of the transistor that should release the start-up, so the start-up current, not the resistor, set the output (reference deck, tt, schematic). The mirror PMOS (W = 4 um, L = 2 um) was also too narrow, so the output device sat in triode with ibias at 1.4 V.

The start-up transistor is now W = 0.42 um, L = 4 um, and its release transistor W = 4 um, L = 0.15 um. Its gate node stays below 0.09 V at every corner once the reference runs. The mirror is sky130_fd_pr__pfet_01v8_lvt, W = 16 um, L = 1 um.

The start-up pull-up was first W = 0.42 um, L = 20 um. At ss the kit's model check rejects that size ("Pclm is not positive"), and plain ngspice stops the run (divider bench by hand at ss_hot, schematic). L = 4 um passed the model check but overpowered the release transistor: the start-up gate sat at 0.78 V at tt and added current to the reference, which moved the 1 GHz code from 381 to 300 (reference operating point and ring bench, tt, schematic). It is now L = 15 um, which the model accepts at tt, ss_hot and ff_cold, and the start-up gate settles at 0.047, 0.026 and 0.061 V there.
