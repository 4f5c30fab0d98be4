# Detector: threshold set by en's low time

The detector's sense amplifier precharges while en is low, and en is low only from the terminal count to the restart edge. In held whole-deck windows at ss_hot (band 4, codes 100 to 88, trim 16, 2 ps step, schematic) en stayed low for 344 to 366 ps before windows that ended near the threshold. The detector bench held en low for about 1.1 ns before its test edge, so it read a threshold that the loop never sees.

## Symptom

With the bench's r edge and en driver at ss_hot (band 4, code 50), only en's low time before the test edge was changed, by moving tcq's rise in the bench's code-16 deck (runs outside signoff, schematic, cells of commit e0ed001):

| en low before the test edge | threshold from early | threshold from late |
|---|---|---|
| about 1.1 ns (the bench as it was) | -10.4 ps | -11.5 ps |
| 700 ps | -11.9 ps | -11.8 ps |
| 370 ps | -21.3 ps | -21.0 ps |
| 250 ps | -39.9 ps | no late run read early |

The model bench's held staircase had given -21.7 ps for the whole deck at ss_hot. The bench at 370 ps matched it, and the bench as it was did not. At tt and ff_cold the same change moved the threshold by 1.4 and 0.2 ps between 350 and 700 ps.

## Cause

The sampling clock fell slowly. en's fall reached enb through a 1 um pfet that drives 5.25 um of gates, and clk fell through a 1.75 um pulldown that must also take the charge of the trim bank's units, whose nodes sit at vdd less a threshold behind their switches. At ss_hot clk was still at 0.38 V 240 ps after en fell, and at 0.15 V when en rose again 306 ps after its fall. The precharge pfets, gated by clk, started late. The sense nodes reached only 1.55 to 1.67 V, and the tail, which charges only through the reference device, 0.75 V against 0.92 V after 640 ps. A sense amplifier that starts from lower nodes and a higher clock decides sooner, so the ring had to arrive earlier to read early.

## Fix

The clock buffer's first pfet is 3 um and clk's pulldown 3.5 um, so clk falls within a few tens of ps. The first nfet went from 0.5 to 0.75 um to keep the rise, which times the sample, near its old delay. A 0.84 um pfet precharges the tail. The faster sample moved the threshold about 20 ps towards late, and a seventh always-on unit on the data path brought it back. The overrun flag's replica of the clock buffer in the restart cell follows the same widths at 0.84 of them.

Variants tried in the same decks at ss_hot (runs outside signoff, schematic, thresholds from early, en low 250, 370 and 700 ps):

| Variant | 250 ps | 370 ps | 700 ps |
|---|---|---|---|
| cells before | -39.9 | -21.3 | -11.9 |
| tail precharge alone | -14.5 | -7.5 | 1.5 |
| precharge pfets 2 to 2.5 um and tail precharge | -68.7 | 11.7 | 25.3 |
| precharge gated by en, tail precharge | -156.8 | -16.6 | -10.0 |
| faster clock fall and tail precharge | -1.7 | 2.1 | 2.2 |
| the same with seven always-on units (the cells now) | -13.3 | -9.4 | -9.1 |

With the cells now, the threshold after 350 and 700 ps of en low is -11.7 and -11.5 ps at tt and -17.2 and -17.3 ps at ff_cold. A first nfet of 0.7 um gave -7.5, -2.7 and -14.5 ps at tt, ss_hot and ff_cold, and 0.9 um -21.6, -23.6 and -23.6 ps. The corners move by different amounts with every knob tried, so ff_cold stays about 8 ps further on the waiting side than ss_hot.

## Bench

The detector bench now drops en 350 ps before the test edge at the pin. A driver run measures en's fall delay after tcq and places tcq by it, as it places refb by en's rise delay, and the bench fails if the last driver run leaves en low for more than 5 ps away from 350 ps. It reports the low time as en_low_ps.

## Step size of the whole deck

The held windows above were also run with the whole deck's default largest step (20 ps) and the same codes. The windows then ran 24 ps (ff_cold) to 31 to 38 ps (ss_hot) longer than with a 2 ps step, so a given code gave a restart error that much later. The decisions about the threshold agreed within the resolution of those runs (at ff_cold early at -26.8 ps and late at -14.0 ps with 2 ps, early at -27.1 ps and late at -17.6 ps with 20 ps). The model and loop benches then kept the default step. The decisions at ff_cold quoted here were later found to depend on the step as well; the whole deck now steps finely at the gate (Whole deck: the detector's decision at 50 steps a cycle).

## Results in the whole deck

The model bench's held staircases with these cells (`signoff sim signoff/pll.toml model`, commit 5dec7d7, schematic) put the whole deck's threshold at -5.59, -8.78 and -22.58 ps at tt, ss_hot and ff_cold, against the detector bench's -11.02, -8.82 and -16.26 ps. One code step is 4.4, 3.9 and 3.0 ps there. The two agreed at ss_hot. At tt and ff_cold they parted by 5.4 and 6.3 ps, but the staircase's early stairs were then two codes apart, and the closest early and late windows lay 4.6 ps (tt) and 10.6 ps (ff_cold) apart.

The early stairs are now one code apart near the threshold, and the restart gate's en pfet is 1 µm (Loop: restart spur with the ring waiting at the gate, attempt 3), which speeds en's rise by 8 to 10 ps. With both (commit 7052ebb, the same bench runs one corner at a time):

| Corner | detector bench | whole deck | closest early windows | closest late windows |
|---|---|---|---|---|
| tt | -13.26 ps | -2.28 ps | -18.3, -7.2 and -4.6 ps | -14.1 ps (after an early window), 0.1 ps |
| ss_hot | -11.86 ps | -12.67 ps | -15.9 ps | -9.4 ps |
| ff_cold | -18.06 ps | -7.74 ps | -9.8 ps | -5.7 ps |

The two agree within one code step at ss_hot only. At tt the whole deck's decisions are not a function of the restart error alone: a window 14.1 ps early read late after an early window, while windows 7.2 and 4.6 ps early read early. On the commit before, a window 6.5 ps early read late after an early window and one 1.9 ps early read early after a late one. The bench reads no dependence on the decision before (hysteresis -0.02 to -0.05 ps). At ff_cold the whole deck moved by 15 ps with the narrower en pfet, and the bench by 1.8 ps.

The bench replays r from an ideal source, so the charge that g's fall couples back onto r through the gate's r devices, and the halt of the window before (design review item F11), reach the detector in the whole deck and not on the bench. These were not measured apart. The next step is a bench whose ring runs and arrives at the gate itself, with en swept against it.

At the slow cold crossing (ss, 1.71 V, -40 °C, high R and C, band 1) a held staircase of codes 259 to 193 (whole deck, cells of commit 5dec7d7, default step, two-code early stairs, run outside signoff with the model bench's deck functions) read early down to -16.8 ps and late from -12.9 ps, so the threshold lies at -14.8 ± 3.9 ps. The last clean window ran 164.1 ps late and the first flagged one 202.8 ps, so the flag sets 198 ps beyond the threshold there, against 102 ps with the cells before.

With the cells of commit 7052ebb the same staircase (codes 259 to 185, one code a window below 231) read early down to -8.7 ps and late from 4.5 ps. The window after the 19-code move at its start read late at -0.35 ps, so the threshold lies at -4.5 ± 8.3 ps there. The last clean window ran 166.1 ps late and the first flagged one 209.7 ps, so the flag sets 192 ps beyond the threshold.

## Held codes near the threshold

To see whether the whole deck's decision follows the restart error alone, codes near the threshold were held for three windows each (whole deck, default step, cells of commit 7052ebb, run outside signoff with the model bench's deck functions, the first two windows after the launch dropped):

| Corner | code | windows (restart error, decision) |
|---|---|---|
| tt | 305 | -18.3 e, -16.3 e, -17.1 e |
| tt | 304 | -14.0 l, -11.9 l, -11.4 l |
| tt | 303 | -6.6 e, -7.7 e, -7.5 e |
| tt | 302 | -4.3 e, -2.1 l, -2.4 l |
| ff_cold | 432 | -24.4 e, -22.4 e, -23.0 e |
| ff_cold | 431 | -16.1 l, -17.5 e, -18.5 e |
| ff_cold | 430 | -14.3 e, -13.3 l, -13.1 l |
| ff_cold | 429 | -11.6 e, -7.7 l, -8.0 l |

At tt every window at code 304 read late at -11.4 to -14.0 ps, and every one at code 303 early at -6.6 to -7.7 ps, so the threshold there moves by at least 7 ps with one code (fine code 16 against 15). At ff_cold the first window after each one-code move read the other way from the two after it, so the decision there also depends on the move before. The detector bench holds ictl and r fixed and sees neither. The staircase's single threshold was therefore a cut through this spread, which is why deck_threshold read -2.28 ps at tt. The cause was not the DAC's state but the deck's 20 ps step: with fine steps at the gate the same held codes read early and late in order of restart error at every corner, and the whole deck agrees with the detector bench within one code step (Whole deck: the detector's decision at 50 steps a cycle).
