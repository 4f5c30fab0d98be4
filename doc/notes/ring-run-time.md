# Run time of the ring bench

The ring bench writes seven ngspice decks, each holding iref, dac and ring with their real source impedances and loads: the DC currents at 68 codes, a period estimate at bands 0 and 31, three sweep decks that share the 128 points of 32 bands at the four fit codes, the window-end check at two codes and the drift run of 2 µs. Every transient is held to its maximum step, so its CPU time follows its number of time points, at 2.5 to 3 ms a point for about 140 devices.

The architecture (section Budgets) holds the whole of CI to 200 CPU-minutes. The ring bench runs six times in it, at three corners and again at each corner under the planted band-order fault.

## What was cut

- The decks set the code and band bits with alterparam, which needs a reset before every analysis. The reset parses the whole deck again, 0.28 s at tt, and a run made about 200 of them. The decks now alter the bit sources themselves (`alter vdac9src dc = 1.8`), which takes effect at the next analysis without a reset. If you write a ring deck that changes codes between analyses, use `alter_bits` for the same reason.
- Each transient saves only the vectors that are read: v(r), and the three supply currents in the window check.
- Every sweep run ended 19.5 estimated periods after en rose, where the last edge it reads (the 13th after en) came between 10.2 and 13.9 expected periods at the three corners. The expected period of a point is its band's estimated period at code 512, scaled by the square root of the DC current ratio. A first sweep deck now stops each run 15 expected periods after en, at the same time step as before, so the edges it reads fall on the same time points. ngspice shortens the last step to land on the stop time, so edges in the last three steps are not read. A point that lacks edges runs again as it did before. It runs at the full length if its ring still swings, and at three times the period if the ring has settled at a DC level, because such a ring does not start again.
- The period estimate stopped at 2.5 times its guessed length of 15 periods, where 1.3 times is enough at every corner (band 31 at ss_hot runs at 3.5 ns against a 4 ns guess). It now stops at 1.3 times and runs again at 2.5 times only if it lacks edges.
- The drift run ended 40 ns after the 2 µs at which its last window ends. It now ends 2 ns after it. The settling from 0 to 0.1 µs and the span of 0.1 to 2 µs are unchanged.
- The window check and the drift run side by side. This shortens the wall time only.

The time steps, trap integration, tolerances, sources, loads and the points of every row are unchanged. `operating_point` in the benches' shared helpers, which presets the loop, takes the short sweep too. Called at tt with the ring bench's netlist on commits 3d00b13 and a029346, it returned the same band (7), code (361), step and swept frequencies, in 54 CPU-s against 86 CPU-s.

## Results

`signoff sim signoff/pll.toml ring --corner CORNER`, schematic, on commit 3d00b13 (before) and a029346 (after), one bench at a time on a machine shared with other jobs, timed with `/usr/bin/time`:

| Corner | CPU before | CPU after | Wall before | Wall after |
|---|---|---|---|---|
| tt | 766 s | 577 s | 504 s | 314 s |
| ss_hot | 731 s | 561 s | 496 s | 322 s |
| ff_cold | 737 s | 603 s | 481 s | 332 s |

The decks of the tt runs, each run alone with `ngspice -b` in the HSPICE-compatible mode that the bench's runs report (`set ngbehavior=hsa`), took this CPU time:

| Deck | Before | After |
|---|---|---|
| DC currents | 24.7 s | 5.5 s |
| Period estimate | 12.1 s | 7.4 s |
| Three sweep decks | 389.5 s | 292.0 s |
| Window check | 58.8 s | 58.3 s |
| Drift | 214.9 s | 216.7 s |

Every figure the bench prints is the same before and after to the six digits that it prints, at all three corners:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_mhz | 320.093 | 253.502 | 445.447 |
| f_high_mhz | 1780.57 | 1387.69 | 2394.06 |
| overlap_pct | 51.9166 | 50.6234 | 49.2229 |
| step_min_ps | 2.52603 | 2.3627 | 2.5127 |
| step_max_ps | 5.32453 | 5.58403 | 5.23695 |
| band_step_max | 1.09056 | 1.12111 | 1.08895 |
| stopped_points | 0 | 0 | 0 |
| band_1ghz, code_1ghz | 7, 361 | 5, 563 | 12, 459 |
| kvco_ps_per_code | 4.23879 | 3.80352 | 4.32734 |
| kvco_direct_ps_per_code | 4.25573 | 3.81733 | 4.35302 |
| drift_ps | 0.17608 | 0.278599 | 0.226068 |

The swept frequencies are identical to the last bit at tt and ff_cold. At ss_hot they differ by at most 2e-10 of themselves. There the operating point of a run, which no longer starts from a freshly parsed deck, differs from the old one by about 1e-12 V.

With the band-order fault applied to a copy of commit a029346, the bench at ss_hot gives overlap_pct = -61.71 %, stopped_points = 27 and band_step_max = 1.381, as before the change, so band_overlap still fails. The 28 points that lacked edges in the short runs had all settled and went straight to three times the period. 27 of them stayed stopped there, and band 15 at code 682 ran at 0.55 GHz at the longer step. The figures are those recorded under the fault in the note "Ring bench: a band where the ring stops" (section Result). The run took 612 CPU-s and 334 s.

## Tried and not kept

Both were run on the schematic decks that the tt run on commit a029346 writes, alone with `ngspice -b`, the drift deck cut to 0.3 µs.

- KLU (`.options klu`) gave the same window ends to 0.001 ps and saved no time. The window check took 56 s with either solver.
- `.options bypass=1` saved about 15 % on 0.3 µs of the drift run, but its 20-cycle windows spread by 173 ps where they spread by 0.15 ps without it. Bypass reuses a device's last evaluation while its voltages move less than the tolerance, which is far coarser than a window end read to 0.1 ps, so it is kept out of every ring deck.

## What remains

At tt the drift run (72 700 time points at 36.3 steps a cycle) takes about 215 s and the three sweep decks about 290 s, three quarters of a full-length sweep. Each of the 128 points needs at least 13 periods after en at 50 steps an estimated period, about 82 000 time points in all, so the sweep cannot fall much below 220 s. With the window check at 58 s, the bench stays near 560 to 600 CPU-s a corner, or about 60 CPU-minutes for its six runs in CI. A cut to 400 CPU-s a corner, 40 CPU-minutes in all, needs a shorter drift span or fewer steps a cycle, and those are set by the ring_drift row and the tool notes.
