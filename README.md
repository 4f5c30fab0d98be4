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

The figures below come from the schematic (no layout is drawn yet), run with `signoff sim signoff/pll.toml ring divider detector` at each corner. Each row is named as `signoff` names it, and its limit is the specification's or, for the rows marked *project*, the project's own.

| Row | Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| range_low | ring.f_low_mhz | 294.6 MHz | 211.3 MHz | 429.0 MHz | at most 500 |
| range_high | ring.f_high_mhz | 1411.9 MHz | 1102.5 MHz | 1896 MHz | at least 1000 |
| band_overlap | ring.overlap_pct | 48.4 % | 31.8 % | 56.8 % | at least 10 |
| dac_step_min | ring.step_min_ps | 2.62 ps | 2.35 ps | 2.65 ps | at least 2 |
| dac_step_max | ring.step_max_ps | 5.40 ps | 5.17 ps | 5.50 ps | at most 6 |
| band_step (project) | ring.band_step_max | 1.097 | 1.120 | 1.088 | at most 1.13 |
| divider_count (project) | divider.count_errors | 0 | 0 | 4 (missed) | 0 |
| divider_retime (project) | divider.retime_min_ps | 229 ps | 280 ps | 175 ps | at least 50 |
| detector_threshold (project) | detector.threshold_ps | -7.4 ps | -9.4 ps | -9.3 ps | -15 to -3 |
| detector_trim_step (project) | detector.trim_step_max_ps | 3.47 ps | 3.91 ps | 3.03 ps | at most 4 |
| detector_decision (project) | detector.decision_ps | 489 ps | 674 ps | 368 ps | at most 2000 |

The transistor loop (loop bench, every block as transistors with pll_ctrl in d_cosim, 50 steps a cycle) was run with `signoff sim signoff/pll.toml loop --corner tt`. It found code 208 in band 3 for 1 GHz in the whole deck and started from codes 224 and 192, 60 ps early and 60 ps late by that calibration. The figures come from the 16 held windows of the early start (schematic):

| Row | Figure | tt | Limit |
|---|---|---|---|
| lock_typical | loop.lock_error_ps | 12.7 ps | at most 30 |
| frequency_typical | loop.f_out_mhz | 1000.003 MHz | 999 to 1001 |
| retime_margin | loop.retime_margin_ps | 366 ps | at least 50 |
| spur | loop.spur_dbc | -29.3 dBc | at most -25 (stretch -32, missed) |
| power | loop.power_mw | 3.99 mW | at most 15 |
| model_agreement (open) | loop.updates_early, loop.updates_late | 27, 17 | within 20 % of the model, which is not built |

Every held window holds 20 cycles. The early start needs 27 updates rather than the 16 that 60 ps would take, because the band plates drift on through the run and the lock code falls from 208 to about 196 (`doc/notes/ring-bank-drift.md`). The bench took 1048 s at tt on an 8-core machine that was running little else, with its two starts run side by side as two ngspice processes of one thread each (`doc/notes/loop-run-time.md`). `make loop` runs it and draws `doc/plots/lock_transient.png`. At ss_hot and ff_cold the loop is not closed yet (`doc/notes/loop-settling-check.md`, `doc/notes/loop-corners-and-time.md`), so lock_corners, frequency_corners, retime_margin and spur stay open there.

The ring bench measures each band within its first few tens of nanoseconds, while the switched-off band plates are still settling, so its frequencies read about 2 to 3 % low against a ring that has run for a microsecond (`doc/notes/ring-bank-drift.md`). Jitter, relock, static phase error, duty cycle and the model's agreement are not measured yet; `signoff/pending` says why.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Python 3.11 and the `signoff` command (the project's sign-off tool, installed on the design machines). Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

Two commands do all the set-up. The first installs the pinned Python packages, compiles the logic and runs the typical-corner lock transient of the whole transistor loop, writing `doc/plots/lock_transient.png`. The second runs the unit tests.

```
make loop
make test
```

`make ring` runs the ring bench at tt and redraws `doc/plots/ring_tuning.png`. `make signoff` runs every bench at every corner, as CI does with `.ci/run`.

## Blocks

Each block is one SPICE subcircuit under `cells/`, and `cells/pll.spice` connects them. The logic is SystemVerilog under `rtl/` (top module `pll_ctrl`, clocked by the reference). In transistor decks it runs in ngspice's d_cosim with Icarus through `cells/ctrl_io.spice`, and every output reaches the blocks through a kit standard-cell buffer.

| Block | Ports | Function |
|---|---|---|
| iref | vdd vss enb ibias | Resistor-defined 20 µA reference with start-up, mixed resistor types |
| dac | vdd vss enb ibias dac9..dac0 ictl | Starving current I0 + code·Ilsb, fine bits by current division from a coarse unit cell, bias filtered below 1 MHz |
| ring | vdd vss ictl en band4..band0 g r | NAND restart gate symmetric in its inputs, two inverters, all starved on both rails, binary MIM band bank |
| detector | vdd vss r en cal trim4..trim0 early | StrongARM sense amplifier and latch with its own clock buffer, gate-replica data input, trim and calibration inputs |
| restart | vdd vss ref tc freerun cal g r en overrun phase | Reference divide-by-two, set-dominant restart request, tc retimed on r falling, overrun, cal and freerun modes |
| prescaler | vdd vss clk mc out | TSPC 2/3 prescaler clocked by g |
| counter | vdd vss clk load ratio4..ratio0 mc tc count | TSPC program and swallow counters, preset while en is low, count is tc divided by four |
| buffer | vdd vss g out | Four tapered inverters into the 0.5 pF load |

Device sizes are set from the gm/ID and delay tables that `make tables` builds from ngspice sweeps (`model/tables.py`, summarised in `doc/tables.md`).

## Benches

| Bench | Cells | Figures |
|---|---|---|
| ring | ring, dac, iref | Tuning range, band overlap, DAC step at every coarse carry and at both ends of every band, band step |
| divider | ring, dac, iref, restart, prescaler, counter | Cycles per window for M = 10 to 20, retime margin |
| detector | detector, ring, dac, iref | Decision threshold, trim range and step, decision delay |
| loop | every block, with `cells/pll.spice` and the logic | Lock error, output frequency, retime margin, restart spur, power, updates to recover from both presets |

Each bench is a Python command under `benches/` that writes plain ngspice decks, and `signoff/pll.toml` runs it at the corners tt, ss_hot and ff_cold. The measurement code is `model/measure.py`, tested under `tests/`. Design notes, including every failure met and its fix, are in `doc/notes/`, and the review of the plan is in `doc/design_review.rst`.

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure and reason, and every part of the specification that is not built yet (model, restart and duty benches, sequencer and calibration logic, the ring's layout and three of the four planted faults). CI prints it after every run.
