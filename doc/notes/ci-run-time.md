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

## Whole run

`.ci/run` on a clean clone of commit 77210ce (with the shared documents beside it, an empty HOME, `/usr/bin/time -v` around it) ended SIGNOFF OPEN with exit 0 after 4485 s of wall time, and printed 382.7 CPU-minutes (22961 s of user and system time, the same as `/usr/bin/time` gave). Two other workers ran their own simulations on the machine during parts of it. The budget of 200 CPU-minutes and 40 minutes is therefore not met, and the whole run took as much CPU as before the cuts.

| Phase | Wall time |
|---|---|
| Build and unit tests | 88 s |
| Benches at the three corners | 4008 s |
| Planted faults (ring at three corners, logic) | 389 s |

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop | 3369 s | stopped after its staircase | 3307 s |
| model | 1746 s | stopped after its staircase | 1952 s |
| ring | 698 s | 703 s | 710 s |
| divider | 588 s | 561 s | 587 s |
| startup | 285 s | 255 s | 223 s |
| detector | 151 s | 140 s | 162 s |
| logic | 94 s | | |

The loop bench at tt and ff_cold sets the wall time: 23 to 25 minutes to read the plant and calibrate, then about 30 minutes for the two starts. Every simulation ran at a load of 13 to 16 on 8 cores for most of the run, and the loop deck then costs about 1.7 CPU-s for every ns it simulates against about 1.1 alone, so the CPU time of the whole run depends on how many runs share the machine.

The divider bench can run its eleven ratios in one transient (about 600 CPU-s a corner against about 1000) and the start-up bench end its runs 2 ns after their last window (about 350 CPU-s against about 420), with every figure unchanged at every corner (`signoff sim`, schematic, on a version of the bench that is not in this commit). That version was finished after this CI run began, so it is not in the benches here.

What is left to reach the budget lies in the loop bench: its two starts at tt and ff_cold take about 90 CPU-minutes of a loaded run. The specification's two-run form (a settling run with behavioural oscillator and dividers fitted at the corner, and ten reference cycles on transistors started in lock) would replace them at a corner whose loop takes over 30 minutes, as both do in a loaded run, but model_agreement still needs the transistor recoveries from both presets there.
