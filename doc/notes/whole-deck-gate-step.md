# Whole deck: the detector's decision at 50 steps a cycle

## Symptom

With codes held three windows each near the threshold at tt (whole deck, cells of commit 7052ebb, the default largest step of 20 ps, run outside signoff with the model bench's deck functions), every window at code 304 read late at -11.4 to -14.0 ps and every window at code 303 read early at -6.6 to -7.7 ps. The decision did not follow the restart error that the same run measured, the model bench's held staircase put the cut at -2.28 ps against -13.26 ps on the detector bench, and the loop's code swung as a triangle of 5 codes. At ff_cold the first window after each one-code move read the other way from the two after it.

## Cause

The time step. The whole deck ran at 50 steps a cycle, the tool notes' setting for a frequency, while the detector bench runs at 2 ps. The detector resolves a few ps between r and en inside one or two 20 ps steps, and the deck's restart error itself moves by tens of ps with the step. Code 303 held at tt (six windows, the last settled value, same deck otherwise, CPU time of the 8-window run):

| Largest step and options | restart error at code 303 | CPU |
|---|---|---|
| 20 ps (the benches as they were) | -7.6 ps | 69 s |
| 20 ps, trtol=1 | -15.0 ps | 101 s |
| 20 ps, reltol=1e-4 | -20.6 ps | 106 s |
| 10 ps | -36.1 ps | 113 s |
| 10 ps, trtol=1 | -36.3 ps | 126 s |
| 5 ps | -42.9 ps | about 2.8 times the 20 ps run |
| 2 ps | -44.7 ps | about 7 times the 20 ps run |
| 20 ps, breakpoints every 4 ps from 0.1 to 0.6 ns after each restart's reference edge | -8.2 ps | 1.3 times the 20 ps run |

The restart error converges as the square of the step (28.5 ps from 20 to 10 ps, 6.8 ps from 10 to 5 ps), so the 5 ps deck lies within about 2 ps of the converged one. Most of the 37 ps between the 20 ps and 2 ps decks builds up through the window's 20 free-running cycles, at about 0.15 % of the period, and moves the code at which the deck holds its lock by about 8 codes at tt. The breakpoints change the window's length little at tt; at ss_hot they lengthened it by about 33 ps, so there the relaunch itself was also read short at 20 ps.

## Thresholds with fine steps at the gate

Codes held two or three windows each (whole deck, cells of commit 7052ebb, runs outside signoff):

| Corner | deck | closest early | closest late | threshold |
|---|---|---|---|---|
| tt | 5 ps throughout | -12.8 ps | -8.8 ps | -10.8 ± 2.0 ps |
| tt | breakpoints every 4 ps, 0.1 to 0.6 ns | -13.2 ps | -8.5 ps | -10.8 ± 2.3 ps |
| tt | breakpoints every 2 ps, 0.1 to 0.6 ns | -13.0 ps | -8.0 ps | -10.5 ± 2.5 ps |
| ss_hot | breakpoints every 4 ps, 0.1 to 0.7 ns | -10.65 ps | -8.5 ps | -9.6 ± 1.1 ps |
| ss_hot | breakpoints every 4 ps, 0.1 to 0.9 ns | -13.7 ps | -10.65 ps | -12.2 ± 1.5 ps |
| ff_cold | 5 ps throughout | -18.6 ps | -15.5 ps | -17.1 ± 1.6 ps |
| ff_cold | breakpoints every 4 ps, 0.1 to 0.7 ns | -16.9 ps | -16.3 ps | -16.6 ± 0.3 ps |

Every one of these read early and late in order of restart error, with no window out of turn. The detector bench gave -13.26, -11.86 and -18.06 ps with the same cells, so the bench and the whole deck agree within one code step (4.4, 3.9 and 3.0 ps) at every corner once the deck steps finely at the gate.

## Fix

Every whole deck with the standard reference, and the loop bench's deck, carries a source whose corners are breakpoints every 4 ps from 0.2 to 0.66 ns after each restart's reference source edge (`gate_steps` in benches/common.py). The restart edge itself comes 117 to 168 ps after the source edge over the corners and en rises 150 to 220 ps after that, so the region holds en's rise, the ring's arrival near the threshold and the sense amplifier's split. Held codes at tt and ss_hot (cells of commit 2e5da83) gave the same decisions with the region from 0.2 to 0.66 ns as from 0.15 to 0.95 ns, with restart errors within 0.8 ps and 31 % fewer time points; breakpoints every 6 ps instead of 4 ps took more time points, not fewer. With the region from 0.1 to 0.9 ns the CI run of commit c74aa2b took 259.8 CPU-minutes (loop bench 36.6, 31.7 and 44.4, model bench 18.9, 19.8 and 21.6 at tt, ss_hot and ff_cold), against 128.8 for commit 0f8a693 without it. ngspice must land on each corner, so it steps finely where the ring meets en, the detector samples and the ring relaunches, and keeps 50 steps a cycle for the rest of the window. A run whose restart edges fall outside those regions fails. The window's free-running part keeps its numerical shortening, which the held probe and staircase read like any other part of the window length, so the model's plant and the deck agree on it.

## Results

In the CI run of commit f9316f7 (schematic) the model bench's held staircases put the whole deck's threshold at -10.90, -13.86 and -12.69 ps at tt, ss_hot and ff_cold, every window in order of restart error, against -10.63, -12.24 and -12.44 ps on the detector bench, so deck_threshold is met and the two agree within one code step at every corner. The run took 231.9 CPU-minutes, over CI's 200 (Run time of CI, With fine steps through the restart gate).
