# Loop bench: the late start needs more updates

`.ci/run` on a clean clone of commit 6412160 (schematic) gave loop.agreement_pct 60 % at tt and 28.6 % at ff_cold, against the limit of 20 %. The run before, on commit edd8cc2, gave 10 % and 14.3 %.

| Run | Corner | Updates, early start | Updates, late start | Model, early | Model, late |
|---|---|---|---|---|---|
| edd8cc2 | tt | 17 | 11 | 16 | 10 |
| 6412160 | tt | 16 | 16 | 15 | 10 |
| edd8cc2 | ff_cold | 11 | 18 | 11 | 21 |
| 6412160 | ff_cold | 13 | 18 | 11 | 14 |

At tt the early start still agrees with the model, and the late start on transistors needs six more updates than before. Two cell changes came between the runs. The counter registers its terminal flag one cycle ahead (Divider: terminal count too late for the faster ring). The restart cell flags an overrun only when en was low too briefly for the detector's precharge (Restart: overrun flag in the ss_hot staircase). The late start begins 14 codes (60 ps) late, and its first windows carry their lateness on, so the overrun flag may now void some of them, which the logic then does not count as updates. The model bench at tt on the present cells reads the overrun threshold at 136.75 ps (`signoff sim signoff/pll.toml model --corner tt`, commit 4f897d2, whose cells are those of 6412160). Neither change has been run alone in the loop bench, so the cause is not known yet. The row stays in `signoff/pending` with these figures.
