# Loop: restart spur with the ring waiting at the gate

With the detector's threshold on the waiting side (Restart: en's edge and the detector's threshold), the loop locks with the ring waiting 11 to 22 ps at the gate, and the restart spur grew. The loop bench (`signoff sim signoff/pll.toml loop`, commit 24d754c, schematic) gave -23.1 dBc at tt, -19.0 dBc at ss_hot and -23.3 dBc at ff_cold, against -25 dBc. The lock on the late side before gave -27.4 and -27.1 dBc at tt and ff_cold (CI run of fc65305), because a late ring relaunches on its own edge and its window holds no relaunch from en.

## Where the phase step comes from

The output's rising edges over the 16 held windows of the early start were fitted by one period, and the g falls around each restart were read. The edge-by-edge deviation is a sawtooth: it drops by about 3 to 4 ps a cycle through the window and jumps back at the restart. The jump is the excess of the cycle across the restart and of the first cycle after it over the ring's own period in the window (995 to 997 ps):

| Corner | cycle across the restart | first cycle | jump of the output phase |
|---|---|---|---|
| tt | +36 ps | +24 ps | about 60 ps |
| ss_hot | +54 ps | +41 ps | about 80 ps |
| ff_cold | +40 ps | +20 ps | about 70 ps |

Only the wait itself (11 to 22 ps) is in the restart error. The rest is the gate's and the ring's answer to a relaunch from en. A held staircase at tt (held code, en's rise, the g periods per window) gives the same two excesses as a function of the restart error. Far early, after a wait of 160 ps, the cycle across the restart runs 168 ps long and the first cycle 48 ps. At -12 ps they are 38 and 23 ps, at +3 ps (late) still 28 and 19 ps, and at +77 ps 6 and 7 ps. So a window relaunched near the gate's balance point costs about 45 ps of phase however the lock is placed on the waiting side.

One cause was seen in the gate. The ring's gate has both stack orders in parallel, and in the stack with r next to g the middle node charges to about g less a threshold while the ring waits with r high. en's rise then dumps that charge into the gate's footer, which stood at 0.467 V at the relaunch against 0.323 V at every other g fall (held code 304, tt). The relaunching g fall is therefore slow, and so is the stage after it. The first cycle's length also falls as en's low time falls, in late windows too, which the footer alone does not explain. It was not traced further.

A second cause is the level from which g falls. While en is low, the en pfet pulls g up beside the r pfet, so g stands higher than the ring's own swing takes it. In a held staircase at tt (code 304, 13 ps early, schematic) g stood at 1.79 V when the relaunch began, against 1.63 V before every other g fall. Late windows showed the same 1.78 V, because en is low through most of g's rise there too, which fits the first cycle's dependence on en's low time. The extra charge reaches the footer at the relaunch and slows the tail of g's fall, and with it the s stage. A 5 pF capacitor on ictl and on nbias (ideal, in a diagnostic staircase only) left both excesses where they were at the same restart error, so the relaunch does not act through the bias lines.

## Attempts

1. The cells of commit b9a1040 (en rising in 57 to 82 ps, lock on the waiting side): -23.1, -19.0 and -23.3 dBc.
2. A gate with en next to g in both stacks, so that no middle node charges while the ring waits, was run in held staircases at tt (schematic, outside the repository, the other cells of commit b9a1040). The free-running ring slowed by about 4 %, so the lock moved from band 7 to band 6 near code 220. Near the balance point the relaunch cost less: a window 31.8 ps early ran its cycle across the restart 40.5 ps and its first cycle 25.9 ps long (53.1 and 27.9 ps with the present gate at 31.5 ps early), and a window 4.1 ps late 14.4 and 15.3 ps (28.1 and 18.7 ps at 3.3 ps late). Far early the relaunch from en came 12 ps sooner than the ring's own r edge would have. The first cycle's stretch hardly moved, and the loop, the ring's rows and the model were not run with this gate, which would move every band. It is a candidate for the repair, not a change of the cells.
3. The en pfet of the gate (XMpgen) was cut from 8 µm to 1 µm, which is enough to hold g while the ring waits, and the other 7 µm were kept as an off dummy on g and hg, so that g keeps its load and the bands their tuning. g now stands at 1.70 V at the relaunch (code 304, 14 ps early) and the footer at 0.43 V when g crosses mid-supply (0.47 V before). Held staircases at tt (schematic, band 7, trim code 16, codes 340 to 298 each held three windows, run outside the repository with the other cells of commit e0ed001) gave these excesses over the ring's own period. The first window at each code and the first three after the launch were dropped, and the figures are interpolated to the same restart error:

| Restart error | cycle across the restart, before | after | first cycle, before | after |
|---|---|---|---|---|
| 25 ps early | 49.8 ps | 38.8 ps | 27.2 ps | 22.1 ps |
| 12 ps early | 39.5 ps | 30.8 ps | 23.9 ps | 18.2 ps |
| 0 | 31.3 ps | 23.3 ps | 20.5 ps | 14.9 ps |
| 8 ps late | 27.2 ps | 19.7 ps | 18.9 ps | 13.1 ps |

At 12 ps early the relaunch thus costs 49.0 ps against 63.3 ps, and en to the g fall takes 99.5 ps against 113.1 ps. The ring's period in the held windows at code 304 moved from 996.1 to 996.9 ps (0.08 %), and the model bench's probe still places the held lock at code 302.

The loop bench (`signoff sim signoff/pll.toml loop --corner CORNER`, schematic, these cells) gave these figures, against those of the cells of commit e0ed001 in the CI run of adf0074:

| Figure | tt, before | tt, attempt 3 | ss_hot, before | ss_hot, attempt 3 | ff_cold, before | ff_cold, attempt 3 |
|---|---|---|---|---|---|---|
| spur_dbc | -23.1 dBc | -24.85 dBc | -19.0 dBc | -22.5 dBc | -23.3 dBc | -23.0 dBc |
| lock_error_ps | 11.0 ps | 18.2 ps | 22.1 ps | 26.5 ps | 20.7 ps | 26.8 ps |
| agreement_pct | 9.1 % | 18.2 % | 27.8 % | 23.5 % | 42.9 % | 5.9 % |
| f_out_mhz | 1000.00 MHz | 1000.01 MHz | 1000.00 MHz | 1000.03 MHz | 999.99 MHz | 1000.01 MHz |
| retime_margin_ps | 399 ps | 410 ps | 347 ps | 350 ps | 444 ps | 460 ps |
| power_mw | 4.53 mW | 4.53 mW | 3.90 mW | 3.90 mW | 5.33 mW | 5.33 mW |

The updates to the turn were 13 and 15 at tt against the model's 11 and 16, 12 and 13 at ss_hot against 11 and 17, and 9 and 18 at ff_cold against 9 and 17. The held windows of the early start came 5.2 to 18.5 ps early at tt, 8.7 to 26.5 ps at ss_hot and 15.9 to 26.9 ps at ff_cold. The spur improved by 1.7 dB at tt and 3.5 dB at ss_hot, and lost 0.3 dB at ff_cold, where the lock waits longest. It misses -25 dBc at every corner, and lock_error rose at every corner while staying within 30 ps. The ring bench at tt (`signoff sim signoff/pll.toml ring --corner tt`, schematic) puts 1 GHz at band 7, code 363, against code 361 with the cells of commit e0ed001. No band moved by more than 0.12 % at the fit codes, and every ring row is met. The gate is taken into the cells. The detector bench was not run with it.

The same 1 µm pfet without the dummy ran the ring 1.1 % faster (985.0 ps at code 304), and cut the relaunch by as much in the held staircases (49.4 ps at 12 ps early). The held lock then moved to code 249, and in the loop bench the early start dithered between codes 255 and 256 with errors of +11 and -36 ps, which missed lock_error (36.0 ps) and agreement (100 %) while the spur read -30.2 dBc. In its held staircase the first window after the code stepped from 258 to 255 came 54 ps later than the last of the three windows at 255, where no other code step of the run moved a first window by more than 13 ps. The DAC's carry into bit 8 therefore lengthens the window in which it happens. The steps on the late side of the held staircases (Loop: model agreement with the ring waiting at the gate) lie at codes 288 to 287, 96 to 95 and 416 to 415, each a carry into bit 5, and the staircases of the loop bench runs above again stepped 51 ps from 288 to 287 at tt, 52 ps from 96 to 95 at ss_hot and 44 ps from 416 to 415 at ff_cold. This suggests the same effect, which was not checked further.

The repair belongs to design review items F7 and F11: null the relaunch's phase step in the gate or the ring (for example keep the starved and stacked nodes from charging while the ring waits), or set the trim target from the measured output step. Of the 49 ps that a relaunch 12 ps early still costs after attempt 3, 12 ps is the wait itself. The rest goes with g's remaining 0.07 V above its own swing and with r, which stands at 1.71 V after the wait against 1.66 V in other cycles, and it was not split further. The spur row stays in `signoff/pending`.

In the CI run of commit 7052ebb, with attempt 3 and the detector's faster clock (Detector: threshold set by en's low time), the spur read -24.82, -23.59 and -23.38 dBc at tt, ss_hot and ff_cold, and the lock error 23.0, 14.1 and 26.2 ps (loop bench, schematic). The row stays in `signoff/pending` after its three attempts.

With the whole deck stepping finely at the gate and the detector's threshold at -10.6, -12.2 and -12.4 ps on its bench (Whole deck: the detector's decision at 50 steps a cycle; Detector: threshold 6 ps further out at ff_cold), the loop bench on commit 2e5da83 (schematic) read the spur at -25.64, -23.61 and -24.39 dBc at tt, ss_hot and ff_cold, the lock error at 14.7, 16.3 and 16.8 ps, and the held windows of the early start 3.8 to 14.7 ps early at tt, 5.7 to 16.3 ps at ss_hot and 6.4 to 16.8 ps at ff_cold, every one on the waiting side. The spur now meets its limit at tt, and still misses at ss_hot and ff_cold, with no new attempt on the relaunch itself. In the CI run of commit f9316f7, with the fine-step region narrowed to 0.2 to 0.66 ns, the spur read -25.60, -23.30 and -24.39 dBc and the lock error 13.7, 22.2 and 17.1 ps.
