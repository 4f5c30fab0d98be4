# DAC slice mismatch

The kit's mismatch models draw one threshold offset for an instance and scale it by the square root of the instance's own w and l, not its m. The first thermometer DAC wrote each fine group as one instance (16, 8, 4, 2 and 1 slices), so a group moved as one device. With seed 11 the step from 519 to 520 (the bit-3 carry) read 2.03 LSB and 527 to 528 (bit 4) 0.43 LSB (DAC alone with ictl held at 1.15 V, tt, schematic, kit mismatch models).

Each slice is now its own instance, as it would be drawn, and the same seed gives 0.86 to 1.10 LSB for every fine step. The cells' cascodes and the unit sources keep m, because their mismatch moves only a whole cell's current.
