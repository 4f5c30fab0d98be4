# Settling check of the loop bench

In a run of `.ci/run` on a clean clone the loop bench finished at ss_hot and printed lock_error_ps = 56.4, spur_dbc = −22.1 and updates_early = 2 (schematic, band 0, calibrated code 26, presets 45 and 7). The trace shows a loop that never settled. The first two windows of the early start came in late (41 and 25 ps) while the ring started, so the code rose to 48, and from there it fell by one code in every window to code 1 at the end of the run, chasing the band-plate drift (ring-bank-drift.md) down the bottom of band 0. The errors of the 16 held windows ran from −56 to −15 ps, all on the early side.

The bench counted updates to the first change of direction, which here was the start-up one, and its only settling test was that this count plus 4 came before the held windows. Both figures were therefore reported from a loop that was still slewing.

The bench now counts the updates up to the first move against the preset's direction that follows a move along it (`updates_to_turn`, down from the early preset and up from the late one), and the held windows must move the code both up and down (`dithers`). Otherwise the bench fails and names the cause. Read again with these rules, the same ss_hot data fail with "the code never turns", and the tt run of `signoff sim signoff/pll.toml loop --corner tt` gives the same figures as before (27 and 17 updates, lock error 12.7 ps).

At ss_hot the code for 1 GHz lies near the bottom of band 0, the fastest band, and the drift takes it lower during the run, so a longer run alone may end at code 0. The loop at ss_hot stays open in `signoff/pending`.
