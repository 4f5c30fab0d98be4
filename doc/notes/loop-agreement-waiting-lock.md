# Loop: model agreement with the ring waiting at the gate

The loop bench (`signoff sim signoff/pll.toml loop`, commit 24d754c, schematic) now runs at every corner. Its agreement of update counts with the model is 9.1 % at tt, 27.8 % at ss_hot and 42.9 % at ff_cold, against 20 %.

| Corner | transistors, early and late start | model, early and late start | agreement |
|---|---|---|---|
| tt | 12, 14 | 11, 15 | 9.1 % |
| ss_hot | 12, 13 | 10, 18 | 27.8 % |
| ff_cold | 10, 16 | 7, 19 | 42.9 % |

The early starts agree within 2 or 3 updates. The late starts part in their first windows. At ss_hot the transistors ran 37.9, 62.4, 68.4, 36.6 and 46.3 ps late and then fell about 7 ps a window, while the model ran 56.1, 102.1, 85.7 and 81.2 ps late and fell about 3.3 ps a window, so it turned 5 windows later.

## Late side of the held staircase

The model takes its carry c(x) from the held staircase, and every corner's staircase holds a step on its late side:

| Corner | codes | restart error | en low |
|---|---|---|---|
| tt | 288, 287 | 109.9, 157.1 ps | 293, 246 ps |
| ss_hot | 96, 95 | 54.9, 104.8 ps | 293, 244 ps |
| ff_cold | 416, 415 | 74.1, 115.6 ps | 373, 332 ps |

One code moves the window end by about 4.5 ps, so each step holds about 40 ps that the code does not explain. At tt the window that ends at the step (it starts 110 ps late) runs its second to fourth cycles 24, 9 and 7 ps long. Windows starting later than that run as evenly as those before it. The window that ends 105 ps late at ss_hot is followed by three windows of 97 to 102 ps, so c(x) there is almost flat from 55 to 110 ps.

The loop's late start begins 60 ps late, so it meets that region in its first windows. There the transistors' errors (62.4, 68.4 and then 36.6 ps at ss_hot) do not follow the staircase's c(x), which holds the step as a function of the error, and the model does. The first reading put the long cycles down to the state that the late window leaves (en low for about 245 ps). The trace below shows that they come from the DAC instead.

## The step is a coarse carry of the DAC

Every step lies where the staircase's code crosses a coarse carry of the DAC: 288 to 287, 96 to 95 and 416 to 415 are each a move from fine code 0 to fine code 31. There every fine switch turns at once. Their gate charge lifts ictl by about 7 mV for about 2 ns, which starves the ring in the cycles that follow the move, because the staircase sets its code 1.5 ns after the restart edge. A move up across a carry turns the fine switches off, pulls ictl down and runs the window short.

The held staircase at ss_hot was run again with the internal nodes saved (band 4, the cells of commit e0ed001, schematic). That run came out 6 to 13 ps later than the bench's own throughout, and its code 95 window overran, but the step is the same:

| Move into the window | cycles 2, 3 and 4 | peak of ictl in the first 4 ns |
|---|---|---|
| 97 to 96, starting 58.6 ps late | 1001.5, 999.9, 1002.2 ps | 1.130 V |
| 96 to 95, starting 67.7 ps late | 1022.8, 1009.2, 1006.5 ps | 1.137 V |

A second run held codes far early at ss_hot, where the ring waits at the gate and en stays low for about 437 ps, and moved across the carry at 128 both ways (schematic, the same cells). The kick is the window's error less that of the window before it at the old code, less the code's own move of about 4.6 ps:

| Move into the window | cycles 2, 3 and 4 | restart error, before and after | kick |
|---|---|---|---|
| 128 to 128 | 995.7, 992.6, 994.8 ps | -89.7, -89.9 ps | none |
| 128 to 127 | 1020.2, 1005.9, 1000.9 ps | -89.9, -37.1 ps | 48.7 ps |
| 127 to 128 | 983.1, 990.9, 995.1 ps | -83.6, -104.5 ps | -16.3 ps |

The long cycles therefore follow the move and not the time en was low. The late windows after the step, whose en stayed low for 238 to 252 ps at ss_hot (codes 94 to 91) and 254 to 327 ps at ff_cold (codes 414 to 409), have no step of their own: their points of c(x) move by at most 3 ps from one to the next.

The loop moves its code on the mid-window reference edge, so a kick falls in the window in which the code moves. The late start at ss_hot begins at code 94 and moves up across the same carry (95 to 96) in its third window, which is why the transistors fell from 68.4 to 36.6 ps there, where the model, with the staircase's step in c(x), stayed late.

## Plant with the carry

The model now reads the carry in two places.

| Where | What |
|---|---|
| `carry_table` in `model/windows.py` | A window whose code crossed a coarse carry starts no pair of c(x), so the staircase's step no longer enters c(x). |
| `probe_lock` in `benches/model.py` | After its five windows the probe moves to the next coarse carry above its code and holds 3 windows at it, 3 below it and 2 at it again, all far early. `carry_kicks` reads the kick down and the kick up from those windows. |
| `Plant` in `model/plant.py` | A window whose code crossed a coarse carry runs the kick longer, the kick down or the kick up by the way it moved. |

The probe takes 13 windows in place of 5. The kicks are printed in the bench's log and kept in `loop.json` with the ring's tuning, so you can run the model again from that file.

| Corner | carry | kick down | kick up |
|---|---|---|---|
| ss_hot | 160 | 37.7 ps | -24.3 ps |
| ff_cold | 480 | 28.1 ps | -19.8 ps |

These are from the loop bench on commit 7175b33 (schematic).

## Attempts

1. The cells of commit 24d754c, with c(x) read end to end from the held staircase: 9.1 % at tt, 27.8 % at ss_hot and 42.9 % at ff_cold (loop bench, schematic, table above).
2. The staircase's windows across a coarse carry were left out of c(x) (model only, commit 30983c5). The loop bench at ss_hot on that commit (schematic) gave 12 and 13 updates against the model's 10 and 14, so agreement_pct fell from 27.8 % to 20.0 %. The model's late start now ran 56.1, 62.4, 61.4 and 56.2 ps late in its first windows and turned one window after the transistors. At ff_cold the model was run again without the kicks from the `loop.json` of attempt 3's run (model): 10 and 16 against 7 and 19, 42.9 % as before. Taken into the design.
3. The plant carries the kick of a move across a coarse carry, read from the probe run (model only, commit 7175b33). The loop bench on that commit (schematic) gave 12 and 13 against 10 and 14 at ss_hot (20.0 %) and 10 and 16 against 7 and 19 at ff_cold (42.9 %), so no count moved. The late starts now follow the transistors through the carry: at ss_hot the window in which the code crosses 95 to 96 ends 38.2 ps late in the model and 36.6 ps in the transistors (62.4 ps in attempt 2), and at ff_cold the one across 415 to 416 ends 76.6 ps late against 67.1 ps (96.4 ps). At tt the loop bench on the same commit gave 12 and 14 against 11 and 15 (9.1 %, as before), with kicks of 32.3 and -23.8 ps at the carry at 352. The model bench on the same commit (schematic) met every row at ss_hot and ff_cold, and relock came to 1.08 and 1.14 µs. The longer probe added about 10 CPU-seconds at ss_hot. Taken into the design.

## What is left

After the carry the counts still part by 1 to 3 updates, for two reasons that the staircase does not hold.

The loop deck's windows end earlier than those of the whole deck with its code bits from sources. A whole deck that replayed the code sequence of the early start at ss_hot from attempt 3's run (schematic) ended its windows at codes 117 to 108 7 to 11 ps later than the loop deck (-53.0, -46.5, -42.9 and -40.0 ps against -60.1, -55.8, -51.3 and -49.5 ps for the first four). The model lies between them: after its first window it ends about 3 ps later than the loop deck at ss_hot and 7 to 9 ps later at ff_cold. The DAC's history is not the cause. A whole deck that started at code 512 and moved to 120 before the launch ended its settled windows only 1.6 ps earlier than one that started at 120, and one that moved from 145 to 120 settled within two windows. Nor is the band's: a replay that started at band 16 and moved to band 4 before the launch, as the loop deck does, ended every window from the fifth on within 0.1 ps of the replay that started at band 4. Nor is rst's release at 72 ns: a replay with rst released there, and every code move shifted with it, ended every window within 0.1 ps of the first replay. The logic and its output cells (`cells/ctrl_io.spice`) are what remains between the two decks, and what in them shortens the loop deck's windows is not yet known.

The loop deck's detector flips about 6 ps nearer zero than the staircase reads. Its decisions flip between -18.0 and -14.4 ps at ss_hot and near -16 ps at ff_cold (a window 16.6 ps early was called late and a later one 14.2 ps early early), from the early and the late side alike, while the staircase puts the threshold at -21.7 and -23.1 ps. The staircase's early stairs are 2 codes apart near the threshold, so its cut is only known to within about 9 ps (a window 26.3 ps early was called early and one 17.2 ps early late at ss_hot). With the threshold set to -16 ps, the model's counts came to 11 and 13 at ss_hot and 9 and 17 at ff_cold, so agreement_pct would be 9.1 % and 11.1 % (model, run again from the `loop.json` of attempt 3's runs). At tt the staircase's threshold (-11.2 ps) already serves, and -16 ps there gave 20 %. Early stairs of one code near the threshold would read it about twice as finely, but the loop deck's earlier windows may hold part of the same offset.

The kick itself belongs to the DAC, whose fine switches turn together at every coarse carry. Dummy switches on ictl driven by the complements of the fine bits would cancel most of the gate charge. Neither the DAC nor the restart cell and ring was changed in these attempts.

The row stayed in `signoff/pending` after these attempts.

In the CI run of commit 7052ebb, with the model bench's early stairs one code apart near the threshold, the restart gate's 1 µm en pfet and the detector's faster clock, the transistors needed 11 and 14 updates at tt against the model's 13 and 14, 14 and 11 at ss_hot against 13 and 12, and 9 and 18 at ff_cold against 9 and 17 (loop bench, schematic). agreement_pct came to 15.4, 8.3 and 5.9 %, so the row is met at every corner and its entry left `signoff/pending`.
