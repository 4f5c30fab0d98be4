# Loop bench: output frequency counted between window starts

`.ci/run` on a clean clone of commit 6412160 (schematic) gave loop.f_out_mhz 1003.33 MHz at tt, outside frequency_typical (999 to 1001 MHz), while every held window held 20 cycles and the lock error was 19.6 ps. The run before (commit edd8cc2) gave 1000.0 MHz.

## Cause

The bench counted the output's rising edges from the start of the first held window to the start of the last, 15 windows or 300 ns, and divided by that time. At lock the ring's last edge of a window comes at the next window's start, within the lock error, and the buffer delays it a little further. Whether that edge falls before or after each end of the count depends on the sign of two windows' errors, so the count could gain or lose one edge, 3.3 MHz in 300 ns. In this run it gained one (301 edges).

## Fix

`measure.held_frequency` moves each end half a window on, to the middle between the two output edges there, and counts the edges between the two ends over the time between them. No edge then lies near an end. Re-analysed with it, the waveforms of the same CI run (`loop_early.txt` of the loop bench at tt and ff_cold) give 1000.02 MHz at tt and 999.99 MHz at ff_cold. The loop bench itself has not been run again with the new count. Its tests include a case in which the count between window starts gains the edge and the new count does not.
