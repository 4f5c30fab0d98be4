# Run time of CI

The whole of CI (`.ci/run`: the build, the unit tests and `signoff run signoff/pll.toml`, with every bench at tt, ss_hot and ff_cold and the reruns of the planted faults) should stay within 200 CPU-minutes and 40 minutes of wall time on 8 cores, so that a machine with 2 cores still finishes inside CI's 120 minutes. `.ci/run` prints the CPU-minutes of the whole run at its end, from the shell's `times`, which counts every process that the script waited for, ngspice under `signoff` included.

A quiet clean-clone run of commit c21bbba took 74.6 minutes and 380 CPU-minutes. Most of it went to the loop bench's chain of runs and to the model stage that the model and loop benches both ran at every corner.

## First round

### What was cut

| Bench | Change | CPU-s a corner before | after |
|---|---|---|---|
| detector | Bisection searches that start from a predicted point and run a bracket end only when the result rests on it, shorter band trials (Run time of the detector bench) | 346 to 413 | 211 to 222 |
| ring | Code bits set on the sources without a new parse, only the read vectors saved, sweeps stopped after their last needed edge, the drift run beside the window check (Run time of the ring bench) | 731 to 766 | 561 to 603 |
| model | One held staircase that ends 5 ns after its first overrun, in place of two staircases of 24 windows run to their end, and the jitter estimate beside the probe and staircase | 1836 at tt | 1278 at tt, 1469 at ff_cold |
| loop | The lock band alone tuned, the calibration from a code held early of lock with the staircase beside its second run, the early start shortened from 0.99 to 0.89 µs, and the late start ended 50 ns after its first early decision | not run alone (about 5500 at tt from its run lengths) | 3968 at tt |

The figures above come from single benches run with `signoff sim signoff/pll.toml BENCH --corner CORNER` on a machine that other simulations shared, so they are loaded ones. The detector and ring figures are unchanged to every printed digit (the notes above give them). The model and loop benches read the plant differently now (Plant read from held codes), so their figures moved.

### What was left

The transistor loop's two starts dominate. At tt the early start took 26 CPU-minutes for 0.89 µs and the late start 15, so the loop bench at tt and ff_cold takes about 65 CPU-minutes each, and at ss_hot, where it stops after its staircase (review item F8), about 20. The model bench takes 20 to 25 CPU-minutes a corner, of which about 5 are the jitter estimate, the ring bench 10 a corner and 10 more under each of the three reruns of the band-order fault, and the divider bench 17.

### Whole run

`.ci/run` on a clean clone of commit 77210ce (with the shared documents beside it, an empty HOME, `/usr/bin/time -v` around it) ended SIGNOFF OPEN with exit 0 after 4485 s of wall time, and printed 382.7 CPU-minutes (22961 s of user and system time, the same as `/usr/bin/time` gave). Two other workers ran their own simulations on the machine during parts of it. The budget of 200 CPU-minutes and 40 minutes is therefore not met, and the whole run took as much CPU as before the cuts.

| Phase | Wall time |
|---|---|
| Build and unit tests | 88 s |
| Benches at the three corners | 4008 s |
| Planted faults (ring at three corners, logic) | 389 s |

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop | 3369 s | stopped after its staircase | 3307 s |
| model | 1746 s | stopped after its staircase | 1952 s |
| ring | 698 s | 703 s | 710 s |
| divider | 588 s | 561 s | 587 s |
| startup | 285 s | 255 s | 223 s |
| detector | 151 s | 140 s | 162 s |
| logic | 94 s | | |

The loop bench at tt and ff_cold sets the wall time: 23 to 25 minutes to read the plant and calibrate, then about 30 minutes for the two starts. Every simulation ran at a load of 13 to 16 on 8 cores for most of the run, and the loop deck then costs about 1.7 CPU-s for every ns it simulates against about 1.1 alone, so the CPU time of the whole run depends on how many runs share the machine.

The divider bench can run its eleven ratios in one transient (about 600 CPU-s a corner against about 1000) and the start-up bench end its runs 2 ns after their last window (about 350 CPU-s against about 420), with every figure unchanged at every corner (`signoff sim`, schematic, on a version of the bench that is not in this commit). That version was finished after this CI run began, so it is not in the benches here.

What is left to reach the budget lies in the loop bench: its two starts at tt and ff_cold take about 90 CPU-minutes of a loaded run. The specification's two-run form (a settling run with behavioural oscillator and dividers fitted at the corner, and ten reference cycles on transistors started in lock) would replace them at a corner whose loop takes over 30 minutes, as both do in a loaded run, but model_agreement still needs the transistor recoveries from both presets there.

## Second round

### What changed

| Part | Change |
|---|---|
| Whole, loop and noise decks | Only the vectors that the bench writes are saved (`save` before the transient). |
| Loop bench | The held lock comes from the model bench's probe run of the whole deck (133 ns) in place of two or more calibration runs of the loop deck (230 ns each, one after the other). The held staircase then runs beside the early and late starts, one thread each, and a staircase that fails stops both starts. |
| Band-order fault | Aimed at the row band_order of the new band order bench (84 to 107 CPU-s a corner, Band order bench) in place of band_overlap, whose reruns took the whole ring bench at every corner. |
| Divider and start-up benches | The eleven ratios in one transient, and every run ended 2 ns after its last window (Run time of the divider and start-up benches). |
| Scheduling | `.ci/run` lets signoff start every bench and corner at once (`-j` three times the number of benches), and every ngspice run queues for one of as many simulation slots as the machine has cores (`simulation_slot` in `benches/common.py`). The queue is ordered by the bench's priority (loop, then model, then the rest) and then by arrival. Every bench has 90 minutes or more, because the benches at the back of the queue wait up to half an hour for their first run. |

The loop figures at tt and ff_cold moved little (README, Results). The probe puts the held lock one or two codes above the old calibration (306 against 305 at tt, 430 against 428 at ff_cold), and the presets move with it.

### Measurements behind the changes

Each deck below was run on its own with `ngspice -b` in the folder that signoff wrote for it (tt, schematic, commit 77210ce), with `rusage all` or `/usr/bin/time`.

- **Saved vectors.** The model bench's staircase (0.5 µs) took 490 CPU-s and 1.27 GB with every vector saved and 436 CPU-s and 0.72 GB with only its 17 written vectors, run side by side under the same load. Every restart error and decision of the two runs is the same to 0.1 ps.
- **Time step.** The same staircase at a largest step of 30 ps and 40 ps (33 and 25 steps a cycle) took 240 and 143 CPU-s, but its windows ran longer at the same codes: the window at code 314 ended 10.1 ps and 73.9 ps late, where it ended 38.7 ps early at 20 ps. The step stays at 50 steps a cycle, as the tool notes give it.
- **Runs side by side.** Eight copies of a 60 ns whole deck at once took 64 to 69 CPU-s and 66 to 70 s each. Sixteen copies took 67 to 71 CPU-s each but 281 to 289 s, so the machine delivered less than four cores' worth of work with twice as many runs as cores. The previous CI run, at a load of 13 to 16, lost its wall time this way. This is why every run now holds a slot.
- **Cost of the loop deck.** 160 ns of the late start took 181 s of analysis (1.13 CPU-s a ns, 9643 accepted and 1362 rejected time points), where 60 ns of the whole deck with sources in place of the logic took 47 s (0.78 CPU-s a ns, 3144 and 83). The difference lies in the rejected time points, which any XSPICE instance brings (Run time of the loop bench), and in the 18 more kit buffers of the logic's outputs. Driving the 18 static outputs (band, trim, ratio, cal, freerun, enb) through 1 kΩ in place of a kit buffer saved 10 %. It is not kept, because every output of the logic reaches the IP through a kit buffer.
- **Deck loads.** Under signoff's header a whole deck loads in 2.6 to 3.7 s. Running all fit codes of a band in one process with `alter` gave the same free-running frequencies to every digit and saved about 25 CPU-s of the model bench at tt (1355 against 1380 CPU-s), but it made the loop bench's tuning a minute longer, so it is not kept.

### Loop bench alone

`signoff sim signoff/pll.toml loop --corner tt` (schematic) with the probe and the staircase beside the starts (commit efa9260, before the simulation slots), on a machine that two other benches shared, took 2012 s and 3573 CPU-s, against 3968 CPU-s before. The early start alone took about 27 CPU-minutes for 0.89 µs (1.75 CPU-s a ns under that load), the late start about 15 and the staircase about 10. The figures were lock_error_ps 19.89, f_out_mhz 999.983, retime_margin_ps 397.2, spur_dbc -26.55, power_mw 4.53 and agreement_pct 6.67 (16 and 14 updates against the model's 15 and 15).

### Whole run

`.ci/run` on a clean clone of commit 4a95822 (shared documents beside it, an empty HOME, `/usr/bin/time -v` around it, no other work on the machine) ended SIGNOFF OPEN with exit 0 after 2214 s and printed 272.2 CPU-minutes (16329 s of user and system time). The machine ran at 737 % of one core on average. The wall time is within 40 minutes. The CPU time is not within 200 CPU-minutes.

| Phase | Wall time |
|---|---|
| Build and unit tests | 82 s |
| Benches at the three corners | about 2040 s |
| Planted faults (band order at three corners, logic) | 90 s |

Each bench's time below runs from its start to its end, including its waits in the slot queue.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop | 1642 s | stopped after its staircase | 2039 s |
| model | 1488 s | stopped after its staircase | 1732 s |
| ring | 1957 s | 2002 s | 2030 s |
| bands | 1363 s | 1245 s | 1333 s |
| divider | 599 s | 580 s | 1801 s |
| startup | 1949 s | 1913 s | 2021 s |
| detector | 1988 s | 1974 s | 1971 s |
| logic | 74 s | | |

Every row met in the first round's run is still met at the same corners (README, Results).

Clean-clone runs on commits 12bb706 and cf9c8f5, whose benches and cells are those of 4a95822 (documents, the Makefile's signoff target and the stop wait of `run_watched` differ), gave every figure to the same digits but took 2655 s and 327.2 CPU-minutes, and 2872 s and 351.6 CPU-minutes. Nothing else ran on the machine that the runs could see, so the CPU time of the same work varies by about a third from run to run here, and the wall time of 40 minutes is met in one run of the three.

### What is left

From the single-bench runs, the CPU time of a whole run divides roughly as follows: the loop bench 50 to 60 CPU-minutes at tt and at ff_cold and about 15 at ss_hot, the model bench 20 to 25 a corner, the ring bench 10 a corner, the divider 10 and the start-up bench 6, the detector 4, and the band order bench with its fault reruns about 10 in all. The transistor loop's two starts alone take about 40 CPU-minutes a corner, and the tuning, probe and held staircase that both the model and loop benches run at every corner (each bench simulates its own, as the tool notes require) about 15 a bench and corner.

Two ways remain. The specification lets a corner whose loop takes over 30 minutes use two runs in its place: a settling run with behavioural oscillator and dividers fitted at that corner, and ten reference cycles on transistors started in lock. The loop at ff_cold took 34 minutes in this run. That would save the held windows of the early start at ff_cold, about 12 CPU-minutes, but model_agreement at ff_cold still needs the transistor recoveries from both presets, which are most of the starts. The other way is fewer simulated nanoseconds in the rows themselves (fewer held windows, fewer windows a ratio in the divider, a shorter drift span), each of which would ease a gate and is not done. A third way lies in the circuit: every ns of the whole deck costs device evaluations, and the counter holds 217 of the deck's 507 IP transistors (Run time of the loop bench), so a leaner counter would cut the divider, start-up, model and loop benches alike. The budget of 200 CPU-minutes is therefore still missed after two recorded attempts.

## Third round

### What changed

| Part | Change |
|---|---|
| Every bench | Each ngspice run's user and system time is booked in `cpu_seconds.txt` in its run folder (`finish` in `benches/common.py`, which reaps the run with `wait4`), and `.ci/run` prints the total of each bench at each corner (`benches/cpu.py`). |
| Loop deck | The logic's 18 static outputs (band, trim, ratio, cal, freerun, enb) reach the IP through 1 kΩ, as the whole deck's static levels do, and only the DAC bits and rst through kit buffers (`cells/ctrl_io.spice`). These outputs do not move in the loop bench's runs. |

The second round kept the kit buffers on the static outputs, because every output of the logic reaches the IP through a kit buffer. They are dropped now because they hold a DC level that a resistor gives as well, and because the whole deck, from which the model reads its plant, already drives these pins through 1 kΩ. Run side by side on a quiet machine, 250 ns of the late-start deck at tt took 298 CPU-s with the buffers and 261 CPU-s without (16 156 and 16 139 accepted time points, 3134 and 3152 rejected), 12 % less.

The change moved the loop figures at tt. `signoff sim signoff/pll.toml loop --corner tt` and the CI run below gave the same figures to every digit: lock_error_ps 28.37 against 19.89, spur_dbc -27.37 against -26.55 and agreement_pct 13.3 (17 and 13 updates against the model's 15 and 15) against 6.7 (16 and 14). The windows of the two versions agree within 1 ps up to window 17 of the early start, which ended 9.2 ps late in both at code 301. The whole deck's detector flips about 10 to 13 ps late at tt (design review item F9), and here it decided late in one version and early in the other. From that window on the two dither patterns differ, and in this one the code reaches 300 and the held windows run up to 28.4 ps late. The lock figure thus sits on a decision at the threshold, and it moves with any change of the deck's time points, until the repair of F9 moves the threshold early. At ff_cold the loop figures moved the other way (lock_error_ps 5.0 against 10.7, agreement_pct 6.7 against 7.7).

### Whole run

`.ci/run` on a clean clone of commit fc65305 (shared documents beside it, an empty HOME, `/usr/bin/time -v` around it, no other work on the machine) ended SIGNOFF OPEN with exit 0 after 2823 s and printed 337.4 CPU-minutes. Every row met in the earlier runs is still met at the same corners, and every figure outside the loop bench is the same to every printed digit. The ngspice runs took 324.6 CPU-minutes of it, in CPU-minutes:

| Bench | tt | ss_hot | ff_cold | All |
|---|---|---|---|---|
| loop | 55.9 | 22.0 | 64.8 | 142.7 |
| model | 23.2 | 18.8 | 27.4 | 69.4 |
| divider | 13.2 | 13.2 | 14.0 | 40.4 |
| ring | 11.5 | 10.6 | 11.7 | 33.8 |
| startup | 7.5 | 7.5 | 8.0 | 23.0 |
| detector | 3.5 | 3.5 | 3.8 | 10.8 |
| bands | 1.5 | 1.3 | 1.6 | 4.4 |

The planted faults' reruns took 4.3 CPU-minutes more, and the build, the unit tests, the logic bench and signoff itself the remaining 8.5 or so.

At tt the loop bench's early start took 1557 CPU-s, its late start 804, its staircase 648 and its probe 152. At ff_cold they took 1760, 921, 790 and 173. At ss_hot the two starts ran for 383 and 257 CPU-s beside the staircase before it failed and stopped them. The model bench's staircase took 593 CPU-s at tt, and its four noise runs 48 to 59 CPU-s each. The divider bench's one run took 790 CPU-s at tt, and the ring bench's drift run 239.

### Load

The same work costs much more CPU time in a full run than alone. The late start's 250 ns above took 1.04 CPU-s for every ns alone (two runs side by side on an idle machine), while in this CI run the late start took about 1.9 CPU-s a ns and the early start 1.75 at tt and 1.98 at ff_cold. The machine's steal time stayed below 1 % of its user time, so the guest was not descheduled. The runs were slower per instruction, most likely because the host's other tenants and the eight runs share its caches and memory. The four clean-clone runs of the same benches took 272.2, 327.2, 351.6 and 337.4 CPU-minutes. Eight copies of one 27 ns whole deck at once took 43.8 CPU-s each on a quiet machine, against 37.1 alone, so most of the spread lies outside the project.

### What is left

From the table, the simulations that the rows need take about 325 CPU-minutes under CI's load. At the late start's cost alone they would take about 180, and with the 18 % that eight runs at once cost on a quiet machine about 210, before the build, the tests and the fault reruns. Nothing left to cut is free. The loop's two starts at tt and ff_cold (about 84 CPU-minutes here) hold the recoveries from both presets that model_agreement compares and the 16 held windows of lock_corners, spur and retime_margin. The staircase, probe and tuning that the model and loop benches each run at every corner (about 45 CPU-minutes in all) are required because each command bench simulates what it needs at its own corner. The divider, start-up, ring and detector benches hold rows of their own at every corner. When the repair of review item F8 lets the loop run at ss_hot, it will add about 50 CPU-minutes. The budget of 200 CPU-minutes is therefore missed after three recorded attempts (the three rounds above), with 272.2 CPU-minutes as the best whole run. What would meet it is a faster simulation of the same circuits, for example fewer devices in the blocks that every whole deck holds (the counter is 217 of the IP's 507 transistors), or a machine on which a run costs what it costs alone.

## With the loop at every corner

Once the loop locks with the ring waiting, the loop and model benches run at ss_hot too, and the detector bench simulates the ring and the restart cell's gates on en. `.ci/run` on a clean clone of commit adf0074 (8 cores, the shared documents beside it, empty HOME, CI=true) took 2040 s and 253.6 CPU-minutes, with every bench and corner started at once as before:

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop | 42.1 | 36.4 | 48.0 |
| model | 16.5 | 15.7 | 19.5 |
| divider | 7.1 | 6.1 | 7.3 |
| detector | 5.5 | 6.4 | 6.3 |
| ring | 5.1 | 5.2 | 5.4 |
| start-up | 3.7 | 3.2 | 3.6 |
| band order | 0.9 | 0.8 | 0.9 |

The figures are CPU-minutes of the ngspice runs. The wall time is within 40 minutes, and the CPU time misses 200 CPU-minutes by about a quarter. The detector bench took 1.5 to 2 CPU-minutes a corner before the ring joined its decks.

## With the finer staircase and the faster detector clock

`.ci/run` on a clean clone of commit 7052ebb (8 cores, the shared documents beside it, empty HOME, CI=true, a machine otherwise running one ngspice run for part of the time) took 1480 s and 175.8 CPU-minutes, 169.3 of them in ngspice:

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop | 28.8 | 25.5 | 30.2 |
| model | 10.7 | 10.4 | 12.2 |
| divider | 3.8 | 3.8 | 5.8 |
| detector | 5.2 | 4.9 | 5.6 |
| ring | 4.4 | 4.2 | 4.7 |
| start-up | 2.1 | 2.3 | 2.2 |
| band order | 1.1 | 0.7 | 0.7 |

The figures are CPU-minutes of the ngspice runs. Both the wall time and the CPU time are within CI's budget of 40 minutes and 200 CPU-minutes. The work grew since the run of adf0074 (three more early stairs in every staircase, a longer probe run in the model and loop benches, and the detector bench's driver runs), so the drop of about 30 % comes from the load on the machine and the cells, not from less work. The two runs were made on different days, and a loaded machine costs up to three times as much for the same work, so the margin of 24 CPU-minutes is not one to count on.

The next run, on a clean clone of commit 6d5dee5 (documents and the pending list changed, the same benches), took 1203 s and 145.6 CPU-minutes on a quiet machine, 139.6 of them in ngspice: the loop bench 19.3, 17.1 and 21.7 CPU-minutes at tt, ss_hot and ff_cold, the model bench 9.7, 9.5 and 11.0, the detector 5.8, 5.3 and 6.4, the ring 4.8, 4.4 and 4.7, the divider 3.7, 3.5 and 3.8, the start-up 2.1, 2.1 and 2.4 and the band order bench 0.8, 0.7 and 0.8. The same work thus took 17 % less CPU time than in the run before, which shared the machine with one ngspice run, so the budget's row has left `signoff/pending`.

A run on a clean clone of commit 0f8a693 (the fitted frequency shared between the tuning code and the detector bench, holdb read where tcq rises) gave the same figures, 550 tests passed and SIGNOFF OPEN, in 1081 s and 128.8 CPU-minutes on a quiet machine.

## With fine steps through the restart gate

Every whole deck now steps finely through the restart gate (Whole deck: the detector's decision at 50 steps a cycle). `.ci/run` on a clean clone of commit c74aa2b, with breakpoints from 0.1 to 0.9 ns after each restart's reference edge, took 2145 s and 259.8 CPU-minutes (251.0 in ngspice; the loop bench 36.6, 31.7 and 44.4 CPU-minutes at tt, ss_hot and ff_cold, the model bench 18.9, 19.8 and 21.6), with one scratch ngspice run queued beside it. With the region narrowed to 0.2 to 0.66 ns, which gave the same decisions, `.ci/run` on a clean clone of commit f9316f7 took 1874 s and 231.9 CPU-minutes, 223.9 of them in ngspice:

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop | 34.2 | 32.1 | 39.1 |
| model | 17.3 | 16.6 | 19.5 |
| detector | 6.1 | 6.3 | 6.5 |
| ring | 5.6 | 5.4 | 6.1 |
| divider | 5.9 | 5.2 | 5.5 |
| start-up | 3.5 | 3.3 | 3.2 |
| band order | 0.9 | 0.8 | 0.9 |

The wall time is within 40 minutes, and the CPU time misses 200 CPU-minutes. Against the quiet run of 0f8a693 the loop and model benches took 1.8 times as much, of which the fine steps account for about a third more time points (62.8 against 98.8 thousand in the loop's early start at tt with the wider region, about 1.35 times with the narrow one), while the ring, divider and start-up benches, whose work did not change, took 20 to 55 % more, so the machine's load accounts for the rest. The row `ci-budget` is back in `signoff/pending`. What would meet the budget is fewer whole-deck windows (the loop's two starts and the staircase at every corner) or cheaper steps at the gate. `.ci/run` on a clean clone of commit 9387b90, which reads the gated runs through one helper and writes the same decks, gave the same figures, SIGNOFF OPEN and 553 tests passed, in 1929 s and 237.7 CPU-minutes (loop bench 35.6, 32.9 and 38.5, model bench 16.7, 16.7 and 19.5).

## With the plant decks stepped as the loop deck

Every whole deck now drives its code bits through bridges, so ngspice steps the probe, the staircase and the free-running tuning as it steps the loop deck (Plant decks: stepped as the loop deck is). That costs about a third more time points and about 30 % more CPU in those decks. Against it, the late stairs are two codes apart past the first 52.8 ps below the lock, the late start ends 25 ns after its first early decision instead of 50 ns, and the model bench runs one more deck, the loop deck holding the probe's code for five windows.

### Loop bench side by side

`signoff sim signoff/pll.toml loop --corner tt` of commit 4aa586f and of this commit, started together on one 8-core machine that also ran the model bench at ss_hot and ff_cold for part of the time (schematic), in CPU-seconds of the ngspice runs:

| Run | 4aa586f | this commit |
|---|---|---|
| early start | 1663 | 1699 |
| late start | 873 | 889 |
| staircase | 976 (31 windows) | 1277 (30 windows) |
| probe | 459 | 589 |
| free-running tuning, four decks | 146 | 232 |
| ring sweeps for the operating point | 54 | 62 |
| all | 4171 (69.5 CPU-minutes) | 4747 (79.1 CPU-minutes) |

The loop bench thus takes 1.14 times the CPU of 4aa586f, not at most 0.6 times. The late start came from a preset one code further (287 against 288, from the probe's lock at 301 against 302) and took one update more, so its shorter end did not show. The early start, the late start and the 16 held windows hold two thirds of the bench, and none of their windows can go without changing what lock_corners, spur, retime_margin and model_agreement read. The fine steps through the gate are not where the time goes either. Three windows at each of codes 300, 302 and 304 at tt (whole deck with bridges, the cells of 4aa586f, runs outside signoff side by side) took 343 CPU-s with breakpoints every 4 ps from 0.2 to 0.66 ns, 333 CPU-s with breakpoints every 12 ps and 307 CPU-s with none, although the 4 ps breakpoints add 480 of the window's 1930 time points. The steps there are small, and each takes one or two iterations. A sine forcing in the same region added nothing, because the truncation error of an isolated node does not bind the step. The three decks made the same decision in every one of the nine windows, which is why the region was not narrowed: it saves a tenth at most, and the decisions near the threshold are what it is there for.

This is the fourth recorded attempt on the budget. What is left would need fewer simulated windows in the starts or fewer devices in every whole deck (the counter holds 217 of the IP's 507 transistors).

### Whole run

`.ci/run` on a clean clone of commit 64b9b56, the benches of this section, (8 cores, ../shared beside it, empty HOME, nothing else running) exited 0 with SIGNOFF OPEN, 30 of 39 spec items and 2 of 2 faults passed and 560 tests passed, in 4018 s and 493.0 CPU-minutes, over both the 40 minutes and the 200 CPU-minutes: the loop bench 73.5, 60.1 and 85.1 CPU-minutes at tt, ss_hot and ff_cold, the model bench 45.1, 40.2 and 52.0, the detector 11.4 to 11.7, the divider 10.6 to 11.4, the ring 9.3 to 10.5, the start-up 6.3 to 6.9 and the band order bench 1.3 to 1.5. The ring, divider and start-up benches, whose decks did not change, took 1.8 to 1.9 times their CPU in the run of commit f9316f7, so this machine ran the same work about 1.85 times slower, and the loop and model benches took 2.1 and 2.6 times theirs.

## Shared plant runs

The loop and model benches read the same plant at each corner: the ring's sweeps for the operating point, its free-running tuning in the lock band, the probe and the held staircase are the same decks on the same cells, and each bench ran them. `common.run` now keys every deck by its text, with the run folder's path and comment lines taken out, and by the contents of the project's files that it includes (the header and the cells that signoff writes into the run folder, whose first line names the bench; kit files by path). A deck that another bench of the same signoff run has simulated is not run again: the second bench waits, outside the simulation slots, until the first has run it, and copies its wrdata outputs, standard output and log. A deck with an output other than wrdata, or one that reads a file the key does not cover (d_cosim, a file source), is never shared, and a failed run is not kept. The store lies beside the run's spec folder, which signoff empties at every run, so nothing carries from one run or commit to the next. `tests/test_shared_runs.py` runs a small RC deck with ngspice in two bench folders, one after the other and both at once.

`signoff sim signoff/pll.toml model --corner tt --out build/share` with the loop bench's command started by hand 20 s later in the same run folder, with the model bench's header and cells (the benches of commit 6209279, schematic, this machine otherwise running `make supply`), in CPU-minutes of the ngspice runs:

| Bench | ran | took from the other |
|---|---|---|
| loop | 31.7 (early start 710 s, staircase 518 s, late start 432 s, probe 241 s) | the ring's sweeps and its four free-running decks in band 7 |
| model | 9.5 (the loop deck holding the probe's code 151 s, the free-running decks of band 8, the noise runs) | the probe and the staircase |

The figures: lock_error 13.56 ps, f_out 999.995 MHz, retime_margin 404.9 ps, spur -25.63 dBc, power 4.53 mW, updates 12 and 15 against the model's 12 and 15 (model_agreement 0 %), deck_threshold -10.37 ps, flag_margin 341.6 ps, deck_match -0.90 ps, relock 1.20 µs, rj 3.73 ps; the CI run of commit 64b9b56 read 13.5 ps, 1000.00 MHz, 405 ps, -25.64 dBc, 4.53 mW, 12 and 15 against 11 and 15, -10.48 ps, 341.9 ps, -1.09 ps, 1.20 µs and 3.73 ps. ngspice does not give the same digits for the same deck in two runs: the probe deck of this run and of a `make supply` run beside it, the same text with the same header and cells, differ at the twelfth digit in the operating point and end 0.1 ps apart in the probe's windows (-132.9 and -133.0 ps), so a shared run stands for the bench's own run within that scatter; the differences from the CI run of 64b9b56 are of about that size (0.1 to 0.2 ps), which is not shown to be their cause. Run alone, as the loop bench by `signoff sim` at one corner, each bench still runs all its decks, so the loop bench at tt is as costly as before (1.14 times that of commit 4aa586f); the saving is in CI, where the model bench at each corner takes about 13 CPU-minutes fewer at this machine's pace. This is the fifth recorded attempt on the budget; the whole run's figures follow.

### Whole run

`.ci/run` on a clean clone of commit e72eda5 (8 cores, ../shared beside it, empty HOME, CI=true, nothing else running) exited with SIGNOFF OPEN, 30 of 40 spec items and 2 of 2 faults passed and 586 tests passed, in 1243 s and 150.3 CPU-minutes, 144.3 of them in ngspice, within both the 40 minutes and the 200 CPU-minutes:

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop | 18.6 | 21.4 | 20.1 |
| model | 12.6 | 5.2 | 14.4 |
| detector | 6.0 | 5.8 | 6.0 |
| ring | 4.6 | 4.4 | 4.7 |
| divider | 3.7 | 4.1 | 4.0 |
| start-up | 2.3 | 2.2 | 2.2 |
| band order | 0.7 | 0.7 | 0.7 |

Each bench's share of the shared decks depends on which bench reached a deck first, so the loop and model columns are read together: 31.2, 26.6 and 34.5 CPU-minutes at tt, ss_hot and ff_cold. The run of commit 81246f2 just before it, with the same benches but the plant's c(x) extended without bound (doc/notes/upward-relock.md), took 1327 s and 160.2 CPU-minutes, with every figure the same but relock_up. Both runs read every other row as the README gives it for the CI run of commit 64b9b56, at its printed digits. The ring, divider and start-up benches, whose decks did not change since commit f9316f7, took 0.7 to 0.8 times their CPU in that commit's run, so this machine ran the same work about 1.35 times faster than the machine of that run, and at that pace this run would take about 200 CPU-minutes. The budget is met here with no margin to count on, and the loop bench alone, as `signoff sim` runs it at one corner, is still 1.14 times that of commit 4aa586f, against the 0.6 times aimed at; the `ci-budget` row stays in `signoff/pending` for both. This is the fifth recorded attempt.

`.ci/run` on a clean clone of commit cc4eb1f, which adds the logic bench's upward ratio step as a listed miss and changes no deck, gave the same figures, SIGNOFF OPEN with 30 of 40 spec items and 2 of 2 faults and 589 tests passed, in 1272 s and 156.4 CPU-minutes (loop and model benches together 32.9, 27.6 and 37.0 CPU-minutes at tt, ss_hot and ff_cold).

The landed commit 6691255, which builds the window table on the decision table and reads the same rows (compared on the staircases and the held loop deck of the run of cc4eb1f), was run by `/usr/bin/time -v bash .ci/run` in a clean clone with a copy of ../shared beside it, HOME a fresh empty folder and CI=true: exit 0, SIGNOFF OPEN with 30 of 40 spec items and 2 of 2 faults and 589 tests passed, every figure in spec/values.csv as in the run of cc4eb1f, in 21 min 22 s of wall time and 155.5 CPU-minutes (9227.4 s user and 101.1 s system; loop and model benches together 33.2, 28.2 and 36.0 CPU-minutes at tt, ss_hot and ff_cold).

## Counter reload

With the restart cell that reloads the counter and the logic's TRACK gear, `.ci/run` on a clean clone of commit 661e90a (8 cores, ../shared beside it, empty HOME, nothing else running) took 1211 s and 147.7 CPU-minutes (commit 166a014, comments and notes only: 1305 s and 158.4), the loop and model benches 31.6, 25.9 and 35.9 CPU-minutes together at tt, ss_hot and ff_cold. The loop bench alone was not run side by side with commit 4aa586f again, so its ratio stands at the 1.14 measured on commit 6691255's cells.

## Nodes bench

With the model bench's search runs and the nodes bench, `.ci/run` on a clean clone of commit 8f1b423 (8 cores, ../shared beside it, empty HOME, nothing else running) took 1738 s and 219.2 CPU-minutes, 213.2 of them in ngspice, and misses the 200 CPU-minutes:

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop | 39.5 | 32.8 | 44.2 |
| model | 9.2 | 9.1 | 11.3 |
| divider | 5.9 | 6.7 | 7.0 |
| ring | 3.9 | 4.2 | 4.8 |
| detector | 4.3 | 4.2 | 4.3 |
| nodes | 3.4 | 2.6 | 3.8 |
| startup | 3.3 | 3.3 | 3.9 |
| bands | 0.5 | 0.5 | 0.6 |

The figures are CPU-minutes of the ngspice runs. Two decks of that run, run again side by side on a quiet machine with the cells of 8f1b423 and of 7b25d2a, cost the same with both (the divider deck at tt 246.8 and 243.7 CPU-s, the model staircase at tt 407.5 and 401.4), so the cells do not account for the growth. In the CI run the same decks took 354 and 631 CPU-s, 1.4 and 1.6 times their quiet cost.
