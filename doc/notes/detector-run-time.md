# Run time of the detector bench

The detector bench finds the threshold of every trim code from transients of the detector alone, with the ring's captured r replayed at its pin and the test en edge placed by a parameter. Each run lasts about 3 to 4 ns at the 2 ps step and takes 1.5 to 2 CPU-s. At commit 3d00b13 a corner held 179 such runs, besides the band choice, the capture and the cal scan, and the bench took 346 to 413 CPU-s a corner. It now holds 83 to 90 runs and takes 211 to 222 CPU-s. The rows, the decks they come from and their meaning are unchanged.

## Searches

Bisection of a bracket always ends on a cell of one grid, the bracket halved until a cell is no wider than 0.5 ps. A bracket beside a known code (3.5 ps) has eight cells of 0.4375 ps, and a fresh bracket (24 or 48 ps) has cells of 0.375 ps. The threshold is the mean of the closest early and late offsets, which are the two ends of that cell, so every search that ends on the same cell gives the same threshold from the same runs. The bench uses this in two ways.

A fresh search (code 0, code 31, and code 16 from early) runs an end of its bracket only when the result rests on it. Before, it ran both ends first, two runs that no figure used while the threshold lay inside. An end found on the wrong side still moves the bracket 20 ps beyond it.

A search beside a known code walks the grid instead of bisecting it. It runs the grid point nearest a prediction, then steps one point at a time towards the threshold until an early and a late point are neighbours. The prediction is the walk's mean step so far (3 ps for its first code), and for code 16 from late it is the result from early. A prediction in the right cell takes two runs where bisection took five with its ends, and one a cell off takes at most three. A threshold outside the bracket hands the search over to bisection beyond the end passed, as before.

Both searches assume, as bisection does, that the decision changes once across the bracket. The pytest cases run them in ngspice against a stand-in decision, with thresholds inside, at the ends of and outside the bracket, and compare every result with a search that checks both ends first.

## Late-only runs

The replay holds r at the halted ring's level, within its 2 mV tolerance, up to its first corner (0.69 ns at tt). Until then every source of a run that preconditions late is constant, so the detector stays at its operating point. The decks of codes 0 to 15 and 17 to 31 therefore start at that corner, with the replay and every time in them moved by it. This saves about a tenth of each of their runs. The code-16 searches, the decision runs and the cal scan keep the whole replay.

The offsets come from crossing times that echo prints to six digits, or 0.01 ps, so moving time 0 changes their rounding. This moved six thresholds at tt and ten at ss_hot by 0.005 ps, which shows as 0.01 ps in the log, and trim_step_max_ps at ss_hot from 3.91 to 3.905 ps. No other figure moved at any corner.

## Band choice and ring decks

The two trial bands now run to 3.5 ns (band 0) and 6 ns (band 12) in place of 8 ns. The third r rise after the relaunch, the last one the period needs, came at 2.86 and 5.16 ns at ss_hot, the slowest corner, in the run of commit 3d00b13 below. A band with fewer than three rises by its stop runs again to 8 ns. The period is read from the written r through model/measure.py, which interpolates the crossing as meas does.

The band and capture decks use KLU. The decks of commit 3d00b13 at tt were run again with `ngspice -b` to compare the solvers. On the capture KLU took the same time points and about 6 % less time, and v(r) differed by at most 2.4 nV. The detector-only decks keep the default solver, because one code-16 run took 1.83 s of analysis with KLU against 1.46 s without.

The 2 ps step, the 0.8 ns between the test edge and the read of the decision, the 9 ns capture, both decision runs and the 32-code cal scan are unchanged. The cal scan and the two ring decks are now about a third of the bench's time.

## Results

The runs were `/usr/bin/time -f "%e s wall %U user %S sys" signoff sim signoff/pll.toml detector --corner C` on the schematic, one corner at a time, on an 8-core machine that other work loaded to 7 to 10. Before is commit 3d00b13 and after is commit 866fcdc. CPU-s is user plus system time, and it includes the ngspice runs. Under this load the CPU time of the same work varies from run to run.

| Corner | CPU-s before | CPU-s after | Wall s before | Wall s after | Threshold runs before | Threshold runs after |
|---|---|---|---|---|---|---|
| tt | 391 | 211 | 214 | 124 | 179 | 83 |
| ss_hot | 346 | 221 | 172 | 141 | 179 | 90 |
| ff_cold | 413 | 222 | 191 | 112 | 179 | 83 |

The figures are from the same runs.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| threshold_ps | -9.8475 | -9.8475 | -11.4175 | -11.4175 | -12.0425 | -12.0425 |
| hysteresis_ps | 0.375 | 0.375 | 1.125 | 1.125 | 0.375 | 0.375 |
| trim_step_max_ps | 3.47 | 3.47 | 3.91 | 3.905 | 3.03 | 3.03 |
| trim_step_min_ps | 2.59 | 2.59 | 3.03 | 3.03 | 2.15 | 2.15 |
| trim_range_ps | 93.375 | 93.375 | 104.62 | 104.62 | 79.5 | 79.5 |
| target_code | 18 | 18 | 18 | 18 | 19 | 19 |
| decision_ps | 489.11 | 489.11 | 674.67 | 674.67 | 367.58 | 367.58 |
| cal_code | 19 | 19 | 17 | 17 | 23 | 23 |
| band | 8 | 8 | 5 | 5 | 12 | 12 |
