# Ring: memory of the halt before a window

In normal mode the ring waits armed, with g and r high, from the r rise that ends its twentieth cycle until the restart edge raises en. That wait is the halt. For an early window it is minus the restart error x of the window before, and a late ring does not halt at all. The loop model carries the window as x(k+1) = max(0, x(k)) + c(x(k)) + ratio/f − 20 ns, where c is the restart gate's start delay and ratio/f the free-running length, so it assumes that a window's length does not depend on how long the ring waited before it. Review item F11 asks whether it does. It does. The first cycle after a halt grows by up to 33 ps at tt and 65 ps at ss_hot, and almost all of the change lies in that one cycle.

## Bench

The halt bench (`benches/halt.py`, `make halt`) runs the whole transistor deck with sources in place of the logic, as the model bench does, with trim code 16 and the DAC code held for the whole run. It takes the 1 GHz band from the ring deck, guesses a code from two free-running runs of the whole deck 80 codes apart, and then runs six windows at a time at a held code until the settled windows halt for 2 to 20 ps. Two runs at that code then move chosen restart edges later. The reference's rising and falling edges move together from the chosen restart edge on, so the restart cell sees an ordinary edge, only later, and every later window is normal again. Each delayed edge is followed by three normal windows. The first two windows after rst are dropped, and three more settle before the first delay.

| Run | Edge delays (ps) | Windows read |
|---|---|---|
| long | 300, 600, 1000, 1500, 2000 | 2 to 24 |
| short | 25, 50, 100, 200 | 2 to 20 |

The largest time step is 1/50.7 ns, so that the ring does not lock to the time grid. Each window is read from the crossings of en, g and r at vdd/2:

| Quantity | Definition |
|---|---|
| halt | en rise less the previous window's arrival (negative for a late ring) |
| start delay | en rise to the first g fall, which opens the window |
| length | first g fall to the arrival, the r rise of the twentieth cycle |
| en to arrival | start delay plus length, the time the loop sees |
| period | interval between successive g falls, and for the twentieth cycle between the last two r rises |
| restart to en | restart edge to en rise |

A window is clean when its halt is normal and neither neighbour's restart edge was moved. Each window after a moved edge is read against the mean of the clean windows of its run that halted. A clean window that came late has no halt, so it is not a reference. The measurement functions are in `model/halt.py`, with their tests in `tests/test_halt.py`. The bench's configuration is `benches/halt.toml`, which includes the locked limits and lies outside `signoff/`, so CI does not run it.

## Runs

The schematic was simulated with `signoff sim benches/halt.toml halt --corner tt --out build/signoff/halt.tt` and the same command at ss_hot (`--out build/signoff/halt.ss_hot`), at commit 2696f08. The tt run took 959 s and 1573 s of CPU, and the ss_hot run 1091 s and 1633 s of CPU, with two ngspice runs at a time. The figures below come from reading both runs' waveforms again with `python3 benches/halt.py --reread build/signoff/halt.tt/spec/halt/tt --vdd 1.8` and `python3 benches/halt.py --reread build/signoff/halt.ss_hot/spec/halt/ss_hot --vdd 1.71` at commit ec985be. The simulating commit read each moved window against the two clean windows either side of it, and at ss_hot several of those came late, so the reference was changed to the clean windows that halted. The simulation is the same in both commits.

| Corner | Band, held code | Window move a code | Clean windows that halted | Their halt |
|---|---|---|---|---|
| tt | 7, 307 | 4.37 ps | 9 | 2.2 to 7.0 ps |
| ss_hot | 4, 111 | 4.48 ps | 6 | 5.8 to 10.5 ps |

The move a code is the difference of the two free-running runs, 80 codes apart. At ss_hot the held code came from three calibration runs (code 101 settled 68 ps late, 118 halted 41 ps and 111 halted 10 ps), at tt from one (307, 7.4 ps). At ss_hot the window after each long halt ran late, and its lateness carried into the windows after it, so some clean windows came late by up to 27 ps.

## Window against the halt before it

Changes are against the clean windows that halted. At tt those had a start delay of 112.6 ps, a length of 19880.7 ps and a first period of 1017.2 ps. At ss_hot they had 151.3 ps, 19838.8 ps and 1032.8 ps.

tt:

| Edge delay (ps) | Halt (ps) | Start delay (ps) | Length change (ps) | First period change (ps) | en to arrival change (ps) |
|---|---|---|---|---|---|
| 25 | 35 | 103.7 | +7.2 | +7.0 | −1.5 |
| 50 | 60 | 100.3 | +13.6 | +12.7 | +1.5 |
| 100 | 111 | 96.9 | +21.0 | +21.8 | +5.5 |
| 200 | 200 | 90.8 | +30.4 | +30.9 | +8.7 |
| 300 | 253 | 93.3 | +31.4 | +33.1 | +11.8 |
| 600 | 528 | 93.6 | +29.1 | +32.2 | +9.7 |
| 1000 | 928 | 93.5 | +22.8 | +28.2 | +3.3 |
| 1500 | 1428 | 93.3 | +18.7 | +25.4 | −1.0 |
| 2000 | 1928 | 93.2 | +16.8 | +24.1 | −2.9 |

ss_hot:

| Edge delay (ps) | Halt (ps) | Start delay (ps) | Length change (ps) | First period change (ps) | en to arrival change (ps) |
|---|---|---|---|---|---|
| 25 | 39 | 141.0 | +11.7 | +11.4 | +1.6 |
| 50 | 67 | 136.1 | +22.4 | +22.0 | +7.5 |
| 100 | 120 | 132.3 | +40.3 | +39.7 | +21.6 |
| 200 | 224 | 128.0 | +57.0 | +57.3 | +34.0 |
| 300 | 297 | 125.1 | +61.7 | +63.2 | +35.0 |
| 600 | 503 | 128.6 | +62.0 | +65.2 | +38.9 |
| 1000 | 903 | 129.9 | +51.6 | +58.6 | +29.8 |
| 1500 | 1403 | 129.6 | +42.2 | +52.5 | +20.1 |
| 2000 | 1903 | 129.4 | +36.4 | +48.8 | +14.1 |

The length grows with the halt up to about 300 ps and then falls back slowly. The start delay falls at the same time, by about 20 ps at tt and 26 ps at ss_hot, so for halts up to about 40 ps the two nearly cancel in the time from en to arrival. Beyond that the length wins, and the en to arrival time rises by up to 12 ps at tt and 39 ps at ss_hot.

The memory lasts one window. A window whose predecessor had waited long lies on the same curve as the others at its own halt, within 0.8 ps in length and 0.5 ps from en to arrival at both corners. The long run's windows after a moved edge show this, because the restart cell moved their own halts to 51 to 92 ps (tt) and 85 to 111 ps (ss_hot).

The bench's summary (`halt_reread.json` in the run folder) holds every window's row, its periods and its levels at the en rise, and the figures below that the bench does not print are read from it. A window whose next restart edge is moved runs 1.2 ps (tt) and 2.0 ps (ss_hot) longer than a clean one. The restart edge normally comes during the window's last cycle, and its activity in the restart cell brings r's last rise forward by that much. This is not a halt effect, and at lock it is the same in every window.

## Cycle periods

The periods of the clean windows that halted, averaged over the windows, in ps (the first period varied by 0.24 ps rms at tt and 0.63 ps at ss_hot over the windows):

| Cycle | tt | ss_hot |
|---|---|---|
| 1 | 1017.2 | 1032.8 |
| 2 | 998.4 | 998.0 |
| 3 | 996.9 | 995.5 |
| 2 to 19, mean | 997.2 | 995.4 |
| 2 to 19, range | 996.0 to 998.8 | 994.1 to 998.0 |
| 20, r to r | 992.2 | 1002.2 |
| 1 less the mean of 2 to 19 | 20.0 | 37.4 |

The first cycle of every window is long even with almost no halt. The clean windows that came late, with no halt at all, had first periods of 1015.4 to 1015.8 ps at tt and 1017.3 to 1030.1 ps at ss_hot. Cycles 2 to 19 alternate by about 2 ps. The twentieth period is read between r rises, because its closing g fall opens the next window, and en falls inside it.

After a longer halt the first cycle carries nearly the whole change. Changes against the clean windows' mean periods, in ps:

| Corner | Halt (ps) | Cycle 1 | Cycle 2 | Cycle 3 | Cycles 4 to 19, sum | Cycle 20 |
|---|---|---|---|---|---|---|
| tt | 35 | +7.0 | −0.2 | +0.4 | 0.0 | +0.1 |
| tt | 111 | +21.9 | −0.7 | 0.0 | −0.4 | +0.4 |
| tt | 253 | +32.9 | −1.4 | −0.3 | +0.1 | −0.1 |
| tt | 928 | +28.1 | −4.5 | −1.1 | −0.3 | +0.7 |
| tt | 1928 | +23.9 | −5.8 | −1.6 | −0.5 | +0.7 |
| ss_hot | 39 | +11.6 | +0.2 | −0.4 | +0.2 | +0.3 |
| ss_hot | 120 | +39.9 | +0.3 | −0.5 | +0.2 | +0.6 |
| ss_hot | 297 | +62.8 | −0.7 | −1.0 | −0.4 | +0.6 |
| ss_hot | 903 | +58.2 | −5.1 | −2.4 | −0.9 | +1.2 |
| ss_hot | 1903 | +48.4 | −8.9 | −3.5 | −1.5 | +1.6 |

The bench splits the first and fifth cycles into the two stages after the restart gate (g fall to r fall, g rise to r rise) and the gate itself (r fall to g rise, r rise to g fall). The extra time lies mostly in the first cycle's g fall to r fall, in ps:

| Corner | Cycle | g fall to r fall | r fall to g rise | g rise to r rise | r rise to g fall |
|---|---|---|---|---|---|
| tt | fifth, clean | 316.0 | 289.8 | 312.9 | 78.2 |
| tt | first, clean | 332.3 | 293.1 | 313.3 | 78.5 |
| tt | first, 253 ps halt | 359.4 | 299.1 | 313.2 | 78.5 |
| tt | first, 1928 ps halt | 357.1 | 296.7 | 309.6 | 77.8 |
| ss_hot | fifth, clean | 309.7 | 252.5 | 319.6 | 113.0 |
| ss_hot | first, clean | 334.9 | 261.3 | 322.6 | 114.1 |
| ss_hot | first, 297 ps halt | 380.2 | 275.6 | 325.2 | 114.6 |
| ss_hot | first, 1903 ps halt | 378.4 | 271.2 | 318.5 | 113.1 |

The levels below are taken at the en rise. nb is the midpoint of the gate's pull-down stack whose upper device r drives, hr the header node of the stage that drives r, which follows r while r is high, fs the footer node of the stage that drives s, ictl the headers' gate and nbias the footers' gate. In V:

| Corner | Halt (ps) | nb | hr | fs | ictl | nbias |
|---|---|---|---|---|---|---|
| tt | 6 | 0.241 | 1.402 | 0.057 | 1.145 | 0.975 |
| tt | 253 | 0.960 | 1.734 | 0.009 | 1.151 | 0.979 |
| tt | 1928 | 1.104 | 1.801 | 0.001 | 1.145 | 0.985 |
| ss_hot | 10 | 0.228 | 1.341 | 0.101 | 1.129 | 0.945 |
| ss_hot | 297 | 0.895 | 1.632 | 0.017 | 1.137 | 0.943 |
| ss_hot | 1903 | 1.098 | 1.711 | 0.001 | 1.132 | 0.949 |

The node that follows the first cycle's growth is nb. While the ring waits, r is high and that device charges nb from g toward vdd less a threshold. When en rises, nb's charge must leave through the footer with g's, which likely slows the bottom of g's fall and so the stage that g drives. hr shows that r is still rising when en comes in a clean window. The slow fall of the change at longer halts goes with nbias rising and the second and third cycles getting faster. Which node causes the change was not isolated.

## Restart to en

The restart cell's own delay also depends on the ring. en rises later when the ring arrives within the cell's response to the restart edge, and sooner when the ring has arrived before the edge. This is the slow en path of review item F9. Arrival is the previous window's r rise less the restart edge:

| Edge delay (ps) | tt arrival (ps) | tt restart to en (ps) | ss_hot arrival (ps) | ss_hot restart to en (ps) |
|---|---|---|---|---|
| clean | 597 | 602.1 | 793 | 801.3 |
| 25 | 570 | 604.4 | 766 | 805.5 |
| 50 | 545 | 605.8 | 742 | 808.6 |
| 100 | 497 | 607.4 | 693 | 812.9 |
| 200 | 397 | 597.3 | 594 | 817.1 |
| 300 | 297 | 549.5 | 494 | 790.6 |
| 600 | −3 | 524.6 | 193 | 696.4 |
| 1000 to 2000 | −403 to −1403 | 524.6 to 524.7 | −206 to −1206 | 696.6 to 696.7 |

Within 100 ps of the clean windows' arrival, en rises about 0.06 ps (tt) and 0.15 ps (ss_hot) sooner for every ps that the ring arrives later (line fits through 35 and 36 windows, en_delay_per_arrival −0.062 and −0.153). A ring that arrives before the restart edge sees en 78 ps (tt) and 105 ps (ss_hot) sooner. Because the loop reads x as r less en, a change of en's delay between two windows enters x(k+1) as minus that change.

## Fit for the model

With h the halt, the length and the en to arrival time fit a fast rise and a slower fall,

    value(h) = base + R (1 − exp(−h / τf)) − F (1 − exp(−h / τs))

and the start delay a single fall, base − S (1 − exp(−h / τ)). The fits take the clean windows that halted and the windows that each moved edge opened (18 windows at tt, 15 at ss_hot).

| Fit | tt | ss_hot |
|---|---|---|
| Length: R, τf | 56.5 ps, 143 ps | 113.1 ps, 173 ps |
| Length: F, τs | 39.7 ps, 579 ps | 77.0 ps, 694 ps |
| Length: rms residual | 0.49 ps | 0.87 ps |
| en to arrival: R, τf | 28.8 ps, 236 ps | 83.4 ps, 242 ps |
| en to arrival: F, τs | 36.1 ps, 947 ps | 77.7 ps, 972 ps |
| en to arrival: rms residual | 1.26 ps | 2.00 ps |
| Start delay: S, τ | 21.6 ps, 53 ps | 26.8 ps, 53 ps |
| Length slope, halts up to 130 ps | 210 ps a ns | 369 ps a ns |
| en to arrival slope, halts up to 130 ps | 42 ps a ns | 179 ps a ns |

The model's c(x) already holds the start delay, which the model bench measures from its staircases. What the model lacks is the length term. The plant can carry it as

    x(k+1) = max(0, x(k)) + c(x(k)) + ΔL(max(0, −x(k))) + ratio/f − 20 ns

with ΔL(h) = R (1 − exp(−h / τf)) − F (1 − exp(−h / τs)) and the length figures above for the corner. ΔL(0) is zero, so the code calibration is unchanged. The largest residuals of the length fit are 1.3 ps at tt and 2.0 ps at ss_hot, where the form overstates the length at 39 and 67 ps of halt. The points themselves can be carried as a table if that matters.

## Size against a DAC step

The window moves 4.37 ps a code at tt and 4.48 ps at ss_hot near the held codes, inside the 2 to 6 ps that the specification allows a DAC step.

Near lock, where halts are below about 40 ps, the time from en to arrival that the loop sees moves by less than 2 ps at both corners, under half a code step. The lock dither is barely touched by the ring's memory. The restart cell's delay adds about 0.06 ps (tt) and 0.15 ps (ss_hot) to x for every ps of arrival.

The model, however, carries only the start delay, so its plant is off by the length change alone. That is 7 ps (tt) and 12 ps (ss_hot) at 35 to 39 ps of halt, 1.6 and 2.6 code steps, and 31 ps and 62 ps, 7 and 14 code steps, after 250 to 300 ps. Between a window after 250 to 300 ps of halt and one near lock, the model thus sees the en to arrival time grow by the start delay's 19 ps (tt) and 26 ps (ss_hot), where the schematic sees it shrink by 12 ps and 35 ps. This bears on acquisition from an early start and so on model_agreement, not on the settled lock. A ring arriving before the restart edge also sees en up to 78 ps (tt) and 105 ps (ss_hot) sooner, which the model does not carry either.

The first cycle of every window runs 20 ps (tt) and 37 ps (ss_hot) longer than the others even at the shortest halts, so the output clock takes a phase step of that size once a window. This matches the size of the step that review item F7 found missing from the restart error, which suggests it is the same step (inferred, the spur was not measured here).

## Not run

ff_cold was not run. The cross-check with codes held well above lock, which makes every window halt long, was not run. Each corner ran one band, one held code and trim code 16, on the schematic, without mismatch. No restart edge was moved earlier, so halts below those of the clean windows and late windows come only from windows that fell there by themselves. Which node lengthens the first cycle was not isolated, and nb is an inferred candidate. The model was not changed and was not run with the fit.

A first version of the bench (commit 24ccc24, code 309 at tt, edge delays of 300 to 2000 ps) simulated and then stopped on its own neighbour check. Its waveforms, read with the window reader in `model/halt.py`, gave first-period changes of 31.8 to 22.4 ps after 258 to 1937 ps of halt against its own settled windows, within 2 ps of the tt table above.
