# Transistor loop at the other corners, and its run time

A whole run of the sign-off on a clean clone (`.ci/run`, 8 cores) started the loop bench at all three corners together with the ring, divider and detector benches.

At ss_hot the ring bench gave band 0, code 319 for 1 GHz, and the whole deck ran 945 ps a window early there. The secant calibration then found code 26 (0.6 ps a window early), close to the bottom of band 0, so the presets were codes 45 and 7. The calibration moves the code only. A code this near a rail should move the loop to the next band, which the bench does not do yet.

At ff_cold the calibration run never saw en rise: en stayed high from the operating point, the ring ran free at about 1.02 GHz and no terminal count was retimed in 150 ns. The start-up state of restart and counter at that corner is the likely cause, as at tt before the prescaler's phase was set (prescaler-power-up-phase.md). The loop bench fails there, and lock_corners, frequency_corners, retime_margin and spur stay open.

Under the full load the two whole-deck calibration runs took 26 minutes and the early start was still running 30 minutes later, so the loop bench passed its 60-minute limit at tt and ss_hot. Its limit is now 100 minutes. This puts the whole of CI near 80 to 90 minutes, well over the 30 minutes aimed at and inside the 120 minutes CI allows. The loop runs themselves (0.85 us and 1.2 us at 50 steps a cycle, one thread each) take 13 to 25 minutes when the machine is not loaded.

With KLU, 130 ns calibration runs, a 1.05 µs early start and a 0.75 µs late start, a later run of `.ci/run` on a clean clone took 1575 s in all. The loop bench took 1387 s at tt and 1245 s at ss_hot, and it failed at ff_cold within minutes, as above. The ss_hot run is discussed in loop-settling-check.md.

With rst from the bench, a 150 ns run of the calibration deck at ff_cold (band 7, code 512) held the ring halted until the first restart edge and then gave five windows of 20 cycles (see Reset of restart, prescaler and counter). The whole loop bench has not been rerun at ff_cold.
