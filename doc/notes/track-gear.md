# Reload window and TRACK gear

## Design

A restart edge that finds the ring still running reloads the window counter (Restart: the request reloads the counter). The window after an overrun then counts two ring cycles fewer than M and is launched from the ring's running phase, so it always halts early and its detector decision tells nothing about the code. The logic (`rtl/pll_loop.sv`) and its model (`model/loop.py`) take two rules for this and for the one-sided early error of a supply step.

A window that overran, and the window after it when it did not overrun itself, count as late whatever the detector reports. The logic keeps overrun as sampled on the last mid-window edge in a flop that only reset clears.

In TRACK the step is the track step (gain_slow, 1 by default) except after long early runs. The run is the number of equal decisions in a row, this one included.

| Decision in TRACK | Step |
|---|---|
| Early, run 1 to 8 | track step |
| Early, run 9, 10 and 11 | 2, 4 and 8 track steps |
| Early, run 12 and longer | 16 track steps |
| First late decision after an early step larger than the track step | that step and the one before it |
| Any other late decision | track step |

No step is larger than 16 codes, or than the track step if it is larger. The step back is therefore 3, 6, 12, 24 or 32 codes at a track step of 1, after early runs of 9, 10, 11, 12 and 13 or longer, and it returns the code to the code of two decisions before. A track step of 20 is never geared above 20, so its late decisions take no step back. ACQUIRE keeps its gears of 16, 4 and 1. In the logic the gear applies only while the sequencer is in TRACK, so the handover decision still steps by gain_slow. The gear starts past a run of 8 (GEAR_RUN), the longest run that the lock allows (LOCK_RUN, and max_run at its reset value). GEAR_RUN is a constant of the logic and does not follow a max_run written to register LOCK.

## Cause

A ring that waits at the gate carries nothing into the next window, so a one-sided early error drains at one code a window. The 400 ps of the +50 mV supply step are 105 codes on the typical plant, and the error stayed beyond 30 ps for 87 to 95 windows. A gear moves the code faster, but it overshoots into the late side, where the ring starts the next window on its own edge and carries its lateness. Late runs never raise the gear.

A decision comes a window and a half after the code it reads, so when the first late decision comes the loop has already passed the lock by up to two steps. The step back by the last two steps returns the code to where it stood two decisions before, whose window read early, and the loop finishes from the early side, where a window carries nothing. A smaller step back leaves the loop late, and the late windows then build up their lateness until the code has passed the lock again at one code a window. On the transistor loop at ss_hot the half step did exactly this (see Variants), with a lock error of 56 ps against 30.

Without the reload, an overrun window's lateness added up window after window (Upward relock: the late side carries). With it the window after an overrun starts afresh, about one period early, and the lateness no longer carries.

## Model figures

The plant of `model/plant.py` models the reload window as the length error of a window launched from a halt, less two ring periods, plus a launch delay drawn uniformly from 0.5 to 1.5 periods, plus the window jitter.

`python3 studies/track_gear.py` runs `model.loop.run` and `model.loop.relock` on `Plant.typical` (tests/cases/plant_typical.json, 6 ps jitter) for seeds 1 to 5 in band 3, at trim code 16 (threshold -7.4 ps), with the lock code 381 (3.81 ps a code) and the ratio-19 lock code 118. It prints each figure below as it goes. A preset is the lock code plus its offset over the step, rounded (code 486 for 400 ps early, 276 for 400 ps late). A preset run is settled from the first window, counted from 0, after which the error stays within 30 ps up to window 200. `--rule half` runs the half step back, and `--gear-run 4 --rule half` the gear from run 5 as it was built first (see Variants). For both the script gives the figures of the scratch scripts that first measured them. The column "Neither rule" ran the model package as it was before both rules (scratch script, not kept).

| Run | Neither rule | Gear from run 5, half step back | Half step back | As built |
|---|---|---|---|---|
| Relock 19 to 20, to lock held 32 windows | 2.80 to 2.96 µs | 1.20 to 1.60 µs | 1.20 to 1.32 µs | 1.20 to 1.32 µs |
| Largest error in the relock 19 to 20 | 9.28 to 9.59 ns | 1.04 to 1.11 ns | 1.04 to 1.11 ns | 1.04 to 1.11 ns |
| Relock 20 to 19 | 1.10 to 1.48 µs | 1.10 to 1.48 µs | 1.10 to 1.48 µs | 1.10 to 1.48 µs |
| 400 ps early, 200 windows, settled from | 87 to 95, lock lost once by a run of 40 | 13 for every seed | 29, 36, 29, 33 and 34 | 34, 37, 34, 33 and 33 |
| 400 ps early, first window within 30 ps | 74 to 83 | 13 | 17 for every seed | 17 for every seed |
| 400 ps early, largest late error | 119 to 160 ps | 19 to 27 ps | 86 to 130 ps | 18 to 48 ps |
| 400 ps late, 200 windows, settled from | 63 to 72, 21 overruns | 21, 21, 88, 21 and 31, 6 overruns | 21, 21, 29, 21 and 31, 6 overruns | 21, 21, 29, 21 and 31, 6 overruns |
| 20 ps early, 1000 windows, rms of the last 100 errors | 9.5 to 11.0 ps | 10.1 to 13.2 ps | 9.5 to 11.0 ps | 9.5 to 11.0 ps |

No 400 ps early run overran. Every 400 ps late run lost lock once, by its overruns, and no 20 ps early run lost lock. The step back makes no difference to a late start or to either relock at this threshold.

As built, the code steps one code a window for the first 8 windows, while the run is still one that the lock itself makes, and the gear then reaches the lock code in 9 more windows, so the error is first within 30 ps at window 17. The last step of 16 takes the code to 368, 13 codes past the lock code, and the step back of 16 + 16 returns it to 400, 19 codes early. From there the next early run gears up again (8 steps of 1, then 2, 4 and 8), passes the lock code by 2 and steps back 8 + 4, and the last 10 codes drain at one code a window. While the code drains the error lies mostly on the early side, up to about 80 ps, and it is settled from windows 33 to 37. With the half step back the code was left 5 codes (about 19 ps a window) late after its step back, and the error built up to 86 to 130 ps late before the code passed the lock code again.

Over seeds 1 to 40 the built gear settled from windows 30 to 39 in 36 seeds and from windows 67, 146, 193 and 198 in 4. In each of those 4 a single error of 30 to 34 ps came at lock later on, with no geared step after the recovery. The half step back settled from windows 27 to 37 in 32 seeds and from windows 65 to 193 in 8, each for the same reason.

The largest late error after an early preset, from the same script at the centre trim code and at a threshold of -2.0 ps (offset set to the threshold, trim step 0):

| Preset | Half step back, -7.4 ps | As built, -7.4 ps | Half step back, -2.0 ps | As built, -2.0 ps |
|---|---|---|---|---|
| 60 ps early (code 397) | 22 to 40 ps | 18 to 30 ps | 32 to 40 ps | 29 to 39 ps |
| 100 ps early (code 407) | 63 to 81 ps | 18 to 32 ps | 63 to 81 ps | 19 to 59 ps |
| 400 ps early (code 486) | 86 to 130 ps | 18 to 48 ps | 86 to 130 ps | 29 to 77 ps |

At -2.0 ps the relock from 19 to 20 takes 1.18 to 1.38 µs as built and 1.18 to 1.88 µs with the half step back, and the relock from 20 to 19 takes 1.12 to 1.62 µs with either.

An earlier scratch study, not kept, compared the two rules on the same plant and seeds with the threshold set through the plant's offset. It found the largest late error after an early preset at 30 to 40 ps with the half step and 22 to 38 ps as built from 60 ps early, 63 to 81 ps and 18 to 59 ps from 100 ps early, and 86 to 130 ps and 29 to 77 ps from 400 ps early. The lock rms at -0.5, -2.0 and -7.4 ps was the same for both (9.8 to 11.3 ps), and so was the relock down. The relock up at -2.0 ps took 1.18 to 1.88 µs with the half step and 1.18 to 1.38 µs as built. At -2.0 ps the kept script gives the same relock and 400 ps figures, 19 to 59 ps as built from 100 ps early, and 60 ps figures within 7 ps of the scratch study's. The scratch study's threshold for each figure is not known beyond the offset, so its figures are kept as it gave them.

## Lock at the trimmed threshold

Trim leaves the detector's threshold 0 to 3.5 ps before the reference, not at the 7.4 ps of the centre code. There the waiting lock makes runs of up to 8 early decisions under 6 ps of jitter, and a gear that rises sooner is set off by them. Each time, the geared steps throw the loop late, and the lateness carries. A gear from run 9 rises only on a run that the lock criterion itself refuses, so at lock it almost never acts.

The same script runs the model at lock for 2000 windows from the lock code, seeds 1 to 5, with the threshold set exactly (offset set to the threshold and a trim step of 0). The first 200 windows are left out.

| Threshold | Lock rms, neither rule | Gear from run 5, half step back | Half step back | As built |
|---|---|---|---|---|
| -0.5 ps | 10.3 to 11.3 ps | 18.5 to 33.4 ps | 10.3 to 11.3 ps | 10.3 to 11.3 ps |
| -2.0 ps | 9.5 to 10.2 ps | 10.5 to 26.0 ps | 9.5 to 10.2 ps | 9.5 to 10.2 ps |
| -3.5 ps | 9.3 to 9.6 ps | 9.8 to 11.9 ps | 9.3 to 9.6 ps | 9.3 to 9.6 ps |
| -7.4 ps | 10.6 to 10.8 ps | 10.7 to 11.6 ps | 10.6 to 10.8 ps | 10.6 to 10.8 ps |

| Threshold | Worst error, neither rule | Gear from run 5, half step back | Half step back | As built |
|---|---|---|---|---|
| -0.5 ps | 42 to 66 ps | 162 to 207 ps | 42 to 66 ps | 42 to 66 ps |
| -2.0 ps | 36 to 48 ps | 44 to 175 ps | 36 to 60 ps | 36 to 48 ps |
| -3.5 ps | 33 to 37 ps | 52 to 66 ps | 33 to 37 ps | 33 to 37 ps |
| -7.4 ps | 30 to 41 ps | 33 to 52 ps | 30 to 41 ps | 30 to 41 ps |

The script also counts the geared early steps in the same 1800 windows of each seed.

| Threshold | Gear from run 5 | Gear from run 7 | Gear from run 9, either step back | Longest early run, as built |
|---|---|---|---|---|
| -0.5 ps | 61 to 98 | 0 to 8 | 0 | 6 to 8 |
| -2.0 ps | 30 to 78 | 0 to 4 | 1 in seed 1, 0 in the others | 6 to 9 |
| -3.5 ps | 24 to 38 | 0 to 2 | 0 | 6 to 8 |
| -7.4 ps | 13 to 19 | 0 to 1 | 0 | 5 to 7 |

As built, the lock rms and the worst error are those of neither rule at every threshold. The one geared step, a run of 9 at -2.0 ps in seed 1, is a step of 2 taken back by 2 + 1 at the next late decision, and that seed's worst error is 36 ps. With the half step back it was 60 ps.

At the trimmed thresholds a 400 ps early start is first within 30 ps at window 17 for every seed, as before. As built it settles from windows 33 to 140, and with the half step back from 29 to 199. The settled-from window is set by the lock's own errors beyond 30 ps, as it is for neither rule (86 to 199).

The linear plant of the model's tests (5 ps a code, no jitter, threshold at 0) relocks from 20 to 19 in 77 windows as built, as with neither rule. The gear from run 5 cycled there in 5 early and 6 late decisions and held no lock within 1000 windows. On the same plant the model's tests pin the code sequences of a 60 ps and a 150 ps early start through the gear and the step back.

## Logic bench

The cocotb bench runs both rules through the model plant (`signoff sim signoff/pll.toml logic --corner tt`, and `tb/run_cocotb.py` for single runs). track_gear starts TRACK 400 ps early (code 486, seed 14, trim code 16) and reads eight steps of 1, then 2, 4, 8 and six of 16, and 32 back at the first late window, with no overrun. Counted from the first step, the error then lies 30 to 78 ps early from window 19 to window 29 while the code drains, goes late to 59.2 ps at window 32, and is last beyond 30 ps at window 37 (33.2 ps early). The case checks the error within 30 ps over the 100 windows from the 36th, so it misses by window 37 and is a listed miss. reload_counts_late starts 400 ps late and finds 5 overruns and three halted reload windows, each read early, with the code raised on the overrun and on the reload window.

override_modes starts TRACK from code 420 on a ring that is early there. It checks that the code falls by powers of 2 up to 16 and that each rise larger than 1 equals the two falls before it. Its run steps back 12 and 32.

Three of the logic bench's listed misses come from the gear.

| Case | Failed checks | Reason |
|---|---|---|
| loss_and_relock | lock not lost within 2 µs of the faster ring, no run of 40 (no early run before ACQUIRE) | The gear follows the 3 % faster ring (about 600 ps early) and the lock is then held, so the run of 40 early decisions never comes. No window overruns. |
| loss_blanking | no loss within 3 µs, not every tracked window early, 151 windows of TRACK | The gear brings code 800 to lock, so the run of early windows ends long before 40 counted windows. |
| track_gear | error 33.2 ps over the 100 windows from the 36th after the first step | The step back leaves the code early, and it drains from there at one code a window. The error is last beyond 30 ps at window 37. |

Both loss cases stay as they were. loss_at_rail_and_relock and loss_blanking_at_rail check the same loss of lock with the ring 20 % fast, which code 0 cannot slow enough. The code falls to 0 and stays there, and every window is early until the run of 40 loses lock. In loss_at_rail_and_relock the ring is put back at the start of ACQUIRE, and the loop relocks from the rail without a band search. Both pass.

ratio_step_up_within_band, a listed miss with the half step back (rms 30.4 ps and worst 99.4 ps after the step, from a run of 10 early decisions at lock that set the gear off), passes as built. It relocks in 1.35 µs, and the lock after the step holds 11.7 ps rms and 28.0 ps worst. The bench reads failures = 0 and listed_misses = 6 in 369 checks and 20 cases.

## Variants

The study of Upward relock: the late side carries, section What the model says of the fixes, found that a gear rising on late runs too cycled at 100 to 330 ps rms, and that a gear with a half step back that rose after runs of 3 or 4, up to 16, 32 or 64 codes, was set off by the lock's own runs.

### Half step back

The gear was first built with half the last step, at least the track step, as the first late decision after a geared step. It was dropped for the step back by the last two steps. In the model it settled a 400 ps early start a few windows sooner at the centre trim code (29 to 36 against 33 to 37), but left the code late after its step back, and the tables above give its larger late errors.

On transistors the loop bench at ss_hot (`make signoff` on the working tree of the reload cells before commit 661e90a, schematic, the logic in d_cosim) ran the early start from 21 codes above the model's calibrated code (102). Steps of 2, 4, 8 and 16 took it to 15 codes below, and the half step back to 7 below. Windows 15 to 20 then read 96 to 112 ps late, and the lock error (lock_error) was 56 ps against 30. With the step back by the last two steps the same start went back 24 codes to 9 above, read late for three windows and locked, and lock_error read 16.6 ps (CI run of commit 661e90a, schematic).

### Gear from run 5 and run 7

The gear from run 5 (GEAR_RUN = 4) was built first and dropped. Both it and the gear from run 7 ran with the half step back. The gear from run 5 cleared the 400 ps early error at window 13 for every seed at the centre trim code, but the tables above show it setting off at lock at every threshold, and worst at the trimmed ones. A scratch copy of the logic with GEAR_RUN at 4, not kept, was run through the bench of that time (`tb/run_cocotb.py --rtl`). It failed the lock checks of cold_start_10 (rms 17.0 ps, worst 56.4 ps), slowest_band (mean 42.5 ps, rms 75.4 ps, worst 183.7 ps), ratio_step_within_band (relock 2.05 µs against 2, rms 19.7 ps, worst 52.0 ps after the step), ratio_step_up_within_band (rms 16.6 ps before the step), drift_hop (rms 25.0 ps, worst 60.6 ps before the drift), loss_and_relock (mean 31.4 ps, rms 56.3 ps, worst 130.6 ps after the faster ring, besides the missing loss) and loss_at_rail_and_relock (rms 20.0 ps, worst 53.1 ps after the relock). loss_blanking failed as above, and override_modes and track_gear failed on the gear's own steps.

The gear from run 7 (GEAR_RUN = 6, `--gear-run 6 --rule half`) sets off at lock less often but still does (table above), with a lock rms of 10.6 to 13.0 ps and a worst of 47 to 91 ps at -0.5 ps. Its 400 ps early start is first within 30 ps at window 15 and settled from windows 22 and 23 at the centre trim code.

| Gear from | Step back | Lock rms at -0.5 ps | Worst at -0.5 ps | 400 ps early at -7.4 ps, first within 30 ps | Settled from |
|---|---|---|---|---|---|
| run 5 (dropped) | half | 18.5 to 33.4 ps | 162 to 207 ps | 13 | 13 |
| run 7 | half | 10.6 to 13.0 ps | 47 to 91 ps | 15 | 22 and 23 |
| run 9 (dropped) | half | 10.3 to 11.3 ps | 42 to 66 ps | 17 | 29 to 36 |
| run 9 (as built) | last two steps | 10.3 to 11.3 ps | 42 to 66 ps | 17 | 33 to 37 |
