# Thermometer-coded DAC

Review item F1. The DAC below was built and run in the DAC and ring benches in a copy of the cells, and every row it was run against holds. It is not yet in `cells/dac.spice`, because it holds about 560 kit devices against 66 (see Simulation cost): a ring deck loads in 15 s instead of 1.2 s and runs about six times slower, the ring bench took 41 minutes at tt against its 15-minute limit, and the whole-deck model and loop benches would roughly double in time. Its netlist is listed in dac-thermometer-netlist.md. The next step is to cut the device count, for example by letting the steering switches of each cell decode the row and column lines themselves (three switches to ictl, two to the divider and three to vdd a cell, with no gate), which would bring the DAC near 350 devices.

## Design

The starving current is I = I0 + code·Ilsb, with I0 from 72 unit sources (110.7 µA at tt, DAC alone with ictl held at 1.15 V) and the 32-unit span from 32 identical coarse cells. Every unit and cell carries 1.54 µA, one thirteenth of the 20 µA bias, so Ilsb is 48 nA. The nominal current at every code is the same as in the binary-weighted DAC that it replaces.

The five coarse bits (dac9..dac5, value C) are decoded inside the block into a thermometer code on(i) = (C > i). Each cell i has three ways out.

| Coarse value | Cell i | Its current goes to |
|---|---|---|
| C > i | on | ictl, through its own cascode |
| C = i | selected | the fine divider |
| C < i | off | vdd, through its own cascode |

The fine divider is 32 slices that share gate and source. 31 of them are steered to ictl or vdd by the fine bits (16, 8, 4, 2 and 1 slices for dac4..dac0), and one dump slice always goes to vdd. At a coarse carry (32k - 1 to 32k) cell k - 1 moves from the divider, where 31 of its 32 shares reached ictl, to ictl whole, and cell k enters the divider with every share on vdd. The step is the dump slice's share of one cell, so it is positive whatever the mismatch of the cells or the slices. The cell's cascode is 32 slices in parallel, so the unit's drain sits at the same voltage in the divider and on ictl, and its current is the same in both.

| Part | Size | Reason |
|---|---|---|
| Unit source | 1/2 µm | gm/ID near 11 at 1.54 µA, as before |
| Cell cascode | 32 × 1/8 µm | the divider's slices, so the unit sees one drain voltage both ways |
| Divider slice | 1/8 µm, one instance each | gm/ID near 20 at 48 nA, about 3.5 % current sigma in the kit's model |
| Divider path switches | 2 in series, 1/0.15 µm | a few mV at 1.54 µA, below the cascode |
| ictl and vdd switches | 0.42/0.15 µm nmos | the cascode holds the current, and t stays near 1 V both ways |
| Decoder gates | 0.42 and 0.84/0.15 µm | static logic, nanoseconds to settle before the next restart |

The decoder is an and-or gate with its complement (dac_ao21) built from kit transistors: row signals from dac9 and dac8, column signals from dac7..dac5, and on(i) = row above, or row equal and column above. The kit's standard cells were tried first. Their netlists place the drains on the rails, and ten kit inverters were enough to send the binary DAC's operating points into gmin stepping, where the same inverters as kit transistors were not. The DAC still needs gmin stepping at many codes without them (DAC operating-point convergence).

Each divider slice is its own instance because the kit draws one mismatch value for an instance whatever its m. A group written as one instance with m = 16 moves as a single device, which made the bit-3 carry read 2.0 LSB in one sample.

The gate filters (550 kΩ and 0.98 pF on each bias gate), the power-down transistors and I0 (XUfix with units = 72 and XMonfix with m = 72) are unchanged. The cascode gate nc now also carries about 8200 µm² of slice gate, so the filter's corner is lower and the bias takes longer to settle after power-down.

## Mismatch, before and after

Before, the coarse bits switched binary groups of separate units and the fine array divided a unit of its own. The design review ran the DAC alone at DC on the kit's mismatch models (ictl held at 1.15 V, 20 µA bias, 10 samples) and found the step from 511 to 512 between -28 and +30 LSB, 255 to 256 between -15 and +18 LSB and 31 to 32 between -0.9 and +3.7 LSB. The same deck here with seed 12 gave +31 LSB at 511 to 512.

After, the DAC alone in the same deck (seeds 0 and 11 to 17) gave every coarse carry between 0.95 and 1.09 LSB, both end steps between 0.92 and 1.06 LSB, and the fine bit-4 carry (527 to 528) between 0.70 and 1.24 LSB.

The DAC bench of that copy (benches/dac.py there, not yet in the project) measures the DAC loaded by the ring's starving mirror with the ring halted, reading the ring's supply current, which is the abscissa of the ring bench's gain fits too. It runs one DC sweep through both codes of every coarse carry, both end steps, the fit codes and the fine carries of cell 16, two decks side by side. It then runs a transient at each fit code of the band that holds 1 GHz and converts each step to a window-end move with that band's fitted gain, as the ring bench does. Each mismatch sample runs all of it, and two samples give different currents (ring current at code 0 of 222.7 µA for seed 1 and 238.0 µA for seed 2).

Over 12 samples at tt (`signoff sim signoff/pll.toml dac --corner tt --samples 12 -j 1`, schematic, seeds 1 to 12) every row holds:

| Figure | Least | Greatest | Row |
|---|---|---|---|
| dac.carry_step_min_lsb | 0.887 | 1.012 | dac_carry_positive, at least 0.5 |
| dac.carry_step_max_lsb | 1.035 | 1.154 | |
| dac.carry_step_min_ps | 2.58 ps | 3.17 ps | dac_carry_min, at least 2 |
| dac.carry_step_max_ps | 4.05 ps | 5.17 ps | dac_carry_max, at most 6 |
| dac.end_step_min_lsb | 0.914 | 1.021 | |
| dac.end_step_max_ps | 3.89 ps | 4.86 ps | |
| dac.fine_step_min_lsb | 0.638 | 1.016 | |
| dac.fine_step_max_lsb | 1.026 | 1.316 | |
| dac.band_1ghz | 3 | 3 | |

The carries spread from 0.89 to 1.15 LSB, which is the dump slice's share scaled by each cell's own current (about 3 % sigma a cell). The largest window-end move is at the first carry, where the current is lowest, and the smallest near the top code. The fine carries of cell 16 (bits 1 to 4) reach 0.64 LSB in one sample, so the slices hold the fine steps within 0.5 to 1.5 LSB over these samples with little margin. No row judges them.

## Runs

| Run | Corner | Result |
|---|---|---|
| DAC alone, ictl held at 1.15 V, ideal 20 µA, kit mismatch models, seeds 11 and 12, binary DAC | tt | 511 to 512 read +31 LSB with seed 12 |
| The same deck, thermometer DAC, seeds 0 and 11 to 17 | tt | carries 0.95 to 1.09 LSB |
| `signoff sim signoff/pll.toml dac --corner tt --samples 12 -j 1` | tt, 12 samples | every row met, 121 to 180 s a sample |
| `signoff sim` of the ring bench at tt, from a copy of signoff/pll.toml with minutes = 60 and the bench run with two sweep workers instead of three | tt | ring.f_low_mhz 294.6, f_high_mhz 1411.5, overlap_pct 48.3, step_min_ps 2.60, step_max_ps 5.45, band_step_max 1.097, so range_low, range_high, band_overlap, dac_step_min, dac_step_max and band_step are met. The window check gave 3.854 ps direct against 3.775 ps fitted at band 3, code 382. The bench took 2458 s against its 15 minutes |

The bench's samples ran one at a time (-j 1) because each sample runs two ngspice processes side by side.

An operating point of the ring deck at code 0 with the header of sample 2 read a ring current of 246.5 µA, where the DC sweep of the same sample read 238.0 µA. The two decks differ only in their code sources (V sources against B sources driven by the sweep index), so the kit's draw may not land on the same devices in both. The carry figures in LSB come from the DC sweep alone. The figures in ps combine the sweep's current ratios with the ring gain from the transient decks, and a common scale of the current cancels there, but a different draw of the ring's own mirror would not. This is not resolved.

## Simulation cost

The DAC now holds about 560 kit devices against 66 before. Loading a ring, DAC and reference deck went from 1.2 s to 15 s, and a ring transient at 1 GHz (op and 20 ns) took about 16 s against 2.7 s. In that copy, ring decks set the code and band with alter instead of alterparam and reset, so a deck is parsed once. The divider and detector benches still reset between runs and pay the load each time.

A DC sweep through the codes still needs gmin stepping at most points with the ring as the load, about 2 s a code. Tolerances tighter than reltol = 1e-6 made ngspice give up on the operating point and fall back on a transient, whose bias gates had not settled (67 nA through the 550 kΩ filter in one sample). In that copy, the DAC bench and the ring bench's DC table fail when that fallback appears.
