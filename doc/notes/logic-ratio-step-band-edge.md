# A ratio step from 1000 to 950 MHz that leaves the band

## Failure

At tt the band search kept band 7 for 1 GHz, and a ratio write from 20 to 19 after that start-up ran the whole search again (about 120 µs) instead of relocking in the band. The model bench's search on the whole deck's freerun tuning (`signoff sim signoff/pll.toml model --corner tt`, schematic) read these counts at M = 20:

| Band | Code 102 | Code 921 | Margin around 128 | Holds 950 MHz (121.6 counts) |
|---|---|---|---|---|
| 7 | 122 | 144 | 6 | no |
| 8 | 112 | 133 | 5 | yes |

The search kept band 7 for its wider margin, and the ratio write's in-band test (122 × 20 against at most 128 × 19) sent the step to a full search. relock_start read 119.68 µs, the search's time alone, against at most 2 µs. The relock row passed, because it runs in the measured band that holds both targets nearest its middle, band 8, and not in the band that the start-up keeps.

## Cause

The search chose between the two bracketing bands by the margin around the target alone. Nothing in it kept room for a ratio step, and the in-band test knows a band only between codes 102 and 921, so a step that band 7 could make below code 102 (near code 85) still searched. The logic bench missed it, because its in-band ratio steps ran on a plant scaled to 0.97, where band 3 holds both targets near mid code. That scale was chosen after the typical plant, whose band 3 also reads 122 at code 102, ran a search on this step.

## Fix

Of two bracketing bands that hold the target, the search now keeps the one whose counts also bracket the targets of more of the neighbouring ratios M − 1 and M + 1 within 10 to 20, and between equals the one with the wider margin (`rtl/pll_seq.sv`, `model/loop.py`). The ratio write uses the same counts, so a band kept for a step of one always passes the in-band test for it. At tt the search now keeps band 8, and relock_start reads 1.08 µs, the same as the relock row in that band (`signoff sim signoff/pll.toml model --corner tt`, schematic). The logic bench's ratio_step_after_start runs the same step on the typical plant scaled to 1.01, where band 3 ends 0.6 % above 950 MHz. On the logic of the previous band choice it kept band 3 and ran a search (6 failed checks), and on the new logic it keeps band 4 and relocks in 1.47 µs.

## What the band choice gives up

A band kept for the room of a step can hold the target near one end of its span. The typical plant now locks 1 GHz in band 4 near code 800, not in band 3 near code 381. From there a ring 12 % slower needs band 2, two bands away and not measured, so the logic bench's drift_hop searches again, and the TRACK gear of loss_at_rail_and_relock does not bring the code to 0 within its run of 40. Both stay as listed misses with these failed checks (`signoff sim signoff/pll.toml logic --corner tt`, model plant):

| Case | Failed checks |
|---|---|
| drift_hop | no lock within 10 µs of the hop, a band search after it, the final band not the faster neighbour |
| loss_at_rail_and_relock | code not at 0 before the loss (384 to 320), 38 early windows read before ACQUIRE against 40 to 42, restart error 15.2 ps rms after the relock against 15 |

drift_hop_mid_band runs the same 12 % drift at 0.97 × typical, where the search keeps band 3 with 1 GHz near mid code, and hops once without a search. fastest_band moved from 0.78 to 0.76 × typical, because at 0.78 band 1 holds both 1000 and 950 MHz and is now kept, and the case is about band 0.
