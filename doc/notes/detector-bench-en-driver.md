# Detector bench: en from the restart cell's driver

The detector bench drives the detector's en pin from the restart cell's own gates, loaded as in the loop. A PWL source stands for refb and feeds the start gate (restart_start), the hold gate (restart_hold) and the en driver (restart_drive), with the other inputs of those gates low. en therefore rises as it does at a restart edge in the loop. refb falls, start rises, holdb falls and the driver's wide pfet raises en. The detector's threshold moves by about 0.2 ps for every ps of en's edge, so the bench must give en the edge and load it has in the loop. Before, the bench drove en with an ideal 62.5 ps ramp through 100 Ω.

## Drive

| Node | Source in the replay decks |
|---|---|
| refb | PWL with a 100 ps ramp (80 ps from 10 to 90 %, near the restart inverter's 77 ps at tt), low from each en rise until 0.2 ns (precondition) or 1 ns (test edge) after it |
| start | restart_start, loaded by the request latch's start input (restart_aoi31) and 1 fF of wiring |
| holdb | restart_hold |
| tcq | PWL with a 50 ps ramp, falls 150 ps after en rises as the request clears the retime flop, rises to end each pulse |
| en | restart_drive |

en falls when tcq rises with holdb high, as at a terminal count. The hold gate's four series pfets raise holdb slowly (up to 1.2 ns at ss_hot), so the precondition pulse is 1.4 ns long, where it was 0.7 ns. The bench reads holdb as tcq starts to rise and fails if it is below 0.8 of the supply.

en carries the loads it has in the loop:

| Load | Setting |
|---|---|
| ring (restart gate g = NAND(en, r)) | the ring cell, its r on the replayed r source, band bits at the bench's band, ictl held at the capture's mean |
| g | 12 fF of next-stage gates and 3 fF of wiring |
| restart_replica | the overrun flag's replica of the detector's clock buffer |
| wiring | 5 fF (3 fF in the restart cell, 2 fF at the top level) |

The replayed r source overrides the ring's own third stage. The ring's gate therefore loads en with the Miller charge of the r edge under test. The capture run measures the mean of v(ictl) from the relaunch to its end.

## Placing en

The offset is still r's 50 % point less en's 50 % point at the detector pins, and the searches still set it through parameter offset. The driver delays en by 160 to 240 ps after refb, so refb is placed that far ahead (parameter lead). Before the searches, a driver run times the test edge at the middle guess three times. Each time is placed by the delay found in the run before, because the ring gate's Miller charge depends on where r is at en's edge. The last run must put en within 5 ps of its place, and the bench fails otherwise. The same run gives en's rise time at the pin (en_rise_ps).

The early precondition and the ring's relaunch in the band and capture decks are 0.3 ns later than before (0.5 and 0.9 ns), so that refb can start ahead of the early en edge. The trial band stops moved by the same 0.3 ns.

## Results

The figures come from `signoff sim signoff/pll.toml detector --corner C` on the schematic, one corner at a time, on an 8-core machine at a load of 1 to 2.3. "Before" is the bench of commit b9a1040 with the ideal en, run the same way just before. CPU-s is the sum of cpu_seconds.txt in the bench's run folder.

| Figure | tt before | tt | ss_hot before | ss_hot | ff_cold before | ff_cold |
|---|---|---|---|---|---|---|
| threshold_ps | -1.97 | 2.54 | -1.29 | 8.45 | -6.04 | -5.35 |
| hysteresis_ps | 0.375 | 0.23 | 1.125 | 0.935 | 0.375 | 0.38 |
| trim_step_max_ps | 3.47 | 3.50 | 3.905 | 3.94 | 3.035 | 3.065 |
| decision_ps | 499 | 504 | 689 | 699 | 375 | 376 |
| cal_code | 16 | 16 | 14 | 14 | 21 | 21 |
| en_rise_ps (10 to 90 %, detector pin) | | 60.1 | | 75.6 | | 49.0 |
| refb to en (ps, log) | | 199 | | 239 | | 163 |
| ictl (V, log) | | 1.1285 | | 1.1023 | | 1.1995 |
| CPU-s | 93 | 300 | 97 | 357 | 105 | 368 |
| wall s | 47 | 139 | 45 | 149 | 53 | 165 |

The threshold at trim code 16 misses the project's window of -15 to -3 ps at tt and ss_hot. It was already outside the window with the ideal en. Every other row is met.

The ring alone nearly doubles the time of each run (2.8 s against 1.6 s of analysis for one driver run at tt without it). The longer precondition moves the test edge to a later r edge, 0.5 to 0.8 ns later. The bench therefore takes 3.2 to 3.7 times the CPU time it took. At tt the cal scan rose from 13 to 42 CPU-s and the two sweeps from 21 to 71 CPU-s each.

The capture deck sets its band with alterparam but runs no reset, so the captured r edge is band 0's at every corner (a 0.527 ns period at tt), while the ring that loads en is at the bench's band. This was already the case before this change, and the figures above carry it. A code-16 search at tt, with the same decks and a reset added to the capture (a 0.957 ns period in band 8), gave -13.7 ps from late and -13.4 ps from early (run with the bench's deck functions outside signoff, schematic).

## Fall of the precondition

With the 0.7 ns pulse, holdb is still rising when tcq rises, and en falls only as holdb crosses. This came 0.44 to 0.71 ns after refb rose, in 120 to 210 ps, in decks on the tt timeline at the three corners. The plan allows as little as 0.4 ns from the end of the planned fall to the test edge, and at ss_hot the detector needs about 290 ps of en low to precharge. Code 16 was searched with both pulses, each with the test edge that the bench would choose for it. The thresholds agreed within about one search cell (runs with the bench's deck functions outside signoff, schematic):

| Corner | From late, 0.7 ns pulse | From late, 1.4 ns pulse | From early, 0.7 ns pulse | From early, 1.4 ns pulse |
|---|---|---|---|---|
| tt | 2.32 ps | 2.35 ps | 2.81 ps | 2.74 ps |
| ss_hot | 8.05 ps | 8.44 ps | 9.53 ps | 9.36 ps |

The bench keeps the 1.4 ns pulse, because it falls through tcq as in the loop and leaves the planned precharge time at every offset.

## Capture in the chosen band

The capture run set the chosen band with alterparam but ran no reset, so r was captured in band 0 at every corner (0.527 ns at tt) while the bench reported band 8. The capture now resets after the band is set, and the bench checks that the captured period lies between the two trial bands' periods. With both changes (`signoff sim signoff/pll.toml detector`, schematic, the cells of commit b9a1040):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, captured r period | 8, 0.955 ns | 5, 0.866 ns | 12, 0.914 ns |
| threshold_ps | -13.73 | -7.66 | -16.44 |
| whole deck's threshold (model bench) | -11.2 | -21.7 | -23.1 |
| trim_step_max_ps | 3.48 | 3.92 | 3.045 |
| decision_ps | 504 | 699 | 376 |
| cal_code | 16 | 14 | 21 |

The bench and the whole deck agree within one code step (4.4 ps) at tt only, and detector_threshold misses at ff_cold. The bench runs the ring at code 512 in the band whose period is nearest 1 ns by interpolation between bands 0 and 12, while the whole deck locks in band 4 near code 107 at ss_hot and in band 12 near code 427 at ff_cold, so the r edge that the bench replays is not the loop's. The detector's data path was tuned against the band-0 edge, and every detector figure before this change came from that edge.

## The loop's band and code, and en's low time

The bench now takes the band and code at which the ring deck runs the ring at 1 GHz (the operating point that the loop and model benches start from), captures r there with the gate's 12 fF and 3 fF loads on g, and moves the code until the captured period is within 5 % of 1 ns. The capture without the g load ran 15 % fast (0.849 ns at band 4, code 197, ss_hot), and with it 0.967 ns. The codes that the bench settles on are 264 (band 7), 50 (band 4) and 395 (band 12) at tt, ss_hot and ff_cold, where the whole deck locks near codes 220, 107 and 427 in the same bands. The ring deck, the detector bench and the whole deck load the ring differently, so one code gives slightly different periods in each.

With that change alone (`signoff sim signoff/pll.toml detector`, cells of commit e0ed001, schematic) the bench gave -13.3, -11.5 and -17.4 ps at tt, ss_hot and ff_cold, against the whole deck's -11.2, -21.7 and -23.1 ps. The replayed r edge matched the whole deck's within 10 mV over the 140 ps after its 50 % point at ss_hot, and en rose in 75 ps in both. What still differed was en's low time before the test edge, about 1.1 ns on the bench and 344 to 366 ps in the loop, which moved the threshold by 10 ps at ss_hot (`doc/notes/detector-precharge-en-low.md`). With 350 to 370 ps of en low the code-16 deck gave -15.4, -21.0 and -18.5 ps with those cells (runs outside signoff with the bench's decks, schematic).

The bench now holds en low for 350 ps before the test edge, and the detector's clock falls fast enough that the threshold hardly depends on it. With the cells of commit 5dec7d7 (`signoff sim signoff/pll.toml detector`, schematic):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, code | 7, 264 | 4, 50 | 12, 395 |
| threshold_ps | -11.02 | -8.82 | -16.26 |
| trim_step_max_ps | 3.915 | 3.995 | 3.06 |
| decision_ps | 516 | 712 | 386 |
| cal_code | 17 | 15 | 21 |
| en_rise_ps | 65.1 | 81.3 | 53.6 |
| en_low_ps | 349.9 | 349.7 | 350.0 |

With the restart gate's en pfet at 1 µm (CI run of commit 7052ebb) en rose in 56.2, 70.9 and 46.0 ps, and the bench gave -13.26, -11.86 and -18.06 ps at tt, ss_hot and ff_cold, against the whole deck's -2.28, -12.67 and -7.74 ps (model bench). They agree within one code step at ss_hot only (`doc/notes/detector-precharge-en-low.md`).
