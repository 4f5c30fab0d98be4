# Divider: terminal count too late for the faster ring

With the faster ring (band 0 at DAC code 960 near 1.77 GHz at tt), the divider and start-up benches failed at tt. After the first restart en never fell, because the retime flop in the restart cell never caught the terminal count. tc rose about 485 ps after an r fall, so the next r fall, which the flop samples, came only 81 ps later, and tcb fell 47 ps before the flop's clock rb rose. That was too short for the flop's first stage to charge. The r fall after that came once tc had fallen again.

## Cause

tc must be sampled by the r fall of cycle M. It is started by the g rise of cycle M - 1, so the whole path from that g rise to tcb must fit in five stage delays of the ring (5T/6) less the flop's setup. The path ran through the prescaler's TSPC stage, its q1 inverter, its output buffer into about 25 fF of counter flop clocks, the counter's NOR2 and the restart cell's sample gate. The counter's terminal flag (termb) was decoded from the count itself and settled only 104 ps (tt) and 72 ps (ff_cold) before the prescaler output fell, so speeding up the clock path alone would have moved the limit to termb.

The table gives the path in a 70 ns run of the divider bench deck (tt and ff_cold, M = 20, band 0, code 960, schematic), in ps from the r fall of cycle M - 1, before and after the fix.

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

## Change tried

The change below was made in the cells and then withdrawn (see Withdrawn). The counter registered its terminal flag one cycle ahead. A flop clocked with the count takes "c + 1 equals P" from the next-state logic and is preset to not terminal while load is low, so termb settled one flop delay after the prescaler output rises and no longer limits tc. The counter's flops took their clock through two inverters of their own, so the prescaler output drove only that buffer and the tc gate. The tc gate was a NOR2 with 2.5 µm series pfets and the clock pfet next to the output. In the restart cell the sample gate's tc and enable nfets were 0.84 µm instead of 0.42 µm. In 70 ns runs of the same deck (tt at M = 14, ff_cold at M = 20) the flops' clock rose 136 ps after the prescaler output at tt, and termb settled 291 ps (tt) and 209 ps (ff_cold) before the prescaler output fell.

The restart cell also had an inverter on g (see Restart: releasing the request at the first g fall). Its load slows band 0 at code 960 by 0.9 % at tt (566 to 571 ps a period).

The prescaler and counter alone (clocked at M = 11 from a pulse source through 50 Ω and a kit clkbuf_4, load held high) counted every interval exactly up to 3.5 GHz at tt, 2.5 GHz at ss_hot and 4.5 GHz at ff_cold, the highest steps of the sweep in Reset of restart, prescaler and counter.

## Results

Run with `signoff sim signoff/pll.toml divider --corner CORNER` and `signoff sim signoff/pll.toml startup --corner CORNER` at commit 3cfcf86 (schematic).

| Bench | Corner | count_errors | retime_min_ps | en_delay_max_ps | reset_en_rises | Time |
|---|---|---|---|---|---|---|
| divider | tt | 0 | 145.9 | 186.8 | | 213 s |
| divider | ff_cold | 0 | 112.1 | 146.6 | | 218 s |
| divider | ss_hot | no figure | no figure | no figure | | 132 s |
| startup | tt | 0 | 145.9 | | 0 | 135 s |
| startup | ff_cold | 0 | 112.2 | | 0 | 139 s |
| startup | ss_hot | 0 | 174.2 | | 0 | 99 s |

At ss_hot the divider bench stopped, because most of its runs started from a non-physical operating point of the reference (see Divider bench: reference operating point at ss_hot). The same three decks with a `.nodeset` on the reference's inner nodes, run outside the repository, gave count_errors 0, retime_min_ps 172.7 and en_delay_max_ps 235.6, every window exact for M = 10 to 20.

The retime margin is lower than with the slower ring (225 ps at tt before) because the r low phase, 3d, is shorter. The path from r falling to en falling is unchanged.

## Withdrawn

In the whole deck the change lost windows after a late one. `.ci/run` on a clean clone of commit 116e14c (schematic) gave the model bench's coarse staircase at tt a window 148 ps late followed by one whose restart error read -19776 ps, so the ring ran through a whole window. The loop bench's calibration deck at tt then stopped with "no restart edge raised en within reach". At ss_hot the staircases stopped at the first overrun, which the flag set for windows only 12 to 37 ps late (restart-overrun-flag.md). The divider and start-up benches of that run passed at every corner.

The restart, prescaler and counter cells are back to the versions before the change, with which the loop bench at tt locks (model-agreement-reference.md). The divider and start-up benches at band 0, code 960 then fail at tt and ff_cold as described at the top of this note, and divider_count, divider_retime, divider_startup and divider_reset_hold are listed in `signoff/pending`. A fix must pass the divider bench and the whole deck's staircases together.
