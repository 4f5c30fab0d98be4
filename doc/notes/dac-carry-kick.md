# DAC carry kick

## Symptom

At tt the logic's own band search keeps band 8, where the transistor loop locks within a few codes of the coarse carry at 736. Started in TRACK from code 758 at trim code 16 (the loop bench's carry start, run alone with the bench's deck functions, schematic), the loop came down to the carry by window 21 (0.5 µs) and stayed on it. The code alternated between 735 and 736 at every mid-window edge, and the windows ended -11.8 and +24.0 ps in turn, where a lock away from a carry dithers over about four codes with every window a few ps early of the detector's threshold. The held windows gave 24.3 ps and -29.8 dBc, within the lock and spur limits, so carry_lock and carry_spur do not fail on those cells, but the loop's windows swung by 36 ps from one to the next. With the code bits through kit buf_2 cells the same start read 23.9 ps and -29.6 dBc on the same carry, and a start from code 744 24.2 ps and -29.8 dBc.

## Cause

A window runs long or short when its code crosses a coarse carry, by far more than the code's own step. To read this with the inputs held, a free-running deck of the whole IP (codes through the logic's bridges and kit buf_1 cells as in the loop, the ring free from 1 ns) held the upper code for 20 ns, moved one code down, and moved back 20 ns later. Each move was read against a deck that held the new code throughout, edge by edge from the last g fall before the move, so the figure is the move's kick without the code's own step. Ten nanoseconds after the move the kick had settled. A deck that moved the code to the same code read within 0.4 ps of the held deck.

Before the fix the carry at 736 in band 8 at tt (one code is 3.8 ps a window there) read 26.6 ps late after the move down and 17.4 ps early after the move up, and the carry at 512 read 85.6 and 36.5 ps late. Three things add up.

1. Gate charge. Each bit's on switch has its drain on ictl, the gate of the ring's starving mirror, and couples its gate edge into it. The charge slows or speeds the ring until the mirror diode has taken it away, a few cycles later. This part changes sign with the move.
2. Switch levels. An off switch has its drain at vdd and is saturated, while an on switch has its drain at ictl, close above its source, so the on switch held its group's cascode drain (t) 34 to 56 mV lower than the off switch did. A group that turns on first discharges t out of its own current, and that charge never reaches ictl. This part slows the ring after a move either way, in proportion to the capacitance of the cascode drains that turn on.
3. Switching skew. At a carry some groups turn on while others turn off, and for as long as the ones turning on lag, the DAC's current dips by the size of the carry bit. Each bit's pin drove its on switch directly and its off switch through an inverter, so a larger group, with more gate on its pin, switched later, and a bit's on switch conducts only near the top of its gate swing. At the carry at 512, where bit 9 turns against all the others, this part dominates.

The loop holds its code in the window in which it moves, so a move down that lands late and a move up that lands early hold the loop on the carry.

## Fix

| Change | Part it takes out |
|---|---|
| A dummy on ictl for each bit, driven by the bit's complement, with drain and source on ictl and half the on switch's width (bit 0 has none, as its half would lie below the minimum width) | Gate charge |
| Every on and off switch, and the dump slice's pair, 0.5 µm long in place of 0.15 µm, so that both need more gate voltage, hold t lower and stay saturated | Switch levels: t now lies within 6 to 11 mV on and off |
| The same three inverters for every bit (the off switch from one stage, the on switch from two), with each bit's switch gates padded to bit 9's load by MOS capacitors, and the first stages switching below mid-supply | Switching skew: a bit that turns on takes over its current as its off switch opens, one stage after its pin rises, and a bit that turns off gives it up as its on switch opens, two stages after its pin falls |

Kick after a move down and after a move up, in ps (free-running decks as above, schematic):

| Cells | tt, 736 | tt, 512 | tt, 256 | ss_hot, 128 | ss_hot, 512 | ff_cold, 448 | ff_cold, 512 |
|---|---|---|---|---|---|---|---|
| before | 26.6, -17.4 | 85.6, 36.5 | | 50.5, -15.7 | | 29.5, -15.8 | |
| dummies, 0.15 µm switches | 6.5, 3.3 | | | 19.9, 13.3 | | 7.2, 4.9 | |
| dummies, 0.35 µm switches | | | | 8.3, 4.3 | | | |
| dummies, 0.5 µm switches | 2.6, 1.3 | 20.5, 36.4 | | 7.4, 2.9 | | 2.6, 0.1 | |
| dummies, 0.7 µm switches | | | | 8.8, 3.3 | | | |
| dummies, 1 µm switches | | | | 11.8, 4.1 | | | |
| 0.5 µm, a driver pair scaled to each bit | 3.9, -0.1 | 0.2, 13.4 | | | | | |
| 0.5 µm, identical padded drivers, first stages at mid-supply | | 15.0, 5.2 | | | | | |
| the same, first stages with equal nfet and pfet widths (taken) | 4.1, -0.7 | 3.7, 0.2 | 0.7, 0.5 | 2.4, -1.5 | 2.4, 2.4 | 2.1, 0.0 | 4.1, -1.2 |
| taken, pins driven by kit buf_2 cells | | -3.3, -3.5 | | | | | |

The carries at 736, 128 and 448 lie next to the loop's lock codes in band 8 at tt, band 4 at ss_hot and band 12 at ff_cold, and the carry at 512 turns the most switches. Longer switches add channel charge that the dummies do not take back, which is why 0.7 and 1 µm were worse. The first stages' threshold sets which way the skew leans: with an nfet twice the pfet's width the 512 carry read -8.9 and -5.4 ps, with the pfet at three quarters of the nfet -1.0 and -2.2 ps with buf_1 pins and -6.4 and -5.9 ps with buf_2 pins, so equal widths were taken, which keep both drivers within 3.7 ps. Every kick of the taken cells lies within about one code step.

## Results

The carry start on the taken cells (run alone as above) comes down to the carry and dithers over codes 735 to 737, every held window 5.4 to 14.3 ps early, as a lock away from a carry does. Its held windows give 14.3 ps and -26.9 dBc (carry_lock and carry_spur). At tt the ring bench (`signoff sim`) read the DAC step at every coarse carry and band end at 2.51 to 5.35 ps, against 2.52 to 5.32 ps before.

In the CI run of commit 9c1680e (`.ci/run` on a clean clone, schematic) the carry start read 14.15 ps and -26.89 dBc, its held windows dithering over codes 735 to 737, 5.4 to 14.2 ps early. The model bench's probe read the kicks at the carry above its code as 4.3 and -1.6 ps at tt (352), 2.4 and 0.0 ps at ss_hot (160) and 2.9 and -2.1 ps at ff_cold (480), where the loop bench on commit 7175b33 read 32.3 and -23.8, 37.7 and -24.3, and 28.1 and -19.8 ps. Every row met before was met again at every corner: the lock error 13.3, 15.7 and 15.0 ps, the DAC step 2.35 to 5.65 ps, relock 1.14 to 1.18 µs, relock_up 1.24 to 1.34 µs, deck_threshold -7.93, -16.56 and -11.07 ps and node_low -0.253, -0.266 and -0.293 V. The spur read -25.70, -24.03 and -24.78 dBc at tt, ss_hot and ff_cold, against -26.00, -24.21 and -24.64 dBc in the CI run of commit 8f1b423, so it stays missed at ss_hot and ff_cold.

## Cost

The drivers, pads and dummies add 89 devices to the DAC. Side by side on one machine, the band order deck, which holds only the ring, the DAC and the reference, took 82.1 CPU-s against 54.8 before, and a 40 ns free-running whole deck 109.0 against 100.3 CPU-s, with the same time points. The carry start took 39.5 CPU-minutes of the CI run (`ci-budget` in `signoff/pending`).
