# Restart: en's edge and the detector's threshold

The loop settles where the detector flips, and the detector flips where the ring's r edge and en's edge reach it at a fixed offset. The ring gate sees the same en. Before this change en rose in 150 to 250 ps (10 to 90 %), and the gate and the detector's clock buffer trip at different levels of so slow an edge, so the whole deck's threshold lay 13 to 20 ps on the late side at tt and ss_hot while the detector bench, which drove en with a 62.5 ps ramp, read -9.85 and -11.4 ps (design review item F13). A lock on the late side carries about two thirds of its lateness into the next window, and at ss_hot the late threshold met the overrun flag's onset (F8).

## Design

en now rises in 57 to 82 ps at every corner, so the threshold no longer depends on how the edge is shaped.

| Part | Before | Now |
|---|---|---|
| en driver (restart_drive) | NAND2, pfets 2 µm, nfets 2.5 µm | NAND2, holdb pfet 8 µm, tcq pfet 1 µm, nfets 3 µm |
| hold gate | NOR3 of req, freerun, calphase | NOR4 with start beside them (restart_hold), start nfet 2.5 µm |
| detector precharge pfets | 0.42 µm on every node | 1 µm on the sense nodes, 0.84 µm on da and db |
| flag replica | precharge pfet 0.42 µm, 7 pairs of gates on pr | precharge pfet 1 µm, 8 pairs |

Only the holdb pfet is wide. It carries en's rising edge, which clocks the decision. The tcq pfet only keeps en high through the window, so tcq's load and the r falling to en falling path stay as they were. start now lowers holdb itself. The request still holds en as long as before (start holds the request too), but en no longer waits for the request latch and its inverter, so the restart edge raises en 210 to 300 ps sooner.

The en rise that the request's clear used to slow (F9) now comes from the holdb pfet alone in every window, so the clear's fight with the retime flop's output pfet in a late window no longer sets en's edge. The flop is unchanged.

## Held staircases

Each figure comes from a held staircase of the whole deck as the model bench writes it (`benches/common.py` whole_deck, each code held for a window and the first two windows after the launch dropped), run outside the repository with a code schedule of its own on the schematic. The cells before are those of commit e30fbd9, the cells now those of commit b9a1040. Threshold and onset are in restart error (r minus en at the gate, at mid-supply), taken as the model bench takes them (`model/windows.py`).

| Corner | en rise 10-90 % | restart edge to en | r fall to en fall | threshold | flag onset |
|---|---|---|---|---|---|
| tt, before | 200 ps | 465 ps | 201 ps | +13.5 ps | 141 ps |
| tt, now | 67 ps | 254 ps | 194 ps | -12.3 ps | beyond 183 ps |
| ss_hot, before | 247 ps | 630 ps | 239 ps | none (every clean window called early) | 28 ps |
| ss_hot, now | 82 ps | 334 ps | 230 ps | -16.4 ps | 93 ps |
| ff_cold, now | 57 ps | 198 ps | 167 ps | -23.2 ps | 307 ps |
| ss, 1.71 V, -40 °C, now | 77 ps | 343 ps | 249 ps | -11.5 ps | 90 ps |

The last row is the slow cold crossing (high R and C), in band 1 about code 213, where the flag's onset lies 102 ps beyond the threshold. The model bench's own staircases of the same cells (`signoff sim signoff/pll.toml model`, commit 24d754c) give thresholds of -11.2, -21.7 and -23.1 ps and margins of 224, 138 and 327 ps at tt, ss_hot and ff_cold, and the rows deck_threshold (at most -6 ps) and flag_margin (at least 20 ps) hold them.

`make flag-crossing` runs the same staircase alone at the crossing (`benches/flag.toml`, ss_hot taken to -40 °C). On commit 24d754c its probe put the held lock at code 217, but its early stairs at codes 225 to 219 came 12 to 80 ps late, so the only early windows it held were the far-early ones and the threshold that it printed (-78.2 ps) is the midpoint of a 180 ps gap, not a figure. The staircase placed by hand in the table above is the crossing's figure. The probe's step there (3.94 ps a code from the free-running tuning) is about half of what the held windows moved (7.3 ps a code over codes 259 to 225).

## Trials

A NAND2 followed by two inverters (3 and 8 µm pfets) raised en in 59 to 76 ps but added 59 ps at tt and 72 ps at ss_hot to the r falling to en falling path (260 and 311 ps). en's dip at lock shrank by as much, and at ss_hot a window 75.5 ps early was flagged as an overrun. The wide holdb pfet keeps that path one gate long.

With en's new edge the replica flagged a window 14.6 ps early at ss_hot, with en low for 380 ps. A short deck of the detector and the replica (schematic, outside the repository: en from restart_drive into 16 fF, the latch first set to one decision, then an en dip swept in 10 ps steps with r 60 to 80 ps on the other side of the threshold) gave these dips, the detector's need being the shortest dip after which it decided right from either old decision:

| Corner | detector need | replica before | replica, 0.42 µm pfets and 8 pairs | detector need, 1 µm pfets | replica, 1 µm pfet and 8 pairs |
|---|---|---|---|---|---|
| tt | 228 ps | 278 ps | not run | 168 ps | about 188 ps |
| ss_hot | 283 ps | 353 ps | not run | 203 ps | about 236 ps |
| ff_cold | 185 ps | 215 ps | not run | 145 ps | about 165 ps |
| ss, 1.71 V, -40 °C | 297 ps | 368 ps | not run | 207 ps | about 247 ps |

The replica's figures with 8 pairs are read between runs with 6 pairs (178, 223, 155 and 227 ps) and 12 pairs (208, 263, 185 and 287 ps). The crossing needs the longest dip of all, because the detector's precharge through its 0.42 µm pfets slows more in the cold than the en dip does, so the wider precharge pfets were needed there and not only a lighter replica.
