# Thermometer-coded DAC

Review item F1. The DAC below is thermometer-coded in two levels with a fine divider below them, so every coarse carry is positive under mismatch by construction. It is not in the cells. It was taken out once, after the whole deck's divider stopped halting the ring at tt with it, and then tried again with shorter level holders, with which the loop at tt runs through but locks 41.5 ps late (see Whole deck). `cells/dac.spice` holds the binary DAC, and the two-level netlist with the present level holders is in the history at commit 3601485. It holds 159 kit devices (151 transistors, 5 resistors, 3 capacitors) and 64 internal nodes, against 72 devices and 34 nodes in the binary DAC and about 560 devices in the first thermometer design (listed in dac-thermometer-netlist.md). The ring bench takes about as long with it as with the binary DAC.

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

Each row cell and I0 have their own cascode, so a unit's drain never moves when another cell switches (DAC shared cascode). On and off leave through the cascode, and the selected path leaves below it through two 8 µm switches into the column slices' common source m. An always-on 4 µm switch in the cascode path gives the unit the same drop both ways (DAC select switch drop). The drains of on and off column slices go to qon and qoff, two lvt level holders on the fine slices' gate, which hold them within tens of millivolts of the fine divider's common source p (DAC column slice drain level). One of I0's cascodes passes its unit through qon and a separate unit feeds qoff, so neither holder is ever empty, and the holders are short, so the current settles to within 0.3 % 50 ns after a change of row and column (DAC level holder settling). The fine switches are lvt, 0.42 µm a slice, so every group drain follows ictl when on (DAC fine switch size, DAC fine headroom).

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
| Level holders qon, qoff | 16 × 4/1 µm lvt | W/L 64 puts a holder's source near p. Small gate area, so a change of column settles in tens of ns |
| Holder units | I0 cascode 2/8 µm into qon, unit 2/4 µm into qoff | a holder never empty. The one into qon is cascoded, because its current must not follow qon |
| Select switches | 8 µm | a few mV at 12 µA |
| Matching switch | 4 µm | the two select switches in series |
| Column tree switches | 1.68, 0.84, 0.42 µm from the root | the same current density at each level |
| Fine switches | lvt, 0.42 µm a slice (6.72 µm for bit 4) | the same drain level for every group |
| Bias resistors | xhigh_po, 1.0 and 3.6 µm | p 0.43 V above m, m at 0.38 V |

## Mismatch

`signoff sim signoff/pll.toml dac --corner tt -j 1` (12 samples, seeds 1 to 12), schematic, DAC bench on commit 3601485:

| Figure | Least | Greatest | Row |
|---|---|---|---|
| dac.carry_step_min_lsb | 0.828 | 0.983 | dac_carry_positive, at least 0.5 |
| dac.carry_step_max_lsb | 1.053 | 1.162 | |
| dac.carry_step_min_ps | 2.96 ps | 3.43 ps | dac_carry_min, at least 2 |
| dac.carry_step_max_ps | 4.76 ps | 5.66 ps | dac_carry_max, at most 6 |
| dac.fine_step_min_lsb | 0.730 | 1.030 | |
| dac.fine_step_max_lsb | 1.042 | 1.283 | |
| dac.band_1ghz | 6 | 8 | |
| dac.dac_seconds | 47 s | 76 s | |

Every sample meets the three rows, and the run took 722 s. The smallest carry (0.83 LSB, sample 4) is 383 to 384, into column 4 of row cell 1. Without mismatch the carries spread from 0.92 to 1.07 LSB, lowest (0.92 to 0.93) into column 4 in every row cell and highest (1.05 to 1.07) into columns 1 and 7, the pattern that the first holders showed more strongly. The likely cause is that qon and qoff sit a few tens of millivolts from p, by an amount that depends on how many slices each carries. The largest window-end move leaves 0.34 ps to the dac_carry_max limit. The fine carries stayed within 0.73 to 1.28 LSB.

With the first holders (128 × 2/8 µm lvt, commit c2218d5) the same run gave carries from 0.858 to 1.150 LSB, 2.96 to 5.74 ps, and fine carries from 0.540 to 1.356 LSB, with 1 GHz in band 7 in every sample.

The bench (`benches/dac.py`) loads the DAC with the ring's starving mirror and halts the ring. One deck reads the ring's supply current at both codes of every coarse carry, both end steps, the fit codes and the fine carries of the column slice that code 512 selects (codes 513 to 528). A second part runs the fit codes at the bands within 15 % of 1 GHz and fits their gain, as the ring bench does. Each step is given in LSB of the span from code 0 to 1023, and as a window-end move with the fitted gain of the band that holds 1 GHz. The carry figures include both end steps. The fine steps are printed but judged by no row.

## Ring bench

`signoff sim signoff/pll.toml ring --corner tt`, schematic, with this DAC in the cells:

| Row | Figure | Commit 3601485 | First holders (c2218d5) | Binary DAC | Limit |
|---|---|---|---|---|---|
| range_low | ring.f_low_mhz | 318.0 MHz | 318.0 MHz | 320.1 MHz | at most 500 |
| range_high | ring.f_high_mhz | 1772.6 MHz | 1772.6 MHz | 1780.6 MHz | at least 1000 |
| band_overlap | ring.overlap_pct | 51.9 % | 51.9 % | 51.9 % | at least 10 |
| dac_step_min | ring.step_min_ps | 2.42 ps | 2.39 ps | 2.53 ps | at least 2 |
| dac_step_max | ring.step_max_ps | 5.59 ps | 5.68 ps | 5.32 ps | at most 6 |
| band_step | ring.band_step_max | 1.091 | 1.090 | 1.091 | at most 1.13 |
| ring_drift | ring.drift_ps | 0.24 ps | 0.28 ps | 0.18 ps | at most 2 |
| | ring.kvco_ps_per_code, fitted and direct | 4.205 and 4.160 ps at band 7, code 388 | 4.205 and 4.164 ps at band 7, code 387 | 4.239 and 4.256 ps at band 7, code 361 | |
| | ring.ictl_v | 1.1374 V | 1.1375 V | 1.1373 V | |
| | ring.ring_seconds | 381 s | 392 s | 290 s | 15 minutes |

Every ring row holds with the two-level DAC. The binary DAC column is the same bench run on the binary DAC of commit 66d4fea, right after the first-holders run on the same shared machine. The DAC's nominal current follows the binary DAC's to within 1 % (ring supply current 278.5 against 280.8 µA at code 0 and 368.6 against 371.6 µA at code 1023, ring deck with signoff's tt header, first holders), so the tuning figures hardly move. The step figures move because the carries of the two DACs differ.

## Simulation cost

The decks below hold iref, DAC and ring as the ring bench builds them, with signoff's tt header, run one at a time with one thread (schematic). The load is the time to parse and set up a deck, and a code change is one alterparam, reset and operating point.

| DAC | Kit devices | Load | Code change | Transient, op and 20.5 ns at band 3, code 382 |
|---|---|---|---|---|
| binary | 72 | 1.1 s | 0.60 s | 1.54 s |
| first thermometer design | about 560 | 13.0 s | 4.6 s | 13.9 s |
| two-level thermometer | 157 | 1.7 s | 1.05 s | 2.80 s |

The time goes into the reset that each code change needs and into the transient's device evaluations, both of which grow with the device count. The operating point itself takes 0.01 to 0.15 s with the binary and two-level DACs and about 0.5 s with the first thermometer design. Dynamic gmin stepping appears at 2 of the 6 codes with the binary DAC, 4 with the two-level DAC and 6 with the first thermometer design.

The ring bench took 392 s with the two-level DAC against 290 s with the binary DAC in the runs above, and 462 s with the first version of the two-level DAC in an earlier run. The first thermometer design took 2458 s in its own run, with two sweep workers instead of three, against the bench's 15-minute limit. Other simulations shared the machine during all of these runs, so these wall times are loaded ones.

## Other corners

The runs in this section were made with the first level holders (128 × 2/8 µm lvt, commit c2218d5) and have not been repeated with the present ones.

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

- The binary DAC is in the cells, and the DAC bench (`benches/dac.py`) and its rows dac_carry_positive, dac_carry_min and dac_carry_max return to `signoff/pll.toml` with the two-level DAC. With the present level holders (commit 3601485) the DAC, ring, model and loop benches were run at tt. The DAC and ring benches at ss_hot and ff_cold, and the divider, start-up and detector benches, have not been run with them.
- The loop bench at tt misses lock_typical (41.5 ps) and model_agreement (50 %), because its held windows hunt on the late side (see Whole deck). The binary DAC met both.
- The DAC bench reads every code from an operating point, so it cannot see a DAC that settles slowly after a code change. A transient check of the DAC current after a change of row and column would have caught the first level holders.
- With the first holders the ring's smallest step at ss_hot (2.03 ps) and the fine headroom at the slow cold crossing (0.07 V) are thin. The first comes from the column slices' drain levels and the second from the three-level stack under ictl. Wider margins would need level holders that follow the number of slices they carry, and a lower p.
- The row cells (m = 8) and I0 (m = 88) are single instances, so each draws the mismatch of one unit. That overstates their spread, which moves only the size of an LSB between rows, not the sign of any carry.

## Whole deck

`.ci/run` on clean clones of commits 116e14c and da52448 (schematic) ran every bench with the first version of this DAC. The DAC bench met its three rows in all 12 samples and the ring bench met every ring row at the three corners. The loop bench at tt stopped in its calibration deck with "no restart edge raised en within reach": en rose at 92.56 ns and never fell, and the ring ran free at 975 MHz (band 7, code 387, the logic holding the code).

The comparison first made outside the repository was not a fair one, because the copy with this DAC ran without the reference's nodeset and the copy with the binary DAC ran with it. With the nodeset in both, the calibration deck failed in the same way with this DAC and worked with the binary DAC, and the operating point of the whole deck matched the levels given under Design. The cause was the settling of the level holders qon and qoff. The deck takes its operating point at the logic's reset code 512, where qon carried no slice, and at the preset 387 the on column slices spent hundreds of nanoseconds discharging qon's 2048 µm² of gate before their current reached ictl. The ring therefore ran 4 % slow in the first window and the terminal count came too late for en to fall. The low swing of g (0.08 to 1.63 V against 0.06 to 1.85 V) followed from the ring never halting and was not a cause. The holders are now 16 × 4/1 µm lvt, and each always carries at least one unit, so a change of column settles within about 50 ns. With that change the loop bench's first calibration deck at tt (code 388 in band 7, commit 3601485) closed every window, en falling 19.4 ns after each restart edge, and the ring ran at 1015.6 MHz in the first window and 1014.8 MHz in the later ones. The runs and figures are in DAC level holder settling (`doc/notes/dac-level-holder-settling.md`).

The model bench at tt (`signoff sim signoff/pll.toml model --corner tt`, commit 3601485, schematic, 981 s) met its rows with this DAC: model.relock_us 1.32 µs and model.rj_ps 3.71 ps, against 1.34 µs and 3.73 ps with the binary DAC (CI run of edd8cc2). Its staircases in the whole deck put the lock code at 314 in band 7, 4.39 ps a code, and jumped from -26.4 ps (early) to +80.9 ps (late) in one step of two codes, so the detector threshold it read (+6.4 ps) carries 65 ps of uncertainty.

The whole loop bench then ran through at tt (`signoff sim signoff/pll.toml loop --corner tt`, commit 3601485, schematic, 2967 s). It calibrated code 333 in band 7 at 4.21 ps a code, with presets 347 and 319.

| Row | Figure | Two-level DAC | Binary DAC (CI run of edd8cc2) | Limit |
|---|---|---|---|---|
| lock_typical | loop.lock_error_ps | 41.5 ps | 22.7 ps | at most 30 |
| frequency_typical | loop.f_out_mhz | 1000.0 MHz | 1000.0 MHz | 999 to 1001 |
| retime_margin | loop.retime_margin_ps | 394 ps | 394 ps | at least 50 |
| spur | loop.spur_dbc | -26.9 dBc | -27.3 dBc | at most -25 |
| power | loop.power_mw | 4.47 mW | 4.47 mW | at most 15 |
| model_agreement | loop.agreement_pct | 50 % | 10 % | at most 20 |

The early start needed 18 updates and the late start 15, against the model's 16 and 10. The early start ran its code down to 327 through three windows that were already late (1.1, 4.5 and 10.6 ps) before it turned. A late window carries its error into the next, so the error kept rising to 41 ps while the code climbed back to 329. From there the loop hunted between codes 327 and 332 with every held window 5 to 41 ps late. At code 329 a window read 41.3 ps on the way up and 5.6 ps on the way down. The late start's windows reached 124 ps late and never set the overrun flag. Why the loop settles on the late side with this DAC is not known yet. The DAC alone, with ictl held at 1.14 V, followed the loop's code sequence from 327 to 332 and back within 2 ns of each change, one code at a time, in 46 nA steps. In the whole deck the first window after the preset still ran early by 70 ps against the later ones at code 333, and by 25 ps at code 388, where the binary DAC showed 8 ps at code 387. Some settling therefore remains in the whole deck that the deck with ictl held does not show, and its cause was not found. Whether it sets the late-side hunting was not tested.

The model bench's staircase above jumped by 107 ps for two codes, where 8.8 ps were expected, and the first window after a preset ran up to 70 ps early. Both point to a DAC current that depends on the codes of the last few windows, which a bang-bang loop turns into a limit cycle on one side. Until that is found, the binary DAC stays in the cells, so that the loop rows met at tt stay met.
