# Thermometer-coded DAC

Review item F1. The DAC below is thermometer-coded in two levels with a fine divider below them, so every coarse carry is positive under mismatch by construction. It was in `cells/dac.spice` for two CI runs and was taken out again, because the whole deck's divider stopped halting the ring at tt with it (see Whole deck). `cells/dac.spice` holds the binary DAC, and the two-level netlist is in the history at commit c2218d5. It holds 157 kit devices (149 transistors, 5 resistors, 3 capacitors) and 64 internal nodes, against 72 devices and 34 nodes in the binary DAC and about 560 devices in the first thermometer design (listed in dac-thermometer-netlist.md). The ring bench takes about as long with it as with the binary DAC.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| enb | in | Power-down, active high. Pulls the three bias gates to vss |
| ibias | in | 20 µA from the reference |
| dac9..dac0 | in | Code, dac9 most significant |
| ictl | out | Starving current I = I0 + code·Ilsb, sunk from the ring's input diode |

## Design

Every unit carries 1.54 µA, one thirteenth of the bias. I0 is 88 units and the span is 32 units, so Ilsb is 48 nA, as in the binary DAC.

The code is split three ways, and each level passes on only the one element that the next level divides.

| Level | Bits | Elements | Element i is on (to ictl) | Selected | Off (to vdd) |
|---|---|---|---|---|---|
| Row cells | dac9, dac8 (row R) | 4 cells of 8 units | R > i | R = i, to the column slices | R < i |
| Column slices | dac7..dac5 (column C) | 8 slices of the selected cell | C > i | C = i, to the fine divider | C < i |
| Fine divider | dac4..dac0 | 32 slices of the selected column slice | binary groups of 16, 8, 4, 2 and 1 slices by their bit | | the dump slice, always |

At a column carry (32k - 1 to 32k) the divided slice, of which 31 shares reached ictl, goes to ictl whole, and the next slice enters the divider with every share off. At a row carry the divided cell, of which 7 slices and 31/32 of the eighth reached ictl, goes to ictl whole. Either way the step is the dump slice's share of one column slice, so it is positive whatever the mismatch of the cells, the slices or the fine groups. The fine slices share gate and source, and so do the column slices, so each level's split depends only on the matching of its own devices.

No decoder gates are needed. A row cell's on, off and select paths are one or two switches in series or in parallel, gated by dac9, dac8 and their complements (cell 0 has no off path and cell 3 no on path). The column slices go through a three-level switch tree. At each level the lower half goes up (toward on) while the level's bit is high and the upper half goes down (toward off) while it is low, so every slice passes three switches and the tree needs 40 of them. The only logic is the ten bit inverters.

Each row cell and I0 have their own cascode, so a unit's drain never moves when another cell switches (DAC shared cascode). On and off leave through the cascode, and the selected path leaves below it through two 8 µm switches into the column slices' common source m. An always-on 4 µm switch in the cascode path gives the unit the same drop both ways (DAC select switch drop). The drains of on and off column slices go to qon and qoff, two lvt level holders on the fine slices' gate, which hold them within tens of millivolts of the fine divider's common source p (DAC column slice drain level). The fine switches are lvt, 0.42 µm a slice, so every group drain follows ictl when on (DAC fine switch size, DAC fine headroom).

The three gate levels come from one 20 µA branch: the unit diode sets nb, and two resistors in series above it set nc and nf, each through its own 550 kΩ and 0.98 pF filter. With the header that signoff writes for tt, and the ring as the load at code 527, the levels are:

| Node | Voltage | Set by |
|---|---|---|
| nb | 0.70 V | unit diode |
| m (unit drains) | 0.38 V | nc less a column slice's VGS |
| p (fine sources) | 0.80 V | nf less a fine slice's VGS |
| fine drains, on | 1.12 V | ictl through an lvt switch |
| ibias | 1.37 V | top of the chain (1.40 V with the binary DAC) |

| Part | Size | Reason |
|---|---|---|
| Unit source, I0 and cells | 2/4 µm | 1.54 µA. At 1/2 µm a 4 mV switch drop moved a row carry by 0.3 LSB |
| Cascodes, column slices | 2/8 µm, one a unit | equal density, so a cell's unit sees the same drain on its cascode and at m |
| Fine slices and dump | 2/8 µm lvt, one instance each | 48 nA. lvt keeps p low enough under the fine drains. Separate instances, because the kit draws one mismatch value per instance whatever its m (DAC slice mismatch) |
| Level holders qon, qoff | 128 × 2/8 µm lvt | the density of four columns of fine slices, so qon and qoff sit near p |
| Select switches | 8 µm | a few mV at 12 µA |
| Matching switch | 4 µm | the two select switches in series |
| Column tree switches | 1.68, 0.84, 0.42 µm from the root | the same current density at each level |
| Fine switches | lvt, 0.42 µm a slice (6.72 µm for bit 4) | the same drain level for every group |
| Bias resistors | xhigh_po, 1.0 and 3.6 µm | p 0.43 V above m, m at 0.38 V |

## Mismatch

`signoff sim signoff/pll.toml dac --corner tt --samples 12 -j 1`, schematic, seeds 1 to 12, DAC bench:

| Figure | Least | Greatest | Row |
|---|---|---|---|
| dac.carry_step_min_lsb | 0.858 | 0.960 | dac_carry_positive, at least 0.5 |
| dac.carry_step_max_lsb | 1.070 | 1.150 | |
| dac.carry_step_min_ps | 2.96 ps | 3.43 ps | dac_carry_min, at least 2 |
| dac.carry_step_max_ps | 5.01 ps | 5.74 ps | dac_carry_max, at most 6 |
| dac.fine_step_min_lsb | 0.540 | 0.967 | |
| dac.fine_step_max_lsb | 1.041 | 1.356 | |
| dac.band_1ghz | 7 | 7 | |
| dac.dac_seconds | 47 s | 79 s | |

Every sample meets the three rows. A sample took 47 to 79 s and the whole run 719 s, so the bench's limit of 15 minutes holds all twelve samples run one at a time. The carries spread from 0.86 to 1.15 LSB. Without mismatch (the same ring deck with signoff's tt header) they spread from 0.91 to 1.09 LSB in a pattern that repeats in every row cell, about 1.08 into columns 1 and 7 and 0.91 into column 4. The likely cause is that qon and qoff sit a few tens of millivolts from p, by an amount that depends on how many slices each carries. The largest window-end move is at the first carry (31 to 32), where the current is lowest, and it leaves 0.26 ps to the dac_carry_max limit. Those fine carries reach 0.54 LSB in one sample, so the fine slices hold the fine step within 0.5 to 1.5 LSB over these samples with little margin.

The bench (`benches/dac.py`) loads the DAC with the ring's starving mirror and halts the ring. One deck reads the ring's supply current at both codes of every coarse carry, both end steps, the fit codes and the fine carries of the column slice that code 512 selects (codes 513 to 528). A second part runs the fit codes at the bands within 15 % of 1 GHz and fits their gain, as the ring bench does. Each step is given in LSB of the span from code 0 to 1023, and as a window-end move with the fitted gain of the band that holds 1 GHz. The carry figures include both end steps. The fine steps are printed but judged by no row.

## Ring bench

`signoff sim signoff/pll.toml ring --corner tt`, schematic, with this DAC in the cells:

| Row | Figure | Two-level DAC | Binary DAC | Limit |
|---|---|---|---|---|
| range_low | ring.f_low_mhz | 318.0 MHz | 320.1 MHz | at most 500 |
| range_high | ring.f_high_mhz | 1772.6 MHz | 1780.6 MHz | at least 1000 |
| band_overlap | ring.overlap_pct | 51.9 % | 51.9 % | at least 10 |
| dac_step_min | ring.step_min_ps | 2.39 ps | 2.53 ps | at least 2 |
| dac_step_max | ring.step_max_ps | 5.68 ps | 5.32 ps | at most 6 |
| band_step | ring.band_step_max | 1.090 | 1.091 | at most 1.13 |
| ring_drift | ring.drift_ps | 0.28 ps | 0.18 ps | at most 2 |
| | ring.kvco_ps_per_code, fitted and direct | 4.205 and 4.164 ps at band 7, code 387 | 4.239 and 4.256 ps at band 7, code 361 | |
| | ring.ictl_v | 1.1375 V | 1.1373 V | |
| | ring.ring_seconds | 392 s | 290 s | 15 minutes |

Every ring row holds with the two-level DAC. The binary DAC column is the same bench run on the binary DAC of commit 66d4fea, one run after the other on the same shared machine. The DAC's nominal current follows the binary DAC's to within 1 % (ring supply current 278.5 against 280.8 µA at code 0 and 368.6 against 371.6 µA at code 1023, ring deck with signoff's tt header), so the tuning figures hardly move. The step figures move because the carries of the two DACs differ.

## Simulation cost

The decks below hold iref, DAC and ring as the ring bench builds them, with signoff's tt header, run one at a time with one thread (schematic). The load is the time to parse and set up a deck, and a code change is one alterparam, reset and operating point.

| DAC | Kit devices | Load | Code change | Transient, op and 20.5 ns at band 3, code 382 |
|---|---|---|---|---|
| binary | 72 | 1.1 s | 0.60 s | 1.54 s |
| first thermometer design | about 560 | 13.0 s | 4.6 s | 13.9 s |
| two-level thermometer | 157 | 1.7 s | 1.05 s | 2.80 s |

The time goes into the reset that each code change needs and into the transient's device evaluations, both of which grow with the device count. The operating point itself takes 0.01 to 0.15 s with the binary and two-level DACs and about 0.5 s with the first thermometer design. Dynamic gmin stepping appears at 2 of the 6 codes with the binary DAC, 4 with the two-level DAC and 6 with the first thermometer design.

The ring bench took 392 s with the two-level DAC against 290 s with the binary DAC in the runs above, and 462 s with the first version of the two-level DAC earlier in the same session. The first thermometer design took 2458 s in its own run, with two sweep workers instead of three, against the bench's 15-minute limit. Other people's simulations shared the machine during all of these runs.

## Other corners

At ss_hot, `signoff sim signoff/pll.toml ring --corner ss_hot` (schematic) meets every ring row: f_low_mhz 250.8, f_high_mhz 1379.1, overlap_pct 51.0, step_min_ps 2.03, step_max_ps 5.70, band_step_max 1.121 and drift_ps 0.25, in 432 s. The smallest step leaves 0.03 ps to its limit, against 2.36 ps with the binary DAC (ring-speed-margin.md). `signoff sim signoff/pll.toml dac --corner ss_hot`, which runs the 12 mismatch samples of the rows side by side (320 s), meets all three rows:

| Figure | Least | Greatest | Row |
|---|---|---|---|
| dac.carry_step_min_lsb | 0.725 | 0.848 | dac_carry_positive, at least 0.5 |
| dac.carry_step_min_ps | 2.38 ps | 2.94 ps | dac_carry_min, at least 2 |
| dac.carry_step_max_ps | 4.73 ps | 5.41 ps | dac_carry_max, at most 6 |
| dac.fine_step_min_lsb | 0.615 | 0.980 | |

The carries are lower at ss_hot than at tt. Without mismatch (the ring deck with the ss_hot header, DAC bench codes) they spread from 0.81 to 1.04 LSB, and the carries into column 4 are the lowest in every row cell (0.81 to 0.82 LSB). This is the same pattern as at tt, larger, and likely sets the ring bench's smallest step there (895 to 896 lies near the top code, where a code moves the window end least).

At the crossing of ss devices, 1.71 V and -40 °C (the ss_hot header with .temp -40, the ring deck without mismatch, DAC bench codes) the carries spread from 0.95 to 1.16 LSB and the fine carries from 0.93 to 1.07 LSB. ictl sits at 0.89 V there, so an on fine drain is only 0.07 V above p (0.82 V). No mismatch run was made at the crossing, and the fine slices may leave saturation in some samples.

ff_cold was not run. Its DAC bench was started and stopped, because signoff ran its twelve samples side by side and the machine was shared.

## Open

- The DAC and ring benches were run with this DAC at tt and ss_hot. ff_cold, and the divider, start-up, detector, model and loop benches, have not been run with it.
- The ring's smallest step at ss_hot (2.03 ps) and the fine headroom at the slow cold crossing (0.07 V) are thin. The first comes from the column slices' drain levels and the second from the three-level stack under ictl. Wider margins would need level holders that follow the number of slices they carry, and a lower p.
- The row cells (m = 8) and I0 (m = 88) are single instances, so each draws the mismatch of one unit. That overstates their spread, which moves only the size of an LSB between rows, not the sign of any carry.

## Whole deck

`.ci/run` on clean clones of commits 116e14c and da52448 (schematic) ran every bench with this DAC. The DAC bench met its three rows in all 12 samples and the ring bench met every ring row at the three corners. The loop bench at tt stopped in its calibration deck with "no restart edge raised en within reach": after the first restart edge en rose at 92.56 ns and never fell, and the ring ran free at 975 MHz (band 7, code 387, the logic holding the code).

The same calibration deck was run again outside the repository in two copies. With this DAC and without the reference's nodeset, en again never fell, and g swung only from 0.08 to 1.63 V. With the binary DAC and the nodeset, en fell 19.3 ns after each restart edge, the ring ran at 1020 MHz, and g swung from 0.06 to 1.85 V. The prescaler is clocked by g, so a g that stops 0.17 V below the rail is the likely reason that no terminal count came. Why the ring's swing falls with this DAC at the same nominal current is not known yet. The DAC bench (`benches/dac.py`) and its rows dac_carry_positive, dac_carry_min and dac_carry_max return to `signoff/pll.toml` with the DAC.
