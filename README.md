# blockrestartpll

blockrestartpll is a clock multiplier for the forwarded clock of a die-to-die link, on SKY130 at 1.8 V. From a 100 MHz reference it makes M × 50 MHz, with M from 10 to 20 (500 to 1000 MHz in 50 MHz steps), and drives a 0.5 pF link clock tree. Every second reference edge relaunches a three-stage current-starved ring, so each 20 ns window holds exactly M output cycles and ring jitter does not accumulate past one window. A sense-amplifier detector decides once a window whether the ring's M-th edge reached the restart gate before or after the reference, and a saturating accumulator moves a 10-bit starving-current DAC by one step. The loop therefore corrects frequency only, as a first-order bang-bang loop updated at 50 MHz. A 5-bit switched-capacitor band bank sets the coarse frequency.

```
ref ─┬─────────────► restart ──en──► ring ──g──┬──► buffer ──► out (0.5 pF)
     │                 ▲   ▲        ▲  │ r      │
     │          overrun│   │tc      │  ▼        ▼
     │                 │  counter ◄─┼─ detector prescaler
     │                 │   ▲        │   │early   │
     │                 │   └────────┼───┼────────┘
     └─► logic ◄───────┴────────────┼───┘
          │ dac, band, trim, cal, freerun, ratio
          ▼                         │
iref ──► dac ───────────ictl────────┘
```

## Results

The figures below come from the schematic (no layout is drawn yet). The ring and band order figures come from `.ci/run` on a clean clone of commit fc65305 (`signoff run signoff/pll.toml`, 8 cores), whose ring, DAC and reference are the present ones. Every other figure comes from `signoff sim signoff/pll.toml BENCH` of each bench at all three corners with the present cells (commit 24d754c, and for the detector bench its present version), unless the text says otherwise. Each row is named as `signoff` names it, and its limit is the specification's or, for the rows marked *project*, the project's own.

| Row | Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| range_low | ring.f_low_mhz | 320.1 MHz | 253.5 MHz | 445.4 MHz | at most 500 |
| range_high | ring.f_high_mhz | 1780.6 MHz | 1387.7 MHz | 2394.1 MHz | at least 1000 |
| band_overlap | ring.overlap_pct | 51.9 % | 50.6 % | 49.2 % | at least 10 |
| dac_step_min | ring.step_min_ps | 2.53 ps | 2.36 ps | 2.51 ps | at least 2 |
| dac_step_max | ring.step_max_ps | 5.32 ps | 5.58 ps | 5.24 ps | at most 6 |
| band_step (project) | ring.band_step_max | 1.091 | 1.121 | 1.089 | at most 1.13 |
| ring_drift (project) | ring.drift_ps | 0.18 ps | 0.28 ps | 0.23 ps | at most 2 |
| ring_runs (project) | ring.stopped_points | 0 | 0 | 0 | 0 |
| band_order (project) | bands.band_ratio_min | 1.0251 | 1.0020 | 1.0235 | at least 1 |
| divider_count (project) | divider.count_errors | 4 (missed) | 0 | 16 (missed) | 0 |
| divider_retime (project) | divider.retime_min_ps | 141.8 ps | 184.4 ps | 99.2 ps | at least 50 |
| en_delay (project) | divider.en_delay_max_ps | 188.5 ps | 220.6 ps | 157.6 ps | at most 530 |
| divider_startup (project) | startup.count_errors | 0 | 0 | 0 | 0 |
| divider_reset_hold (project) | startup.reset_en_rises | 0 | 0 | 0 | 0 |
| detector_threshold (project) | detector.threshold_ps | -13.73 ps | -7.66 ps | -16.44 ps (missed) | -15 to -3 |
| detector_trim_step (project) | detector.trim_step_max_ps | 3.48 ps | 3.92 ps | 3.045 ps | at most 4 |
| detector_decision (project) | detector.decision_ps | 504 ps | 699 ps | 376 ps | at most 2000 |
| jitter | model.rj_ps | 3.73 ps | 4.56 ps | 3.39 ps | at most 12 (stretch 10) |
| relock | model.relock_us | 1.26 µs | 1.20 µs | 1.14 µs | at most 2 |
| deck_threshold (project) | model.threshold_ps | -11.2 ps | -21.7 ps | -23.1 ps | at most -6 |
| flag_margin (project) | model.flag_margin_ps | 224.0 ps | 137.7 ps | 326.6 ps | at least 20 |

The band order bench runs every band at code 512 in one ngspice run, and the planted band-order fault is aimed at its row, which it misses with 0.647 at tt and 0 at ss_hot (`signoff sim` of the bench on a patched copy of commit 1fdd671, schematic). At ss_hot band 2 runs only 0.2 % slower than band 1 (1.002 in the CI run, schematic, `doc/notes/band-order-bench.md`).

The divider bench releases rst on a reference edge and counts every window from the first, with the ring in band 0 at code 960, where it runs at 1.77 GHz at tt and 2.38 GHz at ff_cold. The counter registers its terminal flag one cycle ahead (`doc/notes/divider-terminal-count-setup.md`). At tt M = 10 and at ff_cold M = 10 to 13 hold 2M cycles, because the restart request masks a terminal count that comes while ref is high (design review item F4, `doc/notes/counter-missed-terminal-count.md`). M = 10 at tt was exact before en rose sooner after the restart edge. The loop itself runs the ring near 1 GHz, where the terminal count is caught. en_delay is the longest time from the restart edge to en rising.

Jitter and relock come from the model (`benches/model.py`), whose parameters are simulated by the same bench at its corner: the ring's tuning in the whole transistor deck, the detector and overrun thresholds and the carry c(x) from a staircase of held codes in the whole deck, and the window-end jitter from the impulse sensitivity of the ring's nodes and the device noise at 32 bias points across the cycle. Random jitter is therefore an estimate from simulated sensitivities and device noise, not a noisy transient (`doc/notes/jitter-estimate.md`, `doc/plots/phase_noise.png`, drawn from the ring with floating band plates). The staircase holds each code for a whole window and drops the first two windows after the ring's launch (design review item F10, `doc/notes/held-plant.md`). Held, the plant is continuous near lock at every corner. The whole deck's detector flips with the ring waiting 11.2, 21.7 and 23.1 ps at the gate at tt, ss_hot and ff_cold (trim code 16), and the overrun flag sets 224, 138 and 327 ps beyond that (deck_threshold and flag_margin). en rises in 57 to 82 ps (10 to 90 %) through the restart cell's wide hold pfet, so the gate and the detector's clock buffer no longer trip at different levels of a slow edge, and the detector and the flag's replica precharge through wider pfets (design review items F8, F9 and F13, `doc/notes/restart-en-edge.md`). The detector bench drives en through the restart cell's start, hold and driver gates with the ring on en, and captures r in its chosen band. Its threshold agrees with the whole deck's within one code step at tt only, because it replays r at code 512 in the band nearest 1 GHz rather than at the loop's band and code (`doc/notes/detector-bench-en-driver.md`). At the slow cold crossing (ss, 1.71 V, -40 °C, high R and C) a held staircase puts the threshold at -11.5 ps and the flag 102 ps beyond it. `make flag-crossing` runs the bench's own staircase there, whose probe misplaces the held lock (see the note).

A window's length also depends on the halt before it. With the code held and restart edges delayed, the first cycle after a halt grows by up to 33 ps at tt and 65 ps at ss_hot, and every window's first cycle runs 20 ps (tt) and 37 ps (ss_hot) longer than the others (`make halt`, schematic, `doc/notes/ring-halt-memory.md`). The model carries the effect through c(x), which is read end to end from the held windows.

The transistor loop (loop bench, every block as transistors with the whole pll_ctrl in d_cosim, 50 steps a cycle) finds the held lock with the model bench's probe run of the whole deck (code 302 in band 7 at tt, 107 in band 4 at ss_hot, 427 in band 12 at ff_cold), then tracks from presets 14 codes (60 ps) early and late of it, while a held staircase beside the two starts reads the plant for the model. The lock figures come from the 16 held windows of the early start:

| Row | Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| lock_typical, lock_corners | loop.lock_error_ps | 11.0 ps | 22.1 ps | 20.7 ps | at most 30 |
| frequency_typical, frequency_corners | loop.f_out_mhz | 1000.00 MHz | 1000.00 MHz | 999.99 MHz | 999 to 1001 |
| retime_margin | loop.retime_margin_ps | 399 ps | 347 ps | 444 ps | at least 50 |
| spur | loop.spur_dbc | -23.1 dBc (missed) | -19.0 dBc (missed) | -23.3 dBc (missed) | at most -25 (stretch -32) |
| power | loop.power_mw | 4.53 mW | 3.90 mW | 5.33 mW | at most 15 (tt) |
| model_agreement | loop.agreement_pct | 9.1 % | 27.8 % (missed) | 42.9 % (missed) | at most 20 |

Every held window holds 20 cycles. The model is compared with the transistors window by window from the same state, the deck's error and code after the launch window, and in the deck's own codes, because the plant holds the held windows' own length over the free-running tuning (`doc/notes/loop-agreement-late-start.md`). The transistors needed 12 and 14 updates from the early and late presets at tt against the model's 11 and 15, 12 and 13 at ss_hot against 10 and 18, and 10 and 16 at ff_cold against 7 and 19. The late starts part, because the held staircase's late side holds a step of 40 to 50 ps at one code between 55 and 110 ps late, which the model carried as a function of the error. Each step is the kick of a move across a coarse carry of the DAC, so the plant now leaves such windows out of c(x) and adds the kick, read from the probe run, to every window that crosses a carry (`doc/notes/loop-agreement-waiting-lock.md`).

The held windows dither by one or two codes about the whole deck's threshold, every one of them early (`doc/plots/lock_transient.png`). Each window is therefore relaunched by en, and the relaunch costs more output phase than the wait itself: the cycle across the restart runs 36 to 54 ps longer than the ring's own and the first cycle after it 20 to 41 ps longer, so the output's phase steps 60 to 80 ps at every restart and the spur misses its limit at every corner (design review items F7 and F11, `doc/notes/loop-spur-waiting-lock.md`). The lock on the late side before, where a late ring relaunched on its own edge, gave -27.4 and -27.1 dBc at tt and ff_cold with held errors up to 28.4 ps (CI run of fc65305).

`.ci/run` on a clean clone of commit adf0074 (8 cores, ../shared beside it, empty HOME) gave every figure above to the digit, SIGNOFF OPEN with 27 of 38 spec items and 2 of 2 faults passed, and 537 tests passed. It took 2040 s of wall time and 253.6 CPU-minutes: the loop bench 42.1, 36.4 and 48.0 CPU-minutes at tt, ss_hot and ff_cold, the model bench 16.5, 15.7 and 19.5, the divider 6.1 to 7.3, the detector 5.5 to 6.4, the ring 5.1 to 5.4, the start-up 3.2 to 3.7 and the band order bench 0.8 to 0.9. CI prints this table at the end of every run. The wall time is within the 40 minutes that CI aims at, and the CPU time is not within its 200 CPU-minutes (`doc/notes/ci-run-time.md`).

The logic bench (`signoff sim signoff/pll.toml logic --corner tt`, Icarus and cocotb) closes the logic's loops around the model plant in 15 cases and counted 0 failed checks (logic.failures). The reset test counted 0 unknown outputs (logic.unknown_outputs). `doc/logic.md` gives the states, registers and status bits.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Python 3.11 and the `signoff` command (the project's sign-off tool, installed on the design machines). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

Two commands do all the set-up. The first installs the pinned Python packages (numpy, scipy, matplotlib, pytest and cocotb), compiles the logic and runs the typical-corner lock transient of the whole transistor loop, writing `doc/plots/lock_transient.png`. The second runs the unit tests.

```
make loop
make test
```

`make ring` runs the ring bench at tt and redraws `doc/plots/ring_tuning.png`. `make bands` runs the band order bench at every corner. `make model` runs the model bench at tt, `make logic` the logic bench, `make startup` the start-up bench at tt and ff_cold, and `make noise` redraws `doc/plots/phase_noise.png`. `make flag-crossing` runs the model bench's held staircase alone at the slow cold crossing and prints the overrun flag's margin over the detector's threshold there (`benches/flag.toml`, not part of CI). `make halt` measures each window's length against the halt before it at tt and ss_hot (`benches/halt.py`, about 30 CPU-minutes, not part of CI). `make signoff` runs every bench at every corner, as CI does with `.ci/run`, which prints the CPU-minutes of the whole run at its end.

## Blocks

Each block is one SPICE subcircuit under `cells/`, and `cells/pll.spice` connects them. The logic is SystemVerilog under `rtl/` (top module `pll_ctrl`, clocked by the reference, described in `doc/logic.md`). In transistor decks the whole pll_ctrl runs in ngspice's d_cosim with Icarus through `cells/ctrl_io.spice`, which writes its override registers at start-up (`benches/ctrl_preset.sv`), and every output reaches the blocks through a kit standard-cell buffer.

| Block | Ports | Function |
|---|---|---|
| iref | vdd vss enb ibias | Resistor-defined 20 µA reference with start-up, mixed resistor types |
| dac | vdd vss enb ibias dac9..dac0 ictl | Starving current I0 + code·Ilsb, fine bits by current division from a coarse unit cell, bias filtered below 1 MHz |
| ring | vdd vss ictl en band4..band0 g r | NAND restart gate symmetric in its inputs, two inverters, all starved on both rails, binary MIM band bank whose switched plates are held at vss while off |
| detector | vdd vss r en cal trim4..trim0 early | StrongARM sense amplifier and latch with its own clock buffer, gate-replica data input, trim and calibration inputs |
| restart | vdd vss ref tc freerun cal g r en overrun phase rst | Reference divide-by-two, set-dominant restart request, tc retimed on r falling, overrun, cal and freerun modes, known state under rst |
| prescaler | vdd vss clk mc out rst | TSPC 2/3 prescaler clocked by g, preset under rst to the phase in which a window ends |
| counter | vdd vss clk load ratio4..ratio0 mc tc count rst | TSPC program and swallow counters, preset while en is low, count is tc divided by four and cleared by rst |
| buffer | vdd vss g out | Four tapered inverters into the 0.5 pF load |

Device sizes are set from the gm/ID and delay tables that `make tables` builds from ngspice sweeps (`model/tables.py`, summarised in `doc/tables.md`).

## Benches

| Bench | Cells | Figures |
|---|---|---|
| ring | ring, dac, iref | Tuning range, band overlap, DAC step at every coarse carry and at both ends of every band, band step, window-end drift at the 1 GHz band and code from 0.1 to 2 µs, sweep points where the ring stopped |
| bands | ring, dac, iref | Smallest frequency ratio of a band to the band above it at code 512, every band in one run, bands where the ring stopped |
| divider | ring, dac, iref, restart, prescaler, counter | Cycles per window for M = 10 to 20 from the first window after rst, retime margin, restart edge to en rise |
| startup | as divider | Cycles per window after rst from adverse initial states, en rises under rst |
| detector | detector, ring, dac, iref, restart | Decision threshold with en from the restart cell's hold gate and en driver and the ring gate on en, trim range and step, decision delay |
| model | every block | The model's parameters from block runs at its corner, relock time, random jitter estimate, the whole deck's detector threshold and the overrun flag's margin over it |
| loop | every block, with `cells/pll.spice` and the logic | The model bench's runs, then the whole transistor deck from two presets: lock error, output frequency, retime margin, restart spur, power, updates to recover and their agreement with the model |
| logic | none (no corner) | Failed checks of the cocotb bench around the model plant, unknown outputs after reset |

Each bench is a Python command under `benches/` that writes plain ngspice decks, and `signoff/pll.toml` runs it at the corners tt, ss_hot and ff_cold. The benches share their deck, run and report helpers through `benches/common.py`. The model is `model/plant.py` (the window-by-window plant), `model/loop.py` (the logic's gears and lock detection) and `model/noise.py` (phase noise from the impulse sensitivity and device noise), and the measurement code is `model/measure.py`, `model/windows.py` (restart edges, held windows, the detector and overrun thresholds and the carry c(x)), `model/halt.py` and `model/tuning.py`, all tested under `tests/`. Design notes, including every failure met and its fix, are in `doc/notes/`, and the reviews are in `doc/design_review.rst`.

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure and reason, and every part of the specification that is not built yet. The restart and duty benches, the logic's flow, the ring's layout, the layout fault and the datasheet are not built. CI prints the list after every run.
