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

The figures below come from the schematic (no layout is drawn yet). The block benches and the model bench were run at each corner by `.ci/run` on a clean clone of commit dfe10be (`signoff run signoff/pll.toml`, 8 cores). Later commits changed the logic's trim search and the loop deck, which none of those benches use. Each row is named as `signoff` names it, and its limit is the specification's or, for the rows marked *project*, the project's own.

| Row | Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| range_low | ring.f_low_mhz | 294.6 MHz | 211.3 MHz | 429.0 MHz | at most 500 |
| range_high | ring.f_high_mhz | 1411.9 MHz | 1102.5 MHz | 1896 MHz | at least 1000 |
| band_overlap | ring.overlap_pct | 48.4 % | 31.8 % | 56.8 % | at least 10 |
| dac_step_min | ring.step_min_ps | 2.62 ps | 2.35 ps | 2.65 ps | at least 2 |
| dac_step_max | ring.step_max_ps | 5.40 ps | 5.17 ps | 5.50 ps | at most 6 |
| band_step (project) | ring.band_step_max | 1.097 | 1.120 | 1.088 | at most 1.13 |
| divider_count (project) | divider.count_errors | 0 | 0 | 4 (missed) | 0 |
| divider_retime (project) | divider.retime_min_ps | 225 ps | 274 ps | 172 ps | at least 50 |
| divider_startup (project) | startup.count_errors | 0 | 0 | 0 | 0 |
| divider_reset_hold (project) | startup.reset_en_rises | 0 | 0 | 0 | 0 |
| detector_threshold (project) | detector.threshold_ps | -7.4 ps | -9.4 ps | -9.3 ps | -15 to -3 |
| detector_trim_step (project) | detector.trim_step_max_ps | 3.47 ps | 3.91 ps | 3.03 ps | at most 4 |
| detector_decision (project) | detector.decision_ps | 489 ps | 674 ps | 368 ps | at most 2000 |
| jitter | model.rj_ps | 3.63 ps | no figure | 3.40 ps | at most 12 (stretch 10) |
| relock | model.relock_us | 1.62 µs | no figure | 1.44 µs | at most 2 |

The divider bench releases rst on a reference edge and counts every window from the first, with the ring in band 0 at code 960. The figures above come from the slower ring. The faster ring now in the cells runs there at 1.77 GHz at tt, where the terminal count reaches the retime flop too late and en never falls. A registered terminal flag with a request released at the first g fall passed the divider bench at every corner, but lost windows after a late window in the whole deck, so the restart and counter are as before (`doc/notes/divider-terminal-count-setup.md`). The start-up bench starts ring, restart, prescaler and counter from adverse states (en high with the ring running, the prescaler in the phase that gave M + 1, the counter mid-count) and holds every window after rst at exactly M cycles (`doc/notes/reset-startup.md`).

Jitter and relock come from the model (`benches/model.py`), whose parameters are simulated by the same bench at its corner: the ring's tuning and the detector, gate and overrun thresholds in the whole transistor deck, and the window-end jitter from the impulse sensitivity of the ring's nodes and the device noise at 32 bias points across the cycle. Random jitter is therefore an estimate from simulated sensitivities and device noise, not a noisy transient. At tt the largest share is the DAC and starving current (2.77 ps), then ring thermal noise (1.45 ps), loop dither (1.42 ps) and ring flicker (1.02 ps) (`doc/notes/jitter-estimate.md`, `doc/plots/phase_noise.png`). At ss_hot the bench stops: 1 GHz lies near the bottom of band 0 there, and its staircase run never makes the detector flip.

The transistor loop (loop bench, every block as transistors with the whole pll_ctrl in d_cosim, 50 steps a cycle) was run with `signoff sim signoff/pll.toml loop --corner tt`. The logic takes its presets through its override registers, holds the code for the calibration runs and tracks from codes 242 and 210, 60 ps early and late of the code 226 that calibration found for 1 GHz in the whole deck (band 3). The figures come from the 16 held windows of the early start (schematic):

| Row | Figure | tt | Limit |
|---|---|---|---|
| lock_typical | loop.lock_error_ps | 17.8 ps | at most 30 |
| frequency_typical | loop.f_out_mhz | 1000.0 MHz | 999 to 1001 |
| retime_margin | loop.retime_margin_ps | 364 ps | at least 50 |
| spur | loop.spur_dbc | -29.8 dBc | at most -25 (stretch -32, missed) |
| power | loop.power_mw | 3.99 mW | at most 15 |
| model_agreement | loop.agreement_pct | 271 % (missed) | at most 20 |

Every held window holds 20 cycles. The early start needed 26 updates against the model's 7, and the late start 9 against 10. The late start overran, lost lock and reacquired in the fast gear, as the model does. The early start's count is still set by the band plates' drift, which the model does not hold (`doc/notes/ring-bank-drift.md`). The bench took 3028 s at tt on a machine that was running little else. At ss_hot the loop bench stops in its model stage, as the model bench does.

The logic bench (`signoff sim signoff/pll.toml logic --corner tt`, Icarus and cocotb) closes the logic's loops around the model plant in 15 cases and counted 0 failed checks (logic.failures). The reset test counted 0 unknown outputs (logic.unknown_outputs). `doc/logic.md` gives the states, registers and status bits.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Python 3.11 and the `signoff` command (the project's sign-off tool, installed on the design machines). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

Two commands do all the set-up. The first installs the pinned Python packages (numpy, scipy, matplotlib, pytest and cocotb), compiles the logic and runs the typical-corner lock transient of the whole transistor loop, writing `doc/plots/lock_transient.png`. The second runs the unit tests.

```
make loop
make test
```

`make ring` runs the ring bench at tt and redraws `doc/plots/ring_tuning.png`. `make model` runs the model bench at tt, `make logic` the logic bench, `make startup` the start-up bench at tt and ff_cold, and `make noise` redraws `doc/plots/phase_noise.png`. `make signoff` runs every bench at every corner, as CI does with `.ci/run`.

## Blocks

Each block is one SPICE subcircuit under `cells/`, and `cells/pll.spice` connects them. The logic is SystemVerilog under `rtl/` (top module `pll_ctrl`, clocked by the reference, described in `doc/logic.md`). In transistor decks the whole pll_ctrl runs in ngspice's d_cosim with Icarus through `cells/ctrl_io.spice`, which writes its override registers at start-up (`benches/ctrl_preset.sv`), and every output reaches the blocks through a kit standard-cell buffer.

| Block | Ports | Function |
|---|---|---|
| iref | vdd vss enb ibias | Resistor-defined 20 µA reference with start-up, mixed resistor types |
| dac | vdd vss enb ibias dac9..dac0 ictl | Starving current I0 + code·Ilsb, thermometer-coded row cells and column slices with a fine divider of the next slice, bias filtered below 1 MHz |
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
| ring | ring, dac, iref | Tuning range, band overlap, DAC step at every coarse carry and at both ends of every band, band step, window-end drift at the 1 GHz band and code from 0.1 to 2 µs |
| dac | dac, ring, iref | Step at every coarse carry and both end steps over 12 mismatch samples, in LSB and as a window-end move at the 1 GHz band |
| divider | ring, dac, iref, restart, prescaler, counter | Cycles per window for M = 10 to 20 from the first window after rst, retime margin |
| startup | as divider | Cycles per window after rst from adverse initial states, en rises under rst |
| detector | detector, ring, dac, iref | Decision threshold, trim range and step, decision delay |
| model | every block | The model's parameters from block runs at its corner, relock time, random jitter estimate |
| loop | every block, with `cells/pll.spice` and the logic | The model bench's runs, then the whole transistor deck from two presets: lock error, output frequency, retime margin, restart spur, power, updates to recover and their agreement with the model |
| logic | none (no corner) | Failed checks of the cocotb bench around the model plant, unknown outputs after reset |

Each bench is a Python command under `benches/` that writes plain ngspice decks, and `signoff/pll.toml` runs it at the corners tt, ss_hot and ff_cold. The benches share their deck, run and report helpers through `benches/common.py`. The model is `model/plant.py` (the window-by-window plant), `model/loop.py` (the logic's gears and lock detection) and `model/noise.py` (phase noise from the impulse sensitivity and device noise), and the measurement code is `model/measure.py` and `model/tuning.py`, all tested under `tests/`. Design notes, including every failure met and its fix, are in `doc/notes/`, and the reviews are in `doc/design_review.rst`.

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure and reason, and every part of the specification that is not built yet. The restart and duty benches, the logic's flow, the ring's layout, the layout fault and the datasheet are not built. CI prints the list after every run.
