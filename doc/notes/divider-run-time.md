# Run time of the divider and start-up benches

The divider bench runs every ratio in one transient. rst is released after the third reference edge as before, and M = 10 is measured on the four windows from the first restart after the release, at 42 ns. The ratio bits then step through 11 to 20, one ratio every four windows, and each change comes 1 ns before a restart edge (121 ns, 201 ns and so on to 841 ns). Each ratio is measured on the four windows that start after its change. The run ends 2 ns after the restart edge that closes the last window, at 924 ns. The ratio bits come from PWL sources with 100 ps edges, through the same kit buffers as before.

The counter reads the ratio bits throughout a window, in its terminal-count compare and in the swallow of the first prescaler cycle, so they must change only while the ring is halted. In rising order the window before a change holds at most 19 cycles, and in the runs below en had fallen at least 4.7 ns before every change (ss_hot, M = 19). The bench fails without a figure if en is high at a change, or if other than four windows start between two changes, so that no window can be counted against two ratios.

The start-up cases still run in decks of their own, three side by side. Each deck now holds its ratio as fixed levels and runs once. Before, it set the ratio with alterparam and reset, and reset loads the whole deck again. The start-up runs also end 2 ns after the fifth restart edge instead of 12 ns. en rose 0.42 ns (ff_cold) to 0.70 ns (ss_hot) after that edge, so the last window is whole.

## Where the time goes

Every time point of these decks is taken at the 20 ps maximum step. The 42 ns under rst needed about 3.0 Newton iterations a point and a window 3.4 to 3.6 on average, and device evaluation takes three quarters of the time. A ns under rst cost 0.61 CPU-s at tt and a ns of window 0.61 to 0.70 CPU-s, so the CPU time follows the simulated time. Loading the deck costs about 10 s, and every reset about 6 s more. These costs come from plain ngspice runs of the tt decks with `rusage`, outside signoff.

| Bench | Before | After |
|---|---|---|
| divider | 11 runs of 134 ns in 3 decks, 75 636 time points, 14 loads | 1 run of 924 ns, 47 384 time points, 1 load |
| startup | ring estimate, 4 runs of 134 ns, 27 504 time points, 8 loads | ring estimate, 4 runs of 124 ns, 25 456 time points, 4 loads |

At this cost the divider cannot go far below 550 CPU-s at tt without losing part of its rows. Its 44 windows of 20 ns make up count_errors (12 at ff_cold), and the first 42 ns hold the reset and the first window after it (design review item F3). The start-up bench is bound in the same way by its four cases of 124 ns.

## Results

The runs were made with `/usr/bin/time -f "%e s wall %U user %S sys" signoff sim signoff/pll.toml BENCH --corner CORNER`, schematic, before at commit 3d00b13 and after at commit ed2d7d3. CPU-s is user plus system time, with the ngspice children. The machine was shared with other work, and the load (the one-minute average on 8 cores) is given with each run. The same bench at the same commit varied by up to 27 % in CPU time from run to run.

| Bench | Corner | Before, CPU-s | Before, wall-s | Load | After, CPU-s | After, wall-s | Load |
|---|---|---|---|---|---|---|---|
| divider | tt | 933 | 340 | 1 to 2 | 620 | 620 | 3 to 6 |
| divider | tt | 1051 | 429 | 7 to 8 | 722 | 722 | 6 to 9 |
| divider | ss_hot | 946 | 434 | 7 to 10 | 556 | 554 | 1 to 2 |
| divider | ff_cold | 896 | 335 | 3 to 6 | 596 | 596 | 2 to 3 |
| startup | tt | 324 to 413 | 155 to 259 | 1 to 8 | 339 to 392 | 165 to 198 | 1 to 6 |
| startup | ss_hot | not run | | | 356 | 174 | 1 to 2 |
| startup | ff_cold | not run | | | 356 | 183 | 1 to 2 |

The start-up bench was run four times at tt at each commit, and the ranges overlap, because its three decks side by side share the machine with the rest. Run one at a time with plain ngspice (`perf stat -e task-clock`), its four tt decks took 91.8, 93.6, 89.2 and 87.8 CPU-s before and 82.3, 78.0, 78.6 and 63.0 CPU-s after, 362 against 302 CPU-s in all.

The divider is now a single ngspice process, so its wall time equals its CPU time, where the three decks before ran side by side.

| Corner | Run | divider count_errors | retime_min_ps | en_delay_max_ps | startup count_errors | reset_en_rises | retime_min_ps |
|---|---|---|---|---|---|---|---|
| tt | before | 0 | 147.8 | 182.3 | 0 | 0 | 148.1 |
| tt | after | 0 | 147.8 | 182.3 | 0 | 0 | 148.1 |
| ss_hot | before | 0 | 174.1 | 230.7 | 0 | 0 | 174.8 |
| ss_hot | after | 0 | 174.1 | 230.7 | 0 | 0 | 174.8 |
| ff_cold | before | 12 | 113.2 | 143.7 | 0 | 0 | 114.8 |
| ff_cold | after | 12 | 113.3 | 143.5 | 0 | 0 | 114.8 |

The start-up figures before at ss_hot and ff_cold are those of the project's results table for the same cells. Before this change the start-up bench was run at tt only.

Every ratio counted the same cycles in every window as before. At tt and ss_hot every ratio counted M in each of its four windows. At ff_cold M = 10, 11 and 12 held 2M cycles in all four windows (review item F4) and M = 13 to 20 held M. Every start-up case counted M in every window, with no en rise under rst, and at tt its retime margins were the same as before to 0.001 ps.

## Figures that moved

The second to fourth windows of every ratio agree with the runs before within 0.01 ps at every corner. The first window of a ratio differed by up to 0.8 ps in retime margin and 1.0 ps in en delay, because it followed the 42 ns halt under rst before and now follows the last window of the ratio below. Only M = 10 still starts after rst. At tt and ss_hot no first window was the worst, and the figures are unchanged to 0.01 ps. At ff_cold the worst window before was the first of M = 12 (retime 113.20 ps, en delay 143.75 ps). It is now the fourth of M = 19 (113.32 ps and 143.52 ps), which gave the same values before, so retime_min_ps moved by 0.12 ps and en_delay_max_ps by 0.23 ps. The start-up bench still runs the first window after rst, at M = 20 and M = 10, from every adverse state.

Compare figures at ff_cold only between runs made through signoff. A plain ngspice run of the same deck, which does not report the HSPICE compatibility mode that signoff's runs select, converged the operating point to ibias at 1.4731 V instead of 1.4722 V, within the solver's tolerance, and every window end at ff_cold moved by 4 ps.
