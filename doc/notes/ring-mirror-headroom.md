# Ring mirror headroom

The first ring mirror used sky130_fd_pr__pfet_01v8 for the ictl diode and the stage headers (W = 4 um, L = 0.3 um). At 120 uA the diode needed 1.44 V of gate-source voltage, which left ictl at 0.36 V at tt (ring sweep deck with a current sink on ictl, schematic) and nothing for the DAC below it. Widening the diode to 16 um still left ictl near 0.6 V, because the standard PMOS threshold is close to 1 V at this length.

The mirror now uses sky130_fd_pr__pfet_01v8_lvt at L = 0.35 um, the shortest length that device allows. The ring bench reads ictl at 1.16 V at tt and 1.14 V at ss_hot at the 1 GHz code, which keeps the DAC's cascodes and steering switches saturated.
