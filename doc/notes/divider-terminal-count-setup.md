# Divider: terminal count too late for the faster ring

With the faster ring (band 0 at DAC code 960 near 1.77 GHz at tt), the divider and start-up benches failed at tt. After the first restart en never fell, because the retime flop in the restart cell never caught the terminal count. tc rose about 485 ps after an r fall, so the next r fall, which the flop samples, came only 81 ps later, and tcb fell 47 ps before the flop's clock rb rose. That was too short for the flop's first stage to charge. The r fall after that came once tc had fallen again.

## Cause

tc must be sampled by the r fall of cycle M. It is started by the g rise of cycle M - 1, so the whole path from that g rise to tcb must fit in five stage delays of the ring (5T/6) less the flop's setup. The path ran through the prescaler's TSPC stage, its q1 inverter, its output buffer into about 25 fF of counter flop clocks, the counter's NOR2 and the restart cell's sample gate. The counter's terminal flag (termb) was decoded from the count itself and settled only 104 ps (tt) and 72 ps (ff_cold) before the prescaler output fell, so speeding up the clock path alone would have moved the limit to termb.

The table gives the path in a 70 ns run of the divider bench deck (tt and ff_cold, M = 20, band 0, code 960, schematic), in ps from the r fall of cycle M - 1, before the fix and with its first version (commit 3cfcf86, see First version, withdrawn), whose restart cell loaded g with one more inverter.

| Edge | tt, before | tt, after | ff_cold, before | ff_cold, after |
|---|---|---|---|---|
| g rises | 152 | 155 | 123 | 125 |
| prescaler q1b falls | 233 | 236 | 178 | 181 |
| prescaler q1 rises | 308 | 311 | 240 | 243 |
| prescaler output falls | 396 | 366 | 307 | 283 |
| tc rises | 485 | 413 | 382 | 321 |
| tcb falls | 572 | 457 | 439 | 351 |
| next r falls | 566 | 571 | 423 | 426 |
| next rb rises | 619 | 627 | 468 | 471 |
| tcb setup to rb | 47 | 170 | 29 | 120 |

## Fix

The counter registers its terminal flag one cycle ahead. A flop clocked with the count takes "c + 1 equals P" from the next-state logic and is preset to not terminal while load is low, so termb settles one flop delay after the prescaler output rises and no longer limits tc. The counter's flops take their clock through two inverters of their own, so the prescaler output drives only that buffer and the tc gate. The tc gate is a NOR2 with 2.5 µm series pfets and the clock pfet next to the output. In the restart cell the sample gate's tc and enable nfets are 0.84 µm instead of 0.42 µm. In 70 ns runs of the divider bench deck (tt at M = 14, ff_cold at M = 20) the flops' clock rose 136 ps after the prescaler output at tt, and termb settled 291 ps (tt) and 209 ps (ff_cold) before the prescaler output fell. Those runs were made with the first version of the fix below, whose counter is the same.

The prescaler and counter alone (clocked at M = 11 from a pulse source through 50 Ω and a kit clkbuf_4, load held high) counted every interval exactly up to 3.5 GHz at tt, 2.5 GHz at ss_hot and 4.5 GHz at ff_cold, the highest steps of the sweep in Reset of restart, prescaler and counter.

The restart request is unchanged. It still masks tc for the whole high phase of ref (see M = 10 to 12 at ff_cold).

## Results

Run with `signoff sim signoff/pll.toml divider --corner CORNER`, `signoff sim signoff/pll.toml startup --corner CORNER` and `signoff sim signoff/pll.toml model --corner CORNER` on the cells of commit 9c231c2 (schematic, band 0 at code 960 in the divider and start-up benches).

| Bench | Corner | count_errors | retime_min_ps | en_delay_max_ps | reset_en_rises | Time |
|---|---|---|---|---|---|---|
| divider | tt | 0 | 142.9 | 186.8 | | 289 s |
| divider | ss_hot | 0 | 168.9 | 235.4 | | 277 s |
| divider | ff_cold | 12 | 109.5 | 146.9 | | 193 s |
| startup | tt | 0 | 143.1 | | 0 | 162 s |
| startup | ss_hot | 0 | 170.7 | | 0 | 133 s |
| startup | ff_cold | 0 | 109.6 | | 0 | 133 s |

At ff_cold every window held exactly M cycles for M = 13 to 20, and M = 10, 11 and 12 held 2M cycles in every window. The retime margin is lower than with the slower ring (225 ps at tt before) because the r low phase, 3d, is shorter. The path from r falling to en falling is unchanged.

The model bench at tt gave relock_us 1.28 and rj_ps 3.73 (1.34 µs and 3.73 ps with the cells before the fix, CI run of edd8cc2) in 604 s. Its staircases ran whole:

```
model: coarse: 326:-148.0e, 296:-48.6e, 293:48.1l, 290:85.4l, 287:154.6lo
model: fine: 326:-148.0e, 288:-49.3e, 286:118.9l, 284:164.3lo
```

At ff_cold (`signoff sim signoff/pll.toml model --corner ff_cold`, 619 s) it gave relock_us 1.28 and rj_ps 3.39 (1.32 µs and 3.39 ps in the same CI run):

```
model: coarse: 454:-109.8e, 424:-66.6e, 421:33.2l, 418:59.4l, 415:113.6l, 412:138.3l, 409:172.7l, 406:221.3l, 403:285.8lo
model: fine: 454:-109.8e, 416:-66.0e, 414:98.7l, 412:128.4l, 410:165.9l, 408:208.5l, 406:260.4lo
```

At tt the clean windows reach 118.9 ps late and the first overruns come at 154.6 and 164.3 ps. In the coarse run every interval between en falls held exactly 20 g falls (52.1 to 172.5 ns), en dipped and rose with the request in the three windows restarted at 132.1, 152.1 and 172.1 ns, which were flagged as overruns, and after that en stayed high to the end of the run (467 ns) while the code went on falling, as an overrun must. At ff_cold every interval between en falls held exactly 20 g falls in both staircase runs (52.0 to 212.3 ns in the coarse run). At ss_hot (`signoff sim signoff/pll.toml model --corner ss_hot`, 431 s) the bench stopped as it did with the cells before the fix, with `coarse: 123:-243.4e, 94:25.5lo`, `fine: 123:-243.4e, 87:24.9lo` and "the detector never flipped (2 early and 0 late windows)", because the overrun flag is set for windows about 25 ps late (Restart: overrun flag in the ss_hot staircase). Its intervals between en falls held exactly 20 g falls there too, and en stayed high after the first overrun.

## M = 10 to 12 at ff_cold

The three short ratios at ff_cold are the case of Counter: terminal count missed at M = 10, ff_cold (design review item F4), not a fault of the counter. Band 0 at code 960 runs at a 433 ps period there, and the r fall that samples tc in cycle M came 4.48, 4.91 and 5.33 ns after the restart edge for M = 10, 11 and 12 (5.75 ns for M = 13). The request masks tc until the first g fall after ref falls, about 5.0 ns after the restart edge, plus the latch's delay, so those terminal counts are lost and the window runs on to cycle 2M. With the slower ring of that note only M = 10 was affected. The fix is the request release of review item F4, and divider_count stays open at ff_cold until it is made.

## First version, withdrawn

The first version of this fix (commit 3cfcf86) also ended the restart request at the first g fall after a halt (see Restart: releasing the request at the first g fall). It passed the divider and start-up benches at every corner, with every window exact for M = 10 to 20 at ff_cold as well:

| Bench | Corner | count_errors | retime_min_ps | en_delay_max_ps | reset_en_rises | Time |
|---|---|---|---|---|---|---|
| divider | tt | 0 | 145.9 | 186.8 | | 213 s |
| divider | ff_cold | 0 | 112.1 | 146.6 | | 218 s |
| startup | tt | 0 | 145.9 | | 0 | 135 s |
| startup | ff_cold | 0 | 112.2 | | 0 | 139 s |
| startup | ss_hot | 0 | 174.2 | | 0 | 99 s |

The divider bench at ss_hot stopped on the reference's operating point (see Divider bench: reference operating point at ss_hot). With a `.nodeset` on the reference, outside the repository, it gave count_errors 0, retime_min_ps 172.7 and en_delay_max_ps 235.6.

In the whole deck that version lost windows after a late one. `.ci/run` on a clean clone of commit 116e14c (schematic) gave the model bench's coarse staircase at tt a window 148 ps late followed by one whose restart error read -19776 ps, so the ring waited through a whole window. The loop bench's calibration deck at tt then stopped with "no restart edge raised en within reach". The divider and start-up benches of that run passed at every corner.

The counter and the sample gate alone (commit 9c231c2) keep the late windows whole in the same bench (Results), so the loss came with the request release. Short runs of the staircase deck showed how (see Restart: releasing the request at the first g fall, Failure in the whole deck). A terminal count retimed just after start, with the late flop left clear, ended the request at the first g fall while the retime flop still held tcq against the clear, and tcq then dropped en again and halted the relaunched ring. With the request unchanged the clear lasts for the whole high phase of ref, and the same windows held 20 cycles.
