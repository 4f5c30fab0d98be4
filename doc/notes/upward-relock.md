# Upward relock: the late side carries

## Symptom

The model bench's relock from 950 to 1000 MHz in one band, with the ring starting 5 % slow, held no lock within 1000 windows at tt (model bench at tt, `signoff sim`, cells of commit 302ea71, band 8 from code 468). The quiet clean-clone CI run of commit 4aa586f read 2.02 µs at ss_hot and 3.46 µs at ff_cold, with the carried error reaching 13.6 ns. The relock down, 1000 to 950 MHz, takes 1.12 to 1.20 µs at every corner.

## Cause

A ring slower than the reference never halts: each restart edge finds en still high, the request masks the terminal count, and the counter reloads itself at its own terminal count, so every window starts where the last one ended and the lateness adds up window after window. The logic sees only overruns, counted late, and climbs in ACQUIRE's gear of 16 codes. When the code has reached what the slower ring needs, the carried lateness is several ns, and it drains only at the rate that the code has passed that point, so the code must run far past it and come back (design review item F12). The model carries the lateness as the circuit does: x(k+1) = max(0, x(k)) + c(x(k)) + L(code).

## The model's own fault past the staircase

In the CI run of commit 81246f2 the row read 20 µs (no lock) at tt and ff_cold and 3.6 µs at ss_hot, and at tt and ff_cold the log gave the carried error as 1.7e46 and 1.7e31 s. The plant extended c(x) along its last slope past the staircase's late end, on the reasoning that c keeps falling with lateness. At tt the staircase's last two points (196.6 ps, -53.9 ps and 235.1 ps, -48.1 ps) rise with a slope of +0.15, so a window far past the table carried 1.15 times its error into the next and the error grew 15 % a window without bound. Beyond the overrun threshold the window does not halt and the gate plays no part in what it carries, so nothing in the circuit makes a late ring's lateness grow by a fixed share of itself. The plant now extends c along its last slope only up to the overrun threshold and holds it beyond (model/plant.py, tests/test_plant.py); relock, the wait and the loop bench's starts stay within the table and are not changed. The figures of the row with that mend are in signoff/pending.

## Row

`relock_up` (model.relock_up_us, at most 2 µs, the same limit as relock) is a project row of signoff/pll.toml from this commit. A jitter seed whose relock holds no lock within 1000 windows counts as 20 µs and sets relock_up_beyond, so the figure is a lower bound then. The row stands on signoff/pending until the fix below is built.

## What the model says of the fixes

A scratch study subclassed the model's Plant and Logic and ran them on the typical plant of tests/cases/plant_typical.json (jitter as typed there, five seeds; run outside the benches, script not kept):

| Plant | Logic | Upward relock, band 3 | Band 4 | Largest carried error |
|---|---|---|---|---|
| as now | as now | 2.80 to 2.96 µs | 2.64 to 2.68 µs | 9.6 and 10.2 ns |
| an overrun's restart edge reloads the counter | as now | 1.30 to 1.52 µs | 1.26 to 1.58 µs | 2.0 ns |

With the reload, a window after an overrun starts on the ring's first g fall after the restart edge (modelled as a uniform phase within one period), so the lateness no longer adds up, and the relock up takes about as long as the relock down. A gear in TRACK does not change the upward relock, which runs in ACQUIRE.

For a one-sided early error of 400 ps in TRACK (the +50 mV supply step's case; preset 105 and 113 codes above lock in bands 3 and 4), the present logic turns after 75 windows. A gear that doubles the step after each run of 4 equal decisions (at most 16 to 64 codes) turns it after 10 to 14 windows, but:

- with the gear rising on late runs too (five variants of the run length, the fall at a sign change and the largest step, on the present plant), the carried lateness made it cycle at 100 to 330 ps rms in nine of the ten cases;
- with the gear rising on early runs alone, the overshoot into the late side leaves a carried error that then drains at one code a window, and the error stays within 30 ps only after 32 to 199 windows (one case not within 200), against 80 to 88 for the present logic, with or without the reload.

A second variant stepped back by half the last geared step at the first sign change and then went on at one code (largest step 16, 32 or 64, rising after runs of 3 or 4 early decisions; presets 60, 200 and 400 ps early; two seeds; both plants). It turns sooner (8 to 15 windows) but is worse: the runs of 3 or 4 early decisions that the waiting lock makes under window jitter set the gear off at lock, and the loop is thrown 600 to 4000 ps late, so that even from 60 ps early the error stayed within 30 ps only after 194 to 296 windows, or not within 300, against 7 and 8 windows for the present logic, with a tail of 11 to 140 ps rms.

So a gear alone is no fix: the overshoot's lateness must not carry, or the gear must stop short of lock by what the code step has already taken, and it must not rise on the runs that the lock itself makes (longer than LOCK_RUN, 8, would keep it off at lock, at the cost of 8 windows before it rises). The counter reload on an overrun is the circuit change to build first (restart request reloads the counter, as the design review's fix of F4 also asks), then a gear bounded by the measured run.

## Logic bench

The cocotb bench runs the same step through the model plant (case ratio_step_up_within_band): a cold start at M = 20 on the typical plant at 0.97 of its speed locks in band 3, a write of 19 relocks there, and a write of 20 then relocks in 3.15 µs against 2 (`signoff sim signoff/pll.toml logic --corner tt`, Icarus and cocotb). Its plant has no gate table, so a late window carries its whole lateness. Every other check of the case holds: no band search, the band kept, and the lock after the step within 50 ps. The case stays in as a listed miss: tb/test_pll_ctrl.py names it in LISTED_MISSES, its failed checks are counted as logic.listed_misses and not as logic.failures, and the logic bench fails when a listed case fails with no listed miss counted or an unlisted case fails with no failure counted (tests/test_rtl.py).

## Built

The restart request now reloads the counter when it finds the ring running, one prescaler cycle short, so the window after an overrun halts and carries nothing (Restart: the request reloads the counter). The model's plant carries the same reload, and the logic counts an overrun and the window after it as late (Reload window and TRACK gear). In the CI run of commit 661e90a the model bench's upward relock read 1.26, 1.46 and 1.22 µs at tt, ss_hot and ff_cold, with the carried error at most 1.20 ns, against 2.90, 2.70 and 2.66 µs before. The logic bench's case ratio_step_up_within_band relocks in 1.35 µs and is no longer a listed miss.
