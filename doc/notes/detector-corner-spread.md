# Detector: threshold 6 ps further out at ff_cold

## Symptom

With the fast clock fall and the seven always-on units of 0.8 um (cells of commit 7052ebb), the detector bench put the threshold at -13.26, -11.86 and -18.06 ps at tt, ss_hot and ff_cold (CI run of 7052ebb, schematic), so detector_threshold missed at ff_cold against -15 to -3 ps. Every knob tried before moved the corners by different amounts and left ff_cold 6 to 8 ps further on the waiting side than ss_hot (Detector: threshold set by en's low time). A uniform shift of the always-on load could not meet both ends: ff_cold needed at least 3 ps towards late, and the whole deck at tt and ss_hot, about 1 to 2.5 ps later than the bench, must stay at -6 ps or earlier.

## Cause

The threshold is the data path's delay (r through the replica gate and the loaded xd) against the clock path's (en through enb to clk). The always-on units on xd sit behind nfet switches whose gates are at vdd, and the trim bank's units on clk behind the same switches, so both loads scale with the corner alike. The clock buffer's first nfet, which pulls enb down when en rises and so times the sample, is the one stage whose delay moves by different amounts at the corners: widening it from 0.7 to 0.9 um had moved the threshold by 14, 21 and 9 ps at tt, ss_hot and ff_cold (same note). A sooner sample moves ss_hot furthest to the waiting side and ff_cold least, which narrows the spread, and lighter data units then move all three corners back alike.

## Fix

The first nfet of the clock buffer is 0.85 um (0.75 before) and the seven always-on units are 0.57 um wide (0.8 before). The restart cell's precharge replica follows at 0.84 of the widths (0.71 um). In the detector bench's middle deck at 350 ps of en low (runs outside signoff, schematic, cells of this change):

| Variant | tt | ss_hot | ff_cold |
|---|---|---|---|
| cells before | -13.26 ps | -11.30 ps | -18.41 ps |
| units 0.7 um | -9.31 ps | -7.12 ps | -13.91 ps |
| units 0.7 um, first nfet 0.8 um | -12.92 ps | -12.66 ps | -16.57 ps |
| units 0.6 um, first nfet 0.8 um | -8.79 ps | -8.49 ps | -12.08 ps |
| units 0.55 um, first nfet 0.85 um | -9.95 ps | -11.38 ps | -11.73 ps |
| units 0.5 um, first nfet 0.85 um | -8.07 ps | -9.67 ps | -9.86 ps |
| units 0.57 um, first nfet 0.85 um (the cells now) | -10.70 ps | -11.95 ps | -12.85 ps |
| small unit's switch off, its cap removed | -8.75 ps | -5.98 ps | -13.91 ps |

The corners now lie within 2.2 ps of each other, against 7.1 ps before.

This is the third recorded attempt at detector_threshold; the first two (the bench's en driver, and the fast clock fall with the tail precharge) are in Detector bench: en from the restart cell's driver and Detector: threshold set by en's low time. In the CI run of commit f9316f7 (detector bench, schematic) the threshold read -10.63, -12.24 and -12.44 ps, met at every corner, with trim steps of 3.915, 3.98 and 3.05 ps and decisions 507, 699 and 380 ps after en.
