# Loop: the model turns two windows sooner than the transistors

## Symptom

With the whole deck stepping finely at the gate and the detector's corners within 2 ps of each other (`signoff sim signoff/pll.toml loop`, commit 2e5da83, schematic), model_agreement read 18.2, 16.7 and 22.2 % at tt, ss_hot and ff_cold, against 15.4, 8.3 and 5.9 % in the CI run of commit 7052ebb. From the early preset the transistors took 13, 14 and 11 updates to the turn against the model's 11, 12 and 9; from the late preset 14, 11 and 16 against 15, 12 and 18. The row misses at ff_cold.

In the CI run of commit f9316f7, with the fine-step region narrowed, the counts were 13, 14 and 11 from the early preset against the model's 10, 12 and 9, and model_agreement read 30.0, 16.7 and 22.2 %: one update moved at tt.

## What was measured

The model's plant is the ring's free-running tuning with the held staircase's lengthening and carry c(x). In the early start every window before the turn waits at the gate, so its error follows its code. At the same code the loop deck's windows came 10 to 12 ps earlier than the staircase's at every corner (tt: code 306, -36.1 ps in the loop against -24.3 ps on the staircase; ff_cold: code 432, -30.8 against -17.7 ps), and the model, which follows the staircase, reached the threshold about two windows sooner. The loop's windows had the same offset in the run of commit 7052ebb (ff_cold, code 439: -60.8 ps against -49.3 ps in the model), where the counts still agreed within 20 %.

The ring's period in the middle of each window (g falls from 3 to 17 ns after the window starts, tt, codes falling one a window) shows where the offset lies:

| Deck | code 310 | code 306 | code 303 |
|---|---|---|---|
| loop bench, early start | 995.66 ps | 996.58 ps | 997.39 ps |
| sources, code changed 1.5 ns after the restart | 996.24 ps | 997.10 ps | 997.87 ps |
| sources, code changed at the mid-window edge, as the logic does | 996.07 ps | 996.95 ps | 997.81 ps |
| the same, three windows at the logic's reset code 512 first | 996.02 ps | 996.87 ps | 997.76 ps |
| the same as the mid-window deck, with a breakpoint at every reference edge | about as the mid-window deck (errors within 0.5 ps) | | |

(runs outside signoff with the model bench's deck functions, cells of commit 2e5da83). The ring in the loop deck runs 0.4 to 0.5 ps a cycle faster at the same code, about 10 ps over a window. The update at the mid-window edge accounts for about 0.1 ps of it, the DAC's start from code 512 for under 0.1 ps, and breakpoints at the reference edges alone changed nothing.

## Cause

The time step of the ring's free-running part. In the middle of each window (3 to 17 ns after its start, tt) the loop deck takes 1015 time points in 14 ns and the staircase 748, at the same largest step of 20 ps: the co-simulated logic and its bridges add time points. At 50 steps a cycle a window's free-running part is shortened numerically by about 37 ps (Whole deck: the detector's decision at 50 steps a cycle), so a deck that steps more often runs a faster ring. The source deck at a largest step of 13.8 ps, the loop deck's mean step there, ran the same codes 18.6 ps earlier than at 20 ps (code 306: -43.9 against -25.3 ps), beyond the loop deck's -36.1 ps, so the loop deck's windows lie between the two, as a deck with unevenly shorter steps would.

## Status

Not mended. A free-running part that converges in both decks needs about 5 ps steps (2.8 times the CPU of the whole decks), and 10 ps steps would leave about 9 ps of shortening and cost about 1.6 times as much; CI's budget of 200 CPU-minutes holds neither with the loop and model benches at three corners. model_agreement at ff_cold stands on the pending list (first attempt).
