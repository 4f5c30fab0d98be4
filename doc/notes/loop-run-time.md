# Run time of the loop bench

The whole deck holds about 620 transistors: 507 in the IP (counter 217, restart 87, dac 66, detector 56, ring 34, prescaler 26, iref 13, buffer 8) and 112 in the 28 kit buffers of the logic interface. The loop deck now drives the 18 static outputs of the logic through 1 kΩ and keeps kit buffers on the 10 DAC bits and rst only, which saves 12 % (Run time of CI, Third round). At 50 steps a cycle every run is bound by the 20 ps maximum step, and the device evaluation takes about three quarters of the time.

The figures below are for 40 ns of the calibration deck at tt (schematic, one thread, logic in d_cosim), as ngspice reports them:

| Run | Accepted / rejected points | Iterations | Transient load | Matrix solve | Total |
|---|---|---|---|---|---|
| Sparse 1.3 (default) | 2859 / 761 | 13 823 | 30.2 s | 2.3 s | 53.4 s |
| KLU (`.options klu`) | 2859 / 760 | 13 819 | 25.1 s | 1.0 s | 44.0 s |

The two solvers take the same time points and iterations, so KLU changes no figure. The loop and divider decks now use it. KLU is not used with `.noise`, which it breaks.

Other settings were tried on the same deck and not kept:

- Any XSPICE instance, even one idle bridge or gate, makes ngspice reject about a fifth of its time points. The same deck with DC code sources in place of the logic took 37 s with 107 rejected points, but it is not the loop and it moved the window end by about 7 ps. No ngspice option found (noopalter, convlimit, rshunt, maxopalter) removed the rejections.
- `.option bypass=1` saved 20 % but moved the g edges by 45 ps, and gear integration was slower than trap.

At tt with Sparse 1.3 and an early start of 0.8 µs the whole bench took 1296 s (21.6 min) from start to the end of both loop starts: operating point and plates about 2 min, two 130 ns calibration runs about 3 min each, and the two loop starts side by side, one ngspice process and one thread each, about 15 min.

With KLU and the early start lengthened to 1.05 µs (ring-bank-drift.md) the bench took 1048 s (17.5 min) at tt. The two starts run side by side, so the wall time is that of the early start. Run one after the other on a single thread, the bench would take about 29 min.

Since the second round of CI cuts the loop bench runs no calibration deck. It takes the held lock from the model bench's probe of the whole deck and runs its held staircase beside both starts (Run time of CI).
