# Restart: overrun flag in the ss_hot staircase

The overrun output tells the logic that the detector's decision for a window is void. The detector decides on the en rise only if en was low long enough before it for the sense amplifier to precharge. After a shorter dip it keeps its last decision. The restart cell therefore judges each window by en itself. A replica of the detector's clock buffer and of one sense node (restart_replica) raises ready once en has been low for the precharge and some margin. A set-dominant latch (halted) notes ready and is cleared while phase is low, which covers the second half of the window before the restart edge. A flop clocked on the ref fall after the restart edge (readclock) samples halted, so overrun is set for a window whose en never fell or fell too briefly. cal and freerun mask it as before, and rst clears it.

| Node | Meaning |
|---|---|
| ready | en has been low for about 308 ps (ss_hot), 243 ps (tt) or 185 ps (ff_cold) |
| halted | ready was high when phase rose or has been since |
| readclock | ref low while phase is high, never under rst |
| late | halted was clear at the readclock rise |

The window's en rise comes 441 to 465 ps after the restart edge at tt, 566 to 641 ps at ss_hot and 338 to 359 ps at ff_cold (model bench staircases below), well before the ref fall. The logic reads overrun at the mid-window edge, 5 ns after the readclock rise. The replica adds about 2 fF to en, and the start-clocked flop that it replaces no longer loads tcq.

The sections below record the flag clocked on start, the req-clocked flag that was withdrawn, and the measurement that set the replica. The overrun table in Restart: cal, freerun and overrun was taken with the flag clocked on start.

## Failure

The model bench at ss_hot (`signoff sim signoff/pll.toml model --corner ss_hot --out build/signoff/m_ss`, schematic, commit 8818cc3) stopped after its staircases:

```
model: coarse: 169:-255.7e, 140:12.5eo
model: fine: 169:-255.7e, 132:12.0eo
model: failed: the detector never flipped (2 early and 0 late windows)
```

The first window of each staircase that came near lock was 12.5 ps (coarse) and 12.0 ps (fine) late and was flagged as an overrun. The bench's table of windows ends at the first overrun, so the detector was never seen to flip. At ff_cold the same bench ran clean windows up to 259 ps late.

In the coarse deck en stays high from 112.8 ns on and the ring runs on to the end of the run. This is not a deadlock of the request. In a run of the same deck to 210 ns the effective request fell at every ref fall (117.70, 137.69, 157.69, 177.69 and 197.70 ns), and every interval between terminal counts held exactly 20 g cycles. The deck lowers the code by 3 every window, so the ring is slower in every window, and the r fall that samples its terminal count came 312, 438, 561 ps and more after the restart edge. Each terminal count was masked by the request, as it must be in an overrun. A deck that brings the code back (table below) shows the windows halt again and the flag clear.

## Cause

At ss_hot en rises about 706 ps after the restart edge of ref, while start rises 225 ps after it. The r fall that samples tc comes about 580 ps before the r rise that the detector compares with en. A window whose sampling r fall came between about 100 and 220 ps after the edge was retimed after start, so it was flagged, but en still fell for 200 to 400 ps and the request raised it again. The detector is clocked on that en rise and decides the window as in any other, early if r was already high and late if not. In the coarse deck at 72.168 ns:

| Edge | Time (ns) |
|---|---|
| ref rises | 72.168 |
| r falls, sampling tc | 72.316 |
| start rises, clocks the flag | 72.393 |
| tcq rises | 72.481 |
| en falls | 72.560 |
| en rises | 72.874 |
| r rises | 72.895 |

The ring came 21 ps after en, so the window carried 21 ps, which the detector reads, and the flag voided it. With the flag on start, windows were clean up to 43 ps early and flagged from 21 ps late at ss_hot, which leaves the detector's threshold inside the overrun range.

## Tried fix

The overrun flop was clocked by a copy of req. The request clears tcq only after req has risen, and a retime flop that has set holds tcq high against the clear until rb falls, so the flag reads tcq before the clear. A terminal count retimed before the request took hold dropped en, so the flag stayed clear and the detector decides that window. A terminal count retimed later was masked, en stayed high and the flag was set.

## Checks of the tried fix

The overrun deck is the coarse staircase deck with its code schedule replaced (ss_hot, schematic, outside the repository). It holds code 169 for three windows, then 140, 125 and three windows at 110, then code 169 again to 287 ns. The sampling r fall is given against the restart edge, and the ring's arrival against the en rise (x) only where en fell and rose again before r.

| Restart (ns) | Code | r fall before (ps) | r fall after (ps) | x after (ps) | en low after (ps) | overrun before | overrun after |
|---|---|---|---|---|---|---|---|
| 52.168 | 169 | -93 | -74 | -243 | 569 | 0 | 0 |
| 72.168 | 140 | 148 | 163 | 24 | 304 | 1 | 0 |
| 92.168 | 125 | 248 | 261 | | 48 | 1 | 1 |
| 112.168 | 110 | 312 | 324 | | 0 | 1 | 1 |
| 132.168 | 110 | 438 | 449 | | 0 | 1 | 1 |
| 152.168 | 110 | 561 | 572 | | 0 | 1 | 1 |
| 172.168 | 169 | 640 | 651 | | 0 | 1 | 1 |
| 192.168 | 169 | 499 | 509 | | 0 | 1 | 1 |
| 212.168 | 169 | 355 | 365 | | 0 | 1 | 1 |
| 232.168 | 169 | 212 | 222 | 108 | 209 | 1 | 0 |
| 252.168 | 169 | 98 | 107 | -47 | 371 | 0 | 0 |
| 272.168 | 169 | 74 | 88 | -68 | 393 | 0 | 0 |

Every window held exactly 20 g cycles in both runs. The ring runs about 10 ps later in the changed cell from the added load on requestb. At 92.168 ns en fell for 48 ps only, while r was low, and the flag is set. At 232.168 ns tcq crossed mid-supply 13 ps after reqclock and the flag stayed clear, so the boundary lies near a retime flop that sets as the request takes hold.

Windows close to that boundary drop en for about 200 ps only. Whether the detector's precharge completes in that time was not checked.

The added flop loaded tcq with one more flop input, which slowed en's fall by about 7 ps. Run with `signoff sim signoff/pll.toml divider --corner CORNER` (schematic), against the figures of Divider: terminal count too late for the faster ring:

| Corner | count_errors | retime_min_ps | en_delay_max_ps | retime_min_ps before | en_delay_max_ps before |
|---|---|---|---|---|---|
| tt | 0 | 139.0 | 193.3 | 145.9 | 186.8 |
| ss_hot | 0 | 165.4 | 242.6 | 172.7 | 235.6 |
| ff_cold | 0 | 106.8 | 151.3 | 112.1 | 146.6 |

Every window held exactly M cycles for M = 10 to 20 at each corner, so a terminal count that comes while ref is high at M = 10 (ff_cold) was still retimed.

The start-up bench (`signoff sim signoff/pll.toml startup --corner CORNER`, schematic) gave count_errors 0 and reset_en_rises 0 at every corner, with retime_min_ps 139.6 (tt), 166.1 (ss_hot) and 107.2 (ff_cold).

## Second failure

With the req-clocked flag the model bench at ss_hot (`signoff sim signoff/pll.toml model --corner ss_hot --out build/signoff/m_ss_fix`, schematic, commit bd8670f) still failed, now with "a window 162 ps late ran clean and one 140 ps late overran":

```
model: coarse: 169:-249.3e, 140:15.8e, 137:85.2l, 134:151.5l, 131:239.5lo
model: fine: 169:-249.3e, 132:15.0e, 130:161.9e, 128:139.9eo
```

The coarse staircase now flips the detector and overruns past its clean windows. In the fine staircase the window at code 130 (restart at 92.168 ns) dropped en for only 146 ps (92.683 to 92.829 ns), the flag stayed clear, and early stayed high although r came 162 ps after en. A dip that short is not enough for the detector, which precharges while en is low, so the flag must still void windows whose en dip is shorter than the detector needs. The dip length that the detector needs was not measured. A flag clocked between start and req, or one that samples en itself, is the next thing to try.

## Status before the precharge replica

The cell was unchanged from commit 8818cc3. The model bench at ss_hot still failed, and the window-table ordering between the overrun and detector thresholds at ss_hot was open.

## With the restart cell before the request change

The restart, prescaler and counter cells are back to their versions before the request change (see Divider: terminal count too late for the faster ring, Withdrawn). The model bench at ss_hot with those cells, the faster ring and the binary DAC (`signoff sim signoff/pll.toml model --corner ss_hot`, schematic) stopped the same way: `coarse: 123:-241.9e, 94:22.9lo`, `fine: 123:-241.9e, 87:22.6lo`, "the detector never flipped (2 early and 0 late windows)". The flag's clock is the same start edge in both cells, so the failure belongs to the flag and not to the request change.

## Precharge that the detector needs

The detector's clock buffer carries the trim bank, so at ss_hot clk falls about 155 ps after en and rises about 230 ps after it. The precharge pfets (0.42 µm) then need about 250 ps to raise the discharged sense node, and a dip shorter than that leaves the latch holding the last decision.

The need was measured in a short deck (schematic, outside the repository, detector and en driver as in commit a208fcb): the detector at trim code 16, en driven by the restart cell's en driver into 20 fF, and r as a 120 ps ramp. A long window first set the latch to one decision. A dip of en then followed, swept in 10 ps steps, and r was placed 25 ps on the other side of the detector's threshold for a long dip, so the right decision was the opposite one. The table gives en's low time at mid-supply, the longest dip that repeated the old decision and the shortest that gave the right one.

| Corner | last early, r late | last late, r early |
|---|---|---|
| ss_hot | 195 / 206 ps | 280 / 290 ps |
| tt | 151 / 163 ps | 216 / 226 ps |
| ff_cold | 136 / 146 ps | 167 / 177 ps |

The flag does not know the last decision, so it must take the longer need (290, 226 and 177 ps). A dip that ends with a late ring after an early decision is therefore voided from 206 ps at ss_hot although the detector would decide it. That costs nothing, because the logic counts an overrun as late. The need grows with the trim code, which loads the clock, and only code 16 was measured. The replica's load is fixed at code 16, so at high trim codes its margin shrinks.

## Fix

The replica copies the detector's clock buffer at 0.84 of its widths, loaded by 16 trim units as the detector's clock is at code 16. Its 0.42 µm pfet precharges a node loaded by seven pairs of 0.5 µm gates, and two inverters give ready. The load was set in the same deck. ready rose for these dips:

| Corner | dip without ready | dip with ready | margin over the need |
|---|---|---|---|
| ss_hot | 302 ps | 313 ps | 23 ps |
| tt | 238 ps | 248 ps | 22 ps |
| ff_cold | 180 ps | 190 ps | 13 ps |

The upper bound is an early window at ss_hot. There the dip is about 347 ps less the restart error (from the staircase below), so a window at the detector's threshold (-11.4 ps in the detector bench) dips about 358 ps, 45 ps more than ready needs.

The change adds 27 device instances to the restart cell and keeps its ports. The counter and the tc sample gate are unchanged.

## Checks of the fix

The model bench was run on the schematic of commit a208fcb with `signoff sim signoff/pll.toml model --corner CORNER --out build/signoff/NAME`. The staircases, as the bench prints them (code, restart error in ps, e early or l late, o overrun):

| Corner | Staircase | Windows |
|---|---|---|
| ss_hot | coarse | 123:-237.4e, 94:23.5l, 91:95.4lo |
| ss_hot | fine | 123:-237.4e, 87:23.5l, 85:161.5lo |
| tt | coarse | 326:-152.4e, 296:-44.3e, 293:49.5l, 290:83.8l, 287:152.8lo |
| tt | fine | 326:-152.4e, 288:-45.4e, 286:120.7l, 284:166.9lo |
| ff_cold | coarse | 454:-112.7e, 424:-68.7e, 421:33.7l, 418:60.3l, 415:119.0l, 412:144.4l, 409:178.9l, 406:224.9l, 403:293.5lo |
| ff_cold | fine | 454:-112.7e, 416:-68.2e, 414:101.3l, 412:135.3l, 410:169.2l, 408:207.6l, 406:261.7lo |

In these runs en stayed low for 324 ps in the clean window 23.5 ps late at ss_hot and for 251 ps in the voided one 95.4 ps late. At tt the latest clean window (120.7 ps) dipped 278 ps and the first voided one (152.8 ps) 245 ps, and at ff_cold 220 ps (224.9 ps) and 185 ps (261.7 ps).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| threshold_ps | 2.61 | -106.93 | -17.23 |
| overrun_ps | 136.72 | 59.50 | 243.27 |
| relock_us | 1.34 | 1.86 | 1.28 |
| rj_ps | 3.73 | 4.56 | 3.39 |
| model_seconds | 594 | 567 | 664 |

With the start-clocked flag `.ci/run` of commit edd8cc2 gave 1.34 µs and 3.73 ps at tt and 1.32 µs and 3.39 ps at ff_cold. Relock ran from 1.16 to 1.86 µs over the 20 seeds at ss_hot (1.26 µs without jitter), 1.14 to 1.34 µs at tt and 1.14 to 1.28 µs at ff_cold.

Note that at ss_hot the first window after the far-early ones is already 23.5 ps late in both staircases, because the lock code that the bench takes from the free-running whole deck (85) lies about 14 codes (at 4.67 ps a code) below the code at which the restarted ring locks. No window therefore falls between -237.4 and 23.5 ps, and the detector threshold at ss_hot is only the midpoint of that gap. The flag was not the cause. The start-clocked flag gave the same first windows (-241.9 and 22.9 ps).

The detector bench does not include the restart cell, so its figures cannot change and it was not run. The loop bench was not run.

## Status

The model bench runs its staircases at every corner and meets relock and jitter. The ss_hot detector threshold waits for a staircase that starts nearer lock. The divider bench at ss_hot stops in its M = 17 run on a solver failure that the cells before the change did not meet (below). The replica's load is fixed at trim code 16.

## Divider and start-up benches with the replica

Both benches were run at ss_hot on commit a208fcb and, for comparison, on a copy of commit 655916d (the cells before the change), with `signoff sim signoff/pll.toml divider --corner ss_hot` and `signoff sim signoff/pll.toml startup --corner ss_hot` (schematic). The divider bench was also run at tt and ff_cold on commit a208fcb. It stopped without a figure at both, as `.ci/run` of commit edd8cc2 did, with "ratio 10: 1 en rising edges after the release, 5 needed" (tt) and "3 en rising edges" (ff_cold). The start-up bench was not run at tt and ff_cold.

The start-up bench stopped the same way with both cells, with the same log: "ratio 20: 1 en rising edges after the release, 5 needed" in the band 0 case, after `counts [21, 20, 20, 20], retime 60 ps, en rises under rst 0`.

The divider bench with the cells before the change gave count_errors 11, retime_min_ps 21.1 and en_delay_max_ps 523.1 (969 s), the first two as in `.ci/run` of commit edd8cc2. With the replica it stopped twice in the same way: the M = 17 run aborted at 7.0 ns, the ref fall, with "Timestep too small" while the DAC and reference nodes diverged. The same run alone (tran to 12 ns) aborts with the bench's KLU solver and runs with ngspice's default sparse solver. The cells before the change run it with KLU. The other ten ratios gave these windows and retime margins (the first window held M + 1 cycles with both cells):

| M | counts | retime before (ps) | retime after (ps) |
|---|---|---|---|
| 10 | 11, 10, 10, 10 | 41 | 55.4 |
| 11 | 12, 11, 11, 11 | 33 | 59.3 |
| 12 | 13, 12, 12, 12 | 29 | 58.3 |
| 13 | 14, 13, 13, 13 | 39 | 50.2 |
| 14 | 15, 14, 14, 14 | 26 | 36.7 |
| 15 | 16, 15, 15, 15 | 34 | 47.9 |
| 16 | 17, 16, 16, 16 | 35 | 69.7 |
| 18 | 19, 18, 18, 18 | 35 | 61.3 |
| 19 | 20, 19, 19, 19 | 24 | 55.3 |
| 20 | 21, 20, 20, 20 | 21 | 59.5 |

The margins are 11 to 38 ps larger with the replica. tcq no longer loads the overrun flop, which was worth about 7 ps in Checks of the tried fix, and the rest was not traced. The solver failure at M = 17 is open. The bench's solver choice was not changed.

## With the registered terminal flag

The precharge-replica flag and the counter's registered terminal flag (Divider: terminal count too late for the faster ring) were first run on separate branches. With both in the cells (commit 4f897d2), the model bench at ss_hot (`signoff sim signoff/pll.toml model --corner ss_hot`, schematic) stopped again in its staircases: `coarse: 123:-235.7e, 94:23.3lo`, `fine: 123:-235.7e, 87:23.4lo`, "the detector never flipped (2 early and 0 late windows)". In the coarse deck the window restarted at 72.168 ns had en fall 309 ps after the restart edge and rise 628 ps after it, a dip of 318 ps, only 10 ps above the replica's 308 ps at ss_hot, and it was flagged. The window with commit a208fcb alone, 23.5 ps late, ran clean, so a few ps in the en fall or in the replica decide the case. The detector itself needs 290 ps at ss_hot, so the flag voided a window that the detector had decided.

The narrow range is the corner's, not the flag's alone. At ss_hot en rises about 620 to 650 ps after the restart edge, so every ps of lateness shortens the dip, and only windows from the detector's threshold (about -11 ps) to roughly +40 ps late are both halted and decided. The bench's staircase jumps from 236 ps early to 23 ps late in one step, because its lock code is about 14 codes below the code the whole deck locks at, so it never lands in that range. A staircase that steps finely from the far-early windows up to the first late one, or a replica with its margin on the other side, is the next thing to try. The same run at tt gave relock_us 1.34 and rj_ps 3.73, as before, and the divider and start-up benches passed at tt and ss_hot (divider_count at ff_cold still misses for M = 10 to 12, review item F4).

## Staircases about the whole deck's lock code

A version of the model bench that runs its staircases a second time, about the code that their first windows give, when both start late, was run at ss_hot (`signoff sim signoff/pll.toml model --corner ss_hot`, schematic, commit dd2d46f, cells of commit 4f897d2). It is not in the benches yet. The first pass gave `coarse: 123:-235.7e, 94:23.3lo` and the second, about code 99 instead of 85:

```
model: coarse_again: 137:-284.3e, 108:-56.3e, 105:23.0lo
model: fine_again: 137:-284.3e, 101:-56.1e, 99:64.3lo
```

The staircases then bracket the lock, but the window error jumps from 56 ps early to 23 ps late over three codes (coarse) and from 56 ps early to 64 ps late over two (fine), where the ring's gain gives about 14 and 9 ps. Every late window is flagged, so the detector is still never seen to flip at ss_hot. No window ran between 56 ps early and 23 ps late, so the jump comes from the restart itself near lock at ss_hot, not from the staircase's plan. Its cause was not found.
