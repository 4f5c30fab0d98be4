# DAC level holder settling

With the two-level DAC (Thermometer-coded DAC) in the cells, the loop bench at tt stopped in its first calibration deck with "no restart edge raised en within reach". The ring ran too slowly for the window. The logic holds code 387 in band 7, where a free-running whole deck with the code set from the operating point on (built as the model bench builds it) ran at 1016 MHz. In the calibration deck the ring ran at 975 MHz in the first window, so the terminal count came only 0.4 ns before the next reference edge and en never fell. The ring's g then swung only up to 1.63 V, because a ring that never halts never rests at vdd. The low swing was a result of the fault, not its cause.

The cause is in the DAC's level holders. The calibration deck takes its operating point at the logic's reset code 512 (column 0, so no column slice passes through qon), and the logic drives its preset within the first nanosecond. qon was 128 lvt devices of 2/8 µm, 2048 µm² of gate. With no current its source floated up to 1.10 V. At code 387 four column slices (6.2 µA) must pass through it, and its source must fall by about 0.4 V. The on slices' current went into discharging that gate area instead of reaching ictl. The gate node nf sits behind the 550 kΩ filter, so it was dragged down with the source and recovered over microseconds. The operating point at every code is right, which is why the DAC and ring benches, which read every code from an operating point, missed it.

The operating point of the whole deck was checked first. At tt, with the reference's nodeset and the logic's outputs at their reset levels, the DAC sat where the thermometer DAC's note puts it (nb 0.705 V, nc 1.227 V, nf and ibias 1.369 V, m 0.379 V, p 0.806 V) and the reference at its working point (x 0.609 V, pg 1.125 V). With the fixed DAC below, the same deck gave the same levels to 0.1 mV with and without the nodeset, so no spurious solution of the DAC's xhigh_po resistors turned up at tt. The other corners were not checked.

## Fix

The level holders are now 16 lvt devices of 4/1 µm each, W/L 64 in 64 µm² of gate, against W/L 32 in 2048 µm² before. At W/L 32 and L = 1 µm the holders sat about 30 mV below p and every column carry read about 0.05 LSB low, so the width was doubled. One cascode of I0 passes its unit through qon, and one unit source feeds qoff, so neither holder ever runs empty. I0 still totals 88 units. Carrying 1 to 8 units, a holder's source moves by tens of millivolts from one code to the next, not by 0.4 V. The bleed into qon had to be cascoded. A bare unit with its drain on qon changed its current as qon moved. It took about 0.015 LSB from every column carry and gave the sum back at the row carries, which read 1.12 LSB against 1.02 LSB with the cascode (DAC bench without mismatch).

## Runs

A short deck (under `build/`, not kept) held iref and the DAC with ictl at 1.14 V from a source, with the tt header that signoff writes, and stepped the code from 512 to 387 at 5 ns with ideal 50 ps edges (schematic, gear integration, 0.5 ns largest step). Trap integration rang by ±3 µA from one 2 ns step to the next in the tail, so the table gives means over 2 ns. The current sunk from ictl after the step was:

| Time after the step | 128 × 2/8 µm holders (commit 4ddbe05) | 16 × 4/1 µm holders with a unit each (commit 3601485) | binary DAC (commit 8c17bfc) |
|---|---|---|---|
| 15 ns | 142.4 µA | 148.5 µA | 151.6 µA |
| 45 ns | 141.0 µA | 149.8 µA | 151.6 µA |
| 95 ns | 141.3 µA | 150.2 µA | 151.6 µA |
| 195 ns | 148.0 µA | 150.2 µA | 151.6 µA |
| 495 ns | 150.0 µA | 150.2 µA | 151.6 µA |
| 2.5 to 2.95 µs | 149.5 µA | 150.2 µA | 151.6 µA |

The remaining dip in the first 50 ns comes from the row cells. The cell that moves from selected to on had no current through its cascode, so its cascode's source has to settle, and nc is kicked by 16 mV. The binary DAC settles within 15 ns.

The loop bench's calibration deck at tt, code 387 in band 7, built by `benches/model.py` and run on its own with the same tt header (schematic):

| DAC | en falls | Ring, first window | Ring, fifth window |
|---|---|---|---|
| 128 × 2/8 µm holders (commit 4ddbe05) | never after the rise at 92.56 ns | 975.4 MHz | 1005.8 MHz |
| 8 × 4/1 µm holders with a bare unit on qon (a step on the way to commit 3601485) | 19.4 ns after each restart edge | 1015.5 MHz | 1014.6 MHz |
| binary DAC (commit 8c17bfc) | 19.3 ns after each restart edge | 1021.5 MHz | 1020.7 MHz |
| commit 3601485, in the loop bench's own first calibration deck (code 388) | 19.4 ns after each restart edge | 1015.6 MHz | 1014.8 MHz |

With the first DAC g swung from 0.08 to 1.63 V in every window, because the ring never halted.

The DAC bench without mismatch, `signoff sim signoff/pll.toml dac --corner tt --samples 0 -j 1` (schematic), gave these carries:

| Figure | 128 × 2/8 µm holders (commit 4ddbe05) | commit 3601485 |
|---|---|---|
| dac.carry_step_min_lsb | 0.907 | 0.916 |
| dac.carry_step_max_lsb | 1.086 | 1.068 |
| dac.carry_step_min_ps | 3.15 ps | 3.18 ps |
| dac.carry_step_max_ps | 5.25 ps | 5.17 ps |
| dac.fine_step_min_lsb | 0.981 | 0.981 |
| dac.fine_step_max_lsb | 1.029 | 1.028 |
