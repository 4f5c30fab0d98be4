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

The figures below come from the schematic (no layout is drawn yet). Every row comes from `.ci/run` on a clean clone of commit 9c1680e (8 cores, ../shared beside it, empty HOME, nothing else running), except where the text names another run. Each row is named as `signoff` names it, and its limit is the specification's or, for the rows marked *project*, the project's own.

| Row | Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| range_low | ring.f_low_mhz | 320.1 MHz | 253.5 MHz | 445.4 MHz | at most 500 |
| range_high | ring.f_high_mhz | 1778.4 MHz | 1386.3 MHz | 2390.3 MHz | at least 1000 |
| band_overlap | ring.overlap_pct | 52.0 % | 50.6 % | 49.3 % | at least 10 |
| dac_step_min | ring.step_min_ps | 2.51 ps | 2.35 ps | 2.48 ps | at least 2 |
| dac_step_max | ring.step_max_ps | 5.35 ps | 5.65 ps | 5.24 ps | at most 6 |
| band_step (project) | ring.band_step_max | 1.090 | 1.121 | 1.089 | at most 1.13 |
| ring_drift (project) | ring.drift_ps | 0.18 ps | 0.31 ps | 0.27 ps | at most 2 |
| ring_runs (project) | ring.stopped_points | 0 | 0 | 0 | 0 |
| band_order (project) | bands.band_ratio_min | 1.0251 | 1.0022 | 1.0235 | at least 1 |
| divider_count (project) | divider.count_errors | 0 | 0 | 0 | 0 |
| divider_retime (project) | divider.retime_min_ps | 140.5 ps | 164.1 ps | 107.9 ps | at least 50 |
| en_delay (project) | divider.en_delay_max_ps | 188.6 ps | 239.6 ps | 148.3 ps | at most 530 |
| divider_startup (project) | startup.count_errors | 0 | 0 | 0 | 0 |
| divider_reset_hold (project) | startup.reset_en_rises | 0 | 0 | 0 | 0 |
| node_high (project) | nodes.high_v | 2.075 V (missed) | 1.895 V | 2.174 V (missed) | at most 1.95 |
| node_low (project) | nodes.low_v | -0.253 V | -0.266 V | -0.293 V | at least -0.3 |
| detector_threshold (project) | detector.threshold_ps | -11.34 ps | -13.13 ps | -12.86 ps | -15 to -3 |
| detector_trim_step (project) | detector.trim_step_max_ps | 3.90 ps | 3.97 ps | 3.05 ps | at most 4 |
| detector_decision (project) | detector.decision_ps | 515 ps | 704 ps | 389 ps | at most 2000 |
| jitter | model.rj_ps | 3.73 ps | 4.56 ps | 3.39 ps | at most 12 (stretch 10) |
| relock | model.relock_us | 1.18 µs | 1.18 µs | 1.14 µs | at most 2 |
| relock_up (project) | model.relock_up_us | 1.32 µs | 1.24 µs | 1.34 µs | at most 2 |
| relock_start (project) | model.relock_start_us | 1.18 µs | 1.18 µs | 1.14 µs | at most 2 |
| deck_threshold (project) | model.threshold_ps | -7.93 ps | -16.56 ps | -11.07 ps | at most -6 |
| flag_margin (project) | model.flag_margin_ps | 256.3 ps | 152.6 ps | 391.8 ps | at least 20 |
| deck_match (project) | model.deck_offset_ps | -0.50 ps | -0.11 ps | -0.25 ps | -2 to 2 |

The band order bench runs every band at code 512 in one ngspice run, and the planted band-order fault is aimed at its row, which it misses with 0.647 at tt and 0 at ss_hot (`signoff sim` of the bench on a patched copy of commit 1fdd671, schematic). At ss_hot band 2 runs only 0.2 % slower than band 1 (`doc/notes/band-order-bench.md`).

The divider bench releases rst on a reference edge and counts every window from the first, with the ring in band 0 at code 960, where it runs at 1.77 GHz at tt and 2.38 GHz at ff_cold. The counter registers its terminal flag one cycle ahead (`doc/notes/divider-terminal-count-setup.md`). The restart request ends at the first g fall after a whole g high phase under it, so a terminal count that comes while ref is still high is retimed and M = 10 holds 10 cycles at every corner (design review item F4). A request that finds the ring still running, because the window before it overran, reloads the counter one prescaler cycle short and presets the prescaler, so an in-flight terminal count is cleared at its source and the window after an overrun halts (`doc/notes/restart-counter-reload.md`). en_delay is the longest time from the restart edge to en rising.

The nodes bench saves every node of the IP in the whole deck, through the release of rst and five restart windows at band 7 and code 321, and with the fastest ring (band 0, code 1023) free-running, and judges the highest and lowest against the operating voltages of the kit's 1.8 V devices (VGS and VDS up to 1.95 V, and no junction forward-biased past 0.3 V). The retime flop's output (tcq) floats high while the ring waits, and the en driver's tcq nfet now sits at vss, because with its drain on en the restart edge coupled tcq up to 2.47 V at ff_cold. The counter's stack nodes stay within 0.3 V of vss, where they fell to -0.52 V (both figures from `signoff sim` of the nodes bench on the cells of commit 7b25d2a, schematic). The pfet stack nodes of the TSPC flops and of the NOR gates still rise up to 0.28 V above the supply, so node_high is missed at tt and ff_cold, where the 1.89 V supply leaves 60 mV and 130 of the 400 nodes pass 1.95 V (CI run of commit 8f1b423) (`doc/notes/node-voltage-range.md`, `node_high` in `signoff/pending`).

The detector bench replays r as the ring gives it at the loop's band and code, drives en through the restart cell's start, hold and driver gates with the ring and the flag's replica on en, and holds en low for 350 ps before its edge, as the terminal count does at lock (`doc/notes/detector-bench-en-driver.md`). The detector's clock falls fast and its tail is precharged, so its threshold moves by only 0.1 to 0.3 ps between 350 and 700 ps of en low, where it moved by 10 ps at ss_hot before (`doc/notes/detector-precharge-en-low.md`). The clock buffer's first nfet (0.85 µm) and lighter always-on data units put the three corners within 2 ps of each other, where ff_cold lay 6 ps further on the waiting side and missed the project's window before (`doc/notes/detector-corner-spread.md`).

Jitter and relock come from the model (`benches/model.py`), whose parameters are simulated by the same bench at its corner: the ring's tuning in the whole transistor deck, the detector and overrun thresholds and the carry c(x) from a staircase of held codes in the whole deck, and the window-end jitter from the impulse sensitivity of the ring's nodes and the device noise at 32 bias points across the cycle. Random jitter is therefore an estimate from simulated sensitivities and device noise, not a noisy transient (`doc/notes/jitter-estimate.md`, `doc/plots/phase_noise.png`, drawn from the ring with floating band plates). The staircase holds each code for a whole window, drops the first two windows after the ring's launch (design review item F10, `doc/notes/held-plant.md`), and steps one code a window near the detector's threshold. A window whose code crosses a coarse carry of the DAC still runs a little longer or shorter than its code gives, so the plant leaves such windows out of c(x) and adds the kick that the probe run reads (4.3 and -1.6 ps at the carry at 352 at tt, 2.4 and 0.0 ps at 160 at ss_hot and 2.9 and -2.1 ps at 480 at ff_cold, after a move down and up, where the same probe read 32.3 and -23.8, 37.7 and -24.3, and 28.1 and -19.8 ps before the DAC's mend, loop bench on commit 7175b33, schematic). Before the DAC had the same padded drivers on every bit, dummies on ictl and 0.5 µm switches, a move across the carry at 736 at tt ran 26.6 ps long going down and 17.4 ps short going up, and one across 512 85.6 and 36.5 ps long (free-running whole decks, schematic, `doc/notes/dac-carry-kick.md`). Every whole deck steps finely through the restart gate (breakpoints every 4 ps from 0.2 to 0.66 ns after each restart's reference edge), because at 50 steps a cycle the detector's decision did not follow the deck's own restart error (`doc/notes/whole-deck-gate-step.md`). The whole deck's detector then flips with the ring waiting 9.3, 13.4 and 12.8 ps at the gate at tt, ss_hot and ff_cold (trim code 16, the midpoint between the stairs that read early and late, which lie 4 to 6 ps apart), within 2.0, 0.2 and 0.0 ps of the detector bench, and the overrun flag sets 238, 133 and 326 ps beyond that (deck_threshold and flag_margin, with the plant decks stepped as the loop deck). The flag now sets where the restart reloads the counter, that is where the window's terminal count is retimed after the restart edge, sooner than where the detector's precharge ran short (342, 220 and 393 ps before). At the slow cold crossing (ss, 1.71 V, -40 °C, high R and C) a held staircase of the cells of commit 2e5da83, with the fine steps, reads early down to -17.0 ps and late from -4.9 ps, and the flag sets at least 186 ps beyond the threshold (run outside signoff with the model bench's deck functions). `make flag-crossing` runs the bench's own staircase there, whose probe misplaces the held lock (`doc/notes/restart-en-edge.md`).

A window's length also depends on the halt before it. With the code held and restart edges delayed, the first cycle after a halt grows by up to 33 ps at tt and 65 ps at ss_hot, and every window's first cycle runs 20 ps (tt) and 37 ps (ss_hot) longer than the others (`make halt`, schematic, cells of commit 24d754c, `doc/notes/ring-halt-memory.md`). The model carries the effect through c(x), which is read end to end from the held windows.

The relock row steps the ratio in the measured band that holds both 1000 and 950 MHz nearest its middle. relock_start (project) runs the same step in the band that the logic's own search keeps after a normal start-up, which the model bench finds by running that search on the ring free-running in the whole deck. The search keeps the bracketing band that also holds the neighbouring ratios, so at tt it keeps band 8, where it kept band 7 before and the step ran the whole search again (119.68 µs, `doc/notes/logic-ratio-step-band-edge.md`). The upward relock (950 to 1000 MHz in one band, the ring starting 5 % slow) is a project row beside the relock down (relock_up). Before the counter reload a ring slower than the reference never halted, its lateness added up window after window and the relock took 2.90, 2.70 and 2.66 µs (`doc/notes/upward-relock.md`). Now the window after every overrun halts, the logic counts an overrun and the window after it as late, and the model's plant carries the same reload. In TRACK the logic doubles its step on early runs longer than 8, up to 16 codes, and at the first late decision steps back by its last two steps, because a decision comes a window and a half after the code it reads (`doc/notes/track-gear.md`, `doc/logic.md`). A one-sided early error of 400 ps then clears in about 35 windows in the model, not the ten aimed at (`track-gear` in `signoff/pending`), because a gear that rises sooner is set off by the lock's own early runs at the trimmed threshold. On transistors `make supply` steps the IP's supply by -50 and +50 mV at lock at tt (`doc/notes/supply-steps.md`). At -50 mV the ring halts again at the second window after the step and lock is held again 57 windows (1.14 µs) after it, and at +50 mV nothing overruns and lock is never lost.

The transistor loop (loop bench, every block as transistors with the whole pll_ctrl in d_cosim, 50 steps a cycle with the fine steps through the gate) finds the held lock with the model bench's probe run of the whole deck (code 309 in band 7 at tt, 112 in band 4 at ss_hot, 434 in band 12 at ff_cold), then tracks from presets 14 codes (60 ps) early and late of it, while a held staircase beside the two starts reads the plant for the model. The lock figures come from the 16 held windows of the early start. At tt the bench also runs the carry start, in band 8, which the logic's own search keeps there, from code 758 at trim code 16, because that band's lock lies next to the coarse carry at 736, and judges its 16 held windows in the same way (carry_lock and carry_spur):

| Row | Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| lock_typical, lock_corners | loop.lock_error_ps | 13.3 ps | 15.7 ps | 15.0 ps | at most 30 |
| frequency_typical, frequency_corners | loop.f_out_mhz | 999.99 MHz | 999.99 MHz | 999.99 MHz | 999 to 1001 |
| retime_margin | loop.retime_margin_ps | 391 ps | 322 ps | 444 ps | at least 50 |
| spur | loop.spur_dbc | -25.7 dBc | -24.0 dBc (missed) | -24.8 dBc (missed) | at most -25 (stretch -32) |
| power | loop.power_mw | 4.60 mW | | | at most 15 (tt) |
| carry_lock (project) | loop.carry_lock_error_ps | 14.2 ps | | | at most 30 (tt) |
| carry_spur (project) | loop.carry_spur_dbc | -26.9 dBc | | | at most -25 (tt) |
| model_agreement | loop.agreement_pct | 20.0 % | 20.0 % | 10.0 % | at most 20 |

Every held window holds 20 cycles. The model is compared with the transistors window by window from the same state, the deck's error and code after the launch window, and in the deck's own codes, because the plant holds the held windows' own length over the free-running tuning (`doc/notes/loop-agreement-late-start.md`). The transistors needed 8 and 15 updates from the early and late presets at tt against the model's 10 and 15, 8 and 12 at ss_hot against 10 and 12, and 9 and 15 at ff_cold against 10 and 14. The TRACK gear starts at the ninth early decision, so the early counts are short and one window is 10 to 12.5 % of them, and tt and ss_hot meet the row at exactly its limit. The probe, the staircase and the free-running tuning from which the model reads its plant now drive the code bits through the logic's output bridges, because any XSPICE instance makes ngspice take a third more time points throughout a run, and before this the loop deck's ring ran 0.4 to 0.5 ps a cycle faster than the staircase's at the same code (design review item F15, `doc/notes/plant-deck-stepping.md`). The model bench checks it at every corner with the loop deck holding the probe's code, whose windows 3 to 5 end within 1.0 ps of the probe's (deck_match).

The held windows of the early start all come early, -6.8 to -13.3 ps at tt, -6.9 to -15.7 ps at ss_hot and -5.7 to -15.0 ps at ff_cold, and the code dithers over 3, 4 and 4 codes (`doc/plots/lock_transient.png`), not by one or two codes, because each decision moves the code only at the next mid-window edge. Each window is relaunched by en, and the relaunch costs more output phase than the wait itself, so the output's phase steps at every restart and the spur misses its limit at ss_hot (-24.0 dBc) and ff_cold (-24.8 dBc) (design review items F7 and F11, `doc/notes/loop-spur-waiting-lock.md`). With the en driver's tcq nfet at vss the spur moved by +0.2, -0.3 and +0.4 dB at tt, ss_hot and ff_cold, where ff_cold met the limit by 0.02 dB before (`doc/notes/node-voltage-range.md`). The carry start comes down to the carry at 736 and dithers over codes 735 to 737 with every held window 5.4 to 14.2 ps early. Before the DAC's mend it stayed on the carry, its windows ending -11.8 and +24.0 ps in turn, and read 24.3 ps and -29.8 dBc, within both limits (the carry start run alone with the bench's deck functions, schematic, `doc/notes/dac-carry-kick.md`). The restart gate's en pfet is 1 µm with a 7 µm off dummy, which cut a relaunch's cost at 12 ps early from 63.3 to 49.0 ps in held staircases at tt.

`.ci/run` on a clean clone of commit 9c1680e exited 0 with SIGNOFF OPEN, 36 of 45 spec items and 2 of 2 faults passed and 676 tests passed, in 4646 s and 587.0 CPU-minutes (34817 s user and 401 s system under `/usr/bin/time`), over both the 40 minutes and the 200 CPU-minutes (`ci-budget` in `signoff/pending`). The loop and model benches took together 154.0, 104.0 and 138.2 CPU-minutes at tt, ss_hot and ff_cold (the carry start 39.5 of them at tt), the divider 13.8 to 18.2, the ring 11.8 to 13.0, the start-up 9.2 to 10.3, the detector 8.6 to 9.5, the nodes bench 6.7 to 10.0 and the band order bench 1.5 to 1.7. This machine ran the band order bench at tt alone in 48 s on the cells of commit bda065f before the run and its deck in 54.8 CPU-s after it, where the CI run of commit 8f1b423 took 30 to 36 CPU-s a corner on another machine, so most of the growth over that run's 219.2 CPU-minutes is this machine's pace. Side by side on this machine the DAC's drivers, pads and dummies cost 50 % more CPU in the band order deck, which holds only the ring, the DAC and the reference (82.1 against 54.8 CPU-s), and 9 % more in a free-running whole deck (109.0 against 100.3 CPU-s). A deck that both the loop and the model bench run at a corner (the ring's sweeps and free-running tuning, the probe and the staircase) is simulated once in a signoff run and copied into the other bench's folder, keyed by the deck's text and the contents of the header and cells it includes (`benches/common.py`, `tests/test_shared_runs.py`). The loop bench alone at tt (`signoff sim`) took 1.14 times the CPU of commit 4aa586f's side by side on the cells of commit 6691255, not the 0.6 times aimed at, because the plant's decks step as the loop deck does (`doc/notes/ci-run-time.md`). The staircase's late stairs are two codes apart past the first 52.8 ps below the lock, the late start ends 25 ns after its first early decision, and a staircase that meets no overrun within its 33 windows prints the flag's margin as a lower bound with flag_beyond = 1 instead of stopping the bench (`doc/notes/staircase-flag-bound.md`).

The logic bench (`signoff sim signoff/pll.toml logic --corner tt`, Icarus and cocotb) closes the logic's loops around the model plant in 22 cases and counted 0 failed checks (logic.failures). Five cases fail and stay in as listed misses, counted apart as logic.listed_misses (12 checks). The band search keeps the bracketing band that also holds the neighbouring ratios, so that a ratio step of one relocks within the band (ratio_step_after_start), and on the typical plant it now keeps band 4 with 1 GHz near code 800. From there a 12 % slower ring needs a band that was not measured, so drift_hop searches again, and loss_at_rail_and_relock does not reach the rail within its run (`doc/notes/logic-ratio-step-band-edge.md`). loss_and_relock and loss_blanking no longer reach the run of 40 early decisions that they test, because the TRACK gear follows their faster ring, and loss_blanking_at_rail reaches that loss at a rail. track_gear reads 33.2 ps at its 36th window against 30 (`logic-listed-misses` in `signoff/pending`, `doc/logic.md`). The reset test counted 0 unknown outputs (logic.unknown_outputs). `doc/logic.md` gives the states, registers and status bits.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Python 3.11 and the `signoff` command (the project's sign-off tool, installed on the design machines). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

Two commands do all the set-up. The first installs the pinned Python packages (numpy, scipy, matplotlib, pytest and cocotb), compiles the logic and runs the typical-corner lock transient of the whole transistor loop (about 40 minutes on 8 cores), writing `doc/plots/lock_transient.png`. It prints every row, and when a row misses it says so and still draws the plot. It fails only when the bench wrote no result. The second runs the unit tests.

```
make loop
make test
```

`make ring` runs the ring bench at tt and redraws `doc/plots/ring_tuning.png`. `make bands` runs the band order bench at every corner. `make model` runs the model bench at tt, `make logic` the logic bench, `make startup` the start-up bench at tt and ff_cold, and `make noise` redraws `doc/plots/phase_noise.png`. `make flag-crossing` runs the model bench's held staircase alone at the slow cold crossing and prints the overrun flag's margin over the detector's threshold there (`benches/flag.toml`, not part of CI). `make halt` measures each window's length against the halt before it at tt and ss_hot (`benches/halt.py`, about 30 CPU-minutes, not part of CI). `make supply` steps the IP's supply by -50 and +50 mV at lock in the transistor loop at tt and prints the windows until the ring halts again and until lock is held again (`benches/supply.toml`, two decks of about 40 CPU-minutes each, not part of CI; `doc/notes/supply-steps.md`). `make signoff` runs every bench at every corner, as CI does with `.ci/run`, which prints the CPU-minutes of the whole run at its end.

## Blocks

Each block is one SPICE subcircuit under `cells/`, and `cells/pll.spice` connects them. The logic is SystemVerilog under `rtl/` (top module `pll_ctrl`, clocked by the reference, described in `doc/logic.md`). In transistor decks the whole pll_ctrl runs in ngspice's d_cosim with Icarus through `cells/ctrl_io.spice`, which writes its override registers at start-up (`benches/ctrl_preset.sv`), and every output reaches the blocks through a kit standard-cell buffer.

| Block | Ports | Function |
|---|---|---|
| iref | vdd vss enb ibias | Resistor-defined 20 µA reference with start-up, mixed resistor types |
| dac | vdd vss enb ibias dac9..dac0 ictl | Starving current I0 + code·Ilsb, fine bits by current division from a coarse unit cell, bias filtered below 1 MHz, the same padded drivers on every bit and dummies on ictl so that a coarse carry moves the ring by about one code step at most |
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
| nodes | every block, with `cells/pll.spice` | Highest and lowest voltage of every node of the IP through the release of rst, restart windows and the fastest ring free-running, nodes beyond 1.95 V and -0.3 V |
| detector | detector, ring, dac, iref, restart | Decision threshold with en from the restart cell's hold gate and en driver and the ring gate on en, trim range and step, decision delay |
| model | every block | The model's parameters from block runs at its corner, relock time down and up and after the logic's own band search, random jitter estimate, the whole deck's detector threshold and the overrun flag's margin over it |
| loop | every block, with `cells/pll.spice` and the logic | The model bench's runs, then the whole transistor deck from two presets: lock error, output frequency, retime margin, restart spur, power, updates to recover and their agreement with the model; at tt also the carry start, in band 8 from code 758, with its lock error and spur |
| logic | none (no corner) | Failed checks of the cocotb bench around the model plant, unknown outputs after reset |

Each bench is a Python command under `benches/` that writes plain ngspice decks, and `signoff/pll.toml` runs it at the corners tt, ss_hot and ff_cold. The benches share their deck, run and report helpers through `benches/common.py`. The model is `model/plant.py` (the window-by-window plant), `model/loop.py` (the logic's gears and lock detection) and `model/noise.py` (phase noise from the impulse sensitivity and device noise), and the measurement code is `model/measure.py`, `model/windows.py` (restart edges, held windows, the detector and overrun thresholds and the carry c(x)), `model/halt.py` and `model/tuning.py`, all tested under `tests/`. `studies/track_gear.py` runs the model's TRACK gear from early and late presets and at lock, for the figures of `doc/notes/track-gear.md`. Design notes, including every failure met and its fix, are in `doc/notes/`, and the reviews are in `doc/design_review.rst`.

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure and reason, and every part of the specification that is not built yet. The restart and duty benches, the logic's flow, the ring's layout, the layout fault and the datasheet are not built. CI prints the list after every run.
