# Run time of CI

The whole of CI (`.ci/run`: the build, the unit tests and `signoff run signoff/pll.toml`, with every bench at tt, ss_hot and ff_cold and the reruns of the planted faults) should stay within 200 CPU-minutes and 40 minutes of wall time on 8 cores, so that a machine with 2 cores still finishes inside CI's 120 minutes. `.ci/run` prints the CPU-minutes of the whole run at its end, from the shell's `times`, which counts every process that the script waited for, ngspice under `signoff` included.

A quiet clean-clone run of commit c21bbba took 74.6 minutes and 380 CPU-minutes. Most of it went to the loop bench's chain of runs and to the model stage that the model and loop benches both ran at every corner.

## What was cut

| Bench | Change | CPU-s a corner before | after |
|---|---|---|---|
| detector | Bisection searches that start from a predicted point and run a bracket end only when the result rests on it, shorter band trials (Detector: run time) | 346 to 413 | 211 to 222 |
| ring | Code bits set on the sources without a new parse, only the read vectors saved, sweeps stopped after their last needed edge, the drift run beside the window check (Ring bench: run time) | 731 to 766 | 561 to 603 |
| model | One held staircase that ends 5 ns after its first overrun, in place of two staircases of 24 windows run to their end, and the jitter estimate beside the probe and staircase | 1836 at tt | 1278 at tt, 1469 at ff_cold |
| loop | The lock band alone tuned, the calibration from a code held early of lock with the staircase beside its second run, the early start shortened from 0.99 to 0.89 µs, and the late start ended 50 ns after its first early decision | not run alone (about 5500 at tt from its run lengths) | 3968 at tt |

The figures above come from single benches run with `signoff sim signoff/pll.toml BENCH --corner CORNER` on a machine that other simulations shared, so they are loaded ones. The detector and ring figures are unchanged to every printed digit (the notes above give them). The model and loop benches read the plant differently now (Plant read from held codes), so their figures moved.

## What is left

The transistor loop's two starts dominate. At tt the early start took 26 CPU-minutes for 0.89 µs and the late start 15, so the loop bench at tt and ff_cold takes about 65 CPU-minutes each, and at ss_hot, where it stops after its staircase (review item F8), about 20. The model bench takes 20 to 25 CPU-minutes a corner, of which about 5 are the jitter estimate, the ring bench 10 a corner and 10 more under each of the three reruns of the band-order fault, and the divider bench 17.

A CI run on a clean clone (below) shows where the whole stands.
