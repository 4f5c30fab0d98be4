# Restart: overrun flag in the ss_hot staircase

The overrun output tells the logic that the detector's decision for a window is void, because en never fell and the detector was not clocked. The retime flop in the restart cell sets when the terminal count is retimed on r falling and drops en. The overrun flag samples that flop. If it is still clear, the window's terminal count is masked by the request, en stays high, and the ring relaunches on its own late edge (see blockrestartpll architecture, One window).

A version that sampled the flag on a copy of the request latch output (req) instead of on start was tried and withdrawn, because the model bench then trusted a detector decision that was wrong (see Second failure). A second flop on start still notes a retime flop that was clear at the restart edge, and only that flop decides whether the request ends at the first g fall or lasts for the high phase of ref (see Restart: releasing the request at the first g fall).

| Flop | Clock | Samples | Use |
|---|---|---|---|
| xlate | start (ref + 225 ps at ss_hot) | tcq | request length |
| xmissed | reqclock, a copy of req (ref + 380 ps at ss_hot) | tcq | overrun output |

That version added 12 devices to the restart cell (139 to 151) and kept the ports. The cell is back at the start-clocked flag.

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

## Status

The cell is unchanged from commit 8818cc3. The model bench at ss_hot still fails, and the window-table ordering between the overrun and detector thresholds at ss_hot is open.

## With the restart cell before the request change

The restart, prescaler and counter cells are back to their versions before the request change (see Divider: terminal count too late for the faster ring, Withdrawn). The model bench at ss_hot with those cells, the faster ring and the binary DAC (`signoff sim signoff/pll.toml model --corner ss_hot`, schematic) stopped the same way: `coarse: 123:-241.9e, 94:22.9lo`, `fine: 123:-241.9e, 87:22.6lo`, "the detector never flipped (2 early and 0 late windows)". The flag's clock is the same start edge in both cells, so the failure belongs to the flag and not to the request change.
