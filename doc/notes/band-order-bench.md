# Band order bench

The ring's band bank is binary weighted. Band bits 0 to 4 switch MIM capacitors of 0.7, 2, 4, 8 and 16 units onto the stage node, so each band code adds about one unit and every band must run slower than the band below it. The row band_order holds this: the smallest ratio f(band) / f(band + 1) over bands 0 to 31, at DAC code 512, must be at least 1.

The planted fault `tests/faults/ring_band_order.patch` swaps the 8-unit and 16-unit capacitors, which breaks that order. signoff reruns a fault's row at every corner. While the fault was aimed at band_overlap, each rerun was the whole ring bench, about 580 CPU-s a corner (`doc/notes/ring-run-time.md`), or about 30 CPU-minutes of the 200 that CI is allowed. The fault is now aimed at band_order, whose bench takes 84 to 107 CPU-s a corner.

## What the bench runs

`benches/bands.py` writes one ngspice deck with iref, dac and ring, their source impedances and loads, as the ring bench's decks have (`ring_deck` in `benches/common.py`). The DAC code is held at 512. The deck runs bands 0 to 31 in rising order, one transient each, and sets the band bits between transients with `alter` on the bit sources (`alter_bits`), so the deck is parsed once.

Each transient relaunches the ring with en at 0.5 ns. The bench reads the rising edges of r at vdd/2 from the waveform (wrdata, `model/measure.py`), drops the first two edges after en, and takes the frequency over the next ten cycles (edges 3 to 13), as the ring bench does.

The time step and run length of a band come from the band below it:

| Setting | Band 0 | Bands 1 to 31 |
|---|---|---|
| Time step | 8 ps (0.4 ns / 50) | period of the band below / 50 |
| Run after en | 15 ns | 15 × 1.15 × period of the band below |
| Second run, if edge 13 is not read | 45 ns | three times as long, same step |

A `meas` in the deck reads edges 3 and 13 after each transient to time the next band. A band in order is slower than the one below, so it gets at least 50 steps a cycle. The margin of 1.15 covers the largest step of 1.13 that band_step allows between neighbours. Edges in the last three time steps of a run are not read, because ngspice shortens the final step to land on the stop time.

Note the following when you change the deck:

- A `meas` that finds too few edges prints `Error: measure edge_last when(WHEN) : out of interval`. The bench cuts exactly these lines from the log check (`MISSED_EDGE`), and every other error still fails the run. The value set before the `meas` (-1) is kept when it fails, which is how the deck detects the missing edge.
- The period and run length that carry from one band to the next are kept in the const plot (`let const.period`), because `destroy all` removes the transient's plot after each band.

A band whose ring has settled at a DC level after its second run (r crosses vdd/2 nowhere in the second half and moves by less than 5 % of vdd over the last quarter, as in the ring bench) is read as 0 Hz and makes band_ratio_min 0, so the row fails and the log names the band. A band that still swings but lacks edges stops the bench with an error.

## Figures

| Figure | Meaning |
|---|---|
| band_ratio_min | Smallest f(band) / f(band + 1), 0 if a band stopped |
| f_band0_mhz | Band 0 at code 512 |
| f_band31_mhz | Band 31 at code 512 |
| stopped_bands | Bands whose ring settled at a DC level |
| bands_seconds | Wall time of the bench |

## Results

The figures come from the schematic, from `signoff sim signoff/pll.toml bands --corner CORNER --out build/signoff/bands_CORNER` on commit 1fdd671, one corner at a time, timed with `/usr/bin/time -f "%e s wall %U user %S sys"`. CPU-s is user plus system time. The machine was shared with other work (load 3 to 5 on 8 cores).

| Corner | band_ratio_min | Smallest pair | f_band0_mhz | f_band31_mhz | stopped_bands | CPU-s | Wall-s |
|---|---|---|---|---|---|---|---|
| tt | 1.02505 | 30 and 31 | 1661.9 | 362.07 | 0 | 84.3 | 83.6 |
| ss_hot | 1.00198 | 1 and 2 | 1300.0 | 287.88 | 0 | 90.1 | 89.5 |
| ff_cold | 1.0235 | 30 and 31 | 2235.2 | 502.87 | 0 | 107.1 | 106.5 |

No band needed its second run, and the fewest steps a cycle were 51.3, 50.1 and 51.2. The bench's minutes in `signoff/pll.toml` is 10, more than twice its longest time alone.

At ss_hot band 2 runs only 0.2 % slower than band 1 at code 512 (1218.5 against 1220.9 MHz), and band 6 only 2.7 % slower than band 5. Both steps clear bit 0 and set bit 1. The same two bands run with an equal number of steps a cycle in both, from the header and netlist of the ss_hot run with plain `ngspice -b`, gave ratios of 1.00176, 1.00179 and 1.00179 at 50, 100 and 200 steps a cycle, so the small margin belongs to the circuit and not to the time step. The row holds at every corner, but a change to bit 0's or bit 1's capacitor or switch must be checked at ss_hot. The cell's own comment gives the same weakness for a full-unit bit 0.

## Under the fault

The patch was applied (`patch -p1`) to a copy of commit 1fdd671 in /tmp, and the bench was run there with `signoff sim` at tt and ss_hot:

| Corner | band_ratio_min | Cause | CPU-s | Wall-s |
|---|---|---|---|---|
| tt | 0.646839 | band 16 at 830 MHz against 537 MHz for band 15 | 100.5 | 100.1 |
| ss_hot | 0 | bands 8 to 14 stopped, with r at 0.765 V | 101.9 | 101.0 |

band_order is missed at both corners, so the fault is caught. At ss_hot the running bands 15 and 16 gave a ratio of 0.788. The ring bench found its stopped points under the same fault in bands 8 to 15 (`doc/notes/ring-stopped-band.md`).

## What was not run

The ring bench and its rows are unchanged and were not run again. The fault was not run at ff_cold, and neither `signoff run` nor `.ci/run` was run. From the runs above, the fault's three reruns should drop from about 1750 to about 320 CPU-s, and the bench's own three corners add about 280 CPU-s, a saving of about 19 CPU-minutes in a CI run. No layout exists, so every figure is from the schematic.
