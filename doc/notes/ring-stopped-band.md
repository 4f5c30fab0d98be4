# Ring bench: a band where the ring stops

The band-order fault (`tests/faults/ring_band_order.patch`) swaps the capacitors of band bits 3 and 4, so bit 3's 2 µm switch carries the 16-unit capacitor. Under it, the ring bench at tt and ff_cold gave overlap_pct -14.4 and -37.9 %, but at ss_hot it stopped with "bands 8 to 15 too slow to measure" (`.ci/run` on a clean clone of commit edd8cc2), so band_overlap read as an error there and signoff did not count the fault as caught.

## Cause

The ring had not slowed down. It had stopped. In band 8 at code 0 (the sweep's second attempt, three times the estimated period, 82.5 ns) r made one edge after en rose and then settled at 0.764 V for the rest of the run, and 27 of the 32 sweep points of bands 8 to 15 did the same. No longer run would have given the bench its edges, and the bench had no way to tell a stopped ring from a slow one. Why a 16-unit capacitor behind the 2 µm switch stops the ring at ss_hot was not studied, since the nominal bank puts it behind a 4 µm switch.

## Fix

The sweep now looks again at every point that still lacks edges after its second attempt. If r crosses mid-supply nowhere in the second half of that run and moves by less than 5 % of vdd over its last quarter, the ring has stopped, and the point is swept as 0 Hz and named in the log. A point that still swings fails the bench as before. The tuning figures (f_low_mhz, f_high_mhz, overlap_pct, the DAC steps and band_step_max) are taken over the bands whose ring runs at every fit code, and the bench prints ring.stopped_points, which the project row ring_runs holds at 0. The loop's operating point likewise fits only bands that run.

## Result

`signoff sim signoff/pll.toml ring --corner ss_hot` on a copy with the fault applied (schematic):

| Figure | Value | Row |
|---|---|---|
| ring.overlap_pct | -61.71 % | band_overlap, missed |
| ring.stopped_points | 27 | ring_runs, missed |
| ring.band_step_max | 1.381 | band_step, missed |
| ring.step_max_ps | 6.08 ps | dac_step_max, missed |
| ring.f_low_mhz, ring.f_high_mhz | 271.9, 1387.7 MHz | met |

The run took 300 s. With the fault, bands 7 and 16 become neighbours in the overlap, and the pair 23 and 24, whose capacitance differs by 9 units instead of 1, leaves the largest gap.

The same bench at ss_hot on the present cells, without the fault, gave stopped_points 0 and the figures it gave before the change (overlap_pct 50.62 %, step_min_ps 2.36, step_max_ps 5.58, band_step_max 1.121, drift_ps 0.28), in 266 s.
