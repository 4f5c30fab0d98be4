# Ring speed margin

The runs below were made in a copy of the cells with the redesigned ring, which `cells/ring.spice` now holds, and with the DAC's fixed current I0 raised from 72 to 88 units.

range_high held at ss_hot with 1102 MHz on the schematic. A drawn ring runs slower, and the slow corner is not the slowest case. The ring bench at the crossing of ss devices, 1.71 V and -40 °C with high resistors and capacitors (`signoff sim signoff/pll.toml ring --corner ss_hot --at temp=-40`; its header includes `parameters_fet_ss`, `res_high__cap_high`, `.temp -40.0` and `vdd=1.71`) gave these figures:

| figure | crossing, old ring |
|---|---|
| f_low_mhz | 177.3 |
| f_high_mhz | 955.6 |
| overlap_pct | 51.9 |
| step_min_ps, step_max_ps | 3.48, 6.31 |
| band_step_max | 1.116 |

The bench then stopped with "no band holds 1000 MHz". The DAC gives the same current there as at ss_hot (188.5 against 185.9 µA at code 0, from .op with the ring halted). The ring is 13 % slower because cold switches need more of the swing before they carry the stage current. ictl sits at 0.90 V there against 1.10 V at ss_hot.

The aim was band 0 at 1.2 GHz or more at ss_hot and at the crossing, on the schematic with the wire loads of `doc/notes/ring-floorplan.md`. The DAC step had to stay within 2 to 6 ps at all four corners.

## What limits it

The DAC step is 20 ns × α × ΔI/I, where α is the slope of ln f against ln I. One code is ΔI/I = 4.1e-4 of the current at code 0 and 3.0e-4 at code 1023. The step window of 2 to 6 ps therefore needs α between about 0.34 at the top code and 0.73 at code 0, in every band and at every corner.

A starved stage does part of its swing without the DAC. Its internal node h (or f) is charged to the rail while the switch is off, and it dumps that charge into the stage node when the switch turns on. The switch also drops part of the supply. Both count for more in band 0, where the stage node is light, than in band 31. A lightly starved, fast ring therefore has a low α in band 0, at ss_hot most of all (hot, weak switches). It has a high α in band 31 at the crossing. Every change that sped up band 0 alone widened that spread.

Average α from probe runs at codes 0 and 1023 (iref, dac and ring, schematic). Q is the largest band-31 α over the smallest band-0 α. The old ring's bench ratio of 6.31 / 2.35 came from Q = 1.59.

| ring | ss_hot α band 0 | crossing α band 31 | Q | crossing band 0, code 1023 (MHz) |
|---|---|---|---|---|
| old ring, old wires | 0.463 | 0.734 | 1.59 | 957 |
| held bank, headers 56 µm, wires 5 to 8 fF | – | 0.577 | – | 1340 |
| headers 44 µm | 0.334 | 0.684 | 2.05 | 1185 |
| headers 44 µm, fingered drains, lvt NMOS switches | 0.376 | 0.699 | 1.86 | 1285 |
| as above, floorplan wires | 0.386 | 0.697 | 1.81 | 1207 |
| switches 6 and 3 µm | 0.493 | 0.806 | 1.63 | 1190 |
| switches 8 and 4 µm | 0.557 | 0.849 | 1.52 | 1123 |
| switches 7 and 3.5 µm, headers 52 µm | 0.474 | 0.801 | 1.69 | 1317 |
| switches 10 and 3.5 µm, headers 48 µm, 1.7 µm unit | 0.538 | 0.889 | 1.67 | 1185 |
| switches 8 and 4 µm, headers 48 µm, 1.7 µm unit | 0.530 | 0.844 | 1.59 | 1204 |

Two levers narrowed the spread without costing much speed. Fingered headers and footers with shared drain stripes halve the charge on h and f. Wider switches (8 and 4 µm) drop less of the stage current.

## Attempts with the full bench

| ring | corner | f_high (MHz) | f_low (MHz) | step (ps) | band step | overlap (%) |
|---|---|---|---|---|---|---|
| held bank, headers 56 µm, switches 4 and 2 µm, 1.6 µm unit | crossing | 1340 | 199.9 | 2.07 to 5.52 | 1.119 | 28.4 |
| same | tt | 1867 | 313.1 | 1.43 to 4.48 | 1.104 | 8.1 |
| headers 44 µm fingered, lvt switches 4 and 2 µm | crossing | 1285 | 173.1 | 2.84 to 6.32 | 1.125 | 41.8 |
| same | ss_hot | 1417 | 211.1 | 1.80 to 5.17 | 1.130 | 31.0 |
| headers 48 µm, switches 8 and 4 µm, 1.7 µm unit | ss_hot | 1387 | 243.3 | 2.73 to 7.00 | 1.116 | 61.2 |
| same | crossing | 1203 | 190.8 | 3.68 to 7.18 | 1.105 | 62.9 |

With 56 µm headers, band 0 at tt moved only from 1690 to 1867 MHz over the whole code range. Its step at code 1023 was 1.43 ps, and the band overlapped its neighbour by 8 %.

The last ring's steps spanned 2.73 to 7.18 ps, a ratio of 2.63, which fits a 3 to 1 window. The DAC's fixed current I0 was raised from 72 to 88 units to move the window. The largest step is at the low codes and scales as 72 / 88. The smallest is at the top codes and scales as (72 + 32) / (88 + 32). That gives 5.9 and 2.4 ps. The extra current raises band 31 at ff_cold by about (88 / 72)^0.8, so the headers went back to 44 µm and the unit up to 1.75 µm to keep f_low under 500 MHz. Those two changes move the speed back down by about the same factor.

## Final ring

Headers 44 µm (8 fingers) and footers 11 µm (4 fingers), switches 8 and 4 µm (lvt NMOS), a 1.75 µm MIM unit with bit 0 at 0.7 of a unit, the floorplan wire loads, and I0 = 88 units. Ring bench, schematic, `signoff sim signoff/pll.toml ring --corner C` and, for the crossing, `--corner ss_hot --at temp=-40`:

| figure | tt | ss_hot | ff_cold | crossing | limit |
|---|---|---|---|---|---|
| f_low_mhz | 320.1 | 253.5 | 445.4 | 199.4 | at most 500 |
| f_high_mhz | 1780.6 | 1387.7 | 2394.1 | 1219.6 | at least 1000 (aim 1200) |
| overlap_pct | 51.9 | 50.6 | 49.2 | 56.5 | at least 10 |
| step_min_ps | 2.53 | 2.36 | 2.51 | 3.20 | at least 2 |
| step_max_ps | 5.32 | 5.58 | 5.24 | 5.85 | at most 6 |
| band_step_max | 1.091 | 1.121 | 1.089 | 1.105 | at most 1.13 |
| drift_ps | 0.17 | 0.29 | 0.16 | 0.43 | at most 2 |
| band_1ghz, code_1ghz | 7, 361 | 5, 563 | 12, 459 | 1, 349 | |
| kvco_ps_per_code (fitted, direct) | 4.24, 4.26 | 3.80, 3.82 | 4.33, 4.35 | 3.94, 4.21 | |
| ictl_v | 1.137 | 1.101 | 1.203 | 0.908 | |
| ring_power_mw | 1.277 | 1.013 | 1.751 | 0.856 | |
| dac_power_mw | 0.056 | 0.030 | 0.062 | 0.047 | |
| iref_power_mw | 0.109 | 0.082 | 0.142 | 0.094 | |
| ring_seconds | 376 | 418 | 434 | 398 | |

Band 0 reaches 1388 MHz at ss_hot and 1220 MHz at the crossing, against 1102 and 956 MHz before. The wire loads are 1.5 to 3.5 times the former guesses. The largest step, 5.85 ps at the crossing, is at the 31-to-32 carry of a heavy band. The present DAC's step there is 10 % larger than at code 0 (3.41e-4 of the current against 3.11e-4). A DAC whose coarse carries are exact would bring it to about 5.4 ps.

The ring takes 1.28 mW at tt against 0.82 mW before, so the IP's 3.99 mW at tt (loop bench, former ring) becomes about 4.45 mW, against 15 mW. The headers stay at L = 0.35 µm. A longer header would need more width for the same current, and the extra drain charge lowers band 0's α, which the step window cannot afford.

At the crossing the fitted and direct window-end moves differ by 6.8 %, against the bench's 10 % tolerance. The cubic fit through four codes is coarsest where ln f bends most, in band 1 at low current.

A drawn ring will still lose some speed. The devices' own layout parasitics are not in these figures, only the routed wire between them. The margin is 22 % above range_high at the crossing and 39 % at ss_hot.
