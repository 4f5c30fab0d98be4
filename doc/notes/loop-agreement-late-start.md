# Loop bench: the late start needs more updates

`.ci/run` on a clean clone of commit 6412160 (schematic) gave loop.agreement_pct 60 % at tt and 28.6 % at ff_cold, against the limit of 20 %. The run before, on commit edd8cc2, gave 10 % and 14.3 %.

| Run | Corner | Updates, early start | Updates, late start | Model, early | Model, late |
|---|---|---|---|---|---|
| edd8cc2 | tt | 17 | 11 | 16 | 10 |
| 6412160 | tt | 16 | 16 | 15 | 10 |
| edd8cc2 | ff_cold | 11 | 18 | 11 | 21 |
| 6412160 | ff_cold | 13 | 18 | 11 | 14 |

## Window by window

The loop bench now prints the transistor run's restart error and code window by window beside the model's. The first such run (`signoff sim signoff/pll.toml loop --corner tt`, schematic, commit 07cc776, held-code plant) gave 16 and 16 updates against the model's 17 and 10, so agreement_pct 60 %. The late start, with codes relative to each side's calibrated code:

| Window | Transistors (ps) | Code | Model (ps) | Code |
|---|---|---|---|---|
| 1 | -16.1 | -16 | 41.5 | -14 |
| 2 | 68.8 | -15 | 89.3 | -13 |
| 3 | 104.9 | -14 | 122.3 | -12 |
| 4 | 124.6 | -13 | 146.9 | -11 |
| 5 | 135.8 | -12 | 167.0 | -10 |
| 6 | 139.1 | -11 | 182.7 | -9 |
| 7 | 137.8 | -10 | 193.9 | -8 |
| 8 | 131.9 | -9 | 200.7 | -7 |
| 9 | 123.6 | -8 | 170.0 | +9 |
| 10 | 110.6 | -7 | 69.0 | +25 |

The two part at once, for three reasons.

1. The logic enters TRACK at 72 ns and acts on two decisions before the ring's first window after the launch has ended, although no window has run. In both starts they moved the code down, so the late start ran from 16 codes late and the early start from 12 codes early, where the model started from the preset, 14 codes off.
2. The first window after the launch runs short after the long halt under rst (-16.1 ps here), so the deck's late start loses most of its first window's lateness. The model started that window halted, with its full lateness.
3. The model took c(x) from the gate's start delays alone, about -7 ps on the late side. The deck's windows show that a window after a late one ends about a third of the lateness sooner: its lateness grew 68.8, 104.9, 124.6, 135.8 and 139.1 ps and turned below the overrun flag. The model's grew past its overrun threshold (132 ps), four overruns in 32 windows lost lock, and ACQUIRE's 16-code steps turned it after 10 updates.

## Mends

The bench now starts the model from the deck's state at the end of the launch window: that window's error, and the code of the next window, and both sides count their updates from there. The staircase's c(x) is read end to end, as how much later a window ends after one at error x than the free-running tuning says, less the same for a ring that waited long (`model/windows.py`, `carry_table`). It therefore holds the gate's delay, the halt's memory (Ring: memory of the halt before a window) and the shorter window after a late one. Past the staircase's latest clean window the plant extends c along its last slope. A window whose code moved more than two codes from the window before runs through the DAC's settling (the tt staircase's window after a move of 5 codes ended 81 ps later than the one before it), so it gives no point of c.

Replayed on the same run's waveforms and that run's staircase, with the ring rebuilt from the logged tuning, the model's counts became 13 and 8 against the deck's 15 and 15 from the same state. The early side then followed the deck within about 20 ps, and the late side peaked at 164 ps against the deck's 139 ps, past the model's overrun threshold, so it still lost lock. That staircase's late stairs of 2 codes left its overrun threshold between 118.6 and 146.3 ps, while the late start ran clean at 139.1 ps.

Two more mends followed. The late stairs now fall one code a window, which put the overrun threshold between 132.5 and 149.6 ps at tt (loop bench, commit 9053636). And the model no longer maps its codes through its own calibrated code. A held window that waited long runs 91.8 ps longer than 20 free-running periods at tt (the staircase's far-early windows), so the model's calibrated code lay 23 codes below the deck's, and the mapping between the two calibrations put the model's windows about 20 ps later than the deck's at the same distance from lock. The plant now adds that length to every window (`lengthen` in `model/plant.py`), so its codes are the deck's own, and its calibrated code came to 302.9 against the loop deck's 305. Replayed on the waveforms of the run on commit 07cc776 (whose deck, codes and presets are those of commit 9053636) with the staircase of the run on commit 9053636, the model needed 14 and 16 updates against the deck's 15 and 15, so agreement_pct 6.7 %:

| Window | Early, transistors (ps) | Early, model (ps) | Late, transistors (ps) | Late, model (ps) |
|---|---|---|---|---|
| 2 | -50.7 | -40 | 68.8 | 66 |
| 4 | -51.0 | -41 | 124.6 | 122 |
| 6 | -42.5 | -33 | 139.1 | 140 |
| 8 | -34.7 | -25 | 131.9 | 136 |
| 10 | -27.4 | -16 | 110.6 | 118 |
| 12 | -17.9 | -6 | 82.8 | 89 |
| 14 | -8.2 | 3 | 52.3 | 60 |
| 16 | 5.8 | 23 | 24.1 | 31 |

The late start's peak of 140 ps in the model lies 1 ps below its overrun threshold (141.1 ps), so the count still rests on that threshold's resolution of 17 ps. The figure in `signoff/pending` and the README comes from the bench itself in CI.
