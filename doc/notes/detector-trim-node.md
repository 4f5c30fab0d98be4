# Detector trim on the sense nodes

The first trim bank loaded the sense amplifier's integration nodes (da, db) and then its outputs (outa, outb). In the threshold sweep at tt, from the schematic, 4 fF on da moved the decision threshold by 7 ps and 4 fF on db by under 1 ps, and the output nodes behaved the same way. The replica drives the sense amplifier with an almost rail-to-rail edge, so an offset of many millivolts costs only a picosecond or two of r timing. A ±60 ps range would have needed more than 30 fF on each side.

The bank was moved to enb, the node between the two clock buffer inverters, where 10 fF moves the threshold by 61 ps at tt. With units of one nfet_01v8 gate, 0.42 by 0.3 µm, the normal-mode threshold at tt is 18 ps at code 0, 48 ps at code 16 and 68 ps at code 31. That is 1.6 ps a step and a 49 ps span, short of the ±60 ps range. Larger units give more range, but they also slow the clock path at code 16 and pull the balance point further away from code 16 (see detector-regeneration.md).

## Fix

The bank now loads clk, the sense amplifier's own clock, driven by a 3.5/1.75 µm inverter, with units of one nfet_01v8 gate of 0.95 by 0.3 µm behind a 0.42 µm switch (the top bit's units are 0.92 µm wide to even out its step). The detector bench, with the ring's own r edge near 1 GHz, measures a step of 2.6 to 3.5 ps and a 93 ps span at tt, and 2.2 to 3.0 ps and a 79 ps span at ff_cold, from the schematic.
