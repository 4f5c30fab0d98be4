# Restart: cal, freerun and overrun

These checks were run as short transients at tt on the schematic, in the divider bench deck (real ring, DAC and iref, reference through the kit driver) with one setting changed for each case. Times are given at the restart pins, where ref rises at 2.14 ns plus multiples of 10 ns and phase rises 225 ps after a restart edge of ref.

## Cal

With cal high, M = 10, band 0 and DAC code 960, en rose at 2.53, 22.54, 42.53, 62.53 and 82.53 ns, which is 390 ps after each restart edge of ref, and fell at 12.61, 32.61, 52.61 and 72.61 ns, 470 ps after each mid-window edge. tc kept arriving and was ignored, and overrun stayed low.

## Freerun

With freerun high and the same ring setting, en stayed above 1.75 V for the whole 130 ns run. Every interval between tc falling edges held 10 g cycles, so the counter reloaded itself at each terminal count. count toggled at 29.5, 55.2, 80.7 and 106.3 ns, each within 70 ps after every second tc falling edge. The same run at ss_hot (with the iref power-down pfet at l = 4 um, because the kit's ss model check rejects its drawn 20 um) held en above 1.68 V, 10 g cycles between terminal counts, and count toggling within 90 ps after every second tc falling edge.

## Overrun

For M = 20 the ring ran in band 3 at DAC code 1023, so that the first windows ended on a halt, and at 45 ns the code was lowered so that the ring period became 1003 ps in one run and 1016 ps in another. A window then took 60 ps or 320 ps more than 20 ns, and because a late ring relaunches on its own edge, the lateness grew by that much each window. The table gives the r falling edge that sampled tc, relative to the phase rising edge of the same restart.

| r falling edge sampling tc | Ring period | en | overrun | g cycles between terminal counts |
|---|---|---|---|---|
| -225 ps | 1003 ps | fell, rose 320 ps later | low | 20 |
| -124 ps | 1003 ps | fell for 210 ps while r was low | set | 20 |
| -52 ps | 1003 ps | stayed high | set | 20 |
| +18 ps | 1003 ps | stayed high | set | 20 |
| +82 ps | 1003 ps | stayed high | set | 20 |
| +99 ps | 1016 ps | stayed high | set | 20 |
| +445 ps | 1016 ps | stayed high | set | 20 |

From the first overrun on, the request held en high, the ring relaunched on its own late edge, and no window lost or gained a cycle. overrun stayed set as long as the windows overran.

The -124 ps case lies between the two ordinary outcomes. The restart edge came after r fell but before the retime flop had set, so the overrun flop saw a clear retime flop and reported overrun. The retime flop then set and was cleared again by the request, so en dipped for 210 ps. The dip lies wholly inside the low half of r, so g did not change and no cycle was lost, but the detector sees one en rising edge there and decides late, which agrees with overrun.

Note that from power-up the ring may start in the middle of a window. If 20 cycles then take longer than 20 ns, it stays late and overruns in every window until the loop speeds it up. The runs above therefore start with the ring fast.
